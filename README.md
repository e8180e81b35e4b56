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
ngspice through `signoff sim` at the corner named. No layout exists yet. The limits of the first nine rows are the specification's, the
others are the project's own budgets, and signoff/pending lists every row that is not met or not yet built.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| Missing codes, ramp 1 and ramp 2 | 0 | 0 and 0 | adc_ramp, tt |
| Missing codes, ramp 1 and ramp 2, other corners | 0 | 28 and 28 / 3 and 4, not met | adc_ramp, ss_cold / ff_hot |
| Calibration length | 48 cycles | 6 cycles | adc_ramp, tt / ss_cold / ff_hot |
| Power, supply and references | 2.0 mW | 1.34 mW | adc_sine, tt |
| SNDR on transistors, 45.3 MHz | (model row: 34 dB) | 36.3 dB | adc_sine, tt |
| Decision time at 2 mV, worst trim code | 2 ns | 1.28 / 1.62 / 1.13 ns | comparator_delay, tt / ss_cold / ff_hot |
| Trimmed offset, fourteen positions, no mismatch | 3 mV | 2.53 mV | comparator_offset, tt |
| Trimmed offset, 20 mismatch samples a corner | 3 mV | not met: 15 / 13 / 2 samples leave a comparator beyond 8 mV | comparator_offset, tt / ss_cold / ff_hot |
| Untrimmed offset, 32 trip points (4 samples of 8 cells at k = 4) | reported | 7.4 mV rms | a mismatch deck kept outside the repository, tt |
| Trim step | 1.8 to 5 mV | 2.91 / 2.62 / 3.31 mV | comparator_trim, tt / ss_cold / ff_hot |
| Sampler on-resistance, 0.75 to 1.25 V | 150 Ω | 73 / 107 / 28 Ω | sampler_ron, tt / ss_cold / ff_hot |
| Sampler third harmonic, 45.3 MHz | -40 dBc | -49.9 / -49.3 / -61.9 dBc | sampler_ron, tt / ss_cold / ff_hot |
| Ladder tap error, static | 0.5 mV | 0.43 / 0.41 / 0.46 mV | ladder_taps, tt / ss_cold / ff_hot |
| Ladder current | 125 µA | 100 / 90 / 112 µA | ladder_taps, tt / ss_cold / ff_hot |
| CDAC step, against a straight line | 1 mV | 0.048 mV worst | cdac_step, all three |
| CDAC settling to 1 mV | 1.3 ns | 0.95 ns worst | cdac_step, ss_cold |
| Clock non-overlap | 150 ps | 231 ps | clockgen_timing, tt |
| Coarse time-out | 2.0 ns | 1.60 / 2.35 / 1.20 ns, not met at ss_cold | clockgen_timing, tt / ss_cold / ff_hot |
| Clock generator power | 250 µW | 266 µW, not met | clockgen_timing, tt |

The transfer curve of both ramps is in doc/transfer_tt.png, written by `python3 -m measure.transfer` from the two
`adc_ramp` runs at tt.

The SNDR row of the specification is judged on the model, which comes with the third release, and so is the agreement
between model and transistors. The sampler, ladder and CDAC figures at ss_cold and ff_hot and the comparator figures
were taken with the block benches alone. The whole converter meets the tt rows. At ss_cold the fine decision ends after
the capture edge, and at ff_hot the tap scales set at tt leave codes at the coarse transitions (doc/failures.rst and
signoff/pending).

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

The ports of fosra_adc are given below. The input common-mode tolerance was measured with both ramps of
``adc_ramp`` at tt and vcm at 0.99 V and 1.01 V (``make vcm``, schematic). At 1.01 V ramp 1 missed codes 8, 16 and 24
and ramp 2 codes 39, 47 and 55, and at 0.99 V ramp 1 missed codes 7 and 15 (ramp 2 at 0.99 V stopped at the 30 minute
limit of one run, on a machine shared with other runs). A common mode 10 mV off is therefore outside the tolerance, which is not yet found.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | input, 1.0 Vpp differential about vcm = 1.0 V, from 50 Ω per side; common mode within less than ±10 mV of 1.0 V |
| vrefp, vrefn | in | reference, 1.5 V and 0.5 V, from 10 Ω each |
| clk | in | 100 MHz sample clock, 50% duty |
| rst_n | in | reset, active low, starts calibration on release |
| dout[5:0] | out | output code, offset binary, registered on clk rise |
| done | out | calibration finished |
| vdd, vss | supply | 1.7 V to 1.9 V |

## 3 Run times

The whole converter has about 1,700 transistors. With the KLU solver and the analog truncation tolerance kept (see
doc/failures.rst, note 1), one clock cycle costs about 10 s of CPU time at tt, measured over whole `adc_ramp` runs of
79 cycles. The CPU time of one run of each bench at tt is given below. The whole-converter benches fit the 20 minute
limit for one thread at tt, and the whole of `.ci/run` took 39 minutes of wall time on 8 cores, 38 of them in
`signoff run`.

| Bench | Cycles or span | CPU time at tt |
|---|---|---|
| adc_ramp, one ramp | 79 cycles | 13 min 20 s (ramp 1), 14 min 30 s (ramp 2) |
| adc_sine | 79 cycles | 13 min 54 s |
| comparator_offset, one run | 26 cycles | 3 min 40 s |
| comparator_delay | eight cells | 1 min 29 s |
| comparator_trim | four ramped cells and two in calibration | 4 min 0 s |
| cdac_step | eight front ends | 53 s |
| coarse_logic | fifteen cases | 41 s |
| sampler_ron, ladder_taps, clockgen_timing | block benches | 2 to 8 s each |

`signoff run` runs `comparator_offset` sixty times (twenty samples at three corners), which is most of the CI time.

## 4 Tap placement

The sampler's charge injection scales the held input by about 1.08, and the coarse comparators' gate charge scales it
by 0.96 at the coarse decision. Both were measured on the whole converter at tt with a staircase of held inputs, and
the coarse taps are placed at 1.040 of their nominal values (cpK and cnK at vmid ± K × 64.9 mV). The fine taps sit at
exactly one eighth of the coarse step (fpJ and fnJ at vmid ± J × 8.10 mV), because the sixteen resistors between cn1
and cp1 are equal, each an eighth of a coarse resistor. A staircase on the front end at tt found the fine thresholds
at 0.995 of their tap differences, so the fine comparators need no scale of their own now that the coarse
comparators precharge before the fine strobe. Each CDAC's fixed capacitor is three units and a 3.15 µm trim unit,
which puts the held-domain step 1.0% below the coarse tap spacing at tt (``front_end``). The step moves to +5.8% at
ss_cold and -6.5% at ff_hot, because the comparators' gates and the sampler do not follow the MIM corner, and
doc/failures.rst, note 26, gives the attempts and the changes that the plan would need.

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
