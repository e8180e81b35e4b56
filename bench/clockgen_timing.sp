* fosra_clockgen edge timing

* ----------------------------------------------------------------------
* clockgen_timing.sp  Clock generator edges, time-out and power
* ----------------------------------------------------------------------
.option num_threads=1

* -- Supply and inputs --------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0
vclk    clk_src  0  pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk    clk_src  clk  200
vcal    cal_src  0  pwl(0 {vdd} 12.0n {vdd} 12.1n 0)
rcal    cal_src  cal  1k

* Cal falls on the clk rise, the earliest the controller can move it, while
* ready from the last calibration strobe is still high. Ready then rises
* 1 ns into each strobe, except in the 27 ns cycle, which relies on the
* time-out.
vready  ready_src 0 pwl(0 0 8n 0 8.1n {vdd} 12.5n {vdd} 12.6n 0
+                       18n 0 18.1n {vdd} 22.5n {vdd} 22.6n 0
+                       38n 0 38.1n {vdd} 42.5n {vdd} 42.6n 0
+                       48n 0 48.1n {vdd} 52.5n {vdd} 52.6n 0)
rready  ready_src ready 1k

* -- Device under test and its loads ------------------------------------
* Two sampler phases, seven comparators on each strobe with the coarse
* logic on coarse_clk, and the latch and two CDACs on subtract.
xdut clk cal ready track track_b coarse_clk fine_clk subtract vdd vss fosra_clockgen
ctrack    track      0  150f
ctrack_b  track_b    0  150f
ccoarse   coarse_clk 0  80f
cfine     fine_clk   0  70f
csubtract subtract   0  50f

.tran 5p 60n
.save v(clk) v(cal) v(ready) v(track) v(track_b) v(coarse_clk) v(fine_clk) v(subtract) i(vdd)

* -- Calibration cycle --------------------------------------------------
.meas tran track_cal_v    max v(track)    from=0n to=12n
.meas tran subtract_cal_v max v(subtract) from=0n to=16n
.meas tran fine_cal_skew  trig v(coarse_clk) val='vdd/2' rise=1 targ v(fine_clk) val='vdd/2' rise=1

* -- Conversion edges ---------------------------------------------------
.meas tran nonoverlap  trig v(track)      val='vdd/2' fall=1 td=26n targ v(coarse_clk) val='vdd/2' rise=1 td=26n
.meas tran strobe_rise trig v(clk)        val='vdd/2' fall=1 td=26n targ v(coarse_clk) val='vdd/2' rise=1 td=26n
.meas tran reset_delay trig v(clk)        val='vdd/2' rise=1 td=30n targ v(coarse_clk) val='vdd/2' fall=1 td=30n
.meas tran track_gap   trig v(coarse_clk) val='vdd/2' fall=1 td=30n targ v(track)      val='vdd/2' rise=1 td=30n
.meas tran timeout     trig v(coarse_clk) val='vdd/2' rise=1 td=26n targ v(subtract)   val='vdd/2' rise=1 td=26n
.meas tran sub_delay   trig v(ready)      val='vdd/2' rise=1 td=36n targ v(subtract)   val='vdd/2' rise=1 td=36n
.meas tran fine_delay  trig v(subtract)   val='vdd/2' rise=1 td=36n targ v(fine_clk)   val='vdd/2' rise=1 td=36n
.meas tran sub_fall    trig v(coarse_clk) val='vdd/2' fall=1 td=40n targ v(subtract)   val='vdd/2' fall=1 td=40n
.meas tran fine_fall   trig v(coarse_clk) val='vdd/2' fall=1 td=40n targ v(fine_clk)   val='vdd/2' fall=1 td=40n
.meas tran phase_skew  trig v(track)      val='vdd/2' fall=1 td=26n targ v(track_b)    val='vdd/2' rise=1 td=26n
.meas tran track_fall  trig v(track)      val='0.9*vdd' fall=1 td=26n targ v(track)    val='0.1*vdd' fall=1 td=26n
.meas tran supply_current avg i(vdd) from=22n to=52n

* -- Figures ------------------------------------------------------------
.meas tran nonoverlap_ps     param='1e12 * nonoverlap'
.meas tran strobe_rise_ps    param='1e12 * strobe_rise'
.meas tran reset_delay_ps    param='1e12 * reset_delay'
.meas tran track_gap_ps      param='1e12 * track_gap'
.meas tran timeout_ns        param='1e9 * timeout'
.meas tran subtract_delay_ps param='1e12 * sub_delay'
.meas tran fine_delay_ns     param='1e9 * fine_delay'
.meas tran fine_skew_cal_ps  param='1e12 * fine_cal_skew'
.meas tran phase_skew_ps     param='1e12 * phase_skew'
.meas tran track_fall_ps     param='1e12 * track_fall'
.meas tran power_uw          param='-1e6 * vdd * supply_current'

.end
