* sprowl_out DC hold: out1 high (unsettled comparator), out2 low, vdd swept 0 to 1.8 V
.include corner.spice
.include $ROOT/spice/sprowl_out.spice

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
echo "pgb_over_vdd_min = $&pgb_ratio_min"
echo "pg_max_v = $&pg_max"
echo "pg_at_0v1_v = $&pg_at_01"
echo "pg_at_0v2_v = $&pg_at_02"
.endc
.end
