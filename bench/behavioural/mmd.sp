* Multi-modulus divider behavioural model

.subckt mmd vdd vss clk_fb ratio0 ratio1 ratio2 ratio3 div_out
+ params: mmd_vdd=1.8 mmd_tgate=5p mmd_tclk2q=60p mmd_tsample=1n mmd_tedge=30p
+ mmd_rout=200 mmd_cin=2f mmd_tstart=2.2n

* input loads
cclk clk_fb vss {mmd_cin}
cratio0 ratio0 vss {mmd_cin}
cratio1 ratio1 vss {mmd_cin}
cratio2 ratio2 vss {mmd_cin}
cratio3 ratio3 vss {mmd_cin}

* sample inputs
ain [%vd(clk_fb vss) %vd(ratio0 vss) %vd(ratio1 vss) %vd(ratio2 vss) %vd(ratio3 vss)]
+ [clk_d r0_d r1_d r2_d r3_d] mmd_adc
.model mmd_adc adc_bridge(in_low={mmd_vdd/2} in_high={mmd_vdd/2}
+ rise_delay={mmd_tgate} fall_delay={mmd_tgate})

* start after the logic's reset
* The counter is held at zero until mmd_tstart, by when the logic driving the pins has left
* reset. This oscillator gives its first clk_fb edge within about 1 ns, while the cell's own
* first edge comes after 4 ns, so a load at that edge would read the pins still in reset.
vstart start vss pulse(0 {mmd_vdd} {mmd_tstart} 10p 10p 1 2)
astart [%vd(start vss)] [start_d] mmd_adc

* ratio register
* The register is loaded mmd_tsample after each div_out rising edge and the counter takes it
* at its next terminal count, so a ratio applies to the cycle after the one it was read in.
* The first load comes at the first clk_fb edge after the start, from the pins as they read
* then, as in the cell, whose register first loads a clock or two before its first div_out
* edge.
afirst [clk_d armed_b start_d] first_clk mmd_and
asample div_q sample_late mmd_delay
.model mmd_delay d_buffer(rise_delay={mmd_tsample} fall_delay={mmd_tsample})
aload [sample_late first_clk] load_clk mmd_or
areg0 r0_d load_clk NULL NULL g0 NULL mmd_dff
areg1 r1_d load_clk NULL NULL g1 NULL mmd_dff
areg2 r2_d load_clk NULL NULL g2 NULL mmd_dff
areg3 r3_d load_clk NULL NULL g3 NULL mmd_dff

* down counter, reloaded at a count of one
* A count of zero also reloads.
acnt0 next0 clk_d NULL NULL s0 s0_b mmd_dff
acnt1 next1 clk_d NULL NULL s1 s1_b mmd_dff
acnt2 next2 clk_d NULL NULL s2 s2_b mmd_dff
acnt3 next3 clk_d NULL NULL s3 s3_b mmd_dff

* decrement
adec1 [s1 s0] dec1 mmd_xnor
aborrow1 [s0 s1] borrow1 mmd_nor
adec2 [s2 borrow1] dec2 mmd_xor
aborrow2 [s0 s1 s2] borrow2 mmd_nor
adec3 [s3 borrow2] dec3 mmd_xor

* terminal count and load select
aterm [s1 s2 s3] term mmd_nor
aterm_b term term_b mmd_inv
aload0 [term ratio0_now start_d] load0 mmd_and
aload1 [term ratio1_now start_d] load1 mmd_and
aload2 [term ratio2_now start_d] load2 mmd_and
aload3 [term ratio3_now start_d] load3 mmd_and

* take the pins directly on the arming edge
* The register loads only just after that edge, so the counter's first load reads the pins.
aheld0 [armed g0] held0 mmd_and
aheld1 [armed g1] held1 mmd_and
aheld2 [armed g2] held2 mmd_and
aheld3 [armed g3] held3 mmd_and
apins0 [armed_b r0_d] pins0 mmd_and
apins1 [armed_b r1_d] pins1 mmd_and
apins2 [armed_b r2_d] pins2 mmd_and
apins3 [armed_b r3_d] pins3 mmd_and
anow0 [held0 pins0] ratio0_now mmd_or
anow1 [held1 pins1] ratio1_now mmd_or
anow2 [held2 pins2] ratio2_now mmd_or
anow3 [held3 pins3] ratio3_now mmd_or
akeep0 [term_b s0_b start_d] keep0 mmd_and
akeep1 [term_b dec1 start_d] keep1 mmd_and
akeep2 [term_b dec2 start_d] keep2 mmd_and
akeep3 [term_b dec3 start_d] keep3 mmd_and
anext0 [load0 keep0] next0 mmd_or
anext1 [load1 keep1] next1 mmd_or
anext2 [load2 keep2] next2 mmd_or
anext3 [load3 keep3] next3 mmd_or

* arm on the first terminal count
* The counter waits at zero, so its first terminal count comes at the first clock edge after
* the start. That count only loads the ratio, and the first div_out edge closes a whole cycle,
* as in the cell.
aarm_term [term start_d] arm_term mmd_and
aarm_next [armed arm_term] arm_next mmd_or
aarm arm_next clk_d NULL NULL armed armed_b mmd_dff
agate [term armed] term_out mmd_and

* output pulse, one clk_fb period wide
aout_ff term_out clk_d NULL NULL div_q NULL mmd_dff_out
aout [div_q] [%vd(out_int vss)] mmd_dac
rout out_int div_out {mmd_rout}

* primitives
.model mmd_dff d_dff(clk_delay={mmd_tgate} set_delay={mmd_tgate} reset_delay={mmd_tgate}
+ rise_delay=1p fall_delay=1p ic=0)
.model mmd_dff_out d_dff(clk_delay={mmd_tclk2q} set_delay={mmd_tclk2q} reset_delay={mmd_tclk2q}
+ rise_delay=1p fall_delay=1p ic=0)
.model mmd_and d_and(rise_delay={mmd_tgate} fall_delay={mmd_tgate})
.model mmd_or d_or(rise_delay={mmd_tgate} fall_delay={mmd_tgate})
.model mmd_nor d_nor(rise_delay={mmd_tgate} fall_delay={mmd_tgate})
.model mmd_xor d_xor(rise_delay={mmd_tgate} fall_delay={mmd_tgate})
.model mmd_xnor d_xnor(rise_delay={mmd_tgate} fall_delay={mmd_tgate})
.model mmd_inv d_inverter(rise_delay={mmd_tgate} fall_delay={mmd_tgate})
.model mmd_dac dac_bridge(out_low=0 out_high={mmd_vdd} out_undef={mmd_vdd/2}
+ t_rise={mmd_tedge} t_fall={mmd_tedge})

.ends mmd
