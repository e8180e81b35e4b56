..
   ----------------------------------------------------------------------
   timing.rst  Hold-phase timing of the clock generator
   ----------------------------------------------------------------------

===========
Hold timing
===========

1 Sequence
==========

The clock generator (fosra_clockgen) makes every phase from the bench clock with real gates. Its phases within one
10 ns cycle are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Phase
     - Starts
     - Ends
   * - track
     - clk high and fine_clk low
     - clk falls (sampling edge)
   * - coarse_clk
     - track has fallen (non-overlap)
     - clk rises, after capture
   * - subtract
     - ready, or the time-out after coarse_clk rises
     - clk rises
   * - fine_clk
     - the settling delay after subtract, or with coarse_clk in calibration
     - clk rises, after capture

The coarse comparators stay in their decided state through the fine decision and reset together with the fine
comparators. Their reset moves the plates' common mode by about 10 mV for 0.6 to 1.2 ns (doc/failures.rst, note 40),
which then falls within tracking.

In calibration (cal high) track and subtract stay low and both strobes fire every cycle. The coarse logic
(fosra_coarse_logic) closes its thermometer latches on subtract, so that a comparator still in reset counts as low,
and writes the decoded code into a register that holds it from subtract falling to the next subtract. The CDAC takes
subtract through two inverters, which gives the code time to arrive.

2 Delays
========

The time-out is a copy of the comparator's first stage: a node precharged while coarse_clk is low is discharged
through a 0.5 µm tail and a long-gate input device, and three inverters sense it. The settling delay is the same
structure started by subtract. Each delay has one knob, the width of the NMOS gate capacitor on its node, as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Delay
     - Knob
     - Value
     - Effect at tt
   * - time-out
     - timer capacitor (L 1 µm)
     - W 12 µm
     - about 70 ps of delay for each µm
   * - settling
     - settle capacitor (L 1 µm)
     - W 7 µm
     - about 70 ps of delay for each µm

The figures below come from ``clockgen_timing`` on the schematics with the kickback-compensated comparator (86
devices) and the coarse strobe held to clk rise. The bench loads the generator with two samplers, fourteen
comparators, two CDACs and the coarse logic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Non-overlap, track to coarse_clk (ps)
     - 201
     - 271
     - 158
   * - Skew, track to track_b (ps)
     - 10
     - 6
     - 24
   * - clk fall to coarse_clk (ps)
     - 432
     - 569
     - 354
   * - Time-out (ns)
     - 1.25
     - 1.56
     - 1.14
   * - Time-out after the last 2 mV coarse output (ns)
     - 0.32
     - 0.35
     - 0.33
   * - Ready after the last coarse output, 30 mV (ps)
     - 360
     - 522
     - 298
   * - Subtract to fine_clk (ns)
     - 0.90
     - 1.13
     - 0.79
   * - Residue settled to 0.5 mV after subtract (ns)
     - 0.82
     - 1.01
     - 0.69
   * - Fine decision at 2 mV to capture (ns)
     - 1.55
     - 0.64
     - 1.96
   * - Clock generator power without the sampler gates (µW)
     - 158
     - 131
     - 208

3 Retuning
==========

The time-out must exceed the slowest 2 mV coarse decision plus the setup of the thermometer latches at every corner,
and stay within 2.0 ns. After a change of the comparator, run ``clockgen_timing`` at the three corners and set the
timer capacitor so that ``code_errors`` is 0 and ``timeout_margin_ns`` (subtract after the last coarse output's half
swing, row timeout_coverage) is at least 0.15 ns at each corner, then check ``timeout_ns``. The time-out moves by
1.24 and 0.91 times its tt value at ss_cold and ff_hot, against 1.30 and 0.87 for the last 2 mV coarse output, so the
margin is smallest at ss_cold and the knob must be checked there.

The settling delay must exceed ``residue_settle_ns`` by about 0.05 ns at every corner, so that ``settle_error_mv``
stays below 0.5 mV. It depends on the CDAC and the code register, not on the comparator, and needs retuning only
when their sizes or the top-plate capacitance change. Both knobs and ``margin_ns`` are then read again.

3.1 Crossed corners
-------------------

The same figures at the crossed corners of ``make crossed`` are given below (``clockgen_timing`` and
``coarse_logic``, schematic). The time-out margin is smallest at ss_cold_high_vdd, where the higher supply speeds
the timer more than the comparator, and the hold margin is smallest at ss_cold_rc_low.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Non-overlap, track to coarse_clk (ps)
     - 212
     - 187
     - 273
     - 160
   * - Time-out (ns)
     - 1.25
     - 1.30
     - 1.57
     - 1.14
   * - Time-out after the last 2 mV coarse output (ns)
     - 0.24
     - 0.44
     - 0.36
     - 0.33
   * - Code errors at the time-out
     - 0
     - 0
     - 0
     - 0
   * - Residue at the fine strobe (mV)
     - 0.17
     - 0.19
     - 0.24
     - 0.20
   * - Fine decision at 2 mV to capture (ns)
     - 1.47
     - 1.60
     - 0.63
     - 1.95
   * - Code errors in ``coarse_logic``
     - 0
     - 0
     - 0
     - 0

4 Late coarse comparator
========================

A coarse comparator that resolves as subtract rises must cost at most 1 LSB, because the CDAC and the output
register both take the code registered at subtract. ``late_comparator`` (``make late``, outside CI) holds the whole
converter at ss_cold after a one-vote calibration and searches the input, one hold a cycle, for the edge where the
registered coarse code turns from 3 to 4. Eighteen holds lie within 4 mV of that edge and ten of them within 10 µV.
Its figures on the schematics at ss_cold are given below, first with the coarse comparators reset at subtract and
then with the coarse strobe held to clk rise (commit 622030d).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Reset at subtract
     - Held to clk rise
   * - Edge of the registered code, differential input (mV)
     - -0.73
     - -0.33
   * - Holds within 10 µV of the edge
     - 10
     - 10
   * - Worst code error within 10 µV, against 31 and 32 (LSB)
     - 0
     - 0
   * - Worst code error over the eighteen holds (LSB)
     - 0
     - 0
   * - Holds with k = 4 high after subtract rose
     - 1 (266 µV below the edge, 194 ps late, read 31)
     - 1 (172 µV below the edge, 512 ps late, read 31)
   * - CPU time (s)
     - 224 to 301
     - not recorded

Near the edge comparator k = 4 goes high about 100 to 200 ps before subtract, and the thermometer latch takes it or
not, so codes 31 and 32 alternate within a few microvolts. The comparator's trip point also moves by about 0.5 mV
with the previous decision, so the hold 266 µV below the edge, which followed a low decision, resolved after
subtract. The times are read at the first time point past half swing, so they are as coarse as the 100 ps step.
