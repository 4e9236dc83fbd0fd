* Mastip pump bench: pfd_cp with bias, net charge, mismatch, hold and overlap

* supplies and enables
vvdd_bias vdd_bias 0 {vdd}
vvdd_pump vdd_pump 0 {vdd}
vvdd_clk vdd_clk 0 {vdd}
ven en 0 {vdd}
vvsel vsel 0 0
vhold hold 0 {vdd*khold}

* mismatch flag of the run, read by the control block
vmc_flag mc_flag 0 {MC_MM_SWITCH}

* bench settings, changed between runs
.param kref=0 kdiv=0 khold=0 kstair=0 vc=0.9 kphase=0

* reference and feedback clocks, 100 ps edges through kit inverters
* A source held at vdd keeps its clock low, which is how UP or DN is forced on. kphase delays the
* feedback clock by kphase times 0.3 ns, so that the reference leads (1) or lags (-1).
vsrcref srcref 0 pulse({vdd} {vdd*kref} 2n 100p 100p 9.9n 20n)
vsrcdiv srcdiv 0 pulse({vdd} {vdd*kdiv} {2n+kphase*0.3n} 100p 100p 9.9n 20n)
xdrvref srcref 0 0 vdd_clk vdd_clk ref sky130_fd_sc_hd__inv_2
xdrvdiv srcdiv 0 0 vdd_clk vdd_clk div sky130_fd_sc_hd__inv_2
cref ref 0 20f
cdiv div 0 20f

* control voltage, flat at vc or a 0.6-1.2 V staircase in 30 ns steps
vvctrl vctrl 0 pwl(0 {vc+kstair*(0.6-vc)}
+ 90n {vc+kstair*(0.6-vc)} 90.1n {vc+kstair*(0.7-vc)}
+ 120n {vc+kstair*(0.7-vc)} 120.1n {vc+kstair*(0.8-vc)}
+ 150n {vc+kstair*(0.8-vc)} 150.1n {vc+kstair*(0.9-vc)}
+ 180n {vc+kstair*(0.9-vc)} 180.1n {vc+kstair*(1.0-vc)}
+ 210n {vc+kstair*(1.0-vc)} 210.1n {vc+kstair*(1.1-vc)}
+ 240n {vc+kstair*(1.1-vc)} 240.1n {vc+kstair*(1.2-vc)})

* charge meter on the control source, 1 V per pC
* Integrating i(vvctrl) with meas integ is upset by the trapezoidal ringing of a stiff source,
* so the charge is accumulated on a capacitor by the simulator itself.
fmeter 0 charge vvctrl 1
cmeter charge 0 1p
rmeter charge 0 1e12

* cells under test
xbias vdd_bias 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
xpump vdd_pump 0 ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb pfd_cp

* next-stage loads: vco bias diode, damp switch gates
xmvco ibias_vco ibias_vco vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

* idle detector state, the up and dn latches are bistable at dc
.ic v(xpump.qup)=0 v(xpump.qupb)={vdd} v(xpump.qdn)=0 v(xpump.qdnb)={vdd}

.option method=trap
.control
set num_threads=1

* skip the lock and hold runs in mismatch samples, whose rows read only the mismatch
op
let mismatch_sample = v(mc_flag)

if mismatch_sample < 0.5

* net charge and overlap in lock at three control voltages
alterparam vc=0.6
reset
echo "running lock at vctrl 0.6 V"
tran 0.05n 200n
meas tran qstart find v(charge) at=100n
meas tran qstop find v(charge) at=200n
let qfc = (qstop - qstart) * 1e-12 / 5 * 1e15
echo "net_charge_fc_0v6 = $&qfc"

alterparam vc=0.9
reset
echo "running lock at vctrl 0.9 V"
tran 0.05n 200n
meas tran qstart find v(charge) at=100n
meas tran qstop find v(charge) at=200n
let qfc = (qstop - qstart) * 1e-12 / 5 * 1e15
echo "net_charge_fc_0v9 = $&qfc"
meas tran vsup avg v(vdd_pump) from=100n to=200n
let half = vsup / 2
meas tran tupr when v(up)=$&half rise=7
meas tran tupf when v(up)=$&half fall=7
meas tran tdnr when v(dn)=$&half rise=7
meas tran tdnf when v(dn)=$&half fall=7
let falls = vector(2)
let falls[0] = tupf
let falls[1] = tdnf
let rises = vector(2)
let rises[0] = tupr
let rises[1] = tdnr
let overlap = (vecmin(falls) - vecmax(rises)) * 1e12
echo "overlap_ps = $&overlap"
meas tran ibias avg i(vvdd_bias) from=100n to=200n
meas tran ipump avg i(vvdd_pump) from=100n to=200n
let pbias = -ibias * vsup * 1e3
let ppump = -ipump * vsup * 1e3
echo "power_bias_mw = $&pbias"
echo "power_pump_mw = $&ppump"

alterparam vc=1.2
reset
echo "running lock at vctrl 1.2 V"
tran 0.05n 200n
meas tran qstart find v(charge) at=100n
meas tran qstop find v(charge) at=200n
let qfc = (qstop - qstart) * 1e-12 / 5 * 1e15
echo "net_charge_fc_1v2 = $&qfc"

end

* up forced on, then dn forced on, over the staircase
* The forced currents are steady between the staircase's edges, so the step may grow to 0.5 ns there.
alterparam vc=0.9
alterparam kstair=1
alterparam kref=0
alterparam kdiv=1
reset
echo "running forced up over 0.6-1.2 V"
tran 0.05n 270n 0 0.5n
meas tran iu0a find v(charge) at=80n
meas tran iu0b find v(charge) at=90n
let iu0 = (iu0b - iu0a) * 1e-12 / 10n
meas tran iu1a find v(charge) at=110n
meas tran iu1b find v(charge) at=120n
let iu1 = (iu1b - iu1a) * 1e-12 / 10n
meas tran iu2a find v(charge) at=140n
meas tran iu2b find v(charge) at=150n
let iu2 = (iu2b - iu2a) * 1e-12 / 10n
meas tran iu3a find v(charge) at=170n
meas tran iu3b find v(charge) at=180n
let iu3 = (iu3b - iu3a) * 1e-12 / 10n
meas tran iu4a find v(charge) at=200n
meas tran iu4b find v(charge) at=210n
let iu4 = (iu4b - iu4a) * 1e-12 / 10n
meas tran iu5a find v(charge) at=230n
meas tran iu5b find v(charge) at=240n
let iu5 = (iu5b - iu5a) * 1e-12 / 10n
meas tran iu6a find v(charge) at=260n
meas tran iu6b find v(charge) at=270n
let iu6 = (iu6b - iu6a) * 1e-12 / 10n
set up0 = $&iu0
set up1 = $&iu1
set up2 = $&iu2
set up3 = $&iu3
set up4 = $&iu4
set up5 = $&iu5
set up6 = $&iu6

alterparam kref=1
alterparam kdiv=0
reset
echo "running forced dn over 0.6-1.2 V"
tran 0.05n 270n 0 0.5n
meas tran id0a find v(charge) at=80n
meas tran id0b find v(charge) at=90n
let id0 = (id0b - id0a) * 1e-12 / 10n
meas tran id1a find v(charge) at=110n
meas tran id1b find v(charge) at=120n
let id1 = (id1b - id1a) * 1e-12 / 10n
meas tran id2a find v(charge) at=140n
meas tran id2b find v(charge) at=150n
let id2 = (id2b - id2a) * 1e-12 / 10n
meas tran id3a find v(charge) at=170n
meas tran id3b find v(charge) at=180n
let id3 = (id3b - id3a) * 1e-12 / 10n
meas tran id4a find v(charge) at=200n
meas tran id4b find v(charge) at=210n
let id4 = (id4b - id4a) * 1e-12 / 10n
meas tran id5a find v(charge) at=230n
meas tran id5b find v(charge) at=240n
let id5 = (id5b - id5a) * 1e-12 / 10n
meas tran id6a find v(charge) at=260n
meas tran id6b find v(charge) at=270n
let id6 = (id6b - id6a) * 1e-12 / 10n
let iup = vector(7)
let idn = vector(7)
let iup[0] = $up0
let iup[1] = $up1
let iup[2] = $up2
let iup[3] = $up3
let iup[4] = $up4
let iup[5] = $up5
let iup[6] = $up6
let idn[0] = -id0
let idn[1] = -id1
let idn[2] = -id2
let idn[3] = -id3
let idn[4] = -id4
let idn[5] = -id5
let idn[6] = -id6
let mism = abs(iup - idn) / ((iup + idn) / 2) * 100
let mismatch = vecmax(mism)
print iup idn mism
echo "mismatch_pct = $&mismatch"
* mean of the UP and DN currents at 0.9 V, kept as a string, since vectors stay with their plot
let i0v9 = (iup[3] + idn[3]) / 2
set i0v9 = $&i0v9

* read the flag again in the present plot, since vectors stay with their own plot
let mismatch_sample = v(mc_flag)[0]
if mismatch_sample < 0.5

* hold asserted with both clocks running
alterparam kref=0
alterparam kdiv=0
alterparam kstair=0
alterparam vc=0.7
alterparam khold=1
reset
echo "running hold"
tran 0.05n 100n
meas tran hup max v(up) from=5n to=100n
meas tran hdn max v(dn) from=5n to=100n
echo "hold_up_max_v = $&hup"
echo "hold_dn_max_v = $&hdn"

* detector gain: charge per cycle with the reference 0.3 ns ahead and 0.3 ns behind, against
* the held-on pump current times the phase difference at the detector inputs; 1 when the UP and
* DN pulses widen by exactly the phase error
alterparam khold=0
alterparam vc=0.9
foreach kp 1 -1
  alterparam kphase=$kp
  reset
  echo "running reference $kp times 0.3 ns ahead"
  tran 0.05n 200n
  meas tran qstart find v(charge) at=100n
  meas tran qstop find v(charge) at=200n
  meas tran vsup avg v(vdd_pump) from=100n to=200n
  let half = vsup / 2
  meas tran tref when v(ref)=$&half rise=7
  meas tran tdiv when v(div)=$&half rise=7
  let q = (qstop - qstart) * 1e-12 / 5
  let p = tdiv - tref
  if $kp > 0
    set qlead = $&q
    set plead = $&p
  else
    set qlag = $&q
    set plag = $&p
  end
end
let qlead_fc = $qlead * 1e15
let qlag_fc = $qlag * 1e15
let gain = ($qlead - $qlag) / ($i0v9 * ($plead - $plag))
echo "charge_lead_fc = $&qlead_fc"
echo "charge_lag_fc = $&qlag_fc"
echo "detector_gain = $&gain"

rusage totaltime
end

* Print this run's CPU time for the CI table
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
