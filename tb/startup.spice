* sprowl startup: reference, taps and copies on 1, 3 and 10 V/ms supply ramps, against their settled values
.include $ROOT/spice/sprowl.spice

.param rate=10
vsup vin 0 dc 0 pwl(0 0 {vdd/rate*1e-3} {vdd})
r0 vin vdd0 1k
x0 vdd0 0 0 0 0 pg0 sprowl
cl0 pg0 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled values, swept before the transients because a dc run after one can land
* on a false operating point
dc vsup 0.6 1.8 0.06
wrdata startup_dc.txt v(vdd0) v(x0.v2) v(x0.v2b) v(x0.out2) v(x0.t9) v(x0.t16) v(x0.s0) v(x0.s7)

alterparam rate=1
reset
tran 0.2u 3m 0 0.2u uic
wrdata startup_1.txt v(vdd0) v(x0.v2) v(x0.v2b) v(x0.out2) v(x0.t9) v(x0.t16) v(x0.s0) v(x0.s7)

alterparam rate=3
reset
tran 0.1u 1.5m 0 0.1u uic
wrdata startup_3.txt v(vdd0) v(x0.v2) v(x0.v2b) v(x0.out2) v(x0.t9) v(x0.t16) v(x0.s0) v(x0.s7)

alterparam rate=10
reset
tran 20n 1m 0 20n uic
wrdata startup_10.txt v(vdd0) v(x0.v2) v(x0.v2b) v(x0.out2) v(x0.t9) v(x0.t16) v(x0.s0) v(x0.s7)
.endc
.end
