v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
T {C1 106 pF: 30 pairs of m3_1 under m3_2, 29.5 x 29.5 um each} -160 -260 0 0 0.25 0.25 {}
T {vctrl on capm and met4, the middle plates; vss on met3 and cap2m shields it} -160 -220 0 0 0.2 0.2 {}
T {area about 0.032 mm2 (6 x 5 array of 32 um pitch, 195 x 163 um)} -160 -190 0 0 0.2 0.2 {}
T {array route and feed, about 360 um} -380 420 0 0 0.2 0.2 {}
N -240 30 -160 30 {lab=vctrl}
N -160 30 -160 330 {lab=vctrl}
N -160 330 -160 630 {lab=vctrl}
N -160 630 -160 930 {lab=vctrl}
N -160 930 -160 1230 {lab=vctrl}
N -240 330 -160 330 {lab=vctrl}
N 960 -80 960 -30 {lab=vss}
N 960 -30 960 90 {lab=vss}
N 960 90 960 270 {lab=vss}
N 960 270 960 390 {lab=vss}
N 960 390 960 570 {lab=vss}
N 960 570 960 690 {lab=vss}
N 960 690 960 870 {lab=vss}
N 960 870 960 990 {lab=vss}
N 960 990 960 1170 {lab=vss}
N 960 1170 960 1290 {lab=vss}
N -160 30 0 30 {lab=vctrl}
N 0 30 160 30 {lab=vctrl}
N 160 30 320 30 {lab=vctrl}
N 320 30 480 30 {lab=vctrl}
N 480 30 640 30 {lab=vctrl}
N 640 30 800 30 {lab=vctrl}
N 0 -30 160 -30 {lab=vss}
N 160 -30 320 -30 {lab=vss}
N 320 -30 480 -30 {lab=vss}
N 480 -30 640 -30 {lab=vss}
N 640 -30 800 -30 {lab=vss}
N 800 -30 960 -30 {lab=vss}
N 0 90 160 90 {lab=vss}
N 160 90 320 90 {lab=vss}
N 320 90 480 90 {lab=vss}
N 480 90 640 90 {lab=vss}
N 640 90 800 90 {lab=vss}
N 800 90 960 90 {lab=vss}
N -160 330 0 330 {lab=vctrl}
N 0 330 160 330 {lab=vctrl}
N 160 330 320 330 {lab=vctrl}
N 320 330 480 330 {lab=vctrl}
N 480 330 640 330 {lab=vctrl}
N 640 330 800 330 {lab=vctrl}
N 0 270 160 270 {lab=vss}
N 160 270 320 270 {lab=vss}
N 320 270 480 270 {lab=vss}
N 480 270 640 270 {lab=vss}
N 640 270 800 270 {lab=vss}
N 800 270 960 270 {lab=vss}
N 0 390 160 390 {lab=vss}
N 160 390 320 390 {lab=vss}
N 320 390 480 390 {lab=vss}
N 480 390 640 390 {lab=vss}
N 640 390 800 390 {lab=vss}
N 800 390 960 390 {lab=vss}
N -160 630 0 630 {lab=vctrl}
N 0 630 160 630 {lab=vctrl}
N 160 630 320 630 {lab=vctrl}
N 320 630 480 630 {lab=vctrl}
N 480 630 640 630 {lab=vctrl}
N 640 630 800 630 {lab=vctrl}
N 0 570 160 570 {lab=vss}
N 160 570 320 570 {lab=vss}
N 320 570 480 570 {lab=vss}
N 480 570 640 570 {lab=vss}
N 640 570 800 570 {lab=vss}
N 800 570 960 570 {lab=vss}
N 0 690 160 690 {lab=vss}
N 160 690 320 690 {lab=vss}
N 320 690 480 690 {lab=vss}
N 480 690 640 690 {lab=vss}
N 640 690 800 690 {lab=vss}
N 800 690 960 690 {lab=vss}
N -160 930 0 930 {lab=vctrl}
N 0 930 160 930 {lab=vctrl}
N 160 930 320 930 {lab=vctrl}
N 320 930 480 930 {lab=vctrl}
N 480 930 640 930 {lab=vctrl}
N 640 930 800 930 {lab=vctrl}
N 0 870 160 870 {lab=vss}
N 160 870 320 870 {lab=vss}
N 320 870 480 870 {lab=vss}
N 480 870 640 870 {lab=vss}
N 640 870 800 870 {lab=vss}
N 800 870 960 870 {lab=vss}
N 0 990 160 990 {lab=vss}
N 160 990 320 990 {lab=vss}
N 320 990 480 990 {lab=vss}
N 480 990 640 990 {lab=vss}
N 640 990 800 990 {lab=vss}
N 800 990 960 990 {lab=vss}
N -160 1230 0 1230 {lab=vctrl}
N 0 1230 160 1230 {lab=vctrl}
N 160 1230 320 1230 {lab=vctrl}
N 320 1230 480 1230 {lab=vctrl}
N 480 1230 640 1230 {lab=vctrl}
N 640 1230 800 1230 {lab=vctrl}
N 0 1170 160 1170 {lab=vss}
N 160 1170 320 1170 {lab=vss}
N 320 1170 480 1170 {lab=vss}
N 480 1170 640 1170 {lab=vss}
N 640 1170 800 1170 {lab=vss}
N 800 1170 960 1170 {lab=vss}
N 0 1290 160 1290 {lab=vss}
N 160 1290 320 1290 {lab=vss}
N 320 1290 480 1290 {lab=vss}
N 480 1290 640 1290 {lab=vss}
N 640 1290 800 1290 {lab=vss}
N 800 1290 960 1290 {lab=vss}
C {lab_pin.sym} -240 30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 960 -80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -240 390 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C0a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 0 0 0 {name=C0b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 60 0 0 {name=C1a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 0 0 0 {name=C1b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 60 0 0 {name=C2a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 0 0 0 {name=C2b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 60 0 0 {name=C3a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 480 0 0 0 {name=C3b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 60 0 0 {name=C4a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 0 0 0 {name=C4b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=C5a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 0 0 0 {name=C5b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=C6a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 300 0 0 {name=C6b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 360 0 0 {name=C7a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 300 0 0 {name=C7b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 360 0 0 {name=C8a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 300 0 0 {name=C8b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 360 0 0 {name=C9a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 480 300 0 0 {name=C9b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 360 0 0 {name=C10a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 300 0 0 {name=C10b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 360 0 0 {name=C11a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 300 0 0 {name=C11b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C12a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 600 0 0 {name=C12b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 660 0 0 {name=C13a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 600 0 0 {name=C13b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 660 0 0 {name=C14a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 600 0 0 {name=C14b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 660 0 0 {name=C15a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 480 600 0 0 {name=C15b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 660 0 0 {name=C16a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 600 0 0 {name=C16b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {capa.sym} -240 360 0 0 {name=cw_vctrl m=1 value=36f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 660 0 0 {name=C17a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 600 0 0 {name=C17b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C18a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 900 0 0 {name=C18b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 960 0 0 {name=C19a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 900 0 0 {name=C19b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 960 0 0 {name=C20a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 900 0 0 {name=C20b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 960 0 0 {name=C21a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 480 900 0 0 {name=C21b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 960 0 0 {name=C22a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 900 0 0 {name=C22b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 960 0 0 {name=C23a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 900 0 0 {name=C23b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1260 0 0 {name=C24a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 1200 0 0 {name=C24b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 1260 0 0 {name=C25a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 1200 0 0 {name=C25b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1260 0 0 {name=C26a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 1200 0 0 {name=C26b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1260 0 0 {name=C27a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 480 1200 0 0 {name=C27b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1260 0 0 {name=C28a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 1200 0 0 {name=C28b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1260 0 0 {name=C29a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 1200 0 0 {name=C29b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
