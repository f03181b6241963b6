* sprowl_out DC hold: out1 high (unsettled comparator), out2 low, vdd swept 0 to 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_out.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

vsup vdd 0 0
xout vdd 0 vdd 0 pg sprowl_out
cload pg 0 1p

.control
set num_threads=1
save v(vdd) v(pg) v(xout.pgb)
dc vsup 0 1.8 1m
let ratio = v(xout.pgb) / (v(vdd) + 1e-12)
meas dc pgb_ratio_min min ratio from=0.05 to=1.8
meas dc pg_max max v(pg) from=0 to=1.8
meas dc pg_at_01 find v(pg) at=0.1
meas dc pg_at_02 find v(pg) at=0.2
echo "out_dc pgb_over_vdd_min=$&pgb_ratio_min pg_max=$&pg_max pg_at_0.1V=$&pg_at_01 pg_at_0.2V=$&pg_at_02"
.endc
.end
