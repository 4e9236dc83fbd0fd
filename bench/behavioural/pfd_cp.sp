* PFD and charge pump behavioural model

.subckt pfd_cp vdd vss ref div ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb
+ params: pfd_vdd=1.8 pfd_icp_up=20u pfd_icp_dn=20u pfd_ibias=10u pfd_vsg=0.70 pfd_vth=0.45
+ pfd_trst=250p pfd_tgate=10p pfd_tedge=30p pfd_rout=200 pfd_rhold=1k pfd_vsat=0.15 pfd_cin=5f

* input loads
cref ref vss {pfd_cin}
cdiv div vss {pfd_cin}
chold hold vss {pfd_cin}
cvsel vsel vss {pfd_cin}

* bias diode, read for the pump scale
vbias vdd bias_top {pfd_vth}
rbias bias_top ibias_cp {(pfd_vsg-pfd_vth)/pfd_ibias}
bscale scale vss v=max(i(vbias),0)/{pfd_ibias}

* sample inputs
* Note that adc_bridge resolves a crossing at the next accepted time point, so the
* detection time carries up to one time step of error.
ain [%vd(ref vss) %vd(div vss) %vd(hold vss)] [ref_d div_d hold_d] pfd_adc
.model pfd_adc adc_bridge(in_low={pfd_vdd/2} in_high={pfd_vdd/2}
+ rise_delay={pfd_tgate} fall_delay={pfd_tgate})

* tri-state detector
aone one pfd_one
.model pfd_one d_pullup(load=0)
aup one ref_d NULL reset up_d upb_d pfd_dff
adn one div_d NULL reset dn_d dnb_d pfd_dff
.model pfd_dff d_dff(clk_delay={pfd_tgate} set_delay={pfd_tgate} reset_delay={pfd_tgate}
+ rise_delay=1p fall_delay=1p ic=0)

* reset after both outputs rise, or on hold
* The AND gate carries the reset delay less the OR gate and flip-flop reset delays,
* so UP and DOWN overlap by pfd_trst.
aboth [up_d dn_d] both pfd_and
.model pfd_and d_and(rise_delay={pfd_trst-2*pfd_tgate-1p} fall_delay={pfd_tgate})
areset [both hold_d] reset pfd_or
.model pfd_or d_or(rise_delay={pfd_tgate} fall_delay={pfd_tgate})

* full-swing outputs
aout [up_d upb_d dn_d dnb_d] [%vd(up_int vss) %vd(upb_int vss) %vd(dn_int vss) %vd(dnb_int vss)] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high={pfd_vdd} out_undef={pfd_vdd/2}
+ t_rise={pfd_tedge} t_fall={pfd_tedge})
rup up_int up {pfd_rout}
rupb upb_int upb {pfd_rout}
rdn dn_int dn {pfd_rout}
rdnb dnb_int dnb {pfd_rout}

* charge pump
bpump_up vdd vctrl i={pfd_icp_up}*v(scale,vss)*v(up_int,vss)/{pfd_vdd}
+ *tanh(max(v(vdd,vctrl),0)/{pfd_vsat})
bpump_dn vctrl vss i={pfd_icp_dn}*v(scale,vss)*v(dn_int,vss)/{pfd_vdd}
+ *tanh(max(v(vctrl,vss),0)/{pfd_vsat})

* hold switches
bhold on vss v=0.5+0.5*tanh((v(hold,vss)-{pfd_vdd/2})/0.05)
bsel high vss v=0.5+0.5*tanh((v(vsel,vss)-{pfd_vdd/2})/0.05)
bsw_hi vctrl vhold_hi i=v(on,vss)*v(high,vss)*v(vctrl,vhold_hi)/{pfd_rhold}
bsw_lo vctrl vhold_lo i=v(on,vss)*(1-v(high,vss))*v(vctrl,vhold_lo)/{pfd_rhold}

.ends pfd_cp
