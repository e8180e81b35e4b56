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
T {Calibration enable} -60 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 220 0 0 {name=l2 sig_type=std_logic lab=cal}
C {lab_pin.sym} 220 250 0 1 {name=l3 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 220 220 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum} 160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 220 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 190 0 1 {name=l5 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 520 220 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 560 250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum} 500 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 220 0 0 {name=M3 W=0.84 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 220 0 0 {name=l10 sig_type=std_logic lab=cal}
C {lab_pin.sym} 900 250 0 1 {name=l11 sig_type=std_logic lab=cal_slow1}
C {lab_pin.sym} 900 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {long gate, delays subtract enable} 840 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 220 0 0 {name=M4 W=0.42 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 190 0 1 {name=l13 sig_type=std_logic lab=cal_slow1}
C {lab_pin.sym} 1200 220 0 0 {name=l14 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1240 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {long gate, delays subtract enable} 1180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=M5 W=0.84 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 220 0 0 {name=l18 sig_type=std_logic lab=cal_slow1}
C {lab_pin.sym} 1580 250 0 1 {name=l19 sig_type=std_logic lab=cal_slow2}
C {lab_pin.sym} 1580 220 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {long gate, delays subtract enable} 1520 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=M6 W=0.42 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 190 0 1 {name=l21 sig_type=std_logic lab=cal_slow2}
C {lab_pin.sym} 1880 220 0 0 {name=l22 sig_type=std_logic lab=cal_slow1}
C {lab_pin.sym} 1920 250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long gate, delays subtract enable} 1860 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 220 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 190 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 220 0 0 {name=l26 sig_type=std_logic lab=cal_slow2}
C {lab_pin.sym} 2260 250 0 1 {name=l27 sig_type=std_logic lab=convert}
C {lab_pin.sym} 2260 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {static during conversion} 2200 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 220 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 190 0 1 {name=l29 sig_type=std_logic lab=convert}
C {lab_pin.sym} 2560 220 0 0 {name=l30 sig_type=std_logic lab=cal_slow2}
C {lab_pin.sym} 2600 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {static during conversion} 2540 270 0 0 0.2 0.2 {}
T {Track} -60 350 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=M9 W=6.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 560 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 590 0 1 {name=l35 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 220 560 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {one stage from clk to hold} 160 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 560 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 530 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 560 0 0 {name=l38 sig_type=std_logic lab=fine_n}
C {lab_pin.sym} 560 590 0 1 {name=l39 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 560 560 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {holds off track} 500 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 560 0 0 {name=M11 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 530 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 560 0 0 {name=l42 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 900 590 0 1 {name=l43 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 900 560 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {holds off track} 840 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 560 0 0 {name=M12 W=3.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 530 0 1 {name=l45 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 1200 560 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 590 0 1 {name=l47 sig_type=std_logic lab=track_s1}
C {lab_pin.sym} 1240 560 0 1 {name=l48 sig_type=std_logic lab=vss}
T {3x for three in series} 1180 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 560 0 0 {name=M13 W=3.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l49 sig_type=std_logic lab=track_s1}
C {lab_pin.sym} 1540 560 0 0 {name=l50 sig_type=std_logic lab=fine_n}
C {lab_pin.sym} 1580 590 0 1 {name=l51 sig_type=std_logic lab=track_s2}
C {lab_pin.sym} 1580 560 0 1 {name=l52 sig_type=std_logic lab=vss}
T {waits for fine reset} 1520 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 560 0 0 {name=M14 W=3.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l53 sig_type=std_logic lab=track_s2}
C {lab_pin.sym} 1880 560 0 0 {name=l54 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1920 590 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 560 0 1 {name=l56 sig_type=std_logic lab=vss}
T {3x for three in series} 1860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 560 0 0 {name=M15 W=3.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 530 0 1 {name=l57 sig_type=std_logic lab=track_pass}
C {lab_pin.sym} 2220 560 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 590 0 1 {name=l59 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 2260 560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {matches track_mid delay} 2200 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 560 0 0 {name=M16 W=3.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 530 0 1 {name=l61 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 2560 560 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 590 0 1 {name=l63 sig_type=std_logic lab=track_pass}
C {lab_pin.sym} 2600 560 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {matches track_mid delay} 2540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M17 W=8.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 780 0 0 {name=l66 sig_type=std_logic lab=track_pass}
C {lab_pin.sym} 220 810 0 1 {name=l67 sig_type=std_logic lab=track}
C {lab_pin.sym} 220 780 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {two samplers, fast fall} 160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 780 0 0 {name=M18 W=16.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 750 0 1 {name=l69 sig_type=std_logic lab=track}
C {lab_pin.sym} 520 780 0 0 {name=l70 sig_type=std_logic lab=track_pass}
C {lab_pin.sym} 560 810 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {two samplers, fast fall} 500 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 780 0 0 {name=M19 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 780 0 0 {name=l74 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 900 810 0 1 {name=l75 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 900 780 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {fast fall} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 780 0 0 {name=M20 W=8.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 750 0 1 {name=l77 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 1200 780 0 0 {name=l78 sig_type=std_logic lab=track_pre}
C {lab_pin.sym} 1240 810 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {fast fall} 1180 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 780 0 0 {name=M21 W=20.0 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 780 0 0 {name=l82 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 1580 810 0 1 {name=l83 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1580 780 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {two samplers, fast rise} 1520 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 780 0 0 {name=M22 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 1 {name=l85 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1880 780 0 0 {name=l86 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 1920 810 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 780 0 1 {name=l88 sig_type=std_logic lab=vss}
T {two samplers, fast rise} 1860 830 0 0 0.2 0.2 {}
T {Hold and strobes} -60 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1120 0 0 {name=M23 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l89 sig_type=std_logic lab=hold}
C {lab_pin.sym} 180 1120 0 0 {name=l90 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 1150 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1120 0 1 {name=l92 sig_type=std_logic lab=vss}
T {prompt end of hold} 160 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1120 0 0 {name=M24 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1090 0 1 {name=l93 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 1120 0 0 {name=l94 sig_type=std_logic lab=track}
C {lab_pin.sym} 560 1150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1120 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum} 500 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1120 0 0 {name=M25 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1090 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1120 0 0 {name=l98 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 1150 0 1 {name=l99 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 900 1120 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {2x for two in series} 840 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1120 0 0 {name=M26 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1090 0 1 {name=l101 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1200 1120 0 0 {name=l102 sig_type=std_logic lab=track}
C {lab_pin.sym} 1240 1150 0 1 {name=l103 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1240 1120 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {starts hold after track falls} 1180 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1120 0 0 {name=M27 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l105 sig_type=std_logic lab=coarse_n}
C {lab_pin.sym} 1540 1120 0 0 {name=l106 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 1150 0 1 {name=l107 sig_type=std_logic lab=coarse_s}
C {lab_pin.sym} 1580 1120 0 1 {name=l108 sig_type=std_logic lab=vss}
T {2x for two in series} 1520 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1120 0 0 {name=M28 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1090 0 1 {name=l109 sig_type=std_logic lab=coarse_s}
C {lab_pin.sym} 1880 1120 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1150 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1120 0 1 {name=l112 sig_type=std_logic lab=vss}
T {held on, keeps the non-overlap} 1860 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1120 0 0 {name=M29 W=3.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1090 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1120 0 0 {name=l114 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2260 1150 0 1 {name=l115 sig_type=std_logic lab=coarse_n}
C {lab_pin.sym} 2260 1120 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {prompt strobe reset} 2200 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1340 0 0 {name=M31 W=10.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1310 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1340 0 0 {name=l122 sig_type=std_logic lab=coarse_n}
C {lab_pin.sym} 220 1370 0 1 {name=l123 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 220 1340 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {seven comparators and timer} 160 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1340 0 0 {name=M32 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1310 0 1 {name=l125 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 520 1340 0 0 {name=l126 sig_type=std_logic lab=coarse_n}
C {lab_pin.sym} 560 1370 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1340 0 1 {name=l128 sig_type=std_logic lab=vss}
T {seven comparators and timer} 500 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1340 0 0 {name=M33 W=3.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1310 0 1 {name=l129 sig_type=std_logic lab=fine_n}
C {lab_pin.sym} 860 1340 0 0 {name=l130 sig_type=std_logic lab=hold}
C {lab_pin.sym} 900 1370 0 1 {name=l131 sig_type=std_logic lab=fine_s}
C {lab_pin.sym} 900 1340 0 1 {name=l132 sig_type=std_logic lab=vss}
T {2x for two in series} 840 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1340 0 0 {name=M34 W=3.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1310 0 1 {name=l133 sig_type=std_logic lab=fine_s}
C {lab_pin.sym} 1200 1340 0 0 {name=l134 sig_type=std_logic lab=settled}
C {lab_pin.sym} 1240 1370 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1340 0 1 {name=l136 sig_type=std_logic lab=vss}
T {2x for two in series} 1180 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1340 0 0 {name=M35 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1310 0 1 {name=l137 sig_type=std_logic lab=fine_s}
C {lab_pin.sym} 1540 1340 0 0 {name=l138 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1580 1370 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1340 0 1 {name=l140 sig_type=std_logic lab=vss}
T {every cycle in calibration} 1520 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1340 0 0 {name=M36 W=3.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1310 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1340 0 0 {name=l142 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1920 1370 0 1 {name=l143 sig_type=std_logic lab=fine_n}
C {lab_pin.sym} 1920 1340 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {prompt strobe reset} 1860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1340 0 0 {name=M37 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1310 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1340 0 0 {name=l146 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2260 1370 0 1 {name=l147 sig_type=std_logic lab=fine_p}
C {lab_pin.sym} 2260 1340 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {static} 2200 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 1340 0 0 {name=M38 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 1310 0 1 {name=l149 sig_type=std_logic lab=fine_p}
C {lab_pin.sym} 2560 1340 0 0 {name=l150 sig_type=std_logic lab=settled}
C {lab_pin.sym} 2600 1370 0 1 {name=l151 sig_type=std_logic lab=fine_n}
C {lab_pin.sym} 2600 1340 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {reset follows subtract} 2540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1560 0 0 {name=M39 W=8.0 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1560 0 0 {name=l154 sig_type=std_logic lab=fine_n}
C {lab_pin.sym} 220 1590 0 1 {name=l155 sig_type=std_logic lab=fine_clk}
C {lab_pin.sym} 220 1560 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {seven comparators} 160 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1560 0 0 {name=M40 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1530 0 1 {name=l157 sig_type=std_logic lab=fine_clk}
C {lab_pin.sym} 520 1560 0 0 {name=l158 sig_type=std_logic lab=fine_n}
C {lab_pin.sym} 560 1590 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1560 0 1 {name=l160 sig_type=std_logic lab=vss}
T {seven comparators} 500 1610 0 0 0.2 0.2 {}
T {Time-out} -60 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=M41 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1900 0 0 {name=l162 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 220 1930 0 1 {name=l163 sig_type=std_logic lab=timer}
C {lab_pin.sym} 220 1900 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {precharge, as comparator} 160 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1900 0 0 {name=M42 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1870 0 1 {name=l165 sig_type=std_logic lab=timer}
C {lab_pin.sym} 520 1900 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1930 0 1 {name=l167 sig_type=std_logic lab=timer_tail}
C {lab_pin.sym} 560 1900 0 1 {name=l168 sig_type=std_logic lab=vss}
T {long gate, flattens corners} 500 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1900 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1870 0 1 {name=l169 sig_type=std_logic lab=timer_tail}
C {lab_pin.sym} 860 1900 0 0 {name=l170 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 900 1930 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1900 0 1 {name=l172 sig_type=std_logic lab=vss}
T {tail, as comparator} 840 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1900 0 0 {name=M44 W=12.0 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1870 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1900 0 0 {name=l174 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1240 1930 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1900 0 1 {name=l176 sig_type=std_logic lab=vss}
T {time-out knob, as Di load} 1180 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1900 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1870 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1900 0 0 {name=l178 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1580 1930 0 1 {name=l179 sig_type=std_logic lab=timer_sense}
C {lab_pin.sym} 1580 1900 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {minimum} 1520 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1900 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1870 0 1 {name=l181 sig_type=std_logic lab=timer_sense}
C {lab_pin.sym} 1880 1900 0 0 {name=l182 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1920 1930 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1900 0 1 {name=l184 sig_type=std_logic lab=vss}
T {minimum} 1860 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1900 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1870 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1900 0 0 {name=l186 sig_type=std_logic lab=timer_sense}
C {lab_pin.sym} 2260 1930 0 1 {name=l187 sig_type=std_logic lab=timer_sense_b}
C {lab_pin.sym} 2260 1900 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {minimum} 2200 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1900 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 1870 0 1 {name=l189 sig_type=std_logic lab=timer_sense_b}
C {lab_pin.sym} 2560 1900 0 0 {name=l190 sig_type=std_logic lab=timer_sense}
C {lab_pin.sym} 2600 1930 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1900 0 1 {name=l192 sig_type=std_logic lab=vss}
T {minimum} 2540 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2120 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2090 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2120 0 0 {name=l194 sig_type=std_logic lab=timer_sense_b}
C {lab_pin.sym} 220 2150 0 1 {name=l195 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 220 2120 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {minimum} 160 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2120 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 2090 0 1 {name=l197 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 520 2120 0 0 {name=l198 sig_type=std_logic lab=timer_sense_b}
C {lab_pin.sym} 560 2150 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2120 0 1 {name=l200 sig_type=std_logic lab=vss}
T {minimum} 500 2170 0 0 0.2 0.2 {}
T {Subtract} -60 2250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2460 0 0 {name=M51 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l201 sig_type=std_logic lab=subtract_n}
C {lab_pin.sym} 180 2460 0 0 {name=l202 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 2490 0 1 {name=l203 sig_type=std_logic lab=subtract_s1}
C {lab_pin.sym} 220 2460 0 1 {name=l204 sig_type=std_logic lab=vss}
T {3x for three in series} 160 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2460 0 0 {name=M52 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 2430 0 1 {name=l205 sig_type=std_logic lab=subtract_s1}
C {lab_pin.sym} 520 2460 0 0 {name=l206 sig_type=std_logic lab=convert}
C {lab_pin.sym} 560 2490 0 1 {name=l207 sig_type=std_logic lab=subtract_s2}
C {lab_pin.sym} 560 2460 0 1 {name=l208 sig_type=std_logic lab=vss}
T {3x for three in series} 500 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2460 0 0 {name=M53 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2430 0 1 {name=l209 sig_type=std_logic lab=subtract_s2}
C {lab_pin.sym} 860 2460 0 0 {name=l210 sig_type=std_logic lab=ready}
C {lab_pin.sym} 900 2490 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2460 0 1 {name=l212 sig_type=std_logic lab=vss}
T {set by ready} 840 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2460 0 0 {name=M54 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2430 0 1 {name=l213 sig_type=std_logic lab=subtract_s2}
C {lab_pin.sym} 1200 2460 0 0 {name=l214 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 1240 2490 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 2460 0 1 {name=l216 sig_type=std_logic lab=vss}
T {set by time-out} 1180 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2460 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2430 0 1 {name=l217 sig_type=std_logic lab=subtract_s2}
C {lab_pin.sym} 1540 2460 0 0 {name=l218 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 1580 2490 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2460 0 1 {name=l220 sig_type=std_logic lab=vss}
T {holds to end of hold} 1520 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2460 0 0 {name=M56 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2430 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 2460 0 0 {name=l222 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1920 2490 0 1 {name=l223 sig_type=std_logic lab=subtract_n}
C {lab_pin.sym} 1920 2460 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {prompt reset} 1860 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2460 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 2430 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 2460 0 0 {name=l226 sig_type=std_logic lab=convert}
C {lab_pin.sym} 2260 2490 0 1 {name=l227 sig_type=std_logic lab=subtract_n}
C {lab_pin.sym} 2260 2460 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {static} 2200 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 2460 0 0 {name=M58 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 2430 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 2460 0 0 {name=l230 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2600 2490 0 1 {name=l231 sig_type=std_logic lab=subtract_p1}
C {lab_pin.sym} 2600 2460 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {stack of three} 2540 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2680 0 0 {name=M59 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2650 0 1 {name=l233 sig_type=std_logic lab=subtract_p1}
C {lab_pin.sym} 180 2680 0 0 {name=l234 sig_type=std_logic lab=timeout}
C {lab_pin.sym} 220 2710 0 1 {name=l235 sig_type=std_logic lab=subtract_p2}
C {lab_pin.sym} 220 2680 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {stack of three} 160 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2680 0 0 {name=M60 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 2650 0 1 {name=l237 sig_type=std_logic lab=subtract_p2}
C {lab_pin.sym} 520 2680 0 0 {name=l238 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 560 2710 0 1 {name=l239 sig_type=std_logic lab=subtract_n}
C {lab_pin.sym} 560 2680 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {stack of three} 500 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2680 0 0 {name=M61 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2650 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2680 0 0 {name=l242 sig_type=std_logic lab=subtract_n}
C {lab_pin.sym} 900 2710 0 1 {name=l243 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 900 2680 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {two CDACs and coarse logic} 840 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2680 0 0 {name=M62 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2650 0 1 {name=l245 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 1200 2680 0 0 {name=l246 sig_type=std_logic lab=subtract_n}
C {lab_pin.sym} 1240 2710 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 2680 0 1 {name=l248 sig_type=std_logic lab=vss}
T {two CDACs and coarse logic} 1180 2730 0 0 0.2 0.2 {}
T {Settling delay} -60 3030 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3240 0 0 {name=M69 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3210 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 3240 0 0 {name=l274 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 220 3270 0 1 {name=l275 sig_type=std_logic lab=settle}
C {lab_pin.sym} 220 3240 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {precharge while subtract low} 160 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3240 0 0 {name=M70 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 3210 0 1 {name=l277 sig_type=std_logic lab=settle}
C {lab_pin.sym} 520 3240 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 3270 0 1 {name=l279 sig_type=std_logic lab=settle_tail}
C {lab_pin.sym} 560 3240 0 1 {name=l280 sig_type=std_logic lab=vss}
T {long gate, tracks CDAC drive} 500 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 3240 0 0 {name=M71 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 3210 0 1 {name=l281 sig_type=std_logic lab=settle_tail}
C {lab_pin.sym} 860 3240 0 0 {name=l282 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 900 3270 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 3240 0 1 {name=l284 sig_type=std_logic lab=vss}
T {starts on subtract} 840 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 3240 0 0 {name=M72 W=7.0 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 3210 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 3240 0 0 {name=l286 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1240 3270 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 3240 0 1 {name=l288 sig_type=std_logic lab=vss}
T {settling knob} 1180 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3240 0 0 {name=M73 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3210 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 3240 0 0 {name=l290 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1580 3270 0 1 {name=l291 sig_type=std_logic lab=settle_sense}
C {lab_pin.sym} 1580 3240 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {minimum} 1520 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3240 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3210 0 1 {name=l293 sig_type=std_logic lab=settle_sense}
C {lab_pin.sym} 1880 3240 0 0 {name=l294 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1920 3270 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 3240 0 1 {name=l296 sig_type=std_logic lab=vss}
T {minimum} 1860 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3240 0 0 {name=M75 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 3210 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 3240 0 0 {name=l298 sig_type=std_logic lab=settle_sense}
C {lab_pin.sym} 2260 3270 0 1 {name=l299 sig_type=std_logic lab=settle_sense_b}
C {lab_pin.sym} 2260 3240 0 1 {name=l300 sig_type=std_logic lab=vdd}
T {minimum} 2200 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 3240 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 3210 0 1 {name=l301 sig_type=std_logic lab=settle_sense_b}
C {lab_pin.sym} 2560 3240 0 0 {name=l302 sig_type=std_logic lab=settle_sense}
C {lab_pin.sym} 2600 3270 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 3240 0 1 {name=l304 sig_type=std_logic lab=vss}
T {minimum} 2540 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3460 0 0 {name=M77 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3430 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 3460 0 0 {name=l306 sig_type=std_logic lab=settle_sense_b}
C {lab_pin.sym} 220 3490 0 1 {name=l307 sig_type=std_logic lab=settled}
C {lab_pin.sym} 220 3460 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {minimum} 160 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3460 0 0 {name=M78 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 3430 0 1 {name=l309 sig_type=std_logic lab=settled}
C {lab_pin.sym} 520 3460 0 0 {name=l310 sig_type=std_logic lab=settle_sense_b}
C {lab_pin.sym} 560 3490 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 3460 0 1 {name=l312 sig_type=std_logic lab=vss}
T {minimum} 500 3510 0 0 0.2 0.2 {}
T {Wire loads} -60 3590 0 0 0.4 0.4 {}
C {capa.sym} 200 3800 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 3770 0 1 {name=l313 sig_type=std_logic lab=track}
C {lab_pin.sym} 200 3830 0 1 {name=l314 sig_type=std_logic lab=vss}
T {wire load estimate} 160 3850 0 0 0.2 0.2 {}
C {capa.sym} 540 3800 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 540 3770 0 1 {name=l315 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 540 3830 0 1 {name=l316 sig_type=std_logic lab=vss}
T {wire load estimate} 500 3850 0 0 0.2 0.2 {}
C {capa.sym} 880 3800 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 3770 0 1 {name=l317 sig_type=std_logic lab=coarse_clk}
C {lab_pin.sym} 880 3830 0 1 {name=l318 sig_type=std_logic lab=vss}
T {wire load estimate} 840 3850 0 0 0.2 0.2 {}
C {capa.sym} 1220 3800 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1220 3770 0 1 {name=l319 sig_type=std_logic lab=fine_clk}
C {lab_pin.sym} 1220 3830 0 1 {name=l320 sig_type=std_logic lab=vss}
T {wire load estimate} 1180 3850 0 0 0.2 0.2 {}
C {capa.sym} 1560 3800 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 3770 0 1 {name=l321 sig_type=std_logic lab=subtract}
C {lab_pin.sym} 1560 3830 0 1 {name=l322 sig_type=std_logic lab=vss}
T {wire load estimate} 1520 3850 0 0 0.2 0.2 {}
C {capa.sym} 1900 3800 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 3770 0 1 {name=l323 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1900 3830 0 1 {name=l324 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 3850 0 0 0.2 0.2 {}
C {capa.sym} 2240 3800 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 3770 0 1 {name=l325 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2240 3830 0 1 {name=l326 sig_type=std_logic lab=vss}
T {wire load estimate} 2200 3850 0 0 0.2 0.2 {}
T {fosra_clockgen.sch  Non-overlapping phase and strobe generator} -200 -420 0 0 0.5 0.5 {}
T {Hold starts once track has fallen. Subtract is set by ready or by the time-out and then} -200 -360 0 0 0.3 0.3 {}
T {holds itself to the end of hold. Both strobes stay high until clk rises, because the coarse} -200 -330 0 0 0.3 0.3 {}
T {comparators' reset moves the plates' common mode by about 10 mV for up to 1.2 ns.} -200 -300 0 0 0.3 0.3 {}
T {The time-out copies the comparator's first stage, and the settling delay a discharge that} -200 -270 0 0 0.3 0.3 {}
T {tracks the CDAC drivers. Each is sized by one MOS capacitor (timer, settle).} -200 -240 0 0 0.3 0.3 {}
