v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -360 0 0 {name=p3 lab=up}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=upb}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=dn}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=dnb}
C {ipin.sym} -700 -280 0 0 {name=p7 lab=damp0}
C {ipin.sym} -700 -260 0 0 {name=p8 lab=damp1}
C {ipin.sym} -700 -240 0 0 {name=p9 lab=damp2}
C {ipin.sym} -700 -220 0 0 {name=p10 lab=damp3}
C {ipin.sym} -700 -140 0 0 {name=p13 lab=cal}
C {iopin.sym} -700 -200 0 0 {name=p11 lab=ireplica}
C {iopin.sym} -700 -180 0 0 {name=p12 lab=idamp}
C {iopin.sym} -700 -160 0 0 {name=p14 lab=idref}
T {Replica mirror, unit W 2 L 6 lvt, long L for output resistance} -560 -200 0 0 0.2 0.2 {}
T {lvt keeps ireplica near 1.0 V, 0.83 V at ss 25 uA} -560 -170 0 0 0.2 0.2 {}
T {16 units} -640 -80 0 0 0.2 0.2 {}
T {4 units, sink reference} -420 240 0 0 0.2 0.2 {}
T {Binary sources, 1 2 4 8 units} 40 -200 0 0 0.2 0.2 {}
T {Code inverters} -20 -30 0 0 0.2 0.2 {}
T {static, minimum} -20 -5 0 0 0.2 0.2 {}
T {bit 0 enable} 230 160 0 0 0.2 0.2 {}
T {bit 1 enable} 710 160 0 0 0.2 0.2 {}
T {bit 2 enable} 1190 160 0 0 0.2 0.2 {}
T {bit 3 enable} 1670 160 0 0 0.2 0.2 {}
T {Binary sinks, 1 2 4 8 units of W 1 L 8} 40 960 0 0 0.2 0.2 {}
T {bit 0 enable} 230 1120 0 0 0.2 0.2 {}
T {bit 1 enable} 710 1120 0 0 0.2 0.2 {}
T {bit 2 enable} 1190 1120 0 0 0.2 0.2 {}
T {bit 3 enable} 1670 1120 0 0 0.2 0.2 {}
T {Wire loads} -40 1310 0 0 0.2 0.2 {}
T {Steering pairs} 1880 170 0 0 0.2 0.2 {}
T {W 2: about 40 mV drop at code 8, half the channel charge of W 4} 1880 200 0 0 0.2 0.2 {}
T {matches MPSA} 3800 285 0 0 0.2 0.2 {}
T {holds dummy during a pulse} 3780 440 0 0 0.2 0.2 {}
T {Calibration steering} 1800 760 0 0 0.2 0.2 {}
T {static, minimum} 1800 790 0 0 0.2 0.2 {}
T {UP steering, PMOS like the DN pair, switches next to nsum} 1840 1060 0 0 0.2 0.2 {}
T {matches MPSA} 2230 1040 0 0 0.2 0.2 {}
T {matches MPUA} 3720 1040 0 0 0.2 0.2 {}
T {cal holds the UP sink on idamp, matches MPUA} 1840 1090 0 0 0.2 0.2 {}
T {opens the dummy path during cal; W 8 keeps its drop near 10 mV} 3225 400 0 0 0.2 0.2 {}
T {always on, matches MPUX so nsum keeps its level when steered} 1820 400 0 0 0.2 0.2 {}
T {Above the switch, usw rests at idamp and idamp refills what it gives up in a pulse} 1780 470 0 0 0.2 0.2 {}
T {Switch drivers} 2660 130 0 0 0.2 0.2 {}
T {Each is skewed: a quick fall turns a switch on first, a slow rise turns it off last,} 2660 160 0 0 0.2 0.2 {}
T {so each pair makes before it breaks and the sum nodes never float} 2660 190 0 0 0.2 0.2 {}
T {DN on-switch; weak W 0.42 L 0.16 pull-up, its length sets the UP and DN balance} 2660 310 0 0 0.2 0.2 {}
T {W 1 pull-down: a 30 to 60 ps fall against a 130 ps rise at tt} 2660 430 0 0 0.2 0.2 {}
T {UP on-switch; weak W 0.42 L 0.16 pull-up, its length sets the UP and DN balance} 2660 650 0 0 0.2 0.2 {}
T {W 1 pull-down: a 30 to 60 ps fall against a 130 ps rise at tt} 2660 770 0 0 0.2 0.2 {}
T {DN off-switch; weak W 0.42 L 0.16 pull-up, its length sets the UP and DN balance} 2840 490 0 0 0.2 0.2 {}
T {W 1 pull-down: a 30 to 60 ps fall against a 130 ps rise at tt} 2940 590 0 0 0.2 0.2 {}
T {UP off-switch; weak W 0.42 L 0.16 pull-up, its length sets the UP and DN balance} 2840 830 0 0 0.2 0.2 {}
T {W 1 pull-down: a 30 to 60 ps fall against a 130 ps rise at tt} 2940 930 0 0 0.2 0.2 {}
T {Dummy follower, self-cascoded load so the mirror pair sees equal Vds} 4020 40 0 0 0.2 0.2 {}
T {mirror load} 4500 150 0 0 0.2 0.2 {}
T {self cascode, lower Vsg than MPLA} 4500 290 0 0 0.2 0.2 {}
T {matches MPLA} 3900 150 0 0 0.2 0.2 {}
T {matches MPCA} 3900 295 0 0 0.2 0.2 {}
T {W 16 L 0.5: a sixteenth of the old gate area, so the dummy's swing in a pulse couples little into idamp} 4480 430 0 0 0.2 0.2 {}
T {matches MNIA} 3970 445 0 0 0.2 0.2 {}
T {32 units, above the 15-unit DAC current} 4200 600 0 0 0.2 0.2 {}
N -540 0 -460 0 {lab=ireplica}
N -460 0 -380 0 {lab=ireplica}
N -460 0 -460 60 {lab=ireplica}
N -580 60 -460 60 {lab=ireplica}
N -580 30 -580 60 {lab=ireplica}
N -620 60 -580 60 {lab=ireplica}
N -660 60 -620 60 {lab=ireplica}
N -340 30 -340 90 {lab=nbias}
N -340 90 -340 150 {lab=nbias}
N -420 90 -340 90 {lab=nbias}
N -420 90 -420 180 {lab=nbias}
N -420 180 -380 180 {lab=nbias}
N -340 90 -280 90 {lab=nbias}
N 220 30 220 60 {lab=psrc0}
N 220 60 220 90 {lab=psrc0}
N 220 60 320 60 {lab=psrc0}
N 220 150 220 260 {lab=psum}
N 20 100 20 120 {lab=damp0b}
N 20 120 20 140 {lab=damp0b}
N 20 120 140 120 {lab=damp0b}
N 140 120 180 120 {lab=damp0b}
N -20 70 -20 170 {lab=damp0}
N -20 170 -20 230 {lab=damp0}
N 220 1020 220 1050 {lab=nsum}
N 220 1110 220 1140 {lab=nsnk0}
N 220 1140 220 1170 {lab=nsnk0}
N 220 1140 320 1140 {lab=nsnk0}
N 700 30 700 60 {lab=psrc1}
N 700 60 700 90 {lab=psrc1}
N 700 60 800 60 {lab=psrc1}
N 700 150 700 260 {lab=psum}
N 500 100 500 120 {lab=damp1b}
N 500 120 500 140 {lab=damp1b}
N 500 120 620 120 {lab=damp1b}
N 620 120 660 120 {lab=damp1b}
N 460 70 460 170 {lab=damp1}
N 460 170 460 230 {lab=damp1}
N 700 1020 700 1050 {lab=nsum}
N 700 1110 700 1140 {lab=nsnk1}
N 700 1140 700 1170 {lab=nsnk1}
N 700 1140 800 1140 {lab=nsnk1}
N 1180 30 1180 60 {lab=psrc2}
N 1180 60 1180 90 {lab=psrc2}
N 1180 60 1280 60 {lab=psrc2}
N 1180 150 1180 260 {lab=psum}
N 980 100 980 120 {lab=damp2b}
N 980 120 980 140 {lab=damp2b}
N 980 120 1100 120 {lab=damp2b}
N 1100 120 1140 120 {lab=damp2b}
N 940 70 940 170 {lab=damp2}
N 940 170 940 230 {lab=damp2}
N 1180 1020 1180 1050 {lab=nsum}
N 1180 1110 1180 1140 {lab=nsnk2}
N 1180 1140 1180 1170 {lab=nsnk2}
N 1180 1140 1280 1140 {lab=nsnk2}
N 1660 30 1660 60 {lab=psrc3}
N 1660 60 1660 90 {lab=psrc3}
N 1660 60 1760 60 {lab=psrc3}
N 1660 150 1660 260 {lab=psum}
N 1460 100 1460 120 {lab=damp3b}
N 1460 120 1460 140 {lab=damp3b}
N 1460 120 1580 120 {lab=damp3b}
N 1580 120 1620 120 {lab=damp3b}
N 1420 70 1420 170 {lab=damp3}
N 1420 170 1420 230 {lab=damp3}
N 1660 1020 1660 1050 {lab=nsum}
N 1660 1110 1660 1140 {lab=nsnk3}
N 1660 1140 1660 1170 {lab=nsnk3}
N 1660 1140 1760 1140 {lab=nsnk3}
N 220 260 700 260 {lab=psum}
N 700 260 1180 260 {lab=psum}
N 1180 260 1660 260 {lab=psum}
N 1660 260 1800 260 {lab=psum}
N 1800 260 2300 260 {lab=psum}
N 2300 260 3700 260 {lab=psum}
N 220 1020 700 1020 {lab=nsum}
N 700 1020 1180 1020 {lab=nsum}
N 1180 1020 1660 1020 {lab=nsum}
N 1660 1020 1800 1020 {lab=nsum}
N 1800 1020 2160 1020 {lab=nsum}
N 2160 1020 2300 1020 {lab=nsum}
N 2300 1020 3700 1020 {lab=nsum}
N 1980 870 1980 890 {lab=calb}
N 1980 890 1980 910 {lab=calb}
N 1980 890 2040 890 {lab=calb}
N 2040 890 2040 990 {lab=calb}
N 2040 990 2060 990 {lab=calb}
N 2060 990 2080 990 {lab=calb}
N 1940 840 1940 890 {lab=cal}
N 1940 890 1940 940 {lab=cal}
N 1900 890 1940 890 {lab=cal}
N 2300 320 2300 350 {lab=idamp}
N 2300 350 2300 380 {lab=idamp}
N 2240 350 2300 350 {lab=idamp}
N 2300 440 2300 930 {lab=usw}
N 2300 930 2300 960 {lab=usw}
N 2230 930 2300 930 {lab=usw}
N 2120 930 2230 930 {lab=usw}
N 2120 930 2120 960 {lab=usw}
N 2540 350 2540 370 {lab=gsa}
N 2540 370 2540 390 {lab=gsa}
N 2420 370 2540 370 {lab=gsa}
N 2380 370 2420 370 {lab=gsa}
N 2380 290 2380 370 {lab=gsa}
N 2340 290 2380 290 {lab=gsa}
N 2580 320 2580 370 {lab=dn}
N 2580 370 2580 420 {lab=dn}
N 2580 370 2620 370 {lab=dn}
N 2540 690 2540 710 {lab=gua}
N 2540 710 2540 730 {lab=gua}
N 2420 710 2540 710 {lab=gua}
N 2380 710 2420 710 {lab=gua}
N 2380 710 2380 990 {lab=gua}
N 2340 990 2380 990 {lab=gua}
N 2580 660 2580 710 {lab=up}
N 2580 710 2580 760 {lab=up}
N 2580 710 2620 710 {lab=up}
N 3440 510 3440 530 {lab=gsd}
N 3440 530 3440 550 {lab=gsd}
N 3440 530 3570 530 {lab=gsd}
N 3570 530 3610 530 {lab=gsd}
N 3610 290 3610 530 {lab=gsd}
N 3610 290 3660 290 {lab=gsd}
N 3400 480 3400 530 {lab=dnb}
N 3400 530 3400 580 {lab=dnb}
N 3360 530 3400 530 {lab=dnb}
N 3440 850 3440 870 {lab=gud}
N 3440 870 3440 890 {lab=gud}
N 3440 870 3570 870 {lab=gud}
N 3570 870 3610 870 {lab=gud}
N 3610 870 3610 990 {lab=gud}
N 3610 990 3660 990 {lab=gud}
N 3400 820 3400 870 {lab=upb}
N 3400 870 3400 920 {lab=upb}
N 3360 870 3400 870 {lab=upb}
N 3700 440 3700 700 {lab=dsink}
N 3700 700 3700 960 {lab=dsink}
N 3700 700 3780 700 {lab=dsink}
N 3700 320 3700 350 {lab=dummy}
N 3700 350 3700 380 {lab=dummy}
N 3700 350 3840 350 {lab=dummy}
N 3840 350 3960 350 {lab=dummy}
N 3960 350 4060 350 {lab=dummy}
N 4060 350 4140 350 {lab=dummy}
N 4060 350 4060 420 {lab=dummy}
N 4060 420 4100 420 {lab=dummy}
N 4140 310 4140 350 {lab=dummy}
N 4140 350 4140 390 {lab=dummy}
N 4180 160 4270 160 {lab=mirror}
N 4270 160 4360 160 {lab=mirror}
N 4180 280 4270 280 {lab=mirror}
N 4270 280 4360 280 {lab=mirror}
N 4270 160 4270 280 {lab=mirror}
N 4270 280 4270 350 {lab=mirror}
N 4270 350 4400 350 {lab=mirror}
N 4400 310 4400 350 {lab=mirror}
N 4400 350 4400 390 {lab=mirror}
N 4140 190 4140 220 {lab=xb}
N 4140 220 4140 250 {lab=xb}
N 4020 220 4140 220 {lab=xb}
N 4400 190 4400 220 {lab=xa}
N 4400 220 4400 250 {lab=xa}
N 4400 220 4480 220 {lab=xa}
N 4140 450 4140 480 {lab=tail}
N 4140 480 4270 480 {lab=tail}
N 4270 480 4400 480 {lab=tail}
N 4400 450 4400 480 {lab=tail}
N 4270 480 4270 510 {lab=tail}
N 4080 480 4140 480 {lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 0 0 1 {name=MPR0 L=6 W=2 nf=1 mult=16 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 0 0 0 {name=MPN0 L=6 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -360 180 0 0 {name=MNR0 L=8 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP0_0 L=6 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=MPE0 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=MP1_0 L=6 W=2 nf=1 mult=2 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 120 0 0 {name=MPE1 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MP2_0 L=6 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 120 0 0 {name=MPE2 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 0 0 0 {name=MP3_0 L=6 W=2 nf=1 mult=8 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 120 0 0 {name=MPE3 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1080 0 0 {name=MNE0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MN0_0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1080 0 0 {name=MNE1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 1200 0 0 {name=MN1_0 L=8 W=1 nf=1 mult=2 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1080 0 0 {name=MNE2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1200 0 0 {name=MN2_0 L=8 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 1080 0 0 {name=MNE3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1200 0 0 {name=MN3_0 L=8 W=1 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 290 0 1 {name=MPSA L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 290 0 0 {name=MPSD L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 380 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 70 0 0 {name=MPI0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 170 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 70 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 170 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 70 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 170 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 70 0 0 {name=MPI3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 170 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 0 1400 0 0 {name=cw_up m=1 value=6f}
C {capa.sym} 120 1400 0 0 {name=cw_upb m=1 value=6f}
C {capa.sym} 240 1400 0 0 {name=cw_dn m=1 value=6f}
C {capa.sym} 360 1400 0 0 {name=cw_dnb m=1 value=6f}
C {capa.sym} -620 90 0 0 {name=cw_ireplica m=1 value=8f}
C {capa.sym} 480 1400 0 0 {name=cw_idamp m=1 value=10f}
C {capa.sym} -280 120 0 0 {name=cw_nbias m=1 value=10f}
C {capa.sym} 1800 290 0 0 {name=cw_psum m=1 value=8f}
C {capa.sym} 1800 1050 0 0 {name=cw_nsum m=1 value=8f}
C {capa.sym} 3960 380 0 0 {name=cw_dummy m=1 value=6f}
C {capa.sym} 4270 380 0 0 {name=cw_mirror m=1 value=2f}
C {capa.sym} 4080 510 0 0 {name=cw_tail m=1 value=2f}
C {capa.sym} 600 1400 0 0 {name=cw_damp0 m=1 value=4f}
C {capa.sym} 720 1400 0 0 {name=cw_damp1 m=1 value=4f}
C {capa.sym} 840 1400 0 0 {name=cw_damp2 m=1 value=4f}
C {capa.sym} 960 1400 0 0 {name=cw_damp3 m=1 value=4f}
C {capa.sym} 140 150 0 0 {name=cw_damp0b m=1 value=3f}
C {capa.sym} 620 150 0 0 {name=cw_damp1b m=1 value=3f}
C {capa.sym} 1100 150 0 0 {name=cw_damp2b m=1 value=3f}
C {capa.sym} 1580 150 0 0 {name=cw_damp3b m=1 value=3f}
C {capa.sym} 320 90 0 0 {name=cw_psrc0 m=1 value=1f}
C {capa.sym} 800 90 0 0 {name=cw_psrc1 m=1 value=1f}
C {capa.sym} 1280 90 0 0 {name=cw_psrc2 m=1 value=1f}
C {capa.sym} 1760 90 0 0 {name=cw_psrc3 m=1 value=1f}
C {capa.sym} 320 1170 0 0 {name=cw_nsnk0 m=1 value=1f}
C {capa.sym} 800 1170 0 0 {name=cw_nsnk1 m=1 value=1f}
C {capa.sym} 1280 1170 0 0 {name=cw_nsnk2 m=1 value=1f}
C {capa.sym} 1760 1170 0 0 {name=cw_nsnk3 m=1 value=1f}
C {sky130_fd_pr/pfet_01v8.sym} 1960 840 0 0 {name=MPCI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 940 0 0 {name=MNCI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1080 1400 0 0 {name=cw_cal m=1 value=4f}
C {capa.sym} 2060 960 2 0 {name=cw_calb m=1 value=3f}
C {capa.sym} 3780 730 0 0 {name=cw_dsink m=1 value=1f}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 990 0 1 {name=MPUA L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 990 0 0 {name=MPUD L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 990 0 0 {name=MPUC L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 410 0 0 {name=MPUX L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 410 0 1 {name=MPUY L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 2230 900 2 0 {name=cw_usw m=1 value=1f}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 160 0 0 {name=MPLA L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 280 0 0 {name=MPCA L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 160 0 1 {name=MPLB L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 280 0 1 {name=MPCB L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4420 420 0 1 {name=MNIA L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4120 420 0 0 {name=MNIB L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4250 540 0 0 {name=MNT0 L=8 W=1 nf=1 mult=32 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 4480 250 0 0 {name=cw_xa m=1 value=1f}
C {capa.sym} 4020 250 0 0 {name=cw_xb m=1 value=1f}
C {sky130_fd_pr/pfet_01v8.sym} 2560 320 0 1 {name=MPGSA L=0.16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 420 0 1 {name=MNGSA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 480 0 0 {name=MPGSD L=0.16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 580 0 0 {name=MNGSD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 660 0 1 {name=MPGUA L=0.16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 760 0 1 {name=MNGUA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 820 0 0 {name=MPGUD L=0.16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 920 0 0 {name=MNGUD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2420 400 0 0 {name=cw_gsa m=1 value=2f}
C {capa.sym} 3570 560 0 0 {name=cw_gsd m=1 value=2f}
C {capa.sym} 2420 740 0 0 {name=cw_gua m=1 value=2f}
C {capa.sym} 3570 900 0 0 {name=cw_gud m=1 value=2f}
C {lab_pin.sym} -660 60 0 0 {name=l1 lab=ireplica}
C {lab_pin.sym} -580 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -580 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -620 120 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -340 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -340 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -340 210 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -340 180 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -280 150 0 1 {name=l9 lab=vss}
C {lab_wire.sym} -290 90 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=ireplica}
C {lab_pin.sym} 220 120 0 1 {name=l14 lab=vdd}
C {lab_wire.sym} 310 60 0 0 {name=l15 lab=psrc0}
C {lab_pin.sym} 320 120 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -20 230 0 0 {name=l21 lab=damp0}
C {lab_wire.sym} 130 120 0 0 {name=l22 lab=damp0b}
C {lab_pin.sym} 140 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 180 1080 0 0 {name=l24 lab=damp0}
C {lab_pin.sym} 220 1080 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 220 1230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 310 1140 0 0 {name=l29 lab=nsnk0}
C {lab_pin.sym} 320 1200 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 700 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l33 lab=ireplica}
C {lab_pin.sym} 700 120 0 1 {name=l34 lab=vdd}
C {lab_wire.sym} 790 60 0 0 {name=l35 lab=psrc1}
C {lab_pin.sym} 800 120 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 500 40 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 500 70 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 500 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 500 170 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 460 230 0 0 {name=l41 lab=damp1}
C {lab_wire.sym} 610 120 0 0 {name=l42 lab=damp1b}
C {lab_pin.sym} 620 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 1080 0 0 {name=l44 lab=damp1}
C {lab_pin.sym} 700 1080 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 660 1200 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 700 1230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 700 1200 0 1 {name=l48 lab=vss}
C {lab_wire.sym} 790 1140 0 0 {name=l49 lab=nsnk1}
C {lab_pin.sym} 800 1200 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1180 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l53 lab=ireplica}
C {lab_pin.sym} 1180 120 0 1 {name=l54 lab=vdd}
C {lab_wire.sym} 1270 60 0 0 {name=l55 lab=psrc2}
C {lab_pin.sym} 1280 120 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 980 40 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 980 70 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 980 200 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 980 170 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 940 230 0 0 {name=l61 lab=damp2}
C {lab_wire.sym} 1090 120 0 0 {name=l62 lab=damp2b}
C {lab_pin.sym} 1100 180 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1140 1080 0 0 {name=l64 lab=damp2}
C {lab_pin.sym} 1180 1080 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1140 1200 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 1180 1230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1180 1200 0 1 {name=l68 lab=vss}
C {lab_wire.sym} 1270 1140 0 0 {name=l69 lab=nsnk2}
C {lab_pin.sym} 1280 1200 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1660 -30 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1660 0 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l73 lab=ireplica}
C {lab_pin.sym} 1660 120 0 1 {name=l74 lab=vdd}
C {lab_wire.sym} 1750 60 0 0 {name=l75 lab=psrc3}
C {lab_pin.sym} 1760 120 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1460 40 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1460 70 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1460 200 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1460 170 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1420 230 0 0 {name=l81 lab=damp3}
C {lab_wire.sym} 1570 120 0 0 {name=l82 lab=damp3b}
C {lab_pin.sym} 1580 180 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 1080 0 0 {name=l84 lab=damp3}
C {lab_pin.sym} 1660 1080 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1660 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1660 1200 0 1 {name=l88 lab=vss}
C {lab_wire.sym} 1750 1140 0 0 {name=l89 lab=nsnk3}
C {lab_pin.sym} 1760 1200 0 1 {name=l90 lab=vss}
C {lab_wire.sym} 1940 260 0 0 {name=l91 lab=psum}
C {lab_pin.sym} 1800 320 0 1 {name=l92 lab=vss}
C {lab_wire.sym} 1940 1020 0 0 {name=l93 lab=nsum}
C {lab_pin.sym} 1800 1080 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1980 810 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1980 840 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1980 970 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1980 940 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1900 890 0 0 {name=l99 lab=cal}
C {lab_wire.sym} 2035 890 0 0 {name=l100 lab=calb}
C {lab_pin.sym} 2060 930 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2120 990 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2300 290 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2300 410 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2340 410 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2300 990 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2240 350 0 0 {name=l107 lab=idamp}
C {lab_wire.sym} 2290 930 0 0 {name=l108 lab=usw}
C {lab_pin.sym} 2230 870 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2540 290 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2540 320 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2540 450 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2540 420 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2620 370 0 1 {name=l114 lab=dn}
C {lab_wire.sym} 2375 290 0 0 {name=l115 lab=gsa}
C {lab_pin.sym} 2420 430 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2540 630 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2540 660 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2540 790 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2540 760 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2620 710 0 1 {name=l121 lab=up}
C {lab_wire.sym} 2375 990 0 0 {name=l122 lab=gua}
C {lab_pin.sym} 2420 770 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3440 450 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 3440 480 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 3440 610 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3440 580 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3360 530 0 0 {name=l128 lab=dnb}
C {lab_wire.sym} 3655 290 0 0 {name=l129 lab=gsd}
C {lab_pin.sym} 3570 590 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3440 790 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3440 820 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 3440 950 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 3440 920 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 3360 870 0 0 {name=l135 lab=upb}
C {lab_wire.sym} 3655 990 0 0 {name=l136 lab=gud}
C {lab_pin.sym} 3570 930 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 3700 290 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 3700 410 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3660 410 0 0 {name=l140 lab=cal}
C {lab_pin.sym} 3700 990 0 1 {name=l141 lab=vdd}
C {lab_wire.sym} 3770 700 0 0 {name=l142 lab=dsink}
C {lab_pin.sym} 3780 760 0 1 {name=l143 lab=vss}
C {lab_wire.sym} 3830 350 0 0 {name=l144 lab=dummy}
C {lab_pin.sym} 3840 410 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 3960 410 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 4140 130 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 4140 160 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 4140 280 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 4140 420 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 4400 130 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 4400 160 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 4400 280 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 4400 420 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 4440 420 0 1 {name=l155 lab=idamp}
C {lab_pin.sym} 4230 540 0 0 {name=l156 lab=nbias}
C {lab_pin.sym} 4270 570 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 4270 540 0 1 {name=l158 lab=vss}
C {lab_wire.sym} 4390 350 0 0 {name=l159 lab=mirror}
C {lab_pin.sym} 4270 410 0 1 {name=l160 lab=vss}
C {lab_wire.sym} 4130 220 0 0 {name=l161 lab=xb}
C {lab_pin.sym} 4020 280 0 1 {name=l162 lab=vss}
C {lab_wire.sym} 4470 220 0 0 {name=l163 lab=xa}
C {lab_pin.sym} 4480 280 0 1 {name=l164 lab=vss}
C {lab_wire.sym} 4390 480 0 0 {name=l165 lab=tail}
C {lab_pin.sym} 4080 540 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 0 1370 0 0 {name=l167 lab=up}
C {lab_pin.sym} 0 1430 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 120 1370 0 0 {name=l169 lab=upb}
C {lab_pin.sym} 120 1430 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 240 1370 0 0 {name=l171 lab=dn}
C {lab_pin.sym} 240 1430 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 360 1370 0 0 {name=l173 lab=dnb}
C {lab_pin.sym} 360 1430 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 480 1370 0 0 {name=l175 lab=idamp}
C {lab_pin.sym} 480 1430 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 600 1370 0 0 {name=l177 lab=damp0}
C {lab_pin.sym} 600 1430 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 720 1370 0 0 {name=l179 lab=damp1}
C {lab_pin.sym} 720 1430 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 840 1370 0 0 {name=l181 lab=damp2}
C {lab_pin.sym} 840 1430 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 960 1370 0 0 {name=l183 lab=damp3}
C {lab_pin.sym} 960 1430 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1080 1370 0 0 {name=l185 lab=cal}
C {lab_pin.sym} 1080 1430 0 1 {name=l186 lab=vss}
T {Reference copy for cancel, I_d/2 sunk on idref} 40 1520 0 0 0.2 0.2 {}
T {half units of the binary sinks, so each bit sinks half its DAC current} 40 1545 0 0 0.2 0.2 {}
T {bit 0: two units in series for half a unit} 40 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MNF0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1720 0 0 {name=MNH0_0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 1630 220 1690 {lab=nref0}
C {lab_pin.sym} 220 1570 0 1 {name=lr0a lab=idref}
C {lab_pin.sym} 180 1600 0 0 {name=lr0b lab=damp0}
C {lab_pin.sym} 220 1600 0 1 {name=lr0c lab=vss}
C {lab_wire.sym} 220 1660 3 0 {name=lr0d lab=nref0}
C {lab_pin.sym} 180 1720 0 0 {name=lr0e lab=nbias}
C {lab_pin.sym} 220 1720 0 1 {name=lr0f lab=vss}
C {capa.sym} 320 1690 0 0 {name=cw_nref0 m=1 value=1f}
N 220 1660 320 1660 {lab=nref0}
C {lab_pin.sym} 320 1720 0 1 {name=lr0g lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1840 0 0 {name=MNH0_1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 1750 220 1810 {lab=nstk0}
C {lab_wire.sym} 220 1780 3 0 {name=lr0h lab=nstk0}
C {lab_pin.sym} 180 1840 0 0 {name=lr0i lab=nbias}
C {lab_pin.sym} 220 1840 0 1 {name=lr0j lab=vss}
C {lab_pin.sym} 220 1870 0 1 {name=lr0k lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1600 0 0 {name=MNF1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 1720 0 0 {name=MNH1_0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 1630 700 1690 {lab=nref1}
C {lab_pin.sym} 700 1570 0 1 {name=lr1a lab=idref}
C {lab_pin.sym} 660 1600 0 0 {name=lr1b lab=damp1}
C {lab_pin.sym} 700 1600 0 1 {name=lr1c lab=vss}
C {lab_wire.sym} 700 1660 3 0 {name=lr1d lab=nref1}
C {lab_pin.sym} 660 1720 0 0 {name=lr1e lab=nbias}
C {lab_pin.sym} 700 1720 0 1 {name=lr1f lab=vss}
C {capa.sym} 800 1690 0 0 {name=cw_nref1 m=1 value=1f}
N 700 1660 800 1660 {lab=nref1}
C {lab_pin.sym} 800 1720 0 1 {name=lr1g lab=vss}
C {lab_pin.sym} 700 1750 0 1 {name=lr1h lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1600 0 0 {name=MNF2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1720 0 0 {name=MNH2_0 L=8 W=1 nf=1 mult=2 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 1630 1180 1690 {lab=nref2}
C {lab_pin.sym} 1180 1570 0 1 {name=lr2a lab=idref}
C {lab_pin.sym} 1140 1600 0 0 {name=lr2b lab=damp2}
C {lab_pin.sym} 1180 1600 0 1 {name=lr2c lab=vss}
C {lab_wire.sym} 1180 1660 3 0 {name=lr2d lab=nref2}
C {lab_pin.sym} 1140 1720 0 0 {name=lr2e lab=nbias}
C {lab_pin.sym} 1180 1720 0 1 {name=lr2f lab=vss}
C {capa.sym} 1280 1690 0 0 {name=cw_nref2 m=1 value=1f}
N 1180 1660 1280 1660 {lab=nref2}
C {lab_pin.sym} 1280 1720 0 1 {name=lr2g lab=vss}
C {lab_pin.sym} 1180 1750 0 1 {name=lr2h lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 1600 0 0 {name=MNF3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1720 0 0 {name=MNH3_0 L=8 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 1630 1660 1690 {lab=nref3}
C {lab_pin.sym} 1660 1570 0 1 {name=lr3a lab=idref}
C {lab_pin.sym} 1620 1600 0 0 {name=lr3b lab=damp3}
C {lab_pin.sym} 1660 1600 0 1 {name=lr3c lab=vss}
C {lab_wire.sym} 1660 1660 3 0 {name=lr3d lab=nref3}
C {lab_pin.sym} 1620 1720 0 0 {name=lr3e lab=nbias}
C {lab_pin.sym} 1660 1720 0 1 {name=lr3f lab=vss}
C {capa.sym} 1760 1690 0 0 {name=cw_nref3 m=1 value=1f}
N 1660 1660 1760 1660 {lab=nref3}
C {lab_pin.sym} 1760 1720 0 1 {name=lr3g lab=vss}
C {lab_pin.sym} 1660 1750 0 1 {name=lr3h lab=vss}
C {capa.sym} 1200 1400 0 0 {name=cw_idref m=1 value=6f}
C {lab_pin.sym} 1200 1370 0 0 {name=l187 lab=idref}
C {lab_pin.sym} 1200 1430 0 1 {name=l188 lab=vss}
