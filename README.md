# FOSRA

FOSRA is a 6-bit, 100 MS/s two-step subranging ADC for SKY130 that trims the offsets of its fourteen comparators at
start-up. It is meant to sit at the foot of every column of an analog compute-in-memory tile, where each column needs a
small, fast converter whose thresholds match from instance to instance. A 3-bit coarse stage and a 3-bit fine stage
share one sampled capacitor DAC and one resistor ladder, and each double-tail comparator carries a 5-bit capacitive
trim bank that a successive search sets with its inputs on its own taps after reset (after the subranging converter of
Lee et al., "A 6 bit, 7 mW, 250 fJ, 700 MS/s Subranging ADC", sections Proposed ADC Architecture and Gate-weighted
Interpolation).

```
 vinp -[sampler]- xp --+------------------------+-------------------+
 vinn -[sampler]- xn --+----------------+       |                   |
                       | [cdac p] [cdac n]      v                   v
                       | ^ b2 b1 b0, subtract   7 coarse comparators -> coarse logic (latched at subtract)
 vrefp -[ladder]- coarse taps -----------------^                    |
 vrefn -        - fine taps ------------------------------------> 7 fine comparators
 clk ---[clock generator]- track, coarse strobe, subtract, fine strobe
 rst_n ---------------------------> fosra_ctrl (SystemVerilog, d_cosim) -> trim 14 x 5, cal, done, dout[5:0]
```

## 1 Results

Every figure below comes from the schematic netlists (xschem leaves and the hand-written top level), simulated in
ngspice through `signoff run` in one `.ci/run` on a clean clone (commit d417248), unless the last column names another
run. No layout exists yet. The first eight rows are the specification's, the others the project's own, and
signoff/pending lists every row that is not met or not yet built, with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Missing codes, ramp 1 and ramp 2 | 0 | 0, 0 | 3, 2 (not met) | 1, 2 (not met) | adc_ramp |
| Calibration length | 48 cycles | 46 | 46 | 46 | adc_ramp |
| Power, supply and references | 2.0 mW | 1.82 mW | | | adc_sine |
| SNDR on transistors, 45.3 MHz | (model row: 34 dB) | 37.1 dB | | | adc_sine (scale branch run, 767 s) |
| Decision time at 2 mV, worst trim code | 2 ns | 0.91 ns | 1.11 ns | 0.80 ns | comparator_delay |
| Trimmed offset, 20 mismatch samples | 3 mV | 2.27 mV | 2.03 mV | 3.89 mV (3 of 20 over, not met) | comparator_offset |
| Untrimmed offset, 20 samples, range of the worst comparator | reported | 7.1 to 23.8 mV | 9.0 to 32.1 mV | 8.9 to 23.1 mV | comparator_offset |
| Sampler third harmonic, 45.3 MHz | -40 dBc | -49.9 dBc | -49.3 dBc | -61.9 dBc | sampler_ron |
| Sampler on-resistance, 0.75 to 1.25 V | 150 Ω | 73 Ω | 107 Ω | 28 Ω | sampler_ron |
| Trim step at k = 4 | 1.8 to 3.0 mV | 2.26 mV | 1.99 mV | 2.63 mV | comparator_trim |
| Comparator noise, .noise estimate | 1.0 mV rms | 1.08 mV (not met) | 1.06 mV (not met) | 0.90 mV | comparator_noise |
| Ladder tap error, static | 0.5 mV | 0.44 mV | 0.42 mV | 0.48 mV | ladder_taps |
| Ladder current | 125 µA | 100 µA | 90 µA | 112 µA | ladder_taps |
| CDAC step against a straight line | 1 mV | 0.058 mV | 0.045 mV | 0.063 mV | cdac_step |
| CDAC settling to 0.5 mV | 1.3 ns | 0.68 ns | 0.97 ns | 0.54 ns | cdac_step |
| CDAC step against the coarse tap spacing | ±0.3% | -1.0% | +5.7% (not met) | -6.5% (not met) | front_end |
| Plate common mode at the coarse strobe | tt ± 1 mV | 6.76 mV | 6.68 mV | 7.42 mV | front_end |
| Plate common mode 0.3 ns after it | tt ± 1 mV | 4.30 mV | 4.18 mV | 5.30 mV (not met) | front_end |
| Plate common mode at the fine strobe | tt ± 1 mV | 10.24 mV | 10.88 mV | 4.71 mV (not met) | front_end |
| Plate common mode 0.3 ns after the fine strobe | tt ± 1 mV | 0.07 mV | 6.80 mV (not met) | -0.34 mV | front_end |
| Clock non-overlap | 150 ps | 202 ps | 274 ps | 159 ps | clockgen_timing |
| Coarse time-out | 2.0 ns | 1.26 ns | 1.57 ns | 1.14 ns | clockgen_timing |
| Code errors at the time-out, 2 mV overdrive | 0 | 0 | 0 | 0 | clockgen_timing |
| Last 2 mV coarse output before subtract | 0.15 ns | 0.33 ns | 0.35 ns | 0.33 ns | clockgen_timing |
| Fine decision to capture | 0.5 ns | 1.55 ns | 0.64 ns | 1.96 ns | clockgen_timing |
| Clock generator power | 250 µW | 173 µW | | | clockgen_timing |
| Coarse code errors | 0 | 0 | 0 | 0 | coarse_logic |
| Late coarse comparator, input within 10 µV of a threshold | 1 LSB | | 0 LSB | | late_comparator (`make late`) |

The whole converter meets the tt rows. At ss_cold and ff_hot it loses codes at the outer coarse transitions, because
the held-domain CDAC step moves by about ±6% over the corners against the taps (doc/failures.rst, note 26). The trimmed
offset misses at ff_hot at the outer coarse positions (note 34). Runs outside CI are recorded in section 2 (input
common mode), in doc/failures.rst (`make votes`, note 32) and in doc/timing.rst (`make late`, and the crossed corners of
the clock generator and coarse logic, where nothing failed). `make mismatch` is recorded in doc/design_review.rst (S4).
The other block benches at the crossed corners (`make crossed`) are in doc/failures.rst, note 37, where the plate
common mode and one ladder tap miss.

## 2 Use

The project needs these tools on PATH: `signoff` (the project's sign-off command; only its verdict SIGNOFF PASS is
signed off), ngspice 45 with XSPICE and vlnggen, xschem, Verilator, Icarus Verilog, and Python 3 with NumPy,
Matplotlib and pytest. The SKY130 kit is read from `$PDK_ROOT/sky130A`.

The main job converts two half-range ramps on the whole converter at tt, prints the codes and writes a transfer curve
to build/transfer_tt.png:

    make ramp

The tests build everything from source, run the measurement tests and the logic testbenches, and then run
`signoff run` on each configuration in signoff/. `.ci/run` calls the same target:

    make test

The ports of fosra_adc are given below. The input common-mode tolerance was measured with both ramps of ``adc_ramp``
at tt (``make vcm``, schematic). At commit 622030d every code came at vcm = 0.995 V, while 1.0025 V lost codes 16 and
47 and 1.005 V lost codes 8, 47 and 55. At commit fec732a, 0.9925 V lost codes 7, 15 and 56. The tolerance is
therefore -5 mV to less than +2.5 mV about 1.0 V (doc/failures.rst, note 42).

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | input, 1.0 Vpp differential about vcm = 1.0 V, from 50 Ω per side; common mode from 5 mV below to less than 2.5 mV above 1.0 V |
| vrefp, vrefn | in | reference, 1.5 V and 0.5 V, from 10 Ω each |
| clk | in | 100 MHz sample clock, 50% duty |
| rst_n | in | reset, active low, starts calibration on release |
| dout[5:0] | out | output code, offset binary, registered on clk rise |
| done | out | calibration finished |
| vdd, vss | supply | 1.7 V to 1.9 V |

## 3 Run times

The whole of `.ci/run` on a clean clone (commit d417248) took 288 min 56 s of user and 2 min 50 s of system time, 62
min 54 s of wall time on 8 cores that other runs shared for most of it. That is 292 CPU-minutes against the budget of
180, so a CI machine with 2 cores would need about 146 minutes, more than its 120. The budget is not met. The CPU time
of one run of each bench is given below, each from a single run with `signoff sim` on a machine running other
simulations.

| Bench | Runs in CI | CPU time of one run |
|---|---|---|
| comparator_offset | 60 (20 samples at three corners) | 110 s (tt) to 160 s, one vote per bit |
| adc_ramp | 6 (two ramps at three corners) | 830 to 960 s, 46 calibration cycles and 64 conversions |
| adc_sine | 1 (tt) | 767 s |
| clockgen_timing | 3 | 97 to 108 s |
| comparator_trim, comparator_delay | 3 each | not measured alone in this release |
| front_end | 3 | 39 to 48 s |
| cdac_step | 3 | 36 to 44 s |
| coarse_logic, ladder_taps, sampler_ron, comparator_noise | 3 each | 2 to 40 s |

A clock cycle of the whole converter costs about 7.7 s at tt (139 time points, most at the 100 ps largest step that
the decisions need, doc/failures.rst, note 30). The offset bench and the whole-converter benches are about 250 of the
292 minutes, and each is limited by that step.

## 4 Tap placement

The sampler's charge injection scales the held input by about 1.08, and the coarse comparators' gate charge scales it
by 0.96 at the coarse decision. Both were measured on the whole converter at tt with a staircase of held inputs, and
the coarse taps are placed at 1.040 of their nominal values (cpK and cnK at vmid ± K × 64.9 mV). The fine taps sit at
exactly one eighth of the coarse step (fpJ and fnJ at vmid ± J × 8.10 mV), because the sixteen resistors between cn1
and cp1 are equal, each an eighth of a coarse resistor. Each CDAC's fixed capacitor is three units and a 3.15 µm trim
unit, which puts the held-domain step 1.1% below the coarse tap spacing at tt (``front_end``). The step moves to +5.3%
at ss_cold and -6.6% at ff_hot, because the comparators' gates and the sampler do not follow the MIM corner, and
doc/failures.rst, note 26, gives the attempts and the changes that the plan would need.

The coarse comparators stay decided through the fine decision and reset with the fine comparators at clk rise
(doc/timing.rst). Ramps at tt sampled four times a code show that every coarse threshold other than k = 4 sits 0.25 to
0.5 LSB toward mid-scale of the fine stage's hand-over (doc/failures.rst, note 42). No code is missing at tt, but that
offset sets the input common-mode tolerance, and a placement that centres tt would move ff_hot further off.

## 5 Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: sampler, CDAC, ladder, comparator, coarse logic, clock generator, buffer |
| netlist/ | fosra_adc.spice, the hand-written top level |
| rtl/ | fosra_ctrl.sv and its d_cosim wrapper |
| bench/ | ngspice testbenches and the trip-point search used by comparator_offset |
| measure/ | measurement scripts that the benches call after each run |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts and Icarus testbenches of the logic |
| doc/ | design review and design failure notes |
