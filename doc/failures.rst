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

11 Calibration misses under mismatch, the cause
===============================================

Note 6 blamed the signal-gate dip at the strobe. A deck with one release-1 comparator at k = 7, tt, fed from stiff
sources and calibrated by an ideal capacitor on Di (bisected in calibration mode, then held while the trip point was
bisected in conversion) confirmed it and showed two more parts. Over seeds 1 to 4 the conversion trip point lay 2.8,
-1.8, 3.8 and 9.2 mV from the calibrated one beyond the half step. With the switches bypassed by 1 Ω the spread fell
to 0.8 to 1.2 mV, and with ten times wider switches to 1.2 to 1.8 mV, so switch resistance times gate current was
the main term. The gate current was 65 µA at the strobe, and at the high gates its slope against gate voltage times
the switch resistance came near one, so at k = 7 the gate followed little of the input. The signal switches were
also driven from a minimum inverter on cal while the reference switches sat on the rails, which alone moved the
nominal k = 7 trip point by 7 mV. The fix is in note 12.

12 Kickback compensation and tap decoupling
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
calibration ends took about 200 ns to leave a ladder with 6 pF taps (note 13).

13 Offset bench on held plates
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
