* MASH modulator co-simulation, N = 10.08

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.option method=trap

* Supply and stimuli
vdd vdd 0 1.8
vone one_a 0 1.8
vclk div_a 0 pulse(0 1.8 5n 50p 50p 9.95n 20n)
vrst rst_a 0 pwl(0 0 30n 0 30.05n 1.8)

* Digital side
.model to_digital adc_bridge in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
abridge_in [div_a rst_a one_a 0] [div_out rst_n one zero] to_digital

* The path must name the library from the folder ngspice runs in. A bench script
* that runs the deck elsewhere replaces it with $ROOT/build/cosim/mastip_mash_cosim.so.
.model mash d_cosim simulation="../../build/cosim/mastip_mash_cosim.so" delay=1n

* din = {clk, rst_n, frac_en, dither_en, cancel_en, n_int[3:0], frac[15:0]}
* dout = {ratio[3:0], cancel[4:0]}
amash [div_out rst_n one one one
+      one zero one zero
+      zero zero zero one zero one zero zero zero one one one one zero one one]
+     [ratio_d3 ratio_d2 ratio_d1 ratio_d0 cancel_d4 cancel_d3 cancel_d2 cancel_d1 cancel_d0] mash
abridge_out [ratio_d3 ratio_d2 ratio_d1 ratio_d0] [ratio_a3 ratio_a2 ratio_a1 ratio_a0] to_analog
abridge_cancel [cancel_d4 cancel_d3 cancel_d2 cancel_d1 cancel_d0] [cancel4 cancel3 cancel2 cancel1 cancel0] to_analog

* Ratio drivers and the divider's load
xbuf0 ratio_a0 0 0 vdd vdd ratio0 sky130_fd_sc_hd__buf_2
xbuf1 ratio_a1 0 0 vdd vdd ratio1 sky130_fd_sc_hd__buf_2
xbuf2 ratio_a2 0 0 vdd vdd ratio2 sky130_fd_sc_hd__buf_2
xbuf3 ratio_a3 0 0 vdd vdd ratio3 sky130_fd_sc_hd__buf_2
cw_ratio0 ratio0 0 5f
cw_ratio1 ratio1 0 5f
cw_ratio2 ratio2 0 5f
cw_ratio3 ratio3 0 5f

.control
set num_threads=1
tran 20n 4u

* Sample 15 ns after each rising edge
let ratio = 8*v(ratio3) + 4*v(ratio2) + 2*v(ratio1) + v(ratio0)
let ratio = floor(ratio/1.8 + 0.5)
let sign = floor(v(cancel4)/1.8 + 0.5)
let magnitude = floor((8*v(cancel3) + 4*v(cancel2) + 2*v(cancel1) + v(cancel0))/1.8 + 0.5)
let code = magnitude * (1 - 2*sign)
linearize ratio code
* Skip the samples up to the first edge after reset
let samples = ratio[3,length(ratio)-1]
let sample_count = length(samples)
let mean_ratio = mean(samples)
let min_ratio = vecmin(samples)
let max_ratio = vecmax(samples)
let codes = code[3,length(code)-1]
let min_code = vecmin(codes)
let max_code = vecmax(codes)
echo samples = $&sample_count
echo mean_ratio = $&mean_ratio
echo min_ratio = $&min_ratio max_ratio = $&max_ratio
echo min_code = $&min_code max_code = $&max_code
.endc

.end
