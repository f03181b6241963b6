* sprowl_cmp with the bias unit current halved and doubled: code 4 on the 0.1 V/ms ramp and static
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice
.param scale=1

* Scaled bias: ten units at the reference's vb are sensed, and scale times their current
* per unit drives a bank of 50 units, whose gate vbs biases the comparator.
.subckt biasgen vdd vss vbs
xref vdd vss v2 vb sprowl_ref
vsense ns vss 0.25
xsense ns vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10
fscale vbs vss vsense {5*scale}
xbank vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=50 mult=50
.ends biasgen

* ramp: supply through 1 kOhm, stand-ins as in cmp_ramp.spice
vsup sup 0 pwl(0 0 19.5m 1.95)
rsup sup vdd 1k
xbias vdd 0 vbs biasgen
xcmp vdd 0 vdiv vsel vbs out1 sprowl_cmp
bdiv dsrc 0 v=v(vdd)*5/18
rdiv dsrc vdiv 1meg
cdiv vdiv 0 5p
vfix fix 0 1.8
vgsel gsel 0 0.4256
xsf fix gsel copy 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
xss copy 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
ccopy copy 0 0.3p
xs1 copy vdd s1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 s1 vdd s2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 s2 vdd vsel 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvsel vsel 0 2f
bhalf half 0 v=v(vdd)/2

* static: fixed 1.3 V, vdiv swept upward through vsel at 0.5 mV/ms
vdds dds 0 1.3
xbiass dds 0 vbss biasgen
vsels sels 0 0.361111
vdivs divs 0 pwl(0 0.341111 40m 0.361111 80m 0.381111)
xcmps dds 0 divs sels vbss outs sprowl_cmp

* probes
bcorner cprobe 0 v={sw_vth0_sky130_fd_pr__nfet_01v8*1000}
btemp tprobe 0 v=temper
vunit nunit 0 0.25
xunit nunit vbss 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
let corner_mv = 0
let temp_c = 0
foreach s 0.5 1 2
  alterparam scale = $s
  if $s = 0.5
    set tag = half
  end
  if $s = 1
    set tag = nominal
  end
  if $s = 2
    set tag = double
  end
  reset
  save v(vdd) v(vdiv) v(vsel) v(out1) v(half) v(outs) v(divs) v(cprobe) v(tprobe) i(vunit)
  tran 10u 80m 0 10u
  let corner_mv = v(cprobe)[0]
  let temp_c = v(tprobe)[0]
  let n = length(time)
  let unit_pa = -i(vunit)[n-1]*1e12
  echo "unit_pa_$tag = $&unit_pa"
  meas tran ts when v(outs)=0.65 rise=1
  meas tran vs_trip find v(divs) at=ts
  let static_mv = (vs_trip - 0.361111)*1e3
  echo "static_trip_mv_$tag = $&static_mv"
  meas tran t075 when v(vdd)=0.75 rise=1
  meas tran tedge when v(out1)=v(half) rise=1 from=$&t075
  meas tran vdiv_edge find v(vdiv) at=tedge
  meas tran vsel_edge find v(vsel) at=tedge
  let ramp_mv = (vdiv_edge - vsel_edge)*1e3
  let delay_mv = ramp_mv - static_mv
  echo "ramp_trip_mv_$tag = $&ramp_mv"
  echo "delay_mv_$tag = $&delay_mv"
end
echo "corner_vth_shift_mv = $&corner_mv"
echo "temp_c = $&temp_c"
.endc
.end
