* Divide-by-two behavioural model

.subckt div2 vdd vss vco_out clk_en clk_out clk_fb
+ params: div2_vdd=1.8 div2_tgate=10p div2_tclk2q=40p div2_tedge=30p div2_rout=100 div2_cin=5f

cin vco_out vss {div2_cin}
cen clk_en vss {div2_cin}

* sample the VCO
ain [%vd(vco_out vss)] [clk_d] div2_adc
.model div2_adc adc_bridge(in_low={div2_vdd/2} in_high={div2_vdd/2}
+ rise_delay={div2_tgate} fall_delay={div2_tgate})

* toggle on each rising edge
atoggle toggle_b clk_d NULL NULL q_d toggle_b div2_dff
.model div2_dff d_dff(clk_delay={div2_tclk2q} set_delay={div2_tclk2q} reset_delay={div2_tclk2q}
+ rise_delay=1p fall_delay=1p ic=0)

* synchronise clk_en on the output's rising edge
aen [%vd(clk_en vss)] [en_d] div2_adc
async1 en_d q_d NULL NULL sync1 NULL div2_dff
async2 sync1 q_d NULL NULL sync2 NULL div2_dff

* gate the output, the latch open while the output is low
agate_latch sync2 toggle_b NULL NULL gate NULL div2_latch
.model div2_latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)
aand [q_d gate] out_d div2_and
.model div2_and d_and(rise_delay=1p fall_delay=1p)

* drive both outputs, clk_fb never gated
aout [out_d q_d] [%vd(out_int vss) %vd(fb_int vss)] div2_dac
.model div2_dac dac_bridge(out_low=0 out_high={div2_vdd} out_undef={div2_vdd/2}
+ t_rise={div2_tedge} t_fall={div2_tedge})
rout out_int clk_out {div2_rout}
rfb fb_int clk_fb {div2_rout}

.ends div2
