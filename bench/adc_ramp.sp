* adc_ramp: FOSRA calibration then one 64-sample half-range ramp
* ----------------------------------------------------------------------
* adc_ramp.sp  Whole converter, calibration and a slow ramp
* ----------------------------------------------------------------------
* Ramp 1 holds samples for codes 0..31, ramp 2 for codes 32..63, two a
* code, each a quarter LSB inside a code edge. The post script reads
* ramp.txt and prints missing_codes, cal_cycles and the trim codes.

.param period    = 10n
.param lsb       = '1.0/64'
.param v_first   = 'lsb*(32*(ramp - 1) - 31.75)'
.param v_last    = 'v_first + 63*0.5*lsb'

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
.param slope_us  = '0.5*lsb/period*1e-6'
.param logic_mid = 'vdd/2'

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

* -- Differential ramp from 50 ohm per side ------------------------------
* The ramp starts with the done delay after the first hold, so the samples
* sit 0.21 mV below their nominal values at tt.
bvd vd 0 v = min({v_first} + {slope_us}*max(v(elapsed) - {first_us}, 0), {v_last})
bvinp vinp_s 0 v = {vcm} + v(vd)/2
bvinn vinn_s 0 v = {vcm} - v(vd)/2
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* -- Window of valid codes and end of run ---------------------------------
bwin win 0 v = v(elapsed) > {open_us} && v(elapsed) < {close_us} ? 1 : 0
bend end 0 v = v(elapsed) > {end_us} ? 1 : 0

* -- Final trim codes, 1 V a step ---------------------------------------
btrim_c1 trim_c1 0 v = 16*(v(xadc.tr0_4_v) > {logic_mid}) + 8*(v(xadc.tr0_3_v) > {logic_mid}) + 4*(v(xadc.tr0_2_v) > {logic_mid}) + 2*(v(xadc.tr0_1_v) > {logic_mid}) + 1*(v(xadc.tr0_0_v) > {logic_mid})
btrim_c2 trim_c2 0 v = 16*(v(xadc.tr1_4_v) > {logic_mid}) + 8*(v(xadc.tr1_3_v) > {logic_mid}) + 4*(v(xadc.tr1_2_v) > {logic_mid}) + 2*(v(xadc.tr1_1_v) > {logic_mid}) + 1*(v(xadc.tr1_0_v) > {logic_mid})
btrim_c3 trim_c3 0 v = 16*(v(xadc.tr2_4_v) > {logic_mid}) + 8*(v(xadc.tr2_3_v) > {logic_mid}) + 4*(v(xadc.tr2_2_v) > {logic_mid}) + 2*(v(xadc.tr2_1_v) > {logic_mid}) + 1*(v(xadc.tr2_0_v) > {logic_mid})
btrim_c4 trim_c4 0 v = 16*(v(xadc.tr3_4_v) > {logic_mid}) + 8*(v(xadc.tr3_3_v) > {logic_mid}) + 4*(v(xadc.tr3_2_v) > {logic_mid}) + 2*(v(xadc.tr3_1_v) > {logic_mid}) + 1*(v(xadc.tr3_0_v) > {logic_mid})
btrim_c5 trim_c5 0 v = 16*(v(xadc.tr4_4_v) > {logic_mid}) + 8*(v(xadc.tr4_3_v) > {logic_mid}) + 4*(v(xadc.tr4_2_v) > {logic_mid}) + 2*(v(xadc.tr4_1_v) > {logic_mid}) + 1*(v(xadc.tr4_0_v) > {logic_mid})
btrim_c6 trim_c6 0 v = 16*(v(xadc.tr5_4_v) > {logic_mid}) + 8*(v(xadc.tr5_3_v) > {logic_mid}) + 4*(v(xadc.tr5_2_v) > {logic_mid}) + 2*(v(xadc.tr5_1_v) > {logic_mid}) + 1*(v(xadc.tr5_0_v) > {logic_mid})
btrim_c7 trim_c7 0 v = 16*(v(xadc.tr6_4_v) > {logic_mid}) + 8*(v(xadc.tr6_3_v) > {logic_mid}) + 4*(v(xadc.tr6_2_v) > {logic_mid}) + 2*(v(xadc.tr6_1_v) > {logic_mid}) + 1*(v(xadc.tr6_0_v) > {logic_mid})
btrim_f1 trim_f1 0 v = 16*(v(xadc.tr7_4_v) > {logic_mid}) + 8*(v(xadc.tr7_3_v) > {logic_mid}) + 4*(v(xadc.tr7_2_v) > {logic_mid}) + 2*(v(xadc.tr7_1_v) > {logic_mid}) + 1*(v(xadc.tr7_0_v) > {logic_mid})
btrim_f2 trim_f2 0 v = 16*(v(xadc.tr8_4_v) > {logic_mid}) + 8*(v(xadc.tr8_3_v) > {logic_mid}) + 4*(v(xadc.tr8_2_v) > {logic_mid}) + 2*(v(xadc.tr8_1_v) > {logic_mid}) + 1*(v(xadc.tr8_0_v) > {logic_mid})
btrim_f3 trim_f3 0 v = 16*(v(xadc.tr9_4_v) > {logic_mid}) + 8*(v(xadc.tr9_3_v) > {logic_mid}) + 4*(v(xadc.tr9_2_v) > {logic_mid}) + 2*(v(xadc.tr9_1_v) > {logic_mid}) + 1*(v(xadc.tr9_0_v) > {logic_mid})
btrim_f4 trim_f4 0 v = 16*(v(xadc.tr10_4_v) > {logic_mid}) + 8*(v(xadc.tr10_3_v) > {logic_mid}) + 4*(v(xadc.tr10_2_v) > {logic_mid}) + 2*(v(xadc.tr10_1_v) > {logic_mid}) + 1*(v(xadc.tr10_0_v) > {logic_mid})
btrim_f5 trim_f5 0 v = 16*(v(xadc.tr11_4_v) > {logic_mid}) + 8*(v(xadc.tr11_3_v) > {logic_mid}) + 4*(v(xadc.tr11_2_v) > {logic_mid}) + 2*(v(xadc.tr11_1_v) > {logic_mid}) + 1*(v(xadc.tr11_0_v) > {logic_mid})
btrim_f6 trim_f6 0 v = 16*(v(xadc.tr12_4_v) > {logic_mid}) + 8*(v(xadc.tr12_3_v) > {logic_mid}) + 4*(v(xadc.tr12_2_v) > {logic_mid}) + 2*(v(xadc.tr12_1_v) > {logic_mid}) + 1*(v(xadc.tr12_0_v) > {logic_mid})
btrim_f7 trim_f7 0 v = 16*(v(xadc.tr13_4_v) > {logic_mid}) + 8*(v(xadc.tr13_3_v) > {logic_mid}) + 4*(v(xadc.tr13_2_v) > {logic_mid}) + 2*(v(xadc.tr13_1_v) > {logic_mid}) + 1*(v(xadc.tr13_0_v) > {logic_mid})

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
save v(clk) v(rst_n) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(win) v(vd) v(end) v(trim_c1) v(trim_c2) v(trim_c3) v(trim_c4) v(trim_c5) v(trim_c6) v(trim_c7) v(trim_f1) v(trim_f2) v(trim_f3) v(trim_f4) v(trim_f5) v(trim_f6) v(trim_f7)
stop when v(end) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clk) v(rst_n) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(win) v(vd) v(trim_c1) v(trim_c2) v(trim_c3) v(trim_c4) v(trim_c5) v(trim_c6) v(trim_c7) v(trim_f1) v(trim_f2) v(trim_f3) v(trim_f4) v(trim_f5) v(trim_f6) v(trim_f7)
.endc
.end
