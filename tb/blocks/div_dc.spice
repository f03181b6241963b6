* sprowl_div dc ratio and current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_div.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

vdd vdd 0 1.8
xdiv vdd 0 vdiv sprowl_div

.control
set num_threads=1
dc vdd 0.8 1.95 0.01
let err_pct = (v(vdiv)/v(vdd)*16/3 - 1)*100
meas dc err_max max err_pct
meas dc err_min min err_pct
meas dc i_1v8 find i(vdd) at=1.8
let i_1v8_na = -i_1v8*1e9
echo "ratio_err_max_pct = $&err_max"
echo "ratio_err_min_pct = $&err_min"
echo "current_1v8_na = $&i_1v8_na"
.endc
.end
