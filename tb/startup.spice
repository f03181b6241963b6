* sprowl startup: reference and copies on a 10 V/ms ramp, against their settled values at 0.846 V
.include $ROOT/spice/sprowl.spice

vsup vin 0 dc 0 pwl(0 0 {vdd/1e4} {vdd})
r0 vin vdd0 1k
x0 vdd0 0 0 0 0 pg0 sprowl
cl0 pg0 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* settled values at 0.846 V, run first because a dc run after the transient
* can land on a false operating point
dc vsup 0.846 0.846 1
wrdata startup_dc.txt v(vdd0) v(x0.v2) v(x0.xmvc.t9) v(x0.xmvc.t16) v(x0.s0) v(x0.s7)

tran 10n 120u 0 0.2u
wrdata startup.txt v(vdd0) v(x0.v2) v(x0.xmvc.t9) v(x0.xmvc.t16) v(x0.s0) v(x0.s7)
.endc
.end
