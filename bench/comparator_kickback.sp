comparator_kickback
* ----------------------------------------------------------------------
* comparator_kickback.sp  Top-plate common mode under the coarse strobe
* ----------------------------------------------------------------------
* The plates are held by the sampler on the CDAC, with all fourteen
* comparators on them and the seven coarse ones strobed 200 ps after hold.
* A second run without the strobe gives the sampler's own share, so the
* figures split the plate common mode into the two parts.

.option num_threads=1
.param strobe_on = 1
.param vin = 0.1

* -- Supplies, references and input -----------------------------------------
vsupply   vdd     0 {vdd}
vvcm      vcm_ref 0 {vcm}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp     vrefp_s vrefp 10
rrefn     vrefn_s vrefn 10
xladder vrefp vrefn vmid cp1 cp2 cp3 cn1 cn2 cn3 fp1 fp2 fp3 fn1 fn2 fn3 0 fosra_ladder
vinp_src  vinp_s  0 {vcm + vin/2}
vinn_src  vinn_s  0 {vcm - vin/2}
rinp      vinp_s  vinp 50
rinn      vinn_s  vinn 50

* -- Phases ---------------------------------------------------------------------
* hold at 5 ns in every 10 ns, coarse strobe from 5.2 ns until the coarse
* code would be latched
vtrack  track_s  0 pulse(0 {vdd} 0.5n 100p 100p 4.4n 10n)
vtrackb trackb_s 0 pulse({vdd} 0 0.5n 100p 100p 4.4n 10n)
rtrack  track_s  track 20
rtrackb trackb_s track_b 20
vclkc   clkc_s   0 pulse(0 {strobe_on*vdd} 5.2n 50p 50p 2.7n 10n)
rclkc   clkc_s   clkc 20

* -- Front end -----------------------------------------------------------------
xsamp_p vinp xp track track_b vrefp vdd 0 fosra_sampler
xsamp_n vinn xn track track_b vrefp vdd 0 fosra_sampler
xdac_p  xp 0   0   0   0 vrefp vrefn vdd 0 fosra_cdac
xdac_n  xn vdd vdd vdd 0 vrefp vrefn vdd 0 fosra_cdac

* -- Comparators at code 16, fine ones idle ----------------------------------------
rcal  cal   0   1k
rhigh high  vdd 1k
rlow  low   0   1k
xc1 xp xn cn3  cp3  cal clkc high low low low low c1 c1_b vdd 0 fosra_comparator
xc2 xp xn cn2  cp2  cal clkc high low low low low c2 c2_b vdd 0 fosra_comparator
xc3 xp xn cn1  cp1  cal clkc high low low low low c3 c3_b vdd 0 fosra_comparator
xc4 xp xn vmid vmid cal clkc high low low low low c4 c4_b vdd 0 fosra_comparator
xc5 xp xn cp1  cn1  cal clkc high low low low low c5 c5_b vdd 0 fosra_comparator
xc6 xp xn cp2  cn2  cal clkc high low low low low c6 c6_b vdd 0 fosra_comparator
xc7 xp xn cp3  cn3  cal clkc high low low low low c7 c7_b vdd 0 fosra_comparator
xf1 xp xn fn3  fp3  cal 0    high low low low low f1 f1_b vdd 0 fosra_comparator
xf2 xp xn fn2  fp2  cal 0    high low low low low f2 f2_b vdd 0 fosra_comparator
xf3 xp xn fn1  fp1  cal 0    high low low low low f3 f3_b vdd 0 fosra_comparator
xf4 xp xn vmid vmid cal 0    high low low low low f4 f4_b vdd 0 fosra_comparator
xf5 xp xn fp1  fn1  cal 0    high low low low low f5 f5_b vdd 0 fosra_comparator
xf6 xp xn fp2  fn2  cal 0    high low low low low f6 f6_b vdd 0 fosra_comparator
xf7 xp xn fp3  fn3  cal 0    high low low low low f7 f7_b vdd 0 fosra_comparator
* next stage
cc1 c1 0 4f
cc2 c2 0 4f
cc3 c3 0 4f
cc4 c4 0 4f
cc5 c5 0 4f
cc6 c6 0 4f
cc7 c7 0 4f
cb1 c1_b 0 4f
cb2 c2_b 0 4f
cb3 c3_b 0 4f
cb4 c4_b 0 4f
cb5 c5_b 0 4f
cb6 c6_b 0 4f
cb7 c7_b 0 4f

* -- Common mode at the fourth strobe ---------------------------------------------
.control
set noaskquit
tran 20p 37n
let common = (v(xp) + v(xn))/2 - v(vcm_ref)
meas tran strobe when v(clkc)=0.9 rise=4
meas tran cm_hold   find common at=35.15n
let t0 = strobe
let t3 = strobe + 0.3n
let t6 = strobe + 0.6n
let t10 = strobe + 1.0n
meas tran cm_0    find common at=$&t0
meas tran cm_300  find common at=$&t3
meas tran cm_600  find common at=$&t6
meas tran cm_1000 find common at=$&t10
set hold = "$&cm_hold"
set at0 = "$&cm_0"
set at3 = "$&cm_300"
set at6 = "$&cm_600"
set at10 = "$&cm_1000"
set strobe_time = "$&strobe"

alterparam strobe_on = 0
reset
tran 20p 37n
let common = (v(xp) + v(xn))/2 - v(vcm_ref)
meas tran idle_0    find common at=$strobe_time
let u3 = $strobe_time + 0.3n
let u6 = $strobe_time + 0.6n
let u10 = $strobe_time + 1.0n
meas tran idle_300  find common at=$&u3
meas tran idle_600  find common at=$&u6
meas tran idle_1000 find common at=$&u10

let value = 1000*$hold
echo "plate_cm_hold_mv = $&value"
let value = 1000*$at0
echo "plate_cm_0ps_mv = $&value"
let value = 1000*$at3
echo "plate_cm_300ps_mv = $&value"
let value = 1000*$at6
echo "plate_cm_600ps_mv = $&value"
let value = 1000*$at10
echo "plate_cm_1000ps_mv = $&value"
let value = 1000*($at0 - idle_0)
echo "strobe_cm_0ps_mv = $&value"
let value = 1000*($at3 - idle_300)
echo "strobe_cm_300ps_mv = $&value"
let value = 1000*($at6 - idle_600)
echo "strobe_cm_600ps_mv = $&value"
let value = 1000*($at10 - idle_1000)
echo "strobe_cm_1000ps_mv = $&value"
.endc

.end
