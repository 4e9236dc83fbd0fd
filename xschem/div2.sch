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
T {input clock, light vco load,
drives ck and ckb} 60 540 0 0 0.2 0.2 {}
T {ck, one stage after ckx like ckb} 400 -110 0 0 0.2 0.2 {}
T {ckb through a pass gate from ckx,
so ck and ckb switch together} 420 720 0 0 0.2 0.2 {}
T {sized for equal ck and ckb delay} 420 770 0 0 0.2 0.2 {}
T {master input, 1.5 GHz margin} 720 -200 0 0 0.2 0.2 {}
T {keeper only} 1000 -45 0 0 0.2 0.2 {}
T {weak hold} 1070 940 0 0 0.2 0.2 {}
T {slave input, sets output edge} 1100 1160 0 0 0.2 0.2 {}
T {drives master and buffers} 1580 670 0 0 0.2 0.2 {}
T {weak hold} 1580 -40 0 0 0.2 0.2 {}
T {Output-domain clocks, one inverter on each slave output, cka follows s} 1700 -290 0 0 0.2 0.2 {}
T {clk_fb from s, never gated} 1760 430 0 0 0.2 0.2 {}
T {mmd clock, about 15 fF} 1980 460 0 0 0.2 0.2 {}
T {static gate input away from o1} 1840 800 0 0 0.2 0.2 {}
T {gate NOR, sb input next to o1} 1870 1155 0 0 0.2 0.2 {}
T {fanout 3} 2130 1020 0 0 0.2 0.2 {}
T {200 fF tile load, 70 ps edge} 2330 1000 0 0 0.2 0.2 {}
T {clk_en synchroniser, two flops on the rising edge of cka} 760 1650 0 0 0.2 0.2 {}
T {Gate latch, open while clk_out is low} 2760 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=xckb_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=xckb_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -20 0 0 {name=xck_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=xck_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xmi_pa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 180 0 1 {name=xmi_pc L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 1 {name=xmi_nc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=xmi_na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 180 0 0 {name=xmv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=xmv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 1 {name=xmf_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 680 0 0 {name=xmf_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=xmf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 1 {name=xmf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=xsi_pa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 680 0 1 {name=xsi_pc L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 780 0 1 {name=xsi_nc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=xsi_na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 680 0 0 {name=xsv_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=xsv_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 1 {name=xsf_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 180 0 0 {name=xsf_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 280 0 0 {name=xsf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 1 {name=xsf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1180 0 0 {name=xo1_p L=0.15 W=2.8 nf=1 mult=1 ad=0.812 pd=6.18 as=0.812 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=xo1_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1180 0 0 {name=xo2_p L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=xo2_n L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1180 0 0 {name=xo3_p L=0.15 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1280 0 0 {name=xo3_n L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 180 0 0 {name=xf1_p L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=xf1_n L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 180 0 0 {name=xf2_p L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=xf2_n L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1480 0 0 {name=xca_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1580 0 0 {name=xca_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=xcab_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=xcab_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=xs1mi_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 1980 0 1 {name=xs1mi_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 1 {name=xs1mi_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 2260 0 0 {name=xs1mi_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1980 0 0 {name=xs1mv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2080 0 0 {name=xs1mv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 1 {name=xs1mf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 2580 0 0 {name=xs1mf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 2680 0 0 {name=xs1mf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2860 0 1 {name=xs1mf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2400 0 0 {name=xs1si_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2580 0 1 {name=xs1si_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2680 0 1 {name=xs1si_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2860 0 0 {name=xs1si_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2580 0 0 {name=xs1sv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2680 0 0 {name=xs1sv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 1 {name=xs1sf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1980 0 0 {name=xs1sf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2080 0 0 {name=xs1sf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2260 0 1 {name=xs1sf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=xs2mi_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1980 0 1 {name=xs2mi_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2080 0 1 {name=xs2mi_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2260 0 0 {name=xs2mi_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1980 0 0 {name=xs2mv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2080 0 0 {name=xs2mv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 1 {name=xs2mf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 2580 0 0 {name=xs2mf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 2680 0 0 {name=xs2mf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2860 0 1 {name=xs2mf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2400 0 0 {name=xs2si_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2580 0 1 {name=xs2si_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2680 0 1 {name=xs2si_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2860 0 0 {name=xs2si_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2580 0 0 {name=xs2sv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2680 0 0 {name=xs2sv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1800 0 1 {name=xs2sf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1980 0 0 {name=xs2sf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2080 0 0 {name=xs2sf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2260 0 1 {name=xs2sf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=xgli_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1980 0 1 {name=xgli_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 2080 0 1 {name=xgli_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2260 0 0 {name=xgli_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1980 0 0 {name=xglv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2080 0 0 {name=xglv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2400 0 1 {name=xglf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 2580 0 0 {name=xglf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 2680 0 0 {name=xglf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2860 0 1 {name=xglf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 980 0 0 {name=xo1_pe L=0.15 W=2.8 nf=1 mult=1 ad=0.812 pd=6.18 as=0.812 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1280 0 0 {name=xo1_ne L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 620 0 0 {name=xckb_tn L=0.15 W=1.1 nf=1 mult=1 ad=0.319 pd=2.78 as=0.319 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 620 2 1 {name=xckb_tp L=0.15 W=1.1 nf=1 mult=1 ad=0.319 pd=2.78 as=0.319 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 820 180 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 820 280 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 820 490 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 820 460 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1020 180 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1020 310 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1020 280 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 980 570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 980 680 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 980 780 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 980 990 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 960 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1480 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1480 180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1480 280 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1480 490 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1480 460 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1320 680 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1320 780 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1320 990 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1320 960 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1520 650 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1520 680 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1520 810 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 780 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 820 1770 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 1980 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 2080 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 820 2290 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 820 2260 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1020 1950 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 1980 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1020 2110 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1020 2080 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 980 2370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 980 2400 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 980 2580 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 980 2680 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 980 2890 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 2860 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1480 1770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1480 1980 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1480 2080 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1480 2290 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1480 2260 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1320 2370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1320 2400 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1320 2580 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1320 2680 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1320 2890 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 2860 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1520 2550 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1520 2580 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1520 2710 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 2680 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1820 1770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1820 1800 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1820 1980 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 2080 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1820 2290 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1820 2260 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2020 1950 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 1980 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2020 2110 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2020 2080 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1980 2370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1980 2400 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1980 2580 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1980 2680 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1980 2890 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1980 2860 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 2480 1770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2480 1800 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2480 1980 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2480 2080 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2480 2290 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2480 2260 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2320 2370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2320 2400 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2320 2580 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2320 2680 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2320 2890 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2320 2860 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2520 2550 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2520 2580 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2520 2710 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2520 2680 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2820 1770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2820 1800 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2820 1980 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2820 2080 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 2820 2290 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2820 2260 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3020 1950 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3020 1980 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 3020 2110 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 3020 2080 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2980 2370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2980 2400 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 2980 2580 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2980 2680 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2980 2890 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2980 2860 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 220 280 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 220 510 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 220 480 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 420 -20 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 420 210 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 460 620 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 500 620 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 580 620 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 620 620 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1820 150 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 180 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1820 310 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1820 280 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2020 180 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2020 310 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2020 280 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1620 1450 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1620 1480 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1620 1610 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1620 1580 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1820 -230 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1820 -70 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1820 950 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1820 980 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1820 1180 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1820 1310 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1820 1280 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1980 1310 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1980 1280 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2120 1150 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 2120 1180 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2120 1310 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2120 1280 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2320 1150 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 2320 1180 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2320 1310 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2320 1280 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 140 430 0 0 {name=l156 lab=vco_out}
C {lab_pin.sym} 2200 230 0 1 {name=l157 lab=clk_fb}
C {lab_pin.sym} 2500 1230 0 1 {name=l158 lab=clk_out}
C {lab_pin.sym} 700 2030 0 0 {name=l159 lab=clk_en}
C {lab_wire.sym} 820 40 3 0 {name=l160 lab=xmi_pm}
C {lab_wire.sym} 820 320 3 0 {name=l161 lab=xmi_nm}
C {lab_wire.sym} 980 645 3 0 {name=l162 lab=xmf_pm}
C {lab_wire.sym} 980 820 3 0 {name=l163 lab=xmf_nm}
C {lab_wire.sym} 940 230 0 0 {name=l164 lab=mb}
C {lab_wire.sym} 1060 430 3 0 {name=l165 lab=m}
C {lab_wire.sym} 1480 40 3 0 {name=l166 lab=xsf_pm}
C {lab_wire.sym} 1480 320 3 0 {name=l167 lab=xsf_nm}
C {lab_wire.sym} 1320 645 3 0 {name=l168 lab=xsi_pm}
C {lab_wire.sym} 1320 820 3 0 {name=l169 lab=xsi_nm}
C {lab_wire.sym} 1440 730 0 0 {name=l170 lab=sb}
C {lab_wire.sym} 1560 430 3 0 {name=l171 lab=s}
C {lab_wire.sym} 820 1840 3 0 {name=l172 lab=xs1mi_pm}
C {lab_wire.sym} 820 2120 3 0 {name=l173 lab=xs1mi_nm}
C {lab_wire.sym} 980 2440 3 0 {name=l174 lab=xs1mf_pm}
C {lab_wire.sym} 980 2720 3 0 {name=l175 lab=xs1mf_nm}
C {lab_wire.sym} 940 2030 0 0 {name=l176 lab=s1mb}
C {lab_wire.sym} 1060 2230 3 0 {name=l177 lab=s1m}
C {lab_wire.sym} 1480 1840 3 0 {name=l178 lab=xs1sf_pm}
C {lab_wire.sym} 1480 2120 3 0 {name=l179 lab=xs1sf_nm}
C {lab_wire.sym} 1320 2440 3 0 {name=l180 lab=xs1si_pm}
C {lab_wire.sym} 1320 2720 3 0 {name=l181 lab=xs1si_nm}
C {lab_wire.sym} 1440 2630 0 0 {name=l182 lab=s1sb}
C {lab_wire.sym} 1560 2230 3 0 {name=l183 lab=q1}
C {lab_wire.sym} 1820 1840 3 0 {name=l184 lab=xs2mi_pm}
C {lab_wire.sym} 1820 2120 3 0 {name=l185 lab=xs2mi_nm}
C {lab_wire.sym} 1980 2440 3 0 {name=l186 lab=xs2mf_pm}
C {lab_wire.sym} 1980 2720 3 0 {name=l187 lab=xs2mf_nm}
C {lab_wire.sym} 1940 2030 0 0 {name=l188 lab=s2mb}
C {lab_wire.sym} 2060 2230 3 0 {name=l189 lab=s2m}
C {lab_wire.sym} 2480 1840 3 0 {name=l190 lab=xs2sf_pm}
C {lab_wire.sym} 2480 2120 3 0 {name=l191 lab=xs2sf_nm}
C {lab_wire.sym} 2320 2440 3 0 {name=l192 lab=xs2si_pm}
C {lab_wire.sym} 2320 2720 3 0 {name=l193 lab=xs2si_nm}
C {lab_wire.sym} 2440 2630 0 0 {name=l194 lab=s2sb}
C {lab_wire.sym} 2560 2230 3 0 {name=l195 lab=q2}
C {lab_wire.sym} 2820 1840 3 0 {name=l196 lab=xgli_pm}
C {lab_wire.sym} 2820 2120 3 0 {name=l197 lab=xgli_nm}
C {lab_wire.sym} 2980 2440 3 0 {name=l198 lab=xglf_pm}
C {lab_wire.sym} 2980 2720 3 0 {name=l199 lab=xglf_nm}
C {lab_wire.sym} 2940 2030 0 0 {name=l200 lab=en_gb}
C {lab_wire.sym} 3060 2230 3 0 {name=l201 lab=en_g}
C {lab_wire.sym} 560 30 0 0 {name=l202 lab=ck}
C {lab_wire.sym} 560 530 0 0 {name=l203 lab=ckb}
C {lab_wire.sym} 300 230 3 0 {name=l204 lab=ckx}
C {lab_wire.sym} 2400 1530 0 0 {name=l205 lab=cka}
C {lab_wire.sym} 2400 -150 0 0 {name=l206 lab=ckab}
C {lab_wire.sym} 1100 20 0 0 {name=l207 lab=mb}
C {lab_wire.sym} 1100 -130 0 0 {name=l208 lab=s}
C {lab_wire.sym} 1640 1180 0 0 {name=l209 lab=sb}
C {lab_wire.sym} 1900 230 0 0 {name=l210 lab=f1}
C {lab_wire.sym} 1820 1030 3 0 {name=l211 lab=o1top}
C {lab_wire.sym} 2040 1230 0 0 {name=l212 lab=o1}
C {lab_wire.sym} 2200 1230 0 0 {name=l213 lab=o2}
C {lab_wire.sym} 2300 1400 0 0 {name=l214 lab=en_gb}
C {lab_wire.sym} 1670 2030 0 0 {name=l215 lab=q1}
C {lab_wire.sym} 2670 2030 0 0 {name=l216 lab=q2}
C {lab_wire.sym} 1170 2630 0 0 {name=l217 lab=s1m}
C {lab_wire.sym} 2170 2630 0 0 {name=l218 lab=s2m}
C {capa.sym} 1460 540 0 0 {name=cw_ckb m=1 value=6f}
C {lab_pin.sym} 1460 570 0 0 {name=l220 lab=vss}
C {capa.sym} 150 480 0 1 {name=cw_vco_out m=1 value=5f}
C {lab_pin.sym} 150 510 0 0 {name=l222 lab=vss}
C {capa.sym} 480 80 0 0 {name=cw_ck m=1 value=6f}
C {lab_pin.sym} 480 110 0 0 {name=l224 lab=vss}
C {capa.sym} 680 140 0 1 {name=cw_xmi_pm m=1 value=1f}
C {lab_pin.sym} 680 170 0 0 {name=l226 lab=vss}
C {capa.sym} 1640 280 0 0 {name=cw_s m=1 value=4f}
C {lab_pin.sym} 1640 310 0 0 {name=l228 lab=vss}
C {capa.sym} 960 70 0 0 {name=cw_mb m=1 value=1f}
C {lab_pin.sym} 960 100 0 0 {name=l230 lab=vss}
C {capa.sym} 960 420 0 0 {name=cw_xmi_nm m=1 value=1f}
C {lab_pin.sym} 960 450 0 0 {name=l232 lab=vss}
C {capa.sym} 1040 980 0 0 {name=cw_m m=1 value=1f}
C {lab_pin.sym} 1040 1010 0 0 {name=l234 lab=vss}
C {capa.sym} 860 665 0 1 {name=cw_xmf_pm m=1 value=1f}
C {lab_pin.sym} 860 695 0 0 {name=l236 lab=vss}
C {capa.sym} 900 920 0 1 {name=cw_xmf_nm m=1 value=1f}
C {lab_pin.sym} 900 950 0 0 {name=l238 lab=vss}
C {capa.sym} 1200 665 0 1 {name=cw_xsi_pm m=1 value=1f}
C {lab_pin.sym} 1200 695 0 0 {name=l240 lab=vss}
C {capa.sym} 1410 1230 0 0 {name=cw_sb m=1 value=3f}
C {lab_pin.sym} 1410 1260 0 0 {name=l242 lab=vss}
C {capa.sym} 1250 910 0 1 {name=cw_xsi_nm m=1 value=1f}
C {lab_pin.sym} 1250 940 0 0 {name=l244 lab=vss}
C {capa.sym} 1410 130 0 1 {name=cw_xsf_pm m=1 value=1f}
C {lab_pin.sym} 1410 160 0 0 {name=l246 lab=vss}
C {capa.sym} 1380 410 0 1 {name=cw_xsf_nm m=1 value=1f}
C {lab_pin.sym} 1380 440 0 0 {name=l248 lab=vss}
C {capa.sym} 2080 1350 0 0 {name=cw_o1 m=1 value=1f}
C {lab_pin.sym} 2080 1380 0 0 {name=l250 lab=vss}
C {capa.sym} 2280 1330 0 1 {name=cw_o2 m=1 value=3f}
C {lab_pin.sym} 2280 1360 0 0 {name=l252 lab=vss}
C {capa.sym} 2450 1280 0 0 {name=cw_clk_out m=1 value=20f}
C {lab_pin.sym} 2450 1310 0 0 {name=l254 lab=vss}
C {capa.sym} 1950 330 0 0 {name=cw_f1 m=1 value=1f}
C {lab_pin.sym} 1950 360 0 0 {name=l256 lab=vss}
C {capa.sym} 2150 280 0 0 {name=cw_clk_fb m=1 value=10f}
C {lab_pin.sym} 2150 310 0 0 {name=l258 lab=vss}
C {capa.sym} 1780 1580 0 0 {name=cw_cka m=1 value=3f}
C {lab_pin.sym} 1780 1610 0 0 {name=l260 lab=vss}
C {capa.sym} 1980 -100 0 0 {name=cw_ckab m=1 value=3f}
C {lab_pin.sym} 1980 -70 0 0 {name=l262 lab=vss}
C {capa.sym} 710 1960 0 1 {name=cw_xs1mi_pm m=1 value=1f}
C {lab_pin.sym} 710 1990 0 0 {name=l264 lab=vss}
C {capa.sym} 730 2240 0 1 {name=cw_xs1mi_nm m=1 value=1f}
C {lab_pin.sym} 730 2270 0 0 {name=l266 lab=vss}
C {capa.sym} 880 2560 0 1 {name=cw_xs1mf_pm m=1 value=1f}
C {lab_pin.sym} 880 2590 0 0 {name=l268 lab=vss}
C {capa.sym} 1070 2850 0 0 {name=cw_xs1mf_nm m=1 value=1f}
C {lab_pin.sym} 1070 2880 0 0 {name=l270 lab=vss}
C {capa.sym} 880 2370 0 1 {name=cw_xs1mb m=1 value=1f}
C {lab_pin.sym} 880 2400 0 0 {name=l272 lab=vss}
C {capa.sym} 1040 2160 0 1 {name=cw_xs1mq m=1 value=1f}
C {lab_pin.sym} 1040 2190 0 0 {name=l274 lab=vss}
C {capa.sym} 1220 2550 0 1 {name=cw_xs1si_pm m=1 value=1f}
C {lab_pin.sym} 1220 2580 0 0 {name=l276 lab=vss}
C {capa.sym} 1480 2830 0 0 {name=cw_xs1si_nm m=1 value=1f}
C {lab_pin.sym} 1480 2860 0 0 {name=l278 lab=vss}
C {capa.sym} 1400 1950 0 1 {name=cw_xs1sf_pm m=1 value=1f}
C {lab_pin.sym} 1400 1980 0 0 {name=l280 lab=vss}
C {capa.sym} 1380 2230 0 1 {name=cw_xs1sf_nm m=1 value=1f}
C {lab_pin.sym} 1380 2260 0 0 {name=l282 lab=vss}
C {capa.sym} 1380 2070 0 1 {name=cw_xs1sb m=1 value=1f}
C {lab_pin.sym} 1380 2100 0 0 {name=l284 lab=vss}
C {capa.sym} 1640 2080 0 0 {name=cw_xs1sq m=1 value=1f}
C {lab_pin.sym} 1640 2110 0 0 {name=l286 lab=vss}
C {capa.sym} 1710 1960 0 1 {name=cw_xs2mi_pm m=1 value=1f}
C {lab_pin.sym} 1710 1990 0 0 {name=l288 lab=vss}
C {capa.sym} 1730 2240 0 1 {name=cw_xs2mi_nm m=1 value=1f}
C {lab_pin.sym} 1730 2270 0 0 {name=l290 lab=vss}
C {capa.sym} 1880 2560 0 1 {name=cw_xs2mf_pm m=1 value=1f}
C {lab_pin.sym} 1880 2590 0 0 {name=l292 lab=vss}
C {capa.sym} 2070 2850 0 0 {name=cw_xs2mf_nm m=1 value=1f}
C {lab_pin.sym} 2070 2880 0 0 {name=l294 lab=vss}
C {capa.sym} 1880 2370 0 1 {name=cw_xs2mb m=1 value=1f}
C {lab_pin.sym} 1880 2400 0 0 {name=l296 lab=vss}
C {capa.sym} 2040 2160 0 1 {name=cw_xs2mq m=1 value=1f}
C {lab_pin.sym} 2040 2190 0 0 {name=l298 lab=vss}
C {capa.sym} 2220 2550 0 1 {name=cw_xs2si_pm m=1 value=1f}
C {lab_pin.sym} 2220 2580 0 0 {name=l300 lab=vss}
C {capa.sym} 2480 2830 0 0 {name=cw_xs2si_nm m=1 value=1f}
C {lab_pin.sym} 2480 2860 0 0 {name=l302 lab=vss}
C {capa.sym} 2400 1950 0 1 {name=cw_xs2sf_pm m=1 value=1f}
C {lab_pin.sym} 2400 1980 0 0 {name=l304 lab=vss}
C {capa.sym} 2380 2230 0 1 {name=cw_xs2sf_nm m=1 value=1f}
C {lab_pin.sym} 2380 2260 0 0 {name=l306 lab=vss}
C {capa.sym} 2380 2070 0 1 {name=cw_xs2sb m=1 value=1f}
C {lab_pin.sym} 2380 2100 0 0 {name=l308 lab=vss}
C {capa.sym} 2640 2080 0 0 {name=cw_xs2sq m=1 value=1f}
C {lab_pin.sym} 2640 2110 0 0 {name=l310 lab=vss}
C {capa.sym} 2740 1940 0 1 {name=cw_xgli_pm m=1 value=1f}
C {lab_pin.sym} 2740 1970 0 0 {name=l312 lab=vss}
C {capa.sym} 2740 2220 0 1 {name=cw_xgli_nm m=1 value=1f}
C {lab_pin.sym} 2740 2250 0 0 {name=l314 lab=vss}
C {capa.sym} 2880 2540 0 1 {name=cw_xglf_pm m=1 value=1f}
C {lab_pin.sym} 2880 2570 0 0 {name=l316 lab=vss}
C {capa.sym} 2900 2820 0 1 {name=cw_xglf_nm m=1 value=1f}
C {lab_pin.sym} 2900 2850 0 0 {name=l318 lab=vss}
C {capa.sym} 1780 1450 0 0 {name=cw_xglb m=1 value=1f}
C {lab_pin.sym} 1780 1480 0 0 {name=l320 lab=vss}
C {capa.sym} 3040 2160 0 1 {name=cw_xglq m=1 value=1f}
C {lab_pin.sym} 3040 2190 0 0 {name=l322 lab=vss}
C {capa.sym} 760 1840 0 1 {name=cw_clk_en m=1 value=2f}
C {lab_pin.sym} 760 1870 0 0 {name=l324 lab=vss}
C {capa.sym} 1880 1070 0 0 {name=cw_o1top m=1 value=1f}
C {lab_pin.sym} 1880 1100 0 0 {name=l326 lab=vss}
C {capa.sym} 310 730 0 0 {name=cw_ckx m=1 value=3f}
C {lab_pin.sym} 310 760 0 0 {name=l328 lab=vss}
N 780 0 780 460 {lab=s}
N 820 30 820 150 {lab=xmi_pm}
N 820 210 820 250 {lab=mb}
N 820 310 820 430 {lab=xmi_nm}
N 860 180 860 -70 {lab=ck}
N 860 280 860 530 {lab=ckb}
N 820 230 980 230 {lab=mb}
N 980 180 980 280 {lab=mb}
N 1020 210 1020 250 {lab=m}
N 1020 230 1060 230 {lab=m}
N 1060 230 1060 730 {lab=m}
N 1060 730 1020 730 {lab=m}
N 1020 600 1020 960 {lab=m}
N 980 630 980 650 {lab=xmf_pm}
N 980 710 980 750 {lab=mb}
N 980 810 980 930 {lab=xmf_nm}
N 940 680 940 530 {lab=ckb}
N 940 780 940 1030 {lab=ck}
N 980 730 900 730 {lab=mb}
N 900 730 900 230 {lab=mb}
N 1520 0 1520 460 {lab=s}
N 1480 30 1480 150 {lab=xsf_pm}
N 1480 210 1480 250 {lab=sb}
N 1480 310 1480 430 {lab=xsf_nm}
N 1440 180 1440 -70 {lab=ck}
N 1440 280 1440 530 {lab=ckb}
N 1280 600 1280 960 {lab=mb}
N 1320 630 1320 650 {lab=xsi_pm}
N 1320 710 1320 750 {lab=sb}
N 1320 810 1320 930 {lab=xsi_nm}
N 1360 680 1360 530 {lab=ckb}
N 1360 780 1360 1030 {lab=ck}
N 1480 680 1480 780 {lab=sb}
N 1520 710 1520 750 {lab=s}
N 1320 730 1480 730 {lab=sb}
N 1520 730 1560 730 {lab=s}
N 1560 730 1560 230 {lab=s}
N 1560 230 1520 230 {lab=s}
N 1480 230 1400 230 {lab=sb}
N 1400 230 1400 730 {lab=sb}
N 780 1800 780 2260 {lab=clk_en}
N 820 1830 820 1950 {lab=xs1mi_pm}
N 820 2010 820 2050 {lab=s1mb}
N 820 2110 820 2230 {lab=xs1mi_nm}
N 860 1980 860 1730 {lab=cka}
N 860 2080 860 2330 {lab=ckab}
N 820 2030 980 2030 {lab=s1mb}
N 980 1980 980 2080 {lab=s1mb}
N 1020 2010 1020 2050 {lab=s1m}
N 1020 2030 1060 2030 {lab=s1m}
N 1060 2030 1060 2630 {lab=s1m}
N 1060 2630 1020 2630 {lab=s1m}
N 1020 2400 1020 2860 {lab=s1m}
N 980 2430 980 2550 {lab=xs1mf_pm}
N 980 2610 980 2650 {lab=s1mb}
N 980 2710 980 2830 {lab=xs1mf_nm}
N 940 2580 940 2330 {lab=ckab}
N 940 2680 940 2930 {lab=cka}
N 980 2630 900 2630 {lab=s1mb}
N 900 2630 900 2030 {lab=s1mb}
N 1520 1800 1520 2260 {lab=q1}
N 1480 1830 1480 1950 {lab=xs1sf_pm}
N 1480 2010 1480 2050 {lab=s1sb}
N 1480 2110 1480 2230 {lab=xs1sf_nm}
N 1440 1980 1440 1730 {lab=cka}
N 1440 2080 1440 2330 {lab=ckab}
N 1280 2400 1280 2860 {lab=s1m}
N 1320 2430 1320 2550 {lab=xs1si_pm}
N 1320 2610 1320 2650 {lab=s1sb}
N 1320 2710 1320 2830 {lab=xs1si_nm}
N 1360 2580 1360 2330 {lab=ckab}
N 1360 2680 1360 2930 {lab=cka}
N 1480 2580 1480 2680 {lab=s1sb}
N 1520 2610 1520 2650 {lab=q1}
N 1320 2630 1480 2630 {lab=s1sb}
N 1520 2630 1560 2630 {lab=q1}
N 1560 2630 1560 2030 {lab=q1}
N 1560 2030 1520 2030 {lab=q1}
N 1480 2030 1400 2030 {lab=s1sb}
N 1400 2030 1400 2630 {lab=s1sb}
N 1780 1800 1780 2260 {lab=q1}
N 1820 1830 1820 1950 {lab=xs2mi_pm}
N 1820 2010 1820 2050 {lab=s2mb}
N 1820 2110 1820 2230 {lab=xs2mi_nm}
N 1860 1980 1860 1730 {lab=cka}
N 1860 2080 1860 2330 {lab=ckab}
N 1820 2030 1980 2030 {lab=s2mb}
N 1980 1980 1980 2080 {lab=s2mb}
N 2020 2010 2020 2050 {lab=s2m}
N 2020 2030 2060 2030 {lab=s2m}
N 2060 2030 2060 2630 {lab=s2m}
N 2060 2630 2020 2630 {lab=s2m}
N 2020 2400 2020 2860 {lab=s2m}
N 1980 2430 1980 2550 {lab=xs2mf_pm}
N 1980 2610 1980 2650 {lab=s2mb}
N 1980 2710 1980 2830 {lab=xs2mf_nm}
N 1940 2580 1940 2330 {lab=ckab}
N 1940 2680 1940 2930 {lab=cka}
N 1980 2630 1900 2630 {lab=s2mb}
N 1900 2630 1900 2030 {lab=s2mb}
N 2520 1800 2520 2260 {lab=q2}
N 2480 1830 2480 1950 {lab=xs2sf_pm}
N 2480 2010 2480 2050 {lab=s2sb}
N 2480 2110 2480 2230 {lab=xs2sf_nm}
N 2440 1980 2440 1730 {lab=cka}
N 2440 2080 2440 2330 {lab=ckab}
N 2280 2400 2280 2860 {lab=s2m}
N 2320 2430 2320 2550 {lab=xs2si_pm}
N 2320 2610 2320 2650 {lab=s2sb}
N 2320 2710 2320 2830 {lab=xs2si_nm}
N 2360 2580 2360 2330 {lab=ckab}
N 2360 2680 2360 2930 {lab=cka}
N 2480 2580 2480 2680 {lab=s2sb}
N 2520 2610 2520 2650 {lab=q2}
N 2320 2630 2480 2630 {lab=s2sb}
N 2520 2630 2560 2630 {lab=q2}
N 2560 2630 2560 2030 {lab=q2}
N 2560 2030 2520 2030 {lab=q2}
N 2480 2030 2400 2030 {lab=s2sb}
N 2400 2030 2400 2630 {lab=s2sb}
N 2780 1800 2780 2260 {lab=q2}
N 2820 1830 2820 1950 {lab=xgli_pm}
N 2820 2010 2820 2050 {lab=en_gb}
N 2820 2110 2820 2230 {lab=xgli_nm}
N 2860 1980 2860 1730 {lab=cka}
N 2860 2080 2860 2330 {lab=ckab}
N 2820 2030 2980 2030 {lab=en_gb}
N 2980 1980 2980 2080 {lab=en_gb}
N 3020 2010 3020 2050 {lab=en_g}
N 3020 2030 3060 2030 {lab=en_g}
N 3060 2030 3060 2630 {lab=en_g}
N 3060 2630 3020 2630 {lab=en_g}
N 3020 2400 3020 2860 {lab=en_g}
N 2980 2430 2980 2550 {lab=xglf_pm}
N 2980 2610 2980 2650 {lab=en_gb}
N 2980 2710 2980 2830 {lab=xglf_nm}
N 2940 2580 2940 2330 {lab=ckab}
N 2940 2680 2940 2930 {lab=cka}
N 2980 2630 2900 2630 {lab=en_gb}
N 2900 2630 2900 2030 {lab=en_gb}
N 140 430 180 430 {lab=vco_out}
N 180 280 180 480 {lab=vco_out}
N 220 310 220 450 {lab=ckx}
N 220 430 300 430 {lab=ckx}
N 300 30 300 680 {lab=ckx}
N 300 30 380 30 {lab=ckx}
N 300 680 500 680 {lab=ckx}
N 380 -20 380 180 {lab=ckx}
N 420 10 420 150 {lab=ck}
N 420 30 700 30 {lab=ck}
N 500 590 500 530 {lab=ckb}
N 620 590 620 530 {lab=ckb}
N 500 650 500 680 {lab=ckx}
N 500 680 620 680 {lab=ckx}
N 620 650 620 680 {lab=ckx}
N 500 530 1440 530 {lab=ckb}
N 700 -70 700 1030 {lab=ck}
N 700 -70 1440 -70 {lab=ck}
N 700 1030 1360 1030 {lab=ck}
N 1560 230 1560 -130 {lab=s}
N 1560 -130 780 -130 {lab=s}
N 780 -130 780 0 {lab=s}
N 900 230 900 20 {lab=mb}
N 900 20 1240 20 {lab=mb}
N 1240 20 1240 730 {lab=mb}
N 1240 730 1280 730 {lab=mb}
N 1400 730 1400 1180 {lab=sb}
N 1400 1180 1780 1180 {lab=sb}
N 1560 230 1780 230 {lab=s}
N 1780 180 1780 280 {lab=s}
N 1820 210 1820 250 {lab=f1}
N 1820 230 1980 230 {lab=f1}
N 1980 180 1980 280 {lab=f1}
N 2020 210 2020 250 {lab=clk_fb}
N 2020 230 2200 230 {lab=clk_fb}
N 1780 -200 1780 -100 {lab=s}
N 1700 230 1700 -150 {lab=s}
N 1700 -150 1780 -150 {lab=s}
N 1820 -170 1820 -130 {lab=ckab}
N 1820 -150 3200 -150 {lab=ckab}
N 3200 -150 3200 2330 {lab=ckab}
N 860 2330 3200 2330 {lab=ckab}
N 1820 1010 1820 1150 {lab=o1top}
N 1820 1210 1820 1250 {lab=o1}
N 1820 1230 1980 1230 {lab=o1}
N 1980 1230 1980 1250 {lab=o1}
N 1980 1230 2080 1230 {lab=o1}
N 1760 1180 1760 1280 {lab=sb}
N 1760 1280 1780 1280 {lab=sb}
N 1940 1280 1920 1280 {lab=en_gb}
N 1920 1280 1920 1400 {lab=en_gb}
N 1740 1400 2900 1400 {lab=en_gb}
N 1740 1400 1740 980 {lab=en_gb}
N 1740 980 1780 980 {lab=en_gb}
N 2900 1400 2900 2030 {lab=en_gb}
N 1560 1180 1560 1530 {lab=sb}
N 1560 1530 1580 1530 {lab=sb}
N 1580 1480 1580 1580 {lab=sb}
N 1620 1510 1620 1550 {lab=cka}
N 1620 1530 3100 1530 {lab=cka}
N 3100 1530 3100 2930 {lab=cka}
N 860 1730 3100 1730 {lab=cka}
N 940 2930 3100 2930 {lab=cka}
N 2080 1180 2080 1280 {lab=o1}
N 2120 1210 2120 1250 {lab=o2}
N 2120 1230 2280 1230 {lab=o2}
N 2280 1180 2280 1280 {lab=o2}
N 2320 1210 2320 1250 {lab=clk_out}
N 2320 1230 2500 1230 {lab=clk_out}
N 700 2030 780 2030 {lab=clk_en}
N 1060 2630 1280 2630 {lab=s1m}
N 1560 2030 1780 2030 {lab=q1}
N 2060 2630 2280 2630 {lab=s2m}
N 2560 2030 2780 2030 {lab=q2}
N 1440 510 1460 510 {lab=ckb}
N 150 430 150 450 {lab=vco_out}
N 480 30 480 50 {lab=ck}
N 820 110 680 110 {lab=xmi_pm}
N 1640 230 1640 250 {lab=s}
N 960 20 960 40 {lab=mb}
N 820 390 960 390 {lab=xmi_nm}
N 1020 920 1040 920 {lab=m}
N 1040 920 1040 950 {lab=m}
N 980 635 860 635 {lab=xmf_pm}
N 980 890 900 890 {lab=xmf_nm}
N 1320 635 1200 635 {lab=xsi_pm}
N 1410 1180 1410 1200 {lab=sb}
N 1320 880 1250 880 {lab=xsi_nm}
N 1480 100 1410 100 {lab=xsf_pm}
N 1480 380 1380 380 {lab=xsf_nm}
N 2080 1280 2080 1320 {lab=o1}
N 2280 1280 2280 1300 {lab=o2}
N 2450 1230 2450 1250 {lab=clk_out}
N 1950 230 1950 300 {lab=f1}
N 2150 230 2150 250 {lab=clk_fb}
N 1780 1530 1780 1550 {lab=cka}
N 1980 -150 1980 -130 {lab=ckab}
N 820 1930 710 1930 {lab=xs1mi_pm}
N 820 2210 730 2210 {lab=xs1mi_nm}
N 980 2530 880 2530 {lab=xs1mf_pm}
N 980 2820 1070 2820 {lab=xs1mf_nm}
N 900 2340 880 2340 {lab=s1mb}
N 1060 2130 1040 2130 {lab=s1m}
N 1320 2520 1220 2520 {lab=xs1si_pm}
N 1320 2800 1480 2800 {lab=xs1si_nm}
N 1480 1920 1400 1920 {lab=xs1sf_pm}
N 1480 2200 1380 2200 {lab=xs1sf_nm}
N 1400 2040 1380 2040 {lab=s1sb}
N 1640 2030 1640 2050 {lab=q1}
N 1820 1930 1710 1930 {lab=xs2mi_pm}
N 1820 2210 1730 2210 {lab=xs2mi_nm}
N 1980 2530 1880 2530 {lab=xs2mf_pm}
N 1980 2820 2070 2820 {lab=xs2mf_nm}
N 1900 2340 1880 2340 {lab=s2mb}
N 2060 2130 2040 2130 {lab=s2m}
N 2320 2520 2220 2520 {lab=xs2si_pm}
N 2320 2800 2480 2800 {lab=xs2si_nm}
N 2480 1920 2400 1920 {lab=xs2sf_pm}
N 2480 2200 2380 2200 {lab=xs2sf_nm}
N 2400 2040 2380 2040 {lab=s2sb}
N 2640 2030 2640 2050 {lab=q2}
N 2820 1910 2740 1910 {lab=xgli_pm}
N 2820 2190 2740 2190 {lab=xgli_nm}
N 2980 2510 2880 2510 {lab=xglf_pm}
N 2980 2790 2900 2790 {lab=xglf_nm}
N 1780 1400 1780 1420 {lab=en_gb}
N 3060 2130 3040 2130 {lab=en_g}
N 780 1810 760 1810 {lab=clk_en}
N 1820 1040 1880 1040 {lab=o1top}
N 310 680 310 700 {lab=ckx}
