* sprowl_ref start-up on the 10 V/ms ramp, loaded by the copier and the selector, against its DC value at 0.846 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_mvc.spice
.include ../../spice/sprowl_sel.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

* ramp through 1 kOhm, code 0 selected
vsupa supa 0 pwl(0 0 180u 1.8)
rsupa supa vdda 1k
xrefa vdda 0 v2a vba sprowl_ref
xmvca vdda 0 v2a a0 a1 a2 a3 a4 a5 a6 a7 sprowl_mvc
xsela vdda 0 0 0 0 a0 a1 a2 a3 a4 a5 a6 a7 vsela sprowl_sel
cina vsela 0 5f

* the same circuit held at 0.846 V
vsupb supb 0 dc 0.846
rsupb supb vddb 1k
xrefb vddb 0 v2b vbb sprowl_ref
xmvcb vddb 0 v2b b0 b1 b2 b3 b4 b5 b6 b7 sprowl_mvc
xselb vddb 0 0 0 0 b0 b1 b2 b3 b4 b5 b6 b7 vselb sprowl_sel
cinb vselb 0 5f
.nodeset v(v2b)=0.3375 v(vbb)=0.178 v(xmvcb.t9)=0.16875 v(xmvcb.t16)=0.3

.control
set num_threads=1
save v(vdda) v(v2a) v(v2b) i(vsupa)
op
tran 0.2u 1m 0 1u
let v2_dc = op1.v(v2b)
meas tran v2_ramp find v(v2a) when v(vdda)=0.846 rise=1
meas tran v2_peak max v(v2a)
meas tran v2_held find v(v2b) at=1m
let settled = 100 * v2_ramp / v2_dc
let overshoot = 1e3 * (v2_peak - v2_dc)
let moved = 1e3 * (v2_held - v2_dc)
echo "v2 at vdd = 0.846 V: $&settled % of its DC value, peak $&overshoot mV above it"
echo "held copy moved over the transient (mV): $&moved"
.endc
.end
