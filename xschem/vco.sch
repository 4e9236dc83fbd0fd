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
T {Ring VCO with V-I converter, bands and level shifter} -400 -1400 0 0 0.2 0.2 {}
T {enable, min size} -160 -880 0 0 0.2 0.2 {}
T {10 uA in, L=2 for matching} 0 -975 0 0 0.2 0.2 {}
T {1:1 copy} 360 -910 0 0 0.2 0.2 {}
T {off with en low} 360 -810 0 0 0.2 0.2 {}
T {unit of fixed mirror} 200 -610 0 0 0.2 0.2 {}
T {pulls nbias low when off} 460 -610 0 0 0.2 0.2 {}
T {2 x 0.74 MOhm
xhigh_po, 26 kHz
with Cfilter} 770 -840 0 0 0.2 0.2 {}
T {bypass gate, shorts
the filter until about
3 us after en} 760 -685 0 0 0.2 0.2 {}
T {same width as MNbypass so their gate kicks cancel} 1200 -790 0 0 0.2 0.2 {}
T {4.1 pF, corner far below the loop crossover} 1290 -700 0 0 0.2 0.2 {}
T {pulls the filtered line low when off} 1560 -580 0 0 0.2 0.2 {}
T {presets startup high while off} 1240 -1285 0 0 0.2 0.2 {}
T {1/19 of MNbias, ramps startup
down at about 0.4 V/us} 1140 -1050 0 0 0.2 0.2 {}
T {1.2 pF sets
the bypass time} 1370 -1135 0 0 0.2 0.2 {}
T {L=1 limits the crowbar current
on the slow ramp} 1560 -1050 0 0 0.2 0.2 {}
T {min size} 1940 -1120 0 0 0.2 0.2 {}
T {pole diode, L=1 for low gm} 2080 -650 0 0 0.2 0.2 {}
T {holds head off when disabled} 2240 -700 0 0 0.2 0.2 {}
T {C_p 6.2 pF, m3_1} 2380 -650 0 0 0.2 0.2 {}
T {C_p 6.2 pF, m3_2 stacked over three} 2480 -750 0 0 0.2 0.2 {}
T {head, 16 pole-diode units} 2660 -650 0 0 0.2 0.2 {}
T {vring decoupling, 1.6 pF} 2760 -400 0 0 0.2 0.2 {}
T {bleed 24x10 uA, d ln f/d ln I near 1} 2900 -540 0 0 0.2 0.2 {}
T {V-I, 4 units, degenerated} 2150 -480 0 0 0.2 0.2 {}
T {g_vi/I_node near 0.6/V} 2450 -230 0 0 0.2 0.2 {}
T {I_fix, 4 units} 2630 -470 0 0 0.2 0.2 {}
T {enable, Ron << R} 2560 -100 0 0 0.2 0.2 {}
T {replica unit} 2620 -200 0 0 0.2 0.2 {}
T {quarter copy to ireplica} 3040 -280 0 0 0.2 0.2 {}
T {NMOS 2x Lmin,
PMOS Lmin
(Vt rises with L)} 3130 -60 0 0 0.2 0.2 {}
T {dummy load} 3780 -420 0 0 0.2 0.2 {}
T {dummy load} 4180 -420 0 0 0.2 0.2 {}
T {1 unit} 3490 85 0 0 0.2 0.2 {}
T {2 units} 3590 85 0 0 0.2 0.2 {}
T {4 units} 3690 85 0 0 0.2 0.2 {}
T {Ron*C << stage delay} 3440 520 0 0 0.2 0.2 {}
T {switch on for bit low, code 7 fastest} 4560 840 0 0 0.2 0.2 {}
T {ring-domain tap} 4560 -160 0 0 0.2 0.2 {}
T {lvt, strong
against PMOS} 4840 290 0 0 0.2 0.2 {}
T {weak latch} 4860 130 0 0 0.2 0.2 {}
T {full-swing buffer} 5460 100 0 0 0.2 0.2 {}
T {drives div2, edges < 100 ps} 5660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -800 0 0 {name=MPen L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 -700 0 0 {name=MNen L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -900 0 1 {name=MPbias L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -900 0 0 {name=MPcopy L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MPcopysw L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=MNbias L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -680 0 0 {name=MNbiasoff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -420 0 0 {name=MNfix L=2 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -290 0 0 {name=MNfixrep L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -420 0 0 {name=MNvi L=1 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 -300 0 0 {name=Rvi0 L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 -300 0 0 {name=Rvi1 L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -300 0 0 {name=Rvi2 L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 -300 0 0 {name=Rvi3 L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 -290 0 0 {name=MNvirep L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2780 -200 0 0 {name=Rvirep L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -90 0 0 {name=MNvisw L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -560 0 0 {name=MPpole L=1 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -560 0 0 {name=MPpoleoff L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -560 0 0 {name=Cpole1 model=cap_mim_m3_1 W=32 L=32 MF=3 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2500 -560 0 0 {name=Cpole2 model=cap_mim_m3_2 W=32 L=32 MF=3 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -560 0 0 {name=MPhead L=1 W=192 nf=16 mult=1 ad=27.84 pd=196.6 as=31.32 ps=221.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -450 0 0 {name=Cring model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -450 0 0 {name=MNbleed L=2 W=48 nf=24 mult=1 ad=6.96 pd=54.96 as=7.54 ps=59.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -50 0 0 {name=MPring1 L=0.15 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 50 0 0 {name=MNring1 L=0.3 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -50 0 0 {name=MPring2 L=0.15 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 50 0 0 {name=MNring2 L=0.3 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -50 0 0 {name=MPring3 L=0.15 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 50 0 0 {name=MNring3 L=0.3 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5000 580 0 0 {name=MPband0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5000 680 0 0 {name=MNband0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 180 0 0 {name=Cb0r1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3460 370 0 0 {name=MNb0r1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3880 180 0 0 {name=Cb0r2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 370 0 0 {name=MNb0r2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4280 180 0 0 {name=Cb0r3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 370 0 0 {name=MNb0r3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4800 580 0 0 {name=MPband1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 680 0 0 {name=MNband1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 180 0 0 {name=Cb1r1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3560 370 0 0 {name=MNb1r1 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3980 180 0 0 {name=Cb1r2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3960 370 0 0 {name=MNb1r2 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4380 180 0 0 {name=Cb1r3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4360 370 0 0 {name=MNb1r3 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4600 580 0 0 {name=MPband2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 680 0 0 {name=MNband2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3680 180 0 0 {name=Cb2r1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3660 370 0 0 {name=MNb2r1 L=0.15 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4080 180 0 0 {name=Cb2r2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4060 370 0 0 {name=MNb2r2 L=0.15 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4480 180 0 0 {name=Cb2r3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 370 0 0 {name=MNb2r3 L=0.15 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -50 0 0 {name=MPla L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 50 0 0 {name=MNla L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -50 0 0 {name=MPlab L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 50 0 0 {name=MNlab L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3740 -330 0 0 {name=MPdum1 L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3740 -230 0 0 {name=MNdum1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4140 -330 0 0 {name=MPdum2 L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4140 -230 0 0 {name=MNdum2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 280 0 0 {name=MNlsa L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 280 0 1 {name=MNlsb L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5000 180 0 0 {name=MPlsa L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5300 180 0 1 {name=MPlsb L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5500 180 0 0 {name=MPbuf1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5500 280 0 0 {name=MNbuf1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5700 180 0 0 {name=MPbuf2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5700 280 0 0 {name=MNbuf2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 -800 0 0 {name=Rfilter1 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 -660 0 0 {name=Rfilter2 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -590 0 0 {name=Cfilter model=cap_mim_m3_1 W=32 L=32 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -590 0 0 {name=MNfilteroff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -730 0 1 {name=MNbypass L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -730 0 1 {name=MPbypass L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 2 1 {name=MPstartup L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1100 0 0 {name=MNstartup L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -1120 0 0 {name=Cstartup model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1200 2 1 {name=MPtrip L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1100 0 0 {name=MNtrip L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1200 2 1 {name=MPbypassdrive L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1100 0 0 {name=MNbypassdrive L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -830 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -800 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -80 -700 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 80 -930 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 -900 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -930 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -900 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 320 -800 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -650 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 -680 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 -650 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 520 -680 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 640 -730 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 940 -800 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 940 -660 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1140 -730 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1360 -560 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1520 -560 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 -590 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1220 -1230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 -1200 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1220 -1070 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 -1100 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1340 -1090 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 -1230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1620 -1200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1620 -1070 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1620 -1100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1920 -1230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1920 -1200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1920 -1070 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1920 -1100 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2120 -590 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2120 -560 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2280 -590 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2280 -560 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2400 -590 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2500 -590 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2700 -590 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2700 -560 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2800 -420 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 3080 -420 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 3080 -450 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2120 -420 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2160 -300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2240 -300 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2320 -300 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 2400 -300 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2600 -390 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2600 -420 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2520 -60 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2520 -90 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2780 -290 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2760 -200 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3020 -260 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 3020 -290 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 3420 -80 0 1 {name=l58 lab=vring}
C {lab_pin.sym} 3420 -50 0 1 {name=l59 lab=vring}
C {lab_pin.sym} 3420 80 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 3420 50 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 3820 -80 0 1 {name=l62 lab=vring}
C {lab_pin.sym} 3820 -50 0 1 {name=l63 lab=vring}
C {lab_pin.sym} 3820 80 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 3820 50 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 4220 -80 0 1 {name=l66 lab=vring}
C {lab_pin.sym} 4220 -50 0 1 {name=l67 lab=vring}
C {lab_pin.sym} 4220 80 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 4220 50 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3760 -360 0 1 {name=l70 lab=vring}
C {lab_pin.sym} 3760 -330 0 1 {name=l71 lab=vring}
C {lab_pin.sym} 3760 -200 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 3760 -230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 4160 -360 0 1 {name=l74 lab=vring}
C {lab_pin.sym} 4160 -330 0 1 {name=l75 lab=vring}
C {lab_pin.sym} 4160 -200 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 4160 -230 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 3480 400 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 3480 370 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3580 400 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3580 370 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 3680 400 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 3680 370 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3880 400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3880 370 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 3980 400 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3980 370 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 4080 400 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 4080 370 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 4280 400 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 4280 370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 4380 400 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 4380 370 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 4480 400 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 4480 370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4620 550 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 4620 580 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 4620 710 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 4620 680 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 4820 550 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 4820 580 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 4820 710 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 4820 680 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 5020 550 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 5020 580 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 5020 710 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 5020 680 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 4620 -80 0 1 {name=l108 lab=vring}
C {lab_pin.sym} 4620 -50 0 1 {name=l109 lab=vring}
C {lab_pin.sym} 4620 80 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 4620 50 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4820 -80 0 1 {name=l112 lab=vring}
C {lab_pin.sym} 4820 -50 0 1 {name=l113 lab=vring}
C {lab_pin.sym} 4820 80 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 4820 50 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 5020 150 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 5020 180 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 5020 310 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 5020 280 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 5280 150 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 5280 180 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 5280 310 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 5280 280 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 5520 150 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 5520 180 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 5520 310 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 5520 280 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 5720 150 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 5720 180 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 5720 310 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 5720 280 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -160 -750 0 0 {name=l132 lab=en}
C {lab_pin.sym} 40 -850 0 0 {name=l133 lab=ibias_vco}
C {lab_pin.sym} 1160 -1200 0 0 {name=l134 lab=en}
C {lab_pin.sym} 1160 -1100 0 0 {name=l135 lab=nbias}
C {lab_pin.sym} 1580 -620 0 1 {name=l136 lab=nbias_filtered}
C {lab_pin.sym} 2000 -500 0 0 {name=l137 lab=idamp}
C {lab_pin.sym} 2220 -560 0 0 {name=l138 lab=en}
C {lab_pin.sym} 3260 -480 0 1 {name=l139 lab=vring}
C {lab_pin.sym} 3000 -450 0 0 {name=l140 lab=nbias_filtered}
C {lab_pin.sym} 2060 -420 0 0 {name=l141 lab=vctrl}
C {lab_pin.sym} 2520 -420 0 0 {name=l142 lab=nbias_filtered}
C {lab_pin.sym} 2460 -90 0 0 {name=l143 lab=en}
C {lab_pin.sym} 2680 -290 0 0 {name=l144 lab=vctrl}
C {lab_pin.sym} 3100 -360 0 1 {name=l145 lab=ireplica}
C {lab_pin.sym} 2940 -290 0 0 {name=l146 lab=nbias_filtered}
C {lab_pin.sym} 4560 630 0 0 {name=l147 lab=band2}
C {lab_pin.sym} 4760 630 0 0 {name=l148 lab=band1}
C {lab_pin.sym} 4960 630 0 0 {name=l149 lab=band0}
C {lab_pin.sym} 5900 230 0 1 {name=l150 lab=vco_out}
C {lab_wire.sym} 120 -800 0 0 {name=l151 lab=en_b}
C {lab_wire.sym} 320 -850 3 0 {name=l152 lab=copy_mid}
C {lab_wire.sym} 420 -740 0 0 {name=l153 lab=nbias}
C {lab_wire.sym} 960 -750 3 0 {name=l154 lab=nbias_mid}
C {lab_wire.sym} 1460 -1150 0 0 {name=l155 lab=startup}
C {lab_wire.sym} 1460 -730 0 0 {name=l156 lab=bypass_b}
C {lab_wire.sym} 1300 -1300 0 0 {name=l157 lab=bypass}
C {lab_wire.sym} 2300 -350 0 0 {name=l158 lab=vi_src}
C {lab_wire.sym} 2650 -150 0 0 {name=l159 lab=vi_sw}
C {lab_wire.sym} 2780 -245 3 0 {name=l160 lab=rep_src}
C {lab_wire.sym} 3560 0 0 0 {name=l161 lab=r1}
C {lab_wire.sym} 3960 0 0 0 {name=l162 lab=r2}
C {lab_wire.sym} 4380 0 0 0 {name=l163 lab=r3}
C {lab_wire.sym} 3760 -280 3 0 {name=l164 lab=dum1}
C {lab_wire.sym} 4160 -280 3 0 {name=l165 lab=dum2}
C {lab_wire.sym} 3480 300 3 0 {name=l166 lab=r1_c0}
C {lab_wire.sym} 3580 300 3 0 {name=l167 lab=r1_c1}
C {lab_wire.sym} 3680 300 3 0 {name=l168 lab=r1_c2}
C {lab_wire.sym} 3880 300 3 0 {name=l169 lab=r2_c0}
C {lab_wire.sym} 3980 300 3 0 {name=l170 lab=r2_c1}
C {lab_wire.sym} 4080 300 3 0 {name=l171 lab=r2_c2}
C {lab_wire.sym} 4280 300 3 0 {name=l172 lab=r3_c0}
C {lab_wire.sym} 4380 300 3 0 {name=l173 lab=r3_c1}
C {lab_wire.sym} 4480 300 3 0 {name=l174 lab=r3_c2}
C {lab_wire.sym} 4960 440 0 0 {name=l175 lab=band0_b}
C {lab_wire.sym} 4720 470 0 0 {name=l176 lab=band1_b}
C {lab_wire.sym} 4520 500 0 0 {name=l177 lab=band2_b}
C {lab_wire.sym} 4700 140 3 0 {name=l178 lab=ls_a}
C {lab_wire.sym} 5100 -120 0 0 {name=l179 lab=ls_ab}
C {lab_wire.sym} 5240 120 0 0 {name=l180 lab=ls_x}
C {lab_wire.sym} 5060 100 0 0 {name=l181 lab=ls_y}
C {lab_wire.sym} 5600 230 0 0 {name=l182 lab=ls_z}
C {capa.sym} 4980 790 0 0 {name=cw_band0 m=1 value=2f}
C {lab_pin.sym} 4980 820 0 0 {name=l184 lab=vss}
C {capa.sym} 3420 410 0 1 {name=cw_band0_b m=1 value=1f}
C {lab_pin.sym} 3420 440 0 0 {name=l186 lab=vss}
C {capa.sym} 4780 790 0 0 {name=cw_band1 m=1 value=2f}
C {lab_pin.sym} 4780 820 0 0 {name=l188 lab=vss}
C {capa.sym} 4740 520 0 0 {name=cw_band1_b m=1 value=1f}
C {lab_pin.sym} 4740 550 0 0 {name=l190 lab=vss}
C {capa.sym} 4580 790 0 0 {name=cw_band2 m=1 value=2f}
C {lab_pin.sym} 4580 820 0 0 {name=l192 lab=vss}
C {capa.sym} 3650 550 0 0 {name=cw_band2_b m=1 value=1f}
C {lab_pin.sym} 3650 580 0 0 {name=l194 lab=vss}
C {capa.sym} 480 -810 0 0 {name=cw_copy_mid m=1 value=1f}
C {lab_pin.sym} 480 -780 0 0 {name=l196 lab=vss}
C {capa.sym} 3900 -260 0 0 {name=cw_dum1 m=1 value=1f}
C {lab_pin.sym} 3900 -230 0 0 {name=l198 lab=vss}
C {capa.sym} 4300 -260 0 0 {name=cw_dum2 m=1 value=1f}
C {lab_pin.sym} 4300 -230 0 0 {name=l200 lab=vss}
C {capa.sym} -140 -710 0 1 {name=cw_en m=1 value=2f}
C {lab_pin.sym} -140 -680 0 0 {name=l202 lab=vss}
C {capa.sym} 40 -750 0 0 {name=cw_en_b m=1 value=2f}
C {lab_pin.sym} 40 -720 0 0 {name=l204 lab=vss}
C {capa.sym} 190 -860 0 0 {name=cw_ibias_vco m=1 value=3f}
C {lab_pin.sym} 190 -830 0 0 {name=l206 lab=vss}
C {capa.sym} 2330 -450 0 0 {name=cw_idamp m=1 value=10f}
C {lab_pin.sym} 2330 -420 0 0 {name=l208 lab=vss}
C {capa.sym} 2610 -320 0 0 {name=cw_ireplica m=1 value=3f}
C {lab_pin.sym} 2610 -290 0 0 {name=l210 lab=vss}
C {capa.sym} 4710 330 0 0 {name=cw_ls_a m=1 value=2f}
C {lab_pin.sym} 4710 360 0 0 {name=l212 lab=vss}
C {capa.sym} 4960 -70 0 0 {name=cw_ls_ab m=1 value=2f}
C {lab_pin.sym} 4960 -40 0 0 {name=l214 lab=vss}
C {capa.sym} 5130 340 0 0 {name=cw_ls_x m=1 value=2f}
C {lab_pin.sym} 5130 370 0 0 {name=l216 lab=vss}
C {capa.sym} 5380 290 0 0 {name=cw_ls_y m=1 value=2f}
C {lab_pin.sym} 5380 320 0 0 {name=l218 lab=vss}
C {capa.sym} 5630 310 0 0 {name=cw_ls_z m=1 value=2f}
C {lab_pin.sym} 5630 340 0 0 {name=l220 lab=vss}
C {capa.sym} 240 -700 0 1 {name=cw_nbias m=1 value=3f}
C {lab_pin.sym} 240 -670 0 0 {name=l222 lab=vss}
C {capa.sym} 3580 50 0 0 {name=cw_r1 m=1 value=4f}
C {lab_pin.sym} 3580 80 0 0 {name=l224 lab=vss}
C {capa.sym} 3460 255 0 1 {name=cw_r1_c0 m=1 value=1f}
C {lab_pin.sym} 3460 285 0 0 {name=l226 lab=vss}
C {capa.sym} 3560 255 0 1 {name=cw_r1_c1 m=1 value=1f}
C {lab_pin.sym} 3560 285 0 0 {name=l228 lab=vss}
C {capa.sym} 3660 255 0 1 {name=cw_r1_c2 m=1 value=1f}
C {lab_pin.sym} 3660 285 0 0 {name=l230 lab=vss}
C {capa.sym} 3970 50 0 0 {name=cw_r2 m=1 value=4f}
C {lab_pin.sym} 3970 80 0 0 {name=l232 lab=vss}
C {capa.sym} 3860 255 0 1 {name=cw_r2_c0 m=1 value=1f}
C {lab_pin.sym} 3860 285 0 0 {name=l234 lab=vss}
C {capa.sym} 3960 255 0 1 {name=cw_r2_c1 m=1 value=1f}
C {lab_pin.sym} 3960 285 0 0 {name=l236 lab=vss}
C {capa.sym} 4060 255 0 1 {name=cw_r2_c2 m=1 value=1f}
C {lab_pin.sym} 4060 285 0 0 {name=l238 lab=vss}
C {capa.sym} 4390 50 0 0 {name=cw_r3 m=1 value=4f}
C {lab_pin.sym} 4390 80 0 0 {name=l240 lab=vss}
C {capa.sym} 4260 255 0 1 {name=cw_r3_c0 m=1 value=1f}
C {lab_pin.sym} 4260 285 0 0 {name=l242 lab=vss}
C {capa.sym} 4360 255 0 1 {name=cw_r3_c1 m=1 value=1f}
C {lab_pin.sym} 4360 285 0 0 {name=l244 lab=vss}
C {capa.sym} 4460 255 0 1 {name=cw_r3_c2 m=1 value=1f}
C {lab_pin.sym} 4460 285 0 0 {name=l246 lab=vss}
C {capa.sym} 2960 -215 0 0 {name=cw_rep_src m=1 value=2f}
C {lab_pin.sym} 2960 -185 0 0 {name=l248 lab=vss}
C {capa.sym} 5860 280 0 0 {name=cw_vco_out m=1 value=3f}
C {lab_pin.sym} 5860 310 0 0 {name=l250 lab=vss}
C {capa.sym} 2700 -250 0 1 {name=cw_vctrl m=1 value=3f}
C {lab_pin.sym} 2700 -220 0 0 {name=l252 lab=vss}
C {capa.sym} 2100 -350 0 1 {name=cw_vi_src m=1 value=3f}
C {lab_pin.sym} 2100 -320 0 0 {name=l254 lab=vss}
C {capa.sym} 2190 -100 0 0 {name=cw_vi_sw m=1 value=2f}
C {lab_pin.sym} 2190 -70 0 0 {name=l256 lab=vss}
C {capa.sym} 3180 -430 0 0 {name=cw_vring m=1 value=10f}
C {lab_pin.sym} 3180 -400 0 0 {name=l258 lab=vss}
C {capa.sym} 650 -570 0 0 {name=cw_nbias_filtered m=1 value=5f}
C {lab_pin.sym} 650 -540 0 0 {name=l260 lab=vss}
C {capa.sym} 920 -735 0 1 {name=cw_nbias_mid m=1 value=2f}
C {lab_pin.sym} 920 -705 0 0 {name=l262 lab=vss}
C {capa.sym} 1490 -1080 0 1 {name=cw_startup m=1 value=2f}
C {lab_pin.sym} 1490 -1050 0 0 {name=l264 lab=vss}
C {capa.sym} 800 -1250 0 0 {name=cw_bypass m=1 value=2f}
C {lab_pin.sym} 800 -1220 0 0 {name=l266 lab=vss}
C {capa.sym} 1780 -740 0 0 {name=cw_bypass_b m=1 value=2f}
C {lab_pin.sym} 1780 -710 0 0 {name=l268 lab=vss}
N -120 -800 -120 -700 {lab=en}
N -160 -750 -120 -750 {lab=en}
N -80 -770 -80 -730 {lab=en_b}
N -80 -750 -40 -750 {lab=en_b}
N -40 -800 -40 -520 {lab=en_b}
N -40 -800 280 -800 {lab=en_b}
N -40 -520 460 -520 {lab=en_b}
N 460 -520 1460 -520 {lab=en_b}
N 460 -520 460 -680 {lab=en_b}
N 460 -680 480 -680 {lab=en_b}
N 1460 -520 1460 -590 {lab=en_b}
N 1460 -590 1480 -590 {lab=en_b}
N 120 -900 280 -900 {lab=ibias_vco}
N 80 -870 80 -850 {lab=ibias_vco}
N 40 -850 160 -850 {lab=ibias_vco}
N 160 -850 160 -900 {lab=ibias_vco}
N 320 -870 320 -830 {lab=copy_mid}
N 320 -770 320 -710 {lab=nbias}
N 280 -680 260 -680 {lab=nbias}
N 260 -680 260 -740 {lab=nbias}
N 260 -740 320 -740 {lab=nbias}
N 320 -740 520 -740 {lab=nbias}
N 520 -740 520 -710 {lab=nbias}
N 520 -740 600 -740 {lab=nbias}
N 600 -740 600 -860 {lab=nbias}
N 600 -860 1140 -860 {lab=nbias}
N 640 -860 640 -760 {lab=nbias}
N 960 -860 960 -830 {lab=nbias}
N 1140 -860 1140 -760 {lab=nbias}
N 1160 -1100 1180 -1100 {lab=nbias}
N 960 -770 960 -690 {lab=nbias_mid}
N 640 -700 640 -620 {lab=nbias_filtered}
N 960 -630 960 -620 {lab=nbias_filtered}
N 1140 -700 1140 -620 {lab=nbias_filtered}
N 640 -620 1360 -620 {lab=nbias_filtered}
N 1360 -620 1520 -620 {lab=nbias_filtered}
N 1520 -620 1580 -620 {lab=nbias_filtered}
N 680 -730 740 -730 {lab=bypass}
N 740 -730 740 -1300 {lab=bypass}
N 740 -1300 1980 -1300 {lab=bypass}
N 1980 -1300 1980 -1150 {lab=bypass}
N 1920 -1150 1980 -1150 {lab=bypass}
N 1920 -1170 1920 -1130 {lab=bypass}
N 1620 -1170 1620 -1130 {lab=bypass_b}
N 1620 -1150 1760 -1150 {lab=bypass_b}
N 1760 -1150 1880 -1150 {lab=bypass_b}
N 1880 -1200 1880 -1100 {lab=bypass_b}
N 1760 -1150 1760 -730 {lab=bypass_b}
N 1760 -730 1180 -730 {lab=bypass_b}
N 1220 -1170 1220 -1130 {lab=startup}
N 1220 -1150 1340 -1150 {lab=startup}
N 1340 -1150 1580 -1150 {lab=startup}
N 1580 -1200 1580 -1100 {lab=startup}
N 1160 -1200 1180 -1200 {lab=en}
N 2000 -500 2620 -500 {lab=idamp}
N 2120 -530 2120 -500 {lab=idamp}
N 2080 -560 2060 -560 {lab=idamp}
N 2060 -560 2060 -500 {lab=idamp}
N 2280 -530 2280 -500 {lab=idamp}
N 2400 -530 2400 -500 {lab=idamp}
N 2500 -530 2500 -500 {lab=idamp}
N 2660 -560 2620 -560 {lab=idamp}
N 2620 -560 2620 -500 {lab=idamp}
N 2120 -500 2120 -450 {lab=idamp}
N 2600 -500 2600 -450 {lab=idamp}
N 2220 -560 2240 -560 {lab=en}
N 2700 -530 2700 -480 {lab=vring}
N 2700 -480 2800 -480 {lab=vring}
N 2800 -480 3080 -480 {lab=vring}
N 3080 -480 3260 -480 {lab=vring}
N 3000 -450 3040 -450 {lab=nbias_filtered}
N 2060 -420 2080 -420 {lab=vctrl}
N 2680 -290 2740 -290 {lab=vctrl}
N 2120 -390 2120 -350 {lab=vi_src}
N 2120 -350 2420 -350 {lab=vi_src}
N 2180 -350 2180 -330 {lab=vi_src}
N 2260 -350 2260 -330 {lab=vi_src}
N 2340 -350 2340 -330 {lab=vi_src}
N 2420 -350 2420 -330 {lab=vi_src}
N 2180 -270 2180 -150 {lab=vi_sw}
N 2260 -270 2260 -150 {lab=vi_sw}
N 2340 -270 2340 -150 {lab=vi_sw}
N 2420 -270 2420 -150 {lab=vi_sw}
N 2180 -150 2780 -150 {lab=vi_sw}
N 2520 -150 2520 -120 {lab=vi_sw}
N 2780 -170 2780 -150 {lab=vi_sw}
N 2520 -420 2560 -420 {lab=nbias_filtered}
N 2460 -90 2480 -90 {lab=en}
N 2780 -260 2780 -230 {lab=rep_src}
N 2780 -320 2780 -360 {lab=ireplica}
N 2780 -360 3020 -360 {lab=ireplica}
N 3020 -360 3100 -360 {lab=ireplica}
N 3020 -360 3020 -320 {lab=ireplica}
N 2940 -290 2980 -290 {lab=nbias_filtered}
N 3380 -50 3380 50 {lab=r3}
N 3420 -20 3420 20 {lab=r1}
N 3420 0 3780 0 {lab=r1}
N 3780 -50 3780 50 {lab=r1}
N 3820 -20 3820 20 {lab=r2}
N 3820 0 4180 0 {lab=r2}
N 4180 -50 4180 50 {lab=r2}
N 4220 -20 4220 20 {lab=r3}
N 4220 0 4580 0 {lab=r3}
N 4540 0 4540 -450 {lab=r3}
N 4540 -450 3320 -450 {lab=r3}
N 3320 -450 3320 0 {lab=r3}
N 3320 0 3380 0 {lab=r3}
N 3680 0 3680 -280 {lab=r1}
N 3680 -280 3720 -280 {lab=r1}
N 3720 -330 3720 -230 {lab=r1}
N 3760 -300 3760 -260 {lab=dum1}
N 4080 0 4080 -280 {lab=r2}
N 4080 -280 4120 -280 {lab=r2}
N 4120 -330 4120 -230 {lab=r2}
N 4160 -300 4160 -260 {lab=dum2}
N 3480 0 3480 150 {lab=r1}
N 3480 120 3680 120 {lab=r1}
N 3580 120 3580 150 {lab=r1}
N 3680 120 3680 150 {lab=r1}
N 3880 0 3880 150 {lab=r2}
N 3880 120 4080 120 {lab=r2}
N 3980 120 3980 150 {lab=r2}
N 4080 120 4080 150 {lab=r2}
N 4280 0 4280 150 {lab=r3}
N 4280 120 4480 120 {lab=r3}
N 4380 120 4380 150 {lab=r3}
N 4480 120 4480 150 {lab=r3}
N 3480 210 3480 340 {lab=r1_c0}
N 3580 210 3580 340 {lab=r1_c1}
N 3680 210 3680 340 {lab=r1_c2}
N 3880 210 3880 340 {lab=r2_c0}
N 3980 210 3980 340 {lab=r2_c1}
N 4080 210 4080 340 {lab=r2_c2}
N 4280 210 4280 340 {lab=r3_c0}
N 4380 210 4380 340 {lab=r3_c1}
N 4480 210 4480 340 {lab=r3_c2}
N 3440 370 3440 440 {lab=band0_b}
N 3840 370 3840 440 {lab=band0_b}
N 4240 370 4240 440 {lab=band0_b}
N 3540 370 3540 470 {lab=band1_b}
N 3940 370 3940 470 {lab=band1_b}
N 4340 370 4340 470 {lab=band1_b}
N 3640 370 3640 500 {lab=band2_b}
N 4040 370 4040 500 {lab=band2_b}
N 4440 370 4440 500 {lab=band2_b}
N 3440 440 5060 440 {lab=band0_b}
N 3540 470 4860 470 {lab=band1_b}
N 3640 500 4660 500 {lab=band2_b}
N 4580 580 4580 680 {lab=band2}
N 4560 630 4580 630 {lab=band2}
N 4620 610 4620 650 {lab=band2_b}
N 4620 630 4660 630 {lab=band2_b}
N 4660 630 4660 500 {lab=band2_b}
N 4780 580 4780 680 {lab=band1}
N 4760 630 4780 630 {lab=band1}
N 4820 610 4820 650 {lab=band1_b}
N 4820 630 4860 630 {lab=band1_b}
N 4860 630 4860 470 {lab=band1_b}
N 4980 580 4980 680 {lab=band0}
N 4960 630 4980 630 {lab=band0}
N 5020 610 5020 650 {lab=band0_b}
N 5020 630 5060 630 {lab=band0_b}
N 5060 630 5060 440 {lab=band0_b}
N 4580 -50 4580 50 {lab=r3}
N 4620 -20 4620 20 {lab=ls_a}
N 4620 0 4780 0 {lab=ls_a}
N 4780 -50 4780 50 {lab=ls_a}
N 4820 -20 4820 20 {lab=ls_ab}
N 4700 0 4700 280 {lab=ls_a}
N 4700 280 4980 280 {lab=ls_a}
N 4820 0 4880 0 {lab=ls_ab}
N 4880 0 4880 -120 {lab=ls_ab}
N 4880 -120 5360 -120 {lab=ls_ab}
N 5360 -120 5360 280 {lab=ls_ab}
N 5360 280 5320 280 {lab=ls_ab}
N 5020 210 5020 250 {lab=ls_x}
N 5020 220 5140 220 {lab=ls_x}
N 5140 220 5140 120 {lab=ls_x}
N 5140 120 5340 120 {lab=ls_x}
N 5340 120 5340 180 {lab=ls_x}
N 5340 180 5320 180 {lab=ls_x}
N 5280 210 5280 250 {lab=ls_y}
N 5280 240 5160 240 {lab=ls_y}
N 5160 240 5160 100 {lab=ls_y}
N 5160 100 4960 100 {lab=ls_y}
N 4960 100 4960 180 {lab=ls_y}
N 4960 180 4980 180 {lab=ls_y}
N 5280 240 5480 240 {lab=ls_y}
N 5480 180 5480 280 {lab=ls_y}
N 5520 210 5520 250 {lab=ls_z}
N 5520 230 5680 230 {lab=ls_z}
N 5680 180 5680 280 {lab=ls_z}
N 5720 210 5720 250 {lab=vco_out}
N 5720 230 5900 230 {lab=vco_out}
N 4980 680 4980 760 {lab=band0}
N 3440 380 3420 380 {lab=band0_b}
N 4780 680 4780 760 {lab=band1}
N 4740 470 4740 490 {lab=band1_b}
N 4580 680 4580 760 {lab=band2}
N 3650 500 3650 520 {lab=band2_b}
N 320 -860 480 -860 {lab=copy_mid}
N 480 -860 480 -840 {lab=copy_mid}
N 3760 -290 3900 -290 {lab=dum1}
N 4160 -290 4300 -290 {lab=dum2}
N -120 -740 -140 -740 {lab=en}
N 40 -800 40 -780 {lab=en_b}
N 190 -900 190 -890 {lab=ibias_vco}
N 2330 -500 2330 -480 {lab=idamp}
N 2780 -350 2610 -350 {lab=ireplica}
N 4710 280 4710 300 {lab=ls_a}
N 4960 -120 4960 -100 {lab=ls_ab}
N 5130 220 5130 310 {lab=ls_x}
N 5380 240 5380 260 {lab=ls_y}
N 5630 230 5630 280 {lab=ls_z}
N 260 -730 240 -730 {lab=nbias}
N 3580 0 3580 20 {lab=r1}
N 3480 225 3460 225 {lab=r1_c0}
N 3580 225 3560 225 {lab=r1_c1}
N 3680 225 3660 225 {lab=r1_c2}
N 3970 0 3970 20 {lab=r2}
N 3880 225 3860 225 {lab=r2_c0}
N 3980 225 3960 225 {lab=r2_c1}
N 4080 225 4060 225 {lab=r2_c2}
N 4390 0 4390 20 {lab=r3}
N 4280 225 4260 225 {lab=r3_c0}
N 4380 225 4360 225 {lab=r3_c1}
N 4480 225 4460 225 {lab=r3_c2}
N 2780 -245 2960 -245 {lab=rep_src}
N 5860 230 5860 250 {lab=vco_out}
N 2700 -290 2700 -280 {lab=vctrl}
N 2120 -380 2100 -380 {lab=vi_src}
N 2190 -150 2190 -130 {lab=vi_sw}
N 3180 -480 3180 -460 {lab=vring}
N 650 -620 650 -600 {lab=nbias_filtered}
N 960 -765 920 -765 {lab=nbias_mid}
N 1490 -1150 1490 -1110 {lab=startup}
N 800 -1300 800 -1280 {lab=bypass}
N 1760 -770 1780 -770 {lab=bypass_b}
