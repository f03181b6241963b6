* sprowl_cmp with the supply pausing just under the code 0 threshold
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_div.spice
.include $ROOT/spice/sprowl_cmp.spice
.include $ROOT/spice/sprowl_out.spice

* 0.1 V/ms to 0.885 V, held for 30 ms, then on to 1.2 V
vsup sup 0 pwl(0 0 8.85m 0.885 38.85m 0.885 41.95m 1.195)
rsup sup vdd 1k

xref vdd 0 v2 vb sprowl_ref
xdiv vdd 0 vdiv sprowl_div
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
xout vdd 0 out1 vdd pg sprowl_out
cpg pg 0 1p

* vsel stand-in as in cmp_ramp
vfol fol 0 1.8
vg g 0 0.5
xfol fol g vsel 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
isel vsel 0 20p
csel vsel 0 20f
bhalf half 0 v=v(vdd)/2

.control
set num_threads=1
dc vg 0.2 1.0 0.002
meas dc vgate when v(vsel)=0.16875
alter vg dc=$&vgate
tran 10u 42m 0 10u
meas tran out1_hold_max max v(out1) from=6m to=38.85m
meas tran vdiv_minus_vsel_end_mv find v(vdiv) at=38.8m
meas tran vsel_end find v(vsel) at=38.8m
meas tran t_edge when v(out1)=v(half) rise=1 from=6m
meas tran vdd_edge find v(vdd) at=t_edge
let margin_mv = (vsel_end - vdiv_minus_vsel_end_mv)*1e3
echo "out1_max_during_pause_v = $&out1_hold_max"
echo "vsel_minus_vdiv_end_of_pause_mv = $&margin_mv"
echo "trip_vdd_after_pause_v = $&vdd_edge"
.endc
.end
