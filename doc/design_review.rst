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
     - Coarse and fine taps are placed at the scales measured on the whole converter at tt, each set separately, and
       the coarse taps' common mode 3 mV above vmid, toward the plates' at the coarse strobe. The sampler's C3 and C4
       hold the plates' common mode flat from 1.7 to 1.9 V at tt.
     - Code transitions from ``adc_ramp`` at tt set the taps (README.md, section 4); ``adc_edges``, ``make supply`` and
       ``make mismatch`` at tt (doc/failures.rst, notes 45 and 47); ``adc_ramp`` at the other corners
   * - R7
     - A coarse comparator that resolves after subtract could change the output code by 8 LSB or more.
     - medium
     - The CDAC and the output register both take the code registered at subtract, and an unresolved comparator counts
       as low.
     - ``coarse_logic`` at every corner (a comparator that resolves from 300 ps before to 100 ps after subtract reads
       3 or 4 and holds it, one never resolved reads low); ``clockgen_timing`` (code at the time-out with every coarse
       comparator at 2 mV, and the margin of the last 2 mV output before subtract as ``timeout_coverage``);
       ``late_comparator`` at ss_cold (``make late``, outside CI), where 10 of 18 holds lay within 10 µV of the 3 to 4
       transition and none read more than 0 LSB off
   * - R8
     - A 125 µA ladder tap carrying two switching gates dips 80 to 160 mV at the coarse strobe.
     - medium
     - Every tap is decoupled with about 1.5 pF of MIM.
     - ``comparator_offset`` runs on the real ladder with its decoupling; ``ladder_taps``

2 Second reading
================

A second reading of the plan, with nothing simulated, gave the five cases below. Each was then run on the circuit as
the table says.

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
     - Fixed. ``comparator_noise`` gives a ``.noise`` estimate of the input-referred noise at every corner, and
       ``VOTES`` = 9 follows from its worst figure. The trim step is held to 3 mV at every corner, and calibration
       takes 46 cycles. The estimate misses the plan's 1.0 mV budget at tt and ss_cold (signoff/pending).
     - ``comparator_noise``, ``comparator_trim`` (``trim_step_max``), ``adc_ramp`` (``calibration_cycles``),
       ``tests/logic/fosra_ctrl_tb.sv`` for the vote
   * - S2
     - A fine decision that ends late in the hold phase, a popcount and the output register's setup can exceed the
       0.55 ns left before clk rises at ss_cold, and the clock tree can delay capture past the comparator reset.
     - medium
     - Partly fixed. ``fosra_ctrl`` registers the raw comparator outputs on clk rise and encodes them in the next
       cycle, and ``clockgen_timing`` prints the fine decision's margin to capture (``hold_margin``). The input delays
       for the controller's flow come with the flow (signoff/pending).
     - ``tests/logic/fosra_ctrl_tb.sv`` (two-cycle latency), ``clockgen_timing``
   * - S3
     - The fallback of trimming the outer coarse comparators in place puts the drift into the trim code, and the CDAC
       cannot set the top plates to ±125, ±250 or ±375 mV from one subtract input.
     - low
     - Already handled. The fallback was dropped from the plan and is not built.
     - none needed
   * - S4
     - The whole-converter benches calibrate identical comparators, so trim bits crossed between two positions, or a
       controller that leaves every code at mid-scale, still convert without a missing code.
     - medium
     - Fixed. ``make mismatch`` runs ``adc_ramp`` at tt on fixed-seed mismatch samples, ten unless told, prints the
       fourteen final trim codes of each and counts the samples that keep every code; with ``adc_ramp_held`` added
       it runs the same samples with every trim code held at 16. On the circuit of commit 20d5353, held at 16, sample
       1 lost codes 8, 13, 16 and 24 (ramp 1) and 32, 37, 53 and 56 (ramp 2), and sample 2 lost 8 and 24, and 32, 35
       and 40. Calibrated, those two samples converted both ramps without a missing code in 46 cycles, on trim codes
       from 7 to 17 that differ from comparator to comparator and from the codes of the run without mismatch. Trim
       bits crossed between two positions would leave both comparators as untrimmed as in the held run. At commit
       096a2bf 9 of 10 calibrated samples keep every code (doc/failures.rst, note 45). The trim codes were not
       compared with offsets measured on the same sample.
     - ``make mismatch``
   * - S5
     - An input common mode 10 mV off moves the 375 mV threshold by about 19 mV, and no row runs away from 1.0 V.
     - medium
     - Still open. ``make vcm`` runs both ramps at tt at the input common modes that it is given. At commit 096a2bf
       every code came at 0.9975 V and 1.0025 V, while 0.995 V lost codes 7, 15 and 48 and 1.005 V lost codes 16, 47
       and 55 (schematic). The tolerance is therefore at least ±2.5 mV and less than ±5 mV, far below the ±10 mV of
       the case, because the outer coarse thresholds move by about 0.11 LSB for each millivolt between the plates'
       and the taps' common mode (doc/failures.rst, note 45, signoff/pending).
     - ``make vcm`` (README.md, section 2)

3 Review of the revision
========================

The plan was revised after the first release, and one reader with the specification and the revised plan found the
five cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - Ref
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - T1
     - A tap carries more conducting gates in calibration than in conversion, so its strobe dip is trimmed in and
       then missing, and the outer thresholds fall by 7.6 to 12.2 mV.
     - high
     - Each gate carries compensation devices that return the input device's channel charge (doc/failures.rst, note
       24), and the taps carry 0.5 pF. The difference of the signal-gate and reference-gate dips between the two
       modes is printed as ``dip_difference``.
     - ``comparator_offset`` (held plates, 20 samples at every corner), ``adc_ramp``
   * - T2
     - Common-mode terms of 2 mV each and a CDAC step 1% high take code 55 down to 4.5 mV wide at ff_hot.
     - high
     - Open. ``front_end`` prints the plate common mode at each strobe and the CDAC step against the tap spacing at
       every corner, with the plan's limits. The step moves by ±6% over the corners, because the comparators' gates
       and the sampler do not follow the MIM corner (doc/failures.rst, note 26), and ``adc_ramp`` misses codes at the
       outer coarse transitions at ss_cold and ff_hot (signoff/pending).
     - ``front_end``, ``adc_ramp`` at every corner
   * - T3
     - A 2 mV coarse decision of 1.2 ns and 0.5 ns of coarse logic do not fit a 1.3 ns budget to subtract at ss_cold.
     - high
     - Fixed. The time-out copies the comparator's first stage and latches every 2 mV decision at every corner, and
       the fine decision ends 0.64 ns before capture at ss_cold.
     - ``clockgen_timing`` (``timeout_code``, ``timeout_coverage``, ``hold_margin``), ``comparator_delay``,
       ``late_comparator``
   * - T4
     - With early coarse precharge, a transparent coarse latch follows the precharged comparators to 000.
     - high
     - Fixed. b2 b1 b0 are registered on the rising edge of subtract and held until capture.
     - ``coarse_logic``, ``adc_ramp``
   * - T5
     - Seven votes miss the noise target with a 5 mV step, and the runs outgrow the CPU budget.
     - medium
     - Fixed for the noise (S1). The CPU time of the whole of ``.ci/run`` is measured and given in README.md, section
       3. It fell from 292 to 179 CPU-minutes, within the 180 of the budget by less than the spread between runs
       (signoff/pending).
     - ``comparator_noise``, ``comparator_trim``, README.md, section 3

4 Review of the held coarse strobe
==================================

The timing was changed after the revision, so that the coarse comparators stay in their decided state through the
fine decision and are reset with the fine comparators when clk rises, after capture (doc/timing.rst and
doc/failures.rst, note 40). One reader with the specification and the plan, changed in sections 2 and 3 to this
timing, worked the cases below on paper. Cases H1 and H2 rest on figures of the first release that the plan still
quotes, so each line gives what the present circuit shows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - Ref
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - H1
     - With the coarse set held, the plates sat 22 to 36 mV below 1.0 V at the fine strobe in the first release, a
       spread of 14 mV over the corners that scales the fine thresholds by 0.9 LSB.
     - high
     - Already handled in part. Every gate of the comparator carries compensation devices (note 24), and ``front_end``
       reads the plate common mode at the fine strobe as -0.25, 1.63 and -0.42 mV at tt, ss_cold and ff_hot
       (schematic, .ci/run at b44c1f1). The row holds it within 1 mV of -0.07 mV and misses by 0.70 mV at ss_cold
       (signoff/pending).
     - ``front_end`` (``front_cm_fine``, ``front_cm_fine_late``)
   * - H2
     - A tap that gives up its strobe charge and gets it back at reset has 5.15 ns, not 8.3 ns, to recover before the
       next coarse strobe. With 6 pF taps and 1.7 kΩ that leaves 1.35 mV, doubled at the outer thresholds.
     - medium
     - Not applicable as stated, because the taps now carry 0.5 pF, about 1 ns with the ladder's 2 kΩ, so a tap
       recovers within five time constants. Not measured as its own figure.
     - ``adc_ramp``
   * - H3
     - In the fallback timing the fine set is captured on clk fall, so a reset at clk rise falls inside a late fine
       decision and the fine set's held charge is released at the coarse strobe.
     - medium
     - Not built. The fallback is not used, because the fine decision ends 0.64 ns before capture at ss_cold. Should
       it be built, both sets must be latched when decided and reset when tracking starts.
     - ``clockgen_timing`` (``hold_margin``)
   * - H4
     - Decided coarse comparators load the plates during subtract with 45 to 70 fF of channel capacitance that
       depends on the level, which may bend the CDAC step by 1 to 3.5 mV at ss_cold (estimate).
     - medium
     - Open. ``front_end`` measures the step at the largest subtract with the coarse set decided (+5.37% at ss_cold,
       schematic, .ci/run at b44c1f1), but no bench yet compares the step at D = 6 with that at D = 7.
     - ``front_end`` (``front_cdac_step``); a step by code is not built

The reader found these cases to hold: a coarse comparator still metastable at subtract costs at most 1 LSB and moves
the plates by about 0.1 mV; the coarse register holds b2 b1 b0 from subtract to capture; the reset of fourteen
comparators at clk rise settles while the plates track; calibration and conversion now reset at the same instant;
the ss_cold timing closes with 0.15 ns to spare in the plan's budget; and power does not change.

5 Review of gates off the plates during subtract
================================================

The scheme of doc/failures.rst, note 44, keeps the comparators' gates off the top plates while the CDAC switches.
One reader with the specification and the plan, changed in sections 2, 3 and 5 to this scheme, worked the cases
below on paper. The scheme was run in copies only (schematic) and was not built into the converter, so no row covers
these cases yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - Ref
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - G1
     - The isolation switches leave channel charge on the plates that follows the held input, estimated at 1.5 to
       2.9% of it, which narrows code 56 by 5.5 to 10.7 mV and adds 4 to 8 mV of common mode before the fine
       decision. The step row would not see it.
     - high
     - Not built. Signal-independent isolation charge (bootstrapped gates or sized dummies) and a bench row for the
       residue against the input on both sides of every coarse transition. The copies moved the k = 1 and 2
       transitions 0.5 to 1 LSB toward mid-scale at tt with and without isolation switches, so this case is at most
       part of that shift.
     - none yet
   * - G2
     - The MIM squares balance the junctions only against the MIM corner. A typical MIM with junctions 10% high
       moves the step by 1%, 4.4 mV at the largest subtract.
     - high
     - Not built. Crossed capacitor and transistor corners in the front-end bench, or a start-up trim of the step
       (doc/failures.rst, note 26).
     - none yet
   * - G3
     - Fine gates that return to their taps before their reset ends release their strobe charge into the ladder each
       cycle, 4 to 7 µA at the middle, which moves the outer thresholds by 11 to 17 mV in conversion only.
     - medium
     - Not built. The fine gates must return only after the fine reset, at every corner, and the converter bench
       must compare the taps with the idle ladder. The ladder takes such kicks: in the copy that moved the coarse
       gates onto their taps, vmid jumped by 7 to 14 mV at each subtract.
     - none yet
   * - G4
     - The error budget at ±375 mV grows to 8.15 mV against 7.8 mV, because the fine offset and settling are referred
       through 1/A and the ±1% on A has no line.
     - medium
     - Not built. Both lines go into the budget if the scheme is taken up.
     - none yet
   * - G5
     - The added gate delays and the fine gates' settling leave 0.2 to 0.4 ns before capture at ss_cold, against the
       0.5 ns required.
     - medium
     - Not built. A copy with a 0.28 ns longer settling delay left 0.30 ns before capture at ss_cold
       (``clockgen_timing``, schematic). A copy that drives the CDAC from the isolation signal needed only 0.07 ns more and left
       0.56 ns, and it converted both ramps at the three corners (note 44).
     - none yet
   * - G6
     - Mismatch between an isolation switch and its twin moves the trip point in conversion only, about 0.27 mV rms
       and 0.54 mV at the outer positions, against the 0.25 mV rule.
     - medium
     - Not built.
     - none yet
   * - G7
     - The 28 added switches and their edges raise the cost of a cycle by about 10%, over the CPU budget.
     - low
     - Not built. The cost of a cycle is measured before the scheme is taken up.
     - none yet

The reader found these cases to hold: the charge sharing of the fine precharge with nonlinear gate capacitance, whose
odd terms cancel over the symmetric taps; the isolation devices staying off from 0.75 to 1.25 V; about 0.8 dB more
third harmonic in the sampler for the larger sampled capacitance; about 0.2 mW more power; calibration and the vote
count, which work at the gates and do not change; and a fine noise of 1.19 mV referred to the input, which costs less
than 0.1 dB of SNDR.

6 Review of the CDAC-step revision
==================================

One reader with the specification, the plan revised for the isolation design and the project's notes gave the five
cases below. Neither candidate design of plan section 2 is built, so the cases stand against the present circuit and
the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - Ref
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - V1
     - A residue read half an LSB either side of each coarse threshold reads zero for a threshold up to 7.8 mV off,
       so it cannot see the offsets that remove codes.
     - high
     - Built in part. ``adc_edges`` takes the widths of codes 8k - 1 and 8k after calibration from a ramp of 64
       samples across threshold k, not from bisected held inputs, against at least 0.71 LSB (half an LSB and three
       times 1.08 mV). At commit 096a2bf (schematic) the narrower code is 0.56 to 0.875 LSB wide at tt, and 0 to
       1.125 LSB at ss_cold and ff_hot, where codes are missing (doc/failures.rst, note 45; signoff/pending,
       edge_width).
     - ``make edges`` at tt, ss_cold and ff_hot, outside CI; ``adc_ramp`` at every corner
   * - V2
     - The budget at ±375 mV does not close on a linear sum for either candidate, and the isolation design misses it
       at 3σ too.
     - high
     - Not built. Neither design is built; the choice is made on copies by measurement in the release that closes
       the corners (signoff/pending, missing_codes).
     - none yet; ``make edges`` and ``adc_ramp`` at every corner on the chosen design
   * - V3
     - The isolation design adds about 0.35 mW to 1.82 mW, over the 2.0 mW row.
     - high
     - Not built. ``adc_sine`` reads 1.91 mW at tt on the present circuit (signoff sim at b4981bb); no candidate's copy
       has been measured.
     - ``adc_sine`` (power), on each candidate's copy when it is built
   * - V4
     - The extracted comparator may leave less than the 0.5 ns hold margin at ss_cold that the schematic meets.
     - medium
     - Not built. ``clockgen_timing`` reads 0.64 ns at ss_cold on the schematic (.ci/run at b44c1f1); the extracted
       comparator comes with its layout (signoff/pending, comparator_layout).
     - ``clockgen_timing`` (``hold_margin``) on the extracted comparator
   * - V5
     - The CPU budget is spent before the extracted comparator, the model, the controller's bench and flow and the
       faults are in.
     - medium
     - Open. ``.ci/run`` took 179 CPU-minutes at f1c5a13 and 82 at b44c1f1 on a faster host; the budget is kept on
       the slower figure (signoff/pending, ci_cpu_time).
     - README.md, section 3, and ``time`` on ``.ci/run``
