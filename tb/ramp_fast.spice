* sprowl ramp_fast: every code on a 10 V/ms supply ramp from 0 V through 1 kOhm
.include $ROOT/spice/sprowl.spice
.include $ROOT/tb/all_codes.spice

vsup vin 0 dc 0 pwl(0 0 {vdd/1e4} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every node starts discharged, as on the board. The run lasts 15 ms because at ss, 0 C the
* references overshoot on this ramp and the high codes release only once v2b has come back.
tran 20n 15m 0 2u uic
wrdata ramp.txt v(vdd0) v(pg0) v(vdd1) v(pg1) v(vdd2) v(pg2) v(vdd3) v(pg3) v(vdd4) v(pg4) v(vdd5) v(pg5) v(vdd6) v(pg6) v(vdd7) v(pg7)
.endc
.end
