* sprowl_div on the 10 V/ms ramp, loaded by the comparator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_div.spice
.include ../../spice/sprowl_cmp.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

* supply through 1 kOhm
vsup sup 0 pwl(0 0 195u 1.95)
rsup sup vdd 1k

xref vdd 0 v2 vb sprowl_ref
xdiv vdd 0 vdiv sprowl_div
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
* vsel at code 7, so the comparator waits until 1.6 V
vsel vsel 0 0.3

.control
set num_threads=1
tran 0.1u 185u 0 0.1u
let err_pct = (v(vdiv)/v(vdd)*16/3 - 1)*100
meas tran err_max max err_pct from=50u to=155u
meas tran err_min min err_pct from=50u to=155u
meas tran err_0v9 find err_pct at=90u
meas tran err_1v3 find err_pct at=130u
meas tran err_1v5 find err_pct at=150u
echo "ramp_err_max_pct = $&err_max"
echo "ramp_err_min_pct = $&err_min"
echo "ramp_err_0v9_pct = $&err_0v9"
echo "ramp_err_1v3_pct = $&err_1v3"
echo "ramp_err_1v5_pct = $&err_1v5"
.endc
.end
