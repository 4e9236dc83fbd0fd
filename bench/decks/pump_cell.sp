* Mastip pump bench for pfd_cp alone: UP/DOWN current mismatch over the 0.6-1.2 V control range
* Every input of pfd_cp comes from an ideal source, so that sign-off can judge the row on the
* extracted block alone. bench/decks/pump.sp runs the same staircase with the bias cell in place,
* and adds the lock, overlap, hold and detector-gain runs.

* supply, and the bias cell's outputs: its 10 uA sink and its two buffered hold voltages
vvdd vdd 0 {vdd}
vvsel vsel 0 0
vhold hold 0 0
ibias ibias_cp 0 10u
vvhold_lo vhold_lo 0 0.7
vvhold_hi vhold_hi 0 1.1

* clocks with 100 ps edges. For the first 270 ns ref runs and div stays low, so the UP latch is set
* at the first ref edge and is never reset: UP is held on. Then ref stays low and div runs, so DN
* is held on from the first div edge after 270 ns.
vref ref 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n 14)
vdiv div 0 pulse(0 {vdd} 272n 100p 100p 9.9n 20n)

* control voltage: a 0.6-1.2 V staircase in 30 ns steps, once in each half
vvctrl vctrl 0 pwl(0 0.6 90n 0.6 90.1n 0.7 120n 0.7 120.1n 0.8 150n 0.8 150.1n 0.9
+ 180n 0.9 180.1n 1.0 210n 1.0 210.1n 1.1 240n 1.1 240.1n 1.2 270n 1.2
+ 270.1n 0.6 360n 0.6 360.1n 0.7 390n 0.7 390.1n 0.8 420n 0.8 420.1n 0.9
+ 450n 0.9 450.1n 1.0 480n 1.0 480.1n 1.1 510n 1.1 510.1n 1.2 540n 1.2)

* charge meter on the control source, 1 V per pC, as in bench/decks/pump.sp
fmeter 0 charge vvctrl 1
cmeter charge 0 1p
rmeter charge 0 1e12

* cell under test, with the damping DAC's switch gates as the next-stage loads
xpump vdd 0 ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb pfd_cp
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

* idle detector state, the up and dn latches are bistable at dc
.ic v(xpump.qup)=0 v(xpump.qupb)={vdd} v(xpump.qdn)=0 v(xpump.qdnb)={vdd}

.option method=trap
.control
set num_threads=1
tran 0.05n 540n

* the current at each step is the meter's slope over 10 ns, ending 2 ns before the step ends
let iup = vector(7)
let idn = vector(7)
let k = 0
while k < 7
  let ta = 78e-9 + 30e-9 * k
  let tb = ta + 10e-9
  meas tran qa find v(charge) at=$&ta
  meas tran qb find v(charge) at=$&tb
  let iup[k] = (qb - qa) * 1e-12 / 10e-9
  let ta = ta + 270e-9
  let tb = tb + 270e-9
  meas tran qa find v(charge) at=$&ta
  meas tran qb find v(charge) at=$&tb
  let idn[k] = (qa - qb) * 1e-12 / 10e-9
  let vc = 0.6 + 0.1 * k
  let up_ua = iup[k] * 1e6
  let dn_ua = idn[k] * 1e6
  echo "at vctrl $&vc V: UP $&up_ua uA, DN $&dn_ua uA"
  let k = k + 1
end
let mism = abs(iup - idn) / ((iup + idn) / 2) * 100
let mismatch = vecmax(mism)
echo "mismatch_pct = $&mismatch"
rusage totaltime

* Print this run's CPU time for the CI table
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
