comparator_offset
* ----------------------------------------------------------------------
* comparator_offset.sp  Offsets at own taps, held plates, before and after trim
* ----------------------------------------------------------------------
* Each comparator sees its inputs as the converter holds them: sampled
* through a switch that opens before the strobe onto 2.2 pF / 7 per side.
* The sources follow the common mode of the comparator's own taps within
* 0.2 ns, so the plates hold the taps' common mode at every hold edge and
* the trip points leave the drift of the ladder out. The taps rise by some
* 7 mV when cal falls and drain over some 40 ns, and a slower follower
* also averages the strobe kicks, which left the held common mode up to
* 4 mV off and moved the outer thresholds by twice that
* (doc/failures.rst, note 39).
* The search runs on the sources, so the post script refers every trip
* point to the held plates against the taps at the last strobe.
* The controller runs with one vote per bit. make votes runs the product's
* nine, which ended on the same fourteen codes and trip points
* (doc/failures.rst, note 32).

.param period = 10n
.param t_rel  = 54.5n
.param cm_c1=0 cm_c2=0 cm_c3=0 cm_c4=0 cm_c5=0 cm_c6=0 cm_c7=0
.param cm_f1=0 cm_f2=0 cm_f3=0 cm_f4=0 cm_f5=0 cm_f6=0 cm_f7=0

* -- Supplies and references -------------------------------------------
vsupply   vdd     0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp     vrefp_s vrefp 10
rrefn     vrefn_s vrefn 10
xladder vrefp vrefn vmid cp1 cp2 cp3 cn1 cn2 cn3 fp1 fp2 fp3 fn1 fn2 fn3 0 fosra_ladder

* -- Clock, strobe, track and reset -------------------------------------
* The strobe copies the clock generator in calibration: high from 200 ps
* after clk falls to 200 ps after clk rises. The plates track while clk is
* high and are held from clk fall.
vclk    clk_s    0 pulse(0 {vdd} 5n 50p 50p 4.95n {period})
rclk    clk_s    clk 50
vstrobe strobe_s 0 pulse({vdd} 0 5.2n 50p 50p 4.95n {period})
rstrobe strobe_s strobe 50
vtrack  track_s  0 pulse(0 {vdd} 5.3n 300p 300p 4.1n {period})
rtrack  track_s  track 100
vtrackb trackb_s 0 pulse({vdd} 0 5.3n 300p 300p 4.1n {period})
rtrackb trackb_s track_b 100
vrst    rst_s    0 pwl(0 0 {t_rel} 0 't_rel + 50p' {vdd})
vprime  prime    0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst    rst_s    rst_n 50
* cal reaches the comparators only from the release on
ven en 0 pwl(0 0 't_rel - 1n' 0 't_rel - 0.95n' {vdd})

* -- Search windows ------------------------------------------------------
* untrimmed: five decisions at the clk rises from 15 ns, +-64 mV full scale,
* which places the trip within 2 mV
* trimmed: six decisions at the clk rises from 115 ns, +-12 mV full scale,
* which places it within 0.19 mV
vrun   run   0 pwl(0 0 12n 0 12.05n {vdd} 59.5n {vdd} 59.55n 0 108n 0 108.05n {vdd} 169.5n {vdd} 169.55n 0)
vrange range 0 pwl(0 64m 106n 64m 106.05n 12m)

* -- Positions -----------------------------------------------------------
* The plates and their switches stand for the top plates at 2.2 pF / 7
* per side. The switch bodies sit on the plate side, and the trim lines
* reach the comparator through a wire estimate.
.subckt plate_switch in out track track_b
xn out track   in out sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp out track_b in out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends

.subckt offset_position sp sn refp refn cal clk track track_b t4 t3 t2 t1 t0 outp vdd vss
xswp sp  inp track track_b plate_switch
xswn sn  inn track track_b plate_switch
xcp  inp vss sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 MF=1 m=1
xcn  inn vss sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5 MF=1 m=1
rt4  t4  t4_w 1k
ct4  t4_w vss 5f
rt3  t3  t3_w 1k
ct3  t3_w vss 5f
rt2  t2  t2_w 1k
ct2  t2_w vss 5f
rt1  t1  t1_w 1k
ct1  t1_w vss 5f
rt0  t0  t0_w 1k
ct0  t0_w vss 5f
xcmp inp inn refp refn cal clk t4_w t3_w t2_w t1_w t0_w outp outn vdd vss fosra_comparator
* next stage on outp, its copy on outn
cwp  outp vss 2f
cwn  outn vss 4f
.ends

* c1: refp cn3, refn cp3, search 0
bth_c1 th_c1_s 0 v = v(cn3) - v(cp3)
rth_c1 th_c1_s th_c1 100k
cth_c1 th_c1 0 10p
btc_c1 tc_c1_s 0 v = (v(cn3) + v(cp3))/2
rtc_c1 tc_c1_s tc_c1 2k
ctc_c1 tc_c1 0 0.1p
rsf0_7 s0_7_v s0_7_f 1k
csf0_7 s0_7_f 0 10f
rsf0_6 s0_6_v s0_6_f 1k
csf0_6 s0_6_f 0 10f
rsf0_5 s0_5_v s0_5_f 1k
csf0_5 s0_5_f 0 10f
rsf0_4 s0_4_v s0_4_f 1k
csf0_4 s0_4_f 0 10f
rsf0_3 s0_3_v s0_3_f 1k
csf0_3 s0_3_f 0 10f
rsf0_2 s0_2_v s0_2_f 1k
csf0_2 s0_2_f 0 10f
rsf0_1 s0_1_v s0_1_f 1k
csf0_1 s0_1_f 0 10f
rsf0_0 s0_0_v s0_0_f 1k
csf0_0 s0_0_f 0 10f
boff_c1 off_c1 0 v = v(range)*((128*v(s0_7_f) + 64*v(s0_6_f) + 32*v(s0_5_f) + 16*v(s0_4_f) + 8*v(s0_3_f) + 4*v(s0_2_f) + 2*v(s0_1_f) + 1*v(s0_0_f))/{vdd} - 128)/128
bip_c1 ip_c1_s 0 v = v(tc_c1) + {cm_c1} + (v(th_c1) + v(off_c1))/2
bin_c1 in_c1_s 0 v = v(tc_c1) + {cm_c1} - (v(th_c1) + v(off_c1))/2
rip_c1 ip_c1_s ip_c1 50
rin_c1 in_c1_s in_c1 50
xc1 ip_c1 in_c1 cn3 cp3 cal_a strobe track track_b tr0_4_v tr0_3_v tr0_2_v tr0_1_v tr0_0_v out_c1 vdd 0 offset_position

* c2: refp cn2, refn cp2, search 1
bth_c2 th_c2_s 0 v = v(cn2) - v(cp2)
rth_c2 th_c2_s th_c2 100k
cth_c2 th_c2 0 10p
btc_c2 tc_c2_s 0 v = (v(cn2) + v(cp2))/2
rtc_c2 tc_c2_s tc_c2 2k
ctc_c2 tc_c2 0 0.1p
rsf1_7 s1_7_v s1_7_f 1k
csf1_7 s1_7_f 0 10f
rsf1_6 s1_6_v s1_6_f 1k
csf1_6 s1_6_f 0 10f
rsf1_5 s1_5_v s1_5_f 1k
csf1_5 s1_5_f 0 10f
rsf1_4 s1_4_v s1_4_f 1k
csf1_4 s1_4_f 0 10f
rsf1_3 s1_3_v s1_3_f 1k
csf1_3 s1_3_f 0 10f
rsf1_2 s1_2_v s1_2_f 1k
csf1_2 s1_2_f 0 10f
rsf1_1 s1_1_v s1_1_f 1k
csf1_1 s1_1_f 0 10f
rsf1_0 s1_0_v s1_0_f 1k
csf1_0 s1_0_f 0 10f
boff_c2 off_c2 0 v = v(range)*((128*v(s1_7_f) + 64*v(s1_6_f) + 32*v(s1_5_f) + 16*v(s1_4_f) + 8*v(s1_3_f) + 4*v(s1_2_f) + 2*v(s1_1_f) + 1*v(s1_0_f))/{vdd} - 128)/128
bip_c2 ip_c2_s 0 v = v(tc_c2) + {cm_c2} + (v(th_c2) + v(off_c2))/2
bin_c2 in_c2_s 0 v = v(tc_c2) + {cm_c2} - (v(th_c2) + v(off_c2))/2
rip_c2 ip_c2_s ip_c2 50
rin_c2 in_c2_s in_c2 50
xc2 ip_c2 in_c2 cn2 cp2 cal_a strobe track track_b tr1_4_v tr1_3_v tr1_2_v tr1_1_v tr1_0_v out_c2 vdd 0 offset_position

* c3: refp cn1, refn cp1, search 2
bth_c3 th_c3_s 0 v = v(cn1) - v(cp1)
rth_c3 th_c3_s th_c3 100k
cth_c3 th_c3 0 10p
btc_c3 tc_c3_s 0 v = (v(cn1) + v(cp1))/2
rtc_c3 tc_c3_s tc_c3 2k
ctc_c3 tc_c3 0 0.1p
rsf2_7 s2_7_v s2_7_f 1k
csf2_7 s2_7_f 0 10f
rsf2_6 s2_6_v s2_6_f 1k
csf2_6 s2_6_f 0 10f
rsf2_5 s2_5_v s2_5_f 1k
csf2_5 s2_5_f 0 10f
rsf2_4 s2_4_v s2_4_f 1k
csf2_4 s2_4_f 0 10f
rsf2_3 s2_3_v s2_3_f 1k
csf2_3 s2_3_f 0 10f
rsf2_2 s2_2_v s2_2_f 1k
csf2_2 s2_2_f 0 10f
rsf2_1 s2_1_v s2_1_f 1k
csf2_1 s2_1_f 0 10f
rsf2_0 s2_0_v s2_0_f 1k
csf2_0 s2_0_f 0 10f
boff_c3 off_c3 0 v = v(range)*((128*v(s2_7_f) + 64*v(s2_6_f) + 32*v(s2_5_f) + 16*v(s2_4_f) + 8*v(s2_3_f) + 4*v(s2_2_f) + 2*v(s2_1_f) + 1*v(s2_0_f))/{vdd} - 128)/128
bip_c3 ip_c3_s 0 v = v(tc_c3) + {cm_c3} + (v(th_c3) + v(off_c3))/2
bin_c3 in_c3_s 0 v = v(tc_c3) + {cm_c3} - (v(th_c3) + v(off_c3))/2
rip_c3 ip_c3_s ip_c3 50
rin_c3 in_c3_s in_c3 50
xc3 ip_c3 in_c3 cn1 cp1 cal_a strobe track track_b tr2_4_v tr2_3_v tr2_2_v tr2_1_v tr2_0_v out_c3 vdd 0 offset_position

* c4: refp vmid, refn vmid, search 3
bth_c4 th_c4_s 0 v = v(vmid) - v(vmid)
rth_c4 th_c4_s th_c4 100k
cth_c4 th_c4 0 10p
btc_c4 tc_c4_s 0 v = (v(vmid) + v(vmid))/2
rtc_c4 tc_c4_s tc_c4 2k
ctc_c4 tc_c4 0 0.1p
rsf3_7 s3_7_v s3_7_f 1k
csf3_7 s3_7_f 0 10f
rsf3_6 s3_6_v s3_6_f 1k
csf3_6 s3_6_f 0 10f
rsf3_5 s3_5_v s3_5_f 1k
csf3_5 s3_5_f 0 10f
rsf3_4 s3_4_v s3_4_f 1k
csf3_4 s3_4_f 0 10f
rsf3_3 s3_3_v s3_3_f 1k
csf3_3 s3_3_f 0 10f
rsf3_2 s3_2_v s3_2_f 1k
csf3_2 s3_2_f 0 10f
rsf3_1 s3_1_v s3_1_f 1k
csf3_1 s3_1_f 0 10f
rsf3_0 s3_0_v s3_0_f 1k
csf3_0 s3_0_f 0 10f
boff_c4 off_c4 0 v = v(range)*((128*v(s3_7_f) + 64*v(s3_6_f) + 32*v(s3_5_f) + 16*v(s3_4_f) + 8*v(s3_3_f) + 4*v(s3_2_f) + 2*v(s3_1_f) + 1*v(s3_0_f))/{vdd} - 128)/128
bip_c4 ip_c4_s 0 v = v(tc_c4) + {cm_c4} + (v(th_c4) + v(off_c4))/2
bin_c4 in_c4_s 0 v = v(tc_c4) + {cm_c4} - (v(th_c4) + v(off_c4))/2
rip_c4 ip_c4_s ip_c4 50
rin_c4 in_c4_s in_c4 50
xc4 ip_c4 in_c4 vmid vmid cal_a strobe track track_b tr3_4_v tr3_3_v tr3_2_v tr3_1_v tr3_0_v out_c4 vdd 0 offset_position

* c5: refp cp1, refn cn1, search 4
bth_c5 th_c5_s 0 v = v(cp1) - v(cn1)
rth_c5 th_c5_s th_c5 100k
cth_c5 th_c5 0 10p
btc_c5 tc_c5_s 0 v = (v(cp1) + v(cn1))/2
rtc_c5 tc_c5_s tc_c5 2k
ctc_c5 tc_c5 0 0.1p
rsf4_7 s4_7_v s4_7_f 1k
csf4_7 s4_7_f 0 10f
rsf4_6 s4_6_v s4_6_f 1k
csf4_6 s4_6_f 0 10f
rsf4_5 s4_5_v s4_5_f 1k
csf4_5 s4_5_f 0 10f
rsf4_4 s4_4_v s4_4_f 1k
csf4_4 s4_4_f 0 10f
rsf4_3 s4_3_v s4_3_f 1k
csf4_3 s4_3_f 0 10f
rsf4_2 s4_2_v s4_2_f 1k
csf4_2 s4_2_f 0 10f
rsf4_1 s4_1_v s4_1_f 1k
csf4_1 s4_1_f 0 10f
rsf4_0 s4_0_v s4_0_f 1k
csf4_0 s4_0_f 0 10f
boff_c5 off_c5 0 v = v(range)*((128*v(s4_7_f) + 64*v(s4_6_f) + 32*v(s4_5_f) + 16*v(s4_4_f) + 8*v(s4_3_f) + 4*v(s4_2_f) + 2*v(s4_1_f) + 1*v(s4_0_f))/{vdd} - 128)/128
bip_c5 ip_c5_s 0 v = v(tc_c5) + {cm_c5} + (v(th_c5) + v(off_c5))/2
bin_c5 in_c5_s 0 v = v(tc_c5) + {cm_c5} - (v(th_c5) + v(off_c5))/2
rip_c5 ip_c5_s ip_c5 50
rin_c5 in_c5_s in_c5 50
xc5 ip_c5 in_c5 cp1 cn1 cal_a strobe track track_b tr4_4_v tr4_3_v tr4_2_v tr4_1_v tr4_0_v out_c5 vdd 0 offset_position

* c6: refp cp2, refn cn2, search 5
bth_c6 th_c6_s 0 v = v(cp2) - v(cn2)
rth_c6 th_c6_s th_c6 100k
cth_c6 th_c6 0 10p
btc_c6 tc_c6_s 0 v = (v(cp2) + v(cn2))/2
rtc_c6 tc_c6_s tc_c6 2k
ctc_c6 tc_c6 0 0.1p
rsf5_7 s5_7_v s5_7_f 1k
csf5_7 s5_7_f 0 10f
rsf5_6 s5_6_v s5_6_f 1k
csf5_6 s5_6_f 0 10f
rsf5_5 s5_5_v s5_5_f 1k
csf5_5 s5_5_f 0 10f
rsf5_4 s5_4_v s5_4_f 1k
csf5_4 s5_4_f 0 10f
rsf5_3 s5_3_v s5_3_f 1k
csf5_3 s5_3_f 0 10f
rsf5_2 s5_2_v s5_2_f 1k
csf5_2 s5_2_f 0 10f
rsf5_1 s5_1_v s5_1_f 1k
csf5_1 s5_1_f 0 10f
rsf5_0 s5_0_v s5_0_f 1k
csf5_0 s5_0_f 0 10f
boff_c6 off_c6 0 v = v(range)*((128*v(s5_7_f) + 64*v(s5_6_f) + 32*v(s5_5_f) + 16*v(s5_4_f) + 8*v(s5_3_f) + 4*v(s5_2_f) + 2*v(s5_1_f) + 1*v(s5_0_f))/{vdd} - 128)/128
bip_c6 ip_c6_s 0 v = v(tc_c6) + {cm_c6} + (v(th_c6) + v(off_c6))/2
bin_c6 in_c6_s 0 v = v(tc_c6) + {cm_c6} - (v(th_c6) + v(off_c6))/2
rip_c6 ip_c6_s ip_c6 50
rin_c6 in_c6_s in_c6 50
xc6 ip_c6 in_c6 cp2 cn2 cal_a strobe track track_b tr5_4_v tr5_3_v tr5_2_v tr5_1_v tr5_0_v out_c6 vdd 0 offset_position

* c7: refp cp3, refn cn3, search 6
bth_c7 th_c7_s 0 v = v(cp3) - v(cn3)
rth_c7 th_c7_s th_c7 100k
cth_c7 th_c7 0 10p
btc_c7 tc_c7_s 0 v = (v(cp3) + v(cn3))/2
rtc_c7 tc_c7_s tc_c7 2k
ctc_c7 tc_c7 0 0.1p
rsf6_7 s6_7_v s6_7_f 1k
csf6_7 s6_7_f 0 10f
rsf6_6 s6_6_v s6_6_f 1k
csf6_6 s6_6_f 0 10f
rsf6_5 s6_5_v s6_5_f 1k
csf6_5 s6_5_f 0 10f
rsf6_4 s6_4_v s6_4_f 1k
csf6_4 s6_4_f 0 10f
rsf6_3 s6_3_v s6_3_f 1k
csf6_3 s6_3_f 0 10f
rsf6_2 s6_2_v s6_2_f 1k
csf6_2 s6_2_f 0 10f
rsf6_1 s6_1_v s6_1_f 1k
csf6_1 s6_1_f 0 10f
rsf6_0 s6_0_v s6_0_f 1k
csf6_0 s6_0_f 0 10f
boff_c7 off_c7 0 v = v(range)*((128*v(s6_7_f) + 64*v(s6_6_f) + 32*v(s6_5_f) + 16*v(s6_4_f) + 8*v(s6_3_f) + 4*v(s6_2_f) + 2*v(s6_1_f) + 1*v(s6_0_f))/{vdd} - 128)/128
bip_c7 ip_c7_s 0 v = v(tc_c7) + {cm_c7} + (v(th_c7) + v(off_c7))/2
bin_c7 in_c7_s 0 v = v(tc_c7) + {cm_c7} - (v(th_c7) + v(off_c7))/2
rip_c7 ip_c7_s ip_c7 50
rin_c7 in_c7_s in_c7 50
xc7 ip_c7 in_c7 cp3 cn3 cal_a strobe track track_b tr6_4_v tr6_3_v tr6_2_v tr6_1_v tr6_0_v out_c7 vdd 0 offset_position

* f1: refp fn3, refn fp3, search 7
bth_f1 th_f1_s 0 v = v(fn3) - v(fp3)
rth_f1 th_f1_s th_f1 100k
cth_f1 th_f1 0 10p
btc_f1 tc_f1_s 0 v = (v(fn3) + v(fp3))/2
rtc_f1 tc_f1_s tc_f1 2k
ctc_f1 tc_f1 0 0.1p
rsf7_7 s7_7_v s7_7_f 1k
csf7_7 s7_7_f 0 10f
rsf7_6 s7_6_v s7_6_f 1k
csf7_6 s7_6_f 0 10f
rsf7_5 s7_5_v s7_5_f 1k
csf7_5 s7_5_f 0 10f
rsf7_4 s7_4_v s7_4_f 1k
csf7_4 s7_4_f 0 10f
rsf7_3 s7_3_v s7_3_f 1k
csf7_3 s7_3_f 0 10f
rsf7_2 s7_2_v s7_2_f 1k
csf7_2 s7_2_f 0 10f
rsf7_1 s7_1_v s7_1_f 1k
csf7_1 s7_1_f 0 10f
rsf7_0 s7_0_v s7_0_f 1k
csf7_0 s7_0_f 0 10f
boff_f1 off_f1 0 v = v(range)*((128*v(s7_7_f) + 64*v(s7_6_f) + 32*v(s7_5_f) + 16*v(s7_4_f) + 8*v(s7_3_f) + 4*v(s7_2_f) + 2*v(s7_1_f) + 1*v(s7_0_f))/{vdd} - 128)/128
bip_f1 ip_f1_s 0 v = v(tc_f1) + {cm_f1} + (v(th_f1) + v(off_f1))/2
bin_f1 in_f1_s 0 v = v(tc_f1) + {cm_f1} - (v(th_f1) + v(off_f1))/2
rip_f1 ip_f1_s ip_f1 50
rin_f1 in_f1_s in_f1 50
xf1 ip_f1 in_f1 fn3 fp3 cal_a strobe track track_b tr7_4_v tr7_3_v tr7_2_v tr7_1_v tr7_0_v out_f1 vdd 0 offset_position

* f2: refp fn2, refn fp2, search 8
bth_f2 th_f2_s 0 v = v(fn2) - v(fp2)
rth_f2 th_f2_s th_f2 100k
cth_f2 th_f2 0 10p
btc_f2 tc_f2_s 0 v = (v(fn2) + v(fp2))/2
rtc_f2 tc_f2_s tc_f2 2k
ctc_f2 tc_f2 0 0.1p
rsf8_7 s8_7_v s8_7_f 1k
csf8_7 s8_7_f 0 10f
rsf8_6 s8_6_v s8_6_f 1k
csf8_6 s8_6_f 0 10f
rsf8_5 s8_5_v s8_5_f 1k
csf8_5 s8_5_f 0 10f
rsf8_4 s8_4_v s8_4_f 1k
csf8_4 s8_4_f 0 10f
rsf8_3 s8_3_v s8_3_f 1k
csf8_3 s8_3_f 0 10f
rsf8_2 s8_2_v s8_2_f 1k
csf8_2 s8_2_f 0 10f
rsf8_1 s8_1_v s8_1_f 1k
csf8_1 s8_1_f 0 10f
rsf8_0 s8_0_v s8_0_f 1k
csf8_0 s8_0_f 0 10f
boff_f2 off_f2 0 v = v(range)*((128*v(s8_7_f) + 64*v(s8_6_f) + 32*v(s8_5_f) + 16*v(s8_4_f) + 8*v(s8_3_f) + 4*v(s8_2_f) + 2*v(s8_1_f) + 1*v(s8_0_f))/{vdd} - 128)/128
bip_f2 ip_f2_s 0 v = v(tc_f2) + {cm_f2} + (v(th_f2) + v(off_f2))/2
bin_f2 in_f2_s 0 v = v(tc_f2) + {cm_f2} - (v(th_f2) + v(off_f2))/2
rip_f2 ip_f2_s ip_f2 50
rin_f2 in_f2_s in_f2 50
xf2 ip_f2 in_f2 fn2 fp2 cal_a strobe track track_b tr8_4_v tr8_3_v tr8_2_v tr8_1_v tr8_0_v out_f2 vdd 0 offset_position

* f3: refp fn1, refn fp1, search 9
bth_f3 th_f3_s 0 v = v(fn1) - v(fp1)
rth_f3 th_f3_s th_f3 100k
cth_f3 th_f3 0 10p
btc_f3 tc_f3_s 0 v = (v(fn1) + v(fp1))/2
rtc_f3 tc_f3_s tc_f3 2k
ctc_f3 tc_f3 0 0.1p
rsf9_7 s9_7_v s9_7_f 1k
csf9_7 s9_7_f 0 10f
rsf9_6 s9_6_v s9_6_f 1k
csf9_6 s9_6_f 0 10f
rsf9_5 s9_5_v s9_5_f 1k
csf9_5 s9_5_f 0 10f
rsf9_4 s9_4_v s9_4_f 1k
csf9_4 s9_4_f 0 10f
rsf9_3 s9_3_v s9_3_f 1k
csf9_3 s9_3_f 0 10f
rsf9_2 s9_2_v s9_2_f 1k
csf9_2 s9_2_f 0 10f
rsf9_1 s9_1_v s9_1_f 1k
csf9_1 s9_1_f 0 10f
rsf9_0 s9_0_v s9_0_f 1k
csf9_0 s9_0_f 0 10f
boff_f3 off_f3 0 v = v(range)*((128*v(s9_7_f) + 64*v(s9_6_f) + 32*v(s9_5_f) + 16*v(s9_4_f) + 8*v(s9_3_f) + 4*v(s9_2_f) + 2*v(s9_1_f) + 1*v(s9_0_f))/{vdd} - 128)/128
bip_f3 ip_f3_s 0 v = v(tc_f3) + {cm_f3} + (v(th_f3) + v(off_f3))/2
bin_f3 in_f3_s 0 v = v(tc_f3) + {cm_f3} - (v(th_f3) + v(off_f3))/2
rip_f3 ip_f3_s ip_f3 50
rin_f3 in_f3_s in_f3 50
xf3 ip_f3 in_f3 fn1 fp1 cal_a strobe track track_b tr9_4_v tr9_3_v tr9_2_v tr9_1_v tr9_0_v out_f3 vdd 0 offset_position

* f4: refp vmid, refn vmid, search 10
bth_f4 th_f4_s 0 v = v(vmid) - v(vmid)
rth_f4 th_f4_s th_f4 100k
cth_f4 th_f4 0 10p
btc_f4 tc_f4_s 0 v = (v(vmid) + v(vmid))/2
rtc_f4 tc_f4_s tc_f4 2k
ctc_f4 tc_f4 0 0.1p
rsf10_7 s10_7_v s10_7_f 1k
csf10_7 s10_7_f 0 10f
rsf10_6 s10_6_v s10_6_f 1k
csf10_6 s10_6_f 0 10f
rsf10_5 s10_5_v s10_5_f 1k
csf10_5 s10_5_f 0 10f
rsf10_4 s10_4_v s10_4_f 1k
csf10_4 s10_4_f 0 10f
rsf10_3 s10_3_v s10_3_f 1k
csf10_3 s10_3_f 0 10f
rsf10_2 s10_2_v s10_2_f 1k
csf10_2 s10_2_f 0 10f
rsf10_1 s10_1_v s10_1_f 1k
csf10_1 s10_1_f 0 10f
rsf10_0 s10_0_v s10_0_f 1k
csf10_0 s10_0_f 0 10f
boff_f4 off_f4 0 v = v(range)*((128*v(s10_7_f) + 64*v(s10_6_f) + 32*v(s10_5_f) + 16*v(s10_4_f) + 8*v(s10_3_f) + 4*v(s10_2_f) + 2*v(s10_1_f) + 1*v(s10_0_f))/{vdd} - 128)/128
bip_f4 ip_f4_s 0 v = v(tc_f4) + {cm_f4} + (v(th_f4) + v(off_f4))/2
bin_f4 in_f4_s 0 v = v(tc_f4) + {cm_f4} - (v(th_f4) + v(off_f4))/2
rip_f4 ip_f4_s ip_f4 50
rin_f4 in_f4_s in_f4 50
xf4 ip_f4 in_f4 vmid vmid cal_a strobe track track_b tr10_4_v tr10_3_v tr10_2_v tr10_1_v tr10_0_v out_f4 vdd 0 offset_position

* f5: refp fp1, refn fn1, search 11
bth_f5 th_f5_s 0 v = v(fp1) - v(fn1)
rth_f5 th_f5_s th_f5 100k
cth_f5 th_f5 0 10p
btc_f5 tc_f5_s 0 v = (v(fp1) + v(fn1))/2
rtc_f5 tc_f5_s tc_f5 2k
ctc_f5 tc_f5 0 0.1p
rsf11_7 s11_7_v s11_7_f 1k
csf11_7 s11_7_f 0 10f
rsf11_6 s11_6_v s11_6_f 1k
csf11_6 s11_6_f 0 10f
rsf11_5 s11_5_v s11_5_f 1k
csf11_5 s11_5_f 0 10f
rsf11_4 s11_4_v s11_4_f 1k
csf11_4 s11_4_f 0 10f
rsf11_3 s11_3_v s11_3_f 1k
csf11_3 s11_3_f 0 10f
rsf11_2 s11_2_v s11_2_f 1k
csf11_2 s11_2_f 0 10f
rsf11_1 s11_1_v s11_1_f 1k
csf11_1 s11_1_f 0 10f
rsf11_0 s11_0_v s11_0_f 1k
csf11_0 s11_0_f 0 10f
boff_f5 off_f5 0 v = v(range)*((128*v(s11_7_f) + 64*v(s11_6_f) + 32*v(s11_5_f) + 16*v(s11_4_f) + 8*v(s11_3_f) + 4*v(s11_2_f) + 2*v(s11_1_f) + 1*v(s11_0_f))/{vdd} - 128)/128
bip_f5 ip_f5_s 0 v = v(tc_f5) + {cm_f5} + (v(th_f5) + v(off_f5))/2
bin_f5 in_f5_s 0 v = v(tc_f5) + {cm_f5} - (v(th_f5) + v(off_f5))/2
rip_f5 ip_f5_s ip_f5 50
rin_f5 in_f5_s in_f5 50
xf5 ip_f5 in_f5 fp1 fn1 cal_a strobe track track_b tr11_4_v tr11_3_v tr11_2_v tr11_1_v tr11_0_v out_f5 vdd 0 offset_position

* f6: refp fp2, refn fn2, search 12
bth_f6 th_f6_s 0 v = v(fp2) - v(fn2)
rth_f6 th_f6_s th_f6 100k
cth_f6 th_f6 0 10p
btc_f6 tc_f6_s 0 v = (v(fp2) + v(fn2))/2
rtc_f6 tc_f6_s tc_f6 2k
ctc_f6 tc_f6 0 0.1p
rsf12_7 s12_7_v s12_7_f 1k
csf12_7 s12_7_f 0 10f
rsf12_6 s12_6_v s12_6_f 1k
csf12_6 s12_6_f 0 10f
rsf12_5 s12_5_v s12_5_f 1k
csf12_5 s12_5_f 0 10f
rsf12_4 s12_4_v s12_4_f 1k
csf12_4 s12_4_f 0 10f
rsf12_3 s12_3_v s12_3_f 1k
csf12_3 s12_3_f 0 10f
rsf12_2 s12_2_v s12_2_f 1k
csf12_2 s12_2_f 0 10f
rsf12_1 s12_1_v s12_1_f 1k
csf12_1 s12_1_f 0 10f
rsf12_0 s12_0_v s12_0_f 1k
csf12_0 s12_0_f 0 10f
boff_f6 off_f6 0 v = v(range)*((128*v(s12_7_f) + 64*v(s12_6_f) + 32*v(s12_5_f) + 16*v(s12_4_f) + 8*v(s12_3_f) + 4*v(s12_2_f) + 2*v(s12_1_f) + 1*v(s12_0_f))/{vdd} - 128)/128
bip_f6 ip_f6_s 0 v = v(tc_f6) + {cm_f6} + (v(th_f6) + v(off_f6))/2
bin_f6 in_f6_s 0 v = v(tc_f6) + {cm_f6} - (v(th_f6) + v(off_f6))/2
rip_f6 ip_f6_s ip_f6 50
rin_f6 in_f6_s in_f6 50
xf6 ip_f6 in_f6 fp2 fn2 cal_a strobe track track_b tr12_4_v tr12_3_v tr12_2_v tr12_1_v tr12_0_v out_f6 vdd 0 offset_position

* f7: refp fp3, refn fn3, search 13
bth_f7 th_f7_s 0 v = v(fp3) - v(fn3)
rth_f7 th_f7_s th_f7 100k
cth_f7 th_f7 0 10p
btc_f7 tc_f7_s 0 v = (v(fp3) + v(fn3))/2
rtc_f7 tc_f7_s tc_f7 2k
ctc_f7 tc_f7 0 0.1p
rsf13_7 s13_7_v s13_7_f 1k
csf13_7 s13_7_f 0 10f
rsf13_6 s13_6_v s13_6_f 1k
csf13_6 s13_6_f 0 10f
rsf13_5 s13_5_v s13_5_f 1k
csf13_5 s13_5_f 0 10f
rsf13_4 s13_4_v s13_4_f 1k
csf13_4 s13_4_f 0 10f
rsf13_3 s13_3_v s13_3_f 1k
csf13_3 s13_3_f 0 10f
rsf13_2 s13_2_v s13_2_f 1k
csf13_2 s13_2_f 0 10f
rsf13_1 s13_1_v s13_1_f 1k
csf13_1 s13_1_f 0 10f
rsf13_0 s13_0_v s13_0_f 1k
csf13_0 s13_0_f 0 10f
boff_f7 off_f7 0 v = v(range)*((128*v(s13_7_f) + 64*v(s13_6_f) + 32*v(s13_5_f) + 16*v(s13_4_f) + 8*v(s13_3_f) + 4*v(s13_2_f) + 2*v(s13_1_f) + 1*v(s13_0_f))/{vdd} - 128)/128
bip_f7 ip_f7_s 0 v = v(tc_f7) + {cm_f7} + (v(th_f7) + v(off_f7))/2
bin_f7 in_f7_s 0 v = v(tc_f7) + {cm_f7} - (v(th_f7) + v(off_f7))/2
rip_f7 ip_f7_s ip_f7 50
rin_f7 in_f7_s in_f7 50
xf7 ip_f7 in_f7 fp3 fn3 cal_a strobe track track_b tr13_4_v tr13_3_v tr13_2_v tr13_1_v tr13_0_v out_f7 vdd 0 offset_position

* -- Decisions to the logic ------------------------------------------------
xin_clk clk clk_buf vdd 0 fosra_buffer
xin_rst_n rst_n rst_n_buf vdd 0 fosra_buffer
xin_out_c7 out_c7 out_c7_buf vdd 0 fosra_buffer
xin_out_c6 out_c6 out_c6_buf vdd 0 fosra_buffer
xin_out_c5 out_c5 out_c5_buf vdd 0 fosra_buffer
xin_out_c4 out_c4 out_c4_buf vdd 0 fosra_buffer
xin_out_c3 out_c3 out_c3_buf vdd 0 fosra_buffer
xin_out_c2 out_c2 out_c2_buf vdd 0 fosra_buffer
xin_out_c1 out_c1 out_c1_buf vdd 0 fosra_buffer
xin_out_f7 out_f7 out_f7_buf vdd 0 fosra_buffer
xin_out_f6 out_f6 out_f6_buf vdd 0 fosra_buffer
xin_out_f5 out_f5 out_f5_buf vdd 0 fosra_buffer
xin_out_f4 out_f4 out_f4_buf vdd 0 fosra_buffer
xin_out_f3 out_f3 out_f3_buf vdd 0 fosra_buffer
xin_out_f2 out_f2 out_f2_buf vdd 0 fosra_buffer
xin_out_f1 out_f1 out_f1_buf vdd 0 fosra_buffer
aread [clk_buf rst_n_buf out_c7_buf out_c6_buf out_c5_buf out_c4_buf out_c3_buf out_c2_buf out_c1_buf
+ out_f7_buf out_f6_buf out_f5_buf out_f4_buf out_f3_buf out_f2_buf out_f1_buf en run prime]
+ [clk_d rst_n_d out_c7_d out_c6_d out_c5_d out_c4_d out_c3_d out_c2_d out_c1_d out_f7_d out_f6_d
+ out_f5_d out_f4_d out_f3_d out_f2_d out_f1_d en_d run_d prime_d] fosra_read
.model fosra_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* -- Controller and trip search, one library --------------------------------
* d_cosim can drop the first rise of an output (doc/failures.rst, note 31),
* so prime takes every output high and low before the first clk rise, and
* the post script replays the logic from the decisions and fails on any
* code that differs.
.model offset_logic_model d_cosim simulation="$ROOT/build/bench/offset_logic_cosim.so" delay=150p
alogic [clk_d rst_n_d run_d prime_d out_f7_d out_f6_d out_f5_d out_f4_d out_f3_d out_f2_d out_f1_d
+ out_c7_d out_c6_d out_c5_d out_c4_d out_c3_d out_c2_d out_c1_d]
+ [cal_q done_q z5_q z4_q z3_q z2_q z1_q z0_q tr13_4_q tr13_3_q tr13_2_q tr13_1_q tr13_0_q tr12_4_q
+ tr12_3_q tr12_2_q tr12_1_q tr12_0_q tr11_4_q tr11_3_q tr11_2_q tr11_1_q tr11_0_q tr10_4_q tr10_3_q
+ tr10_2_q tr10_1_q tr10_0_q tr9_4_q tr9_3_q tr9_2_q tr9_1_q tr9_0_q tr8_4_q tr8_3_q tr8_2_q tr8_1_q
+ tr8_0_q tr7_4_q tr7_3_q tr7_2_q tr7_1_q tr7_0_q tr6_4_q tr6_3_q tr6_2_q tr6_1_q tr6_0_q tr5_4_q
+ tr5_3_q tr5_2_q tr5_1_q tr5_0_q tr4_4_q tr4_3_q tr4_2_q tr4_1_q tr4_0_q tr3_4_q tr3_3_q tr3_2_q
+ tr3_1_q tr3_0_q tr2_4_q tr2_3_q tr2_2_q tr2_1_q tr2_0_q tr1_4_q tr1_3_q tr1_2_q tr1_1_q tr1_0_q
+ tr0_4_q tr0_3_q tr0_2_q tr0_1_q tr0_0_q s13_7_q s13_6_q s13_5_q s13_4_q s13_3_q s13_2_q s13_1_q
+ s13_0_q s12_7_q s12_6_q s12_5_q s12_4_q s12_3_q s12_2_q s12_1_q s12_0_q s11_7_q s11_6_q s11_5_q
+ s11_4_q s11_3_q s11_2_q s11_1_q s11_0_q s10_7_q s10_6_q s10_5_q s10_4_q s10_3_q s10_2_q s10_1_q
+ s10_0_q s9_7_q s9_6_q s9_5_q s9_4_q s9_3_q s9_2_q s9_1_q s9_0_q s8_7_q s8_6_q s8_5_q s8_4_q s8_3_q
+ s8_2_q s8_1_q s8_0_q s7_7_q s7_6_q s7_5_q s7_4_q s7_3_q s7_2_q s7_1_q s7_0_q s6_7_q s6_6_q s6_5_q
+ s6_4_q s6_3_q s6_2_q s6_1_q s6_0_q s5_7_q s5_6_q s5_5_q s5_4_q s5_3_q s5_2_q s5_1_q s5_0_q s4_7_q
+ s4_6_q s4_5_q s4_4_q s4_3_q s4_2_q s4_1_q s4_0_q s3_7_q s3_6_q s3_5_q s3_4_q s3_3_q s3_2_q s3_1_q
+ s3_0_q s2_7_q s2_6_q s2_5_q s2_4_q s2_3_q s2_2_q s2_1_q s2_0_q s1_7_q s1_6_q s1_5_q s1_4_q s1_3_q
+ s1_2_q s1_1_q s1_0_q s0_7_q s0_6_q s0_5_q s0_4_q s0_3_q s0_2_q s0_1_q s0_0_q z7_q z6_q] offset_logic_model
agate [cal_q en_d] cal_g fosra_and
.model fosra_and d_and(rise_delay=10p fall_delay=10p)
adrive [cal_g done_q tr13_4_q tr13_3_q tr13_2_q tr13_1_q tr13_0_q tr12_4_q tr12_3_q tr12_2_q tr12_1_q
+ tr12_0_q tr11_4_q tr11_3_q tr11_2_q tr11_1_q tr11_0_q tr10_4_q tr10_3_q tr10_2_q tr10_1_q tr10_0_q
+ tr9_4_q tr9_3_q tr9_2_q tr9_1_q tr9_0_q tr8_4_q tr8_3_q tr8_2_q tr8_1_q tr8_0_q tr7_4_q tr7_3_q
+ tr7_2_q tr7_1_q tr7_0_q tr6_4_q tr6_3_q tr6_2_q tr6_1_q tr6_0_q tr5_4_q tr5_3_q tr5_2_q tr5_1_q
+ tr5_0_q tr4_4_q tr4_3_q tr4_2_q tr4_1_q tr4_0_q tr3_4_q tr3_3_q tr3_2_q tr3_1_q tr3_0_q tr2_4_q
+ tr2_3_q tr2_2_q tr2_1_q tr2_0_q tr1_4_q tr1_3_q tr1_2_q tr1_1_q tr1_0_q tr0_4_q tr0_3_q tr0_2_q
+ tr0_1_q tr0_0_q s13_7_q s13_6_q s13_5_q s13_4_q s13_3_q s13_2_q s13_1_q s13_0_q s12_7_q s12_6_q
+ s12_5_q s12_4_q s12_3_q s12_2_q s12_1_q s12_0_q s11_7_q s11_6_q s11_5_q s11_4_q s11_3_q s11_2_q
+ s11_1_q s11_0_q s10_7_q s10_6_q s10_5_q s10_4_q s10_3_q s10_2_q s10_1_q s10_0_q s9_7_q s9_6_q s9_5_q
+ s9_4_q s9_3_q s9_2_q s9_1_q s9_0_q s8_7_q s8_6_q s8_5_q s8_4_q s8_3_q s8_2_q s8_1_q s8_0_q s7_7_q
+ s7_6_q s7_5_q s7_4_q s7_3_q s7_2_q s7_1_q s7_0_q s6_7_q s6_6_q s6_5_q s6_4_q s6_3_q s6_2_q s6_1_q
+ s6_0_q s5_7_q s5_6_q s5_5_q s5_4_q s5_3_q s5_2_q s5_1_q s5_0_q s4_7_q s4_6_q s4_5_q s4_4_q s4_3_q
+ s4_2_q s4_1_q s4_0_q s3_7_q s3_6_q s3_5_q s3_4_q s3_3_q s3_2_q s3_1_q s3_0_q s2_7_q s2_6_q s2_5_q
+ s2_4_q s2_3_q s2_2_q s2_1_q s2_0_q s1_7_q s1_6_q s1_5_q s1_4_q s1_3_q s1_2_q s1_1_q s1_0_q s0_7_q
+ s0_6_q s0_5_q s0_4_q s0_3_q s0_2_q s0_1_q s0_0_q]
+ [cal_v done_v tr13_4_v tr13_3_v tr13_2_v tr13_1_v tr13_0_v tr12_4_v tr12_3_v tr12_2_v tr12_1_v
+ tr12_0_v tr11_4_v tr11_3_v tr11_2_v tr11_1_v tr11_0_v tr10_4_v tr10_3_v tr10_2_v tr10_1_v tr10_0_v
+ tr9_4_v tr9_3_v tr9_2_v tr9_1_v tr9_0_v tr8_4_v tr8_3_v tr8_2_v tr8_1_v tr8_0_v tr7_4_v tr7_3_v
+ tr7_2_v tr7_1_v tr7_0_v tr6_4_v tr6_3_v tr6_2_v tr6_1_v tr6_0_v tr5_4_v tr5_3_v tr5_2_v tr5_1_v
+ tr5_0_v tr4_4_v tr4_3_v tr4_2_v tr4_1_v tr4_0_v tr3_4_v tr3_3_v tr3_2_v tr3_1_v tr3_0_v tr2_4_v
+ tr2_3_v tr2_2_v tr2_1_v tr2_0_v tr1_4_v tr1_3_v tr1_2_v tr1_1_v tr1_0_v tr0_4_v tr0_3_v tr0_2_v
+ tr0_1_v tr0_0_v s13_7_v s13_6_v s13_5_v s13_4_v s13_3_v s13_2_v s13_1_v s13_0_v s12_7_v s12_6_v
+ s12_5_v s12_4_v s12_3_v s12_2_v s12_1_v s12_0_v s11_7_v s11_6_v s11_5_v s11_4_v s11_3_v s11_2_v
+ s11_1_v s11_0_v s10_7_v s10_6_v s10_5_v s10_4_v s10_3_v s10_2_v s10_1_v s10_0_v s9_7_v s9_6_v s9_5_v
+ s9_4_v s9_3_v s9_2_v s9_1_v s9_0_v s8_7_v s8_6_v s8_5_v s8_4_v s8_3_v s8_2_v s8_1_v s8_0_v s7_7_v
+ s7_6_v s7_5_v s7_4_v s7_3_v s7_2_v s7_1_v s7_0_v s6_7_v s6_6_v s6_5_v s6_4_v s6_3_v s6_2_v s6_1_v
+ s6_0_v s5_7_v s5_6_v s5_5_v s5_4_v s5_3_v s5_2_v s5_1_v s5_0_v s4_7_v s4_6_v s4_5_v s4_4_v s4_3_v
+ s4_2_v s4_1_v s4_0_v s3_7_v s3_6_v s3_5_v s3_4_v s3_3_v s3_2_v s3_1_v s3_0_v s2_7_v s2_6_v s2_5_v
+ s2_4_v s2_3_v s2_2_v s2_1_v s2_0_v s1_7_v s1_6_v s1_5_v s1_4_v s1_3_v s1_2_v s1_1_v s1_0_v s0_7_v
+ s0_6_v s0_5_v s0_4_v s0_3_v s0_2_v s0_1_v s0_0_v] fosra_drive
.model fosra_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
xout_cal  cal_v  cal_a vdd 0 fosra_buffer
xout_done done_v done  vdd 0 fosra_buffer

* -- Decision grid -------------------------------------------------------
* Corners every 40 ps from 20 ps before each strobe rise to 580 ps after
* it hold the time step there, where the first stage integrates the input.
* With only the 100 ps largest step, a coarse comparator's trip point moved
* by up to 3.7 mV with reltol or with the host's rounding, which left
* offset_trimmed at tt sample 15 at 1.75 mV on one host and 3.62 mV on
* another; with the grid, four changes of tolerance or bypass agreed within
* one search step (doc/failures.rst, note 46). The source drives nothing.
* Its corners follow vstrobe above (rise at 10.2 ns, then every 10 ns):
* a change of period or of the strobe's delay moves them too.
vgrid grid 0 pwl(0 0 10n 0 10.18n 1m 10.22n 0 10.26n 1m 10.30n 0 10.34n 1m
+ 10.38n 0 10.42n 1m 10.46n 0 10.50n 1m 10.54n 0 10.58n 1m 10.62n 0 10.66n 1m
+ 10.70n 0 10.74n 1m 10.78n 0 20n 0) r=10n
rgrid grid 0 1k

* Device bypass cuts the CPU time by a quarter. With the decision grid,
* runs with and without it gave the same trim codes and trip points
* within 0.01 mV at tt sample 15 (doc/failures.rst, notes 38 and 46).
.option num_threads=1 klu bypass=1
.control
* XSPICE lowers trtol to 1 for the whole circuit; the bridges have
* breakpoints of their own, so the analog default is kept
set xtrtol=7

* -- Held common mode ---------------------------------------------------
* The plate switches inject charge that depends on the level, so every
* position's sources are shifted once until its plates hold the common
* mode of its own taps at the strobe.
tran 100p 10.15n
meas tran held_p_c1 find v(xc1.inp) at=10.1n
meas tran held_n_c1 find v(xc1.inn) at=10.1n
meas tran held_p_c2 find v(xc2.inp) at=10.1n
meas tran held_n_c2 find v(xc2.inn) at=10.1n
meas tran held_p_c3 find v(xc3.inp) at=10.1n
meas tran held_n_c3 find v(xc3.inn) at=10.1n
meas tran held_p_c4 find v(xc4.inp) at=10.1n
meas tran held_n_c4 find v(xc4.inn) at=10.1n
meas tran held_p_c5 find v(xc5.inp) at=10.1n
meas tran held_n_c5 find v(xc5.inn) at=10.1n
meas tran held_p_c6 find v(xc6.inp) at=10.1n
meas tran held_n_c6 find v(xc6.inn) at=10.1n
meas tran held_p_c7 find v(xc7.inp) at=10.1n
meas tran held_n_c7 find v(xc7.inn) at=10.1n
meas tran held_p_f1 find v(xf1.inp) at=10.1n
meas tran held_n_f1 find v(xf1.inn) at=10.1n
meas tran held_p_f2 find v(xf2.inp) at=10.1n
meas tran held_n_f2 find v(xf2.inn) at=10.1n
meas tran held_p_f3 find v(xf3.inp) at=10.1n
meas tran held_n_f3 find v(xf3.inn) at=10.1n
meas tran held_p_f4 find v(xf4.inp) at=10.1n
meas tran held_n_f4 find v(xf4.inn) at=10.1n
meas tran held_p_f5 find v(xf5.inp) at=10.1n
meas tran held_n_f5 find v(xf5.inn) at=10.1n
meas tran held_p_f6 find v(xf6.inp) at=10.1n
meas tran held_n_f6 find v(xf6.inn) at=10.1n
meas tran held_p_f7 find v(xf7.inp) at=10.1n
meas tran held_n_f7 find v(xf7.inn) at=10.1n
meas tran taps_c1 find v(tc_c1) at=10.1n
meas tran taps_c2 find v(tc_c2) at=10.1n
meas tran taps_c3 find v(tc_c3) at=10.1n
meas tran taps_c4 find v(tc_c4) at=10.1n
meas tran taps_c5 find v(tc_c5) at=10.1n
meas tran taps_c6 find v(tc_c6) at=10.1n
meas tran taps_c7 find v(tc_c7) at=10.1n
meas tran taps_f1 find v(tc_f1) at=10.1n
meas tran taps_f2 find v(tc_f2) at=10.1n
meas tran taps_f3 find v(tc_f3) at=10.1n
meas tran taps_f4 find v(tc_f4) at=10.1n
meas tran taps_f5 find v(tc_f5) at=10.1n
meas tran taps_f6 find v(tc_f6) at=10.1n
meas tran taps_f7 find v(tc_f7) at=10.1n
let shift = taps_c1 - (held_p_c1 + held_n_c1)/2
alterparam cm_c1 = $&shift
let shift = taps_c2 - (held_p_c2 + held_n_c2)/2
alterparam cm_c2 = $&shift
let shift = taps_c3 - (held_p_c3 + held_n_c3)/2
alterparam cm_c3 = $&shift
let shift = taps_c4 - (held_p_c4 + held_n_c4)/2
alterparam cm_c4 = $&shift
let shift = taps_c5 - (held_p_c5 + held_n_c5)/2
alterparam cm_c5 = $&shift
let shift = taps_c6 - (held_p_c6 + held_n_c6)/2
alterparam cm_c6 = $&shift
let shift = taps_c7 - (held_p_c7 + held_n_c7)/2
alterparam cm_c7 = $&shift
let shift = taps_f1 - (held_p_f1 + held_n_f1)/2
alterparam cm_f1 = $&shift
let shift = taps_f2 - (held_p_f2 + held_n_f2)/2
alterparam cm_f2 = $&shift
let shift = taps_f3 - (held_p_f3 + held_n_f3)/2
alterparam cm_f3 = $&shift
let shift = taps_f4 - (held_p_f4 + held_n_f4)/2
alterparam cm_f4 = $&shift
let shift = taps_f5 - (held_p_f5 + held_n_f5)/2
alterparam cm_f5 = $&shift
let shift = taps_f6 - (held_p_f6 + held_n_f6)/2
alterparam cm_f6 = $&shift
let shift = taps_f7 - (held_p_f7 + held_n_f7)/2
alterparam cm_f7 = $&shift
reset

* -- Searches ---------------------------------------------------------------
save v(run) v(range) v(done) v(strobe) v(cal_a)
+ v(out_c1) v(out_c2) v(out_c3) v(out_c4) v(out_c5) v(out_c6) v(out_c7) v(out_f1) v(out_f2) v(out_f3) v(out_f4) v(out_f5) v(out_f6) v(out_f7)
+ v(off_c1) v(off_c2) v(off_c3) v(off_c4) v(off_c5)
+ v(off_c6) v(off_c7) v(off_f1) v(off_f2) v(off_f3) v(off_f4) v(off_f5) v(off_f6) v(off_f7) v(xc1.inp)
+ v(xc1.inn) v(xc2.inp) v(xc2.inn) v(xc3.inp) v(xc3.inn) v(xc4.inp) v(xc4.inn) v(xc5.inp) v(xc5.inn)
+ v(xc6.inp) v(xc6.inn) v(xc7.inp) v(xc7.inn) v(xf1.inp) v(xf1.inn) v(xf2.inp) v(xf2.inn) v(xf3.inp)
+ v(xf3.inn) v(xf4.inp) v(xf4.inn) v(xf5.inp) v(xf5.inn) v(xf6.inp) v(xf6.inn) v(xf7.inp) v(xf7.inn)
+ v(vmid) v(cp1) v(cp2) v(cp3) v(cn1) v(cn2) v(cn3) v(fp1) v(fp2) v(fp3) v(fn1) v(fn2) v(fn3) v(tr0_4_v)
+ v(tr0_3_v) v(tr0_2_v) v(tr0_1_v) v(tr0_0_v) v(tr1_4_v) v(tr1_3_v) v(tr1_2_v) v(tr1_1_v) v(tr1_0_v)
+ v(tr2_4_v) v(tr2_3_v) v(tr2_2_v) v(tr2_1_v) v(tr2_0_v) v(tr3_4_v) v(tr3_3_v) v(tr3_2_v) v(tr3_1_v)
+ v(tr3_0_v) v(tr4_4_v) v(tr4_3_v) v(tr4_2_v) v(tr4_1_v) v(tr4_0_v) v(tr5_4_v) v(tr5_3_v) v(tr5_2_v)
+ v(tr5_1_v) v(tr5_0_v) v(tr6_4_v) v(tr6_3_v) v(tr6_2_v) v(tr6_1_v) v(tr6_0_v) v(tr7_4_v) v(tr7_3_v)
+ v(tr7_2_v) v(tr7_1_v) v(tr7_0_v) v(tr8_4_v) v(tr8_3_v) v(tr8_2_v) v(tr8_1_v) v(tr8_0_v) v(tr9_4_v)
+ v(tr9_3_v) v(tr9_2_v) v(tr9_1_v) v(tr9_0_v) v(tr10_4_v) v(tr10_3_v) v(tr10_2_v) v(tr10_1_v)
+ v(tr10_0_v) v(tr11_4_v) v(tr11_3_v) v(tr11_2_v) v(tr11_1_v) v(tr11_0_v) v(tr12_4_v) v(tr12_3_v)
+ v(tr12_2_v) v(tr12_1_v) v(tr12_0_v) v(tr13_4_v) v(tr13_3_v) v(tr13_2_v) v(tr13_1_v) v(tr13_0_v)
+ v(xc1.xcmp.gate_p) v(xc1.xcmp.gate_n) v(xc1.xcmp.gate_refp) v(xc1.xcmp.gate_refn) v(xc2.xcmp.gate_p)
+ v(xc2.xcmp.gate_n) v(xc2.xcmp.gate_refp) v(xc2.xcmp.gate_refn) v(xc3.xcmp.gate_p) v(xc3.xcmp.gate_n)
+ v(xc3.xcmp.gate_refp) v(xc3.xcmp.gate_refn) v(xc4.xcmp.gate_p) v(xc4.xcmp.gate_n)
+ v(xc4.xcmp.gate_refp) v(xc4.xcmp.gate_refn) v(xc5.xcmp.gate_p) v(xc5.xcmp.gate_n)
+ v(xc5.xcmp.gate_refp) v(xc5.xcmp.gate_refn) v(xc6.xcmp.gate_p) v(xc6.xcmp.gate_n)
+ v(xc6.xcmp.gate_refp) v(xc6.xcmp.gate_refn) v(xc7.xcmp.gate_p) v(xc7.xcmp.gate_n)
+ v(xc7.xcmp.gate_refp) v(xc7.xcmp.gate_refn) v(xf1.xcmp.gate_p) v(xf1.xcmp.gate_n)
+ v(xf1.xcmp.gate_refp) v(xf1.xcmp.gate_refn) v(xf2.xcmp.gate_p) v(xf2.xcmp.gate_n)
+ v(xf2.xcmp.gate_refp) v(xf2.xcmp.gate_refn) v(xf3.xcmp.gate_p) v(xf3.xcmp.gate_n)
+ v(xf3.xcmp.gate_refp) v(xf3.xcmp.gate_refn) v(xf4.xcmp.gate_p) v(xf4.xcmp.gate_n)
+ v(xf4.xcmp.gate_refp) v(xf4.xcmp.gate_refn) v(xf5.xcmp.gate_p) v(xf5.xcmp.gate_n)
+ v(xf5.xcmp.gate_refp) v(xf5.xcmp.gate_refn) v(xf6.xcmp.gate_p) v(xf6.xcmp.gate_n)
+ v(xf6.xcmp.gate_refp) v(xf6.xcmp.gate_refn) v(xf7.xcmp.gate_p) v(xf7.xcmp.gate_n)
+ v(xf7.xcmp.gate_refp) v(xf7.xcmp.gate_refn)
tran 100p 170n
rusage totiter traniter tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(run) v(range) v(done) v(strobe) v(cal_a)
+ v(out_c1) v(out_c2) v(out_c3) v(out_c4) v(out_c5) v(out_c6) v(out_c7) v(out_f1) v(out_f2) v(out_f3) v(out_f4) v(out_f5) v(out_f6) v(out_f7)
+ v(off_c1) v(off_c2) v(off_c3) v(off_c4)
+ v(off_c5) v(off_c6) v(off_c7) v(off_f1) v(off_f2) v(off_f3) v(off_f4) v(off_f5) v(off_f6) v(off_f7)
+ v(xc1.inp) v(xc1.inn) v(xc2.inp) v(xc2.inn) v(xc3.inp) v(xc3.inn) v(xc4.inp) v(xc4.inn) v(xc5.inp)
+ v(xc5.inn) v(xc6.inp) v(xc6.inn) v(xc7.inp) v(xc7.inn) v(xf1.inp) v(xf1.inn) v(xf2.inp) v(xf2.inn)
+ v(xf3.inp) v(xf3.inn) v(xf4.inp) v(xf4.inn) v(xf5.inp) v(xf5.inn) v(xf6.inp) v(xf6.inn) v(xf7.inp)
+ v(xf7.inn) v(vmid) v(cp1) v(cp2) v(cp3) v(cn1) v(cn2) v(cn3) v(fp1) v(fp2) v(fp3) v(fn1) v(fn2) v(fn3)
+ v(tr0_4_v) v(tr0_3_v) v(tr0_2_v) v(tr0_1_v) v(tr0_0_v) v(tr1_4_v) v(tr1_3_v) v(tr1_2_v) v(tr1_1_v)
+ v(tr1_0_v) v(tr2_4_v) v(tr2_3_v) v(tr2_2_v) v(tr2_1_v) v(tr2_0_v) v(tr3_4_v) v(tr3_3_v) v(tr3_2_v)
+ v(tr3_1_v) v(tr3_0_v) v(tr4_4_v) v(tr4_3_v) v(tr4_2_v) v(tr4_1_v) v(tr4_0_v) v(tr5_4_v) v(tr5_3_v)
+ v(tr5_2_v) v(tr5_1_v) v(tr5_0_v) v(tr6_4_v) v(tr6_3_v) v(tr6_2_v) v(tr6_1_v) v(tr6_0_v) v(tr7_4_v)
+ v(tr7_3_v) v(tr7_2_v) v(tr7_1_v) v(tr7_0_v) v(tr8_4_v) v(tr8_3_v) v(tr8_2_v) v(tr8_1_v) v(tr8_0_v)
+ v(tr9_4_v) v(tr9_3_v) v(tr9_2_v) v(tr9_1_v) v(tr9_0_v) v(tr10_4_v) v(tr10_3_v) v(tr10_2_v) v(tr10_1_v)
+ v(tr10_0_v) v(tr11_4_v) v(tr11_3_v) v(tr11_2_v) v(tr11_1_v) v(tr11_0_v) v(tr12_4_v) v(tr12_3_v)
+ v(tr12_2_v) v(tr12_1_v) v(tr12_0_v) v(tr13_4_v) v(tr13_3_v) v(tr13_2_v) v(tr13_1_v) v(tr13_0_v)
+ v(xc1.xcmp.gate_p) v(xc1.xcmp.gate_n) v(xc1.xcmp.gate_refp) v(xc1.xcmp.gate_refn) v(xc2.xcmp.gate_p)
+ v(xc2.xcmp.gate_n) v(xc2.xcmp.gate_refp) v(xc2.xcmp.gate_refn) v(xc3.xcmp.gate_p) v(xc3.xcmp.gate_n)
+ v(xc3.xcmp.gate_refp) v(xc3.xcmp.gate_refn) v(xc4.xcmp.gate_p) v(xc4.xcmp.gate_n)
+ v(xc4.xcmp.gate_refp) v(xc4.xcmp.gate_refn) v(xc5.xcmp.gate_p) v(xc5.xcmp.gate_n)
+ v(xc5.xcmp.gate_refp) v(xc5.xcmp.gate_refn) v(xc6.xcmp.gate_p) v(xc6.xcmp.gate_n)
+ v(xc6.xcmp.gate_refp) v(xc6.xcmp.gate_refn) v(xc7.xcmp.gate_p) v(xc7.xcmp.gate_n)
+ v(xc7.xcmp.gate_refp) v(xc7.xcmp.gate_refn) v(xf1.xcmp.gate_p) v(xf1.xcmp.gate_n)
+ v(xf1.xcmp.gate_refp) v(xf1.xcmp.gate_refn) v(xf2.xcmp.gate_p) v(xf2.xcmp.gate_n)
+ v(xf2.xcmp.gate_refp) v(xf2.xcmp.gate_refn) v(xf3.xcmp.gate_p) v(xf3.xcmp.gate_n)
+ v(xf3.xcmp.gate_refp) v(xf3.xcmp.gate_refn) v(xf4.xcmp.gate_p) v(xf4.xcmp.gate_n)
+ v(xf4.xcmp.gate_refp) v(xf4.xcmp.gate_refn) v(xf5.xcmp.gate_p) v(xf5.xcmp.gate_n)
+ v(xf5.xcmp.gate_refp) v(xf5.xcmp.gate_refn) v(xf6.xcmp.gate_p) v(xf6.xcmp.gate_n)
+ v(xf6.xcmp.gate_refp) v(xf6.xcmp.gate_refn) v(xf7.xcmp.gate_p) v(xf7.xcmp.gate_n)
+ v(xf7.xcmp.gate_refp) v(xf7.xcmp.gate_refn)
.endc
.end
