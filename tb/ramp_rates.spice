* sprowl ramp_rates: every code on 0.3, 1 and 3 V/ms supply ramps from 0 V through 1 kOhm
.include $ROOT/spice/sprowl.spice
.include $ROOT/tb/all_codes.spice

* rate in V/ms; each run lasts the ramp at the highest supply plus 4 ms for a late release
.param rate=0.3
vsup vin 0 dc 0 pwl(0 0 {vdd/rate*1e-3} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The largest step is 3 to 6 mV of supply, because only the early output and the edges
* are judged on these ramps.
alterparam rate=0.3
reset
tran 1.6u 10.5m 0 20u uic
wrdata rate_0p3.txt v(vdd0) v(pg0) v(vdd1) v(pg1) v(vdd2) v(pg2) v(vdd3) v(pg3) v(vdd4) v(pg4) v(vdd5) v(pg5) v(vdd6) v(pg6) v(vdd7) v(pg7)

alterparam rate=1
reset
tran 0.5u 6m 0 6u uic
wrdata rate_1.txt v(vdd0) v(pg0) v(vdd1) v(pg1) v(vdd2) v(pg2) v(vdd3) v(pg3) v(vdd4) v(pg4) v(vdd5) v(pg5) v(vdd6) v(pg6) v(vdd7) v(pg7)

alterparam rate=3
reset
tran 0.2u 4.7m 0 2u uic
wrdata rate_3.txt v(vdd0) v(pg0) v(vdd1) v(pg1) v(vdd2) v(pg2) v(vdd3) v(pg3) v(vdd4) v(pg4) v(vdd5) v(pg5) v(vdd6) v(pg6) v(vdd7) v(pg7)
.endc
.end
