* sprowl_ref over 0 to 70 C at 1.8 V, loaded by the copier and the selector
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_mvc.spice
.include ../../spice/sprowl_sel.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

vdd vdd 0 1.8
xref vdd 0 v2 vb sprowl_ref
xmvc vdd 0 v2 s0 s1 s2 s3 s4 s5 s6 s7 sprowl_mvc
xsel vdd 0 vdd 0 0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
cin vsel 0 5f
.nodeset v(v2)=0.3375 v(vb)=0.178 v(xmvc.t9)=0.16875 v(xmvc.t16)=0.3

.control
set num_threads=1
dc temp 0 70 5
let box = 1e3 * (vecmax(v(v2)) - vecmin(v(v2))) / 70
print v(v2) v(vb)
echo "box drift of v2 (mV/C): $&box"
.endc
.end
