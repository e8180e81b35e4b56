* fosra_coarse_logic code and latch check

* ----------------------------------------------------------------------
* coarse_logic.sp  Thermometer latch, decode and ready
* ----------------------------------------------------------------------
.option num_threads=1

* -- Supply -------------------------------------------------------------
vdd  vdd  0  {vdd}
vss  vss  0  0

* -- Case table, one 10 ns case each ------------------------------------
* count: comparators reading high; open: one left unresolved; slow: one
* that resolves high at the late edge below.
*                         0    1    2    3    4    5    6    7    8    9   10   11..15
vcount  count  0  pwl(0 0  10.5n 0 10.51n 1  20.5n 1 20.51n 2  30.5n 2 30.51n 3
+                     40.5n 3 40.51n 4  50.5n 4 50.51n 5  60.5n 5 60.51n 6
+                     70.5n 6 70.51n 7  80.5n 7 80.51n 4  90.5n 4 90.51n 6
+                     100.5n 6 100.51n 5  110.5n 5 110.51n 4)
vopen   open   0  pwl(0 0  80.5n 0 80.51n 5  90.5n 5 90.51n 7  100.5n 7 100.51n 0)
vslow   slow   0  pwl(0 0  100.5n 0 100.51n 5  110.5n 5 110.51n 4)

* -- Comparator outputs -------------------------------------------------
* Every comparator resolves 1 ns into the case and resets at 5 ns, and
* drives the logic through 1 kOhm. The slow one rises 0.5 ns after
* subtract in case 10. In cases 11 to 15 t4 races subtract, its source
* crossing half swing 300, 200, 100 and 50 ps before the subtract source
* does (3.04 ns), then 100 ps after it.
vstrobe  strobe  0  pulse(0 1 1n 100p 100p 3.9n 10n)
vlate    late    0  pwl(0 0  103.5n 0 103.6n 1 105n 1 105.1n 0
+                          112.69n 0 112.79n 1 115n 1 115.1n 0
+                          122.79n 0 122.89n 1 125n 1 125.1n 0
+                          132.89n 0 132.99n 1 135n 1 135.1n 0
+                          142.94n 0 143.04n 1 145n 1 145.1n 0
+                          153.09n 0 153.19n 1 155n 1 155.1n 0)
.func resolved(k) {(abs(v(open) - k) > 0.5) * ((abs(v(slow) - k) < 0.5) * v(late) + (abs(v(slow) - k) > 0.5) * v(strobe))}
.func outp(k)     {vdd * resolved(k) * (v(count) > k - 0.5)}
.func outn(k)     {vdd * resolved(k) * (v(count) < k - 0.5)}
bt1  t1_src  0  v = outp(1)
bt2  t2_src  0  v = outp(2)
bt3  t3_src  0  v = outp(3)
bt4  t4_src  0  v = outp(4)
bt5  t5_src  0  v = outp(5)
bt6  t6_src  0  v = outp(6)
bt7  t7_src  0  v = outp(7)
bn1  n1_src  0  v = outn(1)
bn2  n2_src  0  v = outn(2)
bn3  n3_src  0  v = outn(3)
bn4  n4_src  0  v = outn(4)
bn5  n5_src  0  v = outn(5)
bn6  n6_src  0  v = outn(6)
bn7  n7_src  0  v = outn(7)
rt1  t1_src  t1    1k
rt2  t2_src  t2    1k
rt3  t3_src  t3    1k
rt4  t4_src  t4    1k
rt5  t5_src  t5    1k
rt6  t6_src  t6    1k
rt7  t7_src  t7    1k
rn1  n1_src  t1_b  1k
rn2  n2_src  t2_b  1k
rn3  n3_src  t3_b  1k
rn4  n4_src  t4_b  1k
rn5  n5_src  t5_b  1k
rn6  n6_src  t6_b  1k
rn7  n7_src  t7_b  1k

* -- Subtract from the clock generator ----------------------------------
vsubtract  subtract_src  0         pulse(0 {vdd} 3n 80p 80p 4.92n 10n)
rsubtract  subtract_src  subtract  500

* -- Device under test and its loads ------------------------------------
xdut t1 t2 t3 t4 t5 t6 t7 t1_b t2_b t3_b t4_b t5_b t6_b t7_b subtract
+    b2 b1 b0 b2_b b1_b b0_b ready vdd vss fosra_coarse_logic
cb2     b2     0  30f
cb1     b1     0  30f
cb0     b0     0  30f
cb2_b   b2_b   0  30f
cb1_b   b1_b   0  30f
cb0_b   b0_b   0  30f
cready  ready  0  5f

* -- Expected code and ready --------------------------------------------
* The race cases 11 to 14 have no single expected code and are checked
* by the window measures below instead.
*                            0    1    2    3    4    5    6    7    8    9   10   15
vexp_code  exp_code  0  pwl(0 0  10.5n 0 10.51n 1  20.5n 1 20.51n 2  30.5n 2 30.51n 3
+                           40.5n 3 40.51n 4  50.5n 4 50.51n 5  60.5n 5 60.51n 6
+                           70.5n 6 70.51n 7  80.5n 7 80.51n 4  90.5n 4 90.51n 6
+                           100.5n 6 100.51n 4  150.5n 4 150.51n 3)
vexp_ready exp_ready 0  pwl(0 1  80.5n 1 80.51n 0)
vfixed     fixed     0  pwl(0 1  110.5n 1 110.51n 0  150.5n 0 150.51n 1)

* Each case is checked while the comparators hold their decision and
* again after they reset, when only the latch keeps the code.
vcheck_open  check_open  0  pulse(0 1 2.8n 1p 1p 99p 10n)
vcheck_held  check_held  0  pulse(0 1 7.4n 1p 1p 99p 10n)
bcode   code   0  v = 4 * (v(b2) > vdd/2) + 2 * (v(b1) > vdd/2) + (v(b0) > vdd/2)
bcomp   comp   0  v = ((v(b2) > vdd/2) == (v(b2_b) > vdd/2)) + ((v(b1) > vdd/2) == (v(b1_b) > vdd/2))
+                   + ((v(b0) > vdd/2) == (v(b0_b) > vdd/2))
bready  ready_ok 0  v = (v(ready) > vdd/2) == (v(exp_ready) > 0.5)
berror  error  0  v = v(check_open) * (v(fixed) * ((abs(v(code) - v(exp_code)) > 0.5) + v(comp)) + 1 - v(ready_ok))
+                   + v(check_held) * (v(fixed) * (abs(v(code) - v(exp_code)) > 0.5) + (v(ready) > vdd/2) + v(comp))

.tran 10p 160n
.save v(t1) v(t4) v(b2) v(b1) v(b0) v(ready) v(code) v(error) i(vdd)

* -- Delays -------------------------------------------------------------
* Code 7 from reset, and the 3 to 4 step of the earliest race case, where
* every bit moves and b0 takes the longest path.
.meas tran delay_b2     trig v(t1) val='vdd/2' rise=1 td=70n  targ v(b2)    val='vdd/2' rise=1 td=70n
.meas tran delay_b1     trig v(t1) val='vdd/2' rise=1 td=70n  targ v(b1)    val='vdd/2' rise=1 td=70n
.meas tran delay_b0     trig v(t1) val='vdd/2' rise=1 td=70n  targ v(b0)    val='vdd/2' rise=1 td=70n
.meas tran delay_ready  trig v(t1) val='vdd/2' rise=1 td=70n  targ v(ready) val='vdd/2' rise=1 td=70n
.meas tran step_b2      trig v(t4) val='vdd/2' rise=1 td=110n targ v(b2)    val='vdd/2' rise=1 td=110n
.meas tran step_b1      trig v(t4) val='vdd/2' rise=1 td=110n targ v(b1)    val='vdd/2' fall=1 td=110n
.meas tran step_b0      trig v(t4) val='vdd/2' rise=1 td=110n targ v(b0)    val='vdd/2' fall=1 td=110n
.meas tran step_ready   trig v(t4) val='vdd/2' rise=1 td=110n targ v(ready) val='vdd/2' rise=1 td=110n
.meas tran supply_current avg i(vdd) from=0 to=160n

* -- Race windows -------------------------------------------------------
* From 0.8 ns after subtract to its fall the code must sit still at 3 or 4.
.meas tran race300_max max v(code) from=113.84n to=117.9n
.meas tran race300_min min v(code) from=113.84n to=117.9n
.meas tran race200_max max v(code) from=123.84n to=127.9n
.meas tran race200_min min v(code) from=123.84n to=127.9n
.meas tran race100_max max v(code) from=133.84n to=137.9n
.meas tran race100_min min v(code) from=133.84n to=137.9n
.meas tran race50_max  max v(code) from=143.84n to=147.9n
.meas tran race50_min  min v(code) from=143.84n to=147.9n
.meas tran error_time  integ v(error) from=0 to=160n

* -- Figures ------------------------------------------------------------
.meas tran race_errors param='(race300_max - race300_min > 0.5 || race300_min < 2.5 || race300_max > 4.5)
+                             + (race200_max - race200_min > 0.5 || race200_min < 2.5 || race200_max > 4.5)
+                             + (race100_max - race100_min > 0.5 || race100_min < 2.5 || race100_max > 4.5)
+                             + (race50_max - race50_min > 0.5 || race50_min < 2.5 || race50_max > 4.5)'
.meas tran code_errors     param='error_time / 100p + race_errors'
.meas tran latch_delay_ps  param='1e12 * max(max(max(delay_b2, delay_b1), delay_b0), max(max(step_b2, step_b1), step_b0))'
.meas tran ready_delay_ps  param='1e12 * delay_ready'
.meas tran ready_margin_ps param='1e12 * min(delay_ready - max(max(delay_b2, delay_b1), delay_b0), step_ready - max(max(step_b2, step_b1), step_b0))'
.meas tran power_uw        param='-1e6 * vdd * supply_current'

.end
