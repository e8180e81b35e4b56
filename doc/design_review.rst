..
   ----------------------------------------------------------------------
   design_review.rst  Faults found in the plan and their coverage
   ----------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was reviewed before any design work by readers who had only the requirements and the plan. Each finding below
was shown with a failing case, and the plan was fixed for it. The table gives the case, its severity, the fix and the
bench, test or run of this repository that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A coarse comparator trimmed with all four gates at vmid leaves 3 to 5 mV rms at its 375 mV threshold, because the
       high and low devices run at different gm.
     - high
     - In calibration, local switches move each comparator's signal gates to its own refp and refn taps, so the search
       nulls the offset at its own threshold.
     - ``comparator_offset`` (fourteen positions on the ladder, trip points at their own taps before and after trim)
   * - R2
     - The CDAC driven from b2..b0 and track alone moves every half at hold, so the coarse decision sees the residue of
       a wrong code.
     - high
     - A ``subtract`` phase, raised when all coarse comparators have resolved or after a 2.0 ns time-out, switches the
       bottom plates, and the coarse logic latches b2 b1 b0 on that edge.
     - ``adc_ramp`` (missing codes), ``cdac_step``; staircase runs of the whole converter at tt, kept outside the
       repository, showed the top plates held until subtract (doc/failures.rst, note 4)
   * - R3
     - Switches near 1.0 V with bodies on the rails stop conducting between about 0.76 V and 1.05 V at ss_cold.
     - high
     - The sampler and the comparators' local switches use lvt devices with their bodies tied to the signal side.
     - ``sampler_ron`` (on-resistance from 0.75 V to 1.25 V at every corner)
   * - R4
     - One ramp of 128 conversions is 45 to 90 minutes at ss_cold, and faults on whole-converter rows rerun them at
       every corner.
     - high
     - Two 64-sample ramps per corner run in parallel, calibration is parallel and short, planted faults aim at block
       benches, and the CPU time per cycle is measured first.
     - CPU times in README.md, section 3
   * - R5
     - A 5-bit bank with a 1.8 mV step at ss_cold has a 3.1 to 4.2 mV step at ff_hot, and a plain search leaves up to a
       whole step.
     - medium
     - Offset-binary code with a half-unit capacitor switched in when cal falls, so the residue lies within half a step.
     - ``comparator_trim`` (step and range at every corner), ``comparator_offset``
   * - R6
     - The comparators' gate charge scales the held input by about 3% and lowers its common mode, which removes codes 7
       and 56.
     - medium
     - Coarse and fine taps are placed at the scales measured on the whole converter at tt, each set separately.
     - Code transitions from ``adc_ramp`` at tt set the taps (README.md, section 4); ``adc_ramp`` at the other corners
   * - R7
     - A coarse comparator that resolves after subtract could change the output code by 8 LSB or more.
     - medium
     - The CDAC and the output register both take the code registered at subtract, and an unresolved comparator counts
       as low.
     - ``coarse_logic`` at every corner (a comparator that resolves from 300 ps before to 100 ps after subtract reads
       3 or 4 and holds it, one never resolved reads low); ``clockgen_timing`` (code at the time-out with every coarse
       comparator at 2 mV). The whole-converter run at ss_cold within 10 µV of a threshold is listed in signoff/pending
   * - R8
     - A 125 µA ladder tap carrying two switching gates dips 80 to 160 mV at the coarse strobe.
     - medium
     - Every tap is decoupled with about 1.5 pF of MIM.
     - ``comparator_offset`` runs on the real ladder with its decoupling; ``ladder_taps``

2 Second reading
================

A second reading of the plan, with nothing simulated, gave the five cases below. None has been run on the circuit yet,
and each open case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - Ref
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - S1
     - With one decision per trim bit, a noise of 1 mV rms reverses a decision taken 0.8 mV from the trip point about
       one time in five, so a trimmed comparator can end beyond 3 mV at ff_hot. Silent transient runs cannot show it.
     - medium
     - Open. ``fosra_ctrl`` takes a majority of ``VOTES`` decisions per bit (tested with three in the Icarus bench),
       and the converter runs with one until a ``.noise`` estimate sets the count.
     - ``tests/logic/fosra_ctrl_tb.sv`` for the vote; the noise run is pending
   * - S2
     - A fine decision that ends late in the hold phase, a popcount and the output register's setup can exceed the
       0.55 ns left before clk rises at ss_cold, and the clock tree can delay capture past the comparator reset.
     - medium
     - Partly fixed. ``fosra_ctrl`` registers the raw comparator outputs on clk rise and encodes them in the next
       cycle. The input delays for the flow come with the flow.
     - ``tests/logic/fosra_ctrl_tb.sv`` (two-cycle latency); the flow is pending
   * - S3
     - The fallback of trimming the outer coarse comparators in place puts the drift into the trim code, and the CDAC
       cannot set the top plates to ±125, ±250 or ±375 mV from one subtract input.
     - low
     - The fallback is not built and is dropped. Drift is taken by the tap scales and the CDAC's fixed capacitor.
     - none needed
   * - S4
     - The whole-converter benches calibrate identical comparators, so trim bits crossed between two positions, or a
       controller that leaves every code at mid-scale, still convert without a missing code.
     - medium
     - Open: a fixed-seed mismatch sample on ``adc_ramp``.
     - pending
   * - S5
     - An input common mode 10 mV off moves the 375 mV threshold by about 19 mV, and no row runs away from 1.0 V.
     - medium
     - Open: the tolerance goes in the port table and the ramps run at both limits.
     - pending
