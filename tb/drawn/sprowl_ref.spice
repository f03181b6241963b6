* sprowl_ref drawn: v2 at the corner's supply
vdd vdd 0 {vdd}
xref vdd 0 v2 vb sprowl_ref

.control
set num_threads=1
op
let v2_mv = v(v2) * 1e3
let vb_mv = v(vb) * 1e3
echo "v2_mv = $&v2_mv"
echo "vb_mv = $&vb_mv"
.endc
.end
