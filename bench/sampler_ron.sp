* sampler_ron
* ----------------------------------------------------------------------
* sampler_ron.sp  Sampler on-resistance and third harmonic
* ----------------------------------------------------------------------
.option num_threads=1

vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10

* ----------------------------------------------------------------------
* On-resistance, track held high
* ----------------------------------------------------------------------
* The level steps by 50 mV every 50 ns and each point is read after it
* has settled, because a .dc sweep loses its measures beside a .tran.
vtrack_on   track_on    0  {vdd}
vtrack_b_on track_b_on  0  0
vlevel      in_dc       0  pwl(
+ 0 0.75
+ 50n 0.75 51n 0.80
+ 100n 0.80 101n 0.85
+ 150n 0.85 151n 0.90
+ 200n 0.90 201n 0.95
+ 250n 0.95 251n 1.00
+ 300n 1.00 301n 1.05
+ 350n 1.05 351n 1.10
+ 400n 1.10 401n 1.15
+ 450n 1.15 451n 1.20
+ 500n 1.20 501n 1.25)
vprobe      out_dc      in_dc  1m
xdc in_dc out_dc track_on track_b_on vrefp vdd 0 fosra_sampler
bron ron 0 v = 1m / abs(i(vprobe))

* ----------------------------------------------------------------------
* Sampled sine, bin 29 of 64
* ----------------------------------------------------------------------
* Hold starts near 5.45 ns in every 10 ns period. The window selects a
* flat stretch of each held sample and its edges are breakpoints, so the
* integrals are exact DFT sums over the 64 samples (third harmonic in
* bin 87, aliased to 23).
vsine    source   0  sin({vcm} 0.25 45.3125meg)
rsource  source   in_ac  50
vtrack   track    0  pulse(0 {vdd} 0.5n 100p 100p 4.8n 10n)
vtrack_b track_b  0  pulse({vdd} 0 0.5n 100p 100p 4.8n 10n)
xtr in_ac out_ac track track_b vrefp vdd 0 fosra_sampler
cload out_ac 0 2p
vwindow window 0 pulse(0 1 7n 1p 1p 2.998n 10n)
vhold   hold   0 pulse(0 1 5.6n 1p 1p 4.8n 10n)

bcos1 cos1 0 v = v(out_ac) * v(window) * cos(2 * pi * 29 * floor(time / 10n) / 64)
bsin1 sin1 0 v = v(out_ac) * v(window) * sin(2 * pi * 29 * floor(time / 10n) / 64)
bcos3 cos3 0 v = v(out_ac) * v(window) * cos(2 * pi * 87 * floor(time / 10n) / 64)
bsin3 sin3 0 v = v(out_ac) * v(window) * sin(2 * pi * 87 * floor(time / 10n) / 64)

* The input keeps moving while out holds. Positive values would mean a
* forward-biased junction between a switched well and either terminal.
bforward forward 0 v = v(hold) * max(max(v(in_ac), v(out_ac)) - v(xtr.nwell), v(xtr.pwell) - min(v(in_ac), v(out_ac))) - (1 - v(hold))

* ----------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------
.tran 20p 660n 0 20p
.save v(ron) v(cos1) v(sin1) v(cos3) v(sin3) v(forward) i(vtrack) i(vtrack_b)

* On-resistance
.meas tran ron0  find v(ron) at=45n
.meas tran ron1  find v(ron) at=95n
.meas tran ron2  find v(ron) at=145n
.meas tran ron3  find v(ron) at=195n
.meas tran ron4  find v(ron) at=245n
.meas tran ron5  find v(ron) at=295n
.meas tran ron6  find v(ron) at=345n
.meas tran ron7  find v(ron) at=395n
.meas tran ron8  find v(ron) at=445n
.meas tran ron9  find v(ron) at=495n
.meas tran ron10 find v(ron) at=545n
.meas tran ron_max_ohm param='max(max(max(max(max(max(max(max(max(max(ron0, ron1), ron2), ron3), ron4), ron5), ron6), ron7), ron8), ron9), ron10)'
.meas tran ron_min_ohm param='min(min(min(min(min(min(min(min(min(min(ron0, ron1), ron2), ron3), ron4), ron5), ron6), ron7), ron8), ron9), ron10)'

* Third harmonic
.meas tran first_cos integ v(cos1) from=20n to=660n
.meas tran first_sin integ v(sin1) from=20n to=660n
.meas tran third_cos integ v(cos3) from=20n to=660n
.meas tran third_sin integ v(sin3) from=20n to=660n
.meas tran hd3_dbc param='10 * log10((third_cos^2 + third_sin^2) / (first_cos^2 + first_sin^2))'

* Gate drive
* A CMOS phase driver draws from vdd only the charge of each rising edge.
.meas tran track_charge   integ i(vtrack)   from=100n to=105n
.meas tran track_b_charge integ i(vtrack_b) from=105n to=110n
.meas tran gate_drive_uw  param='-1e6 * vdd * (track_charge + track_b_charge) / 10n'

* Well junctions
.meas tran hold_forward_v max v(forward) from=20n to=660n

.end
