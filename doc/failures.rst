..
   ----------------------------------------------------------------------
   failures.rst  Design failures met, with cause and fix
   ----------------------------------------------------------------------

===============
Design failures
===============

Each note gives what was seen, the cause and the fix. Figures name the bench and corner that showed them, and every
run simulated the schematic netlists, since no layout exists yet. The staircase runs were decks kept outside the
repository that held the whole converter on a few DC inputs after calibration.

1 Whole-converter run too slow
==============================

The first ``adc_ramp`` run at tt did not finish in 25 minutes. A 60 ns cut of the same deck took 4 min 49 s, which is
48 s of CPU time per clock cycle. Two causes were found. ngspice used the SPARSE solver, and the XSPICE bridges made it
lower ``trtol`` from 7 to 1 for the whole circuit, so every analog node was held to a seven times tighter truncation
error. The fix is ``.option klu`` and ``set xtrtol=7`` in every deck that holds XSPICE devices. On a 30 ns cut this went
from 48.5 s to 30.7 s, and the solver change alone from 3 min 7 s to 1 min 46 s on 60 ns.

2 Two Verilator libraries in one run
====================================

``comparator_offset`` with the controller and a separate trip-search library stopped with exit code -11 in all twenty
runs at tt. Every library that vlnggen builds holds the same top-level class, so the second one loaded over the first.
The fix is one wrapper, ``bench/offset_logic_cosim.v``, which holds both the controller and the search.

3 Newton iterations from bridge outputs
=======================================

An 8 ns cut of ``comparator_offset`` needed 2025 Newton iterations for 151 time points. The input sources were
behavioural sums of the search bits taken straight from ``dac_bridge`` outputs. With those sources held constant it
needed 542. A 1 kΩ and 10 fF filter on each bit brought it to 781, so the search bits now pass through it.

4 CDAC step short of the coarse bin
===================================

The first ``adc_ramp`` at tt, ramp 1, missed codes 5, 6, 7, 14, 15, 23 and 31. A staircase run at tt showed why. The
sampler's charge injection scales the held input by 1.079, the coarse strobe's gate charge scales it by 0.969, and the
CDAC moved the top plates by 392 mV where 437.5 mV × 1.046 was needed. The top plate was about 2.23 pF rather than 2 pF,
because the comparators' switches and gates load it more than the 70 fF assumed and the top-plate wiring had been
counted in both the CDAC and the top level. The fix removes the duplicate wiring estimate and five fixed capacitors (about
280 fF) from each CDAC, shrinks one more unit to 4.33 µm after a second staircase run, and places the coarse taps at
1.040 of nominal (README.md, section 4). The fine taps are the subject of note 7.

5 Trimmed offset left at the outer coarse positions
===================================================

``comparator_offset`` at tt, without mismatch, left the trimmed comparators at -4.0 mV (k = 2) and +4.0 mV (k = 6 and
7), although a search leaves at most half a step (1.45 mV at tt). The residue grew with the threshold and changed sign
with it. In calibration both signal gates sit on the comparator's own taps, so the gate charge drawn at the strobe dips
refp and refn on both sides alike. In conversion the signal gates sit on the input, and the refp tap, whose devices are
further into inversion, dips more than the refn tap. A stiffer input source (50 Ω in place of 250 Ω and 2 pF) moved
the worst case only to 3.0 mV. The fix is four times the decoupling on every tap (6 pF of MIM in place of 1.5 pF),
after which the worst nominal residue was 2.5 mV (k = 7).

6 Calibration misses under mismatch (open)
==========================================

``comparator_offset`` at tt with twenty fixed-seed mismatch samples left 15 samples with at least one coarse
comparator (k = 1, 2, 3, 6 or 7) beyond the ±8 mV of the trimmed search, and in sample 1 the k = 4 comparator at
-4.3 mV. In
sample 1, k = 5 showed +20.5 mV untrimmed and +5.6 mV after trim. The search there ended at code 12, so in calibration
the comparator tripped near 12.5 while in conversion it needed about 9, with a step of 3.7 mV. A run that saved the gate
nodes showed why. During the first nanosecond of the strobe, when the latch decides, the signal gates sit about 8 to
10 mV below their source, because the input devices draw 11 fC each through the 1 µm lvt switches. The switch in use is
the calibration switch in calibration and the signal switch in conversion, and the refp and refn gates have switches of
their own. Mismatch between these switches changes the dip from one mode to the other by several millivolts, which the
search cannot see. Fixes to try are a capacitor on each gate node large enough that it, not the switch, sets the dip
(with C_top and the tap scales set again), or switches several times wider. The row stays in signoff/pending.

7 Fine codes one and a half LSB wide
====================================

After the coarse logic was made to latch its thermometer, ``adc_ramp`` at tt, ramp 1, missed codes 0, 7, 8, 15, 16, 23,
24 and 31, and every fine code was about 1.5 LSB wide. A staircase run at tt found two causes. The decode behind the
latch delays the CDAC by about 0.5 ns, so the fine strobe, 0.89 ns after subtract, decided on a residue still on its
way. The settling resistor of the clock generator went from 26.5 µm to 65 µm, which put the fine strobe 1.49 ns after
subtract at tt (``clockgen_timing``), and the residue then stood within 0.5 mV of its final value 1.0 ns after subtract.
The resistor was later set to 50 µm (1.26 ns) to make room for a longer time-out (note 8). The second cause
remained. At the fine strobe the top plates sit about 29 mV below vmid, after the coarse strobe's gate charge, and the
fine comparators, whose reference pair sits at vmid, turn that into thresholds 1.48 times wider (a residue of 69.6 mV
still read below the 46.9 mV tap). The fine taps are placed at 0.671 of nominal, as measured. Because this factor
follows the subthreshold slope, it will move with the corners, and a common-mode correction of the top plate or of the
fine references is the better fix for the second release.

8 Late coarse comparator counted low
====================================

In the same staircase run the k = 1 comparator resolved 1.11 ns after the coarse strobe, 0.25 ns before the time-out
raised subtract, and the latch counted it low. The input was 4 mV beyond its threshold, so the code came out 1 to 2
LSB low. The latch takes a rising comparator only when its edge comes at least 200 ps before subtract at tt
(``coarse_logic``), and the comparator needs 1.28 ns at 2 mV (``comparator_delay``), so the margin to the 1.36 ns
time-out was small. ``adc_ramp`` at tt, ramp 2, then missed code 32, because k = 4 with 12 mV of overdrive was counted
low at both samples of that code. The time-out resistor went from 56 µm to 72 µm, which makes the time-out 1.60 ns at
tt and 2.35 ns at ss_cold (``clockgen_timing``), and the fine settling delay went back to 1.26 ns to keep the fine
decision inside the hold phase at tt. The time-out now exceeds the 2.0 ns budget at ss_cold, which stays in
signoff/pending until the corners are closed, and the R7 run at ss_cold stays there too.

9 Whole converter at ss_cold and ff_hot (open)
==============================================

The first ``signoff run`` put the whole converter through ``adc_ramp`` at every corner. Calibration took 6 cycles at
each. At ss_cold both ramps missed 28 codes and only the coarse codes 8D appeared. There the time-out is 2.35 ns and
the fine settling delay 1.83 ns (``clockgen_timing``), so the fine strobe rises about 4.9 ns after clk falls and the
fine comparators, which need 1.62 ns at 2 mV, are reset before they decide. At ff_hot ramp 1 missed codes 7, 15 and 23
and ramp 2 missed 32, 40, 48 and 56, all at coarse transitions, because the tap scales and C_top were placed at tt and
the sampler gain and the fine comparators' response to the top-plate common mode move with the corner. Both stay in
signoff/pending for the second release, where the coarse decode, the time-out and the common-mode correction of note 7
are the places to start.

10 Block first cuts
===================

The notes below were met while each block was brought up on its own bench, before the whole converter ran.

Sampler (``sampler_ron``, ``cdac_step``)
   Half-size dummy switches on the top plate added about 235 fF whose value moved with voltage at ss_cold, and the
   CDAC steps came out 4.6% high at ss_cold and 4% low at ff_hot. The dummies were removed. Without them, a 40/140 µm
   switch raised the held common mode by 31 to 98 mV across corners, because the PMOS dumped more charge than the NMOS.
   A 200 µm NMOS with an 80 µm PMOS leaves a steady -50 mV, and one unit of MIM from the top plate to track_b puts it
   back, so the held common mode stays within +5.9 to +6.6 mV.

CDAC (``cdac_step``)
   One large MIM plate as the fixed capacitor tracked the MIM edge corner less than the 5.44 µm units did, and moved
   the steps by about 2.5%, so it was rebuilt from the same units. Drivers of 1 and 2 µm per unit settled in 1.35 ns at
   ss_cold, and 1.5 and 3 µm bring that to 0.95 ns.

Comparator (``comparator_trim``, ``comparator_delay``)
   The first trim step was 9 mV, because the trim capacitors were large against Di with 0.4 µm inputs. Wide inputs at
   low current density behind a narrow tail lowered 2I/gm. The MSB step came out near zero and later 1.4 times its
   weight, because the off-state plates bounced through fixed minimum inverters, so both banks are driven through
   internal inverters scaled with bit weight. An offset of +64 to +88 mV at k = 7 alone came from the signal gates
   sitting behind switch resistance while the reference gates did not, so the reference gates got matching always-on
   switches and equal wire loads. Minimum-size latch devices gave 24 mV rms of offset, so they grew to 0.5 to 1 µm²
   at L = 0.25 µm. The benches stopped on a too small timestep at the strobe edges with the trapezoidal rule and use
   Gear integration, and a 1 ns largest step moved the mid-code trip by up to 3 mV, so they step at 0.1 ns at most.

Clock generator (``clockgen_timing``)
   The first cut dropped track 284 ps after clk, with drivers at fanout eight, and tapered predrivers fixed it. Track
   and track_b were 77 ps apart, and a pass gate in the track path now matches the extra inverter. The time-out's first
   inverter had a long gate whose threshold sat low on the RC tail, which gave a 2:1 corner spread, and L = 0.3 µm lets
   the RC set the delay. Subtract pulsed to 1.34 V when calibration ended with ready still high, and a two-stage delay
   on the subtract enable removed it.

Coarse logic (``coarse_logic``)
   Ready rose at 280 ps, before b0 settled at 351 ps, and two more inverters hold it back. In the latched version a
   rising comparator first reached the latch through an NMOS gated by the inverted subtract, which closes one inverter
   late, so an input inverter now lets it pull the node up through a PMOS gated by subtract itself. The latch node
   drove the b2_b driver and the b1 gates, which slowed capture, so b2_b moved behind a minimum buffer.

11 Sampler gate charge in the clock power
=========================================

With two real samplers in place of 150 fF on each phase, ``clockgen_timing`` at tt read about 400 µW on the clock
generator's supply. Each sampler draws 280 fC from track and 273 fC from track_b on every rising edge (a deck kept
outside the repository, tt). That charge is the sampler's gate drive, which the power budget counts apart from the
250 µW of the clock generator. The bench now reads the charge on the rising edges of both phases through series
sources and prints it as ``sampler_drive_uw`` (227 µW at tt), and ``power_uw`` is the clock generator's supply power
without it (177 µW at tt).

12 Slow comparator outputs missed at the time-out
=================================================

In the first ``clockgen_timing`` run at tt with real coarse comparators at 2 mV, the even positions crossed half
swing 144 ps before a time-out raised subtract and were still counted low, and the code read 1 in place of 7. Near
2 mV the comparator's output spends about 100 ps between 0.9 V and 1.2 V, and the thermometer latch, whose input
NMOS were 0.42 µm against a 0.84 µm PMOS stack, switched near 1.1 V. The latch input NMOS went to 1.5 µm, its
inverter to a high threshold and its keeper to 0.84 µm and 1.0 µm for faster regeneration. The same run then latched
every comparator with 102 ps between the last half-swing crossing and subtract, and the time-out knob was set for
about 0.18 ns of such margin at tt.

13 Code register driving back into the latches
==============================================

A register built from transmission gates behind the thermometer latches lost code 7 at tt in ``clockgen_timing``:
when subtract opened the gates, the register's own nodes pulled the latch nodes (hold4 from 1.8 V to 0.58 V) and the
latch, closed and regenerating, flipped to the register's old value. The register is now written by NMOS stacks
gated by subtract and the data, with a cross-coupled keeper, so its inputs are gates only.

14 CDAC stepping toward the previous code
=========================================

In ``clockgen_timing`` at ff_hot the residue of code 7, converted after code 0, was 0.9 mV from its final value at the
fine strobe, while code 0 after code 7 settled to 0.2 mV. The code register passes the new code 160 to 250 ps after
subtract, and until then the CDAC switched its halves for the previous code. The top plate of the p side went to
1.48 V before it turned and then settled with a slow tail. The CDAC now takes subtract through two inverters, which
covers most of the register's delay, and its drivers were doubled. The residue then lay within 0.27 mV at the fine
strobe at every corner, and ``cdac_step`` settles to 0.5 mV in 0.68, 0.95 and
0.54 ns at tt, ss_cold and ff_hot.

15 Comparator trip point after the first strobe (open)
======================================================

``clockgen_timing`` finds each comparator's trip point on the first strobe after the start of the run and then
converts 2 mV either side of it. At ss_cold the second strobe trips 1.5 to 1.85 mV closer to zero than the first
(a run kept outside the repository that bisected the second strobe), for both trim codes and both strobes. A
comparator then sees about 0.3 mV in one direction and about 3.7 mV in the other, and in the conversion cycles its
2 mV decisions took 1.4 to 2.1 ns where ``comparator_delay`` gives 1.62 ns. The shift is the comparator's and
reaches calibration too, because the trim search takes its decisions in repeated strobes. It stays with the
comparator's redesign, and ``clockgen_timing`` keeps the first-strobe trip point, as ``comparator_delay`` does.

16 Hold phase at ss_cold (open)
===============================

The fine decision at 2 mV must cross half swing 0.5 ns before clk rises. The attempts so far are listed below, all
at ss_cold on the schematics with the first-release comparator (1.62 ns at 2 mV in ``comparator_delay``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Fine strobe after clk falls
     - Margin
   * - RC time-out and settling delays (first release)
     - 4.7 to 4.9 ns (``adc_ramp``)
     - every fine code lost
   * - MOS time-out (1.74 ns), settling chain of loaded inverters (1.24 ns)
     - 3.52 ns (``clockgen_timing``)
     - -0.38 ns
   * - MOS time-out (1.82 ns), settling replica as a discharge (1.13 ns)
     - 3.51 ns (``clockgen_timing``)
     - -0.44 ns

The time-out cannot shrink with this comparator, because it must cover the slowest 2 mV coarse decision and the
latch setup, and the comparator alone needs 1.62 ns. With a comparator of 1.2 ns at 2 mV and the time-out retuned to
about 1.4 ns, the same generator puts the fine strobe about 3.1 ns after clk falls and leaves about 0.7 ns.

A ``clockgen_timing`` run at ss_cold kept outside the repository, with the comparator's tail and latch-tail switches
doubled (about 0.9 ns at 2 mV there, a trial and not a design) and the timer capacitor cut to 10 µm (time-out
1.40 ns), put the fine strobe 3.08 ns after clk fell and left 0.98 ns. Its coarse code was wrong in two cycles, where
most comparators decided against the sign of their 2 mV, which points to a larger shift between strobes (note 15).
That was not examined further.

17 Whole converter with the second-release timing
=================================================

``adc_ramp`` with the new clock generator, coarse logic and CDAC drivers converted ramp 1 and ramp 2 at tt and ramp
1 at ss_cold and ff_hot without a missing code, after 6 calibration cycles each. Ramp 2 at ss_cold missed code 55.
Its segments start with wide codes (40 seven times, 48 seven times, 56 eight times) and end with narrow ones (39, 47
and 55 once or not at all), which is the fine-threshold scale of note 7 at a corner other than tt. A fine decision
cut off at capture would read low, while the upper sample of code 55 read 56. Ramp 2 at ff_hot was not run. Each run took 6 to 7.6 minutes of CPU time, against 13 to 14 minutes in the first release. After the track
and track_b paths were matched, ramp 1 at tt again had no missing code, and ramp 1 at ss_cold missed code 10, in
segments spread as unevenly as before (code 7 seven times, code 9 once).

The early reset of the coarse comparators moves the top-plate common mode at the fine strobe, and with it the
fine-threshold scale that the fine taps were placed for (note 7). Ramp 1 at tt read code 0 four times, code 7 five
times and codes 1, 3, 5 and 6 once, and ``adc_sine`` at tt gave 29.4 dB on transistors, against 36.3 dB in the first
release, at 1.46 mW. The same ramp with the coarse strobe held to the clk rise, as in the first release (a run kept
outside the repository), read every code exactly twice. The fine taps must be placed again for the new common mode.

18 Cost of a clock cycle
========================

The CPU time of the whole converter was split with ngspice's own statistics (``rusage all``) on cuts of ``adc_ramp``
at tt, simulated from decks kept outside the repository with the netlists of the first release. The cut from 100 ns to
200 ns holds ten conversion cycles. Each cycle took 143 accepted time points and 18 rejected ones, 741 Newton
iterations (5.2 a point) and 4.0 s of CPU time. Half of all steps sat at the largest step of 100 ps that the ``.tran``
step sets, which accounts for about 100 points a cycle. Most of the others fall within 0.5 ns after each clk edge, where
the source's corners and the bridges' edges are breakpoints that restart the step at a few picoseconds.

The shares of the analysis time in the cut from 0 to 200 ns are given below.

=============================== ========
Part                            Share
=============================== ========
Device evaluation (matrix load) 76%
LU factorisation (KLU)          10%
Forward and back solve          3%
Truncation, breakpoints, events 11%
=============================== ========

With the controller and every bridge replaced by fixed sources the iteration count fell by 4% only, so the XSPICE part
is small. The cost follows the number of MOS devices times the Newton iterations. BSIM4 with the kit's body network
gives about 5.5 equations a device (9315 in all). The first release held 1676 MOS devices, counted by block below.

=========================================== ======== =========
Block                                       Count    MOS each
=========================================== ======== =========
Comparator (``fosra_comparator``)           14       66
Trim buffer in ``fosra_position``           70       4
Coarse logic                                1        190
CDAC with its drivers                       2        48
Controller input buffer                     19       4
Clock generator                             1        66
Controller output buffer                    8        4
Sampler                                     2        6
=========================================== ======== =========

The trim buffers duplicated the comparator's own trim inverters and were removed, so the bridge outputs now reach the
trim pins directly (note 19). Of the 1396 devices left, the comparators hold 66%. Within each comparator, 20 devices
are the trim inverter pairs and 8 the always-on reference-gate switches, and none of them switch during conversion.

19 Run time levers and their accuracy
=====================================

Each change below was run on the same 200 ns cut of ``adc_ramp`` at tt with one conversion a cycle over the whole
range, and compared with the same cut without the change. The accuracy column gives the largest change of the plate
voltages at the strobes and of the comparators' decision times. A change of the analysis time is quoted only from two
runs made side by side, because the shared machine moved the time of a fixed run by up to 35%.

==================================== ================ ============================================ ====
Change                               Cost             Accuracy                                     Kept
==================================== ================ ============================================ ====
Trim buffers removed                 -23% time        10 µV, 0.2 ps; codes of both ramps equal     yes
Largest step 200 ps                  -7% iterations   decisions up to 150 ps, fine strobe 109 ps   no
Largest step 1 ns                    -9% iterations   decisions up to 270 ps, fine strobe 176 ps   no
Gear integration                     +27% iterations  common mode 0.9 mV, fine strobe 94 ps        no
trtol = 1 with a 1 ns largest step   +86% iterations  common mode 0.6 mV, one decision reversed    no
vntol = 10 µV, abstol = 0.1 nA       -2% iterations   6 µV, 0.3 ps                                 no
bypass = 1                           -18% time        0.22 mV; trimmed trip points up to 0.125 mV  no
==================================== ================ ============================================ ====

The step of 100 ps is itself near the limit of the thresholds. A cut with a 25 ps step moved the plate common mode at
the strobes by 0.7 to 0.8 mV against the 100 ps cut, and ``comparator_offset`` at tt without mismatch, with a 25 ps
step, moved the trimmed trip points of c2 and c7 by 0.5 mV and changed the trim code of f5 from 15 to 14. Because the
thresholds must hold to about 0.5 mV, no step or tolerance was loosened, and the bypass option was left off for the
0.125 mV it moved c1 and f1 in the same bench.

With the trim buffers removed, the ramp starting at the first hold after done and the run stopping once the last code
is out, ``adc_ramp`` ramp 1 took 370 s of CPU time at tt (73.6 cycles, 5.0 s a cycle), while the first release's deck,
run beside it, took 474 s (78.5 cycles, 6.0 s a cycle). The codes of both ramps at tt were equal sample by sample to
those of the first release, with the inputs 0.21 mV lower (note 20). The CPU time of each whole-converter run is
given below, each with one other run of the same size beside it on the shared machine.

===================== ========= ========== ===========
Run                   CPU time  Cycles     A cycle
===================== ========= ========== ===========
adc_ramp tt, ramp 1   336 s     73.6       4.6 s
adc_ramp tt, ramp 2   339 s     73.6       4.6 s
adc_ramp ss_cold      313 s     73.6       4.3 s
adc_ramp ff_hot       343 s     73.6       4.7 s
adc_sine tt           325 s     73.6       4.4 s
===================== ========= ========== ===========

The time of an iteration moved from 5.3 ms to 8.3 ms with the load of the shared machine, while the iteration counts
do not move. On cuts of ``adc_ramp`` at tt, a conversion cycle took 742 Newton iterations and a calibration cycle 649.
A run with the seven votes of the second release (2 reset, 36 calibration and about 66 conversion cycles) therefore
takes about 74000 iterations, 6.5 to 10 CPU-minutes, and the seven whole-converter runs 46 to 72 CPU-minutes against
the 60 allowed. The 10 s a cycle of the first release was measured under a whole ``signoff run``. The target of 4.5 s a
cycle is met at the lighter loads above at ss_cold only, and missed at tt and ff_hot by 0.1 to 0.2 s.

With controllers built for nine and for seven votes in a scratch folder, ``adc_ramp`` ramp 1 at tt reported
cal_cycles = 46, stopped at 1136 ns (113.6 cycles, 716 s of CPU time) and gave the same 64 codes and trim codes as
with one vote. ``adc_sine`` at tt with seven votes stopped at 1036 ns (103.6 cycles, 660 s) and gave 36.22 dB. Its 64
codes equal those of the one-vote run rotated by 30 samples except two: the second conversion after calibration in the
one-vote run (note 20) and a sample 2.5 mV from a code edge, which the different trim codes can move. These two runs
shared the machine with a load of three.

20 Bench triggers that slowed the run
=====================================

The ramp and the sine were made to follow done so that a calibration of any length needs no change to the benches.
Several triggers made the converter itself take four to seven times the Newton iterations once done had risen, with
the extra time points in the tracking phase, while the input at every hold was the same. Each was tried on a cut of
``adc_ramp`` at tt that ends 25 ns or 45 ns after done. The same cuts with the ramp taken from a fixed PWL source or
from time alone needed 6839 to 6885 and 8189 iterations.

========================================================================= ======== ===========
Trigger                                                                   Cut      Iterations
========================================================================= ======== ===========
XSPICE flip-flop on the first clk fall after done, into an integrator     100 ns   31252
Integrator of done, rounded to the clk grid by a ``floor`` B-source       100 ns   30895
Integrator of done gated by a pulse source in each hold phase             120 ns   56363
Integrator of done gated by a sine squared in each hold phase             120 ns   55462
Integrator of done gated by the clock source                              120 ns   8189
Integrator of done alone, ramp from its value (kept)                      120 ns   8167
========================================================================= ======== ===========

The cause inside ngspice was not found. The kept ramp starts 5 ns after done's 50% crossing, which comes 0.26 ns after
the clk rise at tt, so the samples sit 0.21 mV below their nominal values. The sine runs from the start of the run
with its phase fixed to a hold at 80 ns, because 64 coherent samples from any later hold take the same 64 phases in a
rotated order. Two more hazards were met on the way. A 1 TΩ path that gives the integrator an operating point turned
the 0.5 µV that done shows there into a start of 0.26 V, so the current is zero below 10% of the swing. ngspice also
drops the braces of a compound parameter such as ``{a/b}`` in a B-source, where the division then binds to its
neighbours, so the benches give such values their own ``.param``.

With the sine started at the first hold after done, ``adc_sine`` at tt read sample 1 (-2.6 mV, 2.6 mV from a code
edge) as 30 where four cycles later it read 31, and the first release's deck with its sine moved to the same first
hold read it as 30 too. Static inputs read right from the first conversion. The second conversion after calibration
therefore still carries an error of more than 2.6 mV on a fast input, which stays open.

21 Front end at the three corners (open)
========================================

``front_end`` converts four inputs at the middle of coarse segments 0, 7, 3 and 4 with every trim code at 16. The
figures of the present circuit are given below.

============================================== ========= ========= =========
Figure                                         tt        ss_cold   ff_hot
============================================== ========= ========= =========
Plate common mode at the coarse strobe, mV     5.11      6.81      5.12
Common mode 0.3 ns later, mV                   -7.61     -3.16     -10.32
Common mode at the fine strobe, mV             -33.14    -24.56    -40.43
vmid against (vrefp + vrefn)/2, mV             3.08      2.41      3.94
CDAC step per code, mV                         128.27    132.16    123.41
Coarse tap spacing, mV                         129.80    129.79    129.78
CDAC step against the taps                     -1.18%    +1.82%    -4.91%
============================================== ========= ========= =========

The common mode at the fine strobe spreads over 15.9 mV against ±1 mV, and the CDAC step over 6.7% against ±0.3%. The
step follows the MIM corner (cap high at ss_cold, low at ff_hot) against the MOS capacitance on the plates, and the
common mode follows the coarse comparators' gate charge, which they hold until the next clk edge. Both belong to the
second release's changes to the comparator, the clock generator and the CDAC.

22 Whole converter with mismatch (open)
=======================================

``make mismatch`` ran ``adc_ramp`` at tt on mismatch samples 1 and 2 (fixed seeds), once with calibration and once with
the bench-only controller that holds every trim code at 16, with six cycles of calibration. The missing codes and the
final trim codes are given below.

=========== ===================== ============================= ==============================================
Sample      Calibrated, missing   Held at 16, missing           Final trim codes, c1 to c7 and f1 to f7
=========== ===================== ============================= ==============================================
1           8 (ramp 1), 55        4 8 12 20 23 28, 36 44 48     16 15 19 16 17 15 18, 17 18 11 11 14 13 15
                                  52 54 55 60
2           none                  16, 40 48 49 56               16 10 16 15 9 8 12, 16 13 14 16 17 16 13
=========== ===================== ============================= ==============================================

Calibration removes most of the missing codes, and sample 1 still loses the codes at the outer coarse transitions
(k = 1 and k = 7), where the trimmed offset is largest (note 6). The eight runs took 52 CPU-minutes.

23 Calibration misses under mismatch, the cause
===============================================

Note 6 blamed the signal-gate dip at the strobe. A deck with one release-1 comparator at k = 7, tt, fed from stiff
sources and calibrated by an ideal capacitor on Di (bisected in calibration mode, then held while the trip point was
bisected in conversion) confirmed it and showed two more parts. Over seeds 1 to 4 the conversion trip point lay 2.8,
-1.8, 3.8 and 9.2 mV from the calibrated one beyond the half step. With the switches bypassed by 1 Ω the spread fell
to 0.8 to 1.2 mV, and with ten times wider switches to 1.2 to 1.8 mV, so switch resistance times gate current was
the main term. The gate current was 65 µA at the strobe, and at the high gates its slope against gate voltage times
the switch resistance came near one, so at k = 7 the gate followed little of the input. The signal switches were
also driven from a minimum inverter on cal while the reference switches sat on the rails, which alone moved the
nominal k = 7 trip point by 7 mV. The fix is in note 24.

24 Kickback compensation and tap decoupling
===========================================

Every gate node now carries two NMOS devices whose channel charge leaves as the input device's arrives: one with
source and drain on a buffered strobe (the charge taken as the tail falls and by the Miller current until the
decision), and one on a NAND of Di+ and Di- (the charge taken as Di falls to ground). The signal and calibration
switches are 2 µm wide and driven from local cal_b and cal_d inverters, and four half-size devices on refp and refn
take back the charge of the calibration switches when cal falls. In the one-comparator deck the conversion trip point
then moved with the tap capacitance: a mirror error of ±1.5, ±1.0 and ±0.66 mV at k = 1 and 7 for 2 pF, 0.5 pF and
0.32 pF per gate, because a plate dips by the residual charge over 314 fF while a 6 pF tap hardly moved. The taps
therefore carry 0.5 pF each, and ``comparator_offset`` at tt without mismatch went from a worst trimmed offset of
4.9 mV (6 pF taps) to 2.1 mV. Smaller taps also drain the ladder faster: the charge that the switches leave when
calibration ends took about 200 ns to leave a ladder with 6 pF taps (note 25).

25 Offset bench on held plates
==============================

The first held-plate ``comparator_offset`` took 8 min 46 s at tt against 1 min 46 s for release 1 (3852 time points,
15508 Newton iterations, 78% of the time in device evaluation). The plate switches had their bodies on the source
side and needed 20 iterations a point; with the bodies on the plate side it fell to 3.9. A largest step of 0.2 ns
moved trimmed trip points by up to 4 mV against 0.05 ns, while 0.1 ns agreed with 0.05 ns except where a calibration
decision sat on a code edge, so the bench keeps 0.1 ns. Breakpoints every 0.1 ns around the strobe with a 0.5 ns
largest step gave more points, not fewer. The plate switches put 7 mV of level-dependent charge on the plates, so the
bench shifts each position's sources until its plates hold the common mode of its own taps at the strobe, and refers
every trip point to the held plates at the window's last strobe. The sources follow the taps' common mode, because
the ladder drifted by up to 1.5 mV for some 200 ns after calibration (6 pF taps) and 5.8 mV for some 40 ns (1 pF),
which moved the k = 1 and 7 trip points by twice that. The drift is a ladder transient after calibration and is
left to the whole-converter benches.

26 CDAC step against the ladder over corners (open)
===================================================

With the kickback-compensated comparator in place, ``front_end`` gave a CDAC step of 109.3, 116.1 and 104.3 mV per
code at tt, ss_cold and ff_hot against a coarse tap spacing of 129.7 mV, which is -15.7%, -10.5% and -19.6%. The
same bench with 300 fF of ideal capacitance added to each plate (a copy of the schematics kept outside the repository)
put the plate at 2227, 2445 and 2022 fF at the three corners. Of that, about 730, 700 and 760 fF is not MIM and does
not follow the MIM corner (+16% at ss_cold, -16% at ff_hot), and about 595 fF of it is the fourteen comparators'
gates. The step is Cu over C_top, so with a non-MIM share p of C_top the step moves by about p times the MIM corner,
and p was 0.33.

The fixed capacitor of each CDAC went from eight units and a 4.33 µm unit to three units and a 3.15 µm unit, which
brings the step back to the taps at tt. The fine taps were placed at 0.671 of nominal for a plate common mode of
-29 mV at the fine strobe (note 7), which the early coarse reset moved to about +10 mV. A staircase of held inputs on
the front end at tt, with every trim code at 16 (a deck kept outside the repository), found the fine thresholds at
0.995 of their tap differences, so the new comparator hardly scales its fine thresholds with the common mode. The
sixteen resistors from cn1 to cp1 are now equal, each one eighth of a coarse resistor, so that the fine taps sit at
exactly one eighth of the coarse step (fpJ and fnJ at vmid ± J × 8.10 mV). Both ramps of ``adc_ramp`` at tt then
showed every code, and ``adc_sine`` at tt gave 37.1 dB at 1.82 mW.

The ±0.3% that the plan allows over the corners needs p near 0.02. The attempts are listed below, each from
``front_end`` on the schematics at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - Fixed capacitor of 8.6 units (main before this change)
     - -15.73%
     - -10.49%
     - -19.57%
   * - Fixed capacitor cut to 3.35 units, C_top 1.90 pF at tt (kept)
     - -1.00%
     - +5.76%
     - -6.46%
   * - Units of 6.88 µm, eight fixed units, drivers 1.6 times wider, C_top about 3.0 pF (copy outside the repository)
     - +0.27%
     - +4.91%
     - -3.06%
   * - Kept circuit with 389 fF less comparator load, made up by an ideal negative capacitor and six more fixed units
       (copy outside the repository)
     - -0.27%
     - +3.64%
     - -2.80%

The last row stands for a comparator with the input capacitance of the first release. Even then the step moves by
6.4% from ss_cold to ff_hot. A fit of the three corners with the step taken as Cu over m Cm + Co (m the MIM corner)
gives a spread of about 3% with no comparator load at all and C_top of 1.9 pF, so neither a larger C_top within the
sampler's distortion limit nor a smaller comparator reaches ±0.3%. What is needed is a non-MIM share of the switched
capacitance equal to that of the plate, or references that follow the CDAC. Neither was found among the kit's devices
that stay linear over the plate's swing. A C_top of 3 pF costs about 4 dB of sampler distortion at ss_cold.

``adc_ramp`` with the kept circuit missed codes 8, 9 and 16 (ramp 1) and 47 and 55 (ramp 2) at ss_cold, where the
step is 5.8% over the taps and the first code of each upper segment and the last of each lower one come five to
seven times. At ff_hot, where it is 6.5% under, it missed code 7 (ramp 1) and codes 48 and 56 (ramp 2). The missing
codes sit at the coarse transitions on the side that the sign of the step error predicts, so the centre of the
corner spread was kept at tt. Ramp 1 at ss_cold on the copy with 389 fF less comparator load (the last row above)
still missed codes 8 and 16.

Two changes beyond the present plan were worked through on paper and not built. A start-up trim of the step would
short the plates at code 4, switch to code 1 and let the trimmed k = 7 comparator compare 3 steps with 3 coarse
spacings, with a small switched bank on each plate. It needs a second search after the comparators' own, and with
nine votes per bit those take 46 of the 48 cycles. A four-bit step search of five votes a bit fits beside a comparator
search of five votes a bit (26 + 20 cycles), but five votes keep a decision 1.5 mV from the trip point below one
reversal in a thousand searches only at about 0.84 mV rms of noise, against 1.06 mV at ss_cold. Fine references
picked from a full ladder by the coarse code would remove the capacitor ratio altogether, but each fine comparator's
threshold would then move over the whole input range, where a trim taken at one position does not hold (R1). The row
therefore stays open until the plan changes.

The vote count could make room for the step search. A wrong vote at an early bit of the comparators' search only
matters when the offset there lies within a few noise widths of the trial point, so a search with one spare step of
two codes (weights 8, 4, 2, 2 and 1 about code 16) could take its first three decisions on one vote and its last three
on nine, which is 31 cycles with the release. A four-bit step search of four votes a bit would then end within 48
cycles. Both change the calibration of plan section 4 and the controller, and were not built.

27 Plate common mode at the fine decision (open)
================================================

``front_end`` reads the plate common mode against vmid at the fine strobe's half-swing crossing and 0.3 ns later.
The figures at tt, ss_cold and ff_hot are given below, with the schematics of note 26.

============================================== ========= ========= =========
Figure                                         tt        ss_cold   ff_hot
============================================== ========= ========= =========
Common mode at the coarse strobe, mV           6.75      6.63      7.50
Common mode 0.3 ns later, mV                   4.31      4.13      5.38
Common mode at the fine strobe, mV             10.16     10.90     4.44
Common mode 0.3 ns after the fine strobe, mV   0.12      6.72      -0.23
============================================== ========= ========= =========

The coarse figures hold within 1 mV of their tt values, except 0.08 mV over at ff_hot 0.3 ns after the strobe. At the
fine strobe the plates are still settling from a common-mode spike of up to 40 mV that follows subtract, and the
fine comparators' gate charge lowers the common mode by about 12 mV within 0.2 ns at tt. At ff_hot that dip has begun by the half-swing crossing, and at ss_cold it has not
ended 0.3 ns later, so each instant lands on a slope of about 5 mV per 100 ps. Once the dip has passed, the common
mode lies between -2.7 and +4.4 mV at every corner, and it is about 4 mV lower for codes 0 and 7 than for 3 and 4,
which points to the voltage dependence of the plates' non-MIM capacitance.

No circuit change aimed at these figures has been tried yet, so none of the fine-strobe rows has an attempt on record.
The terms come from the coarse comparators' reset after subtract, the fine comparators' gate charge and the CDAC's
switching spike, and the staircase of note 26 found the fine thresholds hardly moved by them at tt.

28 Hold phase at ss_cold with the faster comparator
===================================================

With the kickback-compensated comparator (1.11 ns at 2 mV at ss_cold in ``comparator_delay``), ``clockgen_timing``
at ss_cold left 0.39 ns from the last fine output to the capturing clk rise, against 0.5 ns. The time-out was still
sized for the first-release comparator and came 0.62 ns after the last 2 mV coarse output. The timer capacitor went
from 15 µm to 12 µm, which moves the fine strobe about 0.26 ns earlier at ss_cold, and this closes note 16. Both
states are given below (``clockgen_timing``, schematic, the 15 µm runs with the earlier trip search of note 29).

The columns name the corner (tt, ss_cold, ff_hot) and the timer capacitor in µm.

========================================== ======= ======= ======= ======= ======= =======
Figure                                     tt 15   tt 12   ss 15   ss 12   ff 15   ff 12
========================================== ======= ======= ======= ======= ======= =======
Time-out (ns)                              1.470   1.258   1.823   1.565   1.337   1.144
Last 2 mV coarse output to subtract (ns)   0.544   0.328   0.618   0.354   0.526   0.335
Last fine output to capture (ns)           1.330   1.552   0.390   0.638   1.764   1.951
Code errors at the time-out                0       0       0       0       0       0
Residue at the fine strobe (mV)            0.248   0.239   0.224   0.230   0.201   0.196
========================================== ======= ======= ======= ======= ======= =======

``adc_ramp`` at tt, ramp 1, with both timer sizes (the 15 µm run from the same deck with only that device changed)
missed the same codes (4, 5, 6, 7 and 15, a fine-scale fault of note 17), ended calibration in 46 cycles with the same
trim codes, and read the same code in 63 of 64 samples. The sample 7.8 mV below the next one, near the 23 to 24
transition, read 24 with 15 µm and 23 with 12 µm.

``adc_ramp`` at ss_cold with the 12 µm timer then calibrated in 46 cycles, and ramp 1 missed code 7 alone and ramp
2 code 56 alone, both at the outer coarse transitions (k = 1 and k = 7), where the first release lost every fine
code. Those two codes and the uneven segments (code 0 twelve times, code 63 thirteen times) belong to the tap scale
and the top-plate common mode (note 21), not to the hold phase. Each ramp took about 800 s of CPU time.

29 Clock bench run time
=======================

``clockgen_timing`` took 196 s, 484 s and 447 s of CPU time at tt, ss_cold and ff_hot with the kickback-compensated
comparator, against about 75 s before. Most of it went into operating points. The bench starts eleven transients
(ten halvings of the trip search and the timing run), and at ss_cold the direct Newton iteration and both gmin
stepping methods failed in all eleven, so each point came from source stepping (ff_hot 9 of 11, tt 1 of 11). An
operating point alone at ss_cold took 58 s and 6866 iterations. Nodesets on the clock generator's nodes and on the
top plates and ``itl1 = 400`` did not help that operating point, and with ``gminsteps = 0`` it ended in a transient
operating point, which can leave a latch half-way. The transients of the bench behave better (below). Alone, the
comparator, the coarse logic and the front end converge directly, while the clock generator needs dynamic gmin
stepping (178 iterations).

The positions of each group in the bench (odd and even coarse, odd and even fine) are identical, so the search now
gives each position its own candidate, which cuts the interval into four or five parts a run. Five runs reach
0.06 to 0.2 mV where ten halvings reached 0.2 mV, and each run stops at 5.4 ns, 1.2 ns after the slowest 2 mV
decision at ss_cold. The same schematic (timer at 12 µm) at ss_cold gave the figures below with both searches.

======================================== ============= =============
Figure                                   Ten halvings  Five runs
======================================== ============= =============
Time-out (ns)                            1.565         1.565
Last 2 mV coarse output to subtract (ns) 0.358         0.354
Last fine output to capture (ns)         0.643         0.638
Residue settling (ns)                    1.005         1.001
Residue at the fine strobe (mV)          0.230         0.230
Code errors                              0             0
Clock generator power (µW)               143.3         143.1
CPU time (s)                             540           297
======================================== ============= =============

The runs of 12 µm took 128 s at tt and 263 s at ff_hot, against 196 s and 447 s for the ten halvings of 15 µm. The
two ss_cold runs were made with five and six ngspice processes on the eight cores, so their ratio carries the spread
of note 19.

The operating points then set what was left. Both gmin stepping methods fail before source stepping succeeds,
so the bench sets ``gminsteps = 0`` and goes to source stepping as soon as the direct iteration fails. With the
same schematic and the four-way search, the figures at ss_cold and tt agreed to every printed digit, and at ff_hot,
where one of six points had come from dynamic gmin stepping, to 2.6 ps and 0.5 µV. The CPU time of the runs is
given below.

=========== ==================== ============== ==============
Corner      Ten halvings, 15 µm  Five runs      gminsteps = 0
=========== ==================== ============== ==============
tt          196 s                128 s          102 s
ss_cold     484 s                299 s          97 s
ff_hot      449 s                264 s          108 s
=========== ==================== ============== ==============

30 Whole-converter run time
===========================

``adc_ramp`` at tt, ramp 1, with the kickback-compensated comparator and nine votes ran 113.6 cycles (2.25 of reset,
46 of calibration, 64 conversions and the register latency) in 879 s of CPU time, 7.7 s a cycle, and the same deck
with the 15 µm timer took 850 s. ``late_comparator`` took 224 s for 29.6 cycles at ss_cold. The ramp run stored
15759 time points, 139 a cycle (128 in calibration, 146 in conversion). Of these about 100 sit at the largest step of
100 ps, spread evenly over the whole cycle, hold phase included, and about 40 fall within 0.5 ns after the two clk
edges. The comparators' decisions, subtract and the fine strobe are therefore resolved at the largest step, which
note 19 showed to be needed. With that step kept, the cost follows the number of MOS devices (86 a comparator in
place of 66) and the cycles, and no bench option was found that lowers it without moving the decisions. Two ramps at
three corners and one sine at tt come to about 100 CPU-minutes at this rate.

The clk edges were also tried without breakpoints. The same ramp deck with its pulse source replaced by a tanh of a
sine (40 ps from 10% to 90%, crossing half swing where the pulse does) stored 117 points a cycle in place of 139 and
took 761 s of CPU time, but it ended with other trim codes, five of the 64 codes changed and it missed codes 6, 7 and
15 in place of 4, 5, 6, 7 and 15. The pulse source was kept.

31 Logic outputs lost in d_cosim
================================

The first 20-sample ``comparator_offset`` at tt on the reworked comparator gave codes that no search can reach. In
sample 3 the trial bit 2 never reached the trim banks of c1, c4 and c7 (01000 stood where 01100 was due), and the
trimmed offsets read 18.9 and 27.8 mV in samples 3 and 4. In samples 1, 2 and 6 cal fell but done never rose, so the
post script stopped. An earlier 20-sample run of the same bench had stopped on done in sample 16.

Each lost edge that was looked at was the first rise of its output bit. A deck with the library alone, clocked through
the same bridges, gave every code right, and a copy of the deck of a failing run (ss_cold, sample 1, with the output
delay at 150 ps) ran clean when it was simply run again, so the loss changes from run to run. d_cosim compares each
new output with a record of what it has posted, and that record is allocated without a value. Where it happens to read
high, the first rise of the bit is never posted, while the library counts it as sent. Two earlier trials missed the
cause: an output delay of 150 ps in place of 10 ps ran clean on samples 1 and 2 at tt and then lost bits in samples 1
and 3 at ss_cold, and a library clocked 2 ns after clk rise behind XSPICE flip-flops lost bits in sample 2 at tt.

The wrapper now takes a prime input, and until the first clk rise every output follows it. The bench holds prime high
for 2 ns and then low, so every bit is posted high and low once and the record matches the circuit from then on. The
post script replays the controller and the trip search from the recorded comparator outputs and fails when any trim or
search code that a comparator saw at a strobe differs from the replay, and it prints the vote count that it finds.
``adc_ramp`` and ``adc_sine`` run ``fosra_ctrl_cosim`` without such a start, so they can lose the first rise of a trim
bit, of done or of an output code bit in the same way.

The same two samples, run with the library clocked 2 ns after clk rise and with its outputs 150 ps after it, ended on
the same fourteen trim codes each, but 12 of the 56 trip points moved by 0.25 to 1.0 mV (one to four search steps).
The trip point found depends on the path of the search, so a change of the time steps alone moves it by that much.

32 Nine votes in the offset bench
=================================

``comparator_offset`` runs the trim search with one vote a bit, while the controller takes nine. ``make votes`` runs
a copy of the bench with the controller built for nine votes and the trimmed window moved 400 ns later, past the 46
cycles of calibration. At tt on mismatch samples 1 and 2 it found nine votes a bit in the replay of both runs, and
ended on the same fourteen trim codes as the one-vote bench on the same samples, with every untrimmed and trimmed trip
point equal to the last digit (1.031 and 1.327 mV after trim). The comparators make no noise in a transient, so the
votes of a bit agree, and the one-vote bench stands for the product's search. Both runs searched the untrimmed trip
point with eight decisions. Each nine-vote run took 327 s of CPU time against 157 s for the one-vote bench.

33 Run time of the offset bench
===============================

``signoff run`` runs ``comparator_offset`` 60 times. The split of one run was taken at tt on mismatch sample 1, from
ngspice's own statistics and from a copy of the deck that stopped after the operating point and the held-common-mode
run. Parsing and subcircuit expansion took 5.6 s, the operating point 1.9 s (172 iterations, with gmin stepping) and
the 10.15 ns held-common-mode run 5.8 s. The rest is the main transient, where about three quarters of the time goes
to device evaluation, at about 3.9 Newton iterations a time point. A clock cycle holds about 145 time points, 100 of
them set by the 100 ps largest step and most of the others within 0.5 ns after clk rise and after the strobe.

The changes tried are listed below, each on mismatch samples 1 and 2 at tt against the run before it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Change
     - Time points, CPU time
     - Trip points
   * - Logic outputs 150 ps after clk rise, not 2 ns (note 31)
     - about 8 fewer a cycle
     - 12 of 56 moved by 0.25 to 1.0 mV, trim codes equal
   * - Six untrimmed decisions in place of eight, calibration and trimmed window 20 ns earlier, 200 ns in all (kept)
     - 3169 and 3209 in place of 3480 and 3529, 129 s a sample in place of 158 s (user and sys)
     - trimmed trip points and trim codes equal to the last digit, untrimmed within 0.76 mV (the search now places
       it within 1 mV)
   * - Largest step 200 ps (not kept)
     - 2465 in place of 3209
     - trimmed trip points moved by up to 4.2 mV and four trim codes changed (sample 1)

The cost follows the device count times the Newton iterations, so only a larger step, which moves the trip points, or
fewer cycles would cut it further. The operating point, the parsing and the held-common-mode run together take about
a tenth of a run.

34 Trimmed offset at the outer coarse positions, ff_hot
=======================================================

``comparator_offset`` with 20 mismatch samples met the 3 mV limit at ss_cold (worst 2.03 mV, c3, sample 13) and
missed it at ff_hot in three samples: 3.63 mV (c1, sample 1), 3.65 mV (c2, sample 12) and 3.31 mV (c2, sample 13),
with the 0.6 µm trim unit. Two causes add up there. The step of one trim code, taken from each comparator's untrimmed
and trimmed trip points and its code, was 3.6 to 3.9 mV at c1, c2 and c7 at ff_hot, against 2.6 mV at k = 4, because
at the outer positions only the pair on the high taps conducts and the input-referred gain halves. The residue of a
search is up to half of that. On top of it the trimmed trip points at ff_hot sat outward by 1.2 to 1.4 mV on average at
c1, c2, c5, c6 and c7 (negative below the middle, positive above it), which calibration cannot see. At ss_cold the same
averages stayed within 0.9 mV and the outer step was 2.7 mV.

The limit of 3 mV on the trim step is checked by ``comparator_trim`` at k = 4 only, where the step is smallest. The
trim unit went from 0.6 µm to 0.48 µm (with the half-step device). On samples 1 and 12 at ff_hot, rerun from their
own decks with the new unit, the outer step fell to 2.9 to 3.3 mV and the worst trimmed offsets to 2.87 and 1.86 mV.
The smaller unit shortens integration, so the decision at 2 mV at ss_cold fell from 1.11 ns to 1.08 ns and the noise
estimate rose from 1.08 to 1.11 mV at tt (note 35). The k = 4 step at ss_cold, estimated the same way, falls from 1.9
mV to about 1.55 mV, below the 1.8 mV that ``trim_step_min`` asks for, while the codes of the 20 ss_cold samples (5 to
27) stay inside the bank with room for the smaller step.

35 Comparator noise above 1.0 mV (open)
=======================================

``comparator_noise`` gave 1.08 mV at tt, 1.06 mV at ss_cold and 0.90 mV at ff_hot with the 0.6 µm trim unit, always
at k = 7, where the estimate is about twice that at k = 4 because only one pair conducts. At tt and k = 7, ngspice's
per-device summary put 92% of the unweighted noise power in the two conducting input devices, 3.7% in the trim
inverters, 3.0% in the gate switches and 1.1% in the latch, so only more transconductance or a longer integration can
bring the row down by the 14% of power it needs. The variants below were each run as a copy of the deck with the
comparator netlist changed, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Variant
     - Noise at k = 7, tt / ss_cold / ff_hot
     - Cost
   * - Di capacitors 2 fF to 4 fF
     - 1.05 mV at tt
     - slower decision, not measured
   * - Input devices 10 µm to 12 µm
     - 1.02 mV at tt
     - 20% more input gate area on the top plates
   * - Tail device 1.0 µm to 0.8 µm
     - 0.93 / 0.96 / 0.84 mV
     - integration at tt 0.51 ns in place of 0.41 ns
   * - Trim unit 0.48 µm (not kept, note 34)
     - 1.11 / 1.10 / 0.95 mV
     - decision at 2 mV, ss_cold, 1.08 ns
   * - Trim unit 0.48 µm and tail 0.8 µm
     - 1.01 / 0.95 / 0.86 mV
     - decision at 2 mV, ss_cold, 1.19 ns

The tail at 0.8 µm meets the row with the 0.6 µm trim unit, but slows the decision, and the hold phase at ss_cold has
no time to give (note 16). The gate capacitance on each top plate at hold, from an .ac run at 100 MHz with the strobe
low and the plates at 1.0 V, is 42.5 fF at tt, 42.2 fF at ss_cold and 42.3 fF at ff_hot with the 0.6 µm unit. The trim
devices sit on Di, and the capacitance was not measured again with the 0.48 µm unit. The row stays open at 1.08 mV
with the 0.6 µm unit.

With the 0.48 µm unit, ``comparator_offset`` with 20 samples met the limit at ss_cold (worst 1.88 mV, c2, sample 14,
untrimmed 7.1 to 32.1 mV) and missed it at ff_hot in one sample, 3.26 mV at c7 in sample 9, where the 0.6 µm unit
had given 1.76 mV (all other samples 1.40 to 2.87 mV). The outward shift at ff_hot stayed (0.8 to 1.2 mV on average at
c1, c2, c3, c5, c6 and c7), and it is the part left to remove. It grows with the threshold and shows in the dip
difference between the modes (0.31 to 0.61 mV at ff_hot against the 0.25 mV stretch row), so the kickback
compensation, which was balanced at tt, is the place to look next. At tt only samples 1 and 2 were run with the new
unit (1.56 and 1.45 mV), not the 20-sample run. The attempts at this limit are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Worst trimmed offset, 20 samples, ff_hot
   * - Trim unit 0.6 µm
     - 3.65 mV (c2, sample 12), three samples above 3 mV
   * - Trim unit 0.48 µm (not kept)
     - 3.26 mV (c7, sample 9), one sample above 3 mV

``comparator_trim`` with the 0.48 µm unit then gave a step of 1.98 mV at tt, 1.73 mV at ss_cold and 2.30 mV at
ff_hot, so ``trim_step_min`` (1.8 mV) failed at ss_cold, and the comparator went back to the 0.6 µm unit. The unit
alone cannot serve both ends, because 1.8 mV at ss_cold needs at least 0.50 µm, where the outer step at ff_hot is
already above 3 mV in some comparators.

36 Whole-converter outputs primed within reset
==============================================

The controller's d_cosim wrapper now drives every output high until the first clk rise and low until the first clk
fall, as the offset bench's wrapper does (note 31), so that no first rise of a trim bit, cal or done is lost. The first
``adc_ramp`` at tt after that change failed in its post script with 63 codes in the window, because the bench's count
of the time since done rose had integrated the primed done pulse and opened the window 5 ns early. The count now runs
only once rst_n is high, in ``adc_ramp`` and ``adc_sine``.

37 Block benches at the crossed corners (open)
==============================================

``make crossed`` ran ``sampler_ron``, ``ladder_taps``, ``cdac_step``, ``comparator_delay`` and ``front_end`` at the
four crossed corners of bench/extra.toml on the schematics (1000 s of CPU time). The sampler, CDAC and comparator rows
were met at all four. The ladder tap error was 0.56 mV at ss_cold_rc_low against 0.5 mV. The plate common mode at the
coarse strobe was 0.8, 16.5, -11.1 and 22.7 mV at ss_cold_high_vdd, ff_hot_low_vdd, ss_cold_rc_low and
ff_hot_rc_high, against 6.7 to 7.4 mV at the three locked corners, because the MIM unit from the top plate to track_b
that cancels the sampler's charge (note 10) follows the cap corner while the switch charge follows the MOS corner and
the supply. The CDAC step against the taps ranged from -6.3% to +5.2%, within the spread of the locked corners.

38 Offset bench cycles and device bypass
========================================

``comparator_offset`` ran 20 cycles: six untrimmed decisions at ±64 mV, the calibration with one vote a bit, and
eight trimmed decisions at ±32 mV. It first went to 18, with five untrimmed decisions (the trip within 2 mV) and seven
trimmed ones at ±16 mV, and took ``.option bypass=1``. The changes were run on mismatch samples 1 and 2 at tt and at
ff_hot against the bench of the .ci/run at 20d5353. The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Change
     - Transient CPU time, sample 1
     - Trim codes and trimmed trip points
   * - 18 cycles in place of 20
     - 110 s (tt), 104 s (ff_hot)
     - every trim code equal; trimmed trip points equal or moved by one or two search steps (0.25 or 0.5 mV), the
       worst of each sample by at most 0.001 mV
   * - 18 cycles and device bypass
     - 83 s (tt), 78 s (ff_hot)
     - every trim code equal; trimmed trip points within 0.48 mV of the 18-cycle run, the worst of each sample within
       0.022 mV (3.394 in place of 3.374 mV, ff_hot sample 1)

The trip point that the search finds depends on the path of the search by as much as the bypass moves it (note 31).

The .ci/run at 8ac7a54 then took 185 CPU-minutes, 91 of them in the 60 offset runs and 10 in the three runs of
``comparator_trim``, which ramped each input through a 60 mV window in 202 cycles. The trimmed search now takes six
decisions at ±12 mV (the trip within 0.19 mV, and a miss of up to 12 mV still printed), 17 cycles in all, and
``comparator_trim`` ramps through 30 mV windows placed around the trip points of every corner in 102 cycles. On
samples 1 and 2 at tt and ff_hot the offset bench ended on the same trim codes, with trimmed trip points within 0.56
mV and the worst of each sample within 0.06 mV of the 18-cycle run, and ``comparator_trim`` gave steps of 2.258, 1.978
and 2.636 mV at tt, ss_cold and ff_hot against 2.261, 1.990 and 2.629 mV, with no calibration error.

In the .ci/run at 73f46b3 the six-decision search read the worst trimmed offset at ff_hot as 2.81 mV, and c2 of sample
13, which had read -3.09 mV with seven decisions, as -2.44 mV, a move of 0.65 mV on the same trim code. The limit of 3
mV is therefore met by less than the spread that the path of the search alone brings. Note 46 traced that spread to
the time steps inside each decision, not to a decision that depends on the one before it.

Note 19 had left bypass out of the whole-converter benches for a move of 0.22 mV in the plate common mode. With
bypass, ``adc_ramp`` at tt gave the same 64 codes on both ramps and the same fourteen trim codes as the run without
it, in 642 s of CPU time a ramp, and ``adc_sine`` at tt gave 37.14 dB and 1.820 mW (37.1 dB and 1.82 mW without it)
in 683 s against 767 s. Both benches now run with bypass. Each pair of runs was made on the machine while other
simulations ran, so the CPU times compare only roughly.

On the circuit with the held coarse strobe (note 40) the runs without bypass ended with c1 on trim code 11 and gave
37.2 dB in ``adc_sine``, and the .ci/run at 8ac7a54, with bypass, ended with c1 on code 12 in every ramp and gave 36.2
dB. The search of c1 ends there on a decision that a change of the time steps can turn, as note 31 found for the
offset bench, so the transistor SNDR carries about 1 dB of that uncertainty.

39 Held common mode in the offset bench
=======================================

A 20-sample ``comparator_offset`` at ff_hot, run with the clock inverters of the comparator doubled (M15 and M16 at
2.0 and 1.0 µm, M17 and M18 at 4.0 and 2.0 µm), missed the limit in three samples (3.89 mV at c1 in sample 1, 3.85 mV
and 3.35 mV). Its trimmed offsets were one-sided. Over the 20 samples c1, c2, c3, f1 and f2 never rose above 0.0 mV
and c5, c6 and c7 never fell below +0.07 mV, with several values within 0.01 mV of zero. A search residue alone
spreads over both signs, so the first decision of each trimmed search, taken at zero, was biased outward.

The plate sources took the taps' common mode through a 5 ns RC. The taps' common mode rises by about 7 mV when cal
falls and drains over some 40 ns (vmid went from 1001.8 mV before to 1012.2 mV at the first trimmed strobe and back to
1001.0 mV at the last, sample 2), and the RC also averaged the strobe kicks on the taps. At the first trimmed strobe
the held common mode sat 2.8 mV (c1), 4.2 mV (c3) and 4.5 mV (f2) below the taps, and at the later strobes between
+1.1 and -0.7 mV from them. A common-mode error moves the outer thresholds outward by about twice its size, which is
the outward shift of note 34. The follower is now 2 kohm and 0.1 pF (0.2 ns), so the plates hold the taps' common mode
of the hold edge. The held common mode then stays within 0.36 mV of the taps at the first trimmed strobe and within
0.13 mV at the others (samples 4 and 13), and a run takes the same number of time points (2959 against 2961, sample 1).
A switch that samples the taps while the plates track gave worst offsets within 0.03 mV of the RC (samples 1 and 2)
with 7% more time points, so the RC was kept.

A three-comparator deck outside the repository (c1, c4 and c7 on the ladder, trip points in both modes through a
series source in the tap path of the signal gates, no mismatch) had shown an outward shift of 1.2 mV at ff_hot that the
doubled inverters removed. That deck took its plate common mode from the same 5 ns follower, so its figures are not
used, and the inverters went back to their sizes. The 20-sample runs at ff_hot are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Comparator, follower
     - Worst trimmed offset
     - dip_difference
   * - Inverters doubled, 5 ns
     - 3.89 mV (c1, sample 1), three samples above 3 mV
     - 0.63 to 0.92 mV
   * - Inverters doubled, 0.2 ns
     - 3.08 mV (c7, sample 4), one sample above
     - 0.61 to 0.91 mV
   * - Cell of note 35, 0.2 ns (kept)
     - 3.09 mV (c2, sample 13), one sample above
     - 0.39 to 0.76 mV
   * - Tail 0.8 µm and latch tail 1.2 µm, 0.2 ns (note 43)
     - 3.18 mV (c1, sample 11, and c6, sample 12), three samples above
     - 0.55 to 1.07 mV

With the kept cell the mean trimmed offset of every position lies between -0.22 and +0.56 mV, so no outward shift is
left. The worst sample exceeds half of its step (3.3 mV at c2) by about 1.4 mV, and that part changes from sample to
sample, as the dip difference between the modes does. With the kept cell the bench met the limit at tt (worst 2.15 mV,
sample 7) and ss_cold (2.13 mV, sample 5) in 20 of 20 samples, where ``dip_difference`` read 0.34 to 0.79 mV and 0.90
to 1.22 mV. The attempts at the limit at ff_hot are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Attempt
     - Worst trimmed offset, 20 samples, ff_hot
   * - Trim unit 0.6 µm (note 34)
     - 3.65 mV (c2, sample 12), three samples above 3 mV
   * - Trim unit 0.48 µm, not kept (note 34)
     - 3.26 mV (c7, sample 9), one sample above
   * - Plate common mode held at the taps' at every strobe
     - 3.09 mV (c2, sample 13), one sample above

40 Coarse reset inside the fine decision
========================================

``front_end`` on the schematics at d417248 put the plate common mode at the fine strobe at 10.24, 10.88 and 4.71 mV
(tt, ss_cold, ff_hot) and 0.3 ns later at 0.07, 6.80 and -0.34 mV. Copies of the bench kept outside the repository
split the motion after subtract into three parts. The CDAC's switching spike peaks at 41, 56 and 44 mV between 0.3
and 0.7 ns after subtract and has fallen to within 3 mV before the fine strobe. It is always positive, because the
rising halves switch one gate earlier (NAND alone) than the falling halves (NAND and inverter). The coarse strobe falls
0.38, 0.54 and 0.31 ns after subtract, and the reset of the coarse comparators then raises the common mode by 8 to
13 mV and takes it back within 0.7, 1.2 and 0.6 ns. The fine strobe, 0.92, 1.15 and 0.81 ns after subtract, lands
on the falling side of that bump at every corner. With the fine comparators' strobe tied low the bump stayed
(11.22, 9.36 and 8.64 mV at the fine strobe's instant), so it is not their gate charge.

The coarse strobe now stays high until clk rises, as it already did in calibration, and the release chain (three
inverters from subtract) is gone. The comparators' reset bump then falls into tracking. The clock generator lost
seven devices and 15 µW at tt, and ``clockgen_timing`` gave a non-overlap of 201, 271 and 158 ps and a fine decision
1.55, 0.64 and 1.96 ns before capture at tt, ss_cold and ff_hot.

The remaining spread at the fine strobe comes from the comparators. With the CDAC's subtract held low (a copy outside
the repository) the common mode just before the fine strobe was 0.05, 2.36 and -0.49 mV, because the coarse
comparators' gate charge in their decided state differs over the corners: the common mode falls by 3.7 mV (tt),
1.3 mV (ss_cold) and 5.2 mV (ff_hot) from 0.3 ns after the coarse strobe to the end of the decision. The fine
comparators' own strobe then gives a dip of about 1 mV and a rise of about 2 mV that peaks 0.2 ns (ff_hot) to 0.4 ns
(ss_cold) after their strobe, which the reading 0.3 ns later catches at different points. Both belong to the
comparator's kickback compensation, which is balanced at the strobe but not in the decided state.

The attempts are listed below, each from ``front_end`` on the schematics, with the mean of four conversions in mV.
All but the kept circuit were copies of the bench outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - At the fine strobe, tt / ss_cold / ff_hot
     - 0.3 ns later, tt / ss_cold / ff_hot
   * - Coarse reset one inverter after subtract in place of three
     - 6.73 / 11.18 / 2.18
     - 0.41 / 4.37 / -0.06
   * - Coarse strobe held to clk rise (kept)
     - -0.07 / 1.70 / -0.51
     - 1.31 / 2.39 / 0.39
   * - Held coarse strobe and a settling capacitor of 8.5 µm in place of 7 µm (fine strobe about 0.1 ns later)
     - -0.14 / 2.04 / not run
     - 1.47 / 2.50 / not run
   * - Held coarse strobe and a settling capacitor of 5.5 µm (fine strobe about 0.11 ns earlier at tt and 0.13 ns
       at ss_cold)
     - -0.21 / 0.48 / -0.40
     - 1.06 / 2.27 / 0.37

With the coarse strobe held, the coarse rows read 6.15, 6.18 and 6.59 mV at the strobe and 3.76, 3.72 and 4.74 mV 0.3 ns
later. An earlier reset cannot clear the fine strobe at ss_cold, where the bump needs 1.2 ns and the fine strobe comes
1.15 ns after subtract with 0.64 ns of hold margin left. A later fine strobe raised the ss_cold figure, because the
common mode there still rises after the CDAC's spike. An earlier one met the fine-strobe row, but ``clockgen_timing``
then read a residue error of 0.60, 0.56 and 0.51 mV at the strobe against 0.5 mV, so it was not kept. The residue has a
tail of 0.3 to 0.7 mV from 0.8 to 0.9 ns after subtract at tt that decays over some 0.3 ns. Falling CDAC halves twice as
strong (a copy outside the repository, tt) moved the main step about 0.05 ns earlier and left that tail as it was. In
``clockgen_timing`` the tail comes from the sampler's wells, which the 2 µm hold ties pull back slowly after the plates
step. Ties of 8 µm removed it (0.04 mV at 0.85 ns) but moved the common mode at the coarse strobe to 1.39, 3.03 and 1.92
mV, because the wells then settle within the hold edge. Ties of 8 µm that close only after a slow inverter pair (1.2 to
1.7 ns after clk falls) kept the coarse figures and gave the results below, from copies of ``front_end`` and
``clockgen_timing`` outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Settling capacitor
     - Fine strobe, tt / ss_cold / ff_hot (mV)
     - 0.3 ns later (mV)
     - Residue error at the strobe (mV)
   * - 7 µm
     - -0.17 / 1.64 / -0.41
     - 1.19 / 2.36 / 0.49
     - not run
   * - 5.5 µm
     - -0.24 / 0.81 / -0.40
     - 1.03 / 2.26 / 0.38
     - 0.12 / 0.08 / 0.07
   * - 5 µm
     - -0.45 / -0.06 / -0.35
     - 1.03 / 2.25 / 0.23
     - 0.19 / 0.16 / 0.09

With 5 µm the fine-strobe row is met and the hold margin at ss_cold grows to 0.82 ns, but the row 0.3 ns later stays
1.2 mV high at ss_cold and the coarse figure 0.3 ns after the strobe reads 4.68 mV at ff_hot against 3.63 mV at tt.
``front_end`` also shows what ``clockgen_timing`` cannot, because there the comparators do not load the plates. At
ss_cold the residue of codes 0 and 7 still settles at the fine strobe with a time constant of about 0.17 ns. In the kept
circuit it lies 3.5 mV from its value 2 ns later and moves by 3 mV in the last 0.1 ns before the strobe, and with the 5
µm capacitor the CDAC step against the taps read +6.9% in place of +5.3%. The plates share their charge with the
comparators' gate nodes through the 2 µm lvt input switches, which are slowest at ss_cold. With those switches ten times
wider (a copy outside the repository, ss_cold) the residue moved by 0.2 mV in the last 0.1 ns before the strobe. The
late ties and the earlier strobe were therefore not kept. Both fine-strobe rows stay open at ss_cold, by 0.77 and 0.08
mV beyond the 1 mV around tt.

``adc_ramp`` with the kept circuit showed every code in both ramps at tt, after 46 calibration cycles, and
``adc_sine`` at tt gave 37.2 dB at 1.822 mW. At ss_cold ramp 1 missed codes 8, 9 and 16 and ramp 2 codes 39, 47 and
55, and at ff_hot ramp 1 missed code 7 and ramp 2 codes 48 and 56, all at coarse transitions on the side that the
CDAC step error predicts (note 26).

41 Sampler charge compensation at the crossed corners (open)
============================================================

``front_end`` at the four crossed corners of bench/extra.toml, on the schematics with the coarse strobe held to clk
rise, gave the figures below (mV, mean of four conversions).

============================== ================ ============== ============== ==============
Figure                         ss_cold_high_vdd ff_hot_low_vdd ss_cold_rc_low ff_hot_rc_high
============================== ================ ============== ============== ==============
Common mode at coarse strobe   0.35             15.85          -11.38         21.54
Common mode 0.3 ns later       -1.19            11.97          -12.76         19.11
Common mode at fine strobe     -3.92            6.69           -14.80         13.97
Common mode 0.3 ns later       -2.30            8.08           -14.03         15.20
CDAC step against the taps     +3.40%           -6.30%         -6.61%         +5.13%
============================== ================ ============== ============== ==============

The MIM unit from each top plate to track_b was replaced by an lvt NMOS dummy with source and drain on the plate and
its gate on track_b, so that the compensating charge follows the MOS corner and the supply as the switch charge does
(copies of the bench outside the repository). A 60 µm dummy left -20.98 mV at the coarse strobe at tt. A 116 µm
dummy gave 11.00 mV at tt and -6.67 and 23.59 mV at ss_cold_rc_low and ff_hot_rc_high, so the crossed spread hardly
narrowed, while the common mode fell by 20 mV within 0.3 ns of the coarse strobe at tt and the CDAC step moved to
-7.78%, -13.27% and -1.10% against the taps. The dummy's channel adds about 140 fF of MOS capacitance to each plate,
whose value depends on the plate voltage and does not follow the MIM corner. It was not kept.

The whole converter was then run at the same four corners (``adc_ramp``, both ramps, schematic, commit b790105,
outside CI). Calibration ended after 46 cycles at each of them, and the missing codes are listed below.

================ ================================ =================================
Corner           Ramp 1                           Ramp 2
================ ================================ =================================
ss_cold_high_vdd 8 16                             55
ff_hot_low_vdd   none                             39
ss_cold_rc_low   5 6 7 13 14 15 22 23 31          32 40 41 48 49 50 56 57 58
ff_hot_rc_high   8 9 10 16 17 18 24               39 46 47 53 54 55
================ ================================ =================================

The corners that cross the passives against the transistors lose up to three codes at each coarse transition, on
the sides to which their CDAC step errors of -6.6% and +5.1% point (their plate common modes at the coarse strobe
are -11 and +22 mV).

42 Code widths at the coarse transitions, tt
============================================

``adc_ramp`` at tt samples each code twice, a quarter LSB inside its edges, so it shows a missing code but not how
close a code came to missing. Copies of the deck with the ramp moved by a quarter LSB (decks kept outside the
repository) were run at tt on the circuit of commit 622030d, and together with the bench's own ramps they sample
every code four times. The counts at the coarse transitions are given below, where four counts are one LSB.

=========== ============ ============ =================================
Transition  Lower code   Upper code   Threshold against the fine grid
=========== ============ ============ =================================
k = 1       7: 5         8: 2         0.375 LSB toward mid-scale
k = 2       15: 6        16: 2        0.5 LSB toward mid-scale
k = 3       23: 6        24: 2        0.5 LSB toward mid-scale
k = 5       39: 3        40: 5        0.25 LSB toward mid-scale
k = 6       47: 2        48: 6        0.5 LSB toward mid-scale
k = 7       55: 2        56: 6        0.5 LSB toward mid-scale
=========== ============ ============ =================================

Every coarse threshold other than k = 4 sits 0.25 to 0.5 LSB (4 to 8 mV) toward mid-scale of where the fine stage
hands over, to a quarter LSB, and about the same at each k rather than in proportion to k - 4. The codes on the narrow
side are those that an input common mode 5 mV high removes (README.md, section 2) and those that ss_cold removes (note
40), while ff_hot removes codes on the other side. Moving the six coarse taps outward by about 3.6 mV each, with the
end resistors shortened so that the fine taps stay put, would centre tt and widen the common-mode tolerance. It would
also move ss_cold toward the centre and ff_hot further from it, and from the codes that each corner removes the two
are judged to lie more than one LSB apart at the outer transitions, so no placement serves both. It was not done. Note 45
later traced the offset to the plates' common mode and raised the coarse taps' common mode instead.

43 Comparator noise with a smaller tail
=======================================

The 0.8 µm tail of note 35 slowed the decision. A wider latch tail (M8) speeds the regeneration that follows, and
with it ``comparator_noise``, ``comparator_delay`` and ``comparator_trim`` gave the figures below on the schematic. The
first row is the .ci/run at d417248.

=============================== ===================== ===================== ================
Tail, latch tail                Noise, tt/ss/ff (mV)  Decision at 2 mV,     Trim step,
                                                      ss_cold (ns)          tt/ss/ff (mV)
=============================== ===================== ===================== ================
1.0 µm, 0.7 µm                  1.08 / 1.06 / 0.90    1.11                  2.26 / 1.99 / 2.63
0.9 µm, 0.7 µm                  1.00 / 1.02 / 0.88    1.17                  not run
0.85 µm, 1.2 µm                 0.99 / 0.93 / 0.85    0.99                  not run
0.8 µm, 1.2 µm                  0.93 / 0.95 / 0.84    1.03                  2.14 / 1.85 / 2.52
=============================== ===================== ===================== ================

The last row met the noise row with the decision faster than before, and one comparator took 78.8 µW at tt against
71.9 µW (``comparator_trim``). Its 20-sample ``comparator_offset`` at ff_hot missed the limit in three samples (3.18 mV,
note 39) where the kept cell missed it in one, and the dip difference between the modes grew to 0.55 to 1.07 mV, so
the comparator stays at the tail of 1.0 µm and the latch tail of 0.7 µm, and the row stays open at 1.08 mV.

44 Comparator gates off the plates during subtract (open)
=========================================================

Note 26 traced the CDAC step's corner spread to the non-MIM share of C_top, 595 fF of which is the fourteen
comparators' signal gates. A fifth attempt keeps those gates off the plates while the bottom plates switch, so that
the subtract sees only MIM, the sampler and the switches' junctions. The coarse comparators have decided by then and
need the plates no longer. The fine comparators hold their signal gates on their own taps through their local switches
(cal input high) until the CDAC switches, then join the plates. Their taps are symmetric about vmid, so the seven
precharges add no differential charge, and they see the residue attenuated by A = C_top / (C_top + 7 C_g). The order
was made with real gates in a copy of fosra_adc.spice: subtract first releases the coarse gates, and two to four
inverters later it drives the CDACs and lowers the fine comparators' cal input. About 580 fF of MIM was added to each
plate to keep the step on the taps at tt, and the six inner fine resistors were shortened and the ten outer ones
lengthened, so that the fine taps sit at A times their former spacing (copies of the schematics and netlist kept
outside the repository, schematic).

The held-domain step S' in the table below comes from ``front_end`` with the fine comparators' connection delayed by 2
ns, so that the plates settle before the fine gates join them. The value A is the fine gates' difference at the strobe
in conversions 40 mV off the middle of segments 3 and 4, over the settled residue of the same conversions with the
delay.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Copy
     - tt
     - ss_cold
     - ff_hot
   * - Main, every gate on the plates (.ci/run at f1c5a13)
     - -1.13%
     - +5.33%
     - -6.55%
   * - Coarse gates moved to their own taps at subtract, 9 units added to the fixed capacitor
     - +0.65%
     - +2.76%
     - -1.01%
   * - Same, with 61 MIM squares of 2 µm in place of the 9 units
     - +0.73%
     - +0.99%
     - +0.66%
   * - Coarse gates floating behind 4 µm isolation switches, squares
     - -1.15%
     - -0.66%
     - -1.78%
   * - Same, with 2 µm isolation switches
     - +0.27%
     - +0.20%
     - +0.34%
   * - Coarse gates on their own taps, their reset delayed until they are back on the plates, squares
     - +0.46%
     - +0.93%
     - +0.51%

The first copy with isolation switches read -2.46%, -1.23% and -6.76%, because two small inverters drove the gates
of 28 switches and the CDAC switched before the switches had opened, so the coarse gates took part of the subtract.
Drivers four times wider, with the CDAC's subtract taken from the isolation signal through two inverters, fixed the
order, and the table gives the figures after that fix.

With the gates off, the non-MIM share fell to about 0.1 of C_top, mainly the sampler's and the switches' junctions.
The squares' perimeter share follows the cap corner more strongly than that of the 5.44 µm unit (+23% against +16% at
ss_cold), and 61 of them in the fixed capacitor balanced what was left against the MIM corner. A measured 0.81 to 0.85
over the three corners and the two kinds of copy.

Three of the copies with squares kept the step within ±0.25% of its own centre over the three corners, but none of the
three copies that were converted gave both ramps without a missing code at every corner (``adc_ramp``, both ramps).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Copy
     - tt
     - ss_cold
     - ff_hot
   * - 2 µm isolation switches
     - 8 16 24, 47 55
     - none, none
     - 8 16, 39 47 55
   * - Coarse gates on their own taps, reset after they return
     - 8 16, none
     - none, none
     - none, none
   * - 2 µm isolation switches, twin switches in the reference lines
     - 8 16, 47 55
     - none, none
     - 8 16, 47 55

Ramps of an eighth of an LSB over codes 4 to 20 (a deck kept outside the repository) placed the k = 1 and k = 2
transitions 0.5 to 1 LSB toward mid-scale of the fine stage's hand-over at tt in the last two copies and at ff_hot
with the isolation switches, against 0.375 and 0.5 LSB on main at tt (note 42). At ss_cold the fine codes were mostly
0.875 LSB wide. Two causes were found and a third was not separated from them.

- The fine gates had not settled onto the plates at the fine strobe, because the settling delay still starts at
  subtract while the CDAC now switches later. At ss_cold the fine comparator at j = 4 read -10.8 mV at code 0 where
  the settled charge sharing gives about +30 mV. Lengthening the settling delay by about 0.28 ns (settle capacitor 7
  to 11 µm) cut that error to 3 to 5 mV, but the eighth-LSB ramps still missed code 8 at tt and ff_hot, and the
  longer delay takes 0.28 ns of the 0.64 ns that the fine decision leaves before capture at ss_cold.
- Moving the coarse gates onto their taps kicks the ladder. vmid jumped by 7 to 14 mV at each subtract at tt and
  stood 3.4, 3.8 and 5.8 mV high at tt, ss_cold and ff_hot (``front_end``), against 1.1, 0.8 and 1.4 mV on main at
  b790105. The isolation switches leave vmid as on main (1.5, -0.7 and 1.4 mV), but the fine comparators' local
  switches then pull the plates' common mode at the fine strobe to -7.1, -0.4 and -8.3 mV, against -0.07, 1.70 and
  -0.51 mV on main.
- Charge left on the plates by the switches that open at subtract depends on the held input, so it acts as an error
  of the step that grows toward the ends of the range (design review, section 5, G1). It was not measured on its
  own.

Two more copies took all three fixes together. The settling delay was made 0.28 ns longer. Three more squares (64) put
the step 1.0%, 1.3% and 1.0% below the former coarse tap spacing at tt, ss_cold and ff_hot. The six coarse taps were
placed 4.95 mV further out, the same at every corner, for the inward shift, with the end resistors shortened and the
outer fine resistors lengthened to keep the fine taps in place. Both ramps of ``adc_ramp`` gave the missing codes
below (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Copy
     - tt
     - ss_cold
     - ff_hot
   * - 2 µm isolation switches and twins, with the three fixes
     - none, none
     - none, none
     - none, none
   * - Coarse gates on their own taps, reset after they return, with the three fixes
     - none, none
     - none, none
     - 15 23, 40 56
   * - The first, with the CDAC driven from the isolation signal and the settling delay 0.07 ns longer than today
     - none, none
     - none, none
     - none, none

The first and the last are the first circuits to convert both ramps without a missing code at the three corners. The
last takes two inverters out of the path from subtract to the CDAC, so the settling delay grows by only 0.07 ns
(settle capacitor 7 to 8 µm), and the fine decision's margin before capture at ss_cold is 0.56 ns
(``clockgen_timing``, hold_margin, at least 0.5 ns), against 0.64 ns today and 0.30 ns in the first. It is not built
in yet, because it misses a row that the converter meets today and leaves others open.

- The plate common mode at the coarse strobe reads 5.72, 7.79 and 6.64 mV at tt, ss_cold and ff_hot, against
  front_cm_coarse's band of 5.15 to 7.15 mV, and at the fine strobe -8.91, -0.89 and -8.18 mV (``front_end``).
- At the crossed corners it lost codes 8 16 and 55 at ff_hot_rc_high and 7 15 23 and 40 48 56 57 at ss_cold_rc_low,
  as the first copy did, against 13 and 18 codes with the present circuit (note 41), because the squares follow only
  the capacitor corner (design review, section 5, G2).
- ``comparator_offset`` would have to switch the fine positions as the converter does, ``front_end`` would have to
  measure the step and A apart, and ``ladder_taps`` would have to take the new placement.

A start-up trim of the step (note 26) would not depend on the balance of squares against junctions.

45 Missing codes at tt at the supply ends and on mismatch samples
==================================================================

``adc_ramp`` ran tt only at 1.8 V on the nominal circuit. Three targets outside CI now run what an ordinary instance
meets at tt: ``make supply`` (both ramps at 1.7 V and 1.9 V), ``make mismatch`` (ten fixed-seed samples, both ramps)
and ``make edges`` (``adc_edges``, the ramp narrowed to sixteenth-LSB steps across one coarse threshold k, which gives
the widths of codes 8k - 1 and 8k and the threshold against the middle of the fine edges on either side). On the
circuit of commit a57b079 a 1.7 V supply lost code 16 in ramp 1 and code 55 in ramp 2, a 1.9 V supply lost code 56 in
ramp 2, and 4 of the ten mismatch samples kept every code (samples 3 to 6, 8 and 10 lost 47, 47 and 55, 55, 55, 55 and
8).

The edges showed every coarse threshold but k = 4 toward mid-scale of the fine stage's hand-over, by more at 1.7 V
(toward mid-scale in LSB, schematic, a57b079):

======= ===== ===== ===== ===== ===== =====
Supply  k = 1 k = 2 k = 3 k = 5 k = 6 k = 7
======= ===== ===== ===== ===== ===== =====
1.8 V   0.41  0.44  0.34  0.25  0.59  0.44
1.7 V   0.78  1.00  0.53  0.72  0.75  0.97
======= ===== ===== ===== ===== ===== =====

Cause. The plates' common mode at the coarse strobe sits above the taps': ``front_end`` at tt reads 9.43 mV at 1.7
V, 6.15 mV at 1.8 V and 2.18 mV at 1.9 V (a57b079). It follows the supply because the sampler's NMOS channel charge
does, and the comparators' shared tail turns the difference into a shift of each outer threshold toward mid-scale
(note 39). Raising the six coarse taps together by a shift c, with the fine taps kept in place, moved the outer
thresholds outward by about 0.11 LSB per mV of c at 1.8 V, about the same at every k (``adc_edges``, tt, schematic).
Each millivolt of c lengthens the five outer resistors at the vrefn end by 0.0352 µm and shortens those at the vrefp
end as much, and shortens the five eighth-segments from cn1 to fn3 by 0.2815 µm and lengthens those from fp3 to cp1
as much, so the fine taps, vmid and the ladder current stay put:

====== ===== ===== ===== ===== ===== =====================================================
c      k = 1 k = 2 k = 5 k = 6 k = 7 ``adc_ramp_supply``, ramp 1 and ramp 2
====== ===== ===== ===== ===== ===== =====================================================
0      0.41  0.44  0.25  0.59  0.44  1.7 V: 16, 55; 1.9 V: none, 56
3 mV   0.03  0.06  -0.06 0.28  0.31  1.7 V: none, 55; 1.9 V: none, 56 (kept)
4 mV   -0.03 0.00  -0.13 0.19  0.19  1.7 V: none, 55; 1.9 V: 7 15, 56
6 mV   -0.31       -0.13 -0.13 -0.19 not run
10 mV              -0.50 -0.59 -0.69 not run
====== ===== ===== ===== ===== ===== =====================================================

With c = 4 mV the k = 7 threshold sat 0.53 LSB toward mid-scale at 1.7 V and more than one LSB outward at 1.9 V, where
code 56 went missing, and k = 1 moved from 0.31 LSB toward mid-scale to 0.34 LSB outward. The plates' common mode
alone accounts for about 0.4 LSB each way. These edges were taken with the 100 ps largest step, and with the decision
resolved in time the common mode accounts for the whole move (note 47). No single shift keeps code 55 at 1.7 V and
code 56 at 1.9 V.

Fix. The coarse taps sit 3.0 mV above vmid (commit 096a2bf): the five outer resistors at the vrefn end are 0.106 µm
longer and those at the vrefp end as much shorter, and the eighth-segments from cn1 to fn3 are 0.845 µm shorter and
those from fp3 to cp1 as much longer, so the fine taps, vmid and the ladder current stay where they were. Of the
shifts tried it loses the fewest codes over the supply range, and at 1.8 V it holds the thresholds within 0.31 LSB of
the hand-over (k = 3 and k = 4: 0.19 LSB toward mid-scale and 0.09 LSB toward higher inputs), where codes 47 and 55
are 0.69 and 0.56 LSB wide and the others at the transitions 0.75 LSB or more. With it, on the schematic at tt:

- ``make mismatch``: 9 of the 10 samples keep every code, against 4 before; sample 4 loses code 55.
- ``make supply``: 1.7 V loses code 55 and 1.9 V code 56, each in ramp 2, where the circuit before lost 16 and 55,
  and 56.
- ``make vcm``: both ramps keep every code at 0.9975 V and 1.0025 V; 0.995 V loses codes 7, 15 and 48, and 1.005 V
  codes 16, 47 and 55.
- ``adc_ramp`` loses 8 16 and 47 55 at ss_cold, against 8 9 16 and 39 47 55 before, and 6 7 15 and 48 56 at ff_hot,
  against 7 and 48 56 before, because ss_cold runs at 1.7 V and ff_hot at 1.9 V and the shift helps one and costs the
  other.
- ``make edges`` at ss_cold and ff_hot, with ``EDGES_SPAN=8`` because the 4 LSB ramp ended before some fine edges at
  ff_hot, puts the thresholds up to 1.5 LSB toward mid-scale at ss_cold and up to 0.94 LSB outward at ff_hot; the
  narrower code of each transition is 0 to 0.25 LSB wide at k = 1, 2, 6 and 7 at both corners.
- ``ladder_taps`` (0.42 to 0.48 mV) and ``front_end`` (plates' common mode, CDAC step) read as before within 0.18 mV
  and 0.05%, and ``adc_sine`` gives 38.5 dB on transistors at tt against 36.2 dB (.ci/run at b44c1f1 and f1c5a13).

What was left is the supply's pull on the plates' common mode, which a placement cannot remove. Note 47 traces it
and mends it in the sampler.

46 Trip points that moved with the time step
============================================

Seen. The .ci/run of commit 6e1bf57 on another host read ``offset_trimmed`` at tt sample 15 as 3.624 mV, where this
host read 1.753 mV from the same deck and sample, with every trim code equal (c5 on code 9 in both). Run here with
``bypass=0``, the sample read 3.624 mV: the trimmed search of c5 turned the other way at its third decision (-3.00 mV
on the source) and ended 1.87 mV lower. Eight variants of that run (bypass off; reltol 0.9e-3, 0.95e-3 and 1.1e-3;
abstol 0.1 pA; vntol 0.9 µV; chgtol 1e-15; gmin 1.1e-12) gave a worst trimmed offset of 0.96 to 3.62 mV, moved the
trim codes of c1, c3 and c5 by one, and moved the trimmed trip points of c1, c2, c5 and c7 by up to 1.9 mV on the same
code. The fine comparators moved by at most one search step (0.38 mV).

Cause. c2 of the same sample, with its trim code held at 13 from the start and a constant input from 100 ns, tripped
at about -3.4 mV with reltol 1e-3, -1.3 mV with 3e-4, +0.3 mV with 1e-4 and -1.3 mV with 1e-5, all with the 100 ps
largest step, and at about -1.9 mV (reltol 1e-3) and -1.6 mV (1e-4) with a 20 ps largest step. Within one run the trip
held still from cycle to cycle, and four decisions at +8 mV or at -8 mV before the test left it where it was, so the
spread is not a memory of earlier decisions (the cause that note 38 suspected) but the time steps inside the first
stage's integration, which the 100 ps largest step does not resolve for an outer coarse comparator. With 100 pF on
every tap the spread stayed. With the sources of the kickback compensation devices (M43 to M50) tied to ground, both
tolerances put the trip between -7.2 and -5.2 mV, so it is the compensation's edges inside the integration that make
the step count. The fine comparators, whose four gates sit within 30 mV of each other, were barely moved.

Fix. ``comparator_offset`` holds a source whose corners fall every 40 ps from 20 ps before each strobe rise to 580 ps
after it, which keeps the time step there at 40 ps or less; it drives nothing. With the same grid at 20 ps, the held
c2 tripped between -2.14 and -1.28 mV with reltol 1e-3 and between -2.08 and -1.23 mV with 1e-4. With the 40 ps grid,
tt sample 15 and three variants of it (bypass off, reltol 0.9e-3, chgtol 1e-15) ended on the same fourteen trim codes,
with a worst trimmed offset of 1.943 to 1.954 mV and every trimmed trip point within 0.03 mV of the others, apart from
one search step (0.35 mV) on f1 in one variant. Twenty samples at tt run with reltol 0.9e-3 against 1e-3 gave each
sample's worst within 0.27 mV; 2 of 280 trim codes ended one step apart (c6 of sample 16 and f3 of sample 6, each
within 1.7 mV of its trip on either code) and 4 trimmed trip points 0.77 to 1.12 mV apart on the same code. The
transient of that sample took 65 s against about 49 s, each beside seven other runs. The .ci/run at c1f2bbb, the first
with the grid, read the worst trimmed offset as 2.37, 1.99 and 2.45 mV at tt, ss_cold and ff_hot, and took 139
CPU-minutes against 82 at b44c1f1. The same deck run from another folder, with the cosim library built in another
place, read ff_hot sample 5 as 2.468 mV where the .ci/run read 2.061 mV (ff_hot sample 14: 1.239 and 1.425 mV), every
other sample within 0.04 mV: rounding that follows the folder and the build still turns a search step or two.

Not done. The other benches that take decisions (``adc_ramp``, ``adc_sine``, ``adc_edges``, ``front_end``,
``comparator_trim``, ``comparator_delay``, ``clockgen_timing``, ``coarse_logic``, ``late_comparator``) still step up
to 100 ps inside the integration, so the outer coarse thresholds they show carry an uncertainty of the same order,
about 0.1 to 0.25 LSB; this is listed in signoff/pending (decision_time_step).

47 Plates' common mode that followed the supply
===============================================

Seen. At tt the outer coarse thresholds moved by about half an LSB each way between 1.7 V and 1.9 V, so that the
converter lost code 55 at 1.7 V and code 56 at 1.9 V (note 45). ``adc_edges`` now takes bench/decision_grid.sp,
which holds the time step to 40 ps over the first 0.6 ns of each coarse and fine decision (note 46). With it, on the
circuit of commit e458883 and a 6 LSB ramp (3/32 LSB a step), thresholds k = 1 and k = 7 sat 0.38 and 0.56 LSB toward
mid-scale of the fine stage's hand-over at 1.7 V, 0.05 LSB toward mid-scale and 0.09 LSB outward at 1.8 V, and 0.56
and 0.56 LSB outward at 1.9 V.

Trace. The input common mode was then moved by the change of the plates' common mode at the coarse strobe (0.9966 V
at 1.7 V, 1.0039 V at 1.9 V). The thresholds came back to 0.05 and 0.14 LSB toward mid-scale at 1.7 V and to 0.09 and
0.05 LSB outward at 1.9 V, within two ramp steps of 1.8 V. The plates' common mode therefore accounts for the whole
move at both ends. The larger move at 1.9 V recorded in note 45 was taken with the 100 ps largest step.

Cause. ``front_end`` at tt was run on copies of the sampler (schematic, copies outside the repository). The table
gives the plates' common mode against vmid 20 ps before the coarse strobe, in mV, at tt for three supplies and at
ss_cold (1.7 V) and ff_hot (1.9 V).

================================== ====== ====== ====== ======= ======
Sampler                            1.7 V  1.8 V  1.9 V  ss_cold ff_hot
================================== ====== ====== ====== ======= ======
as at e458883                      10.46  6.99   3.18   6.94    7.62
without C3                         -47.28 -53.55 -59.88 -54.29  -51.14
without C3, NMOS 100 µm            -3.58  -5.78  -8.31  -15.58  6.79
without C3, PMOS 40 µm             -68.99 -76.04 -83.22 -67.94  -84.57
C3 of two units                    60.72  58.71  56.35  61.07   54.56
================================== ====== ====== ====== ======= ======

The NMOS's channel charge gives about -78 mV/V, the PMOS's +16 mV/V and C3 +27 mV/V, for -36 mV/V in all. The PMOS's
charge is smaller at ss_cold and larger at ff_hot, by 8 to 10 mV for half the device, and the NMOS's the other way.
Today the supply of the locked corners (ss_cold at 1.7 V, ff_hot at 1.9 V) cancels what is left of that spread. Note
also that track_b rises over about 0.5 ns (10 to 90% at tt), because it drives both PMOS gates, so the PMOS turns off
at about the coarse strobe and the last 0.35 V of track_b reaches the plates through C3 during the coarse decision.

Attempts. Each was run on ``front_end`` at tt (1.7, 1.8 and 1.9 V), ss_cold and ff_hot, on copies. Slopes are taken
20 ps before the coarse strobe over 1.7 to 1.9 V at tt, against -36 mV/V.

1. An lvt NMOS dummy on each plate, its gate on track_b, in place of part of C3 (40 µm with a 4 µm C3, 60 µm with a
   3 µm C3, body on the sampler's p-well or on the plate). Slopes were -22 to -27 mV/V, while ss_cold and ff_hot moved
   to 10 to 13 mV either side of tt at the same supply. The dummy's channel forms only when track_b passes the plate
   voltage plus a threshold, which is at the coarse strobe.
2. track_b driven three times harder (PMOS 60 µm, with its pre-driver doubled), so that the PMOS turns off before the
   strobe. The slope grew to -63 mV/V and the held gain from 1.097 to 1.140. The PMOS then turns off just after the
   NMOS, so the NMOS's charge can no longer flow back to the input through it, and the PMOS's own charge lands.
3. C3 and a MIM whose bottom plate falls from vrefp to vss, both driven by a fast inverter of track inside the
   sampler, so that both land early. Slopes were -46 and -48 mV/V (C3 of two units with a 5.9 µm MIM, C3 of one unit
   with a 3.5 µm MIM), with the common mode falling by up to 14 mV during the coarse decision.
4. C3 of two units on track_b, with a 5.9 µm MIM switched from vrefp to vss by an inverter on track_b. With a 1 µm
   pull-down the edge landed after the coarse strobe (the plates fell by 38 mV within 0.3 ns of it), and with a 6 µm
   one at the strobe (they rose by 11 mV).

Fix. The sampler keeps C3 on track_b at two units (7.69 µm square) and adds C4, a 5.68 µm MIM from the plate to a node
that two inverters take from vrefp to vss as track falls (commit b4981bb). C4's edge falls while the PMOS still
conducts, and the part that flows back to the input grows with the supply. On a copy with a 5.9 µm C4 its share at the
coarse strobe went from -66.9 to -62.7 mV between 1.7 V and 1.9 V, about +21 mV/V, which cancels the rest of the slope.
Two fixed units of the CDAC are removed and its trim unit goes from 3.15 to 3.0 µm, which keeps C_top and the step
against the taps within 0.01% at tt (-1.10%, +5.47% and -6.80% at tt, ss_cold and ff_hot). At tt ``front_end`` reads the
plates' common mode as -0.95, 0.12 and -0.94 mV at the coarse strobe and 3.45, 3.53 and 3.44 mV 0.3 ns later, at 1.7,
1.8 and 1.9 V. The plates now rise by about 3.4 mV during the coarse decision, where they fell by 2.3 mV before.

``adc_edges`` with the decision grid and a 6 LSB ramp gave the thresholds below, toward mid-scale of the hand-over in
LSB (k = 4 toward higher inputs), for k = 1, 2, 6 and 7 on a copy with the same netlists and for k = 3, 4 and 5 on
commit b4981bb at 1.8 V only.

====== ===== ===== ===== ===== ===== ===== =====
Supply k = 1 k = 2 k = 3 k = 4 k = 5 k = 6 k = 7
====== ===== ===== ===== ===== ===== ===== =====
1.7 V  0.05  0.23                    0.19  0.23
1.8 V  0.05  0.05  0.19  0.05  0.00  0.05  -0.09
1.9 V  -0.23 0.05                    -0.14 -0.19
====== ===== ===== ===== ===== ===== ===== =====

The narrowest code of a transition is 0.66 LSB wide (k = 1 at 1.9 V, k = 2 and k = 7 at 1.7 V, k = 7 at 1.9 V),
against the 0.71 LSB of edge_width, and every code at 1.8 V is 0.75 LSB wide or more.

The figures that this moved, on the schematic (signoff sim of each bench at commit b4981bb unless named):

- ``make supply``: both ramps keep every code at 1.7 V and at 1.9 V.
- 64 evenly spaced samples from -0.508 to +0.008 V and from -0.008 to +0.508 V, at 1.7 V and 1.9 V on the copy:
  every code in both halves at both supplies. These ramps were not run on the circuit before the change.
- ``make mismatch``: 19 of the 20 runs keep every code. Ramp 2 of sample 4 stopped at 700 ns with a time step too
  small, twice; the same deck run by hand with reltol 0.9e-3 kept every code. The sampler's added devices come before
  the comparators in the netlist, so a seed's draws need not match those of the same seed before.
- ``adc_ramp`` at tt keeps every code in both ramps after 46 cycles, and ``adc_sine`` at tt reads 1.91 mW against
  1.82 mW, C3 and C4 taking about 90 µW, and 37.5 dB against 38.5 dB on transistors.
- ``adc_ramp`` at ss_cold loses code 8 and none, against 8 16 and 47 55, and at ff_hot 7 and 48 56, against 6 7 15
  and 48 56. The plates sit 4.4 mV lower at ss_cold and 0.1 mV lower at ff_hot than at tt at the coarse strobe,
  which moves the coarse thresholds at ss_cold outward, against the step error that moves the fine edges there.
- ``front_end`` at ss_cold and ff_hot: -4.25 and 0.03 mV at the coarse strobe, -0.48 and 7.74 mV 0.3 ns later, -2.82
  and 1.76 mV at the fine strobe and -1.94 and 2.66 mV 0.3 ns after it, against tt values of 0.12, 3.53, -0.74 and
  0.54 mV. The supply no longer cancels the sampler's process spread at those corners, so the four rows of ±1 mV about
  their tt values are missed there, and front_cm_coarse misses its band at tt too because the plates now rise during
  the coarse decision. The missing codes that these rows guard fell from 4 to 1 at ss_cold and from 5 to 3 at ff_hot,
  so the sampler is kept and the rows are listed in signoff/pending.
- ``sampler_ron``: third harmonic -49.5, -48.7 and -62.2 dBc (was -49.9, -49.3 and -61.9), on-resistance unchanged.
  ``cdac_step``, ``clockgen_timing`` and ``comparator_kickback`` meet their rows as before.

Not done. The crossed corners were not run on the new sampler. C3 and C4 are MIM and the switch charge is MOS, so the
crossed corners still move the plates (note 41).
