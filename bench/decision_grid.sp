* ----------------------------------------------------------------------
* decision_grid.sp  Time points inside the whole converter's decisions
* ----------------------------------------------------------------------
* A source that drives nothing, with corners every 40 ps from 0.2 to 1.2 ns
* and from 2.0 to 3.72 ns after each clk fall of adc_ramp's clock (falls at
* 10 ns, then every 10 ns). It holds the time step at 40 ps or less over
* the first 0.6 ns of the coarse and the fine decisions at tt, ss_cold and
* ff_hot, where the 100 ps largest step moved outer coarse trip points
* (doc/failures.rst, note 46). A change of period or clock delay moves them.
vgrid grid 0 pwl(0 0 10n 0 10.16n 0 10.20n 1m 10.24n 0 10.28n 1m 10.32n 0 10.36n 1m 10.40n 0 10.44n 1m
+ 10.48n 0 10.52n 1m 10.56n 0 10.60n 1m 10.64n 0 10.68n 1m 10.72n 0 10.76n 1m 10.80n 0 10.84n 1m
+ 10.88n 0 10.92n 1m 10.96n 0 11.00n 1m 11.04n 0 11.08n 1m 11.12n 0 11.16n 1m 11.20n 0 11.60n 0
+ 12.00n 1m 12.04n 0 12.08n 1m 12.12n 0 12.16n 1m 12.20n 0 12.24n 1m 12.28n 0 12.32n 1m 12.36n 0
+ 12.40n 1m 12.44n 0 12.48n 1m 12.52n 0 12.56n 1m 12.60n 0 12.64n 1m 12.68n 0 12.72n 1m 12.76n 0
+ 12.80n 1m 12.84n 0 12.88n 1m 12.92n 0 12.96n 1m 13.00n 0 13.04n 1m 13.08n 0 13.12n 1m 13.16n 0
+ 13.20n 1m 13.24n 0 13.28n 1m 13.32n 0 13.36n 1m 13.40n 0 13.44n 1m 13.48n 0 13.52n 1m 13.56n 0
+ 13.60n 1m 13.64n 0 13.68n 1m 13.72n 0 20n 0) r=10n
rgrid grid 0 1k
