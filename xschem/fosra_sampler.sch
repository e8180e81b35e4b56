v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {iopin.sym} -200 30 0 0 {name=p2 lab=out}
C {ipin.sym} -200 60 0 0 {name=p3 lab=track}
C {ipin.sym} -200 90 0 0 {name=p4 lab=track_b}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=200 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=pwell}
T {2.5x PMOS for flat common mode} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W=80 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=nwell}
T {carries the top of the range} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=pwell}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=track}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=pwell}
T {p-well follows input in track} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=pwell}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {p-well to vss in hold} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M5 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=nwell}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=nwell}
T {n-well follows input in track} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l21 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 240 220 0 0 {name=l22 sig_type=std_logic lab=track}
C {lab_pin.sym} 280 190 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {n-well to vdd in hold} 220 270 0 0 0.2 0.2 {}
C {capa.sym} 520 220 0 0 {name=C1 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 190 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 250 0 1 {name=l26 sig_type=std_logic lab=pwell}
T {well junction estimate} 480 270 0 0 0.2 0.2 {}
C {capa.sym} 780 220 0 0 {name=C2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 190 0 1 {name=l27 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 780 250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {well junction estimate} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C3 model=cap_mim_m3_1 W=7.69 L=7.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 470 0 1 {name=l30 sig_type=std_logic lab=track_b}
T {two Cu, rises with vdd} -40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l31 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 240 440 0 0 {name=l32 sig_type=std_logic lab=track}
C {lab_pin.sym} 280 470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l34 sig_type=std_logic lab=vss}
T {own edge, track_b lands late} 220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l36 sig_type=std_logic lab=track}
C {lab_pin.sym} 540 470 0 1 {name=l37 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 540 440 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {minimum} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M9 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l39 sig_type=std_logic lab=comp}
C {lab_pin.sym} 760 440 0 0 {name=l40 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 800 470 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l42 sig_type=std_logic lab=vss}
T {drops C4 before the strobe} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M10 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -20 660 0 0 {name=l44 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 20 690 0 1 {name=l45 sig_type=std_logic lab=comp}
C {lab_pin.sym} 20 660 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {recharges C4 in track} -40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 660 0 0 {name=C4 model=cap_mim_m3_1 W=5.68 L=5.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 260 690 0 1 {name=l48 sig_type=std_logic lab=comp}
T {1.5 V down, centres the plates} 220 710 0 0 0.2 0.2 {}
C {capa.sym} 520 660 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 630 0 1 {name=l49 sig_type=std_logic lab=comp}
C {lab_pin.sym} 520 690 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire load estimate} 480 710 0 0 0.2 0.2 {}
T {fosra_sampler.sch  Input sampler, lvt transmission gate} -200 -330 0 0 0.5 0.5 {}
T {The NMOS channel charge lowers the held plates by more as vdd rises. C3 returns} -200 -295 0 0 0.3 0.3 {}
T {charge that grows with vdd as track_b rises. C4 falls by vrefp as track falls,} -200 -265 0 0 0.3 0.3 {}
T {while the PMOS still conducts, and brings the held common mode back to the taps'.} -200 -235 0 0 0.3 0.3 {}
T {Both switch wells go to the rails in hold, so that the held top plate} -200 -205 0 0 0.3 0.3 {}
T {never forward-biases a junction while the input keeps moving.} -200 -175 0 0 0.3 0.3 {}
