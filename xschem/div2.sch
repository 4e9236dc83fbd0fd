v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vco_out}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=clk_en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=clk_out}
C {opin.sym} -400 -320 0 0 {name=p5 lab=clk_fb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=xckb_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vco_out}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckx}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input clock, light vco load, drives ck and ckb} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=xckb_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ckx}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vco_out}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xck_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckx}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {ck, one stage after ckx like ckb} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=xck_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckx}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=xmi_pa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=s}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=xmi_pm}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {master input, 1.5 GHz margin} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=xmi_pc L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=xmi_pm}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=mb}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=xmi_nc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=mb}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=xmi_nm}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=xmi_na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=xmi_nm}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=s}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=xmv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=m}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {keeper only} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=xmv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=m}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=xmf_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=m}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=xmf_pm}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=vdd}
T {weak hold} 890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=xmf_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=xmf_pm}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=mb}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=xmf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=mb}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=xmf_nm}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=xmf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l53 lab=xmf_nm}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=m}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=xsi_pa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l58 lab=mb}
C {lab_pin.sym} 2420 230 0 1 {name=l59 lab=xsi_pm}
C {lab_pin.sym} 2420 200 0 1 {name=l60 lab=vdd}
T {slave input, sets output edge} 2490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=xsi_pc L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l61 lab=xsi_pm}
C {lab_pin.sym} 2780 200 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 2820 230 0 1 {name=l63 lab=sb}
C {lab_pin.sym} 2820 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=xsi_nc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=sb}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=xsi_nm}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=xsi_na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l69 lab=xsi_nm}
C {lab_pin.sym} 380 400 0 0 {name=l70 lab=mb}
C {lab_pin.sym} 420 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=xsv_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 820 430 0 1 {name=l75 lab=s}
C {lab_pin.sym} 820 400 0 1 {name=l76 lab=vdd}
T {drives master and buffers} 890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=xsv_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l77 lab=s}
C {lab_pin.sym} 1180 400 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 1220 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=xsf_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l82 lab=s}
C {lab_pin.sym} 1620 430 0 1 {name=l83 lab=xsf_pm}
C {lab_pin.sym} 1620 400 0 1 {name=l84 lab=vdd}
T {weak hold} 1690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=xsf_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l85 lab=xsf_pm}
C {lab_pin.sym} 1980 400 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 2020 430 0 1 {name=l87 lab=sb}
C {lab_pin.sym} 2020 400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=xsf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l89 lab=sb}
C {lab_pin.sym} 2380 400 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 2420 430 0 1 {name=l91 lab=xsf_nm}
C {lab_pin.sym} 2420 400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=xsf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l93 lab=xsf_nm}
C {lab_pin.sym} 2780 400 0 0 {name=l94 lab=s}
C {lab_pin.sym} 2820 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=xo1_p L=0.15 W=2.8 nf=1 mult=1 ad=0.812 pd=6.18 as=0.812 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=o1top}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=o1}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
T {gate NOR, sb input next to o1} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=xo1_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l101 lab=o1}
C {lab_pin.sym} 380 600 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 420 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=xo2_p L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l106 lab=o1}
C {lab_pin.sym} 820 630 0 1 {name=l107 lab=o2}
C {lab_pin.sym} 820 600 0 1 {name=l108 lab=vdd}
T {fanout 3} 890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=xo2_n L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l109 lab=o2}
C {lab_pin.sym} 1180 600 0 0 {name=l110 lab=o1}
C {lab_pin.sym} 1220 630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=xo3_p L=0.15 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l114 lab=o2}
C {lab_pin.sym} 1620 630 0 1 {name=l115 lab=clk_out}
C {lab_pin.sym} 1620 600 0 1 {name=l116 lab=vdd}
T {200 fF tile load, 70 ps edge} 1690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=xo3_n L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l117 lab=clk_out}
C {lab_pin.sym} 1980 600 0 0 {name=l118 lab=o2}
C {lab_pin.sym} 2020 630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=xf1_p L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l122 lab=s}
C {lab_pin.sym} 2420 630 0 1 {name=l123 lab=f1}
C {lab_pin.sym} 2420 600 0 1 {name=l124 lab=vdd}
T {clk_fb from s, never gated} 2490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=xf1_n L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l125 lab=f1}
C {lab_pin.sym} 2780 600 0 0 {name=l126 lab=s}
C {lab_pin.sym} 2820 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=xf2_p L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=f1}
C {lab_pin.sym} 20 830 0 1 {name=l131 lab=clk_fb}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
T {mmd clock, about 15 fF} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=xf2_n L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l133 lab=clk_fb}
C {lab_pin.sym} 380 800 0 0 {name=l134 lab=f1}
C {lab_pin.sym} 420 830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l136 lab=vss}
C {capa.sym} 0 1200 0 0 {name=cw_ckb m=1 value=6f}
C {lab_pin.sym} 0 1170 0 0 {name=l137 lab=ckb}
C {lab_pin.sym} 0 1230 0 0 {name=l138 lab=vss}
C {capa.sym} 200 1200 0 0 {name=cw_vco_out m=1 value=5f}
C {lab_pin.sym} 200 1170 0 0 {name=l139 lab=vco_out}
C {lab_pin.sym} 200 1230 0 0 {name=l140 lab=vss}
C {capa.sym} 400 1200 0 0 {name=cw_ck m=1 value=6f}
C {lab_pin.sym} 400 1170 0 0 {name=l141 lab=ck}
C {lab_pin.sym} 400 1230 0 0 {name=l142 lab=vss}
C {capa.sym} 600 1200 0 0 {name=cw_xmi_pm m=1 value=1f}
C {lab_pin.sym} 600 1170 0 0 {name=l143 lab=xmi_pm}
C {lab_pin.sym} 600 1230 0 0 {name=l144 lab=vss}
C {capa.sym} 800 1200 0 0 {name=cw_s m=1 value=4f}
C {lab_pin.sym} 800 1170 0 0 {name=l145 lab=s}
C {lab_pin.sym} 800 1230 0 0 {name=l146 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=cw_mb m=1 value=1f}
C {lab_pin.sym} 1000 1170 0 0 {name=l147 lab=mb}
C {lab_pin.sym} 1000 1230 0 0 {name=l148 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=cw_xmi_nm m=1 value=1f}
C {lab_pin.sym} 1200 1170 0 0 {name=l149 lab=xmi_nm}
C {lab_pin.sym} 1200 1230 0 0 {name=l150 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=cw_m m=1 value=1f}
C {lab_pin.sym} 1400 1170 0 0 {name=l151 lab=m}
C {lab_pin.sym} 1400 1230 0 0 {name=l152 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=cw_xmf_pm m=1 value=1f}
C {lab_pin.sym} 1600 1170 0 0 {name=l153 lab=xmf_pm}
C {lab_pin.sym} 1600 1230 0 0 {name=l154 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=cw_xmf_nm m=1 value=1f}
C {lab_pin.sym} 1800 1170 0 0 {name=l155 lab=xmf_nm}
C {lab_pin.sym} 1800 1230 0 0 {name=l156 lab=vss}
C {capa.sym} 2000 1200 0 0 {name=cw_xsi_pm m=1 value=1f}
C {lab_pin.sym} 2000 1170 0 0 {name=l157 lab=xsi_pm}
C {lab_pin.sym} 2000 1230 0 0 {name=l158 lab=vss}
C {capa.sym} 2200 1200 0 0 {name=cw_sb m=1 value=3f}
C {lab_pin.sym} 2200 1170 0 0 {name=l159 lab=sb}
C {lab_pin.sym} 2200 1230 0 0 {name=l160 lab=vss}
C {capa.sym} 2400 1200 0 0 {name=cw_xsi_nm m=1 value=1f}
C {lab_pin.sym} 2400 1170 0 0 {name=l161 lab=xsi_nm}
C {lab_pin.sym} 2400 1230 0 0 {name=l162 lab=vss}
C {capa.sym} 2600 1200 0 0 {name=cw_xsf_pm m=1 value=1f}
C {lab_pin.sym} 2600 1170 0 0 {name=l163 lab=xsf_pm}
C {lab_pin.sym} 2600 1230 0 0 {name=l164 lab=vss}
C {capa.sym} 2800 1200 0 0 {name=cw_xsf_nm m=1 value=1f}
C {lab_pin.sym} 2800 1170 0 0 {name=l165 lab=xsf_nm}
C {lab_pin.sym} 2800 1230 0 0 {name=l166 lab=vss}
C {capa.sym} 3000 1200 0 0 {name=cw_o1 m=1 value=1f}
C {lab_pin.sym} 3000 1170 0 0 {name=l167 lab=o1}
C {lab_pin.sym} 3000 1230 0 0 {name=l168 lab=vss}
C {capa.sym} 0 1360 0 0 {name=cw_o2 m=1 value=3f}
C {lab_pin.sym} 0 1330 0 0 {name=l169 lab=o2}
C {lab_pin.sym} 0 1390 0 0 {name=l170 lab=vss}
C {capa.sym} 200 1360 0 0 {name=cw_clk_out m=1 value=20f}
C {lab_pin.sym} 200 1330 0 0 {name=l171 lab=clk_out}
C {lab_pin.sym} 200 1390 0 0 {name=l172 lab=vss}
C {capa.sym} 400 1360 0 0 {name=cw_f1 m=1 value=1f}
C {lab_pin.sym} 400 1330 0 0 {name=l173 lab=f1}
C {lab_pin.sym} 400 1390 0 0 {name=l174 lab=vss}
C {capa.sym} 600 1360 0 0 {name=cw_clk_fb m=1 value=10f}
C {lab_pin.sym} 600 1330 0 0 {name=l175 lab=clk_fb}
C {lab_pin.sym} 600 1390 0 0 {name=l176 lab=vss}
T {Output-domain clocks, one inverter on each slave output, cka follows s} 3600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=xca_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -400 0 0 {name=l5000 lab=sb}
C {lab_pin.sym} 3620 -430 0 1 {name=l5001 lab=vdd}
C {lab_pin.sym} 3620 -370 0 1 {name=l5002 lab=cka}
C {lab_pin.sym} 3620 -400 0 1 {name=l5003 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -400 0 0 {name=xca_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -400 0 0 {name=l5004 lab=sb}
C {lab_pin.sym} 4020 -430 0 1 {name=l5005 lab=cka}
C {lab_pin.sym} 4020 -370 0 1 {name=l5006 lab=vss}
C {lab_pin.sym} 4020 -400 0 1 {name=l5007 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -400 0 0 {name=xcab_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -400 0 0 {name=l5008 lab=s}
C {lab_pin.sym} 4620 -430 0 1 {name=l5009 lab=vdd}
C {lab_pin.sym} 4620 -370 0 1 {name=l5010 lab=ckab}
C {lab_pin.sym} 4620 -400 0 1 {name=l5011 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -400 0 0 {name=xcab_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -400 0 0 {name=l5012 lab=s}
C {lab_pin.sym} 5020 -430 0 1 {name=l5013 lab=ckab}
C {lab_pin.sym} 5020 -370 0 1 {name=l5014 lab=vss}
C {lab_pin.sym} 5020 -400 0 1 {name=l5015 lab=vss}
C {capa.sym} 5100 -400 0 0 {name=cw_cka m=1 value=3f}
C {lab_pin.sym} 5100 -430 0 0 {name=l5016 lab=cka}
C {lab_pin.sym} 5100 -370 0 0 {name=l5017 lab=vss}
C {capa.sym} 5200 -400 0 0 {name=cw_ckab m=1 value=3f}
C {lab_pin.sym} 5200 -430 0 0 {name=l5018 lab=ckab}
C {lab_pin.sym} 5200 -370 0 0 {name=l5019 lab=vss}
T {clk_en synchroniser, two flops on the rising edge of cka} 3600 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=xs1mi_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -100 0 0 {name=l5020 lab=clk_en}
C {lab_pin.sym} 3620 -130 0 1 {name=l5021 lab=vdd}
C {lab_pin.sym} 3620 -70 0 1 {name=l5022 lab=xs1mi_pm}
C {lab_pin.sym} 3620 -100 0 1 {name=l5023 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -100 0 0 {name=xs1mi_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -100 0 0 {name=l5024 lab=cka}
C {lab_pin.sym} 4020 -130 0 1 {name=l5025 lab=xs1mi_pm}
C {lab_pin.sym} 4020 -70 0 1 {name=l5026 lab=s1mb}
C {lab_pin.sym} 4020 -100 0 1 {name=l5027 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=xs1mi_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -100 0 0 {name=l5028 lab=ckab}
C {lab_pin.sym} 4420 -130 0 1 {name=l5029 lab=s1mb}
C {lab_pin.sym} 4420 -70 0 1 {name=l5030 lab=xs1mi_nm}
C {lab_pin.sym} 4420 -100 0 1 {name=l5031 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=xs1mi_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -100 0 0 {name=l5032 lab=clk_en}
C {lab_pin.sym} 4820 -130 0 1 {name=l5033 lab=xs1mi_nm}
C {lab_pin.sym} 4820 -70 0 1 {name=l5034 lab=vss}
C {lab_pin.sym} 4820 -100 0 1 {name=l5035 lab=vss}
C {capa.sym} 5100 -100 0 0 {name=cw_xs1mi_pm m=1 value=1f}
C {lab_pin.sym} 5100 -130 0 0 {name=l5036 lab=xs1mi_pm}
C {lab_pin.sym} 5100 -70 0 0 {name=l5037 lab=vss}
C {capa.sym} 5200 -100 0 0 {name=cw_xs1mi_nm m=1 value=1f}
C {lab_pin.sym} 5200 -130 0 0 {name=l5038 lab=xs1mi_nm}
C {lab_pin.sym} 5200 -70 0 0 {name=l5039 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 50 0 0 {name=xs1mv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 50 0 0 {name=l5040 lab=s1mb}
C {lab_pin.sym} 3620 20 0 1 {name=l5041 lab=vdd}
C {lab_pin.sym} 3620 80 0 1 {name=l5042 lab=s1m}
C {lab_pin.sym} 3620 50 0 1 {name=l5043 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 50 0 0 {name=xs1mv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 50 0 0 {name=l5044 lab=s1mb}
C {lab_pin.sym} 4020 20 0 1 {name=l5045 lab=s1m}
C {lab_pin.sym} 4020 80 0 1 {name=l5046 lab=vss}
C {lab_pin.sym} 4020 50 0 1 {name=l5047 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=xs1mf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 200 0 0 {name=l5048 lab=s1m}
C {lab_pin.sym} 3620 170 0 1 {name=l5049 lab=vdd}
C {lab_pin.sym} 3620 230 0 1 {name=l5050 lab=xs1mf_pm}
C {lab_pin.sym} 3620 200 0 1 {name=l5051 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 200 0 0 {name=xs1mf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 200 0 0 {name=l5052 lab=ckab}
C {lab_pin.sym} 4020 170 0 1 {name=l5053 lab=xs1mf_pm}
C {lab_pin.sym} 4020 230 0 1 {name=l5054 lab=s1mb}
C {lab_pin.sym} 4020 200 0 1 {name=l5055 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=xs1mf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 200 0 0 {name=l5056 lab=cka}
C {lab_pin.sym} 4420 170 0 1 {name=l5057 lab=s1mb}
C {lab_pin.sym} 4420 230 0 1 {name=l5058 lab=xs1mf_nm}
C {lab_pin.sym} 4420 200 0 1 {name=l5059 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=xs1mf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 200 0 0 {name=l5060 lab=s1m}
C {lab_pin.sym} 4820 170 0 1 {name=l5061 lab=xs1mf_nm}
C {lab_pin.sym} 4820 230 0 1 {name=l5062 lab=vss}
C {lab_pin.sym} 4820 200 0 1 {name=l5063 lab=vss}
C {capa.sym} 5100 200 0 0 {name=cw_xs1mf_pm m=1 value=1f}
C {lab_pin.sym} 5100 170 0 0 {name=l5064 lab=xs1mf_pm}
C {lab_pin.sym} 5100 230 0 0 {name=l5065 lab=vss}
C {capa.sym} 5200 200 0 0 {name=cw_xs1mf_nm m=1 value=1f}
C {lab_pin.sym} 5200 170 0 0 {name=l5066 lab=xs1mf_nm}
C {lab_pin.sym} 5200 230 0 0 {name=l5067 lab=vss}
C {capa.sym} 5100 50 0 0 {name=cw_xs1mb m=1 value=1f}
C {lab_pin.sym} 5100 20 0 0 {name=l5068 lab=s1mb}
C {lab_pin.sym} 5100 80 0 0 {name=l5069 lab=vss}
C {capa.sym} 5200 50 0 0 {name=cw_xs1mq m=1 value=1f}
C {lab_pin.sym} 5200 20 0 0 {name=l5070 lab=s1m}
C {lab_pin.sym} 5200 80 0 0 {name=l5071 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=xs1si_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 400 0 0 {name=l5072 lab=s1m}
C {lab_pin.sym} 3620 370 0 1 {name=l5073 lab=vdd}
C {lab_pin.sym} 3620 430 0 1 {name=l5074 lab=xs1si_pm}
C {lab_pin.sym} 3620 400 0 1 {name=l5075 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=xs1si_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 400 0 0 {name=l5076 lab=ckab}
C {lab_pin.sym} 4020 370 0 1 {name=l5077 lab=xs1si_pm}
C {lab_pin.sym} 4020 430 0 1 {name=l5078 lab=s1sb}
C {lab_pin.sym} 4020 400 0 1 {name=l5079 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=xs1si_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 400 0 0 {name=l5080 lab=cka}
C {lab_pin.sym} 4420 370 0 1 {name=l5081 lab=s1sb}
C {lab_pin.sym} 4420 430 0 1 {name=l5082 lab=xs1si_nm}
C {lab_pin.sym} 4420 400 0 1 {name=l5083 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=xs1si_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 400 0 0 {name=l5084 lab=s1m}
C {lab_pin.sym} 4820 370 0 1 {name=l5085 lab=xs1si_nm}
C {lab_pin.sym} 4820 430 0 1 {name=l5086 lab=vss}
C {lab_pin.sym} 4820 400 0 1 {name=l5087 lab=vss}
C {capa.sym} 5100 400 0 0 {name=cw_xs1si_pm m=1 value=1f}
C {lab_pin.sym} 5100 370 0 0 {name=l5088 lab=xs1si_pm}
C {lab_pin.sym} 5100 430 0 0 {name=l5089 lab=vss}
C {capa.sym} 5200 400 0 0 {name=cw_xs1si_nm m=1 value=1f}
C {lab_pin.sym} 5200 370 0 0 {name=l5090 lab=xs1si_nm}
C {lab_pin.sym} 5200 430 0 0 {name=l5091 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 550 0 0 {name=xs1sv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 550 0 0 {name=l5092 lab=s1sb}
C {lab_pin.sym} 3620 520 0 1 {name=l5093 lab=vdd}
C {lab_pin.sym} 3620 580 0 1 {name=l5094 lab=q1}
C {lab_pin.sym} 3620 550 0 1 {name=l5095 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 550 0 0 {name=xs1sv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 550 0 0 {name=l5096 lab=s1sb}
C {lab_pin.sym} 4020 520 0 1 {name=l5097 lab=q1}
C {lab_pin.sym} 4020 580 0 1 {name=l5098 lab=vss}
C {lab_pin.sym} 4020 550 0 1 {name=l5099 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=xs1sf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 700 0 0 {name=l5100 lab=q1}
C {lab_pin.sym} 3620 670 0 1 {name=l5101 lab=vdd}
C {lab_pin.sym} 3620 730 0 1 {name=l5102 lab=xs1sf_pm}
C {lab_pin.sym} 3620 700 0 1 {name=l5103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 700 0 0 {name=xs1sf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 700 0 0 {name=l5104 lab=cka}
C {lab_pin.sym} 4020 670 0 1 {name=l5105 lab=xs1sf_pm}
C {lab_pin.sym} 4020 730 0 1 {name=l5106 lab=s1sb}
C {lab_pin.sym} 4020 700 0 1 {name=l5107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 700 0 0 {name=xs1sf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 700 0 0 {name=l5108 lab=ckab}
C {lab_pin.sym} 4420 670 0 1 {name=l5109 lab=s1sb}
C {lab_pin.sym} 4420 730 0 1 {name=l5110 lab=xs1sf_nm}
C {lab_pin.sym} 4420 700 0 1 {name=l5111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 700 0 0 {name=xs1sf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 700 0 0 {name=l5112 lab=q1}
C {lab_pin.sym} 4820 670 0 1 {name=l5113 lab=xs1sf_nm}
C {lab_pin.sym} 4820 730 0 1 {name=l5114 lab=vss}
C {lab_pin.sym} 4820 700 0 1 {name=l5115 lab=vss}
C {capa.sym} 5100 700 0 0 {name=cw_xs1sf_pm m=1 value=1f}
C {lab_pin.sym} 5100 670 0 0 {name=l5116 lab=xs1sf_pm}
C {lab_pin.sym} 5100 730 0 0 {name=l5117 lab=vss}
C {capa.sym} 5200 700 0 0 {name=cw_xs1sf_nm m=1 value=1f}
C {lab_pin.sym} 5200 670 0 0 {name=l5118 lab=xs1sf_nm}
C {lab_pin.sym} 5200 730 0 0 {name=l5119 lab=vss}
C {capa.sym} 5100 550 0 0 {name=cw_xs1sb m=1 value=1f}
C {lab_pin.sym} 5100 520 0 0 {name=l5120 lab=s1sb}
C {lab_pin.sym} 5100 580 0 0 {name=l5121 lab=vss}
C {capa.sym} 5200 550 0 0 {name=cw_xs1sq m=1 value=1f}
C {lab_pin.sym} 5200 520 0 0 {name=l5122 lab=q1}
C {lab_pin.sym} 5200 580 0 0 {name=l5123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 900 0 0 {name=xs2mi_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 900 0 0 {name=l5124 lab=q1}
C {lab_pin.sym} 3620 870 0 1 {name=l5125 lab=vdd}
C {lab_pin.sym} 3620 930 0 1 {name=l5126 lab=xs2mi_pm}
C {lab_pin.sym} 3620 900 0 1 {name=l5127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 900 0 0 {name=xs2mi_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 900 0 0 {name=l5128 lab=cka}
C {lab_pin.sym} 4020 870 0 1 {name=l5129 lab=xs2mi_pm}
C {lab_pin.sym} 4020 930 0 1 {name=l5130 lab=s2mb}
C {lab_pin.sym} 4020 900 0 1 {name=l5131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 900 0 0 {name=xs2mi_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 900 0 0 {name=l5132 lab=ckab}
C {lab_pin.sym} 4420 870 0 1 {name=l5133 lab=s2mb}
C {lab_pin.sym} 4420 930 0 1 {name=l5134 lab=xs2mi_nm}
C {lab_pin.sym} 4420 900 0 1 {name=l5135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 900 0 0 {name=xs2mi_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 900 0 0 {name=l5136 lab=q1}
C {lab_pin.sym} 4820 870 0 1 {name=l5137 lab=xs2mi_nm}
C {lab_pin.sym} 4820 930 0 1 {name=l5138 lab=vss}
C {lab_pin.sym} 4820 900 0 1 {name=l5139 lab=vss}
C {capa.sym} 5100 900 0 0 {name=cw_xs2mi_pm m=1 value=1f}
C {lab_pin.sym} 5100 870 0 0 {name=l5140 lab=xs2mi_pm}
C {lab_pin.sym} 5100 930 0 0 {name=l5141 lab=vss}
C {capa.sym} 5200 900 0 0 {name=cw_xs2mi_nm m=1 value=1f}
C {lab_pin.sym} 5200 870 0 0 {name=l5142 lab=xs2mi_nm}
C {lab_pin.sym} 5200 930 0 0 {name=l5143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1050 0 0 {name=xs2mv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1050 0 0 {name=l5144 lab=s2mb}
C {lab_pin.sym} 3620 1020 0 1 {name=l5145 lab=vdd}
C {lab_pin.sym} 3620 1080 0 1 {name=l5146 lab=s2m}
C {lab_pin.sym} 3620 1050 0 1 {name=l5147 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1050 0 0 {name=xs2mv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1050 0 0 {name=l5148 lab=s2mb}
C {lab_pin.sym} 4020 1020 0 1 {name=l5149 lab=s2m}
C {lab_pin.sym} 4020 1080 0 1 {name=l5150 lab=vss}
C {lab_pin.sym} 4020 1050 0 1 {name=l5151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=xs2mf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1200 0 0 {name=l5152 lab=s2m}
C {lab_pin.sym} 3620 1170 0 1 {name=l5153 lab=vdd}
C {lab_pin.sym} 3620 1230 0 1 {name=l5154 lab=xs2mf_pm}
C {lab_pin.sym} 3620 1200 0 1 {name=l5155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=xs2mf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1200 0 0 {name=l5156 lab=ckab}
C {lab_pin.sym} 4020 1170 0 1 {name=l5157 lab=xs2mf_pm}
C {lab_pin.sym} 4020 1230 0 1 {name=l5158 lab=s2mb}
C {lab_pin.sym} 4020 1200 0 1 {name=l5159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=xs2mf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 1200 0 0 {name=l5160 lab=cka}
C {lab_pin.sym} 4420 1170 0 1 {name=l5161 lab=s2mb}
C {lab_pin.sym} 4420 1230 0 1 {name=l5162 lab=xs2mf_nm}
C {lab_pin.sym} 4420 1200 0 1 {name=l5163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1200 0 0 {name=xs2mf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 1200 0 0 {name=l5164 lab=s2m}
C {lab_pin.sym} 4820 1170 0 1 {name=l5165 lab=xs2mf_nm}
C {lab_pin.sym} 4820 1230 0 1 {name=l5166 lab=vss}
C {lab_pin.sym} 4820 1200 0 1 {name=l5167 lab=vss}
C {capa.sym} 5100 1200 0 0 {name=cw_xs2mf_pm m=1 value=1f}
C {lab_pin.sym} 5100 1170 0 0 {name=l5168 lab=xs2mf_pm}
C {lab_pin.sym} 5100 1230 0 0 {name=l5169 lab=vss}
C {capa.sym} 5200 1200 0 0 {name=cw_xs2mf_nm m=1 value=1f}
C {lab_pin.sym} 5200 1170 0 0 {name=l5170 lab=xs2mf_nm}
C {lab_pin.sym} 5200 1230 0 0 {name=l5171 lab=vss}
C {capa.sym} 5100 1050 0 0 {name=cw_xs2mb m=1 value=1f}
C {lab_pin.sym} 5100 1020 0 0 {name=l5172 lab=s2mb}
C {lab_pin.sym} 5100 1080 0 0 {name=l5173 lab=vss}
C {capa.sym} 5200 1050 0 0 {name=cw_xs2mq m=1 value=1f}
C {lab_pin.sym} 5200 1020 0 0 {name=l5174 lab=s2m}
C {lab_pin.sym} 5200 1080 0 0 {name=l5175 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1400 0 0 {name=xs2si_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1400 0 0 {name=l5176 lab=s2m}
C {lab_pin.sym} 3620 1370 0 1 {name=l5177 lab=vdd}
C {lab_pin.sym} 3620 1430 0 1 {name=l5178 lab=xs2si_pm}
C {lab_pin.sym} 3620 1400 0 1 {name=l5179 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1400 0 0 {name=xs2si_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1400 0 0 {name=l5180 lab=ckab}
C {lab_pin.sym} 4020 1370 0 1 {name=l5181 lab=xs2si_pm}
C {lab_pin.sym} 4020 1430 0 1 {name=l5182 lab=s2sb}
C {lab_pin.sym} 4020 1400 0 1 {name=l5183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1400 0 0 {name=xs2si_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 1400 0 0 {name=l5184 lab=cka}
C {lab_pin.sym} 4420 1370 0 1 {name=l5185 lab=s2sb}
C {lab_pin.sym} 4420 1430 0 1 {name=l5186 lab=xs2si_nm}
C {lab_pin.sym} 4420 1400 0 1 {name=l5187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1400 0 0 {name=xs2si_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 1400 0 0 {name=l5188 lab=s2m}
C {lab_pin.sym} 4820 1370 0 1 {name=l5189 lab=xs2si_nm}
C {lab_pin.sym} 4820 1430 0 1 {name=l5190 lab=vss}
C {lab_pin.sym} 4820 1400 0 1 {name=l5191 lab=vss}
C {capa.sym} 5100 1400 0 0 {name=cw_xs2si_pm m=1 value=1f}
C {lab_pin.sym} 5100 1370 0 0 {name=l5192 lab=xs2si_pm}
C {lab_pin.sym} 5100 1430 0 0 {name=l5193 lab=vss}
C {capa.sym} 5200 1400 0 0 {name=cw_xs2si_nm m=1 value=1f}
C {lab_pin.sym} 5200 1370 0 0 {name=l5194 lab=xs2si_nm}
C {lab_pin.sym} 5200 1430 0 0 {name=l5195 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1550 0 0 {name=xs2sv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1550 0 0 {name=l5196 lab=s2sb}
C {lab_pin.sym} 3620 1520 0 1 {name=l5197 lab=vdd}
C {lab_pin.sym} 3620 1580 0 1 {name=l5198 lab=q2}
C {lab_pin.sym} 3620 1550 0 1 {name=l5199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1550 0 0 {name=xs2sv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1550 0 0 {name=l5200 lab=s2sb}
C {lab_pin.sym} 4020 1520 0 1 {name=l5201 lab=q2}
C {lab_pin.sym} 4020 1580 0 1 {name=l5202 lab=vss}
C {lab_pin.sym} 4020 1550 0 1 {name=l5203 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1700 0 0 {name=xs2sf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1700 0 0 {name=l5204 lab=q2}
C {lab_pin.sym} 3620 1670 0 1 {name=l5205 lab=vdd}
C {lab_pin.sym} 3620 1730 0 1 {name=l5206 lab=xs2sf_pm}
C {lab_pin.sym} 3620 1700 0 1 {name=l5207 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1700 0 0 {name=xs2sf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1700 0 0 {name=l5208 lab=cka}
C {lab_pin.sym} 4020 1670 0 1 {name=l5209 lab=xs2sf_pm}
C {lab_pin.sym} 4020 1730 0 1 {name=l5210 lab=s2sb}
C {lab_pin.sym} 4020 1700 0 1 {name=l5211 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1700 0 0 {name=xs2sf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 1700 0 0 {name=l5212 lab=ckab}
C {lab_pin.sym} 4420 1670 0 1 {name=l5213 lab=s2sb}
C {lab_pin.sym} 4420 1730 0 1 {name=l5214 lab=xs2sf_nm}
C {lab_pin.sym} 4420 1700 0 1 {name=l5215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1700 0 0 {name=xs2sf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 1700 0 0 {name=l5216 lab=q2}
C {lab_pin.sym} 4820 1670 0 1 {name=l5217 lab=xs2sf_nm}
C {lab_pin.sym} 4820 1730 0 1 {name=l5218 lab=vss}
C {lab_pin.sym} 4820 1700 0 1 {name=l5219 lab=vss}
C {capa.sym} 5100 1700 0 0 {name=cw_xs2sf_pm m=1 value=1f}
C {lab_pin.sym} 5100 1670 0 0 {name=l5220 lab=xs2sf_pm}
C {lab_pin.sym} 5100 1730 0 0 {name=l5221 lab=vss}
C {capa.sym} 5200 1700 0 0 {name=cw_xs2sf_nm m=1 value=1f}
C {lab_pin.sym} 5200 1670 0 0 {name=l5222 lab=xs2sf_nm}
C {lab_pin.sym} 5200 1730 0 0 {name=l5223 lab=vss}
C {capa.sym} 5100 1550 0 0 {name=cw_xs2sb m=1 value=1f}
C {lab_pin.sym} 5100 1520 0 0 {name=l5224 lab=s2sb}
C {lab_pin.sym} 5100 1580 0 0 {name=l5225 lab=vss}
C {capa.sym} 5200 1550 0 0 {name=cw_xs2sq m=1 value=1f}
C {lab_pin.sym} 5200 1520 0 0 {name=l5226 lab=q2}
C {lab_pin.sym} 5200 1580 0 0 {name=l5227 lab=vss}
T {Gate latch, open while clk_out is low} 3600 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1900 0 0 {name=xgli_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1900 0 0 {name=l5228 lab=q2}
C {lab_pin.sym} 3620 1870 0 1 {name=l5229 lab=vdd}
C {lab_pin.sym} 3620 1930 0 1 {name=l5230 lab=xgli_pm}
C {lab_pin.sym} 3620 1900 0 1 {name=l5231 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1900 0 0 {name=xgli_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1900 0 0 {name=l5232 lab=cka}
C {lab_pin.sym} 4020 1870 0 1 {name=l5233 lab=xgli_pm}
C {lab_pin.sym} 4020 1930 0 1 {name=l5234 lab=en_gb}
C {lab_pin.sym} 4020 1900 0 1 {name=l5235 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1900 0 0 {name=xgli_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 1900 0 0 {name=l5236 lab=ckab}
C {lab_pin.sym} 4420 1870 0 1 {name=l5237 lab=en_gb}
C {lab_pin.sym} 4420 1930 0 1 {name=l5238 lab=xgli_nm}
C {lab_pin.sym} 4420 1900 0 1 {name=l5239 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1900 0 0 {name=xgli_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 1900 0 0 {name=l5240 lab=q2}
C {lab_pin.sym} 4820 1870 0 1 {name=l5241 lab=xgli_nm}
C {lab_pin.sym} 4820 1930 0 1 {name=l5242 lab=vss}
C {lab_pin.sym} 4820 1900 0 1 {name=l5243 lab=vss}
C {capa.sym} 5100 1900 0 0 {name=cw_xgli_pm m=1 value=1f}
C {lab_pin.sym} 5100 1870 0 0 {name=l5244 lab=xgli_pm}
C {lab_pin.sym} 5100 1930 0 0 {name=l5245 lab=vss}
C {capa.sym} 5200 1900 0 0 {name=cw_xgli_nm m=1 value=1f}
C {lab_pin.sym} 5200 1870 0 0 {name=l5246 lab=xgli_nm}
C {lab_pin.sym} 5200 1930 0 0 {name=l5247 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2050 0 0 {name=xglv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 2050 0 0 {name=l5248 lab=en_gb}
C {lab_pin.sym} 3620 2020 0 1 {name=l5249 lab=vdd}
C {lab_pin.sym} 3620 2080 0 1 {name=l5250 lab=en_g}
C {lab_pin.sym} 3620 2050 0 1 {name=l5251 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2050 0 0 {name=xglv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 2050 0 0 {name=l5252 lab=en_gb}
C {lab_pin.sym} 4020 2020 0 1 {name=l5253 lab=en_g}
C {lab_pin.sym} 4020 2080 0 1 {name=l5254 lab=vss}
C {lab_pin.sym} 4020 2050 0 1 {name=l5255 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2200 0 0 {name=xglf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 2200 0 0 {name=l5256 lab=en_g}
C {lab_pin.sym} 3620 2170 0 1 {name=l5257 lab=vdd}
C {lab_pin.sym} 3620 2230 0 1 {name=l5258 lab=xglf_pm}
C {lab_pin.sym} 3620 2200 0 1 {name=l5259 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2200 0 0 {name=xglf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 2200 0 0 {name=l5260 lab=ckab}
C {lab_pin.sym} 4020 2170 0 1 {name=l5261 lab=xglf_pm}
C {lab_pin.sym} 4020 2230 0 1 {name=l5262 lab=en_gb}
C {lab_pin.sym} 4020 2200 0 1 {name=l5263 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2200 0 0 {name=xglf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 2200 0 0 {name=l5264 lab=cka}
C {lab_pin.sym} 4420 2170 0 1 {name=l5265 lab=en_gb}
C {lab_pin.sym} 4420 2230 0 1 {name=l5266 lab=xglf_nm}
C {lab_pin.sym} 4420 2200 0 1 {name=l5267 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2200 0 0 {name=xglf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 2200 0 0 {name=l5268 lab=en_g}
C {lab_pin.sym} 4820 2170 0 1 {name=l5269 lab=xglf_nm}
C {lab_pin.sym} 4820 2230 0 1 {name=l5270 lab=vss}
C {lab_pin.sym} 4820 2200 0 1 {name=l5271 lab=vss}
C {capa.sym} 5100 2200 0 0 {name=cw_xglf_pm m=1 value=1f}
C {lab_pin.sym} 5100 2170 0 0 {name=l5272 lab=xglf_pm}
C {lab_pin.sym} 5100 2230 0 0 {name=l5273 lab=vss}
C {capa.sym} 5200 2200 0 0 {name=cw_xglf_nm m=1 value=1f}
C {lab_pin.sym} 5200 2170 0 0 {name=l5274 lab=xglf_nm}
C {lab_pin.sym} 5200 2230 0 0 {name=l5275 lab=vss}
C {capa.sym} 5100 2050 0 0 {name=cw_xglb m=1 value=1f}
C {lab_pin.sym} 5100 2020 0 0 {name=l5276 lab=en_gb}
C {lab_pin.sym} 5100 2080 0 0 {name=l5277 lab=vss}
C {capa.sym} 5200 2050 0 0 {name=cw_xglq m=1 value=1f}
C {lab_pin.sym} 5200 2020 0 0 {name=l5278 lab=en_g}
C {lab_pin.sym} 5200 2080 0 0 {name=l5279 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2400 0 0 {name=xo1_pe L=0.15 W=2.8 nf=1 mult=1 ad=0.812 pd=6.18 as=0.812 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 2400 0 0 {name=l5280 lab=en_gb}
C {lab_pin.sym} 3620 2370 0 1 {name=l5281 lab=vdd}
C {lab_pin.sym} 3620 2430 0 1 {name=l5282 lab=o1top}
C {lab_pin.sym} 3620 2400 0 1 {name=l5283 lab=vdd}
T {static gate input away from o1} 3690 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2400 0 0 {name=xo1_ne L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 2400 0 0 {name=l5284 lab=en_gb}
C {lab_pin.sym} 4020 2370 0 1 {name=l5285 lab=o1}
C {lab_pin.sym} 4020 2430 0 1 {name=l5286 lab=vss}
C {lab_pin.sym} 4020 2400 0 1 {name=l5287 lab=vss}
C {capa.sym} 4400 2400 0 0 {name=cw_clk_en m=1 value=2f}
C {lab_pin.sym} 4400 2370 0 0 {name=l5288 lab=clk_en}
C {lab_pin.sym} 4400 2430 0 0 {name=l5289 lab=vss}
C {capa.sym} 4500 2400 0 0 {name=cw_o1top m=1 value=1f}
C {lab_pin.sym} 4500 2370 0 0 {name=l5290 lab=o1top}
C {lab_pin.sym} 4500 2430 0 0 {name=l5291 lab=vss}
T {ckb through a pass gate from ckx, so ck and ckb switch together} 3600 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -780 0 0 {name=xckb_tn L=0.15 W=1.1 nf=1 mult=1 ad=0.319 pd=2.78 as=0.319 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -780 0 0 {name=l5000 lab=vdd}
C {lab_pin.sym} 3620 -810 0 1 {name=l5001 lab=ckb}
C {lab_pin.sym} 3620 -750 0 1 {name=l5002 lab=ckx}
C {lab_pin.sym} 3620 -780 0 1 {name=l5003 lab=vss}
T {sized for equal ck and ckb delay} 3690 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -780 0 0 {name=xckb_tp L=0.15 W=1.1 nf=1 mult=1 ad=0.319 pd=2.78 as=0.319 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -780 0 0 {name=l5004 lab=vss}
C {lab_pin.sym} 4020 -810 0 1 {name=l5005 lab=ckx}
C {lab_pin.sym} 4020 -750 0 1 {name=l5006 lab=ckb}
C {lab_pin.sym} 4020 -780 0 1 {name=l5007 lab=vdd}
C {capa.sym} 4400 -780 0 0 {name=cw_ckx m=1 value=3f}
C {lab_pin.sym} 4400 -810 0 0 {name=l5008 lab=ckx}
C {lab_pin.sym} 4400 -750 0 0 {name=l5009 lab=vss}
