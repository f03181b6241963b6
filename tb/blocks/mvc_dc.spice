* sprowl_mvc settled at 1.8 V: copy errors, column VDS and currents, code 4 selected
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_mvc.spice
.include ../../spice/sprowl_sel.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

vdd vdd 0 1.8
xref vdd 0 v2 vb sprowl_ref
xmvc vdd 0 v2 s0 s1 s2 s3 s4 s5 s6 s7 sprowl_mvc
xsel vdd 0 vdd 0 0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
cin vsel 0 5f

* start Newton near the ladder's ratio
.nodeset v(v2)=0.3375 v(xmvc.t9)=0.16875 v(xmvc.t12)=0.225 v(xmvc.t16)=0.3 v(xmvc.c17)=0.31875

.control
set num_threads=1

* Currents come from a transient that starts at the operating point, and a
* copy that still moves over it shows a false operating point.
save all @m.xmvc.xm0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xmvc.xl1.msky130_fd_pr__pfet_01v8_lvt[id]
op
tran 10u 2m
let last = length(time) - 1
let half = length(time) / 2
let moved = 1e3 * max(abs(v(s0)[last] - op1.v(s0)), abs(v(s7)[last] - op1.v(s7)))
echo "copy movement over the transient (mV): $&moved"

echo "code  copy - tap (mV)"
let e0 = 1e3 * (v(s0)[last] - v(xmvc.t9)[last])
let e1 = 1e3 * (v(s1)[last] - v(xmvc.t10)[last])
let e2 = 1e3 * (v(s2)[last] - v(xmvc.t11)[last])
let e3 = 1e3 * (v(s3)[last] - v(xmvc.t12)[last])
let e4 = 1e3 * (v(s4)[last] - v(xmvc.t13)[last])
let e5 = 1e3 * (v(s5)[last] - v(xmvc.t14)[last])
let e6 = 1e3 * (v(s6)[last] - v(xmvc.t15)[last])
let e7 = 1e3 * (v(s7)[last] - v(xmvc.t16)[last])
echo "0 $&e0"
echo "1 $&e1"
echo "2 $&e2"
echo "3 $&e3"
echo "4 $&e4"
echo "5 $&e5"
echo "6 $&e6"
echo "7 $&e7"

let vds_top = v(vdd)[last] - v(xmvc.c17)[last]
let vds_m0 = 1e3 * v(xmvc.c1)[last]
let vds_m8 = 1e3 * (v(s0)[last] - v(xmvc.c8)[last])
let vds_m16 = 1e3 * (v(xmvc.c17)[last] - v(s7)[last])
echo "VDS (mV): setter $&vds_m0, follower 8 $&vds_m8, follower 16 $&vds_m16, top device $&vds_top V"

* currents averaged over the second half of the transient
let icol = mean(@m.xmvc.xm0.msky130_fd_pr__nfet_01v8_lvt[id][half,last]) * 1e12
let ilad = abs(mean(@m.xmvc.xl1.msky130_fd_pr__pfet_01v8_lvt[id][half,last])) * 1e12
let itot = mean(i(vdd)[half,last]) * -1e9
echo "column $&icol pA, ladder $&ilad pA, reference and copier from vdd $&itot nA"
.endc
.end
