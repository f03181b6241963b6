* sprowl ramp_fast: every code on a 10 V/ms supply ramp from 0 V through 1 kOhm
.include $ROOT/spice/sprowl.spice
.include $ROOT/tb/all_codes.spice

vsup vin 0 dc 0 pwl(0 0 {vdd/1e4} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* settled values of the code 0 probes at 0.9 V, run first as in ramp_slow
dc vsup 0.9 0.9 1
wrdata probes_dc.txt v(vdd0) v(x0.xmvc.t9) v(x0.s0) v(x0.vdiv)

tran 20n 5m 0 1u
wrdata ramp.txt v(vdd0) v(pg0) v(vdd1) v(pg1) v(vdd2) v(pg2) v(vdd3) v(pg3) v(vdd4) v(pg4) v(vdd5) v(pg5) v(vdd6) v(pg6) v(vdd7) v(pg7) v(x0.xmvc.t9) v(x0.s0) v(x0.vdiv)
.endc
.end
