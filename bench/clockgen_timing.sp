* fosra_clockgen hold-phase timing with its real loads
* ----------------------------------------------------------------------
* clockgen_timing.sp  Phases, time-out, settling and hold-phase margin
* ----------------------------------------------------------------------
* Gear integration, because the trapezoidal rule stops on a too small
* timestep at the comparators' strobe edges.
.option num_threads=1 method=gear klu

* Straight to source stepping when the direct operating point fails. Both
* gmin stepping methods fail at ss_cold and ff_hot before source stepping
* succeeds, and cost two thirds of the run there.
.option gminsteps=0

* -- Comparator position --------------------------------------------------
* Taps at vcm through the ladder's 2 kohm and 1.5 pF. The signal gates sit
* at the trip point plus 2 mV times the sign of the cycle, behind 100 ohm
* and 2 pF so that each new sign settles during track. Each output carries
* the controller's input buffer and a wire load.
.subckt position clk sign outp outn first vdd offset=0 bits=0
vtap    tap_source 0          {vcm}
rrp     tap_source refp       2k
crp     refp       0          1.5p
rrn     tap_source refn       2k
crn     refn       0          1.5p
bip     ip_source  0          v = {vcm} + ({offset} + 2m * v(sign)) / 2
bin     in_source  0          v = {vcm} - ({offset} + 2m * v(sign)) / 2
rip     ip_source  inp        100
cip     inp        0          2p
rin     in_source  inn        100
cin     inn        0          2p
vcal    cal        0          0
vtrim   trim       0          {bits * vdd}
xdut inp inn refp refn cal clk trim trim trim trim trim outp outn vdd 0 fosra_comparator
xbuffer outp outp_read vdd 0 fosra_buffer
cwp     outp       0          2f
cwn     outn       0          2f
bfirst  first      0          v = max(v(outp), v(outn))
.ends

* -- Supplies and references ----------------------------------------------
* The clock generator has a supply of its own so that its power can be read.
vsupply vdd        0          {vdd}
vclock  vdd_clock  0          {vdd}
vrefp_s vrefp_src  0          {vrefp}
vrefn_s vrefn_src  0          {vrefn}
rrefp   vrefp_src  vrefp      10
rrefn   vrefn_src  vrefn      10

* -- Clock, calibration and the sign of each cycle -------------------------
* Hold starts at 2, 12, 22, 32, 42 and 52 ns. Cal falls with the clk rise at
* 17 ns, while ready from the last calibration strobe is still high. The
* first hold finds the trip points (sign 0). Cycles a to d then alternate
* code 7 and code 0. In a and b ready is held low so that the time-out
* raises subtract, and the coarse inputs sit 2 mV beyond their trip points.
* In c and d the coarse inputs sit 30 mV beyond them and ready raises
* subtract.
vclk    clk_source 0          pulse({vdd} 0 2n 100p 100p 4.9n 10n)
rclk    clk_source clk        200
vcal    cal_source 0          pwl(0 {vdd} 17.0n {vdd} 17.1n 0)
rcal    cal_source cal        1k
vcoarse coarse_sign 0         pwl(0 0 8n 0 8.1n 1 27n 1 27.1n -1 37n -1 37.1n 15 47n 15 47.1n -15)
vsign   sign       0          pwl(0 0 8n 0 8.1n 1 27n 1 27.1n -1 37n -1 37.1n 1 47n 1 47.1n -1)
vsign_b sign_b     0          pwl(0 0 8n 0 8.1n -1 27n -1 27.1n 1 37n 1 37.1n -1 47n -1 47.1n 1)
vclamp  clamp      0          pwl(0 0 18n 0 18.1n {vdd} 41n {vdd} 41.1n 0)
vdiff   diff       0          pwl(0 0.4375 27n 0.4375 27.1n -0.4375 37n -0.4375 37.1n 0.4375 47n 0.4375 47.1n -0.4375)

* -- Device under test ------------------------------------------------------
xdut clk cal ready track track_b coarse_clk fine_clk subtract vdd_clock 0 fosra_clockgen

* -- Sampler and CDAC pair on track, track_b and subtract --------------------
* The top plates carry 70 fF for the fourteen comparators' signal gates.
bvinp   vinp_src   0          v = {vcm} + v(diff) / 2
bvinn   vinn_src   0          v = {vcm} - v(diff) / 2
rinp    vinp_src   vinp       50
rinn    vinn_src   vinn       50
vsense_t  track    track_load    0
vsense_tb track_b  track_b_load  0
xsample_p vinp xp track_load track_b_load vrefp vdd 0 fosra_sampler
xsample_n vinn xn track_load track_b_load vrefp vdd 0 fosra_sampler
xdac_p  xp b2   b1   b0   subtract vrefp vrefn vdd 0 fosra_cdac
xdac_n  xn b2_b b1_b b0_b subtract vrefp vrefn vdd 0 fosra_cdac
cgate_p xp 0 70f
cgate_n xn 0 70f

* -- Coarse comparators and coarse logic ------------------------------------
* Odd positions carry trim code 0 and even ones code 31. Ready reaches the
* clock generator directly, and a bench NMOS holds it low in cycles a and b.
.param off_c1 = 0 off_c2 = 0 off_c3 = 0 off_c4 = 0 off_c5 = 0 off_c6 = 0 off_c7 = 0
.param off_f1 = 0 off_f2 = 0 off_f3 = 0 off_f4 = 0 off_f5 = 0 off_f6 = 0 off_f7 = 0

xc1 coarse_clk coarse_sign t1 t1_b c1_first vdd position offset={off_c1} bits=0
xc2 coarse_clk coarse_sign t2 t2_b c2_first vdd position offset={off_c2} bits=1
xc3 coarse_clk coarse_sign t3 t3_b c3_first vdd position offset={off_c3} bits=0
xc4 coarse_clk coarse_sign t4 t4_b c4_first vdd position offset={off_c4} bits=1
xc5 coarse_clk coarse_sign t5 t5_b c5_first vdd position offset={off_c5} bits=0
xc6 coarse_clk coarse_sign t6 t6_b c6_first vdd position offset={off_c6} bits=1
xc7 coarse_clk coarse_sign t7 t7_b c7_first vdd position offset={off_c7} bits=0
xlogic t1 t2 t3 t4 t5 t6 t7 t1_b t2_b t3_b t4_b t5_b t6_b t7_b subtract
+       b2 b1 b0 b2_b b1_b b0_b ready vdd 0 fosra_coarse_logic
xclamp  ready clamp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xread2  b2 b2_read vdd 0 fosra_buffer
xread1  b1 b1_read vdd 0 fosra_buffer
xread0  b0 b0_read vdd 0 fosra_buffer

* -- Fine comparators -------------------------------------------------------
* Code 0 positions take the sign of the cycle and code 31 positions the
* opposite one, so that both output polarities decide in every cycle.

xf1 fine_clk sign f1 f1_b f1_first vdd position offset={off_f1} bits=0
xf2 fine_clk sign_b f2 f2_b f2_first vdd position offset={off_f2} bits=1
xf3 fine_clk sign f3 f3_b f3_first vdd position offset={off_f3} bits=0
xf4 fine_clk sign_b f4 f4_b f4_first vdd position offset={off_f4} bits=1
xf5 fine_clk sign f5 f5_b f5_first vdd position offset={off_f5} bits=0
xf6 fine_clk sign_b f6 f6_b f6_first vdd position offset={off_f6} bits=1
xf7 fine_clk sign f7 f7_b f7_first vdd position offset={off_f7} bits=0

.control
save v(clk) v(cal) v(ready) v(track) v(track_b) v(coarse_clk) v(fine_clk) v(subtract) v(xp) v(xn) v(b2) v(b1) v(b0) v(b2_b) v(b1_b) v(b0_b) i(vclock) i(vsense_t) i(vsense_tb) v(vdd)
save v(c1_first) v(c2_first) v(c3_first) v(c4_first) v(c5_first) v(c6_first) v(c7_first) v(f1_first) v(f2_first) v(f3_first) v(f4_first) v(f5_first) v(f6_first) v(f7_first) v(t1) v(t2) v(f1) v(f2)

* -- Trip points ------------------------------------------------------------
* Search the four groups of identical positions (code 0 and 31 on each
* strobe) on the first hold, which strobes both sets because cal is high.
* Each position of a group takes its own candidate, so five runs cut 0.2 V
* to 0.2 mV or less, as ten halvings did.
set low_a = -0.1
set high_a = 0.1
set low_b = -0.1
set high_b = 0.1
set low_c = -0.1
set high_c = 0.1
set low_d = -0.1
set high_d = 0.1
repeat 5
  let value = ($low_a) + 1 * (($high_a) - ($low_a)) / 5
  set candidate_c1 = "$&value"
  alterparam off_c1 = $candidate_c1
  let value = ($low_a) + 2 * (($high_a) - ($low_a)) / 5
  set candidate_c3 = "$&value"
  alterparam off_c3 = $candidate_c3
  let value = ($low_a) + 3 * (($high_a) - ($low_a)) / 5
  set candidate_c5 = "$&value"
  alterparam off_c5 = $candidate_c5
  let value = ($low_a) + 4 * (($high_a) - ($low_a)) / 5
  set candidate_c7 = "$&value"
  alterparam off_c7 = $candidate_c7
  let value = ($low_b) + 1 * (($high_b) - ($low_b)) / 4
  set candidate_c2 = "$&value"
  alterparam off_c2 = $candidate_c2
  let value = ($low_b) + 2 * (($high_b) - ($low_b)) / 4
  set candidate_c4 = "$&value"
  alterparam off_c4 = $candidate_c4
  let value = ($low_b) + 3 * (($high_b) - ($low_b)) / 4
  set candidate_c6 = "$&value"
  alterparam off_c6 = $candidate_c6
  let value = ($low_c) + 1 * (($high_c) - ($low_c)) / 5
  set candidate_f1 = "$&value"
  alterparam off_f1 = $candidate_f1
  let value = ($low_c) + 2 * (($high_c) - ($low_c)) / 5
  set candidate_f3 = "$&value"
  alterparam off_f3 = $candidate_f3
  let value = ($low_c) + 3 * (($high_c) - ($low_c)) / 5
  set candidate_f5 = "$&value"
  alterparam off_f5 = $candidate_f5
  let value = ($low_c) + 4 * (($high_c) - ($low_c)) / 5
  set candidate_f7 = "$&value"
  alterparam off_f7 = $candidate_f7
  let value = ($low_d) + 1 * (($high_d) - ($low_d)) / 4
  set candidate_f2 = "$&value"
  alterparam off_f2 = $candidate_f2
  let value = ($low_d) + 2 * (($high_d) - ($low_d)) / 4
  set candidate_f4 = "$&value"
  alterparam off_f4 = $candidate_f4
  let value = ($low_d) + 3 * (($high_d) - ($low_d)) / 4
  set candidate_f6 = "$&value"
  alterparam off_f6 = $candidate_f6
  reset
  tran 50p 5.4n
  let half = v(vdd)[0]/2

  meas tran sample_c1 find v(t1) at=5.2n
  if sample_c1 > half
    let value = min($high_a, $candidate_c1)
    set high_a = "$&value"
  else
    let value = max($low_a, $candidate_c1)
    set low_a = "$&value"
  end
  meas tran sample_c3 find v(t3) at=5.2n
  if sample_c3 > half
    let value = min($high_a, $candidate_c3)
    set high_a = "$&value"
  else
    let value = max($low_a, $candidate_c3)
    set low_a = "$&value"
  end
  meas tran sample_c5 find v(t5) at=5.2n
  if sample_c5 > half
    let value = min($high_a, $candidate_c5)
    set high_a = "$&value"
  else
    let value = max($low_a, $candidate_c5)
    set low_a = "$&value"
  end
  meas tran sample_c7 find v(t7) at=5.2n
  if sample_c7 > half
    let value = min($high_a, $candidate_c7)
    set high_a = "$&value"
  else
    let value = max($low_a, $candidate_c7)
    set low_a = "$&value"
  end

  meas tran sample_c2 find v(t2) at=5.2n
  if sample_c2 > half
    let value = min($high_b, $candidate_c2)
    set high_b = "$&value"
  else
    let value = max($low_b, $candidate_c2)
    set low_b = "$&value"
  end
  meas tran sample_c4 find v(t4) at=5.2n
  if sample_c4 > half
    let value = min($high_b, $candidate_c4)
    set high_b = "$&value"
  else
    let value = max($low_b, $candidate_c4)
    set low_b = "$&value"
  end
  meas tran sample_c6 find v(t6) at=5.2n
  if sample_c6 > half
    let value = min($high_b, $candidate_c6)
    set high_b = "$&value"
  else
    let value = max($low_b, $candidate_c6)
    set low_b = "$&value"
  end

  meas tran sample_f1 find v(f1) at=5.2n
  if sample_f1 > half
    let value = min($high_c, $candidate_f1)
    set high_c = "$&value"
  else
    let value = max($low_c, $candidate_f1)
    set low_c = "$&value"
  end
  meas tran sample_f3 find v(f3) at=5.2n
  if sample_f3 > half
    let value = min($high_c, $candidate_f3)
    set high_c = "$&value"
  else
    let value = max($low_c, $candidate_f3)
    set low_c = "$&value"
  end
  meas tran sample_f5 find v(f5) at=5.2n
  if sample_f5 > half
    let value = min($high_c, $candidate_f5)
    set high_c = "$&value"
  else
    let value = max($low_c, $candidate_f5)
    set low_c = "$&value"
  end
  meas tran sample_f7 find v(f7) at=5.2n
  if sample_f7 > half
    let value = min($high_c, $candidate_f7)
    set high_c = "$&value"
  else
    let value = max($low_c, $candidate_f7)
    set low_c = "$&value"
  end

  meas tran sample_f2 find v(f2) at=5.2n
  if sample_f2 > half
    let value = min($high_d, $candidate_f2)
    set high_d = "$&value"
  else
    let value = max($low_d, $candidate_f2)
    set low_d = "$&value"
  end
  meas tran sample_f4 find v(f4) at=5.2n
  if sample_f4 > half
    let value = min($high_d, $candidate_f4)
    set high_d = "$&value"
  else
    let value = max($low_d, $candidate_f4)
    set low_d = "$&value"
  end
  meas tran sample_f6 find v(f6) at=5.2n
  if sample_f6 > half
    let value = min($high_d, $candidate_f6)
    set high_d = "$&value"
  else
    let value = max($low_d, $candidate_f6)
    set low_d = "$&value"
  end
  destroy all
end
let trip_a = (($low_a) + ($high_a))/2
alterparam off_c1 = $&trip_a
alterparam off_c3 = $&trip_a
alterparam off_c5 = $&trip_a
alterparam off_c7 = $&trip_a
let value = 1e3 * trip_a
echo "trip_coarse0_mv = $&value"
let trip_b = (($low_b) + ($high_b))/2
alterparam off_c2 = $&trip_b
alterparam off_c4 = $&trip_b
alterparam off_c6 = $&trip_b
let value = 1e3 * trip_b
echo "trip_coarse31_mv = $&value"
let trip_c = (($low_c) + ($high_c))/2
alterparam off_f1 = $&trip_c
alterparam off_f3 = $&trip_c
alterparam off_f5 = $&trip_c
alterparam off_f7 = $&trip_c
let value = 1e3 * trip_c
echo "trip_fine0_mv = $&value"
let trip_d = (($low_d) + ($high_d))/2
alterparam off_f2 = $&trip_d
alterparam off_f4 = $&trip_d
alterparam off_f6 = $&trip_d
let value = 1e3 * trip_d
echo "trip_fine31_mv = $&value"
reset
tran 50p 58n
let half = v(vdd)[0]/2

* -- Calibration cycles -----------------------------------------------------
meas tran track_cal_v    max v(track)    from=0n to=17n
meas tran subtract_cal_v max v(subtract) from=0n to=21n
meas tran coarse_cal1 when v(coarse_clk)=$&half rise=1
meas tran coarse_cal2 when v(coarse_clk)=$&half rise=1 td=10n
meas tran fine_cal1   when v(fine_clk)=$&half rise=1
meas tran fine_cal2   when v(fine_clk)=$&half rise=1 td=10n
let fine_cal_skew = max(fine_cal1 - coarse_cal1, fine_cal2 - coarse_cal2)

* -- Edges of each conversion ----------------------------------------------
meas tran clk_fall_a   when v(clk)=$&half fall=1 td=21n
meas tran track_fall_a when v(track)=$&half fall=1 td=21n
meas tran track_b_a    when v(track_b)=$&half rise=1 td=21n
meas tran strobe_a     when v(coarse_clk)=$&half rise=1 td=21n
meas tran subtract_a   when v(subtract)=$&half rise=1 td=21n
meas tran reset_a      when v(coarse_clk)=$&half fall=1 td=21n
meas tran fine_a       when v(fine_clk)=$&half rise=1 td=21n
meas tran capture_a    when v(clk)=$&half rise=1 td=21n
meas tran fine_end_a   when v(fine_clk)=$&half fall=1 td=21n
meas tran sub_end_a    when v(subtract)=$&half fall=1 td=21n
meas tran track_rise_a when v(track)=$&half rise=1 td=23n
meas tran coarse1_a when v(c1_first)=$&half rise=1 td=21n
meas tran coarse2_a when v(c2_first)=$&half rise=1 td=21n
meas tran coarse3_a when v(c3_first)=$&half rise=1 td=21n
meas tran coarse4_a when v(c4_first)=$&half rise=1 td=21n
meas tran coarse5_a when v(c5_first)=$&half rise=1 td=21n
meas tran coarse6_a when v(c6_first)=$&half rise=1 td=21n
meas tran coarse7_a when v(c7_first)=$&half rise=1 td=21n
meas tran fine1_a when v(f1_first)=$&half rise=1 td=21n
meas tran fine2_a when v(f2_first)=$&half rise=1 td=21n
meas tran fine3_a when v(f3_first)=$&half rise=1 td=21n
meas tran fine4_a when v(f4_first)=$&half rise=1 td=21n
meas tran fine5_a when v(f5_first)=$&half rise=1 td=21n
meas tran fine6_a when v(f6_first)=$&half rise=1 td=21n
meas tran fine7_a when v(f7_first)=$&half rise=1 td=21n
let coarse_last_a = max(max(max(max(max(max(coarse1_a, coarse2_a), coarse3_a), coarse4_a), coarse5_a), coarse6_a), coarse7_a)
let fine_last_a = max(max(max(max(max(max(fine1_a, fine2_a), fine3_a), fine4_a), fine5_a), fine6_a), fine7_a)

meas tran clk_fall_b   when v(clk)=$&half fall=1 td=31n
meas tran track_fall_b when v(track)=$&half fall=1 td=31n
meas tran track_b_b    when v(track_b)=$&half rise=1 td=31n
meas tran strobe_b     when v(coarse_clk)=$&half rise=1 td=31n
meas tran subtract_b   when v(subtract)=$&half rise=1 td=31n
meas tran reset_b      when v(coarse_clk)=$&half fall=1 td=31n
meas tran fine_b       when v(fine_clk)=$&half rise=1 td=31n
meas tran capture_b    when v(clk)=$&half rise=1 td=31n
meas tran fine_end_b   when v(fine_clk)=$&half fall=1 td=31n
meas tran sub_end_b    when v(subtract)=$&half fall=1 td=31n
meas tran track_rise_b when v(track)=$&half rise=1 td=33n
meas tran coarse1_b when v(c1_first)=$&half rise=1 td=31n
meas tran coarse2_b when v(c2_first)=$&half rise=1 td=31n
meas tran coarse3_b when v(c3_first)=$&half rise=1 td=31n
meas tran coarse4_b when v(c4_first)=$&half rise=1 td=31n
meas tran coarse5_b when v(c5_first)=$&half rise=1 td=31n
meas tran coarse6_b when v(c6_first)=$&half rise=1 td=31n
meas tran coarse7_b when v(c7_first)=$&half rise=1 td=31n
meas tran fine1_b when v(f1_first)=$&half rise=1 td=31n
meas tran fine2_b when v(f2_first)=$&half rise=1 td=31n
meas tran fine3_b when v(f3_first)=$&half rise=1 td=31n
meas tran fine4_b when v(f4_first)=$&half rise=1 td=31n
meas tran fine5_b when v(f5_first)=$&half rise=1 td=31n
meas tran fine6_b when v(f6_first)=$&half rise=1 td=31n
meas tran fine7_b when v(f7_first)=$&half rise=1 td=31n
let coarse_last_b = max(max(max(max(max(max(coarse1_b, coarse2_b), coarse3_b), coarse4_b), coarse5_b), coarse6_b), coarse7_b)
let fine_last_b = max(max(max(max(max(max(fine1_b, fine2_b), fine3_b), fine4_b), fine5_b), fine6_b), fine7_b)

meas tran clk_fall_c   when v(clk)=$&half fall=1 td=41n
meas tran track_fall_c when v(track)=$&half fall=1 td=41n
meas tran track_b_c    when v(track_b)=$&half rise=1 td=41n
meas tran strobe_c     when v(coarse_clk)=$&half rise=1 td=41n
meas tran subtract_c   when v(subtract)=$&half rise=1 td=41n
meas tran reset_c      when v(coarse_clk)=$&half fall=1 td=41n
meas tran fine_c       when v(fine_clk)=$&half rise=1 td=41n
meas tran capture_c    when v(clk)=$&half rise=1 td=41n
meas tran fine_end_c   when v(fine_clk)=$&half fall=1 td=41n
meas tran sub_end_c    when v(subtract)=$&half fall=1 td=41n
meas tran track_rise_c when v(track)=$&half rise=1 td=43n
meas tran coarse1_c when v(c1_first)=$&half rise=1 td=41n
meas tran coarse2_c when v(c2_first)=$&half rise=1 td=41n
meas tran coarse3_c when v(c3_first)=$&half rise=1 td=41n
meas tran coarse4_c when v(c4_first)=$&half rise=1 td=41n
meas tran coarse5_c when v(c5_first)=$&half rise=1 td=41n
meas tran coarse6_c when v(c6_first)=$&half rise=1 td=41n
meas tran coarse7_c when v(c7_first)=$&half rise=1 td=41n
meas tran fine1_c when v(f1_first)=$&half rise=1 td=41n
meas tran fine2_c when v(f2_first)=$&half rise=1 td=41n
meas tran fine3_c when v(f3_first)=$&half rise=1 td=41n
meas tran fine4_c when v(f4_first)=$&half rise=1 td=41n
meas tran fine5_c when v(f5_first)=$&half rise=1 td=41n
meas tran fine6_c when v(f6_first)=$&half rise=1 td=41n
meas tran fine7_c when v(f7_first)=$&half rise=1 td=41n
let coarse_last_c = max(max(max(max(max(max(coarse1_c, coarse2_c), coarse3_c), coarse4_c), coarse5_c), coarse6_c), coarse7_c)
let fine_last_c = max(max(max(max(max(max(fine1_c, fine2_c), fine3_c), fine4_c), fine5_c), fine6_c), fine7_c)

meas tran clk_fall_d   when v(clk)=$&half fall=1 td=51n
meas tran track_fall_d when v(track)=$&half fall=1 td=51n
meas tran track_b_d    when v(track_b)=$&half rise=1 td=51n
meas tran strobe_d     when v(coarse_clk)=$&half rise=1 td=51n
meas tran subtract_d   when v(subtract)=$&half rise=1 td=51n
meas tran reset_d      when v(coarse_clk)=$&half fall=1 td=51n
meas tran fine_d       when v(fine_clk)=$&half rise=1 td=51n
meas tran capture_d    when v(clk)=$&half rise=1 td=51n
meas tran fine_end_d   when v(fine_clk)=$&half fall=1 td=51n
meas tran sub_end_d    when v(subtract)=$&half fall=1 td=51n
meas tran track_rise_d when v(track)=$&half rise=1 td=53n
meas tran coarse1_d when v(c1_first)=$&half rise=1 td=51n
meas tran coarse2_d when v(c2_first)=$&half rise=1 td=51n
meas tran coarse3_d when v(c3_first)=$&half rise=1 td=51n
meas tran coarse4_d when v(c4_first)=$&half rise=1 td=51n
meas tran coarse5_d when v(c5_first)=$&half rise=1 td=51n
meas tran coarse6_d when v(c6_first)=$&half rise=1 td=51n
meas tran coarse7_d when v(c7_first)=$&half rise=1 td=51n
meas tran fine1_d when v(f1_first)=$&half rise=1 td=51n
meas tran fine2_d when v(f2_first)=$&half rise=1 td=51n
meas tran fine3_d when v(f3_first)=$&half rise=1 td=51n
meas tran fine4_d when v(f4_first)=$&half rise=1 td=51n
meas tran fine5_d when v(f5_first)=$&half rise=1 td=51n
meas tran fine6_d when v(f6_first)=$&half rise=1 td=51n
meas tran fine7_d when v(f7_first)=$&half rise=1 td=51n
let coarse_last_d = max(max(max(max(max(max(coarse1_d, coarse2_d), coarse3_d), coarse4_d), coarse5_d), coarse6_d), coarse7_d)
let fine_last_d = max(max(max(max(max(max(fine1_d, fine2_d), fine3_d), fine4_d), fine5_d), fine6_d), fine7_d)

* Ready in cycles c and d
meas tran ready_c when v(ready)=$&half rise=1 td=41n
meas tran ready_d when v(ready)=$&half rise=1 td=51n

* -- Residue at the fine strobe ---------------------------------------------
* The residue is taken against its value 0.2 ns before capture, and its
* settling time is the last moment it lies 0.5 mV or more from that value.
let residue = v(xp) - v(xn)
meas tran residue_strobe_a find residue when v(fine_clk)=$&half rise=1 td=21n
meas tran residue_end_a    find residue at=26.85n
let late = time * (abs(residue - residue_end_a) gt 0.5m) * (time ge subtract_a) * (time le 26.85n)
let settle_a = vecmax(late) - subtract_a
meas tran residue_strobe_b find residue when v(fine_clk)=$&half rise=1 td=31n
meas tran residue_end_b    find residue at=36.85n
let late = time * (abs(residue - residue_end_b) gt 0.5m) * (time ge subtract_b) * (time le 36.85n)
let settle_b = vecmax(late) - subtract_b
meas tran residue_strobe_c find residue when v(fine_clk)=$&half rise=1 td=41n
meas tran residue_end_c    find residue at=46.85n
let late = time * (abs(residue - residue_end_c) gt 0.5m) * (time ge subtract_c) * (time le 46.85n)
let settle_c = vecmax(late) - subtract_c
meas tran residue_strobe_d find residue when v(fine_clk)=$&half rise=1 td=51n
meas tran residue_end_d    find residue at=56.85n
let late = time * (abs(residue - residue_end_d) gt 0.5m) * (time ge subtract_d) * (time le 56.85n)
let settle_d = vecmax(late) - subtract_d

* -- Code held through capture ----------------------------------------------
* Cycles a and c convert code 7 and cycles b and d code 0. Each code is
* read 0.5 ns after the capture that takes it, when subtract has fallen and
* the coarse comparators are in reset.
meas tran bit2_a find v(b2) at=27.5n
meas tran bit1_a find v(b1) at=27.5n
meas tran bit0_a find v(b0) at=27.5n
meas tran bit2b_a find v(b2_b) at=27.5n
meas tran bit1b_a find v(b1_b) at=27.5n
meas tran bit0b_a find v(b0_b) at=27.5n
let code_a = 4*(bit2_a gt half) + 2*(bit1_a gt half) + (bit0_a gt half)
let wrong_a = (code_a ne 7) + ((bit2b_a gt half) eq (bit2_a gt half))
let wrong_a = wrong_a + ((bit1b_a gt half) eq (bit1_a gt half)) + ((bit0b_a gt half) eq (bit0_a gt half))
meas tran bit2_b find v(b2) at=37.5n
meas tran bit1_b find v(b1) at=37.5n
meas tran bit0_b find v(b0) at=37.5n
meas tran bit2b_b find v(b2_b) at=37.5n
meas tran bit1b_b find v(b1_b) at=37.5n
meas tran bit0b_b find v(b0_b) at=37.5n
let code_b = 4*(bit2_b gt half) + 2*(bit1_b gt half) + (bit0_b gt half)
let wrong_b = (code_b ne 0) + ((bit2b_b gt half) eq (bit2_b gt half))
let wrong_b = wrong_b + ((bit1b_b gt half) eq (bit1_b gt half)) + ((bit0b_b gt half) eq (bit0_b gt half))
meas tran bit2_c find v(b2) at=47.5n
meas tran bit1_c find v(b1) at=47.5n
meas tran bit0_c find v(b0) at=47.5n
meas tran bit2b_c find v(b2_b) at=47.5n
meas tran bit1b_c find v(b1_b) at=47.5n
meas tran bit0b_c find v(b0_b) at=47.5n
let code_c = 4*(bit2_c gt half) + 2*(bit1_c gt half) + (bit0_c gt half)
let wrong_c = (code_c ne 7) + ((bit2b_c gt half) eq (bit2_c gt half))
let wrong_c = wrong_c + ((bit1b_c gt half) eq (bit1_c gt half)) + ((bit0b_c gt half) eq (bit0_c gt half))
meas tran bit2_d find v(b2) at=57.5n
meas tran bit1_d find v(b1) at=57.5n
meas tran bit0_d find v(b0) at=57.5n
meas tran bit2b_d find v(b2_b) at=57.5n
meas tran bit1b_d find v(b1_b) at=57.5n
meas tran bit0b_d find v(b0_b) at=57.5n
let code_d = 4*(bit2_d gt half) + 2*(bit1_d gt half) + (bit0_d gt half)
let wrong_d = (code_d ne 0) + ((bit2b_d gt half) eq (bit2_d gt half))
let wrong_d = wrong_d + ((bit1b_d gt half) eq (bit1_d gt half)) + ((bit0b_d gt half) eq (bit0_d gt half))

* -- Power -------------------------------------------------------------------
* The charge that the sampler gates draw on their rising edges belongs to
* the sampler's own budget, so it is read apart and taken out.
meas tran clock_current avg i(vclock) from=17.05n to=57.05n
let track_up = (i(vsense_t) + abs(i(vsense_t))) / 2
let track_b_up = (i(vsense_tb) + abs(i(vsense_tb))) / 2
meas tran track_charge integ track_up from=17.05n to=57.05n
meas tran track_b_charge integ track_b_up from=17.05n to=57.05n

* -- Figures -----------------------------------------------------------------
let nonoverlap = min(min(min(strobe_a - track_fall_a, strobe_b - track_fall_b), strobe_c - track_fall_c), strobe_d - track_fall_d)
let skew = max(max(max(abs(track_b_a - track_fall_a), abs(track_b_b - track_fall_b)), abs(track_b_c - track_fall_c)), abs(track_b_d - track_fall_d))
let strobe_rise = max(max(max(strobe_a - clk_fall_a, strobe_b - clk_fall_b), strobe_c - clk_fall_c), strobe_d - clk_fall_d)
let timeout = max(subtract_a - strobe_a, subtract_b - strobe_b)
let timeout_margin = min(subtract_a - coarse_last_a, subtract_b - coarse_last_b)
let ready_delay = max(ready_c - coarse_last_c, ready_d - coarse_last_d)
let subtract_delay = max(subtract_c - ready_c, subtract_d - ready_d)
let coarse_reset = max(max(max(reset_a - subtract_a, reset_b - subtract_b), reset_c - subtract_c), reset_d - subtract_d)
let fine_delay = max(max(max(fine_a - subtract_a, fine_b - subtract_b), fine_c - subtract_c), fine_d - subtract_d)
let fine_hold = min(min(min(fine_end_a - capture_a, fine_end_b - capture_b), fine_end_c - capture_c), fine_end_d - capture_d)
let track_gap = min(min(min(track_rise_a - fine_end_a, track_rise_b - fine_end_b), track_rise_c - fine_end_c), track_rise_d - fine_end_d)
let margin = min(min(min(capture_a - fine_last_a, capture_b - fine_last_b), capture_c - fine_last_c), capture_d - fine_last_d)
let settle_error = max(max(max(abs(residue_strobe_a - residue_end_a), abs(residue_strobe_b - residue_end_b)), abs(residue_strobe_c - residue_end_c)), abs(residue_strobe_d - residue_end_d))
let settle = max(max(max(settle_a, settle_b), settle_c), settle_d)
let code_errors = wrong_a + wrong_b + wrong_c + wrong_d
let clock_power = -v(vdd)[0] * clock_current
let sampler_power = v(vdd)[0] * (track_charge + track_b_charge) / 40n

let value = 1e12 * nonoverlap
echo "nonoverlap_ps = $&value"
let value = 1e12 * strobe_rise
echo "strobe_rise_ps = $&value"
let value = 1e12 * skew
echo "phase_skew_ps = $&value"
let value = 1e9 * timeout
echo "timeout_ns = $&value"
let value = 1e9 * timeout_margin
echo "timeout_margin_ns = $&value"
let value = 1e12 * ready_delay
echo "ready_delay_ps = $&value"
let value = 1e12 * subtract_delay
echo "subtract_delay_ps = $&value"
let value = 1e12 * coarse_reset
echo "coarse_reset_ps = $&value"
let value = 1e9 * fine_delay
echo "fine_delay_ns = $&value"
let value = 1e3 * settle_error
echo "settle_error_mv = $&value"
let value = 1e9 * settle
echo "residue_settle_ns = $&value"
let value = 1e9 * margin
echo "margin_ns = $&value"
let value = 1e12 * fine_hold
echo "fine_hold_ps = $&value"
let value = 1e12 * track_gap
echo "track_gap_ps = $&value"
let value = 1e12 * fine_cal_skew
echo "fine_skew_cal_ps = $&value"
echo "track_cal_v = $&track_cal_v"
echo "subtract_cal_v = $&subtract_cal_v"
echo "code_errors = $&code_errors"
let value = 1e6 * (clock_power - sampler_power)
echo "power_uw = $&value"
let value = 1e6 * sampler_power
echo "sampler_drive_uw = $&value"
.endc

.end
