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
drives ck and ckb} 60 340 0 0 0.2 0.2 {}
T {ck, one stage after ckx like ckb} 400 -110 0 0 0.2 0.2 {}
T {ckb through a pass gate from ckx,
so ck and ckb switch together} 420 520 0 0 0.2 0.2 {}
T {sized for equal ck and ckb delay} 420 570 0 0 0.2 0.2 {}
T {master input, 1.5 GHz margin} 720 -200 0 0 0.2 0.2 {}
T {keeper only} 1000 -45 0 0 0.2 0.2 {}
T {weak hold} 1070 640 0 0 0.2 0.2 {}
T {slave input, sets output edge} 1100 760 0 0 0.2 0.2 {}
T {drives master and buffers} 1580 470 0 0 0.2 0.2 {}
T {weak hold} 1580 -40 0 0 0.2 0.2 {}
T {Output-domain clocks, one inverter on each slave output, cka follows s} 1700 -290 0 0 0.2 0.2 {}
T {clk_fb from s, never gated} 1760 230 0 0 0.2 0.2 {}
T {mmd clock, about 15 fF} 1980 260 0 0 0.2 0.2 {}
T {static gate input away from o1} 1840 600 0 0 0.2 0.2 {}
T {gate NOR, sb input next to o1} 1870 755 0 0 0.2 0.2 {}
T {fanout 3} 2130 720 0 0 0.2 0.2 {}
T {200 fF tile load, 70 ps edge} 2330 700 0 0 0.2 0.2 {}
T {clk_en synchroniser, two flops on the rising edge of cka} 760 1250 0 0 0.2 0.2 {}
T {Gate latch, open while clk_out is low} 2760 2180 0 0 0.2 0.2 {}
T {estimated wire loads} 3600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=xckb_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=xckb_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -20 0 0 {name=xck_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=xck_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xmi_pa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 80 0 1 {name=xmi_pc L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 180 0 1 {name=xmi_nc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=xmi_na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 80 0 0 {name=xmv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=xmv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 1 {name=xmf_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=xmf_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 580 0 0 {name=xmf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 1 {name=xmf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=xsi_pa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 480 0 1 {name=xsi_pc L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 580 0 1 {name=xsi_nc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=xsi_na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=xsv_p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 580 0 0 {name=xsv_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 1 {name=xsf_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 80 0 0 {name=xsf_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 180 0 0 {name=xsf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 1 {name=xsf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=xo1_p L=0.15 W=2.8 nf=1 mult=1 ad=0.812 pd=6.18 as=0.812 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=xo1_n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=xo2_p L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=xo2_n L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 780 0 0 {name=xo3_p L=0.15 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 880 0 0 {name=xo3_n L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 80 0 0 {name=xf1_p L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 0 {name=xf1_n L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 80 0 0 {name=xf2_p L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 180 0 0 {name=xf2_n L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1080 0 0 {name=xca_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1180 0 0 {name=xca_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=xcab_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=xcab_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=xs1mi_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 1480 0 1 {name=xs1mi_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1580 0 1 {name=xs1mi_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1660 0 0 {name=xs1mi_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1480 0 0 {name=xs1mv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1580 0 0 {name=xs1mv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 1 {name=xs1mf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 1880 0 0 {name=xs1mf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 1980 0 0 {name=xs1mf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2060 0 1 {name=xs1mf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1800 0 0 {name=xs1si_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1880 0 1 {name=xs1si_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1980 0 1 {name=xs1si_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2060 0 0 {name=xs1si_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1880 0 0 {name=xs1sv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1980 0 0 {name=xs1sv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 1 {name=xs1sf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1480 0 0 {name=xs1sf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1580 0 0 {name=xs1sf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1660 0 1 {name=xs1sf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=xs2mi_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1480 0 1 {name=xs2mi_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1580 0 1 {name=xs2mi_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1660 0 0 {name=xs2mi_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1480 0 0 {name=xs2mv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1580 0 0 {name=xs2mv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 1 {name=xs2mf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1880 0 0 {name=xs2mf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1980 0 0 {name=xs2mf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2060 0 1 {name=xs2mf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1800 0 0 {name=xs2si_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1880 0 1 {name=xs2si_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1980 0 1 {name=xs2si_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2060 0 0 {name=xs2si_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1880 0 0 {name=xs2sv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1980 0 0 {name=xs2sv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1400 0 1 {name=xs2sf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1480 0 0 {name=xs2sf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1580 0 0 {name=xs2sf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1660 0 1 {name=xs2sf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1400 0 0 {name=xgli_pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1480 0 1 {name=xgli_pc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1580 0 1 {name=xgli_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1660 0 0 {name=xgli_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1480 0 0 {name=xglv_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1580 0 0 {name=xglv_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1800 0 1 {name=xglf_pa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1880 0 0 {name=xglf_pc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 1980 0 0 {name=xglf_nc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2060 0 1 {name=xglf_na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 680 0 0 {name=xo1_pe L=0.15 W=2.8 nf=1 mult=1 ad=0.812 pd=6.18 as=0.812 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 880 0 0 {name=xo1_ne L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 420 0 0 {name=xckb_tn L=0.15 W=1.1 nf=1 mult=1 ad=0.319 pd=2.78 as=0.319 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 2 1 {name=xckb_tp L=0.15 W=1.1 nf=1 mult=1 ad=0.319 pd=2.78 as=0.319 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 820 80 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 820 180 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 820 290 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1020 50 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1020 80 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1020 210 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1020 180 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 980 370 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 980 480 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 980 580 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 980 690 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 660 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1480 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1480 80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1480 180 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1480 290 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1480 260 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 370 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1320 480 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1320 580 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1320 690 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1520 450 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1520 480 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1520 610 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 580 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 820 1370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 1400 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 1480 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 1580 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 820 1690 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 820 1660 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1020 1450 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 1480 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1020 1610 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1020 1580 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 980 1770 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 980 1800 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 980 1880 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 980 1980 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 980 2090 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 2060 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1480 1370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1480 1480 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1480 1580 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1480 1690 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1480 1660 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1320 1770 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1320 1800 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1320 1880 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1320 1980 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1320 2090 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 2060 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1520 1850 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1520 1880 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1520 2010 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 1980 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1820 1370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1820 1400 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1820 1480 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 1580 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1820 1690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1820 1660 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2020 1450 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 1480 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2020 1610 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2020 1580 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1980 1770 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1980 1880 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1980 1980 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1980 2090 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1980 2060 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 2480 1370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2480 1400 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2480 1480 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2480 1580 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2480 1690 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2480 1660 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2320 1770 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2320 1800 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2320 1880 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2320 1980 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2320 2090 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2320 2060 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2520 1850 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2520 1880 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2520 2010 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2520 1980 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2820 1370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2820 1400 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2820 1480 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2820 1580 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 2820 1690 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2820 1660 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3020 1450 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3020 1480 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 3020 1610 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 3020 1580 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2980 1770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2980 1800 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 2980 1880 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2980 1980 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2980 2090 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2980 2060 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 220 180 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 220 310 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 220 280 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 420 -20 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 420 110 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 420 80 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 460 420 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 500 420 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 580 420 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1820 50 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 80 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1820 210 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1820 180 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 2020 50 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2020 80 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2020 210 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2020 180 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1620 1050 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1620 1080 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1620 1210 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1620 1180 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1820 -230 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1820 -70 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1820 650 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1820 680 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1820 780 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1820 910 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1820 880 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1980 910 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1980 880 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2120 750 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 2120 780 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2120 910 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2120 880 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2320 750 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 2320 780 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2320 910 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2320 880 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 140 230 0 0 {name=l156 lab=vco_out}
C {lab_pin.sym} 2100 130 0 1 {name=l157 lab=clk_fb}
C {lab_pin.sym} 2400 830 0 1 {name=l158 lab=clk_out}
C {lab_pin.sym} 700 1530 0 0 {name=l159 lab=clk_en}
C {lab_wire.sym} 820 40 3 0 {name=l160 lab=xmi_pm}
C {lab_wire.sym} 820 220 3 0 {name=l161 lab=xmi_nm}
C {lab_wire.sym} 980 440 3 0 {name=l162 lab=xmf_pm}
C {lab_wire.sym} 980 620 3 0 {name=l163 lab=xmf_nm}
C {lab_wire.sym} 940 130 0 0 {name=l164 lab=mb}
C {lab_wire.sym} 1060 230 3 0 {name=l165 lab=m}
C {lab_wire.sym} 1480 40 3 0 {name=l166 lab=xsf_pm}
C {lab_wire.sym} 1480 220 3 0 {name=l167 lab=xsf_nm}
C {lab_wire.sym} 1320 440 3 0 {name=l168 lab=xsi_pm}
C {lab_wire.sym} 1320 620 3 0 {name=l169 lab=xsi_nm}
C {lab_wire.sym} 1440 530 0 0 {name=l170 lab=sb}
C {lab_wire.sym} 1560 230 3 0 {name=l171 lab=s}
C {lab_wire.sym} 820 1440 3 0 {name=l172 lab=xs1mi_pm}
C {lab_wire.sym} 820 1620 3 0 {name=l173 lab=xs1mi_nm}
C {lab_wire.sym} 980 1840 3 0 {name=l174 lab=xs1mf_pm}
C {lab_wire.sym} 980 2020 3 0 {name=l175 lab=xs1mf_nm}
C {lab_wire.sym} 940 1530 0 0 {name=l176 lab=s1mb}
C {lab_wire.sym} 1060 1630 3 0 {name=l177 lab=s1m}
C {lab_wire.sym} 1480 1440 3 0 {name=l178 lab=xs1sf_pm}
C {lab_wire.sym} 1480 1620 3 0 {name=l179 lab=xs1sf_nm}
C {lab_wire.sym} 1320 1840 3 0 {name=l180 lab=xs1si_pm}
C {lab_wire.sym} 1320 2020 3 0 {name=l181 lab=xs1si_nm}
C {lab_wire.sym} 1440 1930 0 0 {name=l182 lab=s1sb}
C {lab_wire.sym} 1560 1630 3 0 {name=l183 lab=q1}
C {lab_wire.sym} 1820 1440 3 0 {name=l184 lab=xs2mi_pm}
C {lab_wire.sym} 1820 1620 3 0 {name=l185 lab=xs2mi_nm}
C {lab_wire.sym} 1980 1840 3 0 {name=l186 lab=xs2mf_pm}
C {lab_wire.sym} 1980 2020 3 0 {name=l187 lab=xs2mf_nm}
C {lab_wire.sym} 1940 1530 0 0 {name=l188 lab=s2mb}
C {lab_wire.sym} 2060 1630 3 0 {name=l189 lab=s2m}
C {lab_wire.sym} 2480 1440 3 0 {name=l190 lab=xs2sf_pm}
C {lab_wire.sym} 2480 1620 3 0 {name=l191 lab=xs2sf_nm}
C {lab_wire.sym} 2320 1840 3 0 {name=l192 lab=xs2si_pm}
C {lab_wire.sym} 2320 2020 3 0 {name=l193 lab=xs2si_nm}
C {lab_wire.sym} 2440 1930 0 0 {name=l194 lab=s2sb}
C {lab_wire.sym} 2560 1630 3 0 {name=l195 lab=q2}
C {lab_wire.sym} 2820 1440 3 0 {name=l196 lab=xgli_pm}
C {lab_wire.sym} 2820 1620 3 0 {name=l197 lab=xgli_nm}
C {lab_wire.sym} 2980 1840 3 0 {name=l198 lab=xglf_pm}
C {lab_wire.sym} 2980 2020 3 0 {name=l199 lab=xglf_nm}
C {lab_wire.sym} 2940 1530 0 0 {name=l200 lab=en_gb}
C {lab_wire.sym} 3060 1630 3 0 {name=l201 lab=en_g}
C {lab_wire.sym} 560 30 0 0 {name=l202 lab=ck}
C {lab_wire.sym} 560 330 0 0 {name=l203 lab=ckb}
C {lab_wire.sym} 300 130 3 0 {name=l204 lab=ckx}
C {lab_wire.sym} 2400 1130 0 0 {name=l205 lab=cka}
C {lab_wire.sym} 2400 -150 0 0 {name=l206 lab=ckab}
C {lab_wire.sym} 1100 20 0 0 {name=l207 lab=mb}
C {lab_wire.sym} 1100 -130 0 0 {name=l208 lab=s}
C {lab_wire.sym} 1640 780 0 0 {name=l209 lab=sb}
C {lab_wire.sym} 1900 130 0 0 {name=l210 lab=f1}
C {lab_wire.sym} 1820 730 3 0 {name=l211 lab=o1top}
C {lab_wire.sym} 2040 830 0 0 {name=l212 lab=o1}
C {lab_wire.sym} 2200 830 0 0 {name=l213 lab=o2}
C {lab_wire.sym} 2300 1000 0 0 {name=l214 lab=en_gb}
C {lab_wire.sym} 1670 1530 0 0 {name=l215 lab=q1}
C {lab_wire.sym} 2670 1530 0 0 {name=l216 lab=q2}
C {lab_wire.sym} 1170 1930 0 0 {name=l217 lab=s1m}
C {lab_wire.sym} 2170 1930 0 0 {name=l218 lab=s2m}
C {capa.sym} 3600 -400 0 0 {name=cw_ckb m=1 value=6f}
C {lab_pin.sym} 3600 -430 0 0 {name=l219 lab=ckb}
C {lab_pin.sym} 3600 -370 0 0 {name=l220 lab=vss}
C {capa.sym} 3700 -400 0 0 {name=cw_vco_out m=1 value=5f}
C {lab_pin.sym} 3700 -430 0 0 {name=l221 lab=vco_out}
C {lab_pin.sym} 3700 -370 0 0 {name=l222 lab=vss}
C {capa.sym} 3800 -400 0 0 {name=cw_ck m=1 value=6f}
C {lab_pin.sym} 3800 -430 0 0 {name=l223 lab=ck}
C {lab_pin.sym} 3800 -370 0 0 {name=l224 lab=vss}
C {capa.sym} 3900 -400 0 0 {name=cw_xmi_pm m=1 value=1f}
C {lab_pin.sym} 3900 -430 0 0 {name=l225 lab=xmi_pm}
C {lab_pin.sym} 3900 -370 0 0 {name=l226 lab=vss}
C {capa.sym} 4000 -400 0 0 {name=cw_s m=1 value=4f}
C {lab_pin.sym} 4000 -430 0 0 {name=l227 lab=s}
C {lab_pin.sym} 4000 -370 0 0 {name=l228 lab=vss}
C {capa.sym} 4100 -400 0 0 {name=cw_mb m=1 value=1f}
C {lab_pin.sym} 4100 -430 0 0 {name=l229 lab=mb}
C {lab_pin.sym} 4100 -370 0 0 {name=l230 lab=vss}
C {capa.sym} 4200 -400 0 0 {name=cw_xmi_nm m=1 value=1f}
C {lab_pin.sym} 4200 -430 0 0 {name=l231 lab=xmi_nm}
C {lab_pin.sym} 4200 -370 0 0 {name=l232 lab=vss}
C {capa.sym} 4300 -400 0 0 {name=cw_m m=1 value=1f}
C {lab_pin.sym} 4300 -430 0 0 {name=l233 lab=m}
C {lab_pin.sym} 4300 -370 0 0 {name=l234 lab=vss}
C {capa.sym} 4400 -400 0 0 {name=cw_xmf_pm m=1 value=1f}
C {lab_pin.sym} 4400 -430 0 0 {name=l235 lab=xmf_pm}
C {lab_pin.sym} 4400 -370 0 0 {name=l236 lab=vss}
C {capa.sym} 4500 -400 0 0 {name=cw_xmf_nm m=1 value=1f}
C {lab_pin.sym} 4500 -430 0 0 {name=l237 lab=xmf_nm}
C {lab_pin.sym} 4500 -370 0 0 {name=l238 lab=vss}
C {capa.sym} 4600 -400 0 0 {name=cw_xsi_pm m=1 value=1f}
C {lab_pin.sym} 4600 -430 0 0 {name=l239 lab=xsi_pm}
C {lab_pin.sym} 4600 -370 0 0 {name=l240 lab=vss}
C {capa.sym} 3600 -250 0 0 {name=cw_sb m=1 value=3f}
C {lab_pin.sym} 3600 -280 0 0 {name=l241 lab=sb}
C {lab_pin.sym} 3600 -220 0 0 {name=l242 lab=vss}
C {capa.sym} 3700 -250 0 0 {name=cw_xsi_nm m=1 value=1f}
C {lab_pin.sym} 3700 -280 0 0 {name=l243 lab=xsi_nm}
C {lab_pin.sym} 3700 -220 0 0 {name=l244 lab=vss}
C {capa.sym} 3800 -250 0 0 {name=cw_xsf_pm m=1 value=1f}
C {lab_pin.sym} 3800 -280 0 0 {name=l245 lab=xsf_pm}
C {lab_pin.sym} 3800 -220 0 0 {name=l246 lab=vss}
C {capa.sym} 3900 -250 0 0 {name=cw_xsf_nm m=1 value=1f}
C {lab_pin.sym} 3900 -280 0 0 {name=l247 lab=xsf_nm}
C {lab_pin.sym} 3900 -220 0 0 {name=l248 lab=vss}
C {capa.sym} 4000 -250 0 0 {name=cw_o1 m=1 value=1f}
C {lab_pin.sym} 4000 -280 0 0 {name=l249 lab=o1}
C {lab_pin.sym} 4000 -220 0 0 {name=l250 lab=vss}
C {capa.sym} 4100 -250 0 0 {name=cw_o2 m=1 value=3f}
C {lab_pin.sym} 4100 -280 0 0 {name=l251 lab=o2}
C {lab_pin.sym} 4100 -220 0 0 {name=l252 lab=vss}
C {capa.sym} 4200 -250 0 0 {name=cw_clk_out m=1 value=20f}
C {lab_pin.sym} 4200 -280 0 0 {name=l253 lab=clk_out}
C {lab_pin.sym} 4200 -220 0 0 {name=l254 lab=vss}
C {capa.sym} 4300 -250 0 0 {name=cw_f1 m=1 value=1f}
C {lab_pin.sym} 4300 -280 0 0 {name=l255 lab=f1}
C {lab_pin.sym} 4300 -220 0 0 {name=l256 lab=vss}
C {capa.sym} 4400 -250 0 0 {name=cw_clk_fb m=1 value=10f}
C {lab_pin.sym} 4400 -280 0 0 {name=l257 lab=clk_fb}
C {lab_pin.sym} 4400 -220 0 0 {name=l258 lab=vss}
C {capa.sym} 4500 -250 0 0 {name=cw_cka m=1 value=3f}
C {lab_pin.sym} 4500 -280 0 0 {name=l259 lab=cka}
C {lab_pin.sym} 4500 -220 0 0 {name=l260 lab=vss}
C {capa.sym} 4600 -250 0 0 {name=cw_ckab m=1 value=3f}
C {lab_pin.sym} 4600 -280 0 0 {name=l261 lab=ckab}
C {lab_pin.sym} 4600 -220 0 0 {name=l262 lab=vss}
C {capa.sym} 3600 -100 0 0 {name=cw_xs1mi_pm m=1 value=1f}
C {lab_pin.sym} 3600 -130 0 0 {name=l263 lab=xs1mi_pm}
C {lab_pin.sym} 3600 -70 0 0 {name=l264 lab=vss}
C {capa.sym} 3700 -100 0 0 {name=cw_xs1mi_nm m=1 value=1f}
C {lab_pin.sym} 3700 -130 0 0 {name=l265 lab=xs1mi_nm}
C {lab_pin.sym} 3700 -70 0 0 {name=l266 lab=vss}
C {capa.sym} 3800 -100 0 0 {name=cw_xs1mf_pm m=1 value=1f}
C {lab_pin.sym} 3800 -130 0 0 {name=l267 lab=xs1mf_pm}
C {lab_pin.sym} 3800 -70 0 0 {name=l268 lab=vss}
C {capa.sym} 3900 -100 0 0 {name=cw_xs1mf_nm m=1 value=1f}
C {lab_pin.sym} 3900 -130 0 0 {name=l269 lab=xs1mf_nm}
C {lab_pin.sym} 3900 -70 0 0 {name=l270 lab=vss}
C {capa.sym} 4000 -100 0 0 {name=cw_xs1mb m=1 value=1f}
C {lab_pin.sym} 4000 -130 0 0 {name=l271 lab=s1mb}
C {lab_pin.sym} 4000 -70 0 0 {name=l272 lab=vss}
C {capa.sym} 4100 -100 0 0 {name=cw_xs1mq m=1 value=1f}
C {lab_pin.sym} 4100 -130 0 0 {name=l273 lab=s1m}
C {lab_pin.sym} 4100 -70 0 0 {name=l274 lab=vss}
C {capa.sym} 4200 -100 0 0 {name=cw_xs1si_pm m=1 value=1f}
C {lab_pin.sym} 4200 -130 0 0 {name=l275 lab=xs1si_pm}
C {lab_pin.sym} 4200 -70 0 0 {name=l276 lab=vss}
C {capa.sym} 4300 -100 0 0 {name=cw_xs1si_nm m=1 value=1f}
C {lab_pin.sym} 4300 -130 0 0 {name=l277 lab=xs1si_nm}
C {lab_pin.sym} 4300 -70 0 0 {name=l278 lab=vss}
C {capa.sym} 4400 -100 0 0 {name=cw_xs1sf_pm m=1 value=1f}
C {lab_pin.sym} 4400 -130 0 0 {name=l279 lab=xs1sf_pm}
C {lab_pin.sym} 4400 -70 0 0 {name=l280 lab=vss}
C {capa.sym} 4500 -100 0 0 {name=cw_xs1sf_nm m=1 value=1f}
C {lab_pin.sym} 4500 -130 0 0 {name=l281 lab=xs1sf_nm}
C {lab_pin.sym} 4500 -70 0 0 {name=l282 lab=vss}
C {capa.sym} 4600 -100 0 0 {name=cw_xs1sb m=1 value=1f}
C {lab_pin.sym} 4600 -130 0 0 {name=l283 lab=s1sb}
C {lab_pin.sym} 4600 -70 0 0 {name=l284 lab=vss}
C {capa.sym} 3600 50 0 0 {name=cw_xs1sq m=1 value=1f}
C {lab_pin.sym} 3600 20 0 0 {name=l285 lab=q1}
C {lab_pin.sym} 3600 80 0 0 {name=l286 lab=vss}
C {capa.sym} 3700 50 0 0 {name=cw_xs2mi_pm m=1 value=1f}
C {lab_pin.sym} 3700 20 0 0 {name=l287 lab=xs2mi_pm}
C {lab_pin.sym} 3700 80 0 0 {name=l288 lab=vss}
C {capa.sym} 3800 50 0 0 {name=cw_xs2mi_nm m=1 value=1f}
C {lab_pin.sym} 3800 20 0 0 {name=l289 lab=xs2mi_nm}
C {lab_pin.sym} 3800 80 0 0 {name=l290 lab=vss}
C {capa.sym} 3900 50 0 0 {name=cw_xs2mf_pm m=1 value=1f}
C {lab_pin.sym} 3900 20 0 0 {name=l291 lab=xs2mf_pm}
C {lab_pin.sym} 3900 80 0 0 {name=l292 lab=vss}
C {capa.sym} 4000 50 0 0 {name=cw_xs2mf_nm m=1 value=1f}
C {lab_pin.sym} 4000 20 0 0 {name=l293 lab=xs2mf_nm}
C {lab_pin.sym} 4000 80 0 0 {name=l294 lab=vss}
C {capa.sym} 4100 50 0 0 {name=cw_xs2mb m=1 value=1f}
C {lab_pin.sym} 4100 20 0 0 {name=l295 lab=s2mb}
C {lab_pin.sym} 4100 80 0 0 {name=l296 lab=vss}
C {capa.sym} 4200 50 0 0 {name=cw_xs2mq m=1 value=1f}
C {lab_pin.sym} 4200 20 0 0 {name=l297 lab=s2m}
C {lab_pin.sym} 4200 80 0 0 {name=l298 lab=vss}
C {capa.sym} 4300 50 0 0 {name=cw_xs2si_pm m=1 value=1f}
C {lab_pin.sym} 4300 20 0 0 {name=l299 lab=xs2si_pm}
C {lab_pin.sym} 4300 80 0 0 {name=l300 lab=vss}
C {capa.sym} 4400 50 0 0 {name=cw_xs2si_nm m=1 value=1f}
C {lab_pin.sym} 4400 20 0 0 {name=l301 lab=xs2si_nm}
C {lab_pin.sym} 4400 80 0 0 {name=l302 lab=vss}
C {capa.sym} 4500 50 0 0 {name=cw_xs2sf_pm m=1 value=1f}
C {lab_pin.sym} 4500 20 0 0 {name=l303 lab=xs2sf_pm}
C {lab_pin.sym} 4500 80 0 0 {name=l304 lab=vss}
C {capa.sym} 4600 50 0 0 {name=cw_xs2sf_nm m=1 value=1f}
C {lab_pin.sym} 4600 20 0 0 {name=l305 lab=xs2sf_nm}
C {lab_pin.sym} 4600 80 0 0 {name=l306 lab=vss}
C {capa.sym} 3600 200 0 0 {name=cw_xs2sb m=1 value=1f}
C {lab_pin.sym} 3600 170 0 0 {name=l307 lab=s2sb}
C {lab_pin.sym} 3600 230 0 0 {name=l308 lab=vss}
C {capa.sym} 3700 200 0 0 {name=cw_xs2sq m=1 value=1f}
C {lab_pin.sym} 3700 170 0 0 {name=l309 lab=q2}
C {lab_pin.sym} 3700 230 0 0 {name=l310 lab=vss}
C {capa.sym} 3800 200 0 0 {name=cw_xgli_pm m=1 value=1f}
C {lab_pin.sym} 3800 170 0 0 {name=l311 lab=xgli_pm}
C {lab_pin.sym} 3800 230 0 0 {name=l312 lab=vss}
C {capa.sym} 3900 200 0 0 {name=cw_xgli_nm m=1 value=1f}
C {lab_pin.sym} 3900 170 0 0 {name=l313 lab=xgli_nm}
C {lab_pin.sym} 3900 230 0 0 {name=l314 lab=vss}
C {capa.sym} 4000 200 0 0 {name=cw_xglf_pm m=1 value=1f}
C {lab_pin.sym} 4000 170 0 0 {name=l315 lab=xglf_pm}
C {lab_pin.sym} 4000 230 0 0 {name=l316 lab=vss}
C {capa.sym} 4100 200 0 0 {name=cw_xglf_nm m=1 value=1f}
C {lab_pin.sym} 4100 170 0 0 {name=l317 lab=xglf_nm}
C {lab_pin.sym} 4100 230 0 0 {name=l318 lab=vss}
C {capa.sym} 4200 200 0 0 {name=cw_xglb m=1 value=1f}
C {lab_pin.sym} 4200 170 0 0 {name=l319 lab=en_gb}
C {lab_pin.sym} 4200 230 0 0 {name=l320 lab=vss}
C {capa.sym} 4300 200 0 0 {name=cw_xglq m=1 value=1f}
C {lab_pin.sym} 4300 170 0 0 {name=l321 lab=en_g}
C {lab_pin.sym} 4300 230 0 0 {name=l322 lab=vss}
C {capa.sym} 4400 200 0 0 {name=cw_clk_en m=1 value=2f}
C {lab_pin.sym} 4400 170 0 0 {name=l323 lab=clk_en}
C {lab_pin.sym} 4400 230 0 0 {name=l324 lab=vss}
C {capa.sym} 4500 200 0 0 {name=cw_o1top m=1 value=1f}
C {lab_pin.sym} 4500 170 0 0 {name=l325 lab=o1top}
C {lab_pin.sym} 4500 230 0 0 {name=l326 lab=vss}
C {capa.sym} 4600 200 0 0 {name=cw_ckx m=1 value=3f}
C {lab_pin.sym} 4600 170 0 0 {name=l327 lab=ckx}
C {lab_pin.sym} 4600 230 0 0 {name=l328 lab=vss}
N 780 0 780 260 {lab=s}
N 820 30 820 50 {lab=xmi_pm}
N 820 110 820 150 {lab=mb}
N 820 210 820 230 {lab=xmi_nm}
N 860 80 860 -70 {lab=ck}
N 860 180 860 330 {lab=ckb}
N 820 130 980 130 {lab=mb}
N 980 80 980 180 {lab=mb}
N 1020 110 1020 150 {lab=m}
N 1020 130 1060 130 {lab=m}
N 1060 130 1060 530 {lab=m}
N 1060 530 1020 530 {lab=m}
N 1020 400 1020 660 {lab=m}
N 980 430 980 450 {lab=xmf_pm}
N 980 510 980 550 {lab=mb}
N 980 610 980 630 {lab=xmf_nm}
N 940 480 940 330 {lab=ckb}
N 940 580 940 730 {lab=ck}
N 980 530 900 530 {lab=mb}
N 900 530 900 130 {lab=mb}
N 1520 0 1520 260 {lab=s}
N 1480 30 1480 50 {lab=xsf_pm}
N 1480 110 1480 150 {lab=sb}
N 1480 210 1480 230 {lab=xsf_nm}
N 1440 80 1440 -70 {lab=ck}
N 1440 180 1440 330 {lab=ckb}
N 1280 400 1280 660 {lab=mb}
N 1320 430 1320 450 {lab=xsi_pm}
N 1320 510 1320 550 {lab=sb}
N 1320 610 1320 630 {lab=xsi_nm}
N 1360 480 1360 330 {lab=ckb}
N 1360 580 1360 730 {lab=ck}
N 1480 480 1480 580 {lab=sb}
N 1520 510 1520 550 {lab=s}
N 1320 530 1480 530 {lab=sb}
N 1520 530 1560 530 {lab=s}
N 1560 530 1560 130 {lab=s}
N 1560 130 1520 130 {lab=s}
N 1480 130 1400 130 {lab=sb}
N 1400 130 1400 530 {lab=sb}
N 780 1400 780 1660 {lab=clk_en}
N 820 1430 820 1450 {lab=xs1mi_pm}
N 820 1510 820 1550 {lab=s1mb}
N 820 1610 820 1630 {lab=xs1mi_nm}
N 860 1480 860 1330 {lab=cka}
N 860 1580 860 1730 {lab=ckab}
N 820 1530 980 1530 {lab=s1mb}
N 980 1480 980 1580 {lab=s1mb}
N 1020 1510 1020 1550 {lab=s1m}
N 1020 1530 1060 1530 {lab=s1m}
N 1060 1530 1060 1930 {lab=s1m}
N 1060 1930 1020 1930 {lab=s1m}
N 1020 1800 1020 2060 {lab=s1m}
N 980 1830 980 1850 {lab=xs1mf_pm}
N 980 1910 980 1950 {lab=s1mb}
N 980 2010 980 2030 {lab=xs1mf_nm}
N 940 1880 940 1730 {lab=ckab}
N 940 1980 940 2130 {lab=cka}
N 980 1930 900 1930 {lab=s1mb}
N 900 1930 900 1530 {lab=s1mb}
N 1520 1400 1520 1660 {lab=q1}
N 1480 1430 1480 1450 {lab=xs1sf_pm}
N 1480 1510 1480 1550 {lab=s1sb}
N 1480 1610 1480 1630 {lab=xs1sf_nm}
N 1440 1480 1440 1330 {lab=cka}
N 1440 1580 1440 1730 {lab=ckab}
N 1280 1800 1280 2060 {lab=s1m}
N 1320 1830 1320 1850 {lab=xs1si_pm}
N 1320 1910 1320 1950 {lab=s1sb}
N 1320 2010 1320 2030 {lab=xs1si_nm}
N 1360 1880 1360 1730 {lab=ckab}
N 1360 1980 1360 2130 {lab=cka}
N 1480 1880 1480 1980 {lab=s1sb}
N 1520 1910 1520 1950 {lab=q1}
N 1320 1930 1480 1930 {lab=s1sb}
N 1520 1930 1560 1930 {lab=q1}
N 1560 1930 1560 1530 {lab=q1}
N 1560 1530 1520 1530 {lab=q1}
N 1480 1530 1400 1530 {lab=s1sb}
N 1400 1530 1400 1930 {lab=s1sb}
N 1780 1400 1780 1660 {lab=q1}
N 1820 1430 1820 1450 {lab=xs2mi_pm}
N 1820 1510 1820 1550 {lab=s2mb}
N 1820 1610 1820 1630 {lab=xs2mi_nm}
N 1860 1480 1860 1330 {lab=cka}
N 1860 1580 1860 1730 {lab=ckab}
N 1820 1530 1980 1530 {lab=s2mb}
N 1980 1480 1980 1580 {lab=s2mb}
N 2020 1510 2020 1550 {lab=s2m}
N 2020 1530 2060 1530 {lab=s2m}
N 2060 1530 2060 1930 {lab=s2m}
N 2060 1930 2020 1930 {lab=s2m}
N 2020 1800 2020 2060 {lab=s2m}
N 1980 1830 1980 1850 {lab=xs2mf_pm}
N 1980 1910 1980 1950 {lab=s2mb}
N 1980 2010 1980 2030 {lab=xs2mf_nm}
N 1940 1880 1940 1730 {lab=ckab}
N 1940 1980 1940 2130 {lab=cka}
N 1980 1930 1900 1930 {lab=s2mb}
N 1900 1930 1900 1530 {lab=s2mb}
N 2520 1400 2520 1660 {lab=q2}
N 2480 1430 2480 1450 {lab=xs2sf_pm}
N 2480 1510 2480 1550 {lab=s2sb}
N 2480 1610 2480 1630 {lab=xs2sf_nm}
N 2440 1480 2440 1330 {lab=cka}
N 2440 1580 2440 1730 {lab=ckab}
N 2280 1800 2280 2060 {lab=s2m}
N 2320 1830 2320 1850 {lab=xs2si_pm}
N 2320 1910 2320 1950 {lab=s2sb}
N 2320 2010 2320 2030 {lab=xs2si_nm}
N 2360 1880 2360 1730 {lab=ckab}
N 2360 1980 2360 2130 {lab=cka}
N 2480 1880 2480 1980 {lab=s2sb}
N 2520 1910 2520 1950 {lab=q2}
N 2320 1930 2480 1930 {lab=s2sb}
N 2520 1930 2560 1930 {lab=q2}
N 2560 1930 2560 1530 {lab=q2}
N 2560 1530 2520 1530 {lab=q2}
N 2480 1530 2400 1530 {lab=s2sb}
N 2400 1530 2400 1930 {lab=s2sb}
N 2780 1400 2780 1660 {lab=q2}
N 2820 1430 2820 1450 {lab=xgli_pm}
N 2820 1510 2820 1550 {lab=en_gb}
N 2820 1610 2820 1630 {lab=xgli_nm}
N 2860 1480 2860 1330 {lab=cka}
N 2860 1580 2860 1730 {lab=ckab}
N 2820 1530 2980 1530 {lab=en_gb}
N 2980 1480 2980 1580 {lab=en_gb}
N 3020 1510 3020 1550 {lab=en_g}
N 3020 1530 3060 1530 {lab=en_g}
N 3060 1530 3060 1930 {lab=en_g}
N 3060 1930 3020 1930 {lab=en_g}
N 3020 1800 3020 2060 {lab=en_g}
N 2980 1830 2980 1850 {lab=xglf_pm}
N 2980 1910 2980 1950 {lab=en_gb}
N 2980 2010 2980 2030 {lab=xglf_nm}
N 2940 1880 2940 1730 {lab=ckab}
N 2940 1980 2940 2130 {lab=cka}
N 2980 1930 2900 1930 {lab=en_gb}
N 2900 1930 2900 1530 {lab=en_gb}
N 140 230 180 230 {lab=vco_out}
N 180 180 180 280 {lab=vco_out}
N 220 210 220 250 {lab=ckx}
N 220 230 300 230 {lab=ckx}
N 300 30 300 480 {lab=ckx}
N 300 30 380 30 {lab=ckx}
N 300 480 500 480 {lab=ckx}
N 380 -20 380 80 {lab=ckx}
N 420 10 420 50 {lab=ck}
N 420 30 700 30 {lab=ck}
N 500 390 500 330 {lab=ckb}
N 620 390 620 330 {lab=ckb}
N 500 450 500 480 {lab=ckx}
N 500 480 620 480 {lab=ckx}
N 620 450 620 480 {lab=ckx}
N 500 330 1440 330 {lab=ckb}
N 700 -70 700 730 {lab=ck}
N 700 -70 1440 -70 {lab=ck}
N 700 730 1360 730 {lab=ck}
N 1560 130 1560 -130 {lab=s}
N 1560 -130 780 -130 {lab=s}
N 780 -130 780 0 {lab=s}
N 900 130 900 20 {lab=mb}
N 900 20 1240 20 {lab=mb}
N 1240 20 1240 530 {lab=mb}
N 1240 530 1280 530 {lab=mb}
N 1400 530 1400 780 {lab=sb}
N 1400 780 1780 780 {lab=sb}
N 1560 130 1780 130 {lab=s}
N 1780 80 1780 180 {lab=s}
N 1820 110 1820 150 {lab=f1}
N 1820 130 1980 130 {lab=f1}
N 1980 80 1980 180 {lab=f1}
N 2020 110 2020 150 {lab=clk_fb}
N 2020 130 2100 130 {lab=clk_fb}
N 1780 -200 1780 -100 {lab=s}
N 1700 130 1700 -150 {lab=s}
N 1700 -150 1780 -150 {lab=s}
N 1820 -170 1820 -130 {lab=ckab}
N 1820 -150 3200 -150 {lab=ckab}
N 3200 -150 3200 1730 {lab=ckab}
N 860 1730 3200 1730 {lab=ckab}
N 1820 710 1820 750 {lab=o1top}
N 1820 810 1820 850 {lab=o1}
N 1820 830 1980 830 {lab=o1}
N 1980 830 1980 850 {lab=o1}
N 1980 830 2080 830 {lab=o1}
N 1760 780 1760 880 {lab=sb}
N 1760 880 1780 880 {lab=sb}
N 1940 880 1920 880 {lab=en_gb}
N 1920 880 1920 1000 {lab=en_gb}
N 1740 1000 2900 1000 {lab=en_gb}
N 1740 1000 1740 680 {lab=en_gb}
N 1740 680 1780 680 {lab=en_gb}
N 2900 1000 2900 1530 {lab=en_gb}
N 1560 780 1560 1130 {lab=sb}
N 1560 1130 1580 1130 {lab=sb}
N 1580 1080 1580 1180 {lab=sb}
N 1620 1110 1620 1150 {lab=cka}
N 1620 1130 3100 1130 {lab=cka}
N 3100 1130 3100 2130 {lab=cka}
N 860 1330 3100 1330 {lab=cka}
N 940 2130 3100 2130 {lab=cka}
N 2080 780 2080 880 {lab=o1}
N 2120 810 2120 850 {lab=o2}
N 2120 830 2280 830 {lab=o2}
N 2280 780 2280 880 {lab=o2}
N 2320 810 2320 850 {lab=clk_out}
N 2320 830 2400 830 {lab=clk_out}
N 700 1530 780 1530 {lab=clk_en}
N 1060 1930 1280 1930 {lab=s1m}
N 1560 1530 1780 1530 {lab=q1}
N 2060 1930 2280 1930 {lab=s2m}
N 2560 1530 2780 1530 {lab=q2}
