mastip divide-by-two duty at 600 MHz

* Oscillator stand-in: 1.2 GHz with real edges through a kit inverter
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pulse(0 {vdd} 0.1n 60p 60p 357p 833.33p)
xdrive src 0 0 vdd vdd vco_out sky130_fd_sc_hd__inv_4

* Output gate enabled by the logic through a kit buffer
vsrc_en src_en 0 0
xdrive_en src_en 0 0 vdd vdd clk_en sky130_fd_sc_hd__inv_1

* Divider with its loads: the tile and the multi-modulus divider at N = 12
xdiv vdd 0 vco_out clk_en clk_out clk_fb div2
ctile clk_out 0 200f
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 {vdd}
vr3 r3 0 {vdd}
xmmd vdd 0 clk_fb r0 r1 r2 r3 div_out mmd
clogic div_out 0 10f

* Start the latches in one of their stable states, with vco_out high and clk_en passed
.ic v(xdiv.m)=0 v(xdiv.mb)={vdd} v(xdiv.s)={vdd} v(xdiv.sb)=0
.ic v(xdiv.s1m)={vdd} v(xdiv.s1mb)=0 v(xdiv.q1)={vdd} v(xdiv.s1sb)=0
.ic v(xdiv.s2m)={vdd} v(xdiv.s2mb)=0 v(xdiv.q2)={vdd} v(xdiv.s2sb)=0
.ic v(xdiv.en_g)={vdd} v(xdiv.en_gb)=0

* Start the multi-modulus divider's dynamic nodes too, so the operating point needs no stepping
.ic v(xmmd.q0)=0 v(xmmd.q1)=0 v(xmmd.q2)=0 v(xmmd.mod0)=0 v(xmmd.mod1)=0 v(xmmd.mod2)=0 v(xmmd.reg0_m)=0
.ic v(xmmd.reg1_m)=0 v(xmmd.reg2_m)=0 v(xmmd.reg3_m)=0 v(xmmd.p0)=0 v(xmmd.p1)=0 v(xmmd.p2)=0 v(xmmd.ext)=0
.ic v(xmmd.qb0)={vdd} v(xmmd.qb1)={vdd} v(xmmd.qb2)={vdd} v(xmmd.modb0)={vdd} v(xmmd.modb1)={vdd} v(xmmd.modb2)={vdd}

.control
set num_threads=1
tran 5p 40n 0 5p
meas tran rise_a when v(clk_out)=v(mid) rise=20
meas tran fall_a when v(clk_out)=v(mid) fall=1 td=rise_a
meas tran rise_b when v(clk_out)=v(mid) rise=1 td=fall_a
let duty_pct = 100*(fall_a-rise_a)/(rise_b-rise_a)
let period_ns = 1e9*(rise_b-rise_a)
print duty_pct period_ns

* Print this run's CPU time for the CI table
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
