* sprowl_gfd DC trip, rising and falling, out2 loaded by the NAND input
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_gfd.spice
.include $ROOT/spice/sprowl_out.spice

vsup vdd 0 0
xrefg vdd 0 v2g vbg sprowl_ref
xgfd vdd 0 vbg out2 sprowl_gfd
xout vdd 0 0 out2 pg sprowl_out
cload pg 0 1p

.control
set num_threads=1
save v(vdd) v(out2) i(vsup)
dc vsup 0 1.8 0.5m
let half = v(out2) - 0.5 * v(vdd)
meas dc trip_up when half=0 rise=1 from=0.3
let below = trip_up - 0.05
meas dc out2_low_max max v(out2) from=0 to=$&below
meas dc out2_low_max_03 max v(out2) from=0 to=0.3
set up = "$&trip_up"
set lowmax = "$&out2_low_max"
set lowmax03 = "$&out2_low_max_03"
dc vsup 1.8 0 -0.5m
let half = v(out2) - 0.5 * v(vdd)
meas dc trip_down when half=0 fall=1 from=0.3
let hyst = $up - trip_down
echo "trip_up_v = $up"
echo "trip_down_v = $&trip_down"
echo "hysteresis_v = $&hyst"
echo "out2_max_below_trip_v = $lowmax"
echo "out2_max_below_0v3_v = $lowmax03"
.endc
.end
