comparator_trim
* ----------------------------------------------------------------------
* comparator_trim.sp  Comparator trip points against trim code
* ----------------------------------------------------------------------
* Gear integration, because the trapezoidal rule stops on a too small
* timestep at the strobe edges.
.option num_threads=1 method=gear

* -- Ramp ---------------------------------------------------------------
* Each position ramps its differential input by 0.3 mV a strobe through
* a 30 mV window placed around the trip point of its code at every corner
* (-30 to -39, 2 to 3 and 32 to 43 mV for codes 0, 16 and 31).
.param period   = 10n
.param duration = 1.02u
.param slope    = 0.3m/10n
.param low0     = -0.050
.param low16    = -0.012
.param low31    = 0.020
.param lowcal   = -0.300
.param slopecal = 0.6/1u

* -- Test position ------------------------------------------------------
* Taps at vcm +- tap through the ladder's 2 kohm and 0.5 pF, the signal
* gates on a top-plate-like 1 kohm and 2 pF, the next stage 5 fF.
.subckt trim_case vdd tap=0 start=0 rate=0 calv=0 b4=0 b3=0 b2=0 b1=0 b0=0
vrp     rp_source  0          {vcm + tap}
rrp     rp_source  refp       2k
crp     refp       0          0.5p
vrn     rn_source  0          {vcm - tap}
rrn     rn_source  refn       2k
crn     refn       0          0.5p

vip     ip_source  0          pwl(0 {vcm + start/2} {duration} {vcm + (start + rate*duration)/2})
rip     ip_source  inp        1k
cip     inp        0          2p
vin     in_source  0          pwl(0 {vcm - start/2} {duration} {vcm - (start + rate*duration)/2})
rin     in_source  inn        1k
cin     inn        0          2p

vclk    clk_source 0          pulse(0 {vdd} 0.5n 50p 50p {period/2 - 50p} {period})
rclk    clk_source clk        100
vcal    cal        0          {calv*vdd}
vt4     trim4      0          {b4*vdd}
vt3     trim3      0          {b3*vdd}
vt2     trim2      0          {b2*vdd}
vt1     trim1      0          {b1*vdd}
vt0     trim0      0          {b0*vdd}

xdut inp inn refp refn cal clk trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 fosra_comparator
cwp     outp       0          5f
cwn     outn       0          5f
.ends

* -- Positions ----------------------------------------------------------
vs1 supply1 0 {vdd}
vs2 supply2 0 {vdd}
vs3 supply3 0 {vdd}
vs4 supply4 0 {vdd}
vs5 supply5 0 {vdd}
vs6 supply6 0 {vdd}

x1 supply1 trim_case tap=0      start={low0}           rate={slope}
x2 supply2 trim_case tap=0      start={low16}          rate={slope}       b4=1
x3 supply3 trim_case tap=0      start={low31}          rate={slope}       b4=1 b3=1 b2=1 b1=1 b0=1
x4 supply4 trim_case tap=0.1875 start={0.375+low16}    rate={slope}       b4=1

* Calibration mode: the signal gates sit on the taps, so a nominal
* comparator decides high at code 15 and low at code 16 whatever the
* input does.
x5 supply5 trim_case tap=0      start={lowcal}         rate={slopecal}    calv=1 b3=1 b2=1 b1=1 b0=1
x6 supply6 trim_case tap=0      start={-lowcal}        rate={-slopecal}   calv=1 b4=1

.save v(x1.outp) v(x2.outp) v(x3.outp) v(x4.outp) v(x5.outn) v(x6.outp) i(vs2)
* The step is held at 0.1 ns because a 1 ns step moved the mid-code trip
* point by up to 3 mV and flipped the marginal calibration decisions.
.tran 0.1n {duration}

* -- Trip points --------------------------------------------------------
* The trip point is taken halfway between the strobe that first decides
* high and the one before it.
.meas tran flip0    when v(x1.outp)='vdd/2' rise=1
.meas tran flip16   when v(x2.outp)='vdd/2' rise=1
.meas tran flip31   when v(x3.outp)='vdd/2' rise=1
.meas tran flipk7   when v(x4.outp)='vdd/2' rise=1
.meas tran trip_code0_mv    param='1000*(low0 + slope*(flip0 - period/2))'
.meas tran trip_code16_mv   param='1000*(low16 + slope*(flip16 - period/2))'
.meas tran trip_code31_mv   param='1000*(low31 + slope*(flip31 - period/2))'
.meas tran trip_k7_code16_mv param='1000*(low16 + slope*(flipk7 - period/2))'
* A trip below its window flips on the first strobes and would read as the
* window's edge, so such a run reports a step far above any limit.
.meas tran window_ok        param='(flip0 > 2*period) * (flip16 > 2*period) * (flip31 > 2*period) * (flipk7 > 2*period)'
.meas tran trim_step_mv     param='window_ok > 0.5 ? (trip_code31_mv - trip_code0_mv)/31 : 1e6'
.meas tran trim_range_mv    param='(trip_code31_mv - trip_code0_mv)/2'

* -- Calibration mode ---------------------------------------------------
.meas tran cal15_outn  max v(x5.outn) from=5n to={duration}
.meas tran cal16_outp  max v(x6.outp) from=5n to={duration}
.meas tran cal_errors  param='(cal15_outn > vdd/2) + (cal16_outp > vdd/2)'

* -- Power --------------------------------------------------------------
.meas tran supply_current avg i(vs2) from=0.2n to={duration - 9.8n}
.meas tran power_uw param='-1e6*supply_current*vdd'

.end
