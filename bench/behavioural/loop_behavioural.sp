Mastip behavioural loop, integer N = 12

.include bias.sp
.include pfd_cp.sp
.include damp.sp
.include lf.sp
.include vco.sp
.include div2.sp
.include mmd.sp

.param vsup=1.8 fref=50e6 tref_start=2.578n vctrl_preset=0.92
.param tstop=5u tmax=10p

* supplies
vdd vdd 0 {vsup}
vss vss 0 0

* reference with 50 ps edges through 100 ohm
vref ref_src vss pulse(0 {vsup} {tref_start} 50p 50p {0.5/fref-50p} {1/fref})
rref ref_src ref 100

* loop
* Band 7, damping code 8 (1000b), ratio 12 (1100b), hold released, cal low, clk_en high.
xbias vdd vss vdd ibias_cp ibias_vco vhold_lo vhold_hi bias
xpfd vdd vss ref div ibias_cp vss vss vhold_lo vhold_hi vctrl up upb dn dnb pfd_cp
xdamp vdd vss up upb dn dnb vss vss vss vdd vss ireplica idamp idref damp
vidref idref vss {0.7*vsup}
xlf vctrl vss lf
xvco vdd vss vdd ibias_vco vctrl idamp vdd vdd vdd ireplica vco_out vco
xdiv2 vdd vss vco_out vdd clk_out clk_fb div2
xmmd vdd vss clk_fb vss vss vdd vdd div mmd

* next-stage loads
ctile clk_out vss 200f
clogic div vss 20f

* start near lock
* The first div_out edge follows the first VCO edge (about 0.6 ns), so tref_start sets
* the starting phase error with the divider 2 ns ahead.
.ic v(vctrl)={vctrl_preset}

.option method=trap
.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
echo "loop_behavioural: transient to 5 us"
run
echo "loop_behavioural: transient done"
rusage totalcputime
rusage time
rusage tranpoints

* reference cycles in the run
let vmid = v(vdd)[0]/2
meas tran tref1 when v(ref)=$&vmid rise=1
meas tran tref2 when v(ref)=$&vmid rise=2
let tend = time[length(time)-1]
let ncycle = floor((tend-tref1)/(tref2-tref1))+1
let nwindow = 40

* report settling every 10 cycles
echo "cycle  div-ref (ps)"
let k = 1
while k <= ncycle
  meas tran tr when v(ref)=$&vmid rise=$&k
  meas tran td when v(div)=$&vmid rise=$&k
  let err_ps = (td-tr)*1e12
  echo "$&k  $&err_ps"
  let k = k + 10
end

* judge the last cycles
let k = ncycle - nwindow + 1
let total = 0
let worst = 0
while k <= ncycle
  meas tran tr when v(ref)=$&vmid rise=$&k
  meas tran td when v(div)=$&vmid rise=$&k
  let err = td - tr
  let total = total + err
  if abs(err) > worst
    let worst = abs(err)
  end
  let k = k + 1
end
let mean_ps = total/nwindow*1e12
let static_phase_error_ps = abs(mean_ps)
let worst_ps = worst*1e12
let locked = 0
if worst < 0.5e-9
  let locked = 1
end
let window_start = tr - 200n
meas tran vctrl_final avg v(vctrl) from=$&window_start to=$&tr

echo "div_minus_ref_mean_ps = $&mean_ps"
echo "worst_phase_error_ps = $&worst_ps"
echo "vctrl_final = $&vctrl_final"
echo "locked = $&locked"
echo "static_phase_error_ps = $&static_phase_error_ps"
.endc

.end
