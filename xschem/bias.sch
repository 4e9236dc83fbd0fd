v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ibias_cp}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ibias_vco}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vhold_lo}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vhold_hi}
T {enable inverter} 40 -60 0 0 0.2 0.2 {}
T {core 5 uA, moderate inversion} 440 -60 0 0 0.2 0.2 {}
T {K = 4} 640 -60 0 0 0.2 0.2 {}
T {sets gm} 1440 -60 0 0 0.2 0.2 {}
T {weak pull-up, below 1 uA} 2040 -60 0 0 0.2 0.2 {}
T {releases once running} 2240 -60 0 0 0.2 0.2 {}
T {kicks core off zero state} 40 140 0 0 0.2 0.2 {}
T {power-down clamps} 240 140 0 0 0.2 0.2 {}
T {10 uA each, two core units} 840 140 0 0 0.2 0.2 {}
T {divider off when disabled} 1640 140 0 0 0.2 0.2 {}
T {18 equal units, taps at 7 and 11} 1840 140 0 0 0.2 0.2 {}
T {80 uA tail for 60 pF slew} 640 540 0 0 0.2 0.2 {}
T {follower} 1440 740 0 0 0.2 0.2 {}
T {keeps follower stable unloaded} 2240 740 0 0 0.2 0.2 {}
T {80 uA tail} 40 940 0 0 0.2 0.2 {}
T {follower} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNDIODE L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNK0 L=2 W=4 nf=1 mult=4 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=nsrc}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=RCORE L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=nsrc}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPDIODE L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1620 0 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPMIR L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1820 0 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MSTP L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l41 lab=start}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 2020 0 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MSTN L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l44 lab=start}
C {lab_pin.sym} 2220 30 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 2220 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSTI L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 20 230 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=start}
C {lab_pin.sym} 20 200 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSTOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l52 lab=start}
C {lab_pin.sym} 220 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 220 200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 420 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 420 200 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPOFF L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} 580 200 0 0 {name=l62 lab=en}
C {lab_pin.sym} 620 200 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MOCP0 L=2 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l64 lab=ibias_cp}
C {lab_pin.sym} 820 230 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 820 200 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MOVCO0 L=2 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l68 lab=ibias_vco}
C {lab_pin.sym} 1020 230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 1020 200 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MDIVEN L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l80 lab=div_bot}
C {lab_pin.sym} 1620 230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1620 200 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 200 0 0 {name=RDIV0 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1800 230 0 0 {name=l85 lab=div_1}
C {lab_pin.sym} 1780 200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 200 0 0 {name=RDIV1 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l87 lab=div_1}
C {lab_pin.sym} 2000 230 0 0 {name=l88 lab=div_2}
C {lab_pin.sym} 1980 200 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 200 0 0 {name=RDIV2 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l90 lab=div_2}
C {lab_pin.sym} 2200 230 0 0 {name=l91 lab=div_3}
C {lab_pin.sym} 2180 200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=RDIV3 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l93 lab=div_3}
C {lab_pin.sym} 0 430 0 0 {name=l94 lab=div_4}
C {lab_pin.sym} -20 400 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 400 0 0 {name=RDIV4 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l96 lab=div_4}
C {lab_pin.sym} 200 430 0 0 {name=l97 lab=div_5}
C {lab_pin.sym} 180 400 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 400 0 0 {name=RDIV5 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l99 lab=div_5}
C {lab_pin.sym} 400 430 0 0 {name=l100 lab=div_6}
C {lab_pin.sym} 380 400 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 400 0 0 {name=RDIV6 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l102 lab=div_6}
C {lab_pin.sym} 600 430 0 0 {name=l103 lab=div_7}
C {lab_pin.sym} 580 400 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 400 0 0 {name=RDIV7 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l105 lab=div_7}
C {lab_pin.sym} 800 430 0 0 {name=l106 lab=div_8}
C {lab_pin.sym} 780 400 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 400 0 0 {name=RDIV8 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l108 lab=div_8}
C {lab_pin.sym} 1000 430 0 0 {name=l109 lab=div_9}
C {lab_pin.sym} 980 400 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 400 0 0 {name=RDIV9 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l111 lab=div_9}
C {lab_pin.sym} 1200 430 0 0 {name=l112 lab=div_10}
C {lab_pin.sym} 1180 400 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 400 0 0 {name=RDIV10 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l114 lab=div_10}
C {lab_pin.sym} 1400 430 0 0 {name=l115 lab=div_11}
C {lab_pin.sym} 1380 400 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 400 0 0 {name=RDIV11 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=l117 lab=div_11}
C {lab_pin.sym} 1600 430 0 0 {name=l118 lab=div_12}
C {lab_pin.sym} 1580 400 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 400 0 0 {name=RDIV12 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=l120 lab=div_12}
C {lab_pin.sym} 1800 430 0 0 {name=l121 lab=div_13}
C {lab_pin.sym} 1780 400 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 400 0 0 {name=RDIV13 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l123 lab=div_13}
C {lab_pin.sym} 2000 430 0 0 {name=l124 lab=div_14}
C {lab_pin.sym} 1980 400 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 400 0 0 {name=RDIV14 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=l126 lab=div_14}
C {lab_pin.sym} 2200 430 0 0 {name=l127 lab=div_15}
C {lab_pin.sym} 2180 400 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=RDIV15 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l129 lab=div_15}
C {lab_pin.sym} 0 630 0 0 {name=l130 lab=div_16}
C {lab_pin.sym} -20 600 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 600 0 0 {name=RDIV16 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l132 lab=div_16}
C {lab_pin.sym} 200 630 0 0 {name=l133 lab=div_17}
C {lab_pin.sym} 180 600 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 600 0 0 {name=RDIV17 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l135 lab=div_17}
C {lab_pin.sym} 400 630 0 0 {name=l136 lab=div_bot}
C {lab_pin.sym} 380 600 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MHTAIL0 L=2 W=4 nf=1 mult=16 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l138 lab=hi_tail}
C {lab_pin.sym} 620 630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l140 lab=nbias}
C {lab_pin.sym} 620 600 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MHIN L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l202 lab=hi_mirror}
C {lab_pin.sym} 1420 830 0 0 {name=l203 lab=hi_tail}
C {lab_pin.sym} 1380 800 0 0 {name=l204 lab=div_7}
C {lab_pin.sym} 1420 800 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=MHOUT L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l206 lab=vhold_hi}
C {lab_pin.sym} 1620 830 0 0 {name=l207 lab=hi_tail}
C {lab_pin.sym} 1580 800 0 0 {name=l208 lab=vhold_hi}
C {lab_pin.sym} 1620 800 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=MHLD L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1820 830 0 0 {name=l211 lab=hi_mirror}
C {lab_pin.sym} 1780 800 0 0 {name=l212 lab=hi_mirror}
C {lab_pin.sym} 1820 800 0 0 {name=l213 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MHLO L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 2020 830 0 0 {name=l215 lab=vhold_hi}
C {lab_pin.sym} 1980 800 0 0 {name=l216 lab=hi_mirror}
C {lab_pin.sym} 2020 800 0 0 {name=l217 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=CHI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=l218 lab=vhold_hi}
C {lab_pin.sym} 2200 830 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MLTAIL0 L=2 W=4 nf=1 mult=16 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l221 lab=lo_tail}
C {lab_pin.sym} -20 1000 0 0 {name=l222 lab=pbias}
C {lab_pin.sym} 20 1000 0 0 {name=l223 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MLIN L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l284 lab=lo_tail}
C {lab_pin.sym} 820 1230 0 0 {name=l285 lab=lo_mirror}
C {lab_pin.sym} 780 1200 0 0 {name=l286 lab=div_11}
C {lab_pin.sym} 820 1200 0 0 {name=l287 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MLOUT L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l288 lab=lo_tail}
C {lab_pin.sym} 1020 1230 0 0 {name=l289 lab=vhold_lo}
C {lab_pin.sym} 980 1200 0 0 {name=l290 lab=vhold_lo}
C {lab_pin.sym} 1020 1200 0 0 {name=l291 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MLLD L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l292 lab=lo_mirror}
C {lab_pin.sym} 1220 1230 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l294 lab=lo_mirror}
C {lab_pin.sym} 1220 1200 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MLLO L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l296 lab=vhold_lo}
C {lab_pin.sym} 1420 1230 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1380 1200 0 0 {name=l298 lab=lo_mirror}
C {lab_pin.sym} 1420 1200 0 0 {name=l299 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CLO model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l300 lab=vhold_lo}
C {lab_pin.sym} 1600 1230 0 0 {name=l301 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=cw_div_1 m=1 value=1f}
C {lab_pin.sym} 1800 1170 0 0 {name=l302 lab=div_1}
C {lab_pin.sym} 1800 1230 0 0 {name=l303 lab=vss}
C {capa.sym} 2000 1200 0 0 {name=cw_div_10 m=1 value=1f}
C {lab_pin.sym} 2000 1170 0 0 {name=l304 lab=div_10}
C {lab_pin.sym} 2000 1230 0 0 {name=l305 lab=vss}
C {capa.sym} 2200 1200 0 0 {name=cw_div_11 m=1 value=1f}
C {lab_pin.sym} 2200 1170 0 0 {name=l306 lab=div_11}
C {lab_pin.sym} 2200 1230 0 0 {name=l307 lab=vss}
C {capa.sym} 0 1400 0 0 {name=cw_div_12 m=1 value=1f}
C {lab_pin.sym} 0 1370 0 0 {name=l308 lab=div_12}
C {lab_pin.sym} 0 1430 0 0 {name=l309 lab=vss}
C {capa.sym} 200 1400 0 0 {name=cw_div_13 m=1 value=1f}
C {lab_pin.sym} 200 1370 0 0 {name=l310 lab=div_13}
C {lab_pin.sym} 200 1430 0 0 {name=l311 lab=vss}
C {capa.sym} 400 1400 0 0 {name=cw_div_14 m=1 value=1f}
C {lab_pin.sym} 400 1370 0 0 {name=l312 lab=div_14}
C {lab_pin.sym} 400 1430 0 0 {name=l313 lab=vss}
C {capa.sym} 600 1400 0 0 {name=cw_div_15 m=1 value=1f}
C {lab_pin.sym} 600 1370 0 0 {name=l314 lab=div_15}
C {lab_pin.sym} 600 1430 0 0 {name=l315 lab=vss}
C {capa.sym} 800 1400 0 0 {name=cw_div_16 m=1 value=1f}
C {lab_pin.sym} 800 1370 0 0 {name=l316 lab=div_16}
C {lab_pin.sym} 800 1430 0 0 {name=l317 lab=vss}
C {capa.sym} 1000 1400 0 0 {name=cw_div_17 m=1 value=1f}
C {lab_pin.sym} 1000 1370 0 0 {name=l318 lab=div_17}
C {lab_pin.sym} 1000 1430 0 0 {name=l319 lab=vss}
C {capa.sym} 1200 1400 0 0 {name=cw_div_2 m=1 value=1f}
C {lab_pin.sym} 1200 1370 0 0 {name=l320 lab=div_2}
C {lab_pin.sym} 1200 1430 0 0 {name=l321 lab=vss}
C {capa.sym} 1400 1400 0 0 {name=cw_div_3 m=1 value=1f}
C {lab_pin.sym} 1400 1370 0 0 {name=l322 lab=div_3}
C {lab_pin.sym} 1400 1430 0 0 {name=l323 lab=vss}
C {capa.sym} 1600 1400 0 0 {name=cw_div_4 m=1 value=1f}
C {lab_pin.sym} 1600 1370 0 0 {name=l324 lab=div_4}
C {lab_pin.sym} 1600 1430 0 0 {name=l325 lab=vss}
C {capa.sym} 1800 1400 0 0 {name=cw_div_5 m=1 value=1f}
C {lab_pin.sym} 1800 1370 0 0 {name=l326 lab=div_5}
C {lab_pin.sym} 1800 1430 0 0 {name=l327 lab=vss}
C {capa.sym} 2000 1400 0 0 {name=cw_div_6 m=1 value=1f}
C {lab_pin.sym} 2000 1370 0 0 {name=l328 lab=div_6}
C {lab_pin.sym} 2000 1430 0 0 {name=l329 lab=vss}
C {capa.sym} 2200 1400 0 0 {name=cw_div_7 m=1 value=1f}
C {lab_pin.sym} 2200 1370 0 0 {name=l330 lab=div_7}
C {lab_pin.sym} 2200 1430 0 0 {name=l331 lab=vss}
C {capa.sym} 0 1600 0 0 {name=cw_div_8 m=1 value=1f}
C {lab_pin.sym} 0 1570 0 0 {name=l332 lab=div_8}
C {lab_pin.sym} 0 1630 0 0 {name=l333 lab=vss}
C {capa.sym} 200 1600 0 0 {name=cw_div_9 m=1 value=1f}
C {lab_pin.sym} 200 1570 0 0 {name=l334 lab=div_9}
C {lab_pin.sym} 200 1630 0 0 {name=l335 lab=vss}
C {capa.sym} 400 1600 0 0 {name=cw_div_bot m=1 value=1f}
C {lab_pin.sym} 400 1570 0 0 {name=l336 lab=div_bot}
C {lab_pin.sym} 400 1630 0 0 {name=l337 lab=vss}
C {capa.sym} 600 1600 0 0 {name=cw_en m=1 value=2f}
C {lab_pin.sym} 600 1570 0 0 {name=l338 lab=en}
C {lab_pin.sym} 600 1630 0 0 {name=l339 lab=vss}
C {capa.sym} 800 1600 0 0 {name=cw_enb m=1 value=1f}
C {lab_pin.sym} 800 1570 0 0 {name=l340 lab=enb}
C {lab_pin.sym} 800 1630 0 0 {name=l341 lab=vss}
C {capa.sym} 1000 1600 0 0 {name=cw_hi_mirror m=1 value=1f}
C {lab_pin.sym} 1000 1570 0 0 {name=l342 lab=hi_mirror}
C {lab_pin.sym} 1000 1630 0 0 {name=l343 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=cw_hi_tail m=1 value=1f}
C {lab_pin.sym} 1200 1570 0 0 {name=l344 lab=hi_tail}
C {lab_pin.sym} 1200 1630 0 0 {name=l345 lab=vss}
C {capa.sym} 1400 1600 0 0 {name=cw_ibias_cp m=1 value=10f}
C {lab_pin.sym} 1400 1570 0 0 {name=l346 lab=ibias_cp}
C {lab_pin.sym} 1400 1630 0 0 {name=l347 lab=vss}
C {capa.sym} 1600 1600 0 0 {name=cw_ibias_vco m=1 value=10f}
C {lab_pin.sym} 1600 1570 0 0 {name=l348 lab=ibias_vco}
C {lab_pin.sym} 1600 1630 0 0 {name=l349 lab=vss}
C {capa.sym} 1800 1600 0 0 {name=cw_lo_mirror m=1 value=1f}
C {lab_pin.sym} 1800 1570 0 0 {name=l350 lab=lo_mirror}
C {lab_pin.sym} 1800 1630 0 0 {name=l351 lab=vss}
C {capa.sym} 2000 1600 0 0 {name=cw_lo_tail m=1 value=1f}
C {lab_pin.sym} 2000 1570 0 0 {name=l352 lab=lo_tail}
C {lab_pin.sym} 2000 1630 0 0 {name=l353 lab=vss}
C {capa.sym} 2200 1600 0 0 {name=cw_nbias m=1 value=6f}
C {lab_pin.sym} 2200 1570 0 0 {name=l354 lab=nbias}
C {lab_pin.sym} 2200 1630 0 0 {name=l355 lab=vss}
C {capa.sym} 0 1800 0 0 {name=cw_nsrc m=1 value=1f}
C {lab_pin.sym} 0 1770 0 0 {name=l356 lab=nsrc}
C {lab_pin.sym} 0 1830 0 0 {name=l357 lab=vss}
C {capa.sym} 200 1800 0 0 {name=cw_pbias m=1 value=6f}
C {lab_pin.sym} 200 1770 0 0 {name=l358 lab=pbias}
C {lab_pin.sym} 200 1830 0 0 {name=l359 lab=vss}
C {capa.sym} 400 1800 0 0 {name=cw_start m=1 value=1f}
C {lab_pin.sym} 400 1770 0 0 {name=l360 lab=start}
C {lab_pin.sym} 400 1830 0 0 {name=l361 lab=vss}
C {capa.sym} 600 1800 0 0 {name=cw_vhold_hi m=1 value=10f}
C {lab_pin.sym} 600 1770 0 0 {name=l362 lab=vhold_hi}
C {lab_pin.sym} 600 1830 0 0 {name=l363 lab=vss}
C {capa.sym} 800 1800 0 0 {name=cw_vhold_lo m=1 value=10f}
C {lab_pin.sym} 800 1770 0 0 {name=l364 lab=vhold_lo}
C {lab_pin.sym} 800 1830 0 0 {name=l365 lab=vss}
