v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
T {C1 106 pF: 30 pairs of m3_1 under m3_2, 29.5 x 29.5 um each} -400 -320 0 0 0.25 0.25 {}
T {vctrl on capm and met4, the middle plates; vss on met3 and cap2m shields it} -400 -290 0 0 0.2 0.2 {}
T {area about 0.032 mm2 (6 x 5 array of 32 um pitch, 195 x 163 um)} -400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=C0a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -200 -70 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -200 0 0 0 {name=C0b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -200 30 0 0 {name=l4 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 -100 0 0 {name=C1a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} -80 -70 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -80 0 0 0 {name=C1b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -80 30 0 0 {name=l8 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -100 0 0 {name=C2a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -130 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 40 -70 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 40 0 0 0 {name=C2b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 40 30 0 0 {name=l12 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -100 0 0 {name=C3a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -130 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 160 -70 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 0 0 0 {name=C3b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l16 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -100 0 0 {name=C4a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -130 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 280 -70 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 280 0 0 0 {name=C4b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 280 30 0 0 {name=l20 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C5a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 400 -70 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 0 0 0 {name=C5b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 400 30 0 0 {name=l24 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -100 0 0 {name=C6a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 520 -70 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 520 0 0 0 {name=C6b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 30 0 0 {name=l28 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -100 0 0 {name=C7a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -130 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 640 -70 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 0 0 0 {name=C7b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 640 30 0 0 {name=l32 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 0 0 {name=C8a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -130 0 0 {name=l33 lab=vctrl}
C {lab_pin.sym} 760 -70 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 760 0 0 0 {name=C8b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 760 30 0 0 {name=l36 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 120 0 0 {name=C9a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 90 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} -200 150 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -200 220 0 0 {name=C9b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -200 250 0 0 {name=l40 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 120 0 0 {name=C10a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 90 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} -80 150 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -80 220 0 0 {name=C10b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -80 250 0 0 {name=l44 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 120 0 0 {name=C11a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 90 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 40 150 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 40 220 0 0 {name=C11b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 190 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 40 250 0 0 {name=l48 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 120 0 0 {name=C12a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 90 0 0 {name=l49 lab=vctrl}
C {lab_pin.sym} 160 150 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 220 0 0 {name=C12b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 160 250 0 0 {name=l52 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 120 0 0 {name=C13a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l53 lab=vctrl}
C {lab_pin.sym} 280 150 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 280 220 0 0 {name=C13b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l56 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 120 0 0 {name=C14a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 90 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 400 150 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 220 0 0 {name=C14b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 400 250 0 0 {name=l60 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 120 0 0 {name=C15a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l61 lab=vctrl}
C {lab_pin.sym} 520 150 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 520 220 0 0 {name=C15b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l64 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 120 0 0 {name=C16a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l65 lab=vctrl}
C {lab_pin.sym} 640 150 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 220 0 0 {name=C16b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 190 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 640 250 0 0 {name=l68 lab=vctrl}
T {array route and feed, about 360 um} -400 60 0 0 0.2 0.2 {}
C {capa.sym} -300 140 0 0 {name=cw_vctrl m=1 value=36f}
C {lab_pin.sym} -300 110 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} -300 170 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 700 0 0 {name=C17a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 670 0 0 {name=l9000 lab=vctrl}
C {lab_pin.sym} -200 730 0 0 {name=l9001 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -200 800 0 0 {name=C17b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 770 0 0 {name=l9002 lab=vss}
C {lab_pin.sym} -200 830 0 0 {name=l9003 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 700 0 0 {name=C18a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 670 0 0 {name=l9004 lab=vctrl}
C {lab_pin.sym} -80 730 0 0 {name=l9005 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} -80 800 0 0 {name=C18b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 770 0 0 {name=l9006 lab=vss}
C {lab_pin.sym} -80 830 0 0 {name=l9007 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 700 0 0 {name=C19a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 670 0 0 {name=l9008 lab=vctrl}
C {lab_pin.sym} 40 730 0 0 {name=l9009 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 40 800 0 0 {name=C19b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 770 0 0 {name=l9010 lab=vss}
C {lab_pin.sym} 40 830 0 0 {name=l9011 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 700 0 0 {name=C20a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 670 0 0 {name=l9012 lab=vctrl}
C {lab_pin.sym} 160 730 0 0 {name=l9013 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 800 0 0 {name=C20b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 770 0 0 {name=l9014 lab=vss}
C {lab_pin.sym} 160 830 0 0 {name=l9015 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 700 0 0 {name=C21a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 670 0 0 {name=l9016 lab=vctrl}
C {lab_pin.sym} 280 730 0 0 {name=l9017 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 280 800 0 0 {name=C21b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l9018 lab=vss}
C {lab_pin.sym} 280 830 0 0 {name=l9019 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=C22a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l9020 lab=vctrl}
C {lab_pin.sym} 400 730 0 0 {name=l9021 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 800 0 0 {name=C22b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l9022 lab=vss}
C {lab_pin.sym} 400 830 0 0 {name=l9023 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 700 0 0 {name=C23a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l9024 lab=vctrl}
C {lab_pin.sym} 520 730 0 0 {name=l9025 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 520 800 0 0 {name=C23b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l9026 lab=vss}
C {lab_pin.sym} 520 830 0 0 {name=l9027 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 700 0 0 {name=C24a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l9028 lab=vctrl}
C {lab_pin.sym} 640 730 0 0 {name=l9029 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 800 0 0 {name=C24b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 770 0 0 {name=l9030 lab=vss}
C {lab_pin.sym} 640 830 0 0 {name=l9031 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 700 0 0 {name=C25a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 670 0 0 {name=l9032 lab=vctrl}
C {lab_pin.sym} 760 730 0 0 {name=l9033 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 760 800 0 0 {name=C25b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 770 0 0 {name=l9034 lab=vss}
C {lab_pin.sym} 760 830 0 0 {name=l9035 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 700 0 0 {name=C26a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 670 0 0 {name=l9036 lab=vctrl}
C {lab_pin.sym} 880 730 0 0 {name=l9037 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 880 800 0 0 {name=C26b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l9038 lab=vss}
C {lab_pin.sym} 880 830 0 0 {name=l9039 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=C27a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l9040 lab=vctrl}
C {lab_pin.sym} 1000 730 0 0 {name=l9041 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 800 0 0 {name=C27b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l9042 lab=vss}
C {lab_pin.sym} 1000 830 0 0 {name=l9043 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 700 0 0 {name=C28a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l9044 lab=vctrl}
C {lab_pin.sym} 1120 730 0 0 {name=l9045 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1120 800 0 0 {name=C28b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l9046 lab=vss}
C {lab_pin.sym} 1120 830 0 0 {name=l9047 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 700 0 0 {name=C29a model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 670 0 0 {name=l9048 lab=vctrl}
C {lab_pin.sym} 1240 730 0 0 {name=l9049 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1240 800 0 0 {name=C29b model=cap_mim_m3_2 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 770 0 0 {name=l9050 lab=vss}
C {lab_pin.sym} 1240 830 0 0 {name=l9051 lab=vctrl}
