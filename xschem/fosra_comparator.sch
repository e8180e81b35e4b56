v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cal}
C {ipin.sym} -400 200 0 0 {name=p6 lab=clk}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim0}
C {opin.sym} -400 440 0 0 {name=p12 lab=outp}
C {opin.sym} -400 480 0 0 {name=p13 lab=outn}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
L 4 -400 -310 1400 -310 {}
T {fosra_comparator.sch  Double-tail latched comparator with offset trim} -400 -295 0 0 0.5 0.5 {}
L 4 -400 -250 1400 -250 {}
T {Ports} -400 -100 0 0 0.4 0.4 {}
T {First stage} -60 -120 0 0 0.4 0.4 {}
T {Latch and clock} 1380 -120 0 0 0.4 0.4 {}
T {Calibration switches} -60 920 0 0 0.4 0.4 {}
T {Trim bank} -60 1440 0 0 0.4 0.4 {}
T {Wire loads} -60 2220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M1 W=6.0 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=di_p}
C {lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 290 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2.4 um2 for 7 mV rms offset} -40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=M2 W=6.0 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l5 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 340 260 0 0 {name=l6 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 380 290 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 260 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches M1} 320 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M3 W=6.0 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l9 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 700 260 0 0 {name=l10 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 740 290 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matches M1} 680 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M4 W=6.0 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l13 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 1060 260 0 0 {name=l14 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 1100 290 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches M1} 1040 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 520 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 550 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l20 sig_type=std_logic lab=vss}
T {narrow tail, inputs near weak inversion} 320 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l21 sig_type=std_logic lab=di_p}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {precharge in reset} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l25 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 1060 0 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1100 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {precharge in reset} 1040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l29 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1820 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {narrow to limit crowbar current} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=M9 W=4.0 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 260 0 0 {name=l34 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 230 0 1 {name=l35 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 1460 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {0.5 um2 for latch offset} 1400 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 260 0 0 {name=M10 W=4.0 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 290 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2140 260 0 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 230 0 1 {name=l39 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 2180 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches M9} 2120 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=M11 W=2.0 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 520 0 0 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 550 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {0.5 um2 for latch offset} 1400 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 520 0 0 {name=M12 W=2.0 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 490 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2140 520 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matches M11} 2120 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=M13 W=2.0 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 520 0 0 {name=l50 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 1820 550 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {resets outp, 0.5 um2 for offset} 1760 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 520 0 0 {name=M14 W=2.0 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2500 520 0 0 {name=l54 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 2540 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matches M13} 2480 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=M15 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 30 0 1 {name=l57 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2860 0 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2900 -30 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives latch tail} 2840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 260 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 230 0 1 {name=l61 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2860 260 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2900 290 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 260 0 1 {name=l64 sig_type=std_logic lab=vss}
T {half the PMOS width} 2840 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 30 0 1 {name=l65 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 3220 0 0 0 {name=l66 sig_type=std_logic lab=cal}
C {lab_pin.sym} 3260 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {minimum, static} 3200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 260 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 230 0 1 {name=l69 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 3220 260 0 0 {name=l70 sig_type=std_logic lab=cal}
C {lab_pin.sym} 3260 290 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 260 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum, static} 3200 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M19 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l73 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 1040 0 0 {name=l74 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 20 1070 0 1 {name=l75 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 1040 0 1 {name=l76 sig_type=std_logic lab=gate_p}
T {lvt, body in deep n-well} -40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1040 0 0 {name=M20 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l77 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 1040 0 0 {name=l78 sig_type=std_logic lab=cal}
C {lab_pin.sym} 380 1010 0 1 {name=l79 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 380 1040 0 1 {name=l80 sig_type=std_logic lab=gate_p}
T {lvt, own n-well} 320 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1040 0 0 {name=M21 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l81 sig_type=std_logic lab=refp}
C {lab_pin.sym} 700 1040 0 0 {name=l82 sig_type=std_logic lab=cal}
C {lab_pin.sym} 740 1070 0 1 {name=l83 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 740 1040 0 1 {name=l84 sig_type=std_logic lab=gate_p}
T {matches M19} 680 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1040 0 0 {name=M22 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l85 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1060 1040 0 0 {name=l86 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1100 1010 0 1 {name=l87 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1100 1040 0 1 {name=l88 sig_type=std_logic lab=gate_p}
T {matches M20} 1040 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1040 0 0 {name=M23 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l89 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 1040 0 0 {name=l90 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1460 1070 0 1 {name=l91 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1460 1040 0 1 {name=l92 sig_type=std_logic lab=gate_n}
T {matches M19} 1400 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1040 0 0 {name=M24 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l93 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1780 1040 0 0 {name=l94 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1820 1010 0 1 {name=l95 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1820 1040 0 1 {name=l96 sig_type=std_logic lab=gate_n}
T {matches M20} 1760 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 1040 0 0 {name=M25 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 1010 0 1 {name=l97 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2140 1040 0 0 {name=l98 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2180 1070 0 1 {name=l99 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2180 1040 0 1 {name=l100 sig_type=std_logic lab=gate_n}
T {matches M19} 2120 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1040 0 0 {name=M26 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 1070 0 1 {name=l101 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2500 1040 0 0 {name=l102 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2540 1010 0 1 {name=l103 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2540 1040 0 1 {name=l104 sig_type=std_logic lab=gate_n}
T {matches M20} 2480 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 1040 0 0 {name=M59 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 1010 0 1 {name=l105 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2860 1040 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 1070 0 1 {name=l107 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 2900 1040 0 1 {name=l108 sig_type=std_logic lab=gate_refn}
T {always on, matches M19} 2840 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 1040 0 0 {name=M60 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3260 1070 0 1 {name=l109 sig_type=std_logic lab=refn}
C {lab_pin.sym} 3220 1040 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 1010 0 1 {name=l111 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 3260 1040 0 1 {name=l112 sig_type=std_logic lab=gate_refn}
T {always on, matches M20} 3200 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1040 0 0 {name=M61 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1010 0 1 {name=l113 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3580 1040 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1070 0 1 {name=l115 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 3620 1040 0 1 {name=l116 sig_type=std_logic lab=gate_refp}
T {always on, matches M19} 3560 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3960 1040 0 0 {name=M62 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3980 1070 0 1 {name=l117 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3940 1040 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 1010 0 1 {name=l119 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 3980 1040 0 1 {name=l120 sig_type=std_logic lab=gate_refp}
T {always on, matches M20} 3920 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4320 1040 0 0 {name=M63 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4340 1010 0 1 {name=l121 sig_type=std_logic lab=refn}
C {lab_pin.sym} 4300 1040 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 1070 0 1 {name=l123 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 4340 1040 0 1 {name=l124 sig_type=std_logic lab=gate_refn}
T {always off, matches M21} 4280 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 1040 0 0 {name=M64 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4700 1070 0 1 {name=l125 sig_type=std_logic lab=refn}
C {lab_pin.sym} 4660 1040 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4700 1010 0 1 {name=l127 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 4700 1040 0 1 {name=l128 sig_type=std_logic lab=gate_refn}
T {always off, matches M22} 4640 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5040 1040 0 0 {name=M65 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5060 1010 0 1 {name=l129 sig_type=std_logic lab=refp}
C {lab_pin.sym} 5020 1040 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5060 1070 0 1 {name=l131 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 5060 1040 0 1 {name=l132 sig_type=std_logic lab=gate_refp}
T {always off, matches M21} 5000 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 1040 0 0 {name=M66 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 1070 0 1 {name=l133 sig_type=std_logic lab=refp}
C {lab_pin.sym} 5380 1040 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 1010 0 1 {name=l135 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 5420 1040 0 1 {name=l136 sig_type=std_logic lab=gate_refp}
T {always off, matches M22} 5360 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l137 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} -20 1560 0 0 {name=l138 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 1530 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {scaled with weight to hold plates} -40 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M28 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l141 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} -20 1820 0 0 {name=l142 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 1850 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l144 sig_type=std_logic lab=vss}
T {scaled with weight to hold plates} -40 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1560 0 0 {name=M29 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1590 0 1 {name=l145 sig_type=std_logic lab=trim0_d}
C {lab_pin.sym} 340 1560 0 0 {name=l146 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 380 1530 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1560 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {matches Di+ plate drive} 320 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1820 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1790 0 1 {name=l149 sig_type=std_logic lab=trim0_d}
C {lab_pin.sym} 340 1820 0 0 {name=l150 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 380 1850 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1820 0 1 {name=l152 sig_type=std_logic lab=vss}
T {matches Di+ plate drive} 320 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l153 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 700 1560 0 0 {name=l154 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 740 1590 0 1 {name=l155 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 740 1560 0 1 {name=l156 sig_type=std_logic lab=vss}
T {1 unit on Di+} 680 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=M32 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l157 sig_type=std_logic lab=trim0_d}
C {lab_pin.sym} 700 1820 0 0 {name=l158 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 740 1850 0 1 {name=l159 sig_type=std_logic lab=trim0_d}
C {lab_pin.sym} 740 1820 0 1 {name=l160 sig_type=std_logic lab=vss}
T {1 unit on Di-} 680 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1560 0 0 {name=M33 W=0.5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1590 0 1 {name=l161 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1060 1560 0 0 {name=l162 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1100 1530 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1560 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {scaled with weight to hold plates} 1040 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1820 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 1 {name=l165 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1060 1820 0 0 {name=l166 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1100 1850 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1820 0 1 {name=l168 sig_type=std_logic lab=vss}
T {scaled with weight to hold plates} 1040 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1560 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 1 {name=l169 sig_type=std_logic lab=trim1_d}
C {lab_pin.sym} 1420 1560 0 0 {name=l170 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1460 1530 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1560 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {matches Di+ plate drive} 1400 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1820 0 0 {name=M36 W=0.5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l173 sig_type=std_logic lab=trim1_d}
C {lab_pin.sym} 1420 1820 0 0 {name=l174 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1460 1850 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1820 0 1 {name=l176 sig_type=std_logic lab=vss}
T {matches Di+ plate drive} 1400 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=M37 W=0.5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l177 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1780 1560 0 0 {name=l178 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 1820 1590 0 1 {name=l179 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1820 1560 0 1 {name=l180 sig_type=std_logic lab=vss}
T {2 units on Di+} 1760 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1820 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 1 {name=l181 sig_type=std_logic lab=trim1_d}
C {lab_pin.sym} 1780 1820 0 0 {name=l182 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 1820 1850 0 1 {name=l183 sig_type=std_logic lab=trim1_d}
C {lab_pin.sym} 1820 1820 0 1 {name=l184 sig_type=std_logic lab=vss}
T {2 units on Di-} 1760 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1560 0 0 {name=M39 W=0.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1590 0 1 {name=l185 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2140 1560 0 0 {name=l186 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2180 1530 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1560 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {scaled with weight to hold plates} 2120 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1820 0 0 {name=M40 W=0.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1790 0 1 {name=l189 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2140 1820 0 0 {name=l190 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2180 1850 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1820 0 1 {name=l192 sig_type=std_logic lab=vss}
T {scaled with weight to hold plates} 2120 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1560 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1590 0 1 {name=l193 sig_type=std_logic lab=trim2_d}
C {lab_pin.sym} 2500 1560 0 0 {name=l194 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2540 1530 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1560 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {matches Di+ plate drive} 2480 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1820 0 0 {name=M42 W=0.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1790 0 1 {name=l197 sig_type=std_logic lab=trim2_d}
C {lab_pin.sym} 2500 1820 0 0 {name=l198 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2540 1850 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 1820 0 1 {name=l200 sig_type=std_logic lab=vss}
T {matches Di+ plate drive} 2480 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1560 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1530 0 1 {name=l201 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2860 1560 0 0 {name=l202 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 2900 1590 0 1 {name=l203 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2900 1560 0 1 {name=l204 sig_type=std_logic lab=vss}
T {4 units on Di+} 2840 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1820 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1790 0 1 {name=l205 sig_type=std_logic lab=trim2_d}
C {lab_pin.sym} 2860 1820 0 0 {name=l206 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 2900 1850 0 1 {name=l207 sig_type=std_logic lab=trim2_d}
C {lab_pin.sym} 2900 1820 0 1 {name=l208 sig_type=std_logic lab=vss}
T {4 units on Di-} 2840 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 1560 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1590 0 1 {name=l209 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 3220 1560 0 0 {name=l210 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3260 1530 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 1560 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {scaled with weight to hold plates} 3200 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1820 0 0 {name=M46 W=0.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 1790 0 1 {name=l213 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 3220 1820 0 0 {name=l214 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3260 1850 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 1820 0 1 {name=l216 sig_type=std_logic lab=vss}
T {scaled with weight to hold plates} 3200 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1560 0 0 {name=M47 W=0.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1590 0 1 {name=l217 sig_type=std_logic lab=trim3_d}
C {lab_pin.sym} 3580 1560 0 0 {name=l218 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 3620 1530 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1560 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {matches Di+ plate drive} 3560 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1820 0 0 {name=M48 W=0.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1790 0 1 {name=l221 sig_type=std_logic lab=trim3_d}
C {lab_pin.sym} 3580 1820 0 0 {name=l222 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 3620 1850 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1820 0 1 {name=l224 sig_type=std_logic lab=vss}
T {matches Di+ plate drive} 3560 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 1560 0 0 {name=M49 W=0.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1530 0 1 {name=l225 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 3940 1560 0 0 {name=l226 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 3980 1590 0 1 {name=l227 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 3980 1560 0 1 {name=l228 sig_type=std_logic lab=vss}
T {8 units on Di+} 3920 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 1820 0 0 {name=M50 W=0.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1790 0 1 {name=l229 sig_type=std_logic lab=trim3_d}
C {lab_pin.sym} 3940 1820 0 0 {name=l230 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 3980 1850 0 1 {name=l231 sig_type=std_logic lab=trim3_d}
C {lab_pin.sym} 3980 1820 0 1 {name=l232 sig_type=std_logic lab=vss}
T {8 units on Di-} 3920 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 1560 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 1590 0 1 {name=l233 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 4300 1560 0 0 {name=l234 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 4340 1530 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4340 1560 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {scaled with weight to hold plates} 4280 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1820 0 0 {name=M52 W=0.5 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 1790 0 1 {name=l237 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 4300 1820 0 0 {name=l238 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 4340 1850 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 1820 0 1 {name=l240 sig_type=std_logic lab=vss}
T {scaled with weight to hold plates} 4280 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 1560 0 0 {name=M53 W=0.5 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 1590 0 1 {name=l241 sig_type=std_logic lab=trim4_d}
C {lab_pin.sym} 4660 1560 0 0 {name=l242 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 4700 1530 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4700 1560 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {matches Di+ plate drive} 4640 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 1820 0 0 {name=M54 W=0.5 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 1790 0 1 {name=l245 sig_type=std_logic lab=trim4_d}
C {lab_pin.sym} 4660 1820 0 0 {name=l246 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 4700 1850 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 1820 0 1 {name=l248 sig_type=std_logic lab=vss}
T {matches Di+ plate drive} 4640 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 1560 0 0 {name=M55 W=0.5 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5060 1530 0 1 {name=l249 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 5020 1560 0 0 {name=l250 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 5060 1590 0 1 {name=l251 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 5060 1560 0 1 {name=l252 sig_type=std_logic lab=vss}
T {16 units on Di+} 5000 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 1820 0 0 {name=M56 W=0.5 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5060 1790 0 1 {name=l253 sig_type=std_logic lab=trim4_d}
C {lab_pin.sym} 5020 1820 0 0 {name=l254 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 5060 1850 0 1 {name=l255 sig_type=std_logic lab=trim4_d}
C {lab_pin.sym} 5060 1820 0 1 {name=l256 sig_type=std_logic lab=vss}
T {16 units on Di-} 5000 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1560 0 0 {name=M57 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1530 0 1 {name=l257 sig_type=std_logic lab=cal}
C {lab_pin.sym} 5380 1560 0 0 {name=l258 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 5420 1590 0 1 {name=l259 sig_type=std_logic lab=cal}
C {lab_pin.sym} 5420 1560 0 1 {name=l260 sig_type=std_logic lab=vss}
T {half step, on when cal low} 5360 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1820 0 0 {name=M58 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1790 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 1820 0 0 {name=l262 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 5420 1850 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 1820 0 1 {name=l264 sig_type=std_logic lab=vss}
T {always off, balances M57} 5360 1865 0 0 0.2 0.2 {}
C {capa.sym} 0 2340 0 0 {name=C1 m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2310 0 1 {name=l265 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 0 2370 0 1 {name=l266 sig_type=std_logic lab=vss}
T {wire load estimate} -40 2385 0 0 0.2 0.2 {}
C {capa.sym} 360 2340 0 0 {name=C2 m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 2310 0 1 {name=l267 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 360 2370 0 1 {name=l268 sig_type=std_logic lab=vss}
T {wire load estimate} 320 2385 0 0 0.2 0.2 {}
C {capa.sym} 720 2340 0 0 {name=C3 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 2310 0 1 {name=l269 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 2370 0 1 {name=l270 sig_type=std_logic lab=vss}
T {wire load estimate} 680 2385 0 0 0.2 0.2 {}
C {capa.sym} 1080 2340 0 0 {name=C4 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 2310 0 1 {name=l271 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1080 2370 0 1 {name=l272 sig_type=std_logic lab=vss}
T {wire load estimate} 1040 2385 0 0 0.2 0.2 {}
C {capa.sym} 1440 2340 0 0 {name=C5 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 2310 0 1 {name=l273 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1440 2370 0 1 {name=l274 sig_type=std_logic lab=vss}
T {wire load estimate} 1400 2385 0 0 0.2 0.2 {}
C {capa.sym} 1800 2340 0 0 {name=C6 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2310 0 1 {name=l275 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1800 2370 0 1 {name=l276 sig_type=std_logic lab=vss}
T {wire load estimate} 1760 2385 0 0 0.2 0.2 {}
C {capa.sym} 2160 2340 0 0 {name=C7 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2160 2310 0 1 {name=l277 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2160 2370 0 1 {name=l278 sig_type=std_logic lab=vss}
T {wire load estimate} 2120 2385 0 0 0.2 0.2 {}
C {capa.sym} 2520 2340 0 0 {name=C8 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2520 2310 0 1 {name=l279 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 2520 2370 0 1 {name=l280 sig_type=std_logic lab=vss}
T {wire load estimate} 2480 2385 0 0 0.2 0.2 {}
C {capa.sym} 2880 2340 0 0 {name=C9 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2880 2310 0 1 {name=l281 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 2880 2370 0 1 {name=l282 sig_type=std_logic lab=vss}
T {wire load estimate} 2840 2385 0 0 0.2 0.2 {}
