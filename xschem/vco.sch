v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=ibias_vco}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=idamp}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=band0}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=band1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=band2}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=ireplica}
C {opin.sym} -400 -400 0 0 {name=p11 lab=vco_out}
T {Ring VCO with V-I converter, bands and level shifter} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MPen L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -270 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} -420 -300 0 0 {name=l3 lab=en}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=vdd}
T {enable, min size} -340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MNen L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} -380 -170 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -420 -200 0 0 {name=l7 lab=en}
C {lab_pin.sym} -380 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPbias L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l10 lab=ibias_vco}
C {lab_pin.sym} -20 -600 0 0 {name=l11 lab=ibias_vco}
C {lab_pin.sym} 20 -600 0 0 {name=l12 lab=vdd}
T {10 uA in, L=2 for matching} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MPcopy L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 -570 0 0 {name=l14 lab=copy_mid}
C {lab_pin.sym} 180 -600 0 0 {name=l15 lab=ibias_vco}
C {lab_pin.sym} 220 -600 0 0 {name=l16 lab=vdd}
T {1:1 copy} 260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MPcopysw L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l17 lab=copy_mid}
C {lab_pin.sym} 220 -470 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 180 -500 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 220 -500 0 0 {name=l20 lab=vdd}
T {off with en low} 260 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=MNbias L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -410 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 220 -350 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 180 -380 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 220 -380 0 0 {name=l24 lab=vss}
T {unit of fixed mirror} 260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=MNbiasoff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -410 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 420 -350 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 380 -380 0 0 {name=l27 lab=en_b}
C {lab_pin.sym} 420 -380 0 0 {name=l28 lab=vss}
T {pulls nbias low when off} 460 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=MNfix L=2 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -410 0 0 {name=l29 lab=idamp}
C {lab_pin.sym} 620 -350 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 580 -380 0 0 {name=l31 lab=nbias_filtered}
C {lab_pin.sym} 620 -380 0 0 {name=l32 lab=vss}
T {I_fix, 4 units} 660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=MNfixrep L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -410 0 0 {name=l33 lab=ireplica}
C {lab_pin.sym} 820 -350 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 780 -380 0 0 {name=l35 lab=nbias_filtered}
C {lab_pin.sym} 820 -380 0 0 {name=l36 lab=vss}
T {quarter copy to ireplica} 860 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNvi L=1 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l37 lab=idamp}
C {lab_pin.sym} 20 30 0 0 {name=l38 lab=vi_src}
C {lab_pin.sym} -20 0 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=vss}
T {V-I, 4 units, degenerated} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 100 0 0 {name=Rvi0 L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 70 0 0 {name=l41 lab=vi_src}
C {lab_pin.sym} 150 130 0 0 {name=l42 lab=vi_sw}
C {lab_pin.sym} 130 100 0 0 {name=l43 lab=vss}
T {g_vi/I_node near 0.6/V} 210 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 270 100 0 0 {name=Rvi1 L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 270 70 0 0 {name=l44 lab=vi_src}
C {lab_pin.sym} 270 130 0 0 {name=l45 lab=vi_sw}
C {lab_pin.sym} 250 100 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 390 100 0 0 {name=Rvi2 L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 390 70 0 0 {name=l47 lab=vi_src}
C {lab_pin.sym} 390 130 0 0 {name=l48 lab=vi_sw}
C {lab_pin.sym} 370 100 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 510 100 0 0 {name=Rvi3 L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 510 70 0 0 {name=l50 lab=vi_src}
C {lab_pin.sym} 510 130 0 0 {name=l51 lab=vi_sw}
C {lab_pin.sym} 490 100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MNvirep L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l53 lab=ireplica}
C {lab_pin.sym} 720 30 0 0 {name=l54 lab=rep_src}
C {lab_pin.sym} 680 0 0 0 {name=l55 lab=vctrl}
C {lab_pin.sym} 720 0 0 0 {name=l56 lab=vss}
T {replica unit} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 850 100 0 0 {name=Rvirep L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 850 70 0 0 {name=l57 lab=rep_src}
C {lab_pin.sym} 850 130 0 0 {name=l58 lab=vi_sw}
C {lab_pin.sym} 830 100 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MNvisw L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l60 lab=vi_sw}
C {lab_pin.sym} 420 280 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l62 lab=en}
C {lab_pin.sym} 420 250 0 0 {name=l63 lab=vss}
T {enable, Ron << R} 460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MPpole L=1 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1220 -570 0 0 {name=l65 lab=idamp}
C {lab_pin.sym} 1180 -600 0 0 {name=l66 lab=idamp}
C {lab_pin.sym} 1220 -600 0 0 {name=l67 lab=vdd}
T {pole diode, L=1 for low gm} 1260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPpoleoff L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1420 -570 0 0 {name=l69 lab=idamp}
C {lab_pin.sym} 1380 -600 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1420 -600 0 0 {name=l71 lab=vdd}
T {holds head off when disabled} 1460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -600 0 0 {name=Cpole1 model=cap_mim_m3_1 W=32 L=32 MF=3 spiceprefix=X}
C {lab_pin.sym} 1600 -630 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1600 -570 0 0 {name=l73 lab=idamp}
T {C_p 6.2 pF, m3_1} 1660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1800 -600 0 0 {name=Cpole2 model=cap_mim_m3_2 W=32 L=32 MF=3 spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1800 -570 0 0 {name=l75 lab=idamp}
T {C_p 6.2 pF, m3_2 stacked over three} 1860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MPhead L=1 W=192 nf=16 mult=1 ad=27.84 pd=196.6 as=31.32 ps=221.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1220 -370 0 0 {name=l77 lab=vring}
C {lab_pin.sym} 1180 -400 0 0 {name=l78 lab=idamp}
C {lab_pin.sym} 1220 -400 0 0 {name=l79 lab=vdd}
T {head, 16 pole-diode units} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=Cring model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l80 lab=vring}
C {lab_pin.sym} 1400 -370 0 0 {name=l81 lab=vss}
T {vring decoupling, 1.6 pF} 1460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNbleed L=2 W=48 nf=24 mult=1 ad=6.96 pd=54.96 as=7.54 ps=59.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l82 lab=vring}
C {lab_pin.sym} 1620 -370 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1580 -400 0 0 {name=l84 lab=nbias_filtered}
C {lab_pin.sym} 1620 -400 0 0 {name=l85 lab=vss}
T {bleed 24x10 uA, d ln f/d ln I near 1} 1660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPring1 L=0.15 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l86 lab=vring}
C {lab_pin.sym} 1220 30 0 0 {name=l87 lab=r1}
C {lab_pin.sym} 1180 0 0 0 {name=l88 lab=r3}
C {lab_pin.sym} 1220 0 0 0 {name=l89 lab=vring}
T {NMOS 2x Lmin, PMOS Lmin (Vt rises with L)} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNring1 L=0.3 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l90 lab=r1}
C {lab_pin.sym} 1220 130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l92 lab=r3}
C {lab_pin.sym} 1220 100 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPring2 L=0.15 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l94 lab=vring}
C {lab_pin.sym} 1420 30 0 0 {name=l95 lab=r2}
C {lab_pin.sym} 1380 0 0 0 {name=l96 lab=r1}
C {lab_pin.sym} 1420 0 0 0 {name=l97 lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNring2 L=0.3 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l98 lab=r2}
C {lab_pin.sym} 1420 130 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l100 lab=r1}
C {lab_pin.sym} 1420 100 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPring3 L=0.15 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l102 lab=vring}
C {lab_pin.sym} 1620 30 0 0 {name=l103 lab=r3}
C {lab_pin.sym} 1580 0 0 0 {name=l104 lab=r2}
C {lab_pin.sym} 1620 0 0 0 {name=l105 lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNring3 L=0.3 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l106 lab=r3}
C {lab_pin.sym} 1620 130 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=l108 lab=r2}
C {lab_pin.sym} 1620 100 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPband0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 920 330 0 0 {name=l111 lab=band0_b}
C {lab_pin.sym} 880 300 0 0 {name=l112 lab=band0}
C {lab_pin.sym} 920 300 0 0 {name=l113 lab=vdd}
T {switch on for bit low, code 7 fastest} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNband0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l114 lab=band0_b}
C {lab_pin.sym} 920 430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l116 lab=band0}
C {lab_pin.sym} 920 400 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=Cb0r1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l118 lab=r1}
C {lab_pin.sym} 1200 330 0 0 {name=l119 lab=r1_c0}
T {1 unit} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MNb0r1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l120 lab=r1_c0}
C {lab_pin.sym} 1300 430 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1260 400 0 0 {name=l122 lab=band0_b}
C {lab_pin.sym} 1300 400 0 0 {name=l123 lab=vss}
T {Ron*C << stage delay} 1340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=Cb0r2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l124 lab=r2}
C {lab_pin.sym} 1400 330 0 0 {name=l125 lab=r2_c0}
C {sky130_fd_pr/nfet_01v8.sym} 1480 400 0 0 {name=MNb0r2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l126 lab=r2_c0}
C {lab_pin.sym} 1500 430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1460 400 0 0 {name=l128 lab=band0_b}
C {lab_pin.sym} 1500 400 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=Cb0r3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l130 lab=r3}
C {lab_pin.sym} 1600 330 0 0 {name=l131 lab=r3_c0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MNb0r3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l132 lab=r3_c0}
C {lab_pin.sym} 1700 430 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1660 400 0 0 {name=l134 lab=band0_b}
C {lab_pin.sym} 1700 400 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 550 0 0 {name=MPband1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 520 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 920 580 0 0 {name=l137 lab=band1_b}
C {lab_pin.sym} 880 550 0 0 {name=l138 lab=band1}
C {lab_pin.sym} 920 550 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MNband1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 620 0 0 {name=l140 lab=band1_b}
C {lab_pin.sym} 920 680 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 880 650 0 0 {name=l142 lab=band1}
C {lab_pin.sym} 920 650 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 550 0 0 {name=Cb1r1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 520 0 0 {name=l144 lab=r1}
C {lab_pin.sym} 1200 580 0 0 {name=l145 lab=r1_c1}
T {2 units} 1260 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 650 0 0 {name=MNb1r1 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 620 0 0 {name=l146 lab=r1_c1}
C {lab_pin.sym} 1300 680 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1260 650 0 0 {name=l148 lab=band1_b}
C {lab_pin.sym} 1300 650 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 550 0 0 {name=Cb1r2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 520 0 0 {name=l150 lab=r2}
C {lab_pin.sym} 1400 580 0 0 {name=l151 lab=r2_c1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 650 0 0 {name=MNb1r2 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 620 0 0 {name=l152 lab=r2_c1}
C {lab_pin.sym} 1500 680 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1460 650 0 0 {name=l154 lab=band1_b}
C {lab_pin.sym} 1500 650 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 550 0 0 {name=Cb1r3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 520 0 0 {name=l156 lab=r3}
C {lab_pin.sym} 1600 580 0 0 {name=l157 lab=r3_c1}
C {sky130_fd_pr/nfet_01v8.sym} 1680 650 0 0 {name=MNb1r3 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 620 0 0 {name=l158 lab=r3_c1}
C {lab_pin.sym} 1700 680 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1660 650 0 0 {name=l160 lab=band1_b}
C {lab_pin.sym} 1700 650 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPband2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 920 830 0 0 {name=l163 lab=band2_b}
C {lab_pin.sym} 880 800 0 0 {name=l164 lab=band2}
C {lab_pin.sym} 920 800 0 0 {name=l165 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNband2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l166 lab=band2_b}
C {lab_pin.sym} 920 930 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l168 lab=band2}
C {lab_pin.sym} 920 900 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=Cb2r1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l170 lab=r1}
C {lab_pin.sym} 1200 830 0 0 {name=l171 lab=r1_c2}
T {4 units} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=MNb2r1 L=0.15 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l172 lab=r1_c2}
C {lab_pin.sym} 1300 930 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1260 900 0 0 {name=l174 lab=band2_b}
C {lab_pin.sym} 1300 900 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=Cb2r2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l176 lab=r2}
C {lab_pin.sym} 1400 830 0 0 {name=l177 lab=r2_c2}
C {sky130_fd_pr/nfet_01v8.sym} 1480 900 0 0 {name=MNb2r2 L=0.15 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l178 lab=r2_c2}
C {lab_pin.sym} 1500 930 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1460 900 0 0 {name=l180 lab=band2_b}
C {lab_pin.sym} 1500 900 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=Cb2r3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l182 lab=r3}
C {lab_pin.sym} 1600 830 0 0 {name=l183 lab=r3_c2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MNb2r3 L=0.15 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l184 lab=r3_c2}
C {lab_pin.sym} 1700 930 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1660 900 0 0 {name=l186 lab=band2_b}
C {lab_pin.sym} 1700 900 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPla L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l188 lab=vring}
C {lab_pin.sym} 2020 30 0 0 {name=l189 lab=ls_a}
C {lab_pin.sym} 1980 0 0 0 {name=l190 lab=r3}
C {lab_pin.sym} 2020 0 0 0 {name=l191 lab=vring}
T {ring-domain tap} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MNla L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l192 lab=ls_a}
C {lab_pin.sym} 2020 130 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1980 100 0 0 {name=l194 lab=r3}
C {lab_pin.sym} 2020 100 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MPlab L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l196 lab=vring}
C {lab_pin.sym} 2220 30 0 0 {name=l197 lab=ls_ab}
C {lab_pin.sym} 2180 0 0 0 {name=l198 lab=ls_a}
C {lab_pin.sym} 2220 0 0 0 {name=l199 lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MNlab L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l200 lab=ls_ab}
C {lab_pin.sym} 2220 130 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 2180 100 0 0 {name=l202 lab=ls_a}
C {lab_pin.sym} 2220 100 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPdum1 L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l204 lab=vring}
C {lab_pin.sym} 2420 30 0 0 {name=l205 lab=dum1}
C {lab_pin.sym} 2380 0 0 0 {name=l206 lab=r1}
C {lab_pin.sym} 2420 0 0 0 {name=l207 lab=vring}
T {dummy load} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNdum1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l208 lab=dum1}
C {lab_pin.sym} 2420 130 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l210 lab=r1}
C {lab_pin.sym} 2420 100 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MPdum2 L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l212 lab=vring}
C {lab_pin.sym} 2620 30 0 0 {name=l213 lab=dum2}
C {lab_pin.sym} 2580 0 0 0 {name=l214 lab=r2}
C {lab_pin.sym} 2620 0 0 0 {name=l215 lab=vring}
T {dummy load} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MNdum2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l216 lab=dum2}
C {lab_pin.sym} 2620 130 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 2580 100 0 0 {name=l218 lab=r2}
C {lab_pin.sym} 2620 100 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=MNlsa L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l220 lab=ls_x}
C {lab_pin.sym} 2020 430 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l222 lab=ls_a}
C {lab_pin.sym} 2020 400 0 0 {name=l223 lab=vss}
T {lvt, strong against PMOS} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 400 0 0 {name=MNlsb L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l224 lab=ls_y}
C {lab_pin.sym} 2220 430 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l226 lab=ls_ab}
C {lab_pin.sym} 2220 400 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPlsa L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 2020 330 0 0 {name=l229 lab=ls_x}
C {lab_pin.sym} 1980 300 0 0 {name=l230 lab=ls_y}
C {lab_pin.sym} 2020 300 0 0 {name=l231 lab=vdd}
T {weak latch} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MPlsb L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 2220 330 0 0 {name=l233 lab=ls_y}
C {lab_pin.sym} 2180 300 0 0 {name=l234 lab=ls_x}
C {lab_pin.sym} 2220 300 0 0 {name=l235 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPbuf1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 2420 330 0 0 {name=l237 lab=ls_z}
C {lab_pin.sym} 2380 300 0 0 {name=l238 lab=ls_y}
C {lab_pin.sym} 2420 300 0 0 {name=l239 lab=vdd}
T {full-swing buffer} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNbuf1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l240 lab=ls_z}
C {lab_pin.sym} 2420 430 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2380 400 0 0 {name=l242 lab=ls_y}
C {lab_pin.sym} 2420 400 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=MPbuf2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 2620 330 0 0 {name=l245 lab=vco_out}
C {lab_pin.sym} 2580 300 0 0 {name=l246 lab=ls_z}
C {lab_pin.sym} 2620 300 0 0 {name=l247 lab=vdd}
T {drives div2, edges < 100 ps} 2660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MNbuf2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l248 lab=vco_out}
C {lab_pin.sym} 2620 430 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 2580 400 0 0 {name=l250 lab=ls_z}
C {lab_pin.sym} 2620 400 0 0 {name=l251 lab=vss}
C {capa.sym} 3200 -600 0 0 {name=cw_band0 m=1 value=2f}
C {lab_pin.sym} 3200 -630 0 0 {name=l252 lab=band0}
C {lab_pin.sym} 3200 -570 0 0 {name=l253 lab=vss}
C {capa.sym} 3300 -600 0 0 {name=cw_band0_b m=1 value=1f}
C {lab_pin.sym} 3300 -630 0 0 {name=l254 lab=band0_b}
C {lab_pin.sym} 3300 -570 0 0 {name=l255 lab=vss}
C {capa.sym} 3400 -600 0 0 {name=cw_band1 m=1 value=2f}
C {lab_pin.sym} 3400 -630 0 0 {name=l256 lab=band1}
C {lab_pin.sym} 3400 -570 0 0 {name=l257 lab=vss}
C {capa.sym} 3500 -600 0 0 {name=cw_band1_b m=1 value=1f}
C {lab_pin.sym} 3500 -630 0 0 {name=l258 lab=band1_b}
C {lab_pin.sym} 3500 -570 0 0 {name=l259 lab=vss}
C {capa.sym} 3600 -600 0 0 {name=cw_band2 m=1 value=2f}
C {lab_pin.sym} 3600 -630 0 0 {name=l260 lab=band2}
C {lab_pin.sym} 3600 -570 0 0 {name=l261 lab=vss}
C {capa.sym} 3700 -600 0 0 {name=cw_band2_b m=1 value=1f}
C {lab_pin.sym} 3700 -630 0 0 {name=l262 lab=band2_b}
C {lab_pin.sym} 3700 -570 0 0 {name=l263 lab=vss}
C {capa.sym} 3800 -600 0 0 {name=cw_copy_mid m=1 value=1f}
C {lab_pin.sym} 3800 -630 0 0 {name=l264 lab=copy_mid}
C {lab_pin.sym} 3800 -570 0 0 {name=l265 lab=vss}
C {capa.sym} 3900 -600 0 0 {name=cw_dum1 m=1 value=1f}
C {lab_pin.sym} 3900 -630 0 0 {name=l266 lab=dum1}
C {lab_pin.sym} 3900 -570 0 0 {name=l267 lab=vss}
C {capa.sym} 3200 -480 0 0 {name=cw_dum2 m=1 value=1f}
C {lab_pin.sym} 3200 -510 0 0 {name=l268 lab=dum2}
C {lab_pin.sym} 3200 -450 0 0 {name=l269 lab=vss}
C {capa.sym} 3300 -480 0 0 {name=cw_en m=1 value=2f}
C {lab_pin.sym} 3300 -510 0 0 {name=l270 lab=en}
C {lab_pin.sym} 3300 -450 0 0 {name=l271 lab=vss}
C {capa.sym} 3400 -480 0 0 {name=cw_en_b m=1 value=2f}
C {lab_pin.sym} 3400 -510 0 0 {name=l272 lab=en_b}
C {lab_pin.sym} 3400 -450 0 0 {name=l273 lab=vss}
C {capa.sym} 3500 -480 0 0 {name=cw_ibias_vco m=1 value=3f}
C {lab_pin.sym} 3500 -510 0 0 {name=l274 lab=ibias_vco}
C {lab_pin.sym} 3500 -450 0 0 {name=l275 lab=vss}
C {capa.sym} 3600 -480 0 0 {name=cw_idamp m=1 value=10f}
C {lab_pin.sym} 3600 -510 0 0 {name=l276 lab=idamp}
C {lab_pin.sym} 3600 -450 0 0 {name=l277 lab=vss}
C {capa.sym} 3700 -480 0 0 {name=cw_ireplica m=1 value=3f}
C {lab_pin.sym} 3700 -510 0 0 {name=l278 lab=ireplica}
C {lab_pin.sym} 3700 -450 0 0 {name=l279 lab=vss}
C {capa.sym} 3800 -480 0 0 {name=cw_ls_a m=1 value=2f}
C {lab_pin.sym} 3800 -510 0 0 {name=l280 lab=ls_a}
C {lab_pin.sym} 3800 -450 0 0 {name=l281 lab=vss}
C {capa.sym} 3900 -480 0 0 {name=cw_ls_ab m=1 value=2f}
C {lab_pin.sym} 3900 -510 0 0 {name=l282 lab=ls_ab}
C {lab_pin.sym} 3900 -450 0 0 {name=l283 lab=vss}
C {capa.sym} 3200 -360 0 0 {name=cw_ls_x m=1 value=2f}
C {lab_pin.sym} 3200 -390 0 0 {name=l284 lab=ls_x}
C {lab_pin.sym} 3200 -330 0 0 {name=l285 lab=vss}
C {capa.sym} 3300 -360 0 0 {name=cw_ls_y m=1 value=2f}
C {lab_pin.sym} 3300 -390 0 0 {name=l286 lab=ls_y}
C {lab_pin.sym} 3300 -330 0 0 {name=l287 lab=vss}
C {capa.sym} 3400 -360 0 0 {name=cw_ls_z m=1 value=2f}
C {lab_pin.sym} 3400 -390 0 0 {name=l288 lab=ls_z}
C {lab_pin.sym} 3400 -330 0 0 {name=l289 lab=vss}
C {capa.sym} 3500 -360 0 0 {name=cw_nbias m=1 value=3f}
C {lab_pin.sym} 3500 -390 0 0 {name=l290 lab=nbias}
C {lab_pin.sym} 3500 -330 0 0 {name=l291 lab=vss}
C {capa.sym} 3600 -360 0 0 {name=cw_r1 m=1 value=4f}
C {lab_pin.sym} 3600 -390 0 0 {name=l292 lab=r1}
C {lab_pin.sym} 3600 -330 0 0 {name=l293 lab=vss}
C {capa.sym} 3700 -360 0 0 {name=cw_r1_c0 m=1 value=1f}
C {lab_pin.sym} 3700 -390 0 0 {name=l294 lab=r1_c0}
C {lab_pin.sym} 3700 -330 0 0 {name=l295 lab=vss}
C {capa.sym} 3800 -360 0 0 {name=cw_r1_c1 m=1 value=1f}
C {lab_pin.sym} 3800 -390 0 0 {name=l296 lab=r1_c1}
C {lab_pin.sym} 3800 -330 0 0 {name=l297 lab=vss}
C {capa.sym} 3900 -360 0 0 {name=cw_r1_c2 m=1 value=1f}
C {lab_pin.sym} 3900 -390 0 0 {name=l298 lab=r1_c2}
C {lab_pin.sym} 3900 -330 0 0 {name=l299 lab=vss}
C {capa.sym} 3200 -240 0 0 {name=cw_r2 m=1 value=4f}
C {lab_pin.sym} 3200 -270 0 0 {name=l300 lab=r2}
C {lab_pin.sym} 3200 -210 0 0 {name=l301 lab=vss}
C {capa.sym} 3300 -240 0 0 {name=cw_r2_c0 m=1 value=1f}
C {lab_pin.sym} 3300 -270 0 0 {name=l302 lab=r2_c0}
C {lab_pin.sym} 3300 -210 0 0 {name=l303 lab=vss}
C {capa.sym} 3400 -240 0 0 {name=cw_r2_c1 m=1 value=1f}
C {lab_pin.sym} 3400 -270 0 0 {name=l304 lab=r2_c1}
C {lab_pin.sym} 3400 -210 0 0 {name=l305 lab=vss}
C {capa.sym} 3500 -240 0 0 {name=cw_r2_c2 m=1 value=1f}
C {lab_pin.sym} 3500 -270 0 0 {name=l306 lab=r2_c2}
C {lab_pin.sym} 3500 -210 0 0 {name=l307 lab=vss}
C {capa.sym} 3600 -240 0 0 {name=cw_r3 m=1 value=4f}
C {lab_pin.sym} 3600 -270 0 0 {name=l308 lab=r3}
C {lab_pin.sym} 3600 -210 0 0 {name=l309 lab=vss}
C {capa.sym} 3700 -240 0 0 {name=cw_r3_c0 m=1 value=1f}
C {lab_pin.sym} 3700 -270 0 0 {name=l310 lab=r3_c0}
C {lab_pin.sym} 3700 -210 0 0 {name=l311 lab=vss}
C {capa.sym} 3800 -240 0 0 {name=cw_r3_c1 m=1 value=1f}
C {lab_pin.sym} 3800 -270 0 0 {name=l312 lab=r3_c1}
C {lab_pin.sym} 3800 -210 0 0 {name=l313 lab=vss}
C {capa.sym} 3900 -240 0 0 {name=cw_r3_c2 m=1 value=1f}
C {lab_pin.sym} 3900 -270 0 0 {name=l314 lab=r3_c2}
C {lab_pin.sym} 3900 -210 0 0 {name=l315 lab=vss}
C {capa.sym} 3200 -120 0 0 {name=cw_rep_src m=1 value=2f}
C {lab_pin.sym} 3200 -150 0 0 {name=l316 lab=rep_src}
C {lab_pin.sym} 3200 -90 0 0 {name=l317 lab=vss}
C {capa.sym} 3300 -120 0 0 {name=cw_vco_out m=1 value=3f}
C {lab_pin.sym} 3300 -150 0 0 {name=l318 lab=vco_out}
C {lab_pin.sym} 3300 -90 0 0 {name=l319 lab=vss}
C {capa.sym} 3400 -120 0 0 {name=cw_vctrl m=1 value=3f}
C {lab_pin.sym} 3400 -150 0 0 {name=l320 lab=vctrl}
C {lab_pin.sym} 3400 -90 0 0 {name=l321 lab=vss}
C {capa.sym} 3500 -120 0 0 {name=cw_vi_src m=1 value=3f}
C {lab_pin.sym} 3500 -150 0 0 {name=l322 lab=vi_src}
C {lab_pin.sym} 3500 -90 0 0 {name=l323 lab=vss}
C {capa.sym} 3600 -120 0 0 {name=cw_vi_sw m=1 value=2f}
C {lab_pin.sym} 3600 -150 0 0 {name=l324 lab=vi_sw}
C {lab_pin.sym} 3600 -90 0 0 {name=l325 lab=vss}
C {capa.sym} 3700 -120 0 0 {name=cw_vring m=1 value=10f}
C {lab_pin.sym} 3700 -150 0 0 {name=l326 lab=vring}
C {lab_pin.sym} 3700 -90 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -900 0 0 {name=Rfilter1 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -930 0 0 {name=l328 lab=nbias}
C {lab_pin.sym} 0 -870 0 0 {name=l329 lab=nbias_mid}
C {lab_pin.sym} -20 -900 0 0 {name=l330 lab=vss}
T {2 x 0.74 MOhm xhigh_po, 26 kHz with Cfilter} 60 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -900 0 0 {name=Rfilter2 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -930 0 0 {name=l331 lab=nbias_mid}
C {lab_pin.sym} 200 -870 0 0 {name=l332 lab=nbias_filtered}
C {lab_pin.sym} 180 -900 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -900 0 0 {name=Cfilter model=cap_mim_m3_1 W=32 L=32 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 -930 0 0 {name=l334 lab=nbias_filtered}
C {lab_pin.sym} 400 -870 0 0 {name=l335 lab=vss}
T {4.1 pF, corner far below the loop crossover} 460 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=MNfilteroff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l336 lab=nbias_filtered}
C {lab_pin.sym} 620 -870 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 580 -900 0 0 {name=l338 lab=en_b}
C {lab_pin.sym} 620 -900 0 0 {name=l339 lab=vss}
T {pulls the filtered line low when off} 660 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -900 0 0 {name=MNbypass L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -930 0 0 {name=l340 lab=nbias}
C {lab_pin.sym} 820 -870 0 0 {name=l341 lab=nbias_filtered}
C {lab_pin.sym} 780 -900 0 0 {name=l342 lab=bypass}
C {lab_pin.sym} 820 -900 0 0 {name=l343 lab=vss}
T {bypass gate, shorts the filter until about 3 us after en} 860 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=MPbypass L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l344 lab=nbias}
C {lab_pin.sym} 820 -770 0 0 {name=l345 lab=nbias_filtered}
C {lab_pin.sym} 780 -800 0 0 {name=l346 lab=bypass_b}
C {lab_pin.sym} 820 -800 0 0 {name=l347 lab=vdd}
T {same width as MNbypass so their gate kicks cancel} 860 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MPstartup L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l348 lab=startup}
C {lab_pin.sym} 1220 -870 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=l350 lab=en}
C {lab_pin.sym} 1220 -900 0 0 {name=l351 lab=vdd}
T {presets startup high while off} 1260 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MNstartup L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l352 lab=startup}
C {lab_pin.sym} 1220 -770 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 1180 -800 0 0 {name=l354 lab=nbias}
C {lab_pin.sym} 1220 -800 0 0 {name=l355 lab=vss}
T {1/19 of MNbias, ramps startup down at about 0.4 V/us} 1260 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -900 0 0 {name=Cstartup model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -930 0 0 {name=l356 lab=startup}
C {lab_pin.sym} 1600 -870 0 0 {name=l357 lab=vss}
T {1.2 pF sets the bypass time} 1660 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MPtrip L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 0 {name=l358 lab=bypass_b}
C {lab_pin.sym} 2020 -870 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 1980 -900 0 0 {name=l360 lab=startup}
C {lab_pin.sym} 2020 -900 0 0 {name=l361 lab=vdd}
T {L=1 limits the crowbar current on the slow ramp} 2060 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -800 0 0 {name=MNtrip L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 0 {name=l362 lab=bypass_b}
C {lab_pin.sym} 2020 -770 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1980 -800 0 0 {name=l364 lab=startup}
C {lab_pin.sym} 2020 -800 0 0 {name=l365 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=MPbypassdrive L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l366 lab=bypass}
C {lab_pin.sym} 2420 -870 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 2380 -900 0 0 {name=l368 lab=bypass_b}
C {lab_pin.sym} 2420 -900 0 0 {name=l369 lab=vdd}
T {min size} 2460 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -800 0 0 {name=MNbypassdrive L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l370 lab=bypass}
C {lab_pin.sym} 2420 -770 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 2380 -800 0 0 {name=l372 lab=bypass_b}
C {lab_pin.sym} 2420 -800 0 0 {name=l373 lab=vss}
C {capa.sym} 3200 0 0 0 {name=cw_nbias_filtered m=1 value=5f}
C {lab_pin.sym} 3200 -30 0 0 {name=l374 lab=nbias_filtered}
C {lab_pin.sym} 3200 30 0 0 {name=l375 lab=vss}
C {capa.sym} 3300 0 0 0 {name=cw_nbias_mid m=1 value=2f}
C {lab_pin.sym} 3300 -30 0 0 {name=l376 lab=nbias_mid}
C {lab_pin.sym} 3300 30 0 0 {name=l377 lab=vss}
C {capa.sym} 3400 0 0 0 {name=cw_startup m=1 value=2f}
C {lab_pin.sym} 3400 -30 0 0 {name=l378 lab=startup}
C {lab_pin.sym} 3400 30 0 0 {name=l379 lab=vss}
C {capa.sym} 3500 0 0 0 {name=cw_bypass m=1 value=2f}
C {lab_pin.sym} 3500 -30 0 0 {name=l380 lab=bypass}
C {lab_pin.sym} 3500 30 0 0 {name=l381 lab=vss}
C {capa.sym} 3600 0 0 0 {name=cw_bypass_b m=1 value=2f}
C {lab_pin.sym} 3600 -30 0 0 {name=l382 lab=bypass_b}
C {lab_pin.sym} 3600 30 0 0 {name=l383 lab=vss}
