* Damping injector behavioural model

.subckt damp vdd vss up upb dn dnb damp0 damp1 damp2 damp3 cal ireplica idamp idref
+ params: damp_vdd=1.8 damp_irep=25u damp_vsg=0.70 damp_vth=0.45 damp_steps=16
+ damp_vsat=0.15 damp_cin=10f

* input loads
cup up vss {damp_cin}
cupb upb vss {damp_cin}
cdn dn vss {damp_cin}
cdnb dnb vss {damp_cin}
ccode0 damp0 vss {damp_cin}
ccode1 damp1 vss {damp_cin}
ccode2 damp2 vss {damp_cin}
ccode3 damp3 vss {damp_cin}
ccal cal vss {damp_cin}

* replica diode, read for the damping current
vrep vdd rep_top {damp_vth}
rrep rep_top ireplica {(damp_vsg-damp_vth)/damp_irep}

* decode the damping code
bcode code vss v=(0.5+0.5*tanh((v(damp0,vss)-{damp_vdd/2})/0.05))
+ +2*(0.5+0.5*tanh((v(damp1,vss)-{damp_vdd/2})/0.05))
+ +4*(0.5+0.5*tanh((v(damp2,vss)-{damp_vdd/2})/0.05))
+ +8*(0.5+0.5*tanh((v(damp3,vss)-{damp_vdd/2})/0.05))
bunit unit vss v=max(i(vrep),0)*v(code,vss)/{damp_steps}*1e6

* switch states from each complementary pair, cal holds the sink on
bsw_up sw_up vss v=min(max(0.5+0.5*v(up,upb)/{damp_vdd},0),1)
bsw_cal sw_cal vss v=0.5+0.5*tanh((v(cal,vss)-{damp_vdd/2})/0.05)
bsw_dn sw_dn vss v=min(max(0.5+0.5*v(dn,dnb)/{damp_vdd},0),1)

* sink on UP, source on DOWN
bsink idamp vss i=1e-6*v(unit,vss)*min(v(sw_up,vss)+v(sw_cal,vss),1)*tanh(max(v(idamp,vss),0)/{damp_vsat})
bsource vdd idamp i=1e-6*v(unit,vss)*v(sw_dn,vss)*tanh(max(v(vdd,idamp),0)/{damp_vsat})

* steady copy of half the DAC current for cancel
bref idref vss i=0.5e-6*v(unit,vss)*tanh(max(v(idref,vss),0)/{damp_vsat})

.ends damp
