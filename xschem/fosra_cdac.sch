v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=top}
C {ipin.sym} -200 30 0 0 {name=p2 lab=b2}
C {ipin.sym} -200 60 0 0 {name=p3 lab=b1}
C {ipin.sym} -200 90 0 0 {name=p4 lab=b0}
C {ipin.sym} -200 120 0 0 {name=p5 lab=subtract}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vrefp}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vrefn}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {drives NAND of half B} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=b2}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {drives NAND of half B} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=nand_a2}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=stack_a2}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=stack_a2}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=b2}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M5 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=nand_a2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=nand_a2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M7 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=drive_a2}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=nand_a2}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pre-driver for half A} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M8 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l29 sig_type=std_logic lab=drive_a2}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=nand_a2}
C {lab_pin.sym} 1840 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {pre-driver for half A} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M9 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 sig_type=std_logic lab=nand_b2}
C {lab_pin.sym} -20 220 0 0 {name=l34 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=stack_b2}
C {lab_pin.sym} 20 220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2x stack for equal edges} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=M10 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l37 sig_type=std_logic lab=stack_b2}
C {lab_pin.sym} 240 220 0 0 {name=l38 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} 280 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=M11 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l41 sig_type=std_logic lab=nand_b2}
C {lab_pin.sym} 500 220 0 0 {name=l42 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 540 190 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {NAND pull-up} 480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=M12 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l45 sig_type=std_logic lab=nand_b2}
C {lab_pin.sym} 760 220 0 0 {name=l46 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} 800 190 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {NAND pull-up} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=M13 W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l49 sig_type=std_logic lab=plate_a2}
C {lab_pin.sym} 1020 220 0 0 {name=l50 sig_type=std_logic lab=drive_a2}
C {lab_pin.sym} 1060 250 0 1 {name=l51 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1060 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {4 Cu to 0.5 mV in 0.95 ns} 1000 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=M14 W=24 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 1 {name=l53 sig_type=std_logic lab=plate_a2}
C {lab_pin.sym} 1280 220 0 0 {name=l54 sig_type=std_logic lab=drive_a2}
C {lab_pin.sym} 1320 190 0 1 {name=l55 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1320 220 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {4 Cu to 0.5 mV in 0.95 ns} 1260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=M15 W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l57 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 1540 220 0 0 {name=l58 sig_type=std_logic lab=nand_b2}
C {lab_pin.sym} 1580 250 0 1 {name=l59 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1580 220 0 1 {name=l60 sig_type=std_logic lab=vss}
T {4 Cu to 0.5 mV in 0.95 ns} 1520 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=M16 W=24 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 250 0 1 {name=l61 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 1800 220 0 0 {name=l62 sig_type=std_logic lab=nand_b2}
C {lab_pin.sym} 1840 190 0 1 {name=l63 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1840 220 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {4 Cu to 0.5 mV in 0.95 ns} 1780 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C1 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l65 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 470 0 1 {name=l66 sig_type=std_logic lab=plate_a2}
T {unit Cu 62.5 fF} -40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 440 0 0 {name=C2 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 410 0 1 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} 260 470 0 1 {name=l68 sig_type=std_logic lab=plate_a2}
T {unit Cu 62.5 fF} 220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 440 0 0 {name=C3 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l69 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 470 0 1 {name=l70 sig_type=std_logic lab=plate_a2}
T {unit Cu 62.5 fF} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 440 0 0 {name=C4 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 1 {name=l71 sig_type=std_logic lab=top}
C {lab_pin.sym} 780 470 0 1 {name=l72 sig_type=std_logic lab=plate_a2}
T {unit Cu 62.5 fF} 740 490 0 0 0.2 0.2 {}
C {capa.sym} 1040 440 0 0 {name=C5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 410 0 1 {name=l73 sig_type=std_logic lab=plate_a2}
C {lab_pin.sym} 1040 470 0 1 {name=l74 sig_type=std_logic lab=vss}
T {wire load estimate} 1000 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 440 0 0 {name=C6 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l75 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 470 0 1 {name=l76 sig_type=std_logic lab=plate_b2}
T {unit Cu 62.5 fF} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 440 0 0 {name=C7 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 410 0 1 {name=l77 sig_type=std_logic lab=top}
C {lab_pin.sym} 1560 470 0 1 {name=l78 sig_type=std_logic lab=plate_b2}
T {unit Cu 62.5 fF} 1520 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 440 0 0 {name=C8 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l79 sig_type=std_logic lab=top}
C {lab_pin.sym} 1820 470 0 1 {name=l80 sig_type=std_logic lab=plate_b2}
T {unit Cu 62.5 fF} 1780 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C9 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l81 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 690 0 1 {name=l82 sig_type=std_logic lab=plate_b2}
T {unit Cu 62.5 fF} -40 710 0 0 0.2 0.2 {}
C {capa.sym} 260 660 0 0 {name=C10 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 630 0 1 {name=l83 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 260 690 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire load estimate} 220 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l85 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 500 660 0 0 {name=l86 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 690 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l88 sig_type=std_logic lab=vss}
T {drives NAND of half B} 480 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 660 0 0 {name=M18 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l89 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 760 660 0 0 {name=l90 sig_type=std_logic lab=b1}
C {lab_pin.sym} 800 630 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 660 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {drives NAND of half B} 740 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=M19 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l93 sig_type=std_logic lab=nand_a1}
C {lab_pin.sym} 1020 660 0 0 {name=l94 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 1060 690 0 1 {name=l95 sig_type=std_logic lab=stack_a1}
C {lab_pin.sym} 1060 660 0 1 {name=l96 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 1000 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=M20 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l97 sig_type=std_logic lab=stack_a1}
C {lab_pin.sym} 1280 660 0 0 {name=l98 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1320 690 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l100 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 1260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=M21 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l101 sig_type=std_logic lab=nand_a1}
C {lab_pin.sym} 1540 660 0 0 {name=l102 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 1580 630 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 660 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1520 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 660 0 0 {name=M22 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 690 0 1 {name=l105 sig_type=std_logic lab=nand_a1}
C {lab_pin.sym} 1800 660 0 0 {name=l106 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1840 630 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 660 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1780 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l109 sig_type=std_logic lab=drive_a1}
C {lab_pin.sym} -20 880 0 0 {name=l110 sig_type=std_logic lab=nand_a1}
C {lab_pin.sym} 20 910 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l112 sig_type=std_logic lab=vss}
T {pre-driver for half A} -40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 880 0 0 {name=M24 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 910 0 1 {name=l113 sig_type=std_logic lab=drive_a1}
C {lab_pin.sym} 240 880 0 0 {name=l114 sig_type=std_logic lab=nand_a1}
C {lab_pin.sym} 280 850 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 880 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {pre-driver for half A} 220 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l117 sig_type=std_logic lab=nand_b1}
C {lab_pin.sym} 500 880 0 0 {name=l118 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 540 910 0 1 {name=l119 sig_type=std_logic lab=stack_b1}
C {lab_pin.sym} 540 880 0 1 {name=l120 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 480 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l121 sig_type=std_logic lab=stack_b1}
C {lab_pin.sym} 760 880 0 0 {name=l122 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 800 910 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l124 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=M27 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l125 sig_type=std_logic lab=nand_b1}
C {lab_pin.sym} 1020 880 0 0 {name=l126 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 1060 850 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 880 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1000 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 880 0 0 {name=M28 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 910 0 1 {name=l129 sig_type=std_logic lab=nand_b1}
C {lab_pin.sym} 1280 880 0 0 {name=l130 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 1320 850 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 880 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=M29 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l133 sig_type=std_logic lab=plate_a1}
C {lab_pin.sym} 1540 880 0 0 {name=l134 sig_type=std_logic lab=drive_a1}
C {lab_pin.sym} 1580 910 0 1 {name=l135 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1580 880 0 1 {name=l136 sig_type=std_logic lab=vss}
T {2 Cu to 0.5 mV in 0.95 ns} 1520 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 880 0 0 {name=M30 W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 910 0 1 {name=l137 sig_type=std_logic lab=plate_a1}
C {lab_pin.sym} 1800 880 0 0 {name=l138 sig_type=std_logic lab=drive_a1}
C {lab_pin.sym} 1840 850 0 1 {name=l139 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1840 880 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {2 Cu to 0.5 mV in 0.95 ns} 1780 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M31 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l141 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} -20 1100 0 0 {name=l142 sig_type=std_logic lab=nand_b1}
C {lab_pin.sym} 20 1130 0 1 {name=l143 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 1100 0 1 {name=l144 sig_type=std_logic lab=vss}
T {2 Cu to 0.5 mV in 0.95 ns} -40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1100 0 0 {name=M32 W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l145 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 240 1100 0 0 {name=l146 sig_type=std_logic lab=nand_b1}
C {lab_pin.sym} 280 1070 0 1 {name=l147 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 280 1100 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {2 Cu to 0.5 mV in 0.95 ns} 220 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=C11 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l149 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 1130 0 1 {name=l150 sig_type=std_logic lab=plate_a1}
T {unit Cu 62.5 fF} 480 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1100 0 0 {name=C12 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=l151 sig_type=std_logic lab=top}
C {lab_pin.sym} 780 1130 0 1 {name=l152 sig_type=std_logic lab=plate_a1}
T {unit Cu 62.5 fF} 740 1150 0 0 0.2 0.2 {}
C {capa.sym} 1040 1100 0 0 {name=C13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1070 0 1 {name=l153 sig_type=std_logic lab=plate_a1}
C {lab_pin.sym} 1040 1130 0 1 {name=l154 sig_type=std_logic lab=vss}
T {wire load estimate} 1000 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1100 0 0 {name=C14 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l155 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 1130 0 1 {name=l156 sig_type=std_logic lab=plate_b1}
T {unit Cu 62.5 fF} 1260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1100 0 0 {name=C15 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1070 0 1 {name=l157 sig_type=std_logic lab=top}
C {lab_pin.sym} 1560 1130 0 1 {name=l158 sig_type=std_logic lab=plate_b1}
T {unit Cu 62.5 fF} 1520 1150 0 0 0.2 0.2 {}
C {capa.sym} 1820 1100 0 0 {name=C16 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1070 0 1 {name=l159 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 1820 1130 0 1 {name=l160 sig_type=std_logic lab=vss}
T {wire load estimate} 1780 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l161 sig_type=std_logic lab=b0_n}
C {lab_pin.sym} -20 1320 0 0 {name=l162 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 1350 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l164 sig_type=std_logic lab=vss}
T {drives NAND of half B} -40 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1320 0 0 {name=M34 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1350 0 1 {name=l165 sig_type=std_logic lab=b0_n}
C {lab_pin.sym} 240 1320 0 0 {name=l166 sig_type=std_logic lab=b0}
C {lab_pin.sym} 280 1290 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1320 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {drives NAND of half B} 220 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=M35 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l169 sig_type=std_logic lab=nand_a0}
C {lab_pin.sym} 500 1320 0 0 {name=l170 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 540 1350 0 1 {name=l171 sig_type=std_logic lab=stack_a0}
C {lab_pin.sym} 540 1320 0 1 {name=l172 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 480 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1320 0 0 {name=M36 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l173 sig_type=std_logic lab=stack_a0}
C {lab_pin.sym} 760 1320 0 0 {name=l174 sig_type=std_logic lab=b0}
C {lab_pin.sym} 800 1350 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l176 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 740 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=M37 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 1 {name=l177 sig_type=std_logic lab=nand_a0}
C {lab_pin.sym} 1020 1320 0 0 {name=l178 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 1060 1290 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1320 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1000 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=M38 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 1 {name=l181 sig_type=std_logic lab=nand_a0}
C {lab_pin.sym} 1280 1320 0 0 {name=l182 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1320 1290 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1320 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1260 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 1 {name=l185 sig_type=std_logic lab=drive_a0}
C {lab_pin.sym} 1540 1320 0 0 {name=l186 sig_type=std_logic lab=nand_a0}
C {lab_pin.sym} 1580 1350 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1320 0 1 {name=l188 sig_type=std_logic lab=vss}
T {pre-driver for half A} 1520 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1320 0 0 {name=M40 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1350 0 1 {name=l189 sig_type=std_logic lab=drive_a0}
C {lab_pin.sym} 1800 1320 0 0 {name=l190 sig_type=std_logic lab=nand_a0}
C {lab_pin.sym} 1840 1290 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1320 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {pre-driver for half A} 1780 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M41 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l193 sig_type=std_logic lab=nand_b0}
C {lab_pin.sym} -20 1540 0 0 {name=l194 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 20 1570 0 1 {name=l195 sig_type=std_logic lab=stack_b0}
C {lab_pin.sym} 20 1540 0 1 {name=l196 sig_type=std_logic lab=vss}
T {2x stack for equal edges} -40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1540 0 0 {name=M42 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1510 0 1 {name=l197 sig_type=std_logic lab=stack_b0}
C {lab_pin.sym} 240 1540 0 0 {name=l198 sig_type=std_logic lab=b0_n}
C {lab_pin.sym} 280 1570 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1540 0 1 {name=l200 sig_type=std_logic lab=vss}
T {2x stack for equal edges} 220 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1540 0 0 {name=M43 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l201 sig_type=std_logic lab=nand_b0}
C {lab_pin.sym} 500 1540 0 0 {name=l202 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 540 1510 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1540 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {NAND pull-up} 480 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1540 0 0 {name=M44 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l205 sig_type=std_logic lab=nand_b0}
C {lab_pin.sym} 760 1540 0 0 {name=l206 sig_type=std_logic lab=b0_n}
C {lab_pin.sym} 800 1510 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1540 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {NAND pull-up} 740 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=M45 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 1 {name=l209 sig_type=std_logic lab=plate_a0}
C {lab_pin.sym} 1020 1540 0 0 {name=l210 sig_type=std_logic lab=drive_a0}
C {lab_pin.sym} 1060 1570 0 1 {name=l211 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1060 1540 0 1 {name=l212 sig_type=std_logic lab=vss}
T {1 Cu to 0.5 mV in 0.95 ns} 1000 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1540 0 0 {name=M46 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l213 sig_type=std_logic lab=plate_a0}
C {lab_pin.sym} 1280 1540 0 0 {name=l214 sig_type=std_logic lab=drive_a0}
C {lab_pin.sym} 1320 1510 0 1 {name=l215 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1320 1540 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {1 Cu to 0.5 mV in 0.95 ns} 1260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1540 0 0 {name=M47 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 1 {name=l217 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 1540 1540 0 0 {name=l218 sig_type=std_logic lab=nand_b0}
C {lab_pin.sym} 1580 1570 0 1 {name=l219 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1580 1540 0 1 {name=l220 sig_type=std_logic lab=vss}
T {1 Cu to 0.5 mV in 0.95 ns} 1520 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1540 0 0 {name=M48 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l221 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 1800 1540 0 0 {name=l222 sig_type=std_logic lab=nand_b0}
C {lab_pin.sym} 1840 1510 0 1 {name=l223 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1840 1540 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {1 Cu to 0.5 mV in 0.95 ns} 1780 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=C17 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l225 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1790 0 1 {name=l226 sig_type=std_logic lab=plate_a0}
T {unit Cu 62.5 fF} -40 1810 0 0 0.2 0.2 {}
C {capa.sym} 260 1760 0 0 {name=C18 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1730 0 1 {name=l227 sig_type=std_logic lab=plate_a0}
C {lab_pin.sym} 260 1790 0 1 {name=l228 sig_type=std_logic lab=vss}
T {wire load estimate} 220 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1760 0 0 {name=C19 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l229 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 1790 0 1 {name=l230 sig_type=std_logic lab=plate_b0}
T {unit Cu 62.5 fF} 480 1810 0 0 0.2 0.2 {}
C {capa.sym} 780 1760 0 0 {name=C20 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1730 0 1 {name=l231 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 780 1790 0 1 {name=l232 sig_type=std_logic lab=vss}
T {wire load estimate} 740 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1760 0 0 {name=C21 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 1 {name=l233 sig_type=std_logic lab=top}
C {lab_pin.sym} 1040 1790 0 1 {name=l234 sig_type=std_logic lab=vss}
T {fixed unit, tracks Cu edge} 1000 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1980 0 0 {name=C29 model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1950 0 1 {name=l249 sig_type=std_logic lab=top}
C {lab_pin.sym} 1040 2010 0 1 {name=l250 sig_type=std_logic lab=vss}
T {trims step to the coarse scale} 1000 2030 0 0 0.2 0.2 {}
C {capa.sym} 520 2200 0 0 {name=C35 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2170 0 1 {name=l261 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 2230 0 1 {name=l262 sig_type=std_logic lab=vss}
T {wire load estimate} 480 2250 0 0 0.2 0.2 {}
T {Subtract delay} -60 2340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2450 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2420 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2450 0 0 {name=l264 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 220 2480 0 1 {name=l265 sig_type=std_logic lab=subtract_d1}
C {lab_pin.sym} 220 2450 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {waits for the code register} 160 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2450 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 2420 0 1 {name=l267 sig_type=std_logic lab=subtract_d1}
C {lab_pin.sym} 520 2450 0 0 {name=l268 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 560 2480 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2450 0 1 {name=l270 sig_type=std_logic lab=vss}
T {waits for the code register} 500 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2450 0 0 {name=M51 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2420 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2450 0 0 {name=l272 sig_type=std_logic lab=subtract_d1}
C {lab_pin.sym} 900 2480 0 1 {name=l273 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 900 2450 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {drives six NAND inputs} 840 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2450 0 0 {name=M52 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2420 0 1 {name=l275 sig_type=std_logic lab=subtract_late}
C {lab_pin.sym} 1200 2450 0 0 {name=l276 sig_type=std_logic lab=subtract_d1}
C {lab_pin.sym} 1240 2480 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 2450 0 1 {name=l278 sig_type=std_logic lab=vss}
T {drives six NAND inputs} 1180 2450 0 0 0.2 0.2 {}
T {fosra_cdac.sch  Binary capacitor DAC, one side} -200 -300 0 0 0.5 0.5 {}
T {Half A of each bit rests on vrefp and half B on vrefn until subtract. The bits switch two stages} -200 -240 0 0 0.3 0.3 {}
T {after subtract, so that a code that arrives late moves the plates toward the old code only briefly.} -200 -210 0 0 0.3 0.3 {}
T {One fixed unit and a trim unit set C_top near 1.9 pF with the sampler, its C3 and C4 and the comparators on top,} -200 -180 0 0 0.3 0.3 {}
T {so that a bit step matches the coarse tap scale in the held domain.} -200 -150 0 0 0.3 0.3 {}
