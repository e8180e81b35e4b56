* late_comparator: FOSRA input held at the k = 4 coarse threshold
* ----------------------------------------------------------------------
* late_comparator.sp  Output code with a late coarse comparator
* ----------------------------------------------------------------------
* After a one-vote calibration the input is searched, one hold a cycle, for
* the edge where the registered coarse code turns from 3 to 4. Near that
* edge comparator k = 4 resolves about as subtract rises, and every code
* must still read 31 or 32. Every hold lies within 8 mV of the edge, and
* late_error_lsb takes those within 10 uV.

.param period = 10n
.param t_stop = 296n

* -- Supplies and references -------------------------------------------
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* -- Clock and reset ----------------------------------------------------
* Holds start at every clk fall, 10 ns + k x 10 ns. Calibration ends at the
* clk rise of 75 ns.
vclk clk_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 22.5n 0 22.55n {vdd})
rrst rst_s rst_n 50

* -- Input from 50 ohm per side ------------------------------------------
* The control block sets both sides during each track phase.
vinp_src vinp_s 0 dc {vcm}
vinn_src vinn_s 0 dc {vcm}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* -- Converter ----------------------------------------------------------
.model fosra_ctrl_model d_cosim simulation="$ROOT/build/bench/fosra_ctrl_one_vote_cosim.so" delay=1e-11
.include $ROOT/netlist/fosra_adc.spice
xadc vinp vinn vrefp vrefn clk rst_n dout5 dout4 dout3 dout2 dout1 dout0 done vdd 0 fosra_adc
* output pads, load estimate
cload5 dout5 0 20f
cload4 dout4 0 20f
cload3 dout3 0 20f
cload2 dout2 0 20f
cload1 dout1 0 20f
cload0 dout0 0 20f
cloadd done  0 20f

.option num_threads=1 klu
.tran 100p {t_stop}
.control
set xtrtol=7
save v(clk) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.b2) v(xadc.t4) v(xadc.xfront.subtract) v(vinp_s) v(vinn_s)

* -- Search -------------------------------------------------------------
* Eighteen holds from 100 ns. The code of each hold is in the coarse
* register from its subtract to the next one, so it is read 6 ns after the
* hold, and the input for the next hold is set at the same stop.
set first_hold = 100e-9
set holds = 18
set low = -4e-3
set high = 4e-3
stop when time = 96e-9
run
let common = v(vinp_s)[0]
let half = 0.5 * vecmax(v(clk))
let done_now = v(done)[length(time) - 1]
if done_now < half
  echo "late_comparator: calibration not done at 96 ns"
  quit 1
end

let candidates = vector($holds)
let index = 0
while index < $holds
  let candidate = (($low) + ($high)) / 2
  let value = common + candidate / 2
  alter vinp_src dc = $&value
  let value = common - candidate / 2
  alter vinn_src dc = $&value
  let candidates[index] = candidate
  let next = $first_hold + index * 10n + 6n
  stop when time = $&next
  resume
  let coarse_msb = v(xadc.b2)[length(time) - 1]
  if coarse_msb > half
    set high = "$&candidate"
  else
    set low = "$&candidate"
  end
  let index = index + 1
end
resume

* An edge outside the window leaves one end where it started.
let threshold = (($low) + ($high)) / 2
if abs(threshold) gt 3.99e-3
  echo "late_comparator: no code edge within 4 mV of zero"
  quit 1
end

* -- Codes around the threshold -----------------------------------------
* A hold's code is read 24 ns after it, just before the clk rise after the
* one that registers it. Subtract and comparator k = 4 are taken at the
* first time point past half swing after each hold, so their difference is
* only as fine as the time step there (up to 100 ps).
let near_cycles = 0
let late_cycles = 0
let worst_error = 0
let worst_any = 0
let worst_late = -1
let index = 0
while index < $holds
  let candidate = candidates[index]
  let hold = $first_hold + index * 10n
  let read = hold + 24n
  meas tran code5 find v(dout5) at=$&read
  meas tran code4 find v(dout4) at=$&read
  meas tran code3 find v(dout3) at=$&read
  meas tran code2 find v(dout2) at=$&read
  meas tran code1 find v(dout1) at=$&read
  meas tran code0 find v(dout0) at=$&read
  let code = 32*(code5 gt half) + 16*(code4 gt half) + 8*(code3 gt half) + 4*(code2 gt half) + 2*(code1 gt half) + (code0 gt half)
  let error = min(abs(code - 31), abs(code - 32))
  let window = (time gt hold) * (time lt hold + 5n)
  let rising = window * (v(xadc.xfront.subtract) gt half)
  let subtract_at = vecmin(time * rising + (1 - rising))
  let rising = window * (v(xadc.t4) gt half)
  let comparator_at = vecmin(time * rising + (1 - rising))
  let resolved = comparator_at lt 1
  let late = (comparator_at - subtract_at) * resolved - (1 - resolved)
  let value = 1e6 * (candidate - threshold)
  if resolved
    let delay = 1e12 * late
    echo "hold $&index: $&value uV from the edge, code $&code, k = 4 high $&delay ps after subtract"
  else
    echo "hold $&index: $&value uV from the edge, code $&code, k = 4 not high"
  end
  let worst_any = max(worst_any, error)
  if abs(candidate - threshold) le 10e-6
    let near_cycles = near_cycles + 1
    let worst_error = max(worst_error, error)
  end
  if late gt 0
    let late_cycles = late_cycles + 1
  end
  let worst_late = max(worst_late, late)
  let index = index + 1
end

* -- Figures --------------------------------------------------------------
let value = 1e3 * threshold
echo "threshold_mv = $&value"
echo "near_cycles = $&near_cycles"
echo "late_cycles = $&late_cycles"
let value = 1e12 * worst_late
echo "latest_decision_ps = $&value"
if near_cycles < 1
  echo "late_comparator: no hold within 10 uV of the threshold"
  quit 1
end
echo "late_error_lsb = $&worst_error"
echo "code_error_lsb = $&worst_any"
.endc
.end
