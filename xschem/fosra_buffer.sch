v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 30 0 0 {name=p2 lab=out}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum input load} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 560 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum input load} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=M3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 100 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 900 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives trim line or bridge} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 100 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1240 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {drives trim line or bridge} 1180 150 0 0 0.2 0.2 {}
