* adc_sine: FOSRA calibration then 64 coherent samples at bin 29
* ----------------------------------------------------------------------
* adc_sine.sp  Whole converter on a sine near Nyquist
* ----------------------------------------------------------------------
* 45.3125 MHz is bin 29 of 64 samples at 100 MS/s. Power is taken over the
* conversion cycles, after calibration, from vdd, vrefp and vrefn. The post
* script reads sine.txt and prints power_mw and sndr_transistor_db.

.param period   = 10n
.param t_hold0  = '120n + 25p'
.param amp      = 0.48
.param fin      = '29/64/period'
.param t_last   = 't_hold0 + 63*period'
.param t_stop   = 't_last + 35n'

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

* -- Differential sine from 50 ohm per side -----------------------------
* phase set so that sample n sits at amp*sin(2*pi*29*n/64 + 0.3)
bvinp vinp_s 0 v = {vcm} + {amp}/2*sin(2*pi*{fin}*(time - {t_hold0}) + 0.3)
bvinn vinn_s 0 v = {vcm} - {amp}/2*sin(2*pi*{fin}*(time - {t_hold0}) + 0.3)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* -- Window of valid codes ---------------------------------------------
vwin win 0 pwl(0 0 't_hold0 + 10n' 0 't_hold0 + 10.05n' 1 't_last + 20n' 1 't_last + 20.05n' 0)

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

.option num_threads=1 klu
.tran 100p {t_stop}
.control
* XSPICE lowers trtol to 1 for the whole circuit; the bridges have
* breakpoints of their own, so the analog default is kept
set xtrtol=7
save v(clk) v(rst_n) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(win) i(vsupply) i(vrefp_src) i(vrefn_src) v(vdd) v(vrefp_s) v(vrefn_s)
run
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(rst_n) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(win) i(vsupply) i(vrefp_src) i(vrefn_src) v(vdd) v(vrefp_s) v(vrefn_s)
.endc
.end
