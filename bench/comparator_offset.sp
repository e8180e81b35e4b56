* comparator_offset: fourteen comparators on the ladder, trip points before and after trim
* ----------------------------------------------------------------------
* comparator_offset.sp  Offsets at their own taps, untrimmed and trimmed
* ----------------------------------------------------------------------
* A successive search of eight strobes finds every trip point at once,
* first with the codes held at 16 by reset and cal kept low by the bench,
* then after the controller has calibrated. Each input source follows its
* own taps through a slow filter, so the search value is the offset at
* those taps. The post script reads offset.txt.

.param period = 10n
.param t_rel  = 102.5n
.param t_stop = 262n

* -- Supplies and references -------------------------------------------
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
.include $ROOT/netlist/fosra_adc.spice
xladder vrefp vrefn vmid cp1 cp2 cp3 cn1 cn2 cn3 fp1 fp2 fp3 fn1 fn2 fn3 0 fosra_ladder

* -- Clock, strobe and reset -------------------------------------------
* the strobe copies the clock generator in calibration: high from 200 ps
* after clk falls to 200 ps after clk rises
vclk clk_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n {period})
rclk clk_s clk 50
vstrobe strobe_s 0 pulse({vdd} 0 5.2n 50p 50p 4.95n {period})
rstrobe strobe_s strobe 50
vrst rst_s 0 pwl(0 0 {t_rel} 0 't_rel + 50p' {vdd})
rrst rst_s rst_n 50
* cal reaches the comparators only from the release on
ven en 0 pwl(0 0 't_rel - 1n' 0 't_rel - 0.95n' {vdd})

* -- Search windows ------------------------------------------------------
* untrimmed: eight decisions at the clk rises from 15 ns, +-64 mV full scale
* trimmed: eight decisions at the clk rises from 175 ns, +-8 mV full scale
vrun run 0 pwl(0 0 12n 0 12.05n {vdd} 100n {vdd} 100.05n 0 172n 0 172.05n {vdd} 260n {vdd} 260.05n 0)
vrange range 0 pwl(0 64m 160n 64m 160.05n 8m)

* -- Comparators --------------------------------------------------------
* c1: refp cn3, refn cp3, search 0
bth_c1 th_c1_s 0 v = v(cn3) - v(cp3)
rth_c1 th_c1_s th_c1 100k
cth_c1 th_c1 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_c1 inp_c1_s 0 v = {vcm} + (v(th_c1) + v(off_c1))/2
binn_c1 inn_c1_s 0 v = {vcm} - (v(th_c1) + v(off_c1))/2
rinp_c1 inp_c1_s inp_c1 50
rinn_c1 inn_c1_s inn_c1 50
cinp_c1 inp_c1 0 100f
cinn_c1 inn_c1 0 100f
xc1 inp_c1 inn_c1 cn3 cp3 cal_a strobe tr0_4_v tr0_3_v tr0_2_v tr0_1_v tr0_0_v out_c1 outn_c1 vdd 0 fosra_position

* c2: refp cn2, refn cp2, search 1
bth_c2 th_c2_s 0 v = v(cn2) - v(cp2)
rth_c2 th_c2_s th_c2 100k
cth_c2 th_c2 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_c2 inp_c2_s 0 v = {vcm} + (v(th_c2) + v(off_c2))/2
binn_c2 inn_c2_s 0 v = {vcm} - (v(th_c2) + v(off_c2))/2
rinp_c2 inp_c2_s inp_c2 50
rinn_c2 inn_c2_s inn_c2 50
cinp_c2 inp_c2 0 100f
cinn_c2 inn_c2 0 100f
xc2 inp_c2 inn_c2 cn2 cp2 cal_a strobe tr1_4_v tr1_3_v tr1_2_v tr1_1_v tr1_0_v out_c2 outn_c2 vdd 0 fosra_position

* c3: refp cn1, refn cp1, search 2
bth_c3 th_c3_s 0 v = v(cn1) - v(cp1)
rth_c3 th_c3_s th_c3 100k
cth_c3 th_c3 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_c3 inp_c3_s 0 v = {vcm} + (v(th_c3) + v(off_c3))/2
binn_c3 inn_c3_s 0 v = {vcm} - (v(th_c3) + v(off_c3))/2
rinp_c3 inp_c3_s inp_c3 50
rinn_c3 inn_c3_s inn_c3 50
cinp_c3 inp_c3 0 100f
cinn_c3 inn_c3 0 100f
xc3 inp_c3 inn_c3 cn1 cp1 cal_a strobe tr2_4_v tr2_3_v tr2_2_v tr2_1_v tr2_0_v out_c3 outn_c3 vdd 0 fosra_position

* c4: refp vmid, refn vmid, search 3
bth_c4 th_c4_s 0 v = v(vmid) - v(vmid)
rth_c4 th_c4_s th_c4 100k
cth_c4 th_c4 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_c4 inp_c4_s 0 v = {vcm} + (v(th_c4) + v(off_c4))/2
binn_c4 inn_c4_s 0 v = {vcm} - (v(th_c4) + v(off_c4))/2
rinp_c4 inp_c4_s inp_c4 50
rinn_c4 inn_c4_s inn_c4 50
cinp_c4 inp_c4 0 100f
cinn_c4 inn_c4 0 100f
xc4 inp_c4 inn_c4 vmid vmid cal_a strobe tr3_4_v tr3_3_v tr3_2_v tr3_1_v tr3_0_v out_c4 outn_c4 vdd 0 fosra_position

* c5: refp cp1, refn cn1, search 4
bth_c5 th_c5_s 0 v = v(cp1) - v(cn1)
rth_c5 th_c5_s th_c5 100k
cth_c5 th_c5 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_c5 inp_c5_s 0 v = {vcm} + (v(th_c5) + v(off_c5))/2
binn_c5 inn_c5_s 0 v = {vcm} - (v(th_c5) + v(off_c5))/2
rinp_c5 inp_c5_s inp_c5 50
rinn_c5 inn_c5_s inn_c5 50
cinp_c5 inp_c5 0 100f
cinn_c5 inn_c5 0 100f
xc5 inp_c5 inn_c5 cp1 cn1 cal_a strobe tr4_4_v tr4_3_v tr4_2_v tr4_1_v tr4_0_v out_c5 outn_c5 vdd 0 fosra_position

* c6: refp cp2, refn cn2, search 5
bth_c6 th_c6_s 0 v = v(cp2) - v(cn2)
rth_c6 th_c6_s th_c6 100k
cth_c6 th_c6 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_c6 inp_c6_s 0 v = {vcm} + (v(th_c6) + v(off_c6))/2
binn_c6 inn_c6_s 0 v = {vcm} - (v(th_c6) + v(off_c6))/2
rinp_c6 inp_c6_s inp_c6 50
rinn_c6 inn_c6_s inn_c6 50
cinp_c6 inp_c6 0 100f
cinn_c6 inn_c6 0 100f
xc6 inp_c6 inn_c6 cp2 cn2 cal_a strobe tr5_4_v tr5_3_v tr5_2_v tr5_1_v tr5_0_v out_c6 outn_c6 vdd 0 fosra_position

* c7: refp cp3, refn cn3, search 6
bth_c7 th_c7_s 0 v = v(cp3) - v(cn3)
rth_c7 th_c7_s th_c7 100k
cth_c7 th_c7 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_c7 inp_c7_s 0 v = {vcm} + (v(th_c7) + v(off_c7))/2
binn_c7 inn_c7_s 0 v = {vcm} - (v(th_c7) + v(off_c7))/2
rinp_c7 inp_c7_s inp_c7 50
rinn_c7 inn_c7_s inn_c7 50
cinp_c7 inp_c7 0 100f
cinn_c7 inn_c7 0 100f
xc7 inp_c7 inn_c7 cp3 cn3 cal_a strobe tr6_4_v tr6_3_v tr6_2_v tr6_1_v tr6_0_v out_c7 outn_c7 vdd 0 fosra_position

* f1: refp fn3, refn fp3, search 7
bth_f1 th_f1_s 0 v = v(fn3) - v(fp3)
rth_f1 th_f1_s th_f1 100k
cth_f1 th_f1 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_f1 inp_f1_s 0 v = {vcm} + (v(th_f1) + v(off_f1))/2
binn_f1 inn_f1_s 0 v = {vcm} - (v(th_f1) + v(off_f1))/2
rinp_f1 inp_f1_s inp_f1 50
rinn_f1 inn_f1_s inn_f1 50
cinp_f1 inp_f1 0 100f
cinn_f1 inn_f1 0 100f
xf1 inp_f1 inn_f1 fn3 fp3 cal_a strobe tr7_4_v tr7_3_v tr7_2_v tr7_1_v tr7_0_v out_f1 outn_f1 vdd 0 fosra_position

* f2: refp fn2, refn fp2, search 8
bth_f2 th_f2_s 0 v = v(fn2) - v(fp2)
rth_f2 th_f2_s th_f2 100k
cth_f2 th_f2 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_f2 inp_f2_s 0 v = {vcm} + (v(th_f2) + v(off_f2))/2
binn_f2 inn_f2_s 0 v = {vcm} - (v(th_f2) + v(off_f2))/2
rinp_f2 inp_f2_s inp_f2 50
rinn_f2 inn_f2_s inn_f2 50
cinp_f2 inp_f2 0 100f
cinn_f2 inn_f2 0 100f
xf2 inp_f2 inn_f2 fn2 fp2 cal_a strobe tr8_4_v tr8_3_v tr8_2_v tr8_1_v tr8_0_v out_f2 outn_f2 vdd 0 fosra_position

* f3: refp fn1, refn fp1, search 9
bth_f3 th_f3_s 0 v = v(fn1) - v(fp1)
rth_f3 th_f3_s th_f3 100k
cth_f3 th_f3 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_f3 inp_f3_s 0 v = {vcm} + (v(th_f3) + v(off_f3))/2
binn_f3 inn_f3_s 0 v = {vcm} - (v(th_f3) + v(off_f3))/2
rinp_f3 inp_f3_s inp_f3 50
rinn_f3 inn_f3_s inn_f3 50
cinp_f3 inp_f3 0 100f
cinn_f3 inn_f3 0 100f
xf3 inp_f3 inn_f3 fn1 fp1 cal_a strobe tr9_4_v tr9_3_v tr9_2_v tr9_1_v tr9_0_v out_f3 outn_f3 vdd 0 fosra_position

* f4: refp vmid, refn vmid, search 10
bth_f4 th_f4_s 0 v = v(vmid) - v(vmid)
rth_f4 th_f4_s th_f4 100k
cth_f4 th_f4 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_f4 inp_f4_s 0 v = {vcm} + (v(th_f4) + v(off_f4))/2
binn_f4 inn_f4_s 0 v = {vcm} - (v(th_f4) + v(off_f4))/2
rinp_f4 inp_f4_s inp_f4 50
rinn_f4 inn_f4_s inn_f4 50
cinp_f4 inp_f4 0 100f
cinn_f4 inn_f4 0 100f
xf4 inp_f4 inn_f4 vmid vmid cal_a strobe tr10_4_v tr10_3_v tr10_2_v tr10_1_v tr10_0_v out_f4 outn_f4 vdd 0 fosra_position

* f5: refp fp1, refn fn1, search 11
bth_f5 th_f5_s 0 v = v(fp1) - v(fn1)
rth_f5 th_f5_s th_f5 100k
cth_f5 th_f5 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_f5 inp_f5_s 0 v = {vcm} + (v(th_f5) + v(off_f5))/2
binn_f5 inn_f5_s 0 v = {vcm} - (v(th_f5) + v(off_f5))/2
rinp_f5 inp_f5_s inp_f5 50
rinn_f5 inn_f5_s inn_f5 50
cinp_f5 inp_f5 0 100f
cinn_f5 inn_f5 0 100f
xf5 inp_f5 inn_f5 fp1 fn1 cal_a strobe tr11_4_v tr11_3_v tr11_2_v tr11_1_v tr11_0_v out_f5 outn_f5 vdd 0 fosra_position

* f6: refp fp2, refn fn2, search 12
bth_f6 th_f6_s 0 v = v(fp2) - v(fn2)
rth_f6 th_f6_s th_f6 100k
cth_f6 th_f6 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_f6 inp_f6_s 0 v = {vcm} + (v(th_f6) + v(off_f6))/2
binn_f6 inn_f6_s 0 v = {vcm} - (v(th_f6) + v(off_f6))/2
rinp_f6 inp_f6_s inp_f6 50
rinn_f6 inn_f6_s inn_f6 50
cinp_f6 inp_f6 0 100f
cinn_f6 inn_f6 0 100f
xf6 inp_f6 inn_f6 fp2 fn2 cal_a strobe tr12_4_v tr12_3_v tr12_2_v tr12_1_v tr12_0_v out_f6 outn_f6 vdd 0 fosra_position

* f7: refp fp3, refn fn3, search 13
bth_f7 th_f7_s 0 v = v(fp3) - v(fn3)
rth_f7 th_f7_s th_f7 100k
cth_f7 th_f7 0 10p
* search bits through RC, which keeps the bridge outputs out of the Newton loop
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
binp_f7 inp_f7_s 0 v = {vcm} + (v(th_f7) + v(off_f7))/2
binn_f7 inn_f7_s 0 v = {vcm} - (v(th_f7) + v(off_f7))/2
rinp_f7 inp_f7_s inp_f7 50
rinn_f7 inn_f7_s inn_f7 50
cinp_f7 inp_f7 0 100f
cinn_f7 inn_f7 0 100f
xf7 inp_f7 inn_f7 fp3 fn3 cal_a strobe tr13_4_v tr13_3_v tr13_2_v tr13_1_v tr13_0_v out_f7 outn_f7 vdd 0 fosra_position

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
aread [clk_buf rst_n_buf out_c7_buf out_c6_buf out_c5_buf out_c4_buf out_c3_buf out_c2_buf out_c1_buf out_f7_buf out_f6_buf out_f5_buf out_f4_buf out_f3_buf out_f2_buf out_f1_buf en run]
+ [clk_d rst_n_d out_c7_d out_c6_d out_c5_d out_c4_d out_c3_d out_c2_d out_c1_d out_f7_d out_f6_d out_f5_d out_f4_d out_f3_d out_f2_d out_f1_d en_d run_d] fosra_read
.model fosra_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* -- Controller and trip search, one library --------------------------------
.model offset_logic_model d_cosim simulation="$ROOT/build/bench/offset_logic_cosim.so" delay=1e-11
alogic [clk_d rst_n_d run_d out_f7_d out_f6_d out_f5_d out_f4_d out_f3_d out_f2_d out_f1_d out_c7_d out_c6_d out_c5_d out_c4_d out_c3_d out_c2_d out_c1_d]
+ [cal_q done_q z5_q z4_q z3_q z2_q z1_q z0_q tr13_4_q tr13_3_q tr13_2_q tr13_1_q
+  tr13_0_q tr12_4_q tr12_3_q tr12_2_q tr12_1_q tr12_0_q tr11_4_q tr11_3_q tr11_2_q tr11_1_q tr11_0_q tr10_4_q
+  tr10_3_q tr10_2_q tr10_1_q tr10_0_q tr9_4_q tr9_3_q tr9_2_q tr9_1_q tr9_0_q tr8_4_q tr8_3_q tr8_2_q
+  tr8_1_q tr8_0_q tr7_4_q tr7_3_q tr7_2_q tr7_1_q tr7_0_q tr6_4_q tr6_3_q tr6_2_q tr6_1_q tr6_0_q
+  tr5_4_q tr5_3_q tr5_2_q tr5_1_q tr5_0_q tr4_4_q tr4_3_q tr4_2_q tr4_1_q tr4_0_q tr3_4_q tr3_3_q
+  tr3_2_q tr3_1_q tr3_0_q tr2_4_q tr2_3_q tr2_2_q tr2_1_q tr2_0_q tr1_4_q tr1_3_q tr1_2_q tr1_1_q
+  tr1_0_q tr0_4_q tr0_3_q tr0_2_q tr0_1_q tr0_0_q s13_7_q s13_6_q s13_5_q s13_4_q s13_3_q s13_2_q
+  s13_1_q s13_0_q s12_7_q s12_6_q s12_5_q s12_4_q s12_3_q s12_2_q s12_1_q s12_0_q s11_7_q s11_6_q
+  s11_5_q s11_4_q s11_3_q s11_2_q s11_1_q s11_0_q s10_7_q s10_6_q s10_5_q s10_4_q s10_3_q s10_2_q
+  s10_1_q s10_0_q s9_7_q s9_6_q s9_5_q s9_4_q s9_3_q s9_2_q s9_1_q s9_0_q s8_7_q s8_6_q
+  s8_5_q s8_4_q s8_3_q s8_2_q s8_1_q s8_0_q s7_7_q s7_6_q s7_5_q s7_4_q s7_3_q s7_2_q
+  s7_1_q s7_0_q s6_7_q s6_6_q s6_5_q s6_4_q s6_3_q s6_2_q s6_1_q s6_0_q s5_7_q s5_6_q
+  s5_5_q s5_4_q s5_3_q s5_2_q s5_1_q s5_0_q s4_7_q s4_6_q s4_5_q s4_4_q s4_3_q s4_2_q
+  s4_1_q s4_0_q s3_7_q s3_6_q s3_5_q s3_4_q s3_3_q s3_2_q s3_1_q s3_0_q s2_7_q s2_6_q
+  s2_5_q s2_4_q s2_3_q s2_2_q s2_1_q s2_0_q s1_7_q s1_6_q s1_5_q s1_4_q s1_3_q s1_2_q
+  s1_1_q s1_0_q s0_7_q s0_6_q s0_5_q s0_4_q s0_3_q s0_2_q s0_1_q s0_0_q z7_q z6_q] offset_logic_model
agate [cal_q en_d] cal_g fosra_and
.model fosra_and d_and(rise_delay=10p fall_delay=10p)
adrive [cal_g done_q
+  tr13_4_q tr13_3_q tr13_2_q tr13_1_q tr13_0_q tr12_4_q tr12_3_q tr12_2_q tr12_1_q tr12_0_q tr11_4_q tr11_3_q
+  tr11_2_q tr11_1_q tr11_0_q tr10_4_q tr10_3_q tr10_2_q tr10_1_q tr10_0_q tr9_4_q tr9_3_q tr9_2_q tr9_1_q
+  tr9_0_q tr8_4_q tr8_3_q tr8_2_q tr8_1_q tr8_0_q tr7_4_q tr7_3_q tr7_2_q tr7_1_q tr7_0_q tr6_4_q
+  tr6_3_q tr6_2_q tr6_1_q tr6_0_q tr5_4_q tr5_3_q tr5_2_q tr5_1_q tr5_0_q tr4_4_q tr4_3_q tr4_2_q
+  tr4_1_q tr4_0_q tr3_4_q tr3_3_q tr3_2_q tr3_1_q tr3_0_q tr2_4_q tr2_3_q tr2_2_q tr2_1_q tr2_0_q
+  tr1_4_q tr1_3_q tr1_2_q tr1_1_q tr1_0_q tr0_4_q tr0_3_q tr0_2_q tr0_1_q tr0_0_q s13_7_q s13_6_q
+  s13_5_q s13_4_q s13_3_q s13_2_q s13_1_q s13_0_q s12_7_q s12_6_q s12_5_q s12_4_q s12_3_q s12_2_q
+  s12_1_q s12_0_q s11_7_q s11_6_q s11_5_q s11_4_q s11_3_q s11_2_q s11_1_q s11_0_q s10_7_q s10_6_q
+  s10_5_q s10_4_q s10_3_q s10_2_q s10_1_q s10_0_q s9_7_q s9_6_q s9_5_q s9_4_q s9_3_q s9_2_q
+  s9_1_q s9_0_q s8_7_q s8_6_q s8_5_q s8_4_q s8_3_q s8_2_q s8_1_q s8_0_q s7_7_q s7_6_q
+  s7_5_q s7_4_q s7_3_q s7_2_q s7_1_q s7_0_q s6_7_q s6_6_q s6_5_q s6_4_q s6_3_q s6_2_q
+  s6_1_q s6_0_q s5_7_q s5_6_q s5_5_q s5_4_q s5_3_q s5_2_q s5_1_q s5_0_q s4_7_q s4_6_q
+  s4_5_q s4_4_q s4_3_q s4_2_q s4_1_q s4_0_q s3_7_q s3_6_q s3_5_q s3_4_q s3_3_q s3_2_q
+  s3_1_q s3_0_q s2_7_q s2_6_q s2_5_q s2_4_q s2_3_q s2_2_q s2_1_q s2_0_q s1_7_q s1_6_q
+  s1_5_q s1_4_q s1_3_q s1_2_q s1_1_q s1_0_q s0_7_q s0_6_q s0_5_q s0_4_q s0_3_q s0_2_q
+  s0_1_q s0_0_q
+ ] [cal_v done_v
+  tr13_4_v tr13_3_v tr13_2_v tr13_1_v tr13_0_v tr12_4_v tr12_3_v tr12_2_v tr12_1_v tr12_0_v tr11_4_v tr11_3_v
+  tr11_2_v tr11_1_v tr11_0_v tr10_4_v tr10_3_v tr10_2_v tr10_1_v tr10_0_v tr9_4_v tr9_3_v tr9_2_v tr9_1_v
+  tr9_0_v tr8_4_v tr8_3_v tr8_2_v tr8_1_v tr8_0_v tr7_4_v tr7_3_v tr7_2_v tr7_1_v tr7_0_v tr6_4_v
+  tr6_3_v tr6_2_v tr6_1_v tr6_0_v tr5_4_v tr5_3_v tr5_2_v tr5_1_v tr5_0_v tr4_4_v tr4_3_v tr4_2_v
+  tr4_1_v tr4_0_v tr3_4_v tr3_3_v tr3_2_v tr3_1_v tr3_0_v tr2_4_v tr2_3_v tr2_2_v tr2_1_v tr2_0_v
+  tr1_4_v tr1_3_v tr1_2_v tr1_1_v tr1_0_v tr0_4_v tr0_3_v tr0_2_v tr0_1_v tr0_0_v s13_7_v s13_6_v
+  s13_5_v s13_4_v s13_3_v s13_2_v s13_1_v s13_0_v s12_7_v s12_6_v s12_5_v s12_4_v s12_3_v s12_2_v
+  s12_1_v s12_0_v s11_7_v s11_6_v s11_5_v s11_4_v s11_3_v s11_2_v s11_1_v s11_0_v s10_7_v s10_6_v
+  s10_5_v s10_4_v s10_3_v s10_2_v s10_1_v s10_0_v s9_7_v s9_6_v s9_5_v s9_4_v s9_3_v s9_2_v
+  s9_1_v s9_0_v s8_7_v s8_6_v s8_5_v s8_4_v s8_3_v s8_2_v s8_1_v s8_0_v s7_7_v s7_6_v
+  s7_5_v s7_4_v s7_3_v s7_2_v s7_1_v s7_0_v s6_7_v s6_6_v s6_5_v s6_4_v s6_3_v s6_2_v
+  s6_1_v s6_0_v s5_7_v s5_6_v s5_5_v s5_4_v s5_3_v s5_2_v s5_1_v s5_0_v s4_7_v s4_6_v
+  s4_5_v s4_4_v s4_3_v s4_2_v s4_1_v s4_0_v s3_7_v s3_6_v s3_5_v s3_4_v s3_3_v s3_2_v
+  s3_1_v s3_0_v s2_7_v s2_6_v s2_5_v s2_4_v s2_3_v s2_2_v s2_1_v s2_0_v s1_7_v s1_6_v
+  s1_5_v s1_4_v s1_3_v s1_2_v s1_1_v s1_0_v s0_7_v s0_6_v s0_5_v s0_4_v s0_3_v s0_2_v
+  s0_1_v s0_0_v
+ ] fosra_drive
.model fosra_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
xout_cal  cal_v  cal_a vdd 0 fosra_buffer
xout_done done_v done  vdd 0 fosra_buffer

.option num_threads=1 klu
.tran 100p {t_stop}
.control
* XSPICE lowers trtol to 1 for the whole circuit; the bridges have
* breakpoints of their own, so the analog default is kept
set xtrtol=7
save v(run) v(range) v(done) v(off_c1) v(off_c2) v(off_c3) v(off_c4) v(off_c5) v(off_c6) v(off_c7) v(off_f1) v(off_f2) v(off_f3) v(off_f4) v(off_f5) v(off_f6) v(off_f7)
save v(tr0_4_v) v(tr0_3_v) v(tr0_2_v) v(tr0_1_v) v(tr0_0_v) v(tr1_4_v) v(tr1_3_v) v(tr1_2_v) v(tr1_1_v) v(tr1_0_v)
save v(tr2_4_v) v(tr2_3_v) v(tr2_2_v) v(tr2_1_v) v(tr2_0_v) v(tr3_4_v) v(tr3_3_v) v(tr3_2_v) v(tr3_1_v) v(tr3_0_v)
save v(tr4_4_v) v(tr4_3_v) v(tr4_2_v) v(tr4_1_v) v(tr4_0_v) v(tr5_4_v) v(tr5_3_v) v(tr5_2_v) v(tr5_1_v) v(tr5_0_v)
save v(tr6_4_v) v(tr6_3_v) v(tr6_2_v) v(tr6_1_v) v(tr6_0_v) v(tr7_4_v) v(tr7_3_v) v(tr7_2_v) v(tr7_1_v) v(tr7_0_v)
save v(tr8_4_v) v(tr8_3_v) v(tr8_2_v) v(tr8_1_v) v(tr8_0_v) v(tr9_4_v) v(tr9_3_v) v(tr9_2_v) v(tr9_1_v) v(tr9_0_v)
save v(tr10_4_v) v(tr10_3_v) v(tr10_2_v) v(tr10_1_v) v(tr10_0_v) v(tr11_4_v) v(tr11_3_v) v(tr11_2_v) v(tr11_1_v) v(tr11_0_v)
save v(tr12_4_v) v(tr12_3_v) v(tr12_2_v) v(tr12_1_v) v(tr12_0_v) v(tr13_4_v) v(tr13_3_v) v(tr13_2_v) v(tr13_1_v) v(tr13_0_v)
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(run) v(range) v(done) v(off_c1) v(off_c2) v(off_c3) v(off_c4) v(off_c5) v(off_c6) v(off_c7) v(off_f1) v(off_f2) v(off_f3) v(off_f4) v(off_f5) v(off_f6) v(off_f7) v(tr0_4_v) v(tr0_3_v) v(tr0_2_v) v(tr0_1_v) v(tr0_0_v) v(tr1_4_v) v(tr1_3_v) v(tr1_2_v) v(tr1_1_v) v(tr1_0_v) v(tr2_4_v) v(tr2_3_v) v(tr2_2_v) v(tr2_1_v) v(tr2_0_v) v(tr3_4_v) v(tr3_3_v) v(tr3_2_v) v(tr3_1_v) v(tr3_0_v) v(tr4_4_v) v(tr4_3_v) v(tr4_2_v) v(tr4_1_v) v(tr4_0_v) v(tr5_4_v) v(tr5_3_v) v(tr5_2_v) v(tr5_1_v) v(tr5_0_v) v(tr6_4_v) v(tr6_3_v) v(tr6_2_v) v(tr6_1_v) v(tr6_0_v) v(tr7_4_v) v(tr7_3_v) v(tr7_2_v) v(tr7_1_v) v(tr7_0_v) v(tr8_4_v) v(tr8_3_v) v(tr8_2_v) v(tr8_1_v) v(tr8_0_v) v(tr9_4_v) v(tr9_3_v) v(tr9_2_v) v(tr9_1_v) v(tr9_0_v) v(tr10_4_v) v(tr10_3_v) v(tr10_2_v) v(tr10_1_v) v(tr10_0_v) v(tr11_4_v) v(tr11_3_v) v(tr11_2_v) v(tr11_1_v) v(tr11_0_v) v(tr12_4_v) v(tr12_3_v) v(tr12_2_v) v(tr12_1_v) v(tr12_0_v) v(tr13_4_v) v(tr13_3_v) v(tr13_2_v) v(tr13_1_v) v(tr13_0_v)
.endc
.end
