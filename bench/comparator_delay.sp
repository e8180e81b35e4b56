comparator_delay
* ----------------------------------------------------------------------
* comparator_delay.sp  Comparator decision time at 2 mV overdrive
* ----------------------------------------------------------------------
* Gear integration, because the trapezoidal rule stops on a too small
* timestep at the strobe edges.
.option num_threads=1 method=gear

* -- Test position ------------------------------------------------------
* Taps at vcm +- tap through the ladder's 2 kohm and 0.5 pF, the signal
* gates on a top-plate-like 1 kohm and 2 pF, the next stage an inverter.
.subckt delay_case vdd tap=0 vin=0 bits=0
vrp     rp_source  0          {vcm + tap}
rrp     rp_source  refp       2k
crp     refp       0          0.5p
vrn     rn_source  0          {vcm - tap}
rrn     rn_source  refn       2k
crn     refn       0          0.5p

vip     ip_source  0          {vcm + vin/2}
rip     ip_source  inp        1k
cip     inp        0          2p
vin     in_source  0          {vcm - vin/2}
rin     in_source  inn        1k
cin     inn        0          2p

vclk    clk_source 0          pulse(0 {vdd} 0.5n 50p 50p 8n 20n)
rclk    clk_source clk        100
vcal    cal        0          0
vtrim   trim       0          {bits*vdd}

xdut inp inn refp refn cal clk trim trim trim trim trim outp outn vdd 0 fosra_comparator

xlpp outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn outp_b outp 0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlnp outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn outn_b outn 0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwp     outp       0          2f
cwn     outn       0          2f

bfirst  first      0          v = max(v(outp), v(outn))
.ends

* -- Supply -------------------------------------------------------------
vsupply vdd        0          {vdd}

* -- Positions ----------------------------------------------------------
* k = 4 (threshold 0) and k = 7 (threshold 375 mV), trim codes 0 and 31,
* each at the trip point found below plus and minus 2 mV.
.param offset1=0 offset2=0 offset3=0 offset4=0
.param offset5=0 offset6=0 offset7=0 offset8=0

x1 vdd delay_case tap=0      vin={offset1}         bits=0
x2 vdd delay_case tap=0      vin={offset2}         bits=0
x3 vdd delay_case tap=0      vin={offset3}         bits=1
x4 vdd delay_case tap=0      vin={offset4}         bits=1
x5 vdd delay_case tap=0.1875 vin={0.375+offset5}   bits=0
x6 vdd delay_case tap=0.1875 vin={0.375+offset6}   bits=0
x7 vdd delay_case tap=0.1875 vin={0.375+offset7}   bits=1
x8 vdd delay_case tap=0.1875 vin={0.375+offset8}   bits=1

.save v(vdd)
+ v(x1.clk) v(x2.clk) v(x3.clk) v(x4.clk) v(x5.clk) v(x6.clk) v(x7.clk) v(x8.clk)
+ v(x1.first) v(x2.first) v(x3.first) v(x4.first)
+ v(x5.first) v(x6.first) v(x7.first) v(x8.first)
+ v(x1.outp) v(x2.outp) v(x3.outp) v(x4.outp)
+ v(x5.outp) v(x6.outp) v(x7.outp) v(x8.outp)

.control
* -- Trip points --------------------------------------------------------
* Bisect the four position and code pairs together on a single strobe,
* because a trim code moves the threshold by up to 16 steps.
set low1 = -0.1
set low3 = -0.1
set low5 = -0.1
set low7 = -0.1
set high1 = 0.1
set high3 = 0.1
set high5 = 0.1
set high7 = 0.1
repeat 15
  let middle = ($low1 + $high1)/2
  set middle1 = "$&middle"
  let middle = ($low3 + $high3)/2
  set middle3 = "$&middle"
  let middle = ($low5 + $high5)/2
  set middle5 = "$&middle"
  let middle = ($low7 + $high7)/2
  set middle7 = "$&middle"
  alterparam offset1 = $middle1
  alterparam offset3 = $middle3
  alterparam offset5 = $middle5
  alterparam offset7 = $middle7
  reset
  tran 10p 4n
  let half = v(vdd)[0]/2
  meas tran sample1 find v(x1.outp) at=3.8n
  meas tran sample3 find v(x3.outp) at=3.8n
  meas tran sample5 find v(x5.outp) at=3.8n
  meas tran sample7 find v(x7.outp) at=3.8n
  if sample1 > half
    set high1 = "$middle1"
  else
    set low1 = "$middle1"
  end
  if sample3 > half
    set high3 = "$middle3"
  else
    set low3 = "$middle3"
  end
  if sample5 > half
    set high5 = "$middle5"
  else
    set low5 = "$middle5"
  end
  if sample7 > half
    set high7 = "$middle7"
  else
    set low7 = "$middle7"
  end
  destroy all
end

* -- Decision at 2 mV overdrive ------------------------------------------
let trip = 1000*($low1 + $high1)/2
echo "trip_k4_code0_mv = $&trip"
let trip = 1000*($low3 + $high3)/2
echo "trip_k4_code31_mv = $&trip"
let trip = 1000*($low5 + $high5)/2
echo "trip_k7_code0_mv = $&trip"
let trip = 1000*($low7 + $high7)/2
echo "trip_k7_code31_mv = $&trip"

let value = ($low1 + $high1)/2 + 2m
alterparam offset1 = $&value
let value = ($low1 + $high1)/2 - 2m
alterparam offset2 = $&value
let value = ($low3 + $high3)/2 + 2m
alterparam offset3 = $&value
let value = ($low3 + $high3)/2 - 2m
alterparam offset4 = $&value
let value = ($low5 + $high5)/2 + 2m
alterparam offset5 = $&value
let value = ($low5 + $high5)/2 - 2m
alterparam offset6 = $&value
let value = ($low7 + $high7)/2 + 2m
alterparam offset7 = $&value
let value = ($low7 + $high7)/2 - 2m
alterparam offset8 = $&value
reset
tran 2p 8n

let half = v(vdd)[0]/2
meas tran delay1 trig v(x1.clk) val=$&half rise=1 targ v(x1.first) val=$&half rise=1
meas tran delay2 trig v(x2.clk) val=$&half rise=1 targ v(x2.first) val=$&half rise=1
meas tran delay3 trig v(x3.clk) val=$&half rise=1 targ v(x3.first) val=$&half rise=1
meas tran delay4 trig v(x4.clk) val=$&half rise=1 targ v(x4.first) val=$&half rise=1
meas tran delay5 trig v(x5.clk) val=$&half rise=1 targ v(x5.first) val=$&half rise=1
meas tran delay6 trig v(x6.clk) val=$&half rise=1 targ v(x6.first) val=$&half rise=1
meas tran delay7 trig v(x7.clk) val=$&half rise=1 targ v(x7.first) val=$&half rise=1
meas tran delay8 trig v(x8.clk) val=$&half rise=1 targ v(x8.first) val=$&half rise=1

* A positive overdrive must leave outp high, a negative one outp low.
meas tran level1 find v(x1.outp) at=7.5n
meas tran level2 find v(x2.outp) at=7.5n
meas tran level3 find v(x3.outp) at=7.5n
meas tran level4 find v(x4.outp) at=7.5n
meas tran level5 find v(x5.outp) at=7.5n
meas tran level6 find v(x6.outp) at=7.5n
meas tran level7 find v(x7.outp) at=7.5n
meas tran level8 find v(x8.outp) at=7.5n
let wrong = (level1 lt half) + (level2 gt half) + (level3 lt half) + (level4 gt half)
let wrong = wrong + (level5 lt half) + (level6 gt half) + (level7 lt half) + (level8 gt half)

* -- Figures ------------------------------------------------------------
let nanoseconds = 1e9*delay1
echo "decision_k4_code0_up_ns = $&nanoseconds"
let nanoseconds = 1e9*delay2
echo "decision_k4_code0_down_ns = $&nanoseconds"
let nanoseconds = 1e9*delay3
echo "decision_k4_code31_up_ns = $&nanoseconds"
let nanoseconds = 1e9*delay4
echo "decision_k4_code31_down_ns = $&nanoseconds"
let nanoseconds = 1e9*delay5
echo "decision_k7_code0_up_ns = $&nanoseconds"
let nanoseconds = 1e9*delay6
echo "decision_k7_code0_down_ns = $&nanoseconds"
let nanoseconds = 1e9*delay7
echo "decision_k7_code31_up_ns = $&nanoseconds"
let nanoseconds = 1e9*delay8
echo "decision_k7_code31_down_ns = $&nanoseconds"
let worst = delay1
foreach name delay2 delay3 delay4 delay5 delay6 delay7 delay8
  if $name > worst
    let worst = $name
  end
end
let nanoseconds = 1e9*worst
echo "decision_ns = $&nanoseconds"
echo "wrong_decisions = $&wrong"
.endc

.end
