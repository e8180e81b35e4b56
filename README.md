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
ngspice through `signoff run` in one `.ci/run` on a clean clone (commit b44c1f1), unless the last column names another
run. No layout exists yet. The first eight rows are the specification's, the others the project's own, and
signoff/pending lists every row that is not met or not yet built, with its reason. The CDAC settling and the residue
at the fine strobe are taken with 70 fF on each plate in place of the comparators, which front_end shows to be
optimistic at ss_cold (signoff/pending).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Missing codes, ramp 1 and ramp 2 | 0 | 0, 0 | 1, 0 (not met) | 1, 2 (not met) | adc_ramp (signoff sim at b4981bb) |
| Calibration length | 48 cycles | 46 | 46 | 46 | adc_ramp |
| Power, supply and references | 2.0 mW | 1.91 mW |  |  | adc_sine (signoff sim at b4981bb) |
| SNDR on transistors, 45.3 MHz | (model row: 34 dB) | 37.5 dB | | | adc_sine (signoff sim at b4981bb) |
| Decision time at 2 mV, worst trim code | 2 ns | 0.91 ns | 1.11 ns | 0.80 ns | comparator_delay |
| Trimmed offset against its own taps, plates at the taps' common mode, 20 mismatch samples | 3 mV | 2.37 mV | 1.99 mV | 2.45 mV | comparator_offset with the decision grid (.ci/run at c1f2bbb, note 46) |
| Untrimmed offset, 20 samples, range of the worst comparator | reported | 6.9 to 22.8 mV | 7.7 to 27.1 mV | 10.0 to 22.1 mV | comparator_offset with the decision grid (.ci/run at c1f2bbb, note 46) |
| Sampler third harmonic, 45.3 MHz | -40 dBc | -49.5 dBc | -48.7 dBc | -62.2 dBc | sampler_ron (signoff sim at b4981bb) |
| Sampler on-resistance, 0.75 to 1.25 V | 150 Ω | 73 Ω | 107 Ω | 28 Ω | sampler_ron |
| Trim step at k = 4 | 1.8 to 3.0 mV | 2.26 mV | 1.98 mV | 2.64 mV | comparator_trim |
| Comparator noise, .noise estimate | 1.0 mV rms | 1.08 mV (not met) | 1.06 mV (not met) | 0.90 mV | comparator_noise |
| Ladder tap error, static | 0.5 mV | 0.45 mV | 0.42 mV | 0.48 mV | ladder_taps |
| Ladder current | 125 µA | 100 µA | 90 µA | 112 µA | ladder_taps |
| CDAC step against a straight line | 1 mV | 0.061 mV | 0.048 mV | 0.066 mV | cdac_step (signoff sim at b4981bb) |
| CDAC settling to 0.5 mV, 70 fF load | 1.3 ns | 0.68 ns | 0.97 ns | 0.54 ns | cdac_step |
| CDAC step against the coarse tap spacing | ±0.3% | -1.1% (not met) | +5.5% (not met) | -6.8% (not met) | front_end (signoff sim at b4981bb) |
| Plate common mode at the coarse strobe | 6.15 ± 1 mV | 0.12 mV (not met) | -4.25 mV (not met) | 0.03 mV (not met) | front_end (signoff sim at b4981bb) |
| Plate common mode 0.3 ns after it | 3.76 ± 1 mV | 3.53 mV | -0.48 mV (not met) | 7.74 mV (not met) | front_end (signoff sim at b4981bb) |
| Plate common mode at the fine strobe | -0.07 ± 1 mV | -0.74 mV | -2.82 mV (not met) | 1.76 mV (not met) | front_end (signoff sim at b4981bb) |
| Plate common mode 0.3 ns after the fine strobe | 1.31 ± 1 mV | 0.54 mV | -1.94 mV (not met) | 2.66 mV (not met) | front_end (signoff sim at b4981bb) |
| Clock non-overlap | 150 ps | 203 ps | 274 ps | 158 ps | clockgen_timing (signoff sim at b4981bb) |
| Coarse time-out | 2.0 ns | 1.25 ns | 1.56 ns | 1.14 ns | clockgen_timing |
| Code errors at the time-out, 2 mV overdrive | 0 | 0 | 0 | 0 | clockgen_timing |
| Last 2 mV coarse output before subtract | 0.15 ns | 0.32 ns | 0.36 ns | 0.34 ns | clockgen_timing (signoff sim at b4981bb) |
| Residue at the fine strobe, 70 fF load | 0.5 mV | 0.31 mV | 0.30 mV | 0.25 mV | clockgen_timing (signoff sim at b4981bb) |
| Fine decision to capture | 0.5 ns | 1.55 ns | 0.64 ns | 1.96 ns | clockgen_timing |
| Clock generator power | 250 µW | 158 µW |  |  | clockgen_timing |
| Coarse code errors | 0 | 0 | 0 | 0 | coarse_logic |
| Late coarse comparator, input within 10 µV of a threshold | 1 LSB | | 0 LSB | | late_comparator (`make late`, commit 622030d) |

In conversion the outer coarse thresholds move with the plates' common mode, which the trimmed-offset row holds at the
taps': at tt they move outward by about 0.11 LSB (1.7 mV) for each millivolt that the coarse taps' common mode rises
toward the plates' (``adc_edges``, schematic, the placements of doc/failures.rst, note 45).

At tt the converter keeps every code at 1.7, 1.8 and 1.9 V (`make supply` and ``adc_ramp``), and in 19 of the 20 ramps
of ten mismatch samples (`make mismatch`); ramp 2 of sample 4 stopped with a time step too small and kept every code
when run by hand with reltol 0.9e-3. The sampler holds the plates' common mode at the coarse strobe within 1.1 mV from
1.7 to 1.9 V, and with the decision grid the coarse thresholds stay within 0.23 LSB of the fine stage's hand-over there
(``adc_edges``, doc/failures.rst, note 47). At ss_cold and ff_hot the converter loses codes at the coarse transitions,
because the held-domain CDAC step moves by about ±6% over the corners against the taps (note 26). The trimmed offset is
met at every corner, the worst 0.55 mV inside the limit (ff_hot sample 6). The offset bench holds the time step to 40 ps
over the first 0.6 ns of each decision, because with 100 ps steps an outer coarse comparator's trip point moved by up to
3.7 mV with the simulator's tolerance and another host read 3.62 mV at tt sample 15 (note 46); with the grid, twenty
samples at tt run with reltol 1e-3 and 0.9e-3 gave each sample's worst within 0.27 mV, while 2 of 280 trim codes moved
by one step and 4 trip points by 0.77 to 1.12 mV. The other benches that take decisions, apart from ``adc_edges``, still
step up to 100 ps there (signoff/pending, decision_time_step). Runs outside CI are recorded in section 2 (input common
mode), in doc/failures.rst (`make supply`, `make mismatch` and `make edges`, notes 45 and 47, `make votes`, note 32, and
`make crossed`, notes 37 and 41), in doc/design_review.rst (S4: at commit 20d5353 the two mismatch samples then run
converted without a missing code after calibration and lost 2 to 4 codes a ramp with calibration held off) and in
doc/timing.rst (`make late`).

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
at tt and 1.8 V (``make vcm``, schematic, commit 096a2bf, before the sampler of note 47, and not run since). Every code came at 0.9975 V and at 1.0025 V, while 0.995 V
lost codes 7, 15 and 48 and 1.005 V lost codes 16, 47 and 55, so the tolerance is at least ±2.5 mV and less than
±5 mV about 1.0 V (doc/failures.rst, note 45).

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | input, 1.0 Vpp differential about vcm = 1.0 V, from 50 Ω per side; common mode 1.0 V within ±2.5 mV; at tt a code is lost 5 mV either side |
| vrefp, vrefn | in | reference, 1.5 V and 0.5 V, from 10 Ω each |
| clk | in | 100 MHz sample clock, 50% duty |
| rst_n | in | reset, active low, starts calibration on release |
| dout[5:0] | out | output code, offset binary, registered on clk rise |
| done | out | calibration finished |
| vdd, vss | supply | 1.7 V to 1.9 V |

## 3 Run times

The CPU time of the whole of `.ci/run` on a clean clone, with ../shared beside it and an empty HOME, is given by
`time` as user and system time. The machine had 8 cores, shared with no other run, and the per-bench figures below are
the sums of the wall time of each run folder, which for single-threaded runs on free cores is close to their CPU time.
The same benches ran up to 1.8 times slower in the second run, as comparator_delay shows, because the host itself
was loaded. The run at b44c1f1 also had 8 cores, and there the same whole-converter runs took less than half as long
as in the earlier runs.

| Run | CI at 8ac7a54 | CI at 73f46b3 | CI at f1c5a13 | CI at b44c1f1 | CI at c1f2bbb |
|---|---|---|---|---|---|
| Whole `.ci/run`, user and system | 185 CPU-minutes, 26 min wall | 214 CPU-minutes, 28 min wall | 179 CPU-minutes, 24 min wall | 82 CPU-minutes, 11 min wall | 139 CPU-minutes, 18.5 min wall |
| comparator_offset, 60 runs | 91 min, 18 cycles | 114 min, 17 cycles | 94 min, 17 cycles | 41 min, 17 cycles | 76 min, 17 cycles, 40 ps grid |
| adc_ramp, 6 runs | 60 min | 66 min | 58 min | 26 min | 43 min |
| adc_sine, 1 run | 10 min | 11 min | 10 min | 4.5 min | 6.7 min |
| comparator_trim, 3 runs | 10.0 min, 202 cycles | 4.7 min, 102 cycles | 3.5 min, 102 cycles | 2.4 min, 102 cycles | 2.9 min, 102 cycles |
| clockgen_timing, 3 runs | 4.9 min | 4.8 min | 4.7 min | 2.2 min | 2.9 min |
| comparator_delay, 3 runs | 3.5 min | 6.3 min | 3.7 min | 2.3 min | 2.8 min |
| front_end, cdac_step, coarse_logic, 3 runs each | 5.4 min | 6.2 min | 4.9 min | 3.1 min | 4.2 min |
| comparator_noise, sampler_ron, ladder_taps, 3 runs each | 0.3 min | 0.4 min | 0.4 min | 0.2 min | 0.4 min |

The run at f1c5a13 took 179 CPU-minutes against the budget of 180, and a fourth run at 1cf2ce9, whose change from
f1c5a13 is in documents only, took 165 CPU-minutes (163 min user, 1.8 min system, 22 min wall). The run at b44c1f1
took 82 CPU-minutes (81.2 min user, 1.2 min system), with the same benches apart from the ladder's placed values, on
the faster host. The run at c1f2bbb, the first with the offset bench's 40 ps grid (doc/failures.rst, note 46), took 139
CPU-minutes (137.3 min user, 1.8 min system) on the same host, where the whole-converter runs took a half to two thirds
longer than at b44c1f1 with the same decks, as the host's load varied. On a host like the earlier one the margin is
smaller than the spread between runs, so the budget stays listed in signoff/pending. The offset bench and the whole-converter benches take about 85% of the time, each
limited by the 100 ps largest step that the decisions need (doc/failures.rst, notes 30 and 33), with the offset
bench's steps inside each decision cut to 40 ps (note 46), and the changes of note 38 took about a quarter from the
offset bench and a sixth from the whole-converter runs. A CI machine with 2 cores would need about 85 to 110 minutes
for the whole run on the earlier host and about 70 minutes at the load of the run at c1f2bbb.

## 4 Tap placement

The sampler's charge injection scales the held input by about 1.08, and the coarse comparators' gate charge scales it
by 0.96 at the coarse decision. Both were measured on the whole converter at tt with a staircase of held inputs, and
the coarse taps are placed at 1.040 of their nominal values and 3.0 mV above vmid (cpK and cnK at vmid + 3.0 mV ± K ×
64.85 mV). The fine taps sit at one eighth of the coarse step (fpJ and fnJ at vmid ± J × 8.11 mV), because the six
resistors between fn3 and fp3 are each an eighth of a coarse resistor; the five eighth-segments from cn1 to fn3 are
0.845 µm shorter and the five from fp3 to cp1 as much longer, which lifts the coarse taps and leaves the fine taps in
place. Each CDAC's fixed capacitor is one unit and a 3.0 µm trim unit, which with the sampler's C3 and C4 puts the
held-domain step 1.1% below the coarse tap spacing at tt (``front_end``, schematic, signoff sim at b4981bb). The step moves to +5.4% at ss_cold and
-6.5% at ff_hot, because the comparators' gates and the sampler do not follow the MIM corner, and doc/failures.rst,
note 26, gives the attempts and the changes that the plan would need. Keeping the comparators' gates off the plates
while the CDAC switches held the step within ±0.25% of its centre over the corners in copies of the circuit, and two
copies converted both ramps without a missing code at tt, ss_cold and ff_hot, the second with the hold margin still
met. The scheme is not built in yet, because it moves the plate common mode at the coarse strobe at ss_cold out of its
row and still loses codes at the crossed corners, and its review found cases that it leaves open (note 44 and
doc/design_review.rst, section 5).

The coarse comparators stay decided through the fine decision and reset with the fine comparators at clk rise
(doc/timing.rst). The coarse taps' common mode sits 3.0 mV above vmid. The plates rise through the coarse decision,
from 0.12 mV against vmid at the coarse strobe to 3.53 mV 0.3 ns later at tt, and within 0.1 mV of that at 1.7 V and
1.9 V (``front_end``, signoff sim at b4981bb), because the sampler's C3 and C4 cancel the supply's pull on the NMOS
channel charge (doc/failures.rst, note 47). With the decision grid the coarse thresholds sit within 0.19 LSB of the fine
stage's hand-over at tt and 1.8 V, and within 0.23 LSB at 1.7 V and 1.9 V for k = 1, 2, 6 and 7 (``adc_edges``).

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
