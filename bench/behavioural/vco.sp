* VCO behavioural model

.subckt vco vdd vss en ibias_vco vctrl idamp band0 band1 band2 ireplica vco_out
+ params: vco_vdd=1.8
+ vco_f0_b0=610.8e6 vco_f0_b1=671.4e6 vco_f0_b2=738.0e6 vco_f0_b3=811.3e6
+ vco_f0_b4=891.8e6 vco_f0_b5=980.2e6 vco_f0_b6=1077.5e6 vco_f0_b7=1184.4e6
+ vco_kv=0.55 vco_vctrl0=0.90 vco_kn=12e12 vco_gp=0.3m vco_cp=20p vco_vth=0.45
+ vco_rep=0.25 vco_ibias=10u vco_vsg=0.70 vco_vsat=0.15
+ vco_tgate=10p vco_tedge=30p vco_rout=100 vco_cin=2f vco_fmin=1e3

* input loads
cen en vss {vco_cin}
cband0 band0 vss {vco_cin}
cband1 band1 vss {vco_cin}
cband2 band2 vss {vco_cin}

* bias diode
vbias vdd bias_top {vco_vth}
rbias bias_top ibias_vco {(vco_vsg-vco_vth)/vco_ibias}

* decode enable and band
ben on vss v=0.5+0.5*tanh((v(en,vss)-{vco_vdd/2})/0.05)
bbit0 bit0 vss v=0.5+0.5*tanh((v(band0,vss)-{vco_vdd/2})/0.05)
bbit1 bit1 vss v=0.5+0.5*tanh((v(band1,vss)-{vco_vdd/2})/0.05)
bbit2 bit2 vss v=0.5+0.5*tanh((v(band2,vss)-{vco_vdd/2})/0.05)

* band centre frequency in GHz
bband fband vss v=1e-9*(
+ (1-v(bit2,vss))*((1-v(bit1,vss))*((1-v(bit0,vss))*{vco_f0_b0}+v(bit0,vss)*{vco_f0_b1})
+                   +v(bit1,vss)*((1-v(bit0,vss))*{vco_f0_b2}+v(bit0,vss)*{vco_f0_b3}))
+ +v(bit2,vss)*((1-v(bit1,vss))*((1-v(bit0,vss))*{vco_f0_b4}+v(bit0,vss)*{vco_f0_b5})
+              +v(bit1,vss)*((1-v(bit0,vss))*{vco_f0_b6}+v(bit0,vss)*{vco_f0_b7})))

* control path frequency in GHz
bctrl fctrl vss v=v(on,vss)*max(v(fband,vss)*(1+{vco_kv}*(v(vctrl,vss)-{vco_vctrl0})),0)

* pole node
* The source sits at the diode level for the node current I_node = fctrl/vco_kn, so the
* current through g_p is the extra current drawn out of idamp, filtered by the pole.
bnode node0 vss v=v(vdd,vss)-{vco_vth}-1e9*v(fctrl,vss)/{vco_kn}/{vco_gp}
vnode node0 pole_in 0
rpole pole_in idamp {1/vco_gp}
cpole idamp vdd {vco_cp}

* replica sink
brep ireplica vss i={vco_rep}*1e9*v(fctrl,vss)/{vco_kn}*tanh(max(v(ireplica,vss),0)/{vco_vsat})

* oscillator frequency in GHz
bfreq freq vss v=max(v(on,vss)*(v(fctrl,vss)+1e-9*{vco_kn}*i(vnode)),0)

* phase integration and edges
* The table adds vco_fmin so the oscillator never sees a zero frequency while disabled.
aosc %vd(freq vss) osc_d vco_osc
.model vco_osc d_osc(cntl_array=[0 1] freq_array=[{vco_fmin} {1e9+vco_fmin}] duty_cycle=0.5 init_phase=0
+ rise_delay={vco_tgate} fall_delay={vco_tgate})

* gate with enable
aen [%vd(en vss)] [en_d] vco_adc
.model vco_adc adc_bridge(in_low={vco_vdd/2} in_high={vco_vdd/2}
+ rise_delay={vco_tgate} fall_delay={vco_tgate})
agate [osc_d en_d] out_d vco_and
.model vco_and d_and(rise_delay={vco_tgate} fall_delay={vco_tgate})

* full-swing output
aout [out_d] [%vd(out_int vss)] vco_dac
.model vco_dac dac_bridge(out_low=0 out_high={vco_vdd} out_undef={vco_vdd/2}
+ t_rise={vco_tedge} t_fall={vco_tedge})
rout out_int vco_out {vco_rout}

.ends vco
