* sprowl power: supply current of every code with power-good settled high
.include $ROOT/spice/sprowl.spice
.include $ROOT/tb/all_codes.spice

vsup vin 0 dc 0 pwl(0 0 {vdd/1e4} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 20m 0 20u uic
wrdata power.txt v(vin) i(vi0) v(pg0) i(vi1) v(pg1) i(vi2) v(pg2) i(vi3) v(pg3) i(vi4) v(pg4) i(vi5) v(pg5) i(vi6) v(pg6) i(vi7) v(pg7)
.endc
.end
