* sprowl drift: code 4 threshold on a 0.1 V/ms ramp from 0 to 70 C at the corner's process
.include $ROOT/spice/sprowl.spice

vsup vin 0 dc 0 pwl(0 0 {vdd/100} {vdd})
r4 vin vdd4 1k
x4 vdd4 0 vdd4 0 0 pg4 sprowl
cl4 pg4 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach celsius 0 10 20 30 40 50 60 70
  option temp=$celsius
  tran 2u 21m 0 10u uic
  wrdata drift_{$celsius}.txt v(vdd4) v(pg4)
end
.endc
.end
