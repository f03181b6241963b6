* sprowl_div mismatch: ratio at 1.3 V over 30 fixed seeds, run at tt_mm
.include corner.spice
.include $ROOT/spice/sprowl_div.spice

vdd vdd 0 1.3
xdiv vdd 0 vdiv sprowl_div

.control
set num_threads=1

* kept in the const plot, which every sample can see
let samples = vector(30)
let n = 0

* each unit draws its own mismatch, and a reset redraws them from the seed
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  reset
  op
  let samples[n] = v(vdiv) / v(vdd)
  let n = n + 1
end

* a ratio error lands on the code 4 threshold (1.3 V) as the same relative error
let mean_ratio = mean(samples)
let sigma = sqrt(mean((samples - mean_ratio) * (samples - mean_ratio)))
let ratio_mean_pct = (mean_ratio * 18 / 5 - 1) * 100
let sigma_pct = sigma / mean_ratio * 100
let sigma_vdd_mv = sigma / mean_ratio * 1300
echo "ratio_mean_pct = $&ratio_mean_pct"
echo "ratio_sigma_pct = $&sigma_pct"
echo "sigma_vdd_mv = $&sigma_vdd_mv"
.endc
.end
