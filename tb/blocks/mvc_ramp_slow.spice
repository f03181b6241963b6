* sprowl_mvc on the 0.1 V/ms ramp: taps and copies at vdd = 0.846 V against their settled values
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_mvc.spice
.include ../../spice/sprowl_sel.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

* ramp through 1 kOhm, code 0 selected
vsup supa 0 pwl(0 0 18m 1.8)
rsup supa vdda 1k
xrefa vdda 0 v2a vba sprowl_ref
xmvca vdda 0 v2a a0 a1 a2 a3 a4 a5 a6 a7 sprowl_mvc
xsela vdda 0 0 0 0 a0 a1 a2 a3 a4 a5 a6 a7 vsela sprowl_sel
cina vsela 0 5f

* the same circuit held at 0.846 V, its settled values from the operating point
vsupb supb 0 dc 0.846
rsupb supb vddb 1k
xrefb vddb 0 v2b vbb sprowl_ref
xmvcb vddb 0 v2b b0 b1 b2 b3 b4 b5 b6 b7 sprowl_mvc
xselb vddb 0 0 0 0 b0 b1 b2 b3 b4 b5 b6 b7 vselb sprowl_sel
cinb vselb 0 5f

.control
set num_threads=1
save v(vdda) v(v2a) v(xmvca.t9) v(xmvca.t16) v(a0) v(a7) v(v2b) v(xmvcb.t9) v(xmvcb.t16) v(b0) v(b7)
.nodeset v(v2b)=0.3375 v(xmvcb.t9)=0.16875 v(xmvcb.t16)=0.3 v(xmvcb.c17)=0.31875
op
tran 2u 8.6m 0 10u

meas tran ramp_v2 find v(v2a) when v(vdda)=0.846 rise=1
meas tran ramp_t9 find v(xmvca.t9) when v(vdda)=0.846 rise=1
meas tran ramp_t16 find v(xmvca.t16) when v(vdda)=0.846 rise=1
meas tran ramp_s0 find v(a0) when v(vdda)=0.846 rise=1
meas tran ramp_s7 find v(a7) when v(vdda)=0.846 rise=1
let held_v2 = op1.v(v2b)
let held_t9 = op1.v(xmvcb.t9)
let held_t16 = op1.v(xmvcb.t16)
let held_s0 = op1.v(b0)
let held_s7 = op1.v(b7)
* a false operating point would drift away over the transient
meas tran drift_s0 find v(b0) at=8.6m
meas tran drift_s7 find v(b7) at=8.6m

let d_v2 = 1e3 * (ramp_v2 - held_v2)
let d_t9 = 1e3 * (ramp_t9 - held_t9)
let d_t16 = 1e3 * (ramp_t16 - held_t16)
let d_s0 = 1e3 * (ramp_s0 - held_s0)
let d_s7 = 1e3 * (ramp_s7 - held_s7)
let m_s0 = 1e3 * (drift_s0 - held_s0)
let m_s7 = 1e3 * (drift_s7 - held_s7)
echo "ramp less held at vdd = 0.846 V (mV): v2 $&d_v2 t9 $&d_t9 t16 $&d_t16 s0 $&d_s0 s7 $&d_s7"
echo "held copies moved over the transient (mV): s0 $&m_s0 s7 $&m_s7"
.endc
.end
