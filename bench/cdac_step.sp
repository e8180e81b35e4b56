* cdac_step
* ----------------------------------------------------------------------
* cdac_step.sp  CDAC residue and settling for every coarse code
* ----------------------------------------------------------------------
.option num_threads=1

vsupply vdd 0 {vdd}
vhigh   hi  0 {vdd}
vref_p  ref_p_source 0 {vrefp}
vref_n  ref_n_source 0 {vrefn}

* ----------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------
* Hold starts near 5.45 ns and subtract rises 2 ns later (mid 7.525 ns),
* as on the coarse time-out.
vtrack    track    0 pulse(0 {vdd} 0.5n 100p 100p 4.8n 20n)
vtrack_b  track_b  0 pulse({vdd} 0 0.5n 100p 100p 4.8n 20n)
vsubtract subtract 0 pulse(0 {vdd} 7.5n 50p 50p 10n 20n)

* ----------------------------------------------------------------------
* One converter front end per code
* ----------------------------------------------------------------------
* Each code has its own 10 ohm reference feed and 1.5 pF decoupling.
* The input sits 50 mV inside the code, alternately low and high, so the
* extremes reach 0.756 V and 1.244 V on a side. The 70 fF capacitors
* stand for fourteen comparator gates.

vinp0 sp0 0 '{vcm} - 0.24375'
vinn0 sn0 0 '{vcm} + 0.24375'
rinp0 sp0 inp0 50
rinn0 sn0 inn0 50
rrefp0 ref_p_source refp0 10
rrefn0 ref_n_source refn0 10
crefp0 refp0 0 1.5p
crefn0 refn0 0 1.5p
xsp0 inp0 tp0 track track_b refp0 vdd 0 fosra_sampler
xsn0 inn0 tn0 track track_b refp0 vdd 0 fosra_sampler
xcp0 tp0 0 0 0 subtract refp0 refn0 vdd 0 fosra_cdac
xcn0 tn0 hi hi hi subtract refp0 refn0 vdd 0 fosra_cdac
cgp0 tp0 0 70f
cgn0 tn0 0 70f

vinp1 sp1 0 '{vcm} - 0.13125'
vinn1 sn1 0 '{vcm} + 0.13125'
rinp1 sp1 inp1 50
rinn1 sn1 inn1 50
rrefp1 ref_p_source refp1 10
rrefn1 ref_n_source refn1 10
crefp1 refp1 0 1.5p
crefn1 refn1 0 1.5p
xsp1 inp1 tp1 track track_b refp1 vdd 0 fosra_sampler
xsn1 inn1 tn1 track track_b refp1 vdd 0 fosra_sampler
xcp1 tp1 0 0 hi subtract refp1 refn1 vdd 0 fosra_cdac
xcn1 tn1 hi hi 0 subtract refp1 refn1 vdd 0 fosra_cdac
cgp1 tp1 0 70f
cgn1 tn1 0 70f

vinp2 sp2 0 '{vcm} - 0.11875'
vinn2 sn2 0 '{vcm} + 0.11875'
rinp2 sp2 inp2 50
rinn2 sn2 inn2 50
rrefp2 ref_p_source refp2 10
rrefn2 ref_n_source refn2 10
crefp2 refp2 0 1.5p
crefn2 refn2 0 1.5p
xsp2 inp2 tp2 track track_b refp2 vdd 0 fosra_sampler
xsn2 inn2 tn2 track track_b refp2 vdd 0 fosra_sampler
xcp2 tp2 0 hi 0 subtract refp2 refn2 vdd 0 fosra_cdac
xcn2 tn2 hi 0 hi subtract refp2 refn2 vdd 0 fosra_cdac
cgp2 tp2 0 70f
cgn2 tn2 0 70f

vinp3 sp3 0 '{vcm} - 0.00625'
vinn3 sn3 0 '{vcm} + 0.00625'
rinp3 sp3 inp3 50
rinn3 sn3 inn3 50
rrefp3 ref_p_source refp3 10
rrefn3 ref_n_source refn3 10
crefp3 refp3 0 1.5p
crefn3 refn3 0 1.5p
xsp3 inp3 tp3 track track_b refp3 vdd 0 fosra_sampler
xsn3 inn3 tn3 track track_b refp3 vdd 0 fosra_sampler
xcp3 tp3 0 hi hi subtract refp3 refn3 vdd 0 fosra_cdac
xcn3 tn3 hi 0 0 subtract refp3 refn3 vdd 0 fosra_cdac
cgp3 tp3 0 70f
cgn3 tn3 0 70f

vinp4 sp4 0 '{vcm} + 0.00625'
vinn4 sn4 0 '{vcm} - 0.00625'
rinp4 sp4 inp4 50
rinn4 sn4 inn4 50
rrefp4 ref_p_source refp4 10
rrefn4 ref_n_source refn4 10
crefp4 refp4 0 1.5p
crefn4 refn4 0 1.5p
xsp4 inp4 tp4 track track_b refp4 vdd 0 fosra_sampler
xsn4 inn4 tn4 track track_b refp4 vdd 0 fosra_sampler
xcp4 tp4 hi 0 0 subtract refp4 refn4 vdd 0 fosra_cdac
xcn4 tn4 0 hi hi subtract refp4 refn4 vdd 0 fosra_cdac
cgp4 tp4 0 70f
cgn4 tn4 0 70f

vinp5 sp5 0 '{vcm} + 0.11875'
vinn5 sn5 0 '{vcm} - 0.11875'
rinp5 sp5 inp5 50
rinn5 sn5 inn5 50
rrefp5 ref_p_source refp5 10
rrefn5 ref_n_source refn5 10
crefp5 refp5 0 1.5p
crefn5 refn5 0 1.5p
xsp5 inp5 tp5 track track_b refp5 vdd 0 fosra_sampler
xsn5 inn5 tn5 track track_b refp5 vdd 0 fosra_sampler
xcp5 tp5 hi 0 hi subtract refp5 refn5 vdd 0 fosra_cdac
xcn5 tn5 0 hi 0 subtract refp5 refn5 vdd 0 fosra_cdac
cgp5 tp5 0 70f
cgn5 tn5 0 70f

vinp6 sp6 0 '{vcm} + 0.13125'
vinn6 sn6 0 '{vcm} - 0.13125'
rinp6 sp6 inp6 50
rinn6 sn6 inn6 50
rrefp6 ref_p_source refp6 10
rrefn6 ref_n_source refn6 10
crefp6 refp6 0 1.5p
crefn6 refn6 0 1.5p
xsp6 inp6 tp6 track track_b refp6 vdd 0 fosra_sampler
xsn6 inn6 tn6 track track_b refp6 vdd 0 fosra_sampler
xcp6 tp6 hi hi 0 subtract refp6 refn6 vdd 0 fosra_cdac
xcn6 tn6 0 0 hi subtract refp6 refn6 vdd 0 fosra_cdac
cgp6 tp6 0 70f
cgn6 tn6 0 70f

vinp7 sp7 0 '{vcm} + 0.24375'
vinn7 sn7 0 '{vcm} - 0.24375'
rinp7 sp7 inp7 50
rinn7 sn7 inn7 50
rrefp7 ref_p_source refp7 10
rrefn7 ref_n_source refn7 10
crefp7 refp7 0 1.5p
crefn7 refn7 0 1.5p
xsp7 inp7 tp7 track track_b refp7 vdd 0 fosra_sampler
xsn7 inn7 tn7 track track_b refp7 vdd 0 fosra_sampler
xcp7 tp7 hi hi hi subtract refp7 refn7 vdd 0 fosra_cdac
xcn7 tn7 0 0 0 subtract refp7 refn7 vdd 0 fosra_cdac
cgp7 tp7 0 70f
cgn7 tn7 0 70f

* ----------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------
.tran 5p 10.4n

.control
save v(sp0) v(sn0) v(tp0) v(tn0) v(sp1) v(sn1) v(tp1) v(tn1) v(sp2) v(sn2) v(tp2) v(tn2) v(sp3) v(sn3) v(tp3) v(tn3) v(sp4) v(sn4) v(tp4) v(tn4) v(sp5) v(sn5) v(tp5) v(tn5) v(sp6) v(sn6) v(tp6) v(tn6) v(sp7) v(sn7) v(tp7) v(tn7)
run

* Per-code errors
* Residue is judged against the input, step against the held value,
* so that the sampler's gain and the CDAC's own error stay apart. The
* step is judged against the straight line through codes 0 and 7,
* because C_top is set from the whole converter, not from this bench.
let residue = vector(8)
let step    = vector(8)
let settle  = vector(8)
let common  = vector(8)

let diff0 = v(tp0) - v(tn0)
let mean0 = (v(tp0) + v(tn0) - v(sp0) - v(sn0)) / 2
meas tran held0 find diff0 at=7.45n
meas tran final0 find diff0 at=10.4n
meas tran shift0 find mean0 at=7.45n
let residue[0] = 1000 * final0 + 50
let step[0] = 1000 * (final0 - held0) - 437.5
let common[0] = 1000 * shift0
let distance0 = abs(diff0 - final0)
meas tran last0 when distance0=0.5m cross=last
let settle[0] = 1e9 * (last0 - 7.525n)

let diff1 = v(tp1) - v(tn1)
let mean1 = (v(tp1) + v(tn1) - v(sp1) - v(sn1)) / 2
meas tran held1 find diff1 at=7.45n
meas tran final1 find diff1 at=10.4n
meas tran shift1 find mean1 at=7.45n
let residue[1] = 1000 * final1 - 50
let step[1] = 1000 * (final1 - held1) - 312.5
let common[1] = 1000 * shift1
let distance1 = abs(diff1 - final1)
meas tran last1 when distance1=0.5m cross=last
let settle[1] = 1e9 * (last1 - 7.525n)

let diff2 = v(tp2) - v(tn2)
let mean2 = (v(tp2) + v(tn2) - v(sp2) - v(sn2)) / 2
meas tran held2 find diff2 at=7.45n
meas tran final2 find diff2 at=10.4n
meas tran shift2 find mean2 at=7.45n
let residue[2] = 1000 * final2 + 50
let step[2] = 1000 * (final2 - held2) - 187.5
let common[2] = 1000 * shift2
let distance2 = abs(diff2 - final2)
meas tran last2 when distance2=0.5m cross=last
let settle[2] = 1e9 * (last2 - 7.525n)

let diff3 = v(tp3) - v(tn3)
let mean3 = (v(tp3) + v(tn3) - v(sp3) - v(sn3)) / 2
meas tran held3 find diff3 at=7.45n
meas tran final3 find diff3 at=10.4n
meas tran shift3 find mean3 at=7.45n
let residue[3] = 1000 * final3 - 50
let step[3] = 1000 * (final3 - held3) - 62.5
let common[3] = 1000 * shift3
let distance3 = abs(diff3 - final3)
meas tran last3 when distance3=0.5m cross=last
let settle[3] = 1e9 * (last3 - 7.525n)

let diff4 = v(tp4) - v(tn4)
let mean4 = (v(tp4) + v(tn4) - v(sp4) - v(sn4)) / 2
meas tran held4 find diff4 at=7.45n
meas tran final4 find diff4 at=10.4n
meas tran shift4 find mean4 at=7.45n
let residue[4] = 1000 * final4 + 50
let step[4] = 1000 * (final4 - held4) + 62.5
let common[4] = 1000 * shift4
let distance4 = abs(diff4 - final4)
meas tran last4 when distance4=0.5m cross=last
let settle[4] = 1e9 * (last4 - 7.525n)

let diff5 = v(tp5) - v(tn5)
let mean5 = (v(tp5) + v(tn5) - v(sp5) - v(sn5)) / 2
meas tran held5 find diff5 at=7.45n
meas tran final5 find diff5 at=10.4n
meas tran shift5 find mean5 at=7.45n
let residue[5] = 1000 * final5 - 50
let step[5] = 1000 * (final5 - held5) + 187.5
let common[5] = 1000 * shift5
let distance5 = abs(diff5 - final5)
meas tran last5 when distance5=0.5m cross=last
let settle[5] = 1e9 * (last5 - 7.525n)

let diff6 = v(tp6) - v(tn6)
let mean6 = (v(tp6) + v(tn6) - v(sp6) - v(sn6)) / 2
meas tran held6 find diff6 at=7.45n
meas tran final6 find diff6 at=10.4n
meas tran shift6 find mean6 at=7.45n
let residue[6] = 1000 * final6 + 50
let step[6] = 1000 * (final6 - held6) + 312.5
let common[6] = 1000 * shift6
let distance6 = abs(diff6 - final6)
meas tran last6 when distance6=0.5m cross=last
let settle[6] = 1e9 * (last6 - 7.525n)

let diff7 = v(tp7) - v(tn7)
let mean7 = (v(tp7) + v(tn7) - v(sp7) - v(sn7)) / 2
meas tran held7 find diff7 at=7.45n
meas tran final7 find diff7 at=10.4n
meas tran shift7 find mean7 at=7.45n
let residue[7] = 1000 * final7 - 50
let step[7] = 1000 * (final7 - held7) + 437.5
let common[7] = 1000 * shift7
let distance7 = abs(diff7 - final7)
meas tran last7 when distance7=0.5m cross=last
let settle[7] = 1e9 * (last7 - 7.525n)

* Worst case
meas tran source_p find v(sp7) at=7.45n
meas tran source_n find v(sn7) at=7.45n
let residue_error_mv = vecmax(abs(residue))
let ideal          = 437.5 - 125 * vector(8)
let raw            = step + ideal
let step_scale     = (raw[0] - raw[7]) / 875
let linear         = raw - step_scale * ideal
let step_error_mv  = vecmax(abs(linear))
let settle_ns        = vecmax(settle)
let held_cm_mv       = vecmax(abs(common))
let held_gain        = held7 / (source_p - source_n)
echo "residue by code, mV: $&residue"
echo "step error by code, mV: $&step"
echo "settling by code, ns: $&settle"
echo "residue_error_mv = $&residue_error_mv"
echo "step_error_mv = $&step_error_mv"
echo "step_scale = $&step_scale"
echo "settle_ns = $&settle_ns"
echo "held_cm_mv = $&held_cm_mv"
echo "held_gain = $&held_gain"
.endc

.end
