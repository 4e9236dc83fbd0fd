mastip cancel DAC charge per code at 300 and 600 MHz

* Supplies, the cancel cell on its own for its power
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vmid mid 0 {vdd/2}
ven en 0 {vdd}

* Clock period and code timing; a code changes halfway between two div_out rises, and the
* first rise comes 3.65 clk_fb periods after the start
.param tout=3.33333e-9
.param nratio=5
.func trise(j) {(3.65 + (j - 1) * nratio) * tout}
.func tsw(j) {trise(j) + 2.5 * tout}

* Bias and the damping DAC at code 8, idle, with cal raised after 20 ns for its steady current
xbias vdd 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
vreplica_cp ireplica ibias_cp 0
vreplica_vco ireplica ibias_vco 0
vd0 damp0 0 0
vd1 damp1 0 0
vd2 damp2 0 0
vd3 damp3 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal_source cal_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xcal cal_source 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1
xdamp vdd 0 up upb dn dnb damp0 damp1 damp2 damp3 cal ireplica damp_out idref_damp damp
vdamp damp_out pole 0
vidref idref idref_damp 0

* Pole node held at its working voltage, with the cancel current read through its own probe.
* The pole node's own capacitance and a small resistance to the source damp the solver's ringing.
vpole pole 0 {vdd - 0.86}
rpole pole pole_node 100
cpole pole_node 0 10p
vcancel cancel_out pole_node 0

* Integrate the cancel charge and its moment in the circuit, so that each reads the simulator's own
* trapezoidal sum: meas integ weighs the points as Simpson's rule does and misreads the
* ringing by up to 3 %. The moment is taken in nanoseconds to keep its node at some volts.
fcharge 0 charge vcancel 1
ccharge charge 0 10f
bmoment 0 moment i=1e9*time*i(vcancel)
cmoment moment 0 1p
.ic v(charge)=0 v(moment)=0

* Feedback clock through a kit inverter, and the divider at ratio 5 with its logic load
vclk clk_source 0 pulse({vdd} 0 {tout/2} 50p 50p {tout/2 - 50p} {tout})
xclk clk_source 0 0 vdd vdd clk_fb sky130_fd_sc_hd__inv_2
vr0 r0 0 {vdd}
vr1 r1 0 0
vr2 r2 0 {vdd}
vr3 r3 0 0
xmmd vdd 0 clk_fb r0 r1 r2 r3 div_out mmd
clogic div_out 0 10f
cdetector div_out 0 5f

* Code sequence, one code a div_out cycle: 0 0 0 1 -1 2 -2 4 -4 8 -8 15 -15 0,
* sign and magnitude from the logic through kit inverters
vcode0 code_source0 0 pwl(0 {vdd} {tsw(3)} {vdd} {tsw(3)+100p} 0 {tsw(5)} 0 {tsw(5)+100p} {vdd} {tsw(11)} {vdd} {tsw(11)+100p} 0 {tsw(13)} 0 {tsw(13)+100p} {vdd})
vcode1 code_source1 0 pwl(0 {vdd} {tsw(5)} {vdd} {tsw(5)+100p} 0 {tsw(7)} 0 {tsw(7)+100p} {vdd} {tsw(11)} {vdd} {tsw(11)+100p} 0 {tsw(13)} 0 {tsw(13)+100p} {vdd})
vcode2 code_source2 0 pwl(0 {vdd} {tsw(7)} {vdd} {tsw(7)+100p} 0 {tsw(9)} 0 {tsw(9)+100p} {vdd} {tsw(11)} {vdd} {tsw(11)+100p} 0 {tsw(13)} 0 {tsw(13)+100p} {vdd})
vcode3 code_source3 0 pwl(0 {vdd} {tsw(9)} {vdd} {tsw(9)+100p} 0 {tsw(13)} 0 {tsw(13)+100p} {vdd})
vcode4 code_source4 0 pwl(0 {vdd} {tsw(4)} {vdd} {tsw(4)+100p} 0 {tsw(5)} 0 {tsw(5)+100p} {vdd} {tsw(6)} {vdd} {tsw(6)+100p} 0 {tsw(7)} 0 {tsw(7)+100p} {vdd} {tsw(8)} {vdd} {tsw(8)+100p} 0 {tsw(9)} 0 {tsw(9)+100p} {vdd} {tsw(10)} {vdd} {tsw(10)+100p} 0 {tsw(11)} 0 {tsw(11)+100p} {vdd} {tsw(12)} {vdd} {tsw(12)+100p} 0 {tsw(13)} 0 {tsw(13)+100p} {vdd})
xcode0 code_source0 0 0 vdd vdd cancel0 sky130_fd_sc_hd__inv_1
xcode1 code_source1 0 0 vdd vdd cancel1 sky130_fd_sc_hd__inv_1
xcode2 code_source2 0 0 vdd vdd cancel2 sky130_fd_sc_hd__inv_1
xcode3 code_source3 0 0 vdd vdd cancel3 sky130_fd_sc_hd__inv_1
xcode4 code_source4 0 0 vdd vdd cancel4 sky130_fd_sc_hd__inv_1

xcancel vddc 0 idref cancel0 cancel1 cancel2 cancel3 cancel4 div_out clk_fb cancel_out cancel

* Integrate the damping DAC's output, the idref copy and the cancel cell's supply current alike
fdamp 0 damp_charge vdamp 1
cdamp damp_charge 0 1p
fidref 0 idref_charge vidref 1
cidref idref_charge 0 1p
fsupply 0 supply_charge vddc 1
csupply supply_charge 0 1p
.ic v(damp_charge)=0 v(idref_charge)=0 v(supply_charge)=0

* Start the divider's dynamic nodes as the divider bench does
.ic v(xmmd.q0)=0 v(xmmd.q1)=0 v(xmmd.q2)=0 v(xmmd.mod0)=0 v(xmmd.mod1)=0 v(xmmd.mod2)=0 v(xmmd.reg0_m)=0
.ic v(xmmd.reg1_m)=0 v(xmmd.reg2_m)=0 v(xmmd.reg3_m)=0 v(xmmd.p0)=0 v(xmmd.p1)=0 v(xmmd.p2)=0 v(xmmd.ext)=0
.ic v(xmmd.qb0)={vdd} v(xmmd.qb1)={vdd} v(xmmd.qb2)={vdd} v(xmmd.modb0)={vdd} v(xmmd.modb1)={vdd} v(xmmd.modb2)={vdd}

.control
set num_threads=1
let codes = vector(12)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 2
let codes[4] = -2
let codes[5] = 4
let codes[6] = -4
let codes[7] = 8
let codes[8] = -8
let codes[9] = 15
let codes[10] = -15
let codes[11] = 0
let gain_error = 0
let step_error = 0
let centroid_worst = -1
let zero_worst = 0
let idref_error = 0
let cancel_power = 0
let gain_300 = 0
let gain_600 = 0
let centroid_300_ns = 0
let centroid_600_ns = 0
let id_300_ua = 0
let power_300_uw = 0
let power_600_uw = 0
let id_600_ua = 0
let pass = 0
while pass < 2
  if pass = 0
    let period = 3.33333e-9
  else
    let period = 1.666667e-9
    alterparam tout=1.666667e-9
    reset
  end
  let stop = (3.65 + 14 * 5 + 1) * period
  * Step at most a 100th of a period, and let the truncation error (trtol 1 in place of 7) refine
  * the switch edges; reset drops the option, so set it for each pass
  let step = period / 100
  option trtol=1
  tran $&step $&stop 0 $&step

  * DAC current from damp's steady cal current, and its copy on idref
  meas tran m_damp_10 find v(damp_charge) at=10n
  meas tran m_damp_19 find v(damp_charge) at=19n
  meas tran m_damp_30 find v(damp_charge) at=30n
  meas tran m_damp_end find v(damp_charge) at=$&stop
  meas tran m_idref_30 find v(idref_charge) at=30n
  meas tran m_idref_end find v(idref_charge) at=$&stop
  meas tran m_supply_30 find v(supply_charge) at=30n
  meas tran m_supply_end find v(supply_charge) at=$&stop
  let m_idle = (m_damp_19 - m_damp_10) * 1e-12 / 9e-9
  let m_cal = (m_damp_end - m_damp_30) * 1e-12 / (stop - 30e-9)
  let m_idref = (m_idref_end - m_idref_30) * 1e-12 / (stop - 30e-9)
  let m_supply = (m_supply_end - m_supply_30) * 1e-12 / (stop - 30e-9)
  let id = m_idle - m_cal
  let lsb_charge = id * period / 16
  let error_idref = abs(m_idref / (id / 2) - 1) * 100
  let idref_error = max(idref_error, error_idref)
  let cancel_power = -m_supply * v(vddc)[0]

  * Charge and its centroid in each div_out cycle, from a little before its rise to the next
  let charges = vector(12)
  let centroids = vector(12)
  let cycle = 0
  while cycle < 12
    let first = cycle + 3
    let second = cycle + 4
    meas tran m_rise when v(div_out)=v(mid) rise=$&first
    meas tran m_next when v(div_out)=v(mid) rise=$&second
    let m_from = m_rise - 0.3e-9
    let m_to = m_next - 0.3e-9
    meas tran m_charge_from find v(charge) at=m_from
    meas tran m_charge_to find v(charge) at=m_to
    meas tran m_moment_from find v(moment) at=m_from
    meas tran m_moment_to find v(moment) at=m_to
    let m_charge = (m_charge_to - m_charge_from) * 1e-14
    let m_moment = (m_moment_to - m_moment_from) * 1e-21
    let charges[cycle] = m_charge
    if codes[cycle] = 0
      let centroids[cycle] = 0
    else
      let centroids[cycle] = m_moment / m_charge - m_rise
    end
    let cycle = cycle + 1
  end

  * Gain of each code, a least-squares gain over the codes, and the steps between neighbours
  let ideal = codes * lsb_charge
  let fit = 0
  let norm = 0
  let cycle = 1
  while cycle < 11
    let error = abs(charges[cycle] / ideal[cycle] - 1) * 100
    let gain_error = max(gain_error, error)
    let fit = fit + charges[cycle] * ideal[cycle]
    let norm = norm + ideal[cycle] * ideal[cycle]
    let centroid_worst = max(centroid_worst, centroids[cycle])
    let cycle = cycle + 1
  end
  let mean_gain = fit / norm
  let mean_centroid = mean(abs(centroids)) * 12 / 10
  * Steps between adjacent codes in order: -15 -8 -4 -2 -1 0 1 2 4 8 15
  let order = vector(11)
  let order[0] = 10
  let order[1] = 8
  let order[2] = 6
  let order[3] = 4
  let order[4] = 2
  let order[5] = 0
  let order[6] = 1
  let order[7] = 3
  let order[8] = 5
  let order[9] = 7
  let order[10] = 9
  let index = 0
  while index < 10
    let lower = order[index]
    let upper = order[index + 1]
    let step_lsb = (charges[upper] - charges[lower]) / lsb_charge
    let step_error = max(step_error, abs(step_lsb - (codes[upper] - codes[lower])))
    let index = index + 1
  end
  let zero = max(abs(charges[0]), abs(charges[11])) / (id * period) * 100
  let zero_worst = max(zero_worst, zero)
  if pass = 0
    let gain_300 = mean_gain
    let centroid_300_ns = mean_centroid * 1e9
    let id_300_ua = id * 1e6
    let power_300_uw = cancel_power * 1e6
  else
    let gain_600 = mean_gain
    let centroid_600_ns = mean_centroid * 1e9
    let id_600_ua = id * 1e6
    let power_600_uw = cancel_power * 1e6
  end
  let pass = pass + 1
end

let gain_error_pct = gain_error
let step_error_lsb = step_error
let centroid_ns = centroid_worst * 1e9
let zero_charge_pct = zero_worst
let idref_error_pct = idref_error
echo "gain_error_pct = $&gain_error_pct"
echo "step_error_lsb = $&step_error_lsb"
echo "centroid_ns = $&centroid_ns"
echo "zero_charge_pct = $&zero_charge_pct"
echo "gain_300 = $&gain_300"
echo "gain_600 = $&gain_600"
echo "centroid_300_ns = $&centroid_300_ns"
echo "centroid_600_ns = $&centroid_600_ns"
echo "idref_error_pct = $&idref_error_pct"
echo "power_300_uw = $&power_300_uw"
echo "power_600_uw = $&power_600_uw"
echo "id_300_ua = $&id_300_ua"
echo "id_600_ua = $&id_600_ua"

* Print this run's CPU time for the CI table
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
