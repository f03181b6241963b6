* sprowl_div on the 10 V/ms ramp from 0 V through 1 kOhm, vdiv loaded by 50 fF
.include corner.spice
.include $ROOT/spice/sprowl_div.spice

vsup sup 0 dc 0 pwl(0 0 {vdd / 1e4} {vdd})
rsup sup vdd 1k
xdiv vdd 0 vdiv sprowl_div
cload vdiv 0 50f

.control
set num_threads=1
tran 20n 160u 0 50n
* ratio against 5/18, and its extremes while vdd goes from 0.75 to 1.5 V
let ratio = (v(vdiv) / v(vdd) * 18 / 5 - 1) * 100
meas tran ratio_0v9_pct find ratio when v(vdd)=0.9 rise=1
meas tran ratio_1v5_pct find ratio when v(vdd)=1.5 rise=1
meas tran ratio_low_pct min ratio from=75u to=150u
meas tran ratio_high_pct max ratio from=75u to=150u
echo "ratio_0v9_pct = $&ratio_0v9_pct"
echo "ratio_1v5_pct = $&ratio_1v5_pct"
echo "ratio_low_pct = $&ratio_low_pct"
echo "ratio_high_pct = $&ratio_high_pct"
.endc
.end
