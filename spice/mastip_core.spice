* Mastip synthesizer core

.subckt mastip_core vdd vss en ref_in hold vsel band0 band1 band2
+ damp0 damp1 damp2 damp3 cal clk_en ratio0 ratio1 ratio2 ratio3 cancel0 cancel1 cancel2 cancel3 cancel4
+ clk_out div_out

* Bias and hold voltages
xbias vdd vss en ibias_cp ibias_vco vhold_lo vhold_hi bias

* Detector, pump and loop capacitor
xpfd vdd vss ref_in div_out ibias_cp hold vsel vhold_lo vhold_hi vctrl up upb dn dnb pfd_cp
* Zero-volt probes give the charge into C1, from the damping DAC and from the cancel cell
vc1 vctrl c1_top 0
xlf c1_top vss lf

* Damping current into the V-I mirror node
xdamp vdd vss up upb dn dnb damp0 damp1 damp2 damp3 cal ireplica damp_out idref damp
vdamp damp_out idamp 0

* Cancellation of the modulator's edge error, into the same node
xcancel vdd vss idref cancel0 cancel1 cancel2 cancel3 cancel4 div_out clk_fb cancel_out cancel
vcancel cancel_out idamp 0

* Oscillator and dividers
xvco vdd vss en ibias_vco vctrl idamp band0 band1 band2 ireplica vco_out vco
xdiv2 vdd vss vco_out clk_en clk_out clk_fb div2
xmmd vdd vss clk_fb ratio0 ratio1 ratio2 ratio3 div_out mmd

* Route estimates between the cells, 0.1 fF/um
cw_ibias_cp ibias_cp vss 8f
cw_ibias_vco ibias_vco vss 8f
cw_vhold_lo vhold_lo vss 6f
cw_vhold_hi vhold_hi vss 6f
cw_vctrl vctrl vss 10f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_idamp idamp vss 6f
cw_ireplica ireplica vss 6f
cw_vco_out vco_out vss 3f
cw_clk_fb clk_fb vss 5f
cw_div_out div_out vss 12f
cw_ref_in ref_in vss 10f
cw_clk_out clk_out vss 10f
cw_en en vss 15f
cw_hold hold vss 6f
cw_vsel vsel vss 6f
cw_band0 band0 vss 5f
cw_band1 band1 vss 5f
cw_band2 band2 vss 5f
cw_damp0 damp0 vss 5f
cw_damp1 damp1 vss 5f
cw_damp2 damp2 vss 5f
cw_damp3 damp3 vss 5f
cw_cal cal vss 5f
cw_clk_en clk_en vss 8f
cw_ratio0 ratio0 vss 5f
cw_ratio1 ratio1 vss 5f
cw_ratio2 ratio2 vss 5f
cw_ratio3 ratio3 vss 5f
cw_idref idref vss 6f
cw_cancel0 cancel0 vss 5f
cw_cancel1 cancel1 vss 5f
cw_cancel2 cancel2 vss 5f
cw_cancel3 cancel3 vss 5f
cw_cancel4 cancel4 vss 5f

.ends mastip_core
