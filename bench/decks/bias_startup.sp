* Mastip bias start-up from a supply ramp

* supply and enable, flat for the operating point and ramped together from 0 V for the runs
.param tramp=10n kramp=0
vvdd vdd 0 pwl(0 {vdd*(1-kramp)} {tramp} {vdd})
ven en 0 pwl(0 {vdd*(1-kramp)} {tramp} {vdd})
vvctrl vctrl 0 {vdd/2}
vnup nup 0 {vdd/2}

* cell under test, output currents through 0 V meters
xbias vdd 0 en ibias_cp ibias_vco vhold_lo vhold_hi bias
vicp cp_load ibias_cp 0
vivco vco_load ibias_vco 0

* pump reference branch, a copy of pfd_cp's input
.subckt pump_leg drain gate cascode vdd
xm0 s1 gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm1 s2 gate s1 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm2 s3 gate s2 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm3 s4 gate s3 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm4 s5 gate s4 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm5 s6 gate s5 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm6 s7 gate s6 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm7 s8 gate s7 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm8 s9 gate s8 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xm9 mid gate s9 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmc drain cascode mid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends pump_leg

* pump loads on ibias_cp: reference diode, two up legs and the doubled copy leg into a fixed drain
xref pgate pgate cp_load vdd pump_leg
xrpcas cp_load pgate 0 sky130_fd_pr__res_high_po_0p35 L=25 mult=1
xupa nup pgate cp_load vdd pump_leg
xupb nup pgate cp_load vdd pump_leg
xcopy0 nup pgate cp_load vdd pump_leg
xcopy1 nup pgate cp_load vdd pump_leg
cw_ibias_cp ibias_cp 0 8f

* oscillator loads on ibias_vco: bias diode and its copy into the n diode
xmpbias vco_load vco_load vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmpcopy vco_nbias vco_load vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmnbias vco_nbias vco_nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
cw_ibias_vco ibias_vco 0 8f

* hold switches of the pump, open
xmthin vctrl 0 vhold_hi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmthip vctrl vdd vhold_hi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmtlon vctrl 0 vhold_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmtlop vctrl vdd vhold_lo vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
cw_vhold_lo vhold_lo 0 6f
cw_vhold_hi vhold_hi 0 6f

* working state for the operating point; the ramps start from zero and ignore it
.nodeset v(xbias.nbias)=0.7 v(xbias.pbias)={vdd-0.9} v(xbias.start)=0

.option method=trap
.control
set num_threads=1

* working state at full supply
echo "running operating point in the working state"
op
let icp_op = i(vicp)
let ivco_op = i(vivco)
let ibias_cp_ua_op = icp_op * 1e6
let ibias_vco_ua_op = ivco_op * 1e6
let vhold_lo_v_op = v(vhold_lo)
let vhold_hi_v_op = v(vhold_hi)
let start_v_op = v(xbias.start)
let nbias_v_op = v(xbias.nbias)
let working = ivco_op gt 5e-6
echo "ibias_cp_ua_op = $&ibias_cp_ua_op"
echo "ibias_vco_ua_op = $&ibias_vco_ua_op"
echo "vhold_lo_v_op = $&vhold_lo_v_op"
echo "vhold_hi_v_op = $&vhold_hi_v_op"
echo "start_v_op = $&start_v_op"
echo "nbias_v_op = $&nbias_v_op"
set icp_op = $&icp_op
set ivco_op = $&ivco_op
set working = $&working

* supply ramps of 10 ns and 20 us, each from every node at 0 V
set all_ok = $working
alterparam kramp=1
foreach name 10ns 20us
  if $name eq 10ns
    alterparam tramp=10n
  else
    alterparam tramp=20u
  end
  reset
  echo "running supply ramp of $name"
  tran 10n 60u 0 50n uic
  meas tran icp avg i(vicp) from=58u to=60u
  meas tran ivco avg i(vivco) from=58u to=60u
  meas tran vlo find v(vhold_lo) at=60u
  meas tran vhi find v(vhold_hi) at=60u
  meas tran vstart find v(xbias.start) at=60u
  let ok_cp = abs(icp / $icp_op - 1) lt 0.1
  let ok_vco = abs(ivco / $ivco_op - 1) lt 0.1
  let ok = $working * ok_cp * ok_vco
  let icp_ua = icp * 1e6
  let ivco_ua = ivco * 1e6
  echo "start_ok_$name = $&ok"
  echo "ibias_cp_ua_$name = $&icp_ua"
  echo "ibias_vco_ua_$name = $&ivco_ua"
  echo "vhold_lo_v_$name = $&vlo"
  echo "vhold_hi_v_$name = $&vhi"
  echo "start_v_$name = $&vstart"
  let both = $all_ok * ok
  set all_ok = $&both
end
echo "start_ok = $all_ok"

* Print this run's CPU time for the CI table
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
