* fosra_coarse_logic latches, register, decode and ready
* ----------------------------------------------------------------------
* coarse_logic.sp  Coarse code register, late comparators and ready
* ----------------------------------------------------------------------
.option num_threads=1

* -- Supply -------------------------------------------------------------
* The device under test has a supply of its own so that its power can be read.
vdd        vdd        0  {vdd}
vlogic     vdd_logic  0  {vdd}
vss        vss        0  0

* -- Cases, one every 10 ns ----------------------------------------------
* Comparators resolve 1 ns into a case through 1 kohm with 150 ps edges,
* subtract rises at 3 ns, the comparators reset at 3.5 ns as the clock
* generator releases them, and subtract falls at 8 ns with clk.
*   0 to 7    thermometer codes 0 to 7
*   8, 9      count 4 and 6 with comparator 5 or 7 never resolved
*   10        count 4 with comparator 1 never resolved (bubble)
*   11        comparator 5 resolves high 0.5 ns after subtract: code 4
*   12 to 18  comparator 4 crosses half swing 300, 200, 100 and 50 ps
*             before subtract, with it, and 50 and 100 ps after it: code
*             3 or 4, the same at every check
vt1  t1_src  0 pwl(0n 0 11n 0 11.15n {vdd} 13.5n {vdd} 13.65n 0 21n 0 21.15n {vdd} 23.5n {vdd} 23.65n 0 31n 0 
+ 31.15n {vdd} 33.5n {vdd} 33.65n 0 41n 0 41.15n {vdd} 43.5n {vdd} 43.65n 0 51n 0 51.15n {vdd} 
+ 53.5n {vdd} 53.65n 0 61n 0 61.15n {vdd} 63.5n {vdd} 63.65n 0 71n 0 71.15n {vdd} 73.5n {vdd} 
+ 73.65n 0 81n 0 81.15n {vdd} 83.5n {vdd} 83.65n 0 91n 0 91.15n {vdd} 93.5n {vdd} 93.65n 0 111n 0 
+ 111.15n {vdd} 113.5n {vdd} 113.65n 0 121n 0 121.15n {vdd} 123.5n {vdd} 123.65n 0 131n 0 
+ 131.15n {vdd} 133.5n {vdd} 133.65n 0 141n 0 141.15n {vdd} 143.5n {vdd} 143.65n 0 151n 0 
+ 151.15n {vdd} 153.5n {vdd} 153.65n 0 161n 0 161.15n {vdd} 163.5n {vdd} 163.65n 0 171n 0 
+ 171.15n {vdd} 173.5n {vdd} 173.65n 0 181n 0 181.15n {vdd} 183.5n {vdd} 183.65n 0)
vn1  n1_src  0 pwl(0n 0 1n 0 1.15n {vdd} 3.5n {vdd} 3.65n 0)
vt2  t2_src  0 pwl(0n 0 21n 0 21.15n {vdd} 23.5n {vdd} 23.65n 0 31n 0 31.15n {vdd} 33.5n {vdd} 33.65n 0 41n 0 
+ 41.15n {vdd} 43.5n {vdd} 43.65n 0 51n 0 51.15n {vdd} 53.5n {vdd} 53.65n 0 61n 0 61.15n {vdd} 
+ 63.5n {vdd} 63.65n 0 71n 0 71.15n {vdd} 73.5n {vdd} 73.65n 0 81n 0 81.15n {vdd} 83.5n {vdd} 
+ 83.65n 0 91n 0 91.15n {vdd} 93.5n {vdd} 93.65n 0 101n 0 101.15n {vdd} 103.5n {vdd} 103.65n 0 
+ 111n 0 111.15n {vdd} 113.5n {vdd} 113.65n 0 121n 0 121.15n {vdd} 123.5n {vdd} 123.65n 0 131n 0 
+ 131.15n {vdd} 133.5n {vdd} 133.65n 0 141n 0 141.15n {vdd} 143.5n {vdd} 143.65n 0 151n 0 
+ 151.15n {vdd} 153.5n {vdd} 153.65n 0 161n 0 161.15n {vdd} 163.5n {vdd} 163.65n 0 171n 0 
+ 171.15n {vdd} 173.5n {vdd} 173.65n 0 181n 0 181.15n {vdd} 183.5n {vdd} 183.65n 0)
vn2  n2_src  0 pwl(0n 0 1n 0 1.15n {vdd} 3.5n {vdd} 3.65n 0 11n 0 11.15n {vdd} 13.5n {vdd} 13.65n 0)
vt3  t3_src  0 pwl(0n 0 31n 0 31.15n {vdd} 33.5n {vdd} 33.65n 0 41n 0 41.15n {vdd} 43.5n {vdd} 43.65n 0 51n 0 
+ 51.15n {vdd} 53.5n {vdd} 53.65n 0 61n 0 61.15n {vdd} 63.5n {vdd} 63.65n 0 71n 0 71.15n {vdd} 
+ 73.5n {vdd} 73.65n 0 81n 0 81.15n {vdd} 83.5n {vdd} 83.65n 0 91n 0 91.15n {vdd} 93.5n {vdd} 
+ 93.65n 0 101n 0 101.15n {vdd} 103.5n {vdd} 103.65n 0 111n 0 111.15n {vdd} 113.5n {vdd} 113.65n 0 
+ 121n 0 121.15n {vdd} 123.5n {vdd} 123.65n 0 131n 0 131.15n {vdd} 133.5n {vdd} 133.65n 0 141n 0 
+ 141.15n {vdd} 143.5n {vdd} 143.65n 0 151n 0 151.15n {vdd} 153.5n {vdd} 153.65n 0 161n 0 
+ 161.15n {vdd} 163.5n {vdd} 163.65n 0 171n 0 171.15n {vdd} 173.5n {vdd} 173.65n 0 181n 0 
+ 181.15n {vdd} 183.5n {vdd} 183.65n 0)
vn3  n3_src  0 pwl(0n 0 1n 0 1.15n {vdd} 3.5n {vdd} 3.65n 0 11n 0 11.15n {vdd} 13.5n {vdd} 13.65n 0 21n 0 
+ 21.15n {vdd} 23.5n {vdd} 23.65n 0)
vt4  t4_src  0 pwl(0n 0 41n 0 41.15n {vdd} 43.5n {vdd} 43.65n 0 51n 0 51.15n {vdd} 53.5n {vdd} 53.65n 0 61n 0 
+ 61.15n {vdd} 63.5n {vdd} 63.65n 0 71n 0 71.15n {vdd} 73.5n {vdd} 73.65n 0 81n 0 81.15n {vdd} 
+ 83.5n {vdd} 83.65n 0 91n 0 91.15n {vdd} 93.5n {vdd} 93.65n 0 101n 0 101.15n {vdd} 103.5n {vdd} 
+ 103.65n 0 111n 0 111.15n {vdd} 113.5n {vdd} 113.65n 0 122.665n 0 122.815n {vdd} 123.5n {vdd} 
+ 123.65n 0 132.765n 0 132.915n {vdd} 133.5n {vdd} 133.65n 0 142.865n 0 143.015n {vdd} 143.5n {vdd} 
+ 143.65n 0 152.915n 0 153.065n {vdd} 153.5n {vdd} 153.65n 0 162.965n 0 163.115n {vdd} 163.5n {vdd} 
+ 163.65n 0 173.015n 0 173.165n {vdd} 173.5n {vdd} 173.65n 0 183.065n 0 183.215n {vdd} 183.5n {vdd} 
+ 183.65n 0)
vn4  n4_src  0 pwl(0n 0 1n 0 1.15n {vdd} 3.5n {vdd} 3.65n 0 11n 0 11.15n {vdd} 13.5n {vdd} 13.65n 0 21n 0 
+ 21.15n {vdd} 23.5n {vdd} 23.65n 0 31n 0 31.15n {vdd} 33.5n {vdd} 33.65n 0)
vt5  t5_src  0 pwl(0n 0 51n 0 51.15n {vdd} 53.5n {vdd} 53.65n 0 61n 0 61.15n {vdd} 63.5n {vdd} 63.65n 0 71n 0 
+ 71.15n {vdd} 73.5n {vdd} 73.65n 0 91n 0 91.15n {vdd} 93.5n {vdd} 93.65n 0 113.54n 0 113.69n {vdd} 
+ 113.89n {vdd} 114.04n 0)
vn5  n5_src  0 pwl(0n 0 1n 0 1.15n {vdd} 3.5n {vdd} 3.65n 0 11n 0 11.15n {vdd} 13.5n {vdd} 13.65n 0 21n 0 
+ 21.15n {vdd} 23.5n {vdd} 23.65n 0 31n 0 31.15n {vdd} 33.5n {vdd} 33.65n 0 41n 0 41.15n {vdd} 
+ 43.5n {vdd} 43.65n 0 101n 0 101.15n {vdd} 103.5n {vdd} 103.65n 0 121n 0 121.15n {vdd} 123.5n {vdd} 
+ 123.65n 0 131n 0 131.15n {vdd} 133.5n {vdd} 133.65n 0 141n 0 141.15n {vdd} 143.5n {vdd} 143.65n 0 
+ 151n 0 151.15n {vdd} 153.5n {vdd} 153.65n 0 161n 0 161.15n {vdd} 163.5n {vdd} 163.65n 0 171n 0 
+ 171.15n {vdd} 173.5n {vdd} 173.65n 0 181n 0 181.15n {vdd} 183.5n {vdd} 183.65n 0)
vt6  t6_src  0 pwl(0n 0 61n 0 61.15n {vdd} 63.5n {vdd} 63.65n 0 71n 0 71.15n {vdd} 73.5n {vdd} 73.65n 0 91n 0 
+ 91.15n {vdd} 93.5n {vdd} 93.65n 0)
vn6  n6_src  0 pwl(0n 0 1n 0 1.15n {vdd} 3.5n {vdd} 3.65n 0 11n 0 11.15n {vdd} 13.5n {vdd} 13.65n 0 21n 0 
+ 21.15n {vdd} 23.5n {vdd} 23.65n 0 31n 0 31.15n {vdd} 33.5n {vdd} 33.65n 0 41n 0 41.15n {vdd} 
+ 43.5n {vdd} 43.65n 0 51n 0 51.15n {vdd} 53.5n {vdd} 53.65n 0 81n 0 81.15n {vdd} 83.5n {vdd} 
+ 83.65n 0 101n 0 101.15n {vdd} 103.5n {vdd} 103.65n 0 111n 0 111.15n {vdd} 113.5n {vdd} 113.65n 0 
+ 121n 0 121.15n {vdd} 123.5n {vdd} 123.65n 0 131n 0 131.15n {vdd} 133.5n {vdd} 133.65n 0 141n 0 
+ 141.15n {vdd} 143.5n {vdd} 143.65n 0 151n 0 151.15n {vdd} 153.5n {vdd} 153.65n 0 161n 0 
+ 161.15n {vdd} 163.5n {vdd} 163.65n 0 171n 0 171.15n {vdd} 173.5n {vdd} 173.65n 0 181n 0 
+ 181.15n {vdd} 183.5n {vdd} 183.65n 0)
vt7  t7_src  0 pwl(0n 0 71n 0 71.15n {vdd} 73.5n {vdd} 73.65n 0)
vn7  n7_src  0 pwl(0n 0 1n 0 1.15n {vdd} 3.5n {vdd} 3.65n 0 11n 0 11.15n {vdd} 13.5n {vdd} 13.65n 0 21n 0 
+ 21.15n {vdd} 23.5n {vdd} 23.65n 0 31n 0 31.15n {vdd} 33.5n {vdd} 33.65n 0 41n 0 41.15n {vdd} 
+ 43.5n {vdd} 43.65n 0 51n 0 51.15n {vdd} 53.5n {vdd} 53.65n 0 61n 0 61.15n {vdd} 63.5n {vdd} 
+ 63.65n 0 81n 0 81.15n {vdd} 83.5n {vdd} 83.65n 0 101n 0 101.15n {vdd} 103.5n {vdd} 103.65n 0 
+ 111n 0 111.15n {vdd} 113.5n {vdd} 113.65n 0 121n 0 121.15n {vdd} 123.5n {vdd} 123.65n 0 131n 0 
+ 131.15n {vdd} 133.5n {vdd} 133.65n 0 141n 0 141.15n {vdd} 143.5n {vdd} 143.65n 0 151n 0 
+ 151.15n {vdd} 153.5n {vdd} 153.65n 0 161n 0 161.15n {vdd} 163.5n {vdd} 163.65n 0 171n 0 
+ 171.15n {vdd} 173.5n {vdd} 173.65n 0 181n 0 181.15n {vdd} 183.5n {vdd} 183.65n 0)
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

* -- Subtract from the clock generator -----------------------------------
vsubtract  subtract_src  0         pulse(0 {vdd} 3n 80p 80p 4.92n 10n)
rsubtract  subtract_src  subtract  500

* -- Device under test and its loads --------------------------------------
* Each comparator output carries the controller's input buffer, and each
* code bit a CDAC input and, for b2 b1 b0, the controller's buffer.
xdut t1 t2 t3 t4 t5 t6 t7 t1_b t2_b t3_b t4_b t5_b t6_b t7_b subtract
+    b2 b1 b0 b2_b b1_b b0_b ready vdd_logic vss fosra_coarse_logic
xread1 t1 t1_read vdd vss fosra_buffer
xread2 t2 t2_read vdd vss fosra_buffer
xread3 t3 t3_read vdd vss fosra_buffer
xread4 t4 t4_read vdd vss fosra_buffer
xread5 t5 t5_read vdd vss fosra_buffer
xread6 t6 t6_read vdd vss fosra_buffer
xread7 t7 t7_read vdd vss fosra_buffer
xread_b2 b2 b2_read vdd vss fosra_buffer
xread_b1 b1 b1_read vdd vss fosra_buffer
xread_b0 b0 b0_read vdd vss fosra_buffer
cb2     b2     0  10f
cb1     b1     0  10f
cb0     b0     0  10f
cb2_b   b2_b   0  10f
cb1_b   b1_b   0  10f
cb0_b   b0_b   0  10f
cready  ready  0  5f

.tran 10p 193.5n
.save v(vdd) v(t1) v(t4) v(b2) v(b1) v(b0) v(b2_b) v(b1_b) v(b0_b) v(ready) v(subtract) i(vlogic)

.control
run
let half = v(vdd)[0]/2
let code = 4*(v(b2) gt half) + 2*(v(b1) gt half) + (v(b0) gt half)
let split = ((v(b2) gt half) eq (v(b2_b) gt half)) + ((v(b1) gt half) eq (v(b1_b) gt half)) + ((v(b0) gt half) eq (v(b0_b) gt half))
let high = v(ready) gt half

* -- Checks of each case ----------------------------------------------------
* The code is read 0.8 ns after subtract, after the comparators reset,
* and just before the next subtract, when it has passed subtract falling.
* Ready must be high 0.1 ns before subtract when every comparator has
* resolved by 1.15 ns, low otherwise, and low after the reset.
let errors = 0
let race_codes = vector(7)
meas tran code0a find code at=3.8n
meas tran split0a find split at=3.8n
meas tran code0b find code at=7.9n
meas tran split0b find split at=7.9n
meas tran code0c find code at=12.9n
meas tran split0c find split at=12.9n
meas tran ready0a find high at=2.9n
meas tran ready0b find high at=4.5n
let errors = errors + (code0a ne 0) + (code0b ne 0) + (code0c ne 0)
let errors = errors + split0a + split0b + split0c + ready0b
let errors = errors + (ready0a ne 1)
meas tran code1a find code at=13.8n
meas tran split1a find split at=13.8n
meas tran code1b find code at=17.9n
meas tran split1b find split at=17.9n
meas tran code1c find code at=22.9n
meas tran split1c find split at=22.9n
meas tran ready1a find high at=12.9n
meas tran ready1b find high at=14.5n
let errors = errors + (code1a ne 1) + (code1b ne 1) + (code1c ne 1)
let errors = errors + split1a + split1b + split1c + ready1b
let errors = errors + (ready1a ne 1)
meas tran code2a find code at=23.8n
meas tran split2a find split at=23.8n
meas tran code2b find code at=27.9n
meas tran split2b find split at=27.9n
meas tran code2c find code at=32.9n
meas tran split2c find split at=32.9n
meas tran ready2a find high at=22.9n
meas tran ready2b find high at=24.5n
let errors = errors + (code2a ne 2) + (code2b ne 2) + (code2c ne 2)
let errors = errors + split2a + split2b + split2c + ready2b
let errors = errors + (ready2a ne 1)
meas tran code3a find code at=33.8n
meas tran split3a find split at=33.8n
meas tran code3b find code at=37.9n
meas tran split3b find split at=37.9n
meas tran code3c find code at=42.9n
meas tran split3c find split at=42.9n
meas tran ready3a find high at=32.9n
meas tran ready3b find high at=34.5n
let errors = errors + (code3a ne 3) + (code3b ne 3) + (code3c ne 3)
let errors = errors + split3a + split3b + split3c + ready3b
let errors = errors + (ready3a ne 1)
meas tran code4a find code at=43.8n
meas tran split4a find split at=43.8n
meas tran code4b find code at=47.9n
meas tran split4b find split at=47.9n
meas tran code4c find code at=52.9n
meas tran split4c find split at=52.9n
meas tran ready4a find high at=42.9n
meas tran ready4b find high at=44.5n
let errors = errors + (code4a ne 4) + (code4b ne 4) + (code4c ne 4)
let errors = errors + split4a + split4b + split4c + ready4b
let errors = errors + (ready4a ne 1)
meas tran code5a find code at=53.8n
meas tran split5a find split at=53.8n
meas tran code5b find code at=57.9n
meas tran split5b find split at=57.9n
meas tran code5c find code at=62.9n
meas tran split5c find split at=62.9n
meas tran ready5a find high at=52.9n
meas tran ready5b find high at=54.5n
let errors = errors + (code5a ne 5) + (code5b ne 5) + (code5c ne 5)
let errors = errors + split5a + split5b + split5c + ready5b
let errors = errors + (ready5a ne 1)
meas tran code6a find code at=63.8n
meas tran split6a find split at=63.8n
meas tran code6b find code at=67.9n
meas tran split6b find split at=67.9n
meas tran code6c find code at=72.9n
meas tran split6c find split at=72.9n
meas tran ready6a find high at=62.9n
meas tran ready6b find high at=64.5n
let errors = errors + (code6a ne 6) + (code6b ne 6) + (code6c ne 6)
let errors = errors + split6a + split6b + split6c + ready6b
let errors = errors + (ready6a ne 1)
meas tran code7a find code at=73.8n
meas tran split7a find split at=73.8n
meas tran code7b find code at=77.9n
meas tran split7b find split at=77.9n
meas tran code7c find code at=82.9n
meas tran split7c find split at=82.9n
meas tran ready7a find high at=72.9n
meas tran ready7b find high at=74.5n
let errors = errors + (code7a ne 7) + (code7b ne 7) + (code7c ne 7)
let errors = errors + split7a + split7b + split7c + ready7b
let errors = errors + (ready7a ne 1)
meas tran code8a find code at=83.8n
meas tran split8a find split at=83.8n
meas tran code8b find code at=87.9n
meas tran split8b find split at=87.9n
meas tran code8c find code at=92.9n
meas tran split8c find split at=92.9n
meas tran ready8a find high at=82.9n
meas tran ready8b find high at=84.5n
let errors = errors + (code8a ne 4) + (code8b ne 4) + (code8c ne 4)
let errors = errors + split8a + split8b + split8c + ready8b
let errors = errors + (ready8a ne 0)
meas tran code9a find code at=93.8n
meas tran split9a find split at=93.8n
meas tran code9b find code at=97.9n
meas tran split9b find split at=97.9n
meas tran code9c find code at=102.9n
meas tran split9c find split at=102.9n
meas tran ready9a find high at=92.9n
meas tran ready9b find high at=94.5n
let errors = errors + (code9a ne 6) + (code9b ne 6) + (code9c ne 6)
let errors = errors + split9a + split9b + split9c + ready9b
let errors = errors + (ready9a ne 0)
meas tran code10a find code at=103.8n
meas tran split10a find split at=103.8n
meas tran code10b find code at=107.9n
meas tran split10b find split at=107.9n
meas tran code10c find code at=112.9n
meas tran split10c find split at=112.9n
meas tran ready10a find high at=102.9n
meas tran ready10b find high at=104.5n
let errors = errors + (code10a ne 4) + (code10b ne 4) + (code10c ne 4)
let errors = errors + split10a + split10b + split10c + ready10b
let errors = errors + (ready10a ne 0)
meas tran code11a find code at=113.8n
meas tran split11a find split at=113.8n
meas tran code11b find code at=117.9n
meas tran split11b find split at=117.9n
meas tran code11c find code at=122.9n
meas tran split11c find split at=122.9n
meas tran ready11a find high at=112.9n
meas tran ready11b find high at=114.5n
let errors = errors + (code11a ne 4) + (code11b ne 4) + (code11c ne 4)
let errors = errors + split11a + split11b + split11c + ready11b
let errors = errors + (ready11a ne 0)
meas tran code12a find code at=123.8n
meas tran split12a find split at=123.8n
meas tran code12b find code at=127.9n
meas tran split12b find split at=127.9n
meas tran code12c find code at=132.9n
meas tran split12c find split at=132.9n
meas tran ready12a find high at=122.9n
meas tran ready12b find high at=124.5n
let errors = errors + ((code12a ne 3) and (code12a ne 4)) + (code12b ne code12a) + (code12c ne code12a)
let race_codes[0] = code12a
let errors = errors + split12a + split12b + split12c + ready12b
meas tran code13a find code at=133.8n
meas tran split13a find split at=133.8n
meas tran code13b find code at=137.9n
meas tran split13b find split at=137.9n
meas tran code13c find code at=142.9n
meas tran split13c find split at=142.9n
meas tran ready13a find high at=132.9n
meas tran ready13b find high at=134.5n
let errors = errors + ((code13a ne 3) and (code13a ne 4)) + (code13b ne code13a) + (code13c ne code13a)
let race_codes[1] = code13a
let errors = errors + split13a + split13b + split13c + ready13b
meas tran code14a find code at=143.8n
meas tran split14a find split at=143.8n
meas tran code14b find code at=147.9n
meas tran split14b find split at=147.9n
meas tran code14c find code at=152.9n
meas tran split14c find split at=152.9n
meas tran ready14a find high at=142.9n
meas tran ready14b find high at=144.5n
let errors = errors + ((code14a ne 3) and (code14a ne 4)) + (code14b ne code14a) + (code14c ne code14a)
let race_codes[2] = code14a
let errors = errors + split14a + split14b + split14c + ready14b
meas tran code15a find code at=153.8n
meas tran split15a find split at=153.8n
meas tran code15b find code at=157.9n
meas tran split15b find split at=157.9n
meas tran code15c find code at=162.9n
meas tran split15c find split at=162.9n
meas tran ready15a find high at=152.9n
meas tran ready15b find high at=154.5n
let errors = errors + ((code15a ne 3) and (code15a ne 4)) + (code15b ne code15a) + (code15c ne code15a)
let race_codes[3] = code15a
let errors = errors + split15a + split15b + split15c + ready15b
meas tran code16a find code at=163.8n
meas tran split16a find split at=163.8n
meas tran code16b find code at=167.9n
meas tran split16b find split at=167.9n
meas tran code16c find code at=172.9n
meas tran split16c find split at=172.9n
meas tran ready16a find high at=162.9n
meas tran ready16b find high at=164.5n
let errors = errors + ((code16a ne 3) and (code16a ne 4)) + (code16b ne code16a) + (code16c ne code16a)
let race_codes[4] = code16a
let errors = errors + split16a + split16b + split16c + ready16b
meas tran code17a find code at=173.8n
meas tran split17a find split at=173.8n
meas tran code17b find code at=177.9n
meas tran split17b find split at=177.9n
meas tran code17c find code at=182.9n
meas tran split17c find split at=182.9n
meas tran ready17a find high at=172.9n
meas tran ready17b find high at=174.5n
let errors = errors + ((code17a ne 3) and (code17a ne 4)) + (code17b ne code17a) + (code17c ne code17a)
let race_codes[5] = code17a
let errors = errors + split17a + split17b + split17c + ready17b
meas tran code18a find code at=183.8n
meas tran split18a find split at=183.8n
meas tran code18b find code at=187.9n
meas tran split18b find split at=187.9n
meas tran code18c find code at=192.9n
meas tran split18c find split at=192.9n
meas tran ready18a find high at=182.9n
meas tran ready18b find high at=184.5n
let errors = errors + ((code18a ne 3) and (code18a ne 4)) + (code18b ne code18a) + (code18c ne code18a)
let race_codes[6] = code18a
let errors = errors + split18a + split18b + split18c + ready18b

* -- Delays -------------------------------------------------------------------
* Ready from the last comparator in case 7, and the code from subtract in
* case 4, where every bit changes.
meas tran ready_rise trig v(t1) val=$&half rise=1 td=70n targ v(ready) val=$&half rise=1 td=70n
meas tran sub_4  when v(subtract)=$&half rise=1 td=40n
meas tran b2_4  when v(b2)=$&half rise=1 td=40n
meas tran b1_4  when v(b1)=$&half fall=1 td=40n
meas tran b0_4  when v(b0)=$&half fall=1 td=40n
meas tran b2b_4 when v(b2_b)=$&half fall=1 td=40n
meas tran b1b_4 when v(b1_b)=$&half rise=1 td=40n
meas tran b0b_4 when v(b0_b)=$&half rise=1 td=40n
let register = max(max(max(b2_4, b1_4), max(b0_4, b2b_4)), max(b1b_4, b0b_4)) - sub_4
meas tran supply_current avg i(vlogic) from=0 to=190n

* -- Figures ------------------------------------------------------------------
echo "race_codes = $&race_codes"
echo "code_errors = $&errors"
let value = 1e12 * ready_rise
echo "ready_delay_ps = $&value"
let value = 1e12 * register
echo "register_delay_ps = $&value"
let value = -1e6 * v(vdd)[0] * supply_current
echo "power_uw = $&value"
.endc

.end
