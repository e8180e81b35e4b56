* comparator_offset: fourteen comparators on the ladder, trip points before and after trim
* ----------------------------------------------------------------------
* comparator_offset.sp  Offsets at their own taps, untrimmed and trimmed
* ----------------------------------------------------------------------
* Untrimmed: reset holds every code at 16 while the bench keeps cal low,
* and a 64-strobe ramp of 1.25 mV steps crosses each threshold. Then the
* controller calibrates, and a 48-strobe ramp of 0.25 mV steps follows.
* Each input source follows its own taps through a slow filter, so the
* ramp value is the offset at those taps. The post script reads offset.txt.

.param period  = 10n
.param t_u0    = '10n + 200p'
.param t_u1    = 't_u0 + 63*period'
.param t_rel   = 652.5n
.param t_t0    = '800n + 200p'
.param t_t1    = 't_t0 + 47*period'
.param t_stop  = 't_t1 + 6n'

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

* -- Offset ramp, relative to each comparator's own taps ---------------
* phase marks the strobes of each ramp: 1 untrimmed, 2 trimmed
vphase phase 0 pwl(0 0 't_u0 - 1n' 0 't_u0 - 0.99n' 1 't_u1 + 1n' 1 't_u1 + 1.01n' 0 't_t0 - 1n' 0 't_t0 - 0.99n' 2 't_t1 + 1n' 2 't_t1 + 1.01n' 0)
vramp ramp 0 pwl(0 -40m {t_u0} -40m {t_u1} 38.75m 't_u1 + 1n' -6m {t_t0} -6m {t_t1} 5.75m {t_stop} 5.75m)

* -- Comparators --------------------------------------------------------
* c1: refp cn3, refn cp3
bth_c1 th_c1_s 0 v = v(cn3) - v(cp3)
rth_c1 th_c1_s th_c1 100k
cth_c1 th_c1 0 10p
binp_c1 inp_c1_s 0 v = {vcm} + (v(th_c1) + v(ramp))/2
binn_c1 inn_c1_s 0 v = {vcm} - (v(th_c1) + v(ramp))/2
rinp_c1 inp_c1_s inp_c1 500
rinn_c1 inn_c1_s inn_c1 500
cinp_c1 inp_c1 0 2p
cinn_c1 inn_c1 0 2p
xc1 inp_c1 inn_c1 cn3 cp3 cal_a strobe tr0_4_v tr0_3_v tr0_2_v tr0_1_v tr0_0_v out_c1 outn_c1 vdd 0 fosra_position

* c2: refp cn2, refn cp2
bth_c2 th_c2_s 0 v = v(cn2) - v(cp2)
rth_c2 th_c2_s th_c2 100k
cth_c2 th_c2 0 10p
binp_c2 inp_c2_s 0 v = {vcm} + (v(th_c2) + v(ramp))/2
binn_c2 inn_c2_s 0 v = {vcm} - (v(th_c2) + v(ramp))/2
rinp_c2 inp_c2_s inp_c2 500
rinn_c2 inn_c2_s inn_c2 500
cinp_c2 inp_c2 0 2p
cinn_c2 inn_c2 0 2p
xc2 inp_c2 inn_c2 cn2 cp2 cal_a strobe tr1_4_v tr1_3_v tr1_2_v tr1_1_v tr1_0_v out_c2 outn_c2 vdd 0 fosra_position

* c3: refp cn1, refn cp1
bth_c3 th_c3_s 0 v = v(cn1) - v(cp1)
rth_c3 th_c3_s th_c3 100k
cth_c3 th_c3 0 10p
binp_c3 inp_c3_s 0 v = {vcm} + (v(th_c3) + v(ramp))/2
binn_c3 inn_c3_s 0 v = {vcm} - (v(th_c3) + v(ramp))/2
rinp_c3 inp_c3_s inp_c3 500
rinn_c3 inn_c3_s inn_c3 500
cinp_c3 inp_c3 0 2p
cinn_c3 inn_c3 0 2p
xc3 inp_c3 inn_c3 cn1 cp1 cal_a strobe tr2_4_v tr2_3_v tr2_2_v tr2_1_v tr2_0_v out_c3 outn_c3 vdd 0 fosra_position

* c4: refp vmid, refn vmid
bth_c4 th_c4_s 0 v = v(vmid) - v(vmid)
rth_c4 th_c4_s th_c4 100k
cth_c4 th_c4 0 10p
binp_c4 inp_c4_s 0 v = {vcm} + (v(th_c4) + v(ramp))/2
binn_c4 inn_c4_s 0 v = {vcm} - (v(th_c4) + v(ramp))/2
rinp_c4 inp_c4_s inp_c4 500
rinn_c4 inn_c4_s inn_c4 500
cinp_c4 inp_c4 0 2p
cinn_c4 inn_c4 0 2p
xc4 inp_c4 inn_c4 vmid vmid cal_a strobe tr3_4_v tr3_3_v tr3_2_v tr3_1_v tr3_0_v out_c4 outn_c4 vdd 0 fosra_position

* c5: refp cp1, refn cn1
bth_c5 th_c5_s 0 v = v(cp1) - v(cn1)
rth_c5 th_c5_s th_c5 100k
cth_c5 th_c5 0 10p
binp_c5 inp_c5_s 0 v = {vcm} + (v(th_c5) + v(ramp))/2
binn_c5 inn_c5_s 0 v = {vcm} - (v(th_c5) + v(ramp))/2
rinp_c5 inp_c5_s inp_c5 500
rinn_c5 inn_c5_s inn_c5 500
cinp_c5 inp_c5 0 2p
cinn_c5 inn_c5 0 2p
xc5 inp_c5 inn_c5 cp1 cn1 cal_a strobe tr4_4_v tr4_3_v tr4_2_v tr4_1_v tr4_0_v out_c5 outn_c5 vdd 0 fosra_position

* c6: refp cp2, refn cn2
bth_c6 th_c6_s 0 v = v(cp2) - v(cn2)
rth_c6 th_c6_s th_c6 100k
cth_c6 th_c6 0 10p
binp_c6 inp_c6_s 0 v = {vcm} + (v(th_c6) + v(ramp))/2
binn_c6 inn_c6_s 0 v = {vcm} - (v(th_c6) + v(ramp))/2
rinp_c6 inp_c6_s inp_c6 500
rinn_c6 inn_c6_s inn_c6 500
cinp_c6 inp_c6 0 2p
cinn_c6 inn_c6 0 2p
xc6 inp_c6 inn_c6 cp2 cn2 cal_a strobe tr5_4_v tr5_3_v tr5_2_v tr5_1_v tr5_0_v out_c6 outn_c6 vdd 0 fosra_position

* c7: refp cp3, refn cn3
bth_c7 th_c7_s 0 v = v(cp3) - v(cn3)
rth_c7 th_c7_s th_c7 100k
cth_c7 th_c7 0 10p
binp_c7 inp_c7_s 0 v = {vcm} + (v(th_c7) + v(ramp))/2
binn_c7 inn_c7_s 0 v = {vcm} - (v(th_c7) + v(ramp))/2
rinp_c7 inp_c7_s inp_c7 500
rinn_c7 inn_c7_s inn_c7 500
cinp_c7 inp_c7 0 2p
cinn_c7 inn_c7 0 2p
xc7 inp_c7 inn_c7 cp3 cn3 cal_a strobe tr6_4_v tr6_3_v tr6_2_v tr6_1_v tr6_0_v out_c7 outn_c7 vdd 0 fosra_position

* f1: refp fn3, refn fp3
bth_f1 th_f1_s 0 v = v(fn3) - v(fp3)
rth_f1 th_f1_s th_f1 100k
cth_f1 th_f1 0 10p
binp_f1 inp_f1_s 0 v = {vcm} + (v(th_f1) + v(ramp))/2
binn_f1 inn_f1_s 0 v = {vcm} - (v(th_f1) + v(ramp))/2
rinp_f1 inp_f1_s inp_f1 500
rinn_f1 inn_f1_s inn_f1 500
cinp_f1 inp_f1 0 2p
cinn_f1 inn_f1 0 2p
xf1 inp_f1 inn_f1 fn3 fp3 cal_a strobe tr7_4_v tr7_3_v tr7_2_v tr7_1_v tr7_0_v out_f1 outn_f1 vdd 0 fosra_position

* f2: refp fn2, refn fp2
bth_f2 th_f2_s 0 v = v(fn2) - v(fp2)
rth_f2 th_f2_s th_f2 100k
cth_f2 th_f2 0 10p
binp_f2 inp_f2_s 0 v = {vcm} + (v(th_f2) + v(ramp))/2
binn_f2 inn_f2_s 0 v = {vcm} - (v(th_f2) + v(ramp))/2
rinp_f2 inp_f2_s inp_f2 500
rinn_f2 inn_f2_s inn_f2 500
cinp_f2 inp_f2 0 2p
cinn_f2 inn_f2 0 2p
xf2 inp_f2 inn_f2 fn2 fp2 cal_a strobe tr8_4_v tr8_3_v tr8_2_v tr8_1_v tr8_0_v out_f2 outn_f2 vdd 0 fosra_position

* f3: refp fn1, refn fp1
bth_f3 th_f3_s 0 v = v(fn1) - v(fp1)
rth_f3 th_f3_s th_f3 100k
cth_f3 th_f3 0 10p
binp_f3 inp_f3_s 0 v = {vcm} + (v(th_f3) + v(ramp))/2
binn_f3 inn_f3_s 0 v = {vcm} - (v(th_f3) + v(ramp))/2
rinp_f3 inp_f3_s inp_f3 500
rinn_f3 inn_f3_s inn_f3 500
cinp_f3 inp_f3 0 2p
cinn_f3 inn_f3 0 2p
xf3 inp_f3 inn_f3 fn1 fp1 cal_a strobe tr9_4_v tr9_3_v tr9_2_v tr9_1_v tr9_0_v out_f3 outn_f3 vdd 0 fosra_position

* f4: refp vmid, refn vmid
bth_f4 th_f4_s 0 v = v(vmid) - v(vmid)
rth_f4 th_f4_s th_f4 100k
cth_f4 th_f4 0 10p
binp_f4 inp_f4_s 0 v = {vcm} + (v(th_f4) + v(ramp))/2
binn_f4 inn_f4_s 0 v = {vcm} - (v(th_f4) + v(ramp))/2
rinp_f4 inp_f4_s inp_f4 500
rinn_f4 inn_f4_s inn_f4 500
cinp_f4 inp_f4 0 2p
cinn_f4 inn_f4 0 2p
xf4 inp_f4 inn_f4 vmid vmid cal_a strobe tr10_4_v tr10_3_v tr10_2_v tr10_1_v tr10_0_v out_f4 outn_f4 vdd 0 fosra_position

* f5: refp fp1, refn fn1
bth_f5 th_f5_s 0 v = v(fp1) - v(fn1)
rth_f5 th_f5_s th_f5 100k
cth_f5 th_f5 0 10p
binp_f5 inp_f5_s 0 v = {vcm} + (v(th_f5) + v(ramp))/2
binn_f5 inn_f5_s 0 v = {vcm} - (v(th_f5) + v(ramp))/2
rinp_f5 inp_f5_s inp_f5 500
rinn_f5 inn_f5_s inn_f5 500
cinp_f5 inp_f5 0 2p
cinn_f5 inn_f5 0 2p
xf5 inp_f5 inn_f5 fp1 fn1 cal_a strobe tr11_4_v tr11_3_v tr11_2_v tr11_1_v tr11_0_v out_f5 outn_f5 vdd 0 fosra_position

* f6: refp fp2, refn fn2
bth_f6 th_f6_s 0 v = v(fp2) - v(fn2)
rth_f6 th_f6_s th_f6 100k
cth_f6 th_f6 0 10p
binp_f6 inp_f6_s 0 v = {vcm} + (v(th_f6) + v(ramp))/2
binn_f6 inn_f6_s 0 v = {vcm} - (v(th_f6) + v(ramp))/2
rinp_f6 inp_f6_s inp_f6 500
rinn_f6 inn_f6_s inn_f6 500
cinp_f6 inp_f6 0 2p
cinn_f6 inn_f6 0 2p
xf6 inp_f6 inn_f6 fp2 fn2 cal_a strobe tr12_4_v tr12_3_v tr12_2_v tr12_1_v tr12_0_v out_f6 outn_f6 vdd 0 fosra_position

* f7: refp fp3, refn fn3
bth_f7 th_f7_s 0 v = v(fp3) - v(fn3)
rth_f7 th_f7_s th_f7 100k
cth_f7 th_f7 0 10p
binp_f7 inp_f7_s 0 v = {vcm} + (v(th_f7) + v(ramp))/2
binn_f7 inn_f7_s 0 v = {vcm} - (v(th_f7) + v(ramp))/2
rinp_f7 inp_f7_s inp_f7 500
rinn_f7 inn_f7_s inn_f7 500
cinp_f7 inp_f7 0 2p
cinn_f7 inn_f7 0 2p
xf7 inp_f7 inn_f7 fp3 fn3 cal_a strobe tr13_4_v tr13_3_v tr13_2_v tr13_1_v tr13_0_v out_f7 outn_f7 vdd 0 fosra_position

* -- Controller ----------------------------------------------------------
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
aread [clk_buf rst_n_buf out_c7_buf out_c6_buf out_c5_buf out_c4_buf out_c3_buf out_c2_buf out_c1_buf out_f7_buf out_f6_buf out_f5_buf out_f4_buf out_f3_buf out_f2_buf out_f1_buf en]
+ [clk_d rst_n_d out_c7_d out_c6_d out_c5_d out_c4_d out_c3_d out_c2_d out_c1_d out_f7_d out_f6_d out_f5_d out_f4_d out_f3_d out_f2_d out_f1_d en_d] fosra_read
.model fosra_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acode_low code_low fosra_zero
.model fosra_zero d_pulldown
.model fosra_ctrl_model d_cosim simulation="$ROOT/build/rtl/fosra_ctrl_cosim.so" delay=1e-11
actrl [clk_d rst_n_d out_c7_d out_c6_d out_c5_d out_c4_d out_c3_d out_c2_d out_c1_d out_f7_d out_f6_d out_f5_d out_f4_d out_f3_d out_f2_d out_f1_d code_low code_low code_low]
+ [cal_q done_q d5_q d4_q d3_q d2_q d1_q d0_q s1_q s0_q
+  tr13_4_q tr13_3_q tr13_2_q tr13_1_q tr13_0_q tr12_4_q tr12_3_q tr12_2_q tr12_1_q tr12_0_q
+  tr11_4_q tr11_3_q tr11_2_q tr11_1_q tr11_0_q tr10_4_q tr10_3_q tr10_2_q tr10_1_q tr10_0_q
+  tr9_4_q tr9_3_q tr9_2_q tr9_1_q tr9_0_q tr8_4_q tr8_3_q tr8_2_q tr8_1_q tr8_0_q
+  tr7_4_q tr7_3_q tr7_2_q tr7_1_q tr7_0_q tr6_4_q tr6_3_q tr6_2_q tr6_1_q tr6_0_q
+  tr5_4_q tr5_3_q tr5_2_q tr5_1_q tr5_0_q tr4_4_q tr4_3_q tr4_2_q tr4_1_q tr4_0_q
+  tr3_4_q tr3_3_q tr3_2_q tr3_1_q tr3_0_q tr2_4_q tr2_3_q tr2_2_q tr2_1_q tr2_0_q
+  tr1_4_q tr1_3_q tr1_2_q tr1_1_q tr1_0_q tr0_4_q tr0_3_q tr0_2_q tr0_1_q tr0_0_q] fosra_ctrl_model
agate [cal_q en_d] cal_g fosra_and
.model fosra_and d_and(rise_delay=10p fall_delay=10p)
adrive [cal_g done_q
+  tr13_4_q tr13_3_q tr13_2_q tr13_1_q tr13_0_q tr12_4_q tr12_3_q tr12_2_q tr12_1_q tr12_0_q
+  tr11_4_q tr11_3_q tr11_2_q tr11_1_q tr11_0_q tr10_4_q tr10_3_q tr10_2_q tr10_1_q tr10_0_q
+  tr9_4_q tr9_3_q tr9_2_q tr9_1_q tr9_0_q tr8_4_q tr8_3_q tr8_2_q tr8_1_q tr8_0_q
+  tr7_4_q tr7_3_q tr7_2_q tr7_1_q tr7_0_q tr6_4_q tr6_3_q tr6_2_q tr6_1_q tr6_0_q
+  tr5_4_q tr5_3_q tr5_2_q tr5_1_q tr5_0_q tr4_4_q tr4_3_q tr4_2_q tr4_1_q tr4_0_q
+  tr3_4_q tr3_3_q tr3_2_q tr3_1_q tr3_0_q tr2_4_q tr2_3_q tr2_2_q tr2_1_q tr2_0_q
+  tr1_4_q tr1_3_q tr1_2_q tr1_1_q tr1_0_q tr0_4_q tr0_3_q tr0_2_q tr0_1_q tr0_0_q
+ ] [cal_v done_v
+  tr13_4_v tr13_3_v tr13_2_v tr13_1_v tr13_0_v tr12_4_v tr12_3_v tr12_2_v tr12_1_v tr12_0_v
+  tr11_4_v tr11_3_v tr11_2_v tr11_1_v tr11_0_v tr10_4_v tr10_3_v tr10_2_v tr10_1_v tr10_0_v
+  tr9_4_v tr9_3_v tr9_2_v tr9_1_v tr9_0_v tr8_4_v tr8_3_v tr8_2_v tr8_1_v tr8_0_v
+  tr7_4_v tr7_3_v tr7_2_v tr7_1_v tr7_0_v tr6_4_v tr6_3_v tr6_2_v tr6_1_v tr6_0_v
+  tr5_4_v tr5_3_v tr5_2_v tr5_1_v tr5_0_v tr4_4_v tr4_3_v tr4_2_v tr4_1_v tr4_0_v
+  tr3_4_v tr3_3_v tr3_2_v tr3_1_v tr3_0_v tr2_4_v tr2_3_v tr2_2_v tr2_1_v tr2_0_v
+  tr1_4_v tr1_3_v tr1_2_v tr1_1_v tr1_0_v tr0_4_v tr0_3_v tr0_2_v tr0_1_v tr0_0_v
+ ] fosra_drive
.model fosra_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
xout_cal  cal_v  cal_a vdd 0 fosra_buffer
xout_done done_v done  vdd 0 fosra_buffer

.option num_threads=1
.tran 20p {t_stop}
.control
save v(clk) v(phase) v(ramp) v(done) v(cal_a) v(out_c1) v(out_c2) v(out_c3) v(out_c4) v(out_c5) v(out_c6) v(out_c7) v(out_f1) v(out_f2) v(out_f3) v(out_f4) v(out_f5) v(out_f6) v(out_f7)
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(phase) v(ramp) v(done) v(cal_a) v(out_c1) v(out_c2) v(out_c3) v(out_c4) v(out_c5) v(out_c6) v(out_c7) v(out_f1) v(out_f2) v(out_f3) v(out_f4) v(out_f5) v(out_f6) v(out_f7)
.endc
.end
