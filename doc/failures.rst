..
   ----------------------------------------------------------------------
   failures.rst  Design failures met, with cause and fix
   ----------------------------------------------------------------------

===============
Design failures
===============

Each note gives what was seen, the cause and the fix. Figures name the run that showed them.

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
counted in both the CDAC and the top level. The fix removes the duplicate wiring estimate and five fixed units (about
280 fF) from each CDAC, and places the coarse taps at 1.040 and the fine taps at 1.000 of nominal (README.md, section 4).
