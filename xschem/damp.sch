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
T {Replica mirror, unit W 2 L 6 lvt, long L for output resistance} -400 -560 0 0 0.2 0.2 {}
T {lvt keeps ireplica near 1.0 V, 0.83 V at ss 25 uA} -400 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -440 0 0 {name=MPR0 L=6 W=2 nf=1 mult=16 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -420 -440 0 0 {name=l1 lab=ireplica}
C {lab_pin.sym} -380 -470 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -380 -410 0 1 {name=l3 lab=ireplica}
C {lab_pin.sym} -380 -440 0 1 {name=l4 lab=vdd}
T {16 units} -310 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -440 0 0 {name=MPN0 L=6 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -440 0 0 {name=l65 lab=ireplica}
C {lab_pin.sym} 920 -470 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 920 -410 0 1 {name=l67 lab=nbias}
C {lab_pin.sym} 920 -440 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=MNR0 L=8 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -320 0 0 {name=l81 lab=nbias}
C {lab_pin.sym} 920 -350 0 1 {name=l82 lab=nbias}
C {lab_pin.sym} 920 -290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 -320 0 1 {name=l84 lab=vss}
T {4 units, sink reference} 990 -330 0 0 0.2 0.2 {}
T {Binary sources, 1 2 4 8 units} -400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -80 0 0 {name=MP0_0 L=6 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -420 -80 0 0 {name=l97 lab=ireplica}
C {lab_pin.sym} -380 -110 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -380 -50 0 1 {name=l99 lab=psrc0}
C {lab_pin.sym} -380 -80 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 40 0 0 {name=MPE0 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -420 40 0 0 {name=l101 lab=damp0b}
C {lab_pin.sym} -380 10 0 1 {name=l102 lab=psrc0}
C {lab_pin.sym} -380 70 0 1 {name=l103 lab=psum}
C {lab_pin.sym} -380 40 0 1 {name=l104 lab=vdd}
T {bit 0 enable} -310 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -80 0 0 {name=MP1_0 L=6 W=2 nf=1 mult=2 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -260 -80 0 0 {name=l105 lab=ireplica}
C {lab_pin.sym} -220 -110 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} -220 -50 0 1 {name=l107 lab=psrc1}
C {lab_pin.sym} -220 -80 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 40 0 0 {name=MPE1 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 40 0 0 {name=l113 lab=damp1b}
C {lab_pin.sym} -60 10 0 1 {name=l114 lab=psrc1}
C {lab_pin.sym} -60 70 0 1 {name=l115 lab=psum}
C {lab_pin.sym} -60 40 0 1 {name=l116 lab=vdd}
T {bit 1 enable} 10 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -80 0 0 {name=MP2_0 L=6 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -80 0 0 {name=l117 lab=ireplica}
C {lab_pin.sym} 100 -110 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 100 -50 0 1 {name=l119 lab=psrc2}
C {lab_pin.sym} 100 -80 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 40 0 0 {name=MPE2 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 40 0 0 {name=l133 lab=damp2b}
C {lab_pin.sym} 580 10 0 1 {name=l134 lab=psrc2}
C {lab_pin.sym} 580 70 0 1 {name=l135 lab=psum}
C {lab_pin.sym} 580 40 0 1 {name=l136 lab=vdd}
T {bit 2 enable} 650 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -80 0 0 {name=MP3_0 L=6 W=2 nf=1 mult=8 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -80 0 0 {name=l137 lab=ireplica}
C {lab_pin.sym} 740 -110 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 740 -50 0 1 {name=l139 lab=psrc3}
C {lab_pin.sym} 740 -80 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 40 0 0 {name=MPE3 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 40 0 0 {name=l169 lab=damp3b}
C {lab_pin.sym} 1860 10 0 1 {name=l170 lab=psrc3}
C {lab_pin.sym} 1860 70 0 1 {name=l171 lab=psum}
C {lab_pin.sym} 1860 40 0 1 {name=l172 lab=vdd}
T {bit 3 enable} 1930 30 0 0 0.2 0.2 {}
T {Binary sinks, 1 2 4 8 units of W 1 L 8} -400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 220 0 0 {name=MNE0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -420 220 0 0 {name=l173 lab=damp0}
C {lab_pin.sym} -380 190 0 1 {name=l174 lab=nsum}
C {lab_pin.sym} -380 250 0 1 {name=l175 lab=nsnk0}
C {lab_pin.sym} -380 220 0 1 {name=l176 lab=vss}
T {bit 0 enable} -310 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 340 0 0 {name=MN0_0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 340 0 0 {name=l177 lab=nbias}
C {lab_pin.sym} -380 310 0 1 {name=l178 lab=nsnk0}
C {lab_pin.sym} -380 370 0 1 {name=l179 lab=vss}
C {lab_pin.sym} -380 340 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 220 0 0 {name=MNE1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 220 0 0 {name=l181 lab=damp1}
C {lab_pin.sym} -60 190 0 1 {name=l182 lab=nsum}
C {lab_pin.sym} -60 250 0 1 {name=l183 lab=nsnk1}
C {lab_pin.sym} -60 220 0 1 {name=l184 lab=vss}
T {bit 1 enable} 10 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 340 0 0 {name=MN1_0 L=8 W=1 nf=1 mult=2 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 340 0 0 {name=l185 lab=nbias}
C {lab_pin.sym} -220 310 0 1 {name=l186 lab=nsnk1}
C {lab_pin.sym} -220 370 0 1 {name=l187 lab=vss}
C {lab_pin.sym} -220 340 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 220 0 0 {name=MNE2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 220 0 0 {name=l193 lab=damp2}
C {lab_pin.sym} 580 190 0 1 {name=l194 lab=nsum}
C {lab_pin.sym} 580 250 0 1 {name=l195 lab=nsnk2}
C {lab_pin.sym} 580 220 0 1 {name=l196 lab=vss}
T {bit 2 enable} 650 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 340 0 0 {name=MN2_0 L=8 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 340 0 0 {name=l197 lab=nbias}
C {lab_pin.sym} 100 310 0 1 {name=l198 lab=nsnk2}
C {lab_pin.sym} 100 370 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 100 340 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 220 0 0 {name=MNE3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l213 lab=damp3}
C {lab_pin.sym} 1860 190 0 1 {name=l214 lab=nsum}
C {lab_pin.sym} 1860 250 0 1 {name=l215 lab=nsnk3}
C {lab_pin.sym} 1860 220 0 1 {name=l216 lab=vss}
T {bit 3 enable} 1930 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 340 0 0 {name=MN3_0 L=8 W=1 nf=1 mult=8 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 340 0 0 {name=l217 lab=nbias}
C {lab_pin.sym} 740 310 0 1 {name=l218 lab=nsnk3}
C {lab_pin.sym} 740 370 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 740 340 0 1 {name=l220 lab=vss}
T {Steering pairs} 2100 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -440 0 0 {name=MPSA L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 -440 0 0 {name=l249 lab=gsa}
C {lab_pin.sym} 2120 -470 0 1 {name=l250 lab=psum}
C {lab_pin.sym} 2120 -410 0 1 {name=l251 lab=idamp}
C {lab_pin.sym} 2120 -440 0 1 {name=l252 lab=vdd}
T {W 2: about 40 mV drop at code 8, half the channel charge of W 4} 2190 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -320 0 0 {name=MPSD L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 -320 0 0 {name=l253 lab=gsd}
C {lab_pin.sym} 2120 -350 0 1 {name=l254 lab=psum}
C {lab_pin.sym} 2120 -290 0 1 {name=l255 lab=dummy}
C {lab_pin.sym} 2120 -320 0 1 {name=l256 lab=vdd}
T {matches MPSA} 2190 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 240 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 210 0 0 {name=l297 lab=dummy}
C {lab_pin.sym} 2700 270 0 0 {name=l298 lab=vss}
T {holds dummy during a pulse} 2740 230 0 0 0.2 0.2 {}
T {Code inverters} -400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 560 0 0 {name=MPI0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 560 0 0 {name=l299 lab=damp0}
C {lab_pin.sym} -380 530 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} -380 590 0 1 {name=l301 lab=damp0b}
C {lab_pin.sym} -380 560 0 1 {name=l302 lab=vdd}
T {static, minimum} -310 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 660 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 660 0 0 {name=l303 lab=damp0}
C {lab_pin.sym} -380 630 0 1 {name=l304 lab=damp0b}
C {lab_pin.sym} -380 690 0 1 {name=l305 lab=vss}
C {lab_pin.sym} -380 660 0 1 {name=l306 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -140 560 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 560 0 0 {name=l307 lab=damp1}
C {lab_pin.sym} -120 530 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} -120 590 0 1 {name=l309 lab=damp1b}
C {lab_pin.sym} -120 560 0 1 {name=l310 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -140 660 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 660 0 0 {name=l311 lab=damp1}
C {lab_pin.sym} -120 630 0 1 {name=l312 lab=damp1b}
C {lab_pin.sym} -120 690 0 1 {name=l313 lab=vss}
C {lab_pin.sym} -120 660 0 1 {name=l314 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 560 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 560 0 0 {name=l315 lab=damp2}
C {lab_pin.sym} 140 530 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 140 590 0 1 {name=l317 lab=damp2b}
C {lab_pin.sym} 140 560 0 1 {name=l318 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 660 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 660 0 0 {name=l319 lab=damp2}
C {lab_pin.sym} 140 630 0 1 {name=l320 lab=damp2b}
C {lab_pin.sym} 140 690 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 140 660 0 1 {name=l322 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 560 0 0 {name=MPI3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 560 0 0 {name=l323 lab=damp3}
C {lab_pin.sym} 400 530 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 400 590 0 1 {name=l325 lab=damp3b}
C {lab_pin.sym} 400 560 0 1 {name=l326 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 660 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 660 0 0 {name=l327 lab=damp3}
C {lab_pin.sym} 400 630 0 1 {name=l328 lab=damp3b}
C {lab_pin.sym} 400 690 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 400 660 0 1 {name=l330 lab=vss}
T {Wire loads} -400 780 0 0 0.2 0.2 {}
C {capa.sym} -400 860 0 0 {name=cw_up m=1 value=6f}
C {lab_pin.sym} -400 830 0 0 {name=l331 lab=up}
C {lab_pin.sym} -400 890 0 0 {name=l332 lab=vss}
C {capa.sym} -290 860 0 0 {name=cw_upb m=1 value=6f}
C {lab_pin.sym} -290 830 0 0 {name=l333 lab=upb}
C {lab_pin.sym} -290 890 0 0 {name=l334 lab=vss}
C {capa.sym} -180 860 0 0 {name=cw_dn m=1 value=6f}
C {lab_pin.sym} -180 830 0 0 {name=l335 lab=dn}
C {lab_pin.sym} -180 890 0 0 {name=l336 lab=vss}
C {capa.sym} -70 860 0 0 {name=cw_dnb m=1 value=6f}
C {lab_pin.sym} -70 830 0 0 {name=l337 lab=dnb}
C {lab_pin.sym} -70 890 0 0 {name=l338 lab=vss}
C {capa.sym} 40 860 0 0 {name=cw_ireplica m=1 value=8f}
C {lab_pin.sym} 40 830 0 0 {name=l339 lab=ireplica}
C {lab_pin.sym} 40 890 0 0 {name=l340 lab=vss}
C {capa.sym} 150 860 0 0 {name=cw_idamp m=1 value=10f}
C {lab_pin.sym} 150 830 0 0 {name=l341 lab=idamp}
C {lab_pin.sym} 150 890 0 0 {name=l342 lab=vss}
C {capa.sym} 260 860 0 0 {name=cw_nbias m=1 value=10f}
C {lab_pin.sym} 260 830 0 0 {name=l343 lab=nbias}
C {lab_pin.sym} 260 890 0 0 {name=l344 lab=vss}
C {capa.sym} 370 860 0 0 {name=cw_psum m=1 value=8f}
C {lab_pin.sym} 370 830 0 0 {name=l345 lab=psum}
C {lab_pin.sym} 370 890 0 0 {name=l346 lab=vss}
C {capa.sym} 480 860 0 0 {name=cw_nsum m=1 value=8f}
C {lab_pin.sym} 480 830 0 0 {name=l347 lab=nsum}
C {lab_pin.sym} 480 890 0 0 {name=l348 lab=vss}
C {capa.sym} 590 860 0 0 {name=cw_dummy m=1 value=6f}
C {lab_pin.sym} 590 830 0 0 {name=l349 lab=dummy}
C {lab_pin.sym} 590 890 0 0 {name=l350 lab=vss}
C {capa.sym} 700 860 0 0 {name=cw_mirror m=1 value=2f}
C {lab_pin.sym} 700 830 0 0 {name=l351 lab=mirror}
C {lab_pin.sym} 700 890 0 0 {name=l352 lab=vss}
C {capa.sym} 810 860 0 0 {name=cw_tail m=1 value=2f}
C {lab_pin.sym} 810 830 0 0 {name=l353 lab=tail}
C {lab_pin.sym} 810 890 0 0 {name=l354 lab=vss}
C {capa.sym} -400 980 0 0 {name=cw_damp0 m=1 value=4f}
C {lab_pin.sym} -400 950 0 0 {name=l355 lab=damp0}
C {lab_pin.sym} -400 1010 0 0 {name=l356 lab=vss}
C {capa.sym} -290 980 0 0 {name=cw_damp1 m=1 value=4f}
C {lab_pin.sym} -290 950 0 0 {name=l357 lab=damp1}
C {lab_pin.sym} -290 1010 0 0 {name=l358 lab=vss}
C {capa.sym} -180 980 0 0 {name=cw_damp2 m=1 value=4f}
C {lab_pin.sym} -180 950 0 0 {name=l359 lab=damp2}
C {lab_pin.sym} -180 1010 0 0 {name=l360 lab=vss}
C {capa.sym} -70 980 0 0 {name=cw_damp3 m=1 value=4f}
C {lab_pin.sym} -70 950 0 0 {name=l361 lab=damp3}
C {lab_pin.sym} -70 1010 0 0 {name=l362 lab=vss}
C {capa.sym} 40 980 0 0 {name=cw_damp0b m=1 value=3f}
C {lab_pin.sym} 40 950 0 0 {name=l363 lab=damp0b}
C {lab_pin.sym} 40 1010 0 0 {name=l364 lab=vss}
C {capa.sym} 150 980 0 0 {name=cw_damp1b m=1 value=3f}
C {lab_pin.sym} 150 950 0 0 {name=l365 lab=damp1b}
C {lab_pin.sym} 150 1010 0 0 {name=l366 lab=vss}
C {capa.sym} 260 980 0 0 {name=cw_damp2b m=1 value=3f}
C {lab_pin.sym} 260 950 0 0 {name=l367 lab=damp2b}
C {lab_pin.sym} 260 1010 0 0 {name=l368 lab=vss}
C {capa.sym} 370 980 0 0 {name=cw_damp3b m=1 value=3f}
C {lab_pin.sym} 370 950 0 0 {name=l369 lab=damp3b}
C {lab_pin.sym} 370 1010 0 0 {name=l370 lab=vss}
C {capa.sym} 480 980 0 0 {name=cw_psrc0 m=1 value=1f}
C {lab_pin.sym} 480 950 0 0 {name=l371 lab=psrc0}
C {lab_pin.sym} 480 1010 0 0 {name=l372 lab=vss}
C {capa.sym} 590 980 0 0 {name=cw_psrc1 m=1 value=1f}
C {lab_pin.sym} 590 950 0 0 {name=l373 lab=psrc1}
C {lab_pin.sym} 590 1010 0 0 {name=l374 lab=vss}
C {capa.sym} 700 980 0 0 {name=cw_psrc2 m=1 value=1f}
C {lab_pin.sym} 700 950 0 0 {name=l375 lab=psrc2}
C {lab_pin.sym} 700 1010 0 0 {name=l376 lab=vss}
C {capa.sym} 810 980 0 0 {name=cw_psrc3 m=1 value=1f}
C {lab_pin.sym} 810 950 0 0 {name=l377 lab=psrc3}
C {lab_pin.sym} 810 1010 0 0 {name=l378 lab=vss}
C {capa.sym} -400 1100 0 0 {name=cw_nsnk0 m=1 value=1f}
C {lab_pin.sym} -400 1070 0 0 {name=l379 lab=nsnk0}
C {lab_pin.sym} -400 1130 0 0 {name=l380 lab=vss}
C {capa.sym} -290 1100 0 0 {name=cw_nsnk1 m=1 value=1f}
C {lab_pin.sym} -290 1070 0 0 {name=l381 lab=nsnk1}
C {lab_pin.sym} -290 1130 0 0 {name=l382 lab=vss}
C {capa.sym} -180 1100 0 0 {name=cw_nsnk2 m=1 value=1f}
C {lab_pin.sym} -180 1070 0 0 {name=l383 lab=nsnk2}
C {lab_pin.sym} -180 1130 0 0 {name=l384 lab=vss}
C {capa.sym} -70 1100 0 0 {name=cw_nsnk3 m=1 value=1f}
C {lab_pin.sym} -70 1070 0 0 {name=l385 lab=nsnk3}
C {lab_pin.sym} -70 1130 0 0 {name=l386 lab=vss}
T {Calibration steering} 3200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -160 0 0 {name=MPCI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -160 0 0 {name=l5008 lab=cal}
C {lab_pin.sym} 3220 -190 0 1 {name=l5009 lab=vdd}
C {lab_pin.sym} 3220 -130 0 1 {name=l5010 lab=calb}
C {lab_pin.sym} 3220 -160 0 1 {name=l5011 lab=vdd}
T {static, minimum} 3290 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -40 0 0 {name=MNCI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -40 0 0 {name=l5012 lab=cal}
C {lab_pin.sym} 3220 -70 0 1 {name=l5013 lab=calb}
C {lab_pin.sym} 3220 -10 0 1 {name=l5014 lab=vss}
C {lab_pin.sym} 3220 -40 0 1 {name=l5015 lab=vss}
C {capa.sym} 3200 100 0 0 {name=cw_cal m=1 value=4f}
C {lab_pin.sym} 3200 70 0 0 {name=l5016 lab=cal}
C {lab_pin.sym} 3200 130 0 0 {name=l5017 lab=vss}
C {capa.sym} 3310 100 0 0 {name=cw_calb m=1 value=3f}
C {lab_pin.sym} 3310 70 0 0 {name=l5018 lab=calb}
C {lab_pin.sym} 3310 130 0 0 {name=l5019 lab=vss}
C {capa.sym} 3420 100 0 0 {name=cw_dsink m=1 value=1f}
C {lab_pin.sym} 3420 70 0 0 {name=l5020 lab=dsink}
C {lab_pin.sym} 3420 130 0 0 {name=l5021 lab=vss}

T {UP steering, PMOS like the DN pair, switches next to nsum} 2100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=MPUA L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l5000 lab=gua}
C {lab_pin.sym} 2120 70 0 1 {name=l5001 lab=usw}
C {lab_pin.sym} 2120 130 0 1 {name=l5002 lab=nsum}
C {lab_pin.sym} 2120 100 0 1 {name=l5003 lab=vdd}
T {matches MPSA} 2190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 100 0 0 {name=MPUD L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l5004 lab=gud}
C {lab_pin.sym} 2420 70 0 1 {name=l5005 lab=dsink}
C {lab_pin.sym} 2420 130 0 1 {name=l5006 lab=nsum}
C {lab_pin.sym} 2420 100 0 1 {name=l5007 lab=vdd}
T {matches MPUA} 2490 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 100 0 0 {name=MPUC L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 100 0 0 {name=l5008 lab=calb}
C {lab_pin.sym} 2720 70 0 1 {name=l5009 lab=usw}
C {lab_pin.sym} 2720 130 0 1 {name=l5010 lab=nsum}
C {lab_pin.sym} 2720 100 0 1 {name=l5011 lab=vdd}
T {cal holds the UP sink on idamp, matches MPUA} 2790 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 100 0 0 {name=MPUX L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 100 0 0 {name=l5012 lab=cal}
C {lab_pin.sym} 3020 70 0 1 {name=l5013 lab=dummy}
C {lab_pin.sym} 3020 130 0 1 {name=l5014 lab=dsink}
C {lab_pin.sym} 3020 100 0 1 {name=l5015 lab=vdd}
T {opens the dummy path during cal; W 8 keeps its drop near 10 mV} 3090 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 100 0 0 {name=MPUY L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 100 0 0 {name=l5016 lab=vss}
C {lab_pin.sym} 3320 70 0 1 {name=l5017 lab=idamp}
C {lab_pin.sym} 3320 130 0 1 {name=l5018 lab=usw}
C {lab_pin.sym} 3320 100 0 1 {name=l5019 lab=vdd}
T {always on, matches MPUX so nsum keeps its level when steered} 3390 90 0 0 0.2 0.2 {}
T {Above the switch, usw rests at idamp and idamp refills what it gives up in a pulse} 3390 120 0 0 0.2 0.2 {}
C {capa.sym} 3600 100 0 0 {name=cw_usw m=1 value=1f}
C {lab_pin.sym} 3600 70 0 0 {name=l5020 lab=usw}
C {lab_pin.sym} 3600 130 0 0 {name=l5021 lab=vss}
T {Dummy follower, self-cascoded load so the mirror pair sees equal Vds} 2100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 420 0 0 {name=MPLA L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 420 0 0 {name=l5022 lab=mirror}
C {lab_pin.sym} 2120 390 0 1 {name=l5023 lab=vdd}
C {lab_pin.sym} 2120 450 0 1 {name=l5024 lab=xa}
C {lab_pin.sym} 2120 420 0 1 {name=l5025 lab=vdd}
T {mirror load} 2190 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 560 0 0 {name=MPCA L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 560 0 0 {name=l5026 lab=mirror}
C {lab_pin.sym} 2120 530 0 1 {name=l5027 lab=xa}
C {lab_pin.sym} 2120 590 0 1 {name=l5028 lab=mirror}
C {lab_pin.sym} 2120 560 0 1 {name=l5029 lab=vdd}
T {self cascode, lower Vsg than MPLA} 2190 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 420 0 0 {name=MPLB L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 420 0 0 {name=l5030 lab=mirror}
C {lab_pin.sym} 2420 390 0 1 {name=l5031 lab=vdd}
C {lab_pin.sym} 2420 450 0 1 {name=l5032 lab=xb}
C {lab_pin.sym} 2420 420 0 1 {name=l5033 lab=vdd}
T {matches MPLA} 2490 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 560 0 0 {name=MPCB L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 560 0 0 {name=l5034 lab=mirror}
C {lab_pin.sym} 2420 530 0 1 {name=l5035 lab=xb}
C {lab_pin.sym} 2420 590 0 1 {name=l5036 lab=dummy}
C {lab_pin.sym} 2420 560 0 1 {name=l5037 lab=vdd}
T {matches MPCA} 2490 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 840 0 0 {name=MNIA L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 840 0 0 {name=l5038 lab=idamp}
C {lab_pin.sym} 2120 810 0 1 {name=l5039 lab=mirror}
C {lab_pin.sym} 2120 870 0 1 {name=l5040 lab=tail}
C {lab_pin.sym} 2120 840 0 1 {name=l5041 lab=vss}
T {W 16 L 0.5: a sixteenth of the old gate area, so the dummy's swing in a pulse couples little into idamp} 2190 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 840 0 0 {name=MNIB L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 840 0 0 {name=l5042 lab=dummy}
C {lab_pin.sym} 2420 810 0 1 {name=l5043 lab=dummy}
C {lab_pin.sym} 2420 870 0 1 {name=l5044 lab=tail}
C {lab_pin.sym} 2420 840 0 1 {name=l5045 lab=vss}
T {matches MNIA} 2490 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 980 0 0 {name=MNT0 L=8 W=1 nf=1 mult=32 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 980 0 0 {name=l5046 lab=nbias}
C {lab_pin.sym} 2120 950 0 1 {name=l5047 lab=tail}
C {lab_pin.sym} 2120 1010 0 1 {name=l5048 lab=vss}
C {lab_pin.sym} 2120 980 0 1 {name=l5049 lab=vss}
T {32 units, above the 15-unit DAC current} 2190 970 0 0 0.2 0.2 {}
C {capa.sym} 3300 560 0 0 {name=cw_xa m=1 value=1f}
C {lab_pin.sym} 3300 530 0 0 {name=l5050 lab=xa}
C {lab_pin.sym} 3300 590 0 0 {name=l5051 lab=vss}
C {capa.sym} 3410 560 0 0 {name=cw_xb m=1 value=1f}
C {lab_pin.sym} 3410 530 0 0 {name=l5052 lab=xb}
C {lab_pin.sym} 3410 590 0 0 {name=l5053 lab=vss}
T {Switch drivers} 4000 -560 0 0 0.2 0.2 {}
T {Each is skewed: a quick fall turns a switch on first, a slow rise turns it off last,} 4000 -530 0 0 0.2 0.2 {}
T {so each pair makes before it breaks and the sum nodes never float} 4000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=MPGSA L=0.16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -400 0 0 {name=l6000 lab=dn}
C {lab_pin.sym} 4020 -430 0 1 {name=l6001 lab=vdd}
C {lab_pin.sym} 4020 -370 0 1 {name=l6002 lab=gsa}
C {lab_pin.sym} 4020 -400 0 1 {name=l6003 lab=vdd}
T {DN on-switch; weak W 0.42 L 0.16 pull-up, its length sets the UP and DN balance} 4090 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -280 0 0 {name=MNGSA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -280 0 0 {name=l6004 lab=dn}
C {lab_pin.sym} 4020 -310 0 1 {name=l6005 lab=gsa}
C {lab_pin.sym} 4020 -250 0 1 {name=l6006 lab=vss}
C {lab_pin.sym} 4020 -280 0 1 {name=l6007 lab=vss}
T {W 1 pull-down: a 30 to 60 ps fall against a 130 ps rise at tt} 4090 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -400 0 0 {name=MPGSD L=0.16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -400 0 0 {name=l6010 lab=dnb}
C {lab_pin.sym} 4520 -430 0 1 {name=l6011 lab=vdd}
C {lab_pin.sym} 4520 -370 0 1 {name=l6012 lab=gsd}
C {lab_pin.sym} 4520 -400 0 1 {name=l6013 lab=vdd}
T {DN off-switch; weak W 0.42 L 0.16 pull-up, its length sets the UP and DN balance} 4590 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -280 0 0 {name=MNGSD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -280 0 0 {name=l6014 lab=dnb}
C {lab_pin.sym} 4520 -310 0 1 {name=l6015 lab=gsd}
C {lab_pin.sym} 4520 -250 0 1 {name=l6016 lab=vss}
C {lab_pin.sym} 4520 -280 0 1 {name=l6017 lab=vss}
T {W 1 pull-down: a 30 to 60 ps fall against a 130 ps rise at tt} 4590 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -400 0 0 {name=MPGUA L=0.16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -400 0 0 {name=l6020 lab=up}
C {lab_pin.sym} 5020 -430 0 1 {name=l6021 lab=vdd}
C {lab_pin.sym} 5020 -370 0 1 {name=l6022 lab=gua}
C {lab_pin.sym} 5020 -400 0 1 {name=l6023 lab=vdd}
T {UP on-switch; weak W 0.42 L 0.16 pull-up, its length sets the UP and DN balance} 5090 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -280 0 0 {name=MNGUA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -280 0 0 {name=l6024 lab=up}
C {lab_pin.sym} 5020 -310 0 1 {name=l6025 lab=gua}
C {lab_pin.sym} 5020 -250 0 1 {name=l6026 lab=vss}
C {lab_pin.sym} 5020 -280 0 1 {name=l6027 lab=vss}
T {W 1 pull-down: a 30 to 60 ps fall against a 130 ps rise at tt} 5090 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -400 0 0 {name=MPGUD L=0.16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -400 0 0 {name=l6030 lab=upb}
C {lab_pin.sym} 5520 -430 0 1 {name=l6031 lab=vdd}
C {lab_pin.sym} 5520 -370 0 1 {name=l6032 lab=gud}
C {lab_pin.sym} 5520 -400 0 1 {name=l6033 lab=vdd}
T {UP off-switch; weak W 0.42 L 0.16 pull-up, its length sets the UP and DN balance} 5590 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -280 0 0 {name=MNGUD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -280 0 0 {name=l6034 lab=upb}
C {lab_pin.sym} 5520 -310 0 1 {name=l6035 lab=gud}
C {lab_pin.sym} 5520 -250 0 1 {name=l6036 lab=vss}
C {lab_pin.sym} 5520 -280 0 1 {name=l6037 lab=vss}
T {W 1 pull-down: a 30 to 60 ps fall against a 130 ps rise at tt} 5590 -290 0 0 0.2 0.2 {}
C {capa.sym} 4000 -100 0 0 {name=cw_gsa m=1 value=2f}
C {lab_pin.sym} 4000 -130 0 0 {name=l6008 lab=gsa}
C {lab_pin.sym} 4000 -70 0 0 {name=l6009 lab=vss}
C {capa.sym} 4110 -100 0 0 {name=cw_gsd m=1 value=2f}
C {lab_pin.sym} 4110 -130 0 0 {name=l6018 lab=gsd}
C {lab_pin.sym} 4110 -70 0 0 {name=l6019 lab=vss}
C {capa.sym} 4220 -100 0 0 {name=cw_gua m=1 value=2f}
C {lab_pin.sym} 4220 -130 0 0 {name=l6028 lab=gua}
C {lab_pin.sym} 4220 -70 0 0 {name=l6029 lab=vss}
C {capa.sym} 4330 -100 0 0 {name=cw_gud m=1 value=2f}
C {lab_pin.sym} 4330 -130 0 0 {name=l6038 lab=gud}
C {lab_pin.sym} 4330 -70 0 0 {name=l6039 lab=vss}
