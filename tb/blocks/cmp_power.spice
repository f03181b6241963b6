* sprowl_cmp supply current at vdd, out1 settled high (code 4), from a transient
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice

* the reference has a supply of its own, so only the comparator is measured
vref vr 0 {vdd}
xref vr 0 v2 vb sprowl_ref
vdd vdd 0 pwl(0 0 1m {vdd})
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
cload out1 0 3f
vsel vsel 0 0.361111
bdiv vdiv 0 v=v(vdd)*5/18

* probes
bcorner cprobe 0 v={sw_vth0_sky130_fd_pr__nfet_01v8*1000}
btemp tprobe 0 v=temper
vunit nunit 0 0.25
xunit nunit vb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(out1) i(vdd) v(cprobe) v(tprobe) i(vunit)
tran 10u 20m 0 10u
let corner_mv = v(cprobe)[0]
let temp_c = v(tprobe)[0]
let n = length(i(vunit))
let unit_pa = -i(vunit)[n-1]*1e12
echo "corner_vth_shift_mv = $&corner_mv"
echo "temp_c = $&temp_c"
echo "unit_pa = $&unit_pa"
meas tran i_avg avg i(vdd) from=15m to=20m
meas tran out1_end find v(out1) at=20m
let current_na = -i_avg*1e9
let current_units = -i_avg*1e12/unit_pa
echo "current_na = $&current_na"
echo "current_in_units = $&current_units"
echo "out1_end_v = $&out1_end"
.endc
.end
