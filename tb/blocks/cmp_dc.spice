* sprowl_cmp dc trip, hysteresis and current, vdd held at 1.3 V, code 4
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_cmp.spice
.include ../../spice/sprowl_out.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

vdd vdd 0 1.3
xref vdd 0 v2 vb sprowl_ref
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
xout vdd 0 out1 vdd pg sprowl_out
vsel vsel 0 0.24375
vdiv vdiv 0 0.24

.control
set num_threads=1

* the output load sits on vdd too, so its current is taken from its own source
dc vdiv 0.23375 0.25375 0.00005
meas dc v_up when v(out1)=0.65 rise=1
set vup = $&v_up
dc vdiv 0.25375 0.23375 -0.00005
meas dc v_dn when v(out1)=0.65 fall=1
let up_mv = ($vup - 0.24375)*1e3
let dn_mv = (v_dn - 0.24375)*1e3
let hyst_mv = up_mv - dn_mv
let mid_mv = (up_mv + dn_mv)/2
echo "trip_up_mv = $&up_mv"
echo "trip_down_mv = $&dn_mv"
echo "hysteresis_mv = $&hyst_mv"
echo "offset_mid_mv = $&mid_mv"
.endc
.end
