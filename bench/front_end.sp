* front_end: FOSRA front end over four conversions, plate common mode and CDAC step
* ----------------------------------------------------------------------
* front_end.sp  Held common mode and CDAC step against the ladder
* ----------------------------------------------------------------------
* The converter's front end without the controller: cal held low and every
* comparator at trim code 16. The first conversion is a warm-up, and the
* next four sit at the middle of coarse segments 0, 7, 3 and 4. The post
* script reads front.txt.

.param period = 10n
.param step   = '0.125*(vrefp - vrefn)'
.param v_warm = 0
.param v_low  = '-3.5*step'
.param v_high = '3.5*step'
.param v_mid0 = '-0.5*step'
.param v_mid1 = '0.5*step'
.param t_stop = 55n

* -- Supplies and references -------------------------------------------
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* -- Clock and cal -------------------------------------------------------
vclk clk_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n {period})
rclk clk_s clk 50
vcal cal_s 0 0
rcal cal_s cal_in 50
xcal cal_in cal vdd 0 fosra_buffer

* -- Trim code 16 through CMOS buffers ----------------------------------
xtie_high vdd trim_high vdd 0 fosra_buffer
xtie_low  0   trim_low  vdd 0 fosra_buffer

* -- Differential input from 50 ohm per side -----------------------------
* each level is set 1 ns after clk rises and held at the next clk fall
vdiff vd 0 pwl(0 {v_warm} 16n {v_warm} 16.1n {v_low} 26n {v_low} 26.1n {v_high}
+ 36n {v_high} 36.1n {v_mid0} 46n {v_mid0} 46.1n {v_mid1})
bvinp vinp_s 0 v = {vcm} + v(vd)/2
bvinn vinn_s 0 v = {vcm} - v(vd)/2
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* -- Front end ------------------------------------------------------------
.include $ROOT/netlist/fosra_adc.spice
xfe vinp vinn vrefp vrefn clk cal
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ trim_high trim_low trim_low trim_low trim_low trim_high trim_low trim_low trim_low trim_low
+ t1 t2 t3 t4 t5 t6 t7 f1 f2 f3 f4 f5 f6 f7 b2 b1 b0 vdd 0 fosra_front

* -- Controller input stage as load ---------------------------------------
xin_t7 t7 t7_buf vdd 0 fosra_buffer
xin_t6 t6 t6_buf vdd 0 fosra_buffer
xin_t5 t5 t5_buf vdd 0 fosra_buffer
xin_t4 t4 t4_buf vdd 0 fosra_buffer
xin_t3 t3 t3_buf vdd 0 fosra_buffer
xin_t2 t2 t2_buf vdd 0 fosra_buffer
xin_t1 t1 t1_buf vdd 0 fosra_buffer
xin_f7 f7 f7_buf vdd 0 fosra_buffer
xin_f6 f6 f6_buf vdd 0 fosra_buffer
xin_f5 f5 f5_buf vdd 0 fosra_buffer
xin_f4 f4 f4_buf vdd 0 fosra_buffer
xin_f3 f3 f3_buf vdd 0 fosra_buffer
xin_f2 f2 f2_buf vdd 0 fosra_buffer
xin_f1 f1 f1_buf vdd 0 fosra_buffer
xin_b2 b2 b2_buf vdd 0 fosra_buffer
xin_b1 b1 b1_buf vdd 0 fosra_buffer
xin_b0 b0 b0_buf vdd 0 fosra_buffer

* -- Analysis ---------------------------------------------------------------
* the same largest step as the whole-converter benches
.option num_threads=1 klu
.tran 100p {t_stop}
.control
save v(clk) v(xfe.xp) v(xfe.xn) v(xfe.vmid) v(xfe.cp3) v(xfe.cn3) v(xfe.coarse_clk) v(xfe.fine_clk) v(xfe.subtract) v(b2) v(b1) v(b0)
run
set wr_singlescale
set wr_vecnames
wrdata front.txt v(clk) v(xfe.xp) v(xfe.xn) v(xfe.vmid) v(xfe.cp3) v(xfe.cn3) v(xfe.coarse_clk) v(xfe.fine_clk) v(xfe.subtract) v(b2) v(b1) v(b0)
.endc
.end
