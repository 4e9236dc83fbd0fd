* Bias behavioural model

.subckt bias vdd vss en ibias_cp ibias_vco vhold_lo vhold_hi
+ params: bias_vdd=1.8 bias_i_cp=10u bias_i_vco=10u bias_vhold_lo=0.70 bias_vhold_hi=1.10
+ bias_rout=1k bias_vsat=0.1 bias_cin=2f

* enable
cen en vss {bias_cin}
ben on vss v=0.5+0.5*tanh((v(en,vss)-{bias_vdd/2})/0.05)

* current sinks
* The sink fades below bias_vsat like a drain leaving saturation, so an open pin stays solvable.
bsink_cp ibias_cp vss i={bias_i_cp}*v(on,vss)*tanh(max(v(ibias_cp,vss),0)/{bias_vsat})
bsink_vco ibias_vco vss i={bias_i_vco}*v(on,vss)*tanh(max(v(ibias_vco,vss),0)/{bias_vsat})

* hold references
bref_lo lo_int vss v={bias_vhold_lo}*v(on,vss)
rout_lo lo_int vhold_lo {bias_rout}
bref_hi hi_int vss v={bias_vhold_hi}*v(on,vss)
rout_hi hi_int vhold_hi {bias_rout}

.ends bias
