* ----------------------------------------------------------------------
* fosra_adc.spice  Two-step subranging ADC, top level
* ----------------------------------------------------------------------
* The controller is an XSPICE d_cosim instance of model fosra_ctrl_model,
* which the testbench defines with the path of the Verilator library.

* ======================================================================
* Comparator position
* ======================================================================
* The trim pins take the controller's bridge outputs without a buffer of
* their own, because the comparator drives each trim bank through its own
* CMOS inverters.
.subckt fosra_position inp inn refp refn cal clk trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
xcmp inp inn refp refn cal clk trim4 trim3 trim2 trim1 trim0 outp outn vdd vss fosra_comparator
* wire load estimate
cout_p outp vss 2f
cout_n outn vss 2f
.ends fosra_position

* ======================================================================
* Analog front end
* ======================================================================
* Trim codes tr0 to tr6 belong to coarse comparators 1 to 7, tr7 to tr13
* to fine comparators 1 to 7.
.subckt fosra_front vinp vinn vrefp vrefn clk cal
+ tr0_4 tr0_3 tr0_2 tr0_1 tr0_0 tr1_4 tr1_3 tr1_2 tr1_1 tr1_0
+ tr2_4 tr2_3 tr2_2 tr2_1 tr2_0 tr3_4 tr3_3 tr3_2 tr3_1 tr3_0
+ tr4_4 tr4_3 tr4_2 tr4_1 tr4_0 tr5_4 tr5_3 tr5_2 tr5_1 tr5_0
+ tr6_4 tr6_3 tr6_2 tr6_1 tr6_0 tr7_4 tr7_3 tr7_2 tr7_1 tr7_0
+ tr8_4 tr8_3 tr8_2 tr8_1 tr8_0 tr9_4 tr9_3 tr9_2 tr9_1 tr9_0
+ tr10_4 tr10_3 tr10_2 tr10_1 tr10_0 tr11_4 tr11_3 tr11_2 tr11_1 tr11_0
+ tr12_4 tr12_3 tr12_2 tr12_1 tr12_0 tr13_4 tr13_3 tr13_2 tr13_1 tr13_0
+ t1 t2 t3 t4 t5 t6 t7 f1 f2 f3 f4 f5 f6 f7 b2 b1 b0 vdd vss

* -- Sampling and subtraction -------------------------------------------
xsamp_p vinp xp track track_b vrefp vdd vss fosra_sampler
xsamp_n vinn xn track track_b vrefp vdd vss fosra_sampler
xdac_p  xp b2   b1   b0   subtract vrefp vrefn vdd vss fosra_cdac
xdac_n  xn b2_b b1_b b0_b subtract vrefp vrefn vdd vss fosra_cdac

* -- References ----------------------------------------------------------
xladder vrefp vrefn vmid cp1 cp2 cp3 cn1 cn2 cn3 fp1 fp2 fp3 fn1 fn2 fn3 vss fosra_ladder

* -- Coarse comparators ---------------------------------------------------
xcoarse1 xp xn cn3  cp3  cal coarse_clk tr0_4 tr0_3 tr0_2 tr0_1 tr0_0 t1 t1_b vdd vss fosra_position
xcoarse2 xp xn cn2  cp2  cal coarse_clk tr1_4 tr1_3 tr1_2 tr1_1 tr1_0 t2 t2_b vdd vss fosra_position
xcoarse3 xp xn cn1  cp1  cal coarse_clk tr2_4 tr2_3 tr2_2 tr2_1 tr2_0 t3 t3_b vdd vss fosra_position
xcoarse4 xp xn vmid vmid cal coarse_clk tr3_4 tr3_3 tr3_2 tr3_1 tr3_0 t4 t4_b vdd vss fosra_position
xcoarse5 xp xn cp1  cn1  cal coarse_clk tr4_4 tr4_3 tr4_2 tr4_1 tr4_0 t5 t5_b vdd vss fosra_position
xcoarse6 xp xn cp2  cn2  cal coarse_clk tr5_4 tr5_3 tr5_2 tr5_1 tr5_0 t6 t6_b vdd vss fosra_position
xcoarse7 xp xn cp3  cn3  cal coarse_clk tr6_4 tr6_3 tr6_2 tr6_1 tr6_0 t7 t7_b vdd vss fosra_position

* -- Fine comparators -----------------------------------------------------
xfine1   xp xn fn3  fp3  cal fine_clk tr7_4  tr7_3  tr7_2  tr7_1  tr7_0  f1 f1_b vdd vss fosra_position
xfine2   xp xn fn2  fp2  cal fine_clk tr8_4  tr8_3  tr8_2  tr8_1  tr8_0  f2 f2_b vdd vss fosra_position
xfine3   xp xn fn1  fp1  cal fine_clk tr9_4  tr9_3  tr9_2  tr9_1  tr9_0  f3 f3_b vdd vss fosra_position
xfine4   xp xn vmid vmid cal fine_clk tr10_4 tr10_3 tr10_2 tr10_1 tr10_0 f4 f4_b vdd vss fosra_position
xfine5   xp xn fp1  fn1  cal fine_clk tr11_4 tr11_3 tr11_2 tr11_1 tr11_0 f5 f5_b vdd vss fosra_position
xfine6   xp xn fp2  fn2  cal fine_clk tr12_4 tr12_3 tr12_2 tr12_1 tr12_0 f6 f6_b vdd vss fosra_position
xfine7   xp xn fp3  fn3  cal fine_clk tr13_4 tr13_3 tr13_2 tr13_1 tr13_0 f7 f7_b vdd vss fosra_position

* -- Coarse code and clock phases -----------------------------------------
xcoarse_logic t1 t2 t3 t4 t5 t6 t7 t1_b t2_b t3_b t4_b t5_b t6_b t7_b subtract
+ b2 b1 b0 b2_b b1_b b0_b ready vdd vss fosra_coarse_logic
xclockgen clk cal ready track track_b coarse_clk fine_clk subtract vdd vss fosra_clockgen
.ends fosra_front

* ======================================================================
* Converter
* ======================================================================
.subckt fosra_adc vinp vinn vrefp vrefn clk rst_n dout5 dout4 dout3 dout2 dout1 dout0 done vdd vss

* -- Front end ------------------------------------------------------------
xfront vinp vinn vrefp vrefn clk cal_a
+ tr0_4_v tr0_3_v tr0_2_v tr0_1_v tr0_0_v tr1_4_v tr1_3_v tr1_2_v tr1_1_v tr1_0_v
+ tr2_4_v tr2_3_v tr2_2_v tr2_1_v tr2_0_v tr3_4_v tr3_3_v tr3_2_v tr3_1_v tr3_0_v
+ tr4_4_v tr4_3_v tr4_2_v tr4_1_v tr4_0_v tr5_4_v tr5_3_v tr5_2_v tr5_1_v tr5_0_v
+ tr6_4_v tr6_3_v tr6_2_v tr6_1_v tr6_0_v tr7_4_v tr7_3_v tr7_2_v tr7_1_v tr7_0_v
+ tr8_4_v tr8_3_v tr8_2_v tr8_1_v tr8_0_v tr9_4_v tr9_3_v tr9_2_v tr9_1_v tr9_0_v
+ tr10_4_v tr10_3_v tr10_2_v tr10_1_v tr10_0_v tr11_4_v tr11_3_v tr11_2_v tr11_1_v tr11_0_v
+ tr12_4_v tr12_3_v tr12_2_v tr12_1_v tr12_0_v tr13_4_v tr13_3_v tr13_2_v tr13_1_v tr13_0_v
+ t1 t2 t3 t4 t5 t6 t7 f1 f2 f3 f4 f5 f6 f7 b2 b1 b0 vdd vss fosra_front

* -- Controller inputs ----------------------------------------------------
xin_clk   clk   clk_buf   vdd vss fosra_buffer
xin_rst_n rst_n rst_n_buf vdd vss fosra_buffer
xin_t7    t7    t7_buf    vdd vss fosra_buffer
xin_t6    t6    t6_buf    vdd vss fosra_buffer
xin_t5    t5    t5_buf    vdd vss fosra_buffer
xin_t4    t4    t4_buf    vdd vss fosra_buffer
xin_t3    t3    t3_buf    vdd vss fosra_buffer
xin_t2    t2    t2_buf    vdd vss fosra_buffer
xin_t1    t1    t1_buf    vdd vss fosra_buffer
xin_f7    f7    f7_buf    vdd vss fosra_buffer
xin_f6    f6    f6_buf    vdd vss fosra_buffer
xin_f5    f5    f5_buf    vdd vss fosra_buffer
xin_f4    f4    f4_buf    vdd vss fosra_buffer
xin_f3    f3    f3_buf    vdd vss fosra_buffer
xin_f2    f2    f2_buf    vdd vss fosra_buffer
xin_f1    f1    f1_buf    vdd vss fosra_buffer
xin_b2    b2    b2_buf    vdd vss fosra_buffer
xin_b1    b1    b1_buf    vdd vss fosra_buffer
xin_b0    b0    b0_buf    vdd vss fosra_buffer
aread [clk_buf rst_n_buf t7_buf t6_buf t5_buf t4_buf t3_buf t2_buf t1_buf f7_buf f6_buf f5_buf f4_buf f3_buf f2_buf f1_buf b2_buf b1_buf b0_buf]
+ [clk_d rst_n_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d b2_d b1_d b0_d] fosra_read
.model fosra_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* -- Controller -----------------------------------------------------------
actrl [clk_d rst_n_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d b2_d b1_d b0_d]
+ [cal_q done_q dout5_q dout4_q dout3_q dout2_q dout1_q dout0_q spare1_q spare0_q
+  tr13_4_q tr13_3_q tr13_2_q tr13_1_q tr13_0_q tr12_4_q tr12_3_q tr12_2_q tr12_1_q tr12_0_q
+  tr11_4_q tr11_3_q tr11_2_q tr11_1_q tr11_0_q tr10_4_q tr10_3_q tr10_2_q tr10_1_q tr10_0_q
+  tr9_4_q tr9_3_q tr9_2_q tr9_1_q tr9_0_q tr8_4_q tr8_3_q tr8_2_q tr8_1_q tr8_0_q
+  tr7_4_q tr7_3_q tr7_2_q tr7_1_q tr7_0_q tr6_4_q tr6_3_q tr6_2_q tr6_1_q tr6_0_q
+  tr5_4_q tr5_3_q tr5_2_q tr5_1_q tr5_0_q tr4_4_q tr4_3_q tr4_2_q tr4_1_q tr4_0_q
+  tr3_4_q tr3_3_q tr3_2_q tr3_1_q tr3_0_q tr2_4_q tr2_3_q tr2_2_q tr2_1_q tr2_0_q
+  tr1_4_q tr1_3_q tr1_2_q tr1_1_q tr1_0_q tr0_4_q tr0_3_q tr0_2_q tr0_1_q tr0_0_q] fosra_ctrl_model

* -- Controller outputs ---------------------------------------------------
adrive [cal_q done_q dout5_q dout4_q dout3_q dout2_q dout1_q dout0_q
+  tr13_4_q tr13_3_q tr13_2_q tr13_1_q tr13_0_q tr12_4_q tr12_3_q tr12_2_q tr12_1_q tr12_0_q
+  tr11_4_q tr11_3_q tr11_2_q tr11_1_q tr11_0_q tr10_4_q tr10_3_q tr10_2_q tr10_1_q tr10_0_q
+  tr9_4_q tr9_3_q tr9_2_q tr9_1_q tr9_0_q tr8_4_q tr8_3_q tr8_2_q tr8_1_q tr8_0_q
+  tr7_4_q tr7_3_q tr7_2_q tr7_1_q tr7_0_q tr6_4_q tr6_3_q tr6_2_q tr6_1_q tr6_0_q
+  tr5_4_q tr5_3_q tr5_2_q tr5_1_q tr5_0_q tr4_4_q tr4_3_q tr4_2_q tr4_1_q tr4_0_q
+  tr3_4_q tr3_3_q tr3_2_q tr3_1_q tr3_0_q tr2_4_q tr2_3_q tr2_2_q tr2_1_q tr2_0_q
+  tr1_4_q tr1_3_q tr1_2_q tr1_1_q tr1_0_q tr0_4_q tr0_3_q tr0_2_q tr0_1_q tr0_0_q
+ ] [cal_v done_v dout5_v dout4_v dout3_v dout2_v dout1_v dout0_v
+  tr13_4_v tr13_3_v tr13_2_v tr13_1_v tr13_0_v tr12_4_v tr12_3_v tr12_2_v tr12_1_v tr12_0_v
+  tr11_4_v tr11_3_v tr11_2_v tr11_1_v tr11_0_v tr10_4_v tr10_3_v tr10_2_v tr10_1_v tr10_0_v
+  tr9_4_v tr9_3_v tr9_2_v tr9_1_v tr9_0_v tr8_4_v tr8_3_v tr8_2_v tr8_1_v tr8_0_v
+  tr7_4_v tr7_3_v tr7_2_v tr7_1_v tr7_0_v tr6_4_v tr6_3_v tr6_2_v tr6_1_v tr6_0_v
+  tr5_4_v tr5_3_v tr5_2_v tr5_1_v tr5_0_v tr4_4_v tr4_3_v tr4_2_v tr4_1_v tr4_0_v
+  tr3_4_v tr3_3_v tr3_2_v tr3_1_v tr3_0_v tr2_4_v tr2_3_v tr2_2_v tr2_1_v tr2_0_v
+  tr1_4_v tr1_3_v tr1_2_v tr1_1_v tr1_0_v tr0_4_v tr0_3_v tr0_2_v tr0_1_v tr0_0_v
+ ] fosra_drive
.model fosra_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
xout_cal   cal_v   cal_a vdd vss fosra_buffer
xout_done  done_v  done  vdd vss fosra_buffer
xout_dout5 dout5_v dout5 vdd vss fosra_buffer
xout_dout4 dout4_v dout4 vdd vss fosra_buffer
xout_dout3 dout3_v dout3 vdd vss fosra_buffer
xout_dout2 dout2_v dout2 vdd vss fosra_buffer
xout_dout1 dout1_v dout1 vdd vss fosra_buffer
xout_dout0 dout0_v dout0 vdd vss fosra_buffer
.ends fosra_adc
