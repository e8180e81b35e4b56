v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 30 0 0 {name=p2 lab=cal}
C {ipin.sym} -200 60 0 0 {name=p3 lab=ready}
C {opin.sym} -200 90 0 0 {name=p4 lab=track}
C {opin.sym} -200 120 0 0 {name=p5 lab=track_b}
C {opin.sym} -200 150 0 0 {name=p6 lab=coarse_clk}
C {opin.sym} -200 180 0 0 {name=p7 lab=fine_clk}
C {opin.sym} -200 210 0 0 {name=p8 lab=subtract}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l1 sig_type=std_logic lab=clk_inv}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {drives track gate} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l5 sig_type=std_logic lab=clk_inv}
C {lab_pin.sym} 520 100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 560 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {drives track gate} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=M3 W=0.84 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l9 sig_type=std_logic lab=cal_slow1}
C {lab_pin.sym} 860 100 0 0 {name=l10 sig_type=std_logic lab=cal}
C {lab_pin.sym} 900 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {long gate, delays subtract enable} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=M4 W=0.42 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l13 sig_type=std_logic lab=cal_slow1}
C {lab_pin.sym} 1200 100 0 0 {name=l14 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1240 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {long gate, delays subtract enable} 1180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 100 0 0 {name=M5 W=0.84 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l17 sig_type=std_logic lab=cal_slow2}
C {lab_pin.sym} 1540 100 0 0 {name=l18 sig_type=std_logic lab=cal_slow1}
C {lab_pin.sym} 1580 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {long gate, delays subtract enable} 1520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M6 W=0.42 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l21 sig_type=std_logic lab=cal_slow2}
C {lab_pin.sym} 1880 100 0 0 {name=l22 sig_type=std_logic lab=cal_slow1}
C {lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long gate, delays subtract enable} 1860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 130 0 1 {name=l25 sig_type=std_logic lab=cal_inv}
C {lab_pin.sym} 2220 100 0 0 {name=l26 sig_type=std_logic lab=cal_slow2}
C {lab_pin.sym} 2260 70 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {static during conversion} 2200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l29 sig_type=std_logic lab=cal_inv}
C {lab_pin.sym} 2560 100 0 0 {name=l30 sig_type=std_logic lab=cal_slow2}
C {lab_pin.sym} 2600 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {static during conversion} 2540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l33 sig_type=std_logic lab=track_logic}
C {lab_pin.sym} 180 320 0 0 {name=l34 sig_type=std_logic lab=clk_inv}
C {lab_pin.sym} 220 350 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {prompt hold edge} 160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 320 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 290 0 1 {name=l37 sig_type=std_logic lab=track_logic}
C {lab_pin.sym} 520 320 0 0 {name=l38 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 560 350 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum} 500 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 290 0 1 {name=l41 sig_type=std_logic lab=track_logic}
C {lab_pin.sym} 860 320 0 0 {name=l42 sig_type=std_logic lab=cal}
C {lab_pin.sym} 900 350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 320 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum} 840 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 320 0 0 {name=M12 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 350 0 1 {name=l45 sig_type=std_logic lab=track_p1}
C {lab_pin.sym} 1200 320 0 0 {name=l46 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1240 290 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 320 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {3-high stack, slow rise allowed} 1180 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 320 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l49 sig_type=std_logic lab=track_p2}
C {lab_pin.sym} 1540 320 0 0 {name=l50 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 1580 290 0 1 {name=l51 sig_type=std_logic lab=track_p1}
C {lab_pin.sym} 1580 320 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {3-high stack, slow rise allowed} 1520 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 320 0 0 {name=M14 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 350 0 1 {name=l53 sig_type=std_logic lab=track_logic}
C {lab_pin.sym} 1880 320 0 0 {name=l54 sig_type=std_logic lab=clk_inv}
C {lab_pin.sym} 1920 290 0 1 {name=l55 sig_type=std_logic lab=track_p2}
C {lab_pin.sym} 1920 320 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {3-high stack, slow rise allowed} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 320 0 0 {name=M15 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 350 0 1 {name=l57 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 2220 320 0 0 {name=l58 sig_type=std_logic lab=track_logic}
C {lab_pin.sym} 2260 290 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 320 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {predriver, fanout four} 2200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 320 0 0 {name=M16 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 290 0 1 {name=l61 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 2560 320 0 0 {name=l62 sig_type=std_logic lab=track_logic}
C {lab_pin.sym} 2600 350 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 320 0 1 {name=l64 sig_type=std_logic lab=vss}
T {predriver, fanout four} 2540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M17 W=3.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l65 sig_type=std_logic lab=track_pass}
C {lab_pin.sym} 180 540 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 570 0 1 {name=l67 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 220 540 0 1 {name=l68 sig_type=std_logic lab=vss}
T {matches track_b inverter delay} 160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 540 0 0 {name=M18 W=3.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 570 0 1 {name=l69 sig_type=std_logic lab=track_pass}
C {lab_pin.sym} 520 540 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 510 0 1 {name=l71 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 560 540 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {matches track_b inverter delay} 500 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 540 0 0 {name=M19 W=12.0 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l73 sig_type=std_logic lab=track}
C {lab_pin.sym} 860 540 0 0 {name=l74 sig_type=std_logic lab=track_pass}
C {lab_pin.sym} 900 510 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 540 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {150 fF sampler gates, prompt hold} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 540 0 0 {name=M20 W=6.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 510 0 1 {name=l77 sig_type=std_logic lab=track}
C {lab_pin.sym} 1200 540 0 0 {name=l78 sig_type=std_logic lab=track_pass}
C {lab_pin.sym} 1240 570 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 540 0 1 {name=l80 sig_type=std_logic lab=vss}
T {150 fF sampler gates, prompt hold} 1180 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 540 0 0 {name=M21 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l81 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 1540 540 0 0 {name=l82 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 1580 510 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 540 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {predriver, fanout four} 1520 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 540 0 0 {name=M22 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l85 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 1880 540 0 0 {name=l86 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 1920 570 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 540 0 1 {name=l88 sig_type=std_logic lab=vss}
T {predriver, fanout four} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 540 0 0 {name=M23 W=12.0 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 570 0 1 {name=l89 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 2220 540 0 0 {name=l90 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 2260 510 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 540 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {150 fF sampler gates, prompt hold} 2200 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 540 0 0 {name=M24 W=6.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 510 0 1 {name=l93 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 2560 540 0 0 {name=l94 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 2600 570 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 540 0 1 {name=l96 sig_type=std_logic lab=vss}
T {150 fF sampler gates, prompt hold} 2540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M25 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l97 sig_type=std_logic lab=strobe_pre}
C {lab_pin.sym} 180 760 0 0 {name=l98 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 790 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 760 0 1 {name=l100 sig_type=std_logic lab=vss}
T {prompt strobe edge} 160 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 760 0 0 {name=M26 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 730 0 1 {name=l101 sig_type=std_logic lab=strobe_pre}
C {lab_pin.sym} 520 760 0 0 {name=l102 sig_type=std_logic lab=track}
C {lab_pin.sym} 560 790 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 760 0 1 {name=l104 sig_type=std_logic lab=vss}
T {prompt strobe edge} 500 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 760 0 0 {name=M27 W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 790 0 1 {name=l105 sig_type=std_logic lab=strobe_pre_p0}
C {lab_pin.sym} 860 760 0 0 {name=l106 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 730 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 760 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {2-high stack sized up} 840 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 760 0 0 {name=M28 W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 790 0 1 {name=l109 sig_type=std_logic lab=strobe_pre}
C {lab_pin.sym} 1200 760 0 0 {name=l110 sig_type=std_logic lab=track}
C {lab_pin.sym} 1240 730 0 1 {name=l111 sig_type=std_logic lab=strobe_pre_p0}
C {lab_pin.sym} 1240 760 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {2-high stack sized up} 1180 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 760 0 0 {name=M29 W=3.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 790 0 1 {name=l113 sig_type=std_logic lab=strobe_inv}
C {lab_pin.sym} 1540 760 0 0 {name=l114 sig_type=std_logic lab=strobe_pre}
C {lab_pin.sym} 1580 730 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 760 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {predriver, fanout four} 1520 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 760 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 730 0 1 {name=l117 sig_type=std_logic lab=strobe_inv}
C {lab_pin.sym} 1880 760 0 0 {name=l118 sig_type=std_logic lab=strobe_pre}
C {lab_pin.sym} 1920 790 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 760 0 1 {name=l120 sig_type=std_logic lab=vss}
T {predriver, fanout four} 1860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 760 0 0 {name=M31 W=8.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 790 0 1 {name=l121 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 2220 760 0 0 {name=l122 sig_type=std_logic lab=strobe_inv}
C {lab_pin.sym} 2260 730 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 760 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {seven comparators and logic} 2200 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 760 0 0 {name=M32 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 730 0 1 {name=l125 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 2560 760 0 0 {name=l126 sig_type=std_logic lab=strobe_inv}
C {lab_pin.sym} 2600 790 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 760 0 1 {name=l128 sig_type=std_logic lab=vss}
T {seven comparators and logic} 2540 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l129 sig_type=std_logic lab=timer_drive}
C {lab_pin.sym} 180 980 0 0 {name=l130 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 220 950 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 980 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {far stronger than the RC} 160 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 980 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 950 0 1 {name=l133 sig_type=std_logic lab=timer_drive}
C {lab_pin.sym} 520 980 0 0 {name=l134 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 560 1010 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 980 0 1 {name=l136 sig_type=std_logic lab=vss}
T {far stronger than the RC} 500 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 980 0 0 {name=R1 L=72.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 950 0 1 {name=l137 sig_type=std_logic lab=timer_drive}
C {lab_pin.sym} 880 1010 0 1 {name=l138 sig_type=std_logic lab=timer_rc}
C {lab_pin.sym} 860 980 0 0 {name=l139 sig_type=std_logic lab=vss}
T {1.6 ns time-out at tt} 840 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 980 0 0 {name=C1 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l140 sig_type=std_logic lab=timer_rc}
C {lab_pin.sym} 1220 1010 0 1 {name=l141 sig_type=std_logic lab=vss}
T {time-out RC, bottom plate on vss} 1180 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 980 0 0 {name=M35 W=1.0 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l142 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 1540 980 0 0 {name=l143 sig_type=std_logic lab=timer_rc}
C {lab_pin.sym} 1580 950 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 980 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {long gate limits crowbar current} 1520 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 980 0 0 {name=M36 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 0 1 {name=l146 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 1880 980 0 0 {name=l147 sig_type=std_logic lab=timer_rc}
C {lab_pin.sym} 1920 1010 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 980 0 1 {name=l149 sig_type=std_logic lab=vss}
T {long gate limits crowbar current} 1860 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 980 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 1 {name=l150 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 2220 980 0 0 {name=l151 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 2260 950 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 980 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {restores edge} 2200 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 980 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 950 0 1 {name=l154 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 2560 980 0 0 {name=l155 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 2600 1010 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 980 0 1 {name=l157 sig_type=std_logic lab=vss}
T {restores edge} 2540 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l158 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 180 1200 0 0 {name=l159 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 220 1170 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {restores edge} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1200 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1170 0 1 {name=l162 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 520 1200 0 0 {name=l163 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 560 1230 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1200 0 1 {name=l165 sig_type=std_logic lab=vss}
T {restores edge} 500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=M41 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l166 sig_type=std_logic lab=subtract_inv}
C {lab_pin.sym} 860 1200 0 0 {name=l167 sig_type=std_logic lab=ready}
C {lab_pin.sym} 900 1230 0 1 {name=l168 sig_type=std_logic lab=subtract_s1}
C {lab_pin.sym} 900 1200 0 1 {name=l169 sig_type=std_logic lab=vss}
T {3-high stack sized up} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1200 0 0 {name=M42 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1170 0 1 {name=l170 sig_type=std_logic lab=subtract_inv}
C {lab_pin.sym} 1200 1200 0 0 {name=l171 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 1240 1230 0 1 {name=l172 sig_type=std_logic lab=subtract_s1}
C {lab_pin.sym} 1240 1200 0 1 {name=l173 sig_type=std_logic lab=vss}
T {3-high stack sized up} 1180 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=M43 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l174 sig_type=std_logic lab=subtract_s1}
C {lab_pin.sym} 1540 1200 0 0 {name=l175 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 1580 1230 0 1 {name=l176 sig_type=std_logic lab=subtract_s2}
C {lab_pin.sym} 1580 1200 0 1 {name=l177 sig_type=std_logic lab=vss}
T {3-high stack sized up} 1520 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=M44 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l178 sig_type=std_logic lab=subtract_s2}
C {lab_pin.sym} 1880 1200 0 0 {name=l179 sig_type=std_logic lab=cal_inv}
C {lab_pin.sym} 1920 1230 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1200 0 1 {name=l181 sig_type=std_logic lab=vss}
T {3-high stack sized up} 1860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1200 0 0 {name=M45 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1230 0 1 {name=l182 sig_type=std_logic lab=subtract_p1}
C {lab_pin.sym} 2220 1200 0 0 {name=l183 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2260 1170 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1200 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {2-high stack sized up} 2200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 1200 0 0 {name=M46 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 1230 0 1 {name=l186 sig_type=std_logic lab=subtract_inv}
C {lab_pin.sym} 2560 1200 0 0 {name=l187 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 2600 1170 0 1 {name=l188 sig_type=std_logic lab=subtract_p1}
C {lab_pin.sym} 2600 1200 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {2-high stack sized up} 2540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1420 0 0 {name=M47 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1450 0 1 {name=l190 sig_type=std_logic lab=subtract_inv}
C {lab_pin.sym} 180 1420 0 0 {name=l191 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 220 1390 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1420 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {fall follows strobe} 160 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1420 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1450 0 1 {name=l194 sig_type=std_logic lab=subtract_inv}
C {lab_pin.sym} 520 1420 0 0 {name=l195 sig_type=std_logic lab=cal_inv}
C {lab_pin.sym} 560 1390 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1420 0 1 {name=l197 sig_type=std_logic lab=vdd}
T {static during conversion} 500 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1420 0 0 {name=M49 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1450 0 1 {name=l198 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 860 1420 0 0 {name=l199 sig_type=std_logic lab=subtract_inv}
C {lab_pin.sym} 900 1390 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1420 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {latch and two CDACs, 50 fF} 840 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1420 0 0 {name=M50 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1390 0 1 {name=l202 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 1200 1420 0 0 {name=l203 sig_type=std_logic lab=subtract_inv}
C {lab_pin.sym} 1240 1450 0 1 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1420 0 1 {name=l205 sig_type=std_logic lab=vss}
T {latch and two CDACs, 50 fF} 1180 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1420 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1450 0 1 {name=l206 sig_type=std_logic lab=settle_drive}
C {lab_pin.sym} 1540 1420 0 0 {name=l207 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 1580 1390 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1420 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {far stronger than the RC} 1520 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1420 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1390 0 1 {name=l210 sig_type=std_logic lab=settle_drive}
C {lab_pin.sym} 1880 1420 0 0 {name=l211 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 1920 1450 0 1 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1420 0 1 {name=l213 sig_type=std_logic lab=vss}
T {far stronger than the RC} 1860 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 1420 0 0 {name=R2 L=50.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 1390 0 1 {name=l214 sig_type=std_logic lab=settle_drive}
C {lab_pin.sym} 2240 1450 0 1 {name=l215 sig_type=std_logic lab=settle_rc}
C {lab_pin.sym} 2220 1420 0 0 {name=l216 sig_type=std_logic lab=vss}
T {1.25 ns settling at tt, after the code decode} 2200 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1420 0 0 {name=C2 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2580 1390 0 1 {name=l217 sig_type=std_logic lab=settle_rc}
C {lab_pin.sym} 2580 1450 0 1 {name=l218 sig_type=std_logic lab=vss}
T {settling RC, bottom plate on vss} 2540 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=M53 W=1.0 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l219 sig_type=std_logic lab=settle1}
C {lab_pin.sym} 180 1640 0 0 {name=l220 sig_type=std_logic lab=settle_rc}
C {lab_pin.sym} 220 1610 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1640 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {long gate limits crowbar current} 160 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1640 0 0 {name=M54 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1610 0 1 {name=l223 sig_type=std_logic lab=settle1}
C {lab_pin.sym} 520 1640 0 0 {name=l224 sig_type=std_logic lab=settle_rc}
C {lab_pin.sym} 560 1670 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1640 0 1 {name=l226 sig_type=std_logic lab=vss}
T {long gate limits crowbar current} 500 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1640 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1670 0 1 {name=l227 sig_type=std_logic lab=settle2}
C {lab_pin.sym} 860 1640 0 0 {name=l228 sig_type=std_logic lab=settle1}
C {lab_pin.sym} 900 1610 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1640 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {restores edge} 840 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1640 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1610 0 1 {name=l231 sig_type=std_logic lab=settle2}
C {lab_pin.sym} 1200 1640 0 0 {name=l232 sig_type=std_logic lab=settle1}
C {lab_pin.sym} 1240 1670 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1640 0 1 {name=l234 sig_type=std_logic lab=vss}
T {restores edge} 1180 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1640 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1670 0 1 {name=l235 sig_type=std_logic lab=settled}
C {lab_pin.sym} 1540 1640 0 0 {name=l236 sig_type=std_logic lab=settle2}
C {lab_pin.sym} 1580 1610 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1640 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {restores edge} 1520 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1640 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1610 0 1 {name=l239 sig_type=std_logic lab=settled}
C {lab_pin.sym} 1880 1640 0 0 {name=l240 sig_type=std_logic lab=settle2}
C {lab_pin.sym} 1920 1670 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1640 0 1 {name=l242 sig_type=std_logic lab=vss}
T {restores edge} 1860 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1640 0 0 {name=M59 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1610 0 1 {name=l243 sig_type=std_logic lab=fine_inv}
C {lab_pin.sym} 2220 1640 0 0 {name=l244 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2260 1670 0 1 {name=l245 sig_type=std_logic lab=fine_s1}
C {lab_pin.sym} 2260 1640 0 1 {name=l246 sig_type=std_logic lab=vss}
T {2-high stack, equal edges} 2200 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1640 0 0 {name=M60 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 1610 0 1 {name=l247 sig_type=std_logic lab=fine_inv}
C {lab_pin.sym} 2560 1640 0 0 {name=l248 sig_type=std_logic lab=settled}
C {lab_pin.sym} 2600 1670 0 1 {name=l249 sig_type=std_logic lab=fine_s1}
C {lab_pin.sym} 2600 1640 0 1 {name=l250 sig_type=std_logic lab=vss}
T {2-high stack, equal edges} 2540 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1860 0 0 {name=M61 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l251 sig_type=std_logic lab=fine_s1}
C {lab_pin.sym} 180 1860 0 0 {name=l252 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 220 1890 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1860 0 1 {name=l254 sig_type=std_logic lab=vss}
T {2-high stack, equal edges} 160 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1860 0 0 {name=M62 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1890 0 1 {name=l255 sig_type=std_logic lab=fine_p1}
C {lab_pin.sym} 520 1860 0 0 {name=l256 sig_type=std_logic lab=cal}
C {lab_pin.sym} 560 1830 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1860 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {2-high stack, equal edges} 500 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1860 0 0 {name=M63 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1890 0 1 {name=l259 sig_type=std_logic lab=fine_inv}
C {lab_pin.sym} 860 1860 0 0 {name=l260 sig_type=std_logic lab=settled}
C {lab_pin.sym} 900 1830 0 1 {name=l261 sig_type=std_logic lab=fine_p1}
C {lab_pin.sym} 900 1860 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {2-high stack, equal edges} 840 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1860 0 0 {name=M64 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1890 0 1 {name=l263 sig_type=std_logic lab=fine_inv}
C {lab_pin.sym} 1200 1860 0 0 {name=l264 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 1240 1830 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1860 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {fall follows strobe} 1180 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1860 0 0 {name=M65 W=8.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1890 0 1 {name=l267 sig_type=std_logic lab=fine_clk}
C {lab_pin.sym} 1540 1860 0 0 {name=l268 sig_type=std_logic lab=fine_inv}
C {lab_pin.sym} 1580 1830 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1860 0 1 {name=l270 sig_type=std_logic lab=vdd}
T {seven comparators} 1520 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1860 0 0 {name=M66 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1830 0 1 {name=l271 sig_type=std_logic lab=fine_clk}
C {lab_pin.sym} 1880 1860 0 0 {name=l272 sig_type=std_logic lab=fine_inv}
C {lab_pin.sym} 1920 1890 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1860 0 1 {name=l274 sig_type=std_logic lab=vss}
T {seven comparators} 1860 1910 0 0 0.2 0.2 {}
C {capa.sym} 2240 1860 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 1830 0 1 {name=l275 sig_type=std_logic lab=track}
C {lab_pin.sym} 2240 1890 0 1 {name=l276 sig_type=std_logic lab=vss}
T {wire load estimate} 2200 1910 0 0 0.2 0.2 {}
C {capa.sym} 2580 1860 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2580 1830 0 1 {name=l277 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 2580 1890 0 1 {name=l278 sig_type=std_logic lab=vss}
T {wire load estimate} 2540 1910 0 0 0.2 0.2 {}
C {capa.sym} 200 2080 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2050 0 1 {name=l279 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 200 2110 0 1 {name=l280 sig_type=std_logic lab=vss}
T {wire load estimate} 160 2130 0 0 0.2 0.2 {}
C {capa.sym} 540 2080 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 540 2050 0 1 {name=l281 sig_type=std_logic lab=fine_clk}
C {lab_pin.sym} 540 2110 0 1 {name=l282 sig_type=std_logic lab=vss}
T {wire load estimate} 500 2130 0 0 0.2 0.2 {}
C {capa.sym} 880 2080 0 0 {name=C7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 2050 0 1 {name=l283 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 880 2110 0 1 {name=l284 sig_type=std_logic lab=vss}
T {wire load estimate} 840 2130 0 0 0.2 0.2 {}
C {capa.sym} 1220 2080 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1220 2050 0 1 {name=l285 sig_type=std_logic lab=timer_rc}
C {lab_pin.sym} 1220 2110 0 1 {name=l286 sig_type=std_logic lab=vss}
T {wire load estimate} 1180 2130 0 0 0.2 0.2 {}
C {capa.sym} 1560 2080 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 2050 0 1 {name=l287 sig_type=std_logic lab=settle_rc}
C {lab_pin.sym} 1560 2110 0 1 {name=l288 sig_type=std_logic lab=vss}
T {wire load estimate} 1520 2130 0 0 0.2 0.2 {}
