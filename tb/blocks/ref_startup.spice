* sprowl_ref start-up from 0 V on 1, 3, 10 and 0.1 V/ms ramps, v2 loaded by 1 pF and a copier ladder stand-in
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice

* 18 diode-connected lvt units from v2 to vss stand in for the copier's ladder
.subckt ladder top vss
xunit1 top top t1 t1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit2 t1 t1 t2 t2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit3 t2 t2 t3 t3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit4 t3 t3 t4 t4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit5 t4 t4 t5 t5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit6 t5 t5 t6 t6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit7 t6 t6 t7 t7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit8 t7 t7 t8 t8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit9 t8 t8 t9 t9 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit10 t9 t9 t10 t10 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit11 t10 t10 t11 t11 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit12 t11 t11 t12 t12 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit13 t12 t12 t13 t13 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit14 t13 t13 t14 t14 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit15 t14 t14 t15 t15 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit16 t15 t15 t16 t16 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit17 t16 t16 t17 t17 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunit18 t17 t17 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ladder

* one bench a ramp rate (1, 3, 10 and 0.1 V/ms), each fed through 1 kOhm
vsup1 sup1 0 dc 0 pwl(0 0 {vdd / 1e3} {vdd})
rsup1 sup1 vdd1 1k
xref1 vdd1 0 v21 vb1 sprowl_ref
xladder1 v21 0 ladder
cload1 v21 0 1p

vsup3 sup3 0 dc 0 pwl(0 0 {vdd / 3e3} {vdd})
rsup3 sup3 vdd3 1k
xref3 vdd3 0 v23 vb3 sprowl_ref
xladder3 v23 0 ladder
cload3 v23 0 1p

vsup10 sup10 0 dc 0 pwl(0 0 {vdd / 10e3} {vdd})
rsup10 sup10 vdd10 1k
xref10 vdd10 0 v210 vb10 sprowl_ref
xladder10 v210 0 ladder
cload10 v210 0 1p

vsup01 sup01 0 dc 0 pwl(0 0 {vdd / 1e2} {vdd})
rsup01 sup01 vdd01 1k
xref01 vdd01 0 v201 vb01 sprowl_ref
xladder01 v201 0 ladder
cload01 v201 0 1p

* final supply, for the control block
vlevel level 0 {vdd}

.control
set num_threads=1

* kept in the const plot, which the transient can see
let held = vector(3)

* dc from 0 V: the core conducts from the lowest supply, so there is no zero-current state
dc vsup1 0 2 0.005
meas dc v2_dc_0v846 find v(v21) when v(vdd1)=0.846
meas dc v2_dc_final find v(v21) when v(vdd1)=v(level)
meas dc v2_dc_0v9 find v(v21) when v(vdd1)=0.9
meas dc core_0v2 find i(vsup1) when v(vdd1)=0.2
meas dc core_0v4 find i(vsup1) when v(vdd1)=0.4
let held[0] = v2_dc_0v846
let held[1] = v2_dc_final
let held[2] = v2_dc_0v9
let v2_dc_0v846_mv = v2_dc_0v846 * 1e3
let v2_dc_final_mv = v2_dc_final * 1e3
let core_0v2_pa = -core_0v2 * 1e12
let core_0v4_pa = -core_0v4 * 1e12
echo "v2_dc_0v846_mv = $&v2_dc_0v846_mv"
echo "v2_dc_final_mv = $&v2_dc_final_mv"
echo "core_0v2_pa = $&core_0v2_pa"
echo "core_0v4_pa = $&core_0v4_pa"

* ramps from 0 V, every node starting at 0 V
tran 1u 10m 0 2u
let base = held[0]
let final = held[1]
let error1 = abs(v(v21) / final - 1)
let error3 = abs(v(v23) / final - 1)
let error10 = abs(v(v210) / final - 1)

meas tran v2_ramp1 find v(v21) when v(vdd1)=0.846 rise=1
meas tran v2_ramp3 find v(v23) when v(vdd3)=0.846 rise=1
meas tran v2_ramp10 find v(v210) when v(vdd10)=0.846 rise=1
let share1_pct = 100 * v2_ramp1 / base
let share3_pct = 100 * v2_ramp3 / base
let share10_pct = 100 * v2_ramp10 / base
echo "share1_pct = $&share1_pct"
echo "share3_pct = $&share3_pct"
echo "share10_pct = $&share10_pct"

* the last instant v2 is more than 1 % from its settled value, and the supply then
meas tran late1 when error1=0.01 cross=last
meas tran late3 when error3=0.01 cross=last
meas tran late10 when error10=0.01 cross=last
meas tran settle1 find v(vdd1) at=late1
meas tran settle3 find v(vdd3) at=late3
meas tran settle10 find v(vdd10) at=late10
echo "settle1_v = $&settle1"
echo "settle3_v = $&settle3"
echo "settle10_v = $&settle10"
let settle1_ms = late1 * 1e3
let settle3_ms = late3 * 1e3
let settle10_ms = late10 * 1e3
echo "settle1_ms = $&settle1_ms"
echo "settle3_ms = $&settle3_ms"
echo "settle10_ms = $&settle10_ms"

meas tran peak1 max v(v21)
meas tran peak3 max v(v23)
meas tran peak10 max v(v210)
let over1_mv = (peak1 - final) * 1e3
let over3_mv = (peak3 - final) * 1e3
let over10_mv = (peak10 - final) * 1e3
echo "over1_mv = $&over1_mv"
echo "over3_mv = $&over3_mv"
echo "over10_mv = $&over10_mv"

* the slow ramp against the dc value where code 0 trips
meas tran v2_slow find v(v201) when v(vdd01)=0.9 rise=1
let slow_0v9_mv = (v2_slow - held[2]) * 1e3
echo "slow_0v9_mv = $&slow_0v9_mv"
.endc
.end
