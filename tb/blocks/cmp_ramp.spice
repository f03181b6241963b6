* sprowl_cmp on the 0.1 V/ms supply ramp, code 4, with stand-ins for the divider and the copier
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice

* supply through 1 kOhm
vsup sup 0 pwl(0 0 19.5m 1.95)
rsup sup vdd 1k
xref vdd 0 v2 vb sprowl_ref
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp

* probes
bcorner cprobe 0 v={sw_vth0_sky130_fd_pr__nfet_01v8*1000}
btemp tprobe 0 v=temper
vunit nunit 0 0.25
xunit nunit vb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider stand-in: 5/18 of vdd behind 1 MOhm, 5 pF on vdiv
bdiv dsrc 0 v=v(vdd)*5/18
rdiv dsrc vdiv 1meg
cdiv vdiv 0 5p

* copier stand-in: nfet_01v8_lvt follower over a sink of the same device at VGS = 0,
* 0.3 pF on the copy and three series lvt switches; the sink carries about 50 pA at ss, 0 C
vfix fix 0 1.8
vgsel gsel 0 0.45
xsf fix gsel copy 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
xss copy 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
ccopy copy 0 0.3p
xs1 copy vdd s1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 s1 vdd s2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 s2 vdd vsel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvsel vsel 0 2f

bhalf half 0 v=v(vdd)/2

.control
set num_threads=1

* the follower's gate is set where the copy sits at 0.3611 V (code 4)
dc vgsel 0.2 0.8 0.001
let vg = -1
meas dc vg when v(copy)=0.361111
if vg < 0
  echo "copy_setting_failed = nan"
end
alter vgsel dc=$&vg

save v(vdd) v(vdiv) v(vsel) v(out1) v(half) v(cprobe) v(tprobe) i(vunit)
tran 5u 19.5m 0 5u

let corner_mv = v(cprobe)[0]
let temp_c = v(tprobe)[0]
let unit_pa = -i(vunit)[length(vdd)-1]*1e12
echo "corner_vth_shift_mv = $&corner_mv"
echo "temp_c = $&temp_c"
echo "unit_pa = $&unit_pa"

* the first rising edge after the supply passes 0.75 V, and any second one
let t075 = -1
meas tran t075 when v(vdd)=0.75 rise=1
let tedge = -1
meas tran tedge when v(out1)=v(half) rise=1 from=$&t075
if tedge > 0
  meas tran vdd_edge find v(vdd) at=tedge
  meas tran vdiv_edge find v(vdiv) at=tedge
  meas tran vsel_edge find v(vsel) at=tedge
  let trip_mv = (vdiv_edge - vsel_edge)*1e3
  echo "trip_vdd_v = $&vdd_edge"
  echo "trip_input_mv = $&trip_mv"
  meas tran out1_before max v(out1) from=$&t075 to=$&tedge
  let before = out1_before/vdd_edge
  echo "out1_before_edge_fraction = $&before"
else
  echo "trip_input_mv = nan"
end
* rising edges of out1 after the supply passes 0.75 V
let hi = v(out1) gt v(half)
let late = time gt t075
let n = length(hi)
let rises = (hi[1,n-1] - hi[0,n-2]) gt 0
let edges = mean(rises*late[1,n-1])*(n-1)
echo "rising_edges = $&edges"
.endc
.end
