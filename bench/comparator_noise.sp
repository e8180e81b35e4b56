comparator_noise
* ----------------------------------------------------------------------
* comparator_noise.sp  Input-referred comparator noise, a .noise estimate
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. The first
* stage is held at its operating point halfway through integration (strobe
* high, Di held at the level it passes then), and .noise gives the noise of
* the Di+ - Di- current referred to the differential input. The first stage
* integrates that current for the time Ti it takes Di to fall to half the
* supply, so the post script weights the input-referred density with
* sinc^2(pi f Ti) from 1 MHz up, and so leaves out drift slower than a
* search. The latch after the first stage is left out.
*
* VOTES of fosra_ctrl follows from the worst corner. The schematic gave
* noise_mv_rms = 1.08 at tt (k = 7), 1.06 at ss_cold and 0.90 at ff_hot.
* A decision 1.5 mV from the trip point is then reversed with
* p = Q(1.5 / 1.08) = 0.082, and a majority of V votes with
* P(V) = sum over k > V/2 of C(V, k) p^k (1 - p)^(V - k). With a step above
* 1.5 mV at most two trial codes of a five-bit search lie within 1.5 mV of
* the trip point, so 2 P(V) must stay below 1e-3:
*   V = 7: P = 1.27e-3, 2 P = 2.5e-3
*   V = 9: P = 3.46e-4, 2 P = 6.9e-4
* VOTES = 9, and calibration takes 5 x 9 + 1 = 46 of the 48 cycles.

.option num_threads=1
.param vhold = 1.3
.param tap4  = 0
.param tap7  = 0.1946

vsupply vdd 0 {vdd}
vcm     cm  0 {vcm}
vdiff   ndiff 0 dc 0 ac 1

* -- Integration time ------------------------------------------------------
* One strobe at k = 4 and code 16, each input and tap behind its own
* source impedance.
.subckt timing_case vdd cm tap=0
vrp     rp_s 0 {vcm + tap}
rrp     rp_s refp 3k
crp     refp 0 0.5p
vrn     rn_s 0 {vcm - tap}
rrn     rn_s refn 3k
crn     refn 0 0.5p
vip     ip_s 0 {vcm + tap}
rip     ip_s inp 1k
cip     inp  0 0.3p
vin     in_s 0 {vcm - tap}
rin     in_s inn 1k
cin     inn  0 0.3p
vclk    clk_s 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
rclk    clk_s clk 100
vt4     t4 0 {vdd}
vt0     t0 0 0
xdut inp inn refp refn 0 clk t4 t0 t0 t0 t0 outp outn vdd 0 fosra_comparator
cwp     outp 0 5f
cwn     outn 0 5f
.ends

xt4 vdd cm timing_case tap={tap4}
xt7 vdd cm timing_case tap={tap7}

* -- First stage at its operating point ------------------------------------
* The strobe is held high and Di+ and Di- are held at vhold through
* sources whose currents, as voltages, form the output.
.subckt noise_case vdd cm ndiff tap=0
einp    inp  cm ndiff 0 0.5
einn    inn  cm ndiff 0 -0.5
vrp     refp cm {tap}
vrn     refn cm {-tap}
* the tap offsets ride on the inputs too, so the case sits at its threshold
vip     inp_t inp {tap}
vin     inn_t inn {-tap}
vt4     t4 0 {vdd}
vt0     t0 0 0
xdut inp_t inn_t refp refn 0 vdd t4 t0 t0 t0 t0 outp outn vdd 0 fosra_comparator
vdip    xdut.di_p 0 {vhold}
vdin    xdut.di_n 0 {vhold}
hp      np 0 vdip 1
hn      nn 0 vdin 1
eout    out 0 np nn 1
.ends

xn4 vdd cm ndiff noise_case tap={tap4}
xn7 vdd cm ndiff noise_case tap={tap7}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

tran 5p 4n
let half = v(vdd)[0]/2
meas tran strobe4 when v(xt4.clk)=$&half rise=1
meas tran fall4 when v(xt4.xdut.di_p)=$&half fall=1
meas tran strobe7 when v(xt7.clk)=$&half rise=1
meas tran fall7 when v(xt7.xdut.di_p)=$&half fall=1
let integration4 = 1e9*(fall4 - strobe4)
let integration7 = 1e9*(fall7 - strobe7)
let middle = (fall4 + strobe4)/2
meas tran level4 find v(xt4.xdut.di_p) at=$&middle
echo "integration_k4_ns = $&integration4"
echo "integration_k7_ns = $&integration7"
echo "di_hold_v = $&level4"
alterparam vhold = $&level4
reset

* each noise run leaves its densities in the plot before the current one
noise v(xn4.out) vdiff dec 20 1meg 20g
setplot noise1
wrdata noise_k4.txt inoise_spectrum
noise v(xn7.out) vdiff dec 20 1meg 20g
setplot noise3
wrdata noise_k7.txt inoise_spectrum
.endc

.end
