* ladder_taps
* ----------------------------------------------------------------------
* ladder_taps.sp  Ladder tap voltages and current
* ----------------------------------------------------------------------
.option num_threads=1

vref_p ref_p_source 0 {vrefp}
vref_n ref_n_source 0 {vrefn}
rref_p ref_p_source vrefp 10
rref_n ref_n_source vrefn 10

xladder vrefp vrefn vmid cp1 cp2 cp3 cn1 cn2 cn3 fp1 fp2 fp3 fn1 fn2 fn3 0 fosra_ladder

* ----------------------------------------------------------------------
* Tap errors against the ideal reference values
* ----------------------------------------------------------------------
.param middle = '(vrefp + vrefn) / 2'
* tap scales placed from the whole converter at tt; the coarse taps' common
* mode sits 3 mV (at 1 V of reference) above the middle, where code-edge
* ramps put the coarse thresholds near the fine stage's hand-over
.param coarse    = '1.040 * (vrefp - vrefn) / 16'
.param coarse_cm = '0.003 * (vrefp - vrefn)'
.param fine      = '1.040 * (vrefp - vrefn) / 128'

.tran 1n 20n
.save v(vmid) v(cp1) v(cp2) v(cp3) v(cn1) v(cn2) v(cn3)
+ v(fp1) v(fp2) v(fp3) v(fn1) v(fn2) v(fn3) i(vref_p)

.meas tran vmid_v find v(vmid) at=20n
.meas tran cp1_v  find v(cp1)  at=20n
.meas tran cp2_v  find v(cp2)  at=20n
.meas tran cp3_v  find v(cp3)  at=20n
.meas tran cn1_v  find v(cn1)  at=20n
.meas tran cn2_v  find v(cn2)  at=20n
.meas tran cn3_v  find v(cn3)  at=20n
.meas tran fp1_v  find v(fp1)  at=20n
.meas tran fp2_v  find v(fp2)  at=20n
.meas tran fp3_v  find v(fp3)  at=20n
.meas tran fn1_v  find v(fn1)  at=20n
.meas tran fn2_v  find v(fn2)  at=20n
.meas tran fn3_v  find v(fn3)  at=20n
.meas tran supply_a find i(vref_p) at=20n

.meas tran vmid_error_mv param='1000 * (vmid_v - middle)'
.meas tran cp1_error_mv  param='1000 * (cp1_v - middle - coarse_cm - coarse)'
.meas tran cp2_error_mv  param='1000 * (cp2_v - middle - coarse_cm - 2 * coarse)'
.meas tran cp3_error_mv  param='1000 * (cp3_v - middle - coarse_cm - 3 * coarse)'
.meas tran cn1_error_mv  param='1000 * (cn1_v - middle - coarse_cm + coarse)'
.meas tran cn2_error_mv  param='1000 * (cn2_v - middle - coarse_cm + 2 * coarse)'
.meas tran cn3_error_mv  param='1000 * (cn3_v - middle - coarse_cm + 3 * coarse)'
.meas tran fp1_error_mv  param='1000 * (fp1_v - middle - fine)'
.meas tran fp2_error_mv  param='1000 * (fp2_v - middle - 2 * fine)'
.meas tran fp3_error_mv  param='1000 * (fp3_v - middle - 3 * fine)'
.meas tran fn1_error_mv  param='1000 * (fn1_v - middle + fine)'
.meas tran fn2_error_mv  param='1000 * (fn2_v - middle + 2 * fine)'
.meas tran fn3_error_mv  param='1000 * (fn3_v - middle + 3 * fine)'

.meas tran coarse_worst param='max(max(max(abs(cp1_error_mv), abs(cp2_error_mv)), max(abs(cp3_error_mv), abs(cn1_error_mv))), max(abs(cn2_error_mv), abs(cn3_error_mv)))'
.meas tran fine_worst   param='max(max(max(abs(fp1_error_mv), abs(fp2_error_mv)), max(abs(fp3_error_mv), abs(fn1_error_mv))), max(abs(fn2_error_mv), abs(fn3_error_mv)))'
.meas tran tap_error_mv param='max(max(coarse_worst, fine_worst), abs(vmid_error_mv))'
.meas tran ladder_ua    param='-1e6 * supply_a'

.end
