* sprowl_cmp supply current at 1.8 V, out1 settled high, from a transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_cmp.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

* the reference has its own supply so that only the comparator is measured
vref vr 0 1.8
xref vr 0 v2 vb sprowl_ref
vdd vdd 0 pwl(0 0 1m 1.8)
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
cload out1 0 3f
vsel vsel 0 0.24375
vdiv vdiv 0 0.3375

.control
set num_threads=1
tran 10u 30m 0 10u
meas tran i_avg avg i(vdd) from=20m to=30m
meas tran out1_end find v(out1) at=30m
let i_na = -i_avg*1e9
echo "current_1v8_na = $&i_na"
echo "out1_end_v = $&out1_end"
.endc
.end
