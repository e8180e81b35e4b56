v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vmid}
C {iopin.sym} -200 90 0 0 {name=p4 lab=cp1}
C {iopin.sym} -200 120 0 0 {name=p5 lab=cp2}
C {iopin.sym} -200 150 0 0 {name=p6 lab=cp3}
C {iopin.sym} -200 180 0 0 {name=p7 lab=cn1}
C {iopin.sym} -200 210 0 0 {name=p8 lab=cn2}
C {iopin.sym} -200 240 0 0 {name=p9 lab=cn3}
C {iopin.sym} -200 270 0 0 {name=p10 lab=fp1}
C {iopin.sym} -200 300 0 0 {name=p11 lab=fp2}
C {iopin.sym} -200 330 0 0 {name=p12 lab=fp3}
C {iopin.sym} -200 360 0 0 {name=p13 lab=fn1}
C {iopin.sym} -200 390 0 0 {name=p14 lab=fn2}
C {iopin.sym} -200 420 0 0 {name=p15 lab=fn3}
C {iopin.sym} -200 450 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=9.576 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vrefn_cn3_1}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {outer, 0.11 um long: coarse taps 3 mV up} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R2 W=5.73 L=9.576 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 1 {name=l4 sig_type=std_logic lab=vrefn_cn3_2}
C {lab_pin.sym} 260 30 0 1 {name=l5 sig_type=std_logic lab=vrefn_cn3_1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {outer, 0.11 um long: coarse taps 3 mV up} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R3 W=5.73 L=9.576 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=vrefn_cn3_3}
C {lab_pin.sym} 520 30 0 1 {name=l8 sig_type=std_logic lab=vrefn_cn3_2}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {outer, 0.11 um long: coarse taps 3 mV up} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=R4 W=5.73 L=9.576 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 1 {name=l10 sig_type=std_logic lab=vrefn_cn3_4}
C {lab_pin.sym} 780 30 0 1 {name=l11 sig_type=std_logic lab=vrefn_cn3_3}
C {lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {outer, 0.11 um long: coarse taps 3 mV up} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R5 W=5.73 L=9.576 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=cn3}
C {lab_pin.sym} 1040 30 0 1 {name=l14 sig_type=std_logic lab=vrefn_cn3_4}
C {lab_pin.sym} 1020 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {outer, 0.11 um long: coarse taps 3 mV up} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R6 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l16 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=cn3}
C {lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {62.5 mV x 1.040 coarse scale} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R7 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l19 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 1560 30 0 1 {name=l20 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 1540 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {62.5 mV x 1.040 coarse scale} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=R8 W=5.73 L=9.325 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 sig_type=std_logic lab=cn1_fn3_1}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 1800 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1/8 coarse step less 0.6 mV: cn1 3 mV up} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R9 W=5.73 L=9.325 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 0 190 0 1 {name=l25 sig_type=std_logic lab=cn1_fn3_2}
C {lab_pin.sym} 0 250 0 1 {name=l26 sig_type=std_logic lab=cn1_fn3_1}
C {lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=vss}
T {1/8 coarse step less 0.6 mV: cn1 3 mV up} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 220 0 0 {name=R10 W=5.73 L=9.325 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 260 190 0 1 {name=l28 sig_type=std_logic lab=cn1_fn3_3}
C {lab_pin.sym} 260 250 0 1 {name=l29 sig_type=std_logic lab=cn1_fn3_2}
C {lab_pin.sym} 240 220 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1/8 coarse step less 0.6 mV: cn1 3 mV up} 220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 220 0 0 {name=R11 W=5.73 L=9.325 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 520 190 0 1 {name=l31 sig_type=std_logic lab=cn1_fn3_4}
C {lab_pin.sym} 520 250 0 1 {name=l32 sig_type=std_logic lab=cn1_fn3_3}
C {lab_pin.sym} 500 220 0 0 {name=l33 sig_type=std_logic lab=vss}
T {1/8 coarse step less 0.6 mV: cn1 3 mV up} 480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 220 0 0 {name=R12 W=5.73 L=9.325 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 780 190 0 1 {name=l34 sig_type=std_logic lab=fn3}
C {lab_pin.sym} 780 250 0 1 {name=l35 sig_type=std_logic lab=cn1_fn3_4}
C {lab_pin.sym} 760 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1/8 coarse step less 0.6 mV: cn1 3 mV up} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 220 0 0 {name=R13 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1040 190 0 1 {name=l37 sig_type=std_logic lab=fn2}
C {lab_pin.sym} 1040 250 0 1 {name=l38 sig_type=std_logic lab=fn3}
C {lab_pin.sym} 1020 220 0 0 {name=l39 sig_type=std_logic lab=vss}
T {1/8 coarse step, fine scale 1.040} 1000 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 220 0 0 {name=R14 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1300 190 0 1 {name=l40 sig_type=std_logic lab=fn1}
C {lab_pin.sym} 1300 250 0 1 {name=l41 sig_type=std_logic lab=fn2}
C {lab_pin.sym} 1280 220 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1/8 coarse step, fine scale 1.040} 1260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 220 0 0 {name=R15 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1560 190 0 1 {name=l43 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1560 250 0 1 {name=l44 sig_type=std_logic lab=fn1}
C {lab_pin.sym} 1540 220 0 0 {name=l45 sig_type=std_logic lab=vss}
T {1/8 coarse step, fine scale 1.040} 1520 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 220 0 0 {name=R16 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1820 190 0 1 {name=l46 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 1820 250 0 1 {name=l47 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1800 220 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1/8 coarse step, fine scale 1.040} 1780 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R17 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 0 410 0 1 {name=l49 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 0 470 0 1 {name=l50 sig_type=std_logic lab=fp1}
C {lab_pin.sym} -20 440 0 0 {name=l51 sig_type=std_logic lab=vss}
T {1/8 coarse step, fine scale 1.040} -40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 440 0 0 {name=R18 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 260 410 0 1 {name=l52 sig_type=std_logic lab=fp3}
C {lab_pin.sym} 260 470 0 1 {name=l53 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 240 440 0 0 {name=l54 sig_type=std_logic lab=vss}
T {1/8 coarse step, fine scale 1.040} 220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=R19 W=5.73 L=11.014 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 520 410 0 1 {name=l55 sig_type=std_logic lab=fp3_cp1_1}
C {lab_pin.sym} 520 470 0 1 {name=l56 sig_type=std_logic lab=fp3}
C {lab_pin.sym} 500 440 0 0 {name=l57 sig_type=std_logic lab=vss}
T {1/8 coarse step plus 0.6 mV: cp1 3 mV up} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 440 0 0 {name=R20 W=5.73 L=11.014 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 780 410 0 1 {name=l58 sig_type=std_logic lab=fp3_cp1_2}
C {lab_pin.sym} 780 470 0 1 {name=l59 sig_type=std_logic lab=fp3_cp1_1}
C {lab_pin.sym} 760 440 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1/8 coarse step plus 0.6 mV: cp1 3 mV up} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 440 0 0 {name=R21 W=5.73 L=11.014 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1040 410 0 1 {name=l61 sig_type=std_logic lab=fp3_cp1_3}
C {lab_pin.sym} 1040 470 0 1 {name=l62 sig_type=std_logic lab=fp3_cp1_2}
C {lab_pin.sym} 1020 440 0 0 {name=l63 sig_type=std_logic lab=vss}
T {1/8 coarse step plus 0.6 mV: cp1 3 mV up} 1000 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 440 0 0 {name=R22 W=5.73 L=11.014 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1300 410 0 1 {name=l64 sig_type=std_logic lab=fp3_cp1_4}
C {lab_pin.sym} 1300 470 0 1 {name=l65 sig_type=std_logic lab=fp3_cp1_3}
C {lab_pin.sym} 1280 440 0 0 {name=l66 sig_type=std_logic lab=vss}
T {1/8 coarse step plus 0.6 mV: cp1 3 mV up} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 440 0 0 {name=R23 W=5.73 L=11.014 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1560 410 0 1 {name=l67 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 1560 470 0 1 {name=l68 sig_type=std_logic lab=fp3_cp1_4}
C {lab_pin.sym} 1540 440 0 0 {name=l69 sig_type=std_logic lab=vss}
T {1/8 coarse step plus 0.6 mV: cp1 3 mV up} 1520 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 440 0 0 {name=R24 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 410 0 1 {name=l70 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 1820 470 0 1 {name=l71 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 1800 440 0 0 {name=l72 sig_type=std_logic lab=vss}
T {62.5 mV x 1.040 coarse scale} 1780 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R25 W=5.73 L=10.17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 630 0 1 {name=l73 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 0 690 0 1 {name=l74 sig_type=std_logic lab=cp2}
C {lab_pin.sym} -20 660 0 0 {name=l75 sig_type=std_logic lab=vss}
T {62.5 mV x 1.040 coarse scale} -40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 660 0 0 {name=R26 W=5.73 L=9.364 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 630 0 1 {name=l76 sig_type=std_logic lab=cp3_vrefp_1}
C {lab_pin.sym} 260 690 0 1 {name=l77 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 240 660 0 0 {name=l78 sig_type=std_logic lab=vss}
T {outer, 0.11 um short: coarse taps 3 mV up} 220 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 660 0 0 {name=R27 W=5.73 L=9.364 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 630 0 1 {name=l79 sig_type=std_logic lab=cp3_vrefp_2}
C {lab_pin.sym} 520 690 0 1 {name=l80 sig_type=std_logic lab=cp3_vrefp_1}
C {lab_pin.sym} 500 660 0 0 {name=l81 sig_type=std_logic lab=vss}
T {outer, 0.11 um short: coarse taps 3 mV up} 480 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 660 0 0 {name=R28 W=5.73 L=9.364 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 630 0 1 {name=l82 sig_type=std_logic lab=cp3_vrefp_3}
C {lab_pin.sym} 780 690 0 1 {name=l83 sig_type=std_logic lab=cp3_vrefp_2}
C {lab_pin.sym} 760 660 0 0 {name=l84 sig_type=std_logic lab=vss}
T {outer, 0.11 um short: coarse taps 3 mV up} 740 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 660 0 0 {name=R29 W=5.73 L=9.364 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 630 0 1 {name=l85 sig_type=std_logic lab=cp3_vrefp_4}
C {lab_pin.sym} 1040 690 0 1 {name=l86 sig_type=std_logic lab=cp3_vrefp_3}
C {lab_pin.sym} 1020 660 0 0 {name=l87 sig_type=std_logic lab=vss}
T {outer, 0.11 um short: coarse taps 3 mV up} 1000 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 660 0 0 {name=R30 W=5.73 L=9.364 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 630 0 1 {name=l88 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1300 690 0 1 {name=l89 sig_type=std_logic lab=cp3_vrefp_4}
C {lab_pin.sym} 1280 660 0 0 {name=l90 sig_type=std_logic lab=vss}
T {outer, 0.11 um short: coarse taps 3 mV up} 1260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 660 0 0 {name=C1 model=cap_mim_m3_1 W=27.2 L=27.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 1560 630 0 1 {name=l91 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1560 690 0 1 {name=l92 sig_type=std_logic lab=vss}
T {6 pF holds the reference} 1520 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 660 0 0 {name=C2 model=cap_mim_m3_1 W=27.2 L=27.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l93 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1820 690 0 1 {name=l94 sig_type=std_logic lab=vss}
T {6 pF holds the reference} 1780 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=C3 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l95 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 0 910 0 1 {name=l96 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} -40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 880 0 0 {name=C4 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 1 {name=l97 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 260 910 0 1 {name=l98 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 220 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 880 0 0 {name=C5 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l99 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 520 910 0 1 {name=l100 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 480 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 880 0 0 {name=C6 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 850 0 1 {name=l101 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 780 910 0 1 {name=l102 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 880 0 0 {name=C7 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 1 {name=l103 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 1040 910 0 1 {name=l104 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 1000 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 880 0 0 {name=C8 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l105 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 1300 910 0 1 {name=l106 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 1260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 880 0 0 {name=C9 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 850 0 1 {name=l107 sig_type=std_logic lab=cn3}
C {lab_pin.sym} 1560 910 0 1 {name=l108 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 1520 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 880 0 0 {name=C10 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l109 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 1820 910 0 1 {name=l110 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 1780 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=C11 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l111 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 0 1130 0 1 {name=l112 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} -40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1100 0 0 {name=C12 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 1 {name=l113 sig_type=std_logic lab=fp3}
C {lab_pin.sym} 260 1130 0 1 {name=l114 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 220 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=C13 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l115 sig_type=std_logic lab=fn1}
C {lab_pin.sym} 520 1130 0 1 {name=l116 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 480 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1100 0 0 {name=C14 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=l117 sig_type=std_logic lab=fn2}
C {lab_pin.sym} 780 1130 0 1 {name=l118 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 740 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1100 0 0 {name=C15 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=l119 sig_type=std_logic lab=fn3}
C {lab_pin.sym} 1040 1130 0 1 {name=l120 sig_type=std_logic lab=vss}
T {0.5 pF, dips with the plates} 1000 1150 0 0 0.2 0.2 {}
T {fosra_ladder.sch  Reference ladder, coarse and fine taps} -200 -390 0 0 0.5 0.5 {}
T {Segments from vrefn up, in units of 7.8125 mV:} -200 -330 0 0 0.3 0.3 {}
T {39.43 8.32 8.32 4.82 1.04 1.04 1.04 | 1.04 1.04 1.04 5.58 8.32 8.32 38.66.} -200 -300 0 0 0.3 0.3 {}
T {Both tap sets sit at 1.040 of nominal, the scale measured on the whole} -200 -270 0 0 0.3 0.3 {}
T {converter at tt, and the coarse taps' common mode 3 mV above vmid, where} -200 -240 0 0 0.3 0.3 {}
T {code-edge ramps put the coarse thresholds near the fine hand-over at tt.} -200 -210 0 0 0.3 0.3 {}
T {A resistor of length L is 72.8 + 56.64 L ohm; a fine segment is eight in parallel.} -200 -180 0 0 0.3 0.3 {}
