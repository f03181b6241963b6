* sprowl_gfd DC trip spread from device mismatch, 40 fixed seeds, tt 27 C
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_gfd.spice
.include $ROOT/spice/sprowl_out.spice

vsup vdd 0 0
xrefg vdd 0 v2g vbg sprowl_ref
xgfd vdd 0 vbg out2 sprowl_gfd
xout vdd 0 0 out2 pg sprowl_out

.control
set num_threads=1
let trips = vector(40)
let n = 0
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  setseed $seed
  reset
  save v(vdd) v(out2)
  dc vsup 0.5 1.0 0.5m
  let half = v(out2) - 0.5 * v(vdd)
  meas dc trip when half=0 rise=1
  echo "gfd_mismatch seed=$seed trip_up=$&trip"
  let trips[n] = trip
  let n = n + 1
end
let avg = mean(trips)
let sd = sqrt(mean((trips - avg) * (trips - avg)))
let lo = vecmin(trips)
let hi = vecmax(trips)
echo "gfd_mismatch mean=$&avg sigma=$&sd min=$&lo max=$&hi"
.endc
.end
