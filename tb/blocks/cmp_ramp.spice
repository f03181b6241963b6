* sprowl_cmp on the 0.1 V/ms supply ramp, code 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_div.spice
.include ../../spice/sprowl_cmp.spice
.include ../../spice/sprowl_out.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

* supply through 1 kOhm
vsup sup 0 pwl(0 0 19.5m 1.95)
rsup sup vdd 1k

* blocks around the comparator
xref vdd 0 v2 vb sprowl_ref
xdiv vdd 0 vdiv sprowl_div
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
xout vdd 0 out1 vdd pg sprowl_out
cpg pg 0 1p

* vsel stand-in: nmos follower with a 20 pA pull-down, about the copier's source impedance
vfol fol 0 1.8
vg g 0 0.5
xfol fol g vsel 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
isel vsel 0 20p
csel vsel 0 20f

* half supply for the edge
bhalf half 0 v=v(vdd)/2

.control
set num_threads=1
dc vg 0.2 1.0 0.002
meas dc vgate when v(vsel)=0.16875
alter vg dc=$&vgate
tran 5u 12m 0 5u
meas tran t_edge when v(out1)=v(half) rise=1 from=6m
meas tran vdd_edge find v(vdd) at=t_edge
meas tran vdiv_edge find v(vdiv) at=t_edge
meas tran vsel_edge find v(vsel) at=t_edge
meas tran vsel_before find v(vsel) at=t_edge-5u
meas tran vsel_20u find v(vsel) at=t_edge+20u
meas tran vsel_1m find v(vsel) at=t_edge+1m
meas tran out1_max_early max v(out1) from=0 to=6m
meas tran out1_max_low max v(out1) from=6m to=8.5m
let trip_mv = (vdiv_edge - vsel_edge)*1e3
let trip_vdd_mv = trip_mv*16/3
let kick_20us_mv = (vsel_20u - vsel_before)*1e3
let kick_1ms_mv = (vsel_1m - vsel_before)*1e3
let vsel_push_mv = (vsel_before - 0.16875)*1e3
echo "trip_vdd_v = $&vdd_edge"
echo "trip_input_mv = $&trip_mv"
echo "trip_at_vdd_mv = $&trip_vdd_mv"
echo "vsel_push_before_edge_mv = $&vsel_push_mv"
echo "kick_20us_mv = $&kick_20us_mv"
echo "kick_1ms_mv = $&kick_1ms_mv"
echo "out1_max_below_0v6_v = $&out1_max_early"
echo "out1_max_0v6_to_0v85_v = $&out1_max_low"
.endc
.end
