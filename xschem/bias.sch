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
T {enable inverter} 60 -160 0 0 0.2 0.2 {}
T {power-down clamps} 260 -160 0 0 0.2 0.2 {}
T {weak pull-up, below 1 uA} 460 -80 0 0 0.2 0.2 {}
T {releases once running} 600 270 0 0 0.2 0.2 {}
T {core 5 uA, moderate inversion} 800 -160 0 0 0.2 0.2 {}
T {kicks core off zero state} 1000 100 0 0 0.2 0.2 {}
T {drain on vdd, not pbias: a tie of pbias to nbias
held the core near 0.2 uA at -40 C and 1.71 V} 1000 130 0 0 0.2 0.2 {}
T {K = 4} 895 215 0 0 0.2 0.2 {}
T {sets gm} 860 330 0 0 0.2 0.2 {}
T {10 uA each, two core units} 1320 -160 0 0 0.2 0.2 {}
T {18 equal units, taps at 7 and 11} 1700 -80 0 0 0.2 0.2 {}
T {divider off when disabled} 1700 1530 0 0 0.2 0.2 {}
T {follower} 2240 340 0 0 0.2 0.2 {}
T {80 uA tail for 60 pF slew} 2100 640 0 0 0.2 0.2 {}
T {keeps follower stable unloaded} 2660 570 0 0 0.2 0.2 {}
T {follower} 2240 1080 0 0 0.2 0.2 {}
T {80 uA tail} 2180 750 0 0 0.2 0.2 {}
T {as CHI} 2660 1020 0 0 0.2 0.2 {}
N -40 100 -10 100 {lab=en}
N -10 100 80 100 {lab=en}
N 80 0 80 100 {lab=en}
N 80 100 80 200 {lab=en}
N 120 30 120 100 {lab=enb}
N 120 100 120 170 {lab=enb}
N 120 100 200 100 {lab=enb}
N 200 100 280 100 {lab=enb}
N 280 100 280 200 {lab=enb}
N 280 100 480 100 {lab=enb}
N 480 0 480 100 {lab=enb}
N 480 100 480 200 {lab=enb}
N 320 30 320 60 {lab=pbias}
N 320 140 320 170 {lab=nbias}
N 520 30 520 80 {lab=start}
N 520 80 520 170 {lab=start}
N 520 80 600 80 {lab=start}
N 600 80 680 80 {lab=start}
N 680 80 680 170 {lab=start}
N 680 80 940 80 {lab=start}
N 840 30 840 50 {lab=pbias}
N 840 50 840 120 {lab=pbias}
N 840 120 840 170 {lab=pbias}
N 760 120 840 120 {lab=pbias}
N 840 50 920 50 {lab=pbias}
N 920 50 920 0 {lab=pbias}
N 880 0 920 0 {lab=pbias}
N 920 0 980 0 {lab=pbias}
N 980 0 1140 0 {lab=pbias}
N 980 110 980 200 {lab=nbias}
N 880 200 980 200 {lab=nbias}
N 980 200 1100 200 {lab=nbias}
N 1100 200 1140 200 {lab=nbias}
N 1100 150 1100 200 {lab=nbias}
N 1100 150 1180 150 {lab=nbias}
N 1180 30 1180 90 {lab=nbias}
N 1180 90 1180 150 {lab=nbias}
N 1180 150 1180 170 {lab=nbias}
N 1180 90 1240 90 {lab=nbias}
N 840 230 840 240 {lab=nsrc}
N 840 240 840 260 {lab=nsrc}
N 740 240 840 240 {lab=nsrc}
N 1360 60 1360 120 {lab=ibias_cp}
N 1360 120 1360 170 {lab=ibias_cp}
N 1360 120 1420 120 {lab=ibias_cp}
N 1540 60 1540 120 {lab=ibias_vco}
N 1540 120 1540 170 {lab=ibias_vco}
N 1540 120 1600 120 {lab=ibias_vco}
N 1760 60 1760 70 {lab=div_1}
N 1760 70 1760 80 {lab=div_1}
N 1760 70 1920 70 {lab=div_1}
N 1760 140 1760 150 {lab=div_2}
N 1760 150 1760 160 {lab=div_2}
N 1760 150 1920 150 {lab=div_2}
N 1760 220 1760 230 {lab=div_3}
N 1760 230 1760 240 {lab=div_3}
N 1760 230 1920 230 {lab=div_3}
N 1760 300 1760 310 {lab=div_4}
N 1760 310 1760 320 {lab=div_4}
N 1760 310 1920 310 {lab=div_4}
N 1760 380 1760 390 {lab=div_5}
N 1760 390 1760 400 {lab=div_5}
N 1760 390 1920 390 {lab=div_5}
N 1760 460 1760 470 {lab=div_6}
N 1760 470 1760 480 {lab=div_6}
N 1760 470 1920 470 {lab=div_6}
N 1760 540 1760 550 {lab=div_7}
N 1760 550 1760 560 {lab=div_7}
N 1760 550 1920 550 {lab=div_7}
N 1920 550 2240 550 {lab=div_7}
N 1760 620 1760 630 {lab=div_8}
N 1760 630 1760 640 {lab=div_8}
N 1760 630 1920 630 {lab=div_8}
N 1760 700 1760 710 {lab=div_9}
N 1760 710 1760 720 {lab=div_9}
N 1760 710 1920 710 {lab=div_9}
N 1760 780 1760 790 {lab=div_10}
N 1760 790 1760 800 {lab=div_10}
N 1760 790 1920 790 {lab=div_10}
N 1760 860 1760 870 {lab=div_11}
N 1760 870 1760 880 {lab=div_11}
N 1760 870 1920 870 {lab=div_11}
N 1920 870 2240 870 {lab=div_11}
N 1760 940 1760 950 {lab=div_12}
N 1760 950 1760 960 {lab=div_12}
N 1760 950 1920 950 {lab=div_12}
N 1760 1020 1760 1030 {lab=div_13}
N 1760 1030 1760 1040 {lab=div_13}
N 1760 1030 1920 1030 {lab=div_13}
N 1760 1100 1760 1110 {lab=div_14}
N 1760 1110 1760 1120 {lab=div_14}
N 1760 1110 1920 1110 {lab=div_14}
N 1760 1180 1760 1190 {lab=div_15}
N 1760 1190 1760 1200 {lab=div_15}
N 1760 1190 1920 1190 {lab=div_15}
N 1760 1260 1760 1270 {lab=div_16}
N 1760 1270 1760 1280 {lab=div_16}
N 1760 1270 1920 1270 {lab=div_16}
N 1760 1340 1760 1350 {lab=div_17}
N 1760 1350 1760 1360 {lab=div_17}
N 1760 1350 1920 1350 {lab=div_17}
N 1760 1420 1760 1430 {lab=div_bot}
N 1760 1430 1760 1440 {lab=div_bot}
N 1760 1430 1920 1430 {lab=div_bot}
N 2320 420 2360 420 {lab=hi_mirror}
N 2360 420 2500 420 {lab=hi_mirror}
N 2360 420 2360 485 {lab=hi_mirror}
N 2280 485 2360 485 {lab=hi_mirror}
N 2360 485 2410 485 {lab=hi_mirror}
N 2280 450 2280 485 {lab=hi_mirror}
N 2280 485 2280 520 {lab=hi_mirror}
N 2540 450 2540 485 {lab=vhold_hi}
N 2540 485 2540 520 {lab=vhold_hi}
N 2540 485 2620 485 {lab=vhold_hi}
N 2620 485 2620 550 {lab=vhold_hi}
N 2580 550 2620 550 {lab=vhold_hi}
N 2620 485 2700 485 {lab=vhold_hi}
N 2700 485 2820 485 {lab=vhold_hi}
N 2820 485 2880 485 {lab=vhold_hi}
N 2280 580 2280 600 {lab=hi_tail}
N 2280 600 2370 600 {lab=hi_tail}
N 2370 600 2540 600 {lab=hi_tail}
N 2540 580 2540 600 {lab=hi_tail}
N 2370 600 2370 620 {lab=hi_tail}
N 2540 600 2600 600 {lab=hi_tail}
N 2370 790 2370 810 {lab=lo_tail}
N 2280 810 2370 810 {lab=lo_tail}
N 2370 810 2540 810 {lab=lo_tail}
N 2280 810 2280 840 {lab=lo_tail}
N 2540 810 2540 840 {lab=lo_tail}
N 2540 810 2600 810 {lab=lo_tail}
N 2280 900 2280 935 {lab=lo_mirror}
N 2280 935 2280 970 {lab=lo_mirror}
N 2280 935 2360 935 {lab=lo_mirror}
N 2360 935 2360 1000 {lab=lo_mirror}
N 2320 1000 2360 1000 {lab=lo_mirror}
N 2360 1000 2500 1000 {lab=lo_mirror}
N 2360 935 2410 935 {lab=lo_mirror}
N 2540 900 2540 935 {lab=vhold_lo}
N 2540 935 2540 970 {lab=vhold_lo}
N 2540 935 2620 935 {lab=vhold_lo}
N 2620 935 2620 870 {lab=vhold_lo}
N 2580 870 2620 870 {lab=vhold_lo}
N 2620 935 2700 935 {lab=vhold_lo}
N 2700 935 2820 935 {lab=vhold_lo}
N 2820 935 2880 935 {lab=vhold_lo}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=MNDIODE L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 1 {name=MNK0 L=2 W=4 nf=1 mult=4 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 290 0 0 {name=RCORE L=12.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 1 {name=MPDIODE L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MPMIR L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MSTP L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MSTN L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=MSTI L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MSTOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPOFF L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=MOCP0 L=2 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 200 0 0 {name=MOVCO0 L=2 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1470 0 0 {name=MDIVEN L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 30 0 0 {name=RDIV0 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 110 0 0 {name=RDIV1 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 190 0 0 {name=RDIV2 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 270 0 0 {name=RDIV3 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 350 0 0 {name=RDIV4 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 430 0 0 {name=RDIV5 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 510 0 0 {name=RDIV6 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 590 0 0 {name=RDIV7 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 670 0 0 {name=RDIV8 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 750 0 0 {name=RDIV9 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 830 0 0 {name=RDIV10 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 910 0 0 {name=RDIV11 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 990 0 0 {name=RDIV12 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 1070 0 0 {name=RDIV13 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 1150 0 0 {name=RDIV14 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 1230 0 0 {name=RDIV15 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 1310 0 0 {name=RDIV16 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1760 1390 0 0 {name=RDIV17 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2350 650 0 0 {name=MHTAIL0 L=2 W=4 nf=1 mult=16 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 550 0 0 {name=MHIN L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 550 0 1 {name=MHOUT L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 420 0 1 {name=MHLD L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 420 0 0 {name=MHLO L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 515 0 0 {name=CHI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2350 760 0 0 {name=MLTAIL0 L=2 W=4 nf=1 mult=16 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 870 0 0 {name=MLIN L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 870 0 1 {name=MLOUT L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 1 {name=MLLD L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1000 0 0 {name=MLLO L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 965 0 0 {name=CLO model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {capa.sym} 1920 100 0 0 {name=cw_div_1 m=1 value=1f}
C {capa.sym} 1920 820 0 0 {name=cw_div_10 m=1 value=1f}
C {capa.sym} 1920 900 0 0 {name=cw_div_11 m=1 value=1f}
C {capa.sym} 1920 980 0 0 {name=cw_div_12 m=1 value=1f}
C {capa.sym} 1920 1060 0 0 {name=cw_div_13 m=1 value=1f}
C {capa.sym} 1920 1140 0 0 {name=cw_div_14 m=1 value=1f}
C {capa.sym} 1920 1220 0 0 {name=cw_div_15 m=1 value=1f}
C {capa.sym} 1920 1300 0 0 {name=cw_div_16 m=1 value=1f}
C {capa.sym} 1920 1380 0 0 {name=cw_div_17 m=1 value=1f}
C {capa.sym} 1920 180 0 0 {name=cw_div_2 m=1 value=1f}
C {capa.sym} 1920 260 0 0 {name=cw_div_3 m=1 value=1f}
C {capa.sym} 1920 340 0 0 {name=cw_div_4 m=1 value=1f}
C {capa.sym} 1920 420 0 0 {name=cw_div_5 m=1 value=1f}
C {capa.sym} 1920 500 0 0 {name=cw_div_6 m=1 value=1f}
C {capa.sym} 1920 580 0 0 {name=cw_div_7 m=1 value=1f}
C {capa.sym} 1920 660 0 0 {name=cw_div_8 m=1 value=1f}
C {capa.sym} 1920 740 0 0 {name=cw_div_9 m=1 value=1f}
C {capa.sym} 1920 1460 0 0 {name=cw_div_bot m=1 value=1f}
C {capa.sym} -10 130 0 0 {name=cw_en m=1 value=2f}
C {capa.sym} 200 130 0 0 {name=cw_enb m=1 value=1f}
C {capa.sym} 2410 515 0 0 {name=cw_hi_mirror m=1 value=1f}
C {capa.sym} 2600 630 0 0 {name=cw_hi_tail m=1 value=1f}
C {capa.sym} 1420 150 0 0 {name=cw_ibias_cp m=1 value=10f}
C {capa.sym} 1600 150 0 0 {name=cw_ibias_vco m=1 value=10f}
C {capa.sym} 2410 905 2 0 {name=cw_lo_mirror m=1 value=1f}
C {capa.sym} 2600 780 2 0 {name=cw_lo_tail m=1 value=1f}
C {capa.sym} 1240 120 0 0 {name=cw_nbias m=1 value=6f}
C {capa.sym} 740 270 0 0 {name=cw_nsrc m=1 value=1f}
C {capa.sym} 760 150 0 0 {name=cw_pbias m=1 value=6f}
C {capa.sym} 600 110 0 0 {name=cw_start m=1 value=1f}
C {capa.sym} 2820 515 0 0 {name=cw_vhold_hi m=1 value=10f}
C {capa.sym} 2820 965 0 0 {name=cw_vhold_lo m=1 value=10f}
C {lab_pin.sym} -40 100 0 0 {name=l1 lab=en}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 230 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -10 160 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 200 160 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 270 100 0 0 {name=l8 lab=enb}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=en}
C {lab_pin.sym} 320 60 0 1 {name=l12 lab=pbias}
C {lab_pin.sym} 320 140 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 680 230 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 640 200 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 600 140 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 590 80 0 0 {name=l24 lab=start}
C {lab_pin.sym} 840 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 840 200 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 840 320 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 820 290 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l30 lab=vss}
C {lab_wire.sym} 830 240 0 0 {name=l31 lab=nsrc}
C {lab_pin.sym} 760 180 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 980 80 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 980 50 0 1 {name=l141 lab=vdd}
C {lab_wire.sym} 1120 0 0 0 {name=l34 lab=pbias}
C {lab_wire.sym} 1090 200 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 1180 -30 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1240 150 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 1360 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1360 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1360 60 0 1 {name=l44 lab=ibias_cp}
C {lab_pin.sym} 1420 180 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1500 200 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1540 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1540 200 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1540 60 0 1 {name=l49 lab=ibias_vco}
C {lab_pin.sym} 1600 180 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1760 0 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1740 30 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1740 110 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1740 190 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1740 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1740 350 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1740 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1740 510 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1740 590 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1740 670 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1740 750 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1740 830 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1740 910 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1740 990 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1740 1070 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1740 1150 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1740 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1740 1310 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1740 1390 0 0 {name=l69 lab=vss}
C {lab_wire.sym} 1910 70 0 0 {name=l70 lab=div_1}
C {lab_wire.sym} 1910 150 0 0 {name=l71 lab=div_2}
C {lab_wire.sym} 1910 230 0 0 {name=l72 lab=div_3}
C {lab_wire.sym} 1910 310 0 0 {name=l73 lab=div_4}
C {lab_wire.sym} 1910 390 0 0 {name=l74 lab=div_5}
C {lab_wire.sym} 1910 470 0 0 {name=l75 lab=div_6}
C {lab_wire.sym} 1910 550 0 0 {name=l76 lab=div_7}
C {lab_wire.sym} 1910 630 0 0 {name=l77 lab=div_8}
C {lab_wire.sym} 1910 710 0 0 {name=l78 lab=div_9}
C {lab_wire.sym} 1910 790 0 0 {name=l79 lab=div_10}
C {lab_wire.sym} 1910 870 0 0 {name=l80 lab=div_11}
C {lab_wire.sym} 1910 950 0 0 {name=l81 lab=div_12}
C {lab_wire.sym} 1910 1030 0 0 {name=l82 lab=div_13}
C {lab_wire.sym} 1910 1110 0 0 {name=l83 lab=div_14}
C {lab_wire.sym} 1910 1190 0 0 {name=l84 lab=div_15}
C {lab_wire.sym} 1910 1270 0 0 {name=l85 lab=div_16}
C {lab_wire.sym} 1910 1350 0 0 {name=l86 lab=div_17}
C {lab_wire.sym} 1910 1430 0 0 {name=l87 lab=div_bot}
C {lab_pin.sym} 1920 130 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1920 210 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1920 290 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1920 370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1920 450 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1920 530 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1920 610 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1920 690 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1920 770 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1920 850 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1920 930 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1920 1010 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1920 1090 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1920 1170 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1920 1250 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1920 1330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1920 1410 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1920 1490 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1720 1470 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1760 1500 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1760 1470 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2280 390 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2280 420 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2540 390 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2540 420 0 1 {name=l112 lab=vdd}
C {lab_wire.sym} 2350 485 0 0 {name=l113 lab=hi_mirror}
C {lab_pin.sym} 2410 545 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2280 550 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2540 550 0 0 {name=l116 lab=vss}
C {lab_wire.sym} 2460 600 0 0 {name=l117 lab=hi_tail}
C {lab_pin.sym} 2600 660 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2330 650 0 0 {name=l119 lab=nbias}
C {lab_pin.sym} 2370 680 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2370 650 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2700 545 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2820 545 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2880 485 0 1 {name=l124 lab=vhold_hi}
C {lab_pin.sym} 2370 730 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2370 760 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2330 760 0 0 {name=l127 lab=pbias}
C {lab_wire.sym} 2460 810 0 0 {name=l128 lab=lo_tail}
C {lab_pin.sym} 2600 750 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2280 870 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2540 870 0 0 {name=l131 lab=vdd}
C {lab_wire.sym} 2350 935 0 0 {name=l132 lab=lo_mirror}
C {lab_pin.sym} 2410 875 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2280 1030 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2280 1000 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2540 1030 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2540 1000 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2700 995 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2820 995 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2880 935 0 1 {name=l140 lab=vhold_lo}
