* sprowl_ref mismatch: v2 at 30 fixed seeds, run at tt_mm
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice

vdd vdd 0 {vdd}
xref vdd 0 v2 vb sprowl_ref

.nodeset v(v2)=0.5 v(vb)=0.19 v(xref.v1)=0.36

.control
set num_threads=1

* kept in the const plot, which every sample can see
let samples = vector(30)
let n = 0

* each instance draws its own mismatch, and a reset redraws them from the seed
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  reset
  op
  let samples[n] = v(v2)
  let n = n + 1
end

let mean_v2 = mean(samples)
let sigma = sqrt(mean((samples - mean_v2) * (samples - mean_v2)))
let v2_mean_mv = mean_v2 * 1e3
let v2_sigma_mv = sigma * 1e3
let v2_min_mv = vecmin(samples) * 1e3
let v2_max_mv = vecmax(samples) * 1e3
echo "v2_mean_mv = $&v2_mean_mv"
echo "v2_sigma_mv = $&v2_sigma_mv"
echo "v2_min_mv = $&v2_min_mv"
echo "v2_max_mv = $&v2_max_mv"
.endc
.end
