* sprowl_cmp rising trip at code 4 over 30 fixed seeds, run at tt_mm, 27 C, vdd 1.3 V
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice

vdd vdd 0 {vdd}
xref vdd 0 v2 vb sprowl_ref
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
vsel vsel 0 0.361111
* 0.5 mV/ms through the trip, slow enough to be a static point
vdiv vdiv 0 pwl(0 0.331111 5m 0.331111 125m 0.391111)
bhalf half 0 v={vdd/2}

.control
set num_threads=1

* kept in the const plot, which every sample can see
let samples = vector(30)
let n = 0

* each instance draws its own mismatch, and a reset redraws them from the seed
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  reset
  save v(out1) v(vdiv) v(half)
  tran 50u 125m 0 100u
  let tup = -1
  meas tran tup when v(out1)=v(half) rise=1
  meas tran vup find v(vdiv) at=tup
  let samples[n] = (vup - 0.361111)*1e3
  let n = n + 1
end

let mean_mv = mean(samples)
let sigma_mv = sqrt(mean((samples - mean_mv) * (samples - mean_mv)))
let min_mv = vecmin(samples)
let max_mv = vecmax(samples)
echo "trip_mean_mv = $&mean_mv"
echo "trip_sigma_mv = $&sigma_mv"
echo "trip_min_mv = $&min_mv"
echo "trip_max_mv = $&max_mv"
.endc
.end
