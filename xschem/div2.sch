v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vco_out}
C {opin.sym} -400 -340 0 0 {name=p4 lab=clk_out}
C {opin.sym} -400 -320 0 0 {name=p5 lab=clk_fb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=xckb_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vco_out}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input clock, light vco load} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=xckb_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vco_out}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xck_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {drives four clock pairs} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=xck_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckb}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=xo1_p L=0.15 W=1.4 nf=1 mult=1 ad=0.406 pd=3.38 as=0.406 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=s}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=o1}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
T {P/N trims duty cycle} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=xo1_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l101 lab=o1}
C {lab_pin.sym} 380 600 0 0 {name=l102 lab=s}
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
C {lab_pin.sym} 2380 600 0 0 {name=l122 lab=sb}
C {lab_pin.sym} 2420 630 0 1 {name=l123 lab=f1}
C {lab_pin.sym} 2420 600 0 1 {name=l124 lab=vdd}
T {mirrors o1 load on sb} 2490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=xf1_n L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l125 lab=f1}
C {lab_pin.sym} 2780 600 0 0 {name=l126 lab=sb}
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
