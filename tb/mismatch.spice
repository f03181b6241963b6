* sprowl mismatch: code 4 threshold from a slow supply sweep, one mismatch sample a run
.include $ROOT/spice/sprowl.spice

* 0.1 V/ms to 1.1 V, then 0.01 V/ms through the code 4 window
vsup vin 0 dc 0 pwl(0 0 11m 1.1 51m 1.5)
r4 vin vdd4 1k
x4 vdd4 0 vdd4 0 0 pg4 sprowl
cl4 pg4 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5u 51m 0 20u uic
wrdata sweep.txt v(vdd4) v(pg4)
.endc
.end
