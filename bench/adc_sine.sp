* adc_sine: FOSRA calibration then 64 coherent samples at bin 29
* ----------------------------------------------------------------------
* adc_sine.sp  Whole converter on a sine near Nyquist
* ----------------------------------------------------------------------
* 45.3125 MHz is bin 29 of 64 samples at 100 MS/s. Power is taken over the
* conversion cycles, after calibration, from vdd, vrefp and vrefn. The post
* script reads sine.txt and prints power_mw and sndr_transistor_db.

.param period    = 10n
.param amp       = 0.48
.param fin       = '29/64/period'

* Calibration takes 5 x VOTES + 1 cycles from the reset release, so the
* run follows done: the codes count from the first hold after done and the
* run stops once the last code is out. The limit covers nine votes.
.param t_limit   = '25n + 46*period + 64*period + 40n'

* elapsed counts the time since done rose, 1 V per us, from the release of
* rst_n on, because the controller's outputs are primed high within reset.
* done rises 0.1 to 0.3 ns after a clk rise, so the first hold comes 5 ns
* later and a code leaves the register 15 ns after its hold. The window
* edges fall midway between clk rises, and the run ends 1 ns after the clk
* rise that follows the last code.
.param first_us  = '5n*1e6'
.param open_us   = '15n*1e6'
.param close_us  = '(63*period + 25n)*1e6'
.param end_us    = '(63*period + 31n)*1e6'
.param done_low  = '0.1*vdd'
.param done_span = '0.8*vdd'
.param fin_us    = 'fin*1e-6'
.param hold0_us  = '(8*period + 25p)*1e6'

* -- Supplies and references -------------------------------------------
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* -- Clock and reset ----------------------------------------------------
vclk clk_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 22.5n 0 22.55n {vdd})
rrst rst_s rst_n 50

* -- Time since done, 1 V per us ----------------------------------------
* The current follows done from 10% to 90% of its swing, which keeps the
* operating point at 0 V and counts its 50% crossing.
belapsed 0 elapsed i = 1e-6*min(max((v(done) - {done_low})/{done_span}, 0), 1)*min(max((v(rst_n) - {done_low})/{done_span}, 0), 1)
celapsed elapsed 0 1p
* DC path for the operating point, 1 s time constant
relapsed elapsed 0 1T

* -- Differential sine from 50 ohm per side -----------------------------
* The sine runs from the start, with sample n held at 80 ns + n periods at
* amp*sin(2*pi*29*n/64 + 0.3). The 64 samples from any first hold take
* every phase of that set once, in a rotated order, so a longer calibration
* leaves the spectrum as it is.
bvinp vinp_s 0 v = {vcm} + {amp}/2*sin(2*pi*{fin_us}*(time*1e6 - {hold0_us}) + 0.3)
bvinn vinn_s 0 v = {vcm} - {amp}/2*sin(2*pi*{fin_us}*(time*1e6 - {hold0_us}) + 0.3)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* -- Window of valid codes and end of run ---------------------------------
bwin win 0 v = v(elapsed) > {open_us} && v(elapsed) < {close_us} ? 1 : 0
bend end 0 v = v(elapsed) > {end_us} ? 1 : 0

* -- Converter ----------------------------------------------------------
.model fosra_ctrl_model d_cosim simulation="$ROOT/build/rtl/fosra_ctrl_cosim.so" delay=1e-11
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

* Device bypass left every code and trim code of both ramps at tt as they
* were, for a sixth less CPU time (doc/failures.rst, note 38).
.option num_threads=1 klu bypass=1
.tran 100p {t_limit}
.control
* XSPICE lowers trtol to 1 for the whole circuit; the bridges have
* breakpoints of their own, so the analog default is kept
set xtrtol=7
save v(clk) v(rst_n) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(win) v(end) i(vsupply) i(vrefp_src) i(vrefn_src) v(vdd) v(vrefp_s) v(vrefn_s)
stop when v(end) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(rst_n) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(win) i(vsupply) i(vrefp_src) i(vrefn_src) v(vdd) v(vrefp_s) v(vrefn_s)
.endc
.end
