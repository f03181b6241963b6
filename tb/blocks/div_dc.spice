* sprowl_div dc: ratio against 5/18 from 0.75 to 1.95 V, current and inversion level
.include corner.spice
.include $ROOT/spice/sprowl_div.spice

vdd vdd 0 {vdd}
xdiv vdd 0 vdiv sprowl_div
cload vdiv 0 50f

.control
set num_threads=1

* kept in the const plot, which every later analysis can see
let ratios = vector(6)

* operating point at the corner's supply
op
let current_pa = -i(vdd) * 1e12
let ratio_pct = (v(vdiv) / v(vdd) * 18 / 5 - 1) * 100
echo "current_pa = $&current_pa"
echo "ratio_pct = $&ratio_pct"

* unit just above vdiv, highest gate drive at 1.95 V
alter vdd dc = 1.95
op
let overdrive_mv = (-@m.xdiv.xu6.msky130_fd_pr__pfet_01v8_lvt[vgs] - abs(@m.xdiv.xu6.msky130_fd_pr__pfet_01v8_lvt[vth])) * 1e3
echo "overdrive_1v95_mv = $&overdrive_mv"

* ratio against 5/18 at six supplies
alter vdd dc = 0.75
op
let ratios[0] = (v(vdiv) / v(vdd) * 18 / 5 - 1) * 100
alter vdd dc = 0.9
op
let ratios[1] = (v(vdiv) / v(vdd) * 18 / 5 - 1) * 100
alter vdd dc = 1.3
op
let ratios[2] = (v(vdiv) / v(vdd) * 18 / 5 - 1) * 100
alter vdd dc = 1.5
op
let ratios[3] = (v(vdiv) / v(vdd) * 18 / 5 - 1) * 100
alter vdd dc = 1.8
op
let ratios[4] = (v(vdiv) / v(vdd) * 18 / 5 - 1) * 100
alter vdd dc = 1.95
op
let ratios[5] = (v(vdiv) / v(vdd) * 18 / 5 - 1) * 100
let ratio_0v75_pct = ratios[0]
let ratio_0v9_pct = ratios[1]
let ratio_1v3_pct = ratios[2]
let ratio_1v5_pct = ratios[3]
let ratio_1v8_pct = ratios[4]
let ratio_1v95_pct = ratios[5]
echo "ratio_0v75_pct = $&ratio_0v75_pct"
echo "ratio_0v9_pct = $&ratio_0v9_pct"
echo "ratio_1v3_pct = $&ratio_1v3_pct"
echo "ratio_1v5_pct = $&ratio_1v5_pct"
echo "ratio_1v8_pct = $&ratio_1v8_pct"
echo "ratio_1v95_pct = $&ratio_1v95_pct"
.endc
.end
