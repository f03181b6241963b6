* sprowl_cmp static trip points at codes 0, 4 and 7, slow triangle on vdiv
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice

vdd vdd 0 {vdd}
xref vdd 0 v2 vb sprowl_ref

* corner, temperature and bias unit probes
bcorner cprobe 0 v={sw_vth0_sky130_fd_pr__nfet_01v8*1000}
btemp tprobe 0 v=temper
vunit nunit 0 0.25
xunit nunit vb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one comparator a code, vdiv swept 20 mV either side of vsel at 0.5 mV/ms
.param s0=0.25 s4=0.361111 s7=0.444444
vsel0 vsel0 0 {s0}
vsel4 vsel4 0 {s4}
vsel7 vsel7 0 {s7}
vdiv0 vdiv0 0 pwl(0 {s0-0.02} 10m {s0-0.02} 90m {s0+0.02} 170m {s0-0.02})
vdiv4 vdiv4 0 pwl(0 {s4-0.02} 10m {s4-0.02} 90m {s4+0.02} 170m {s4-0.02})
vdiv7 vdiv7 0 pwl(0 {s7-0.02} 10m {s7-0.02} 90m {s7+0.02} 170m {s7-0.02})
xc0 vdd 0 vdiv0 vsel0 vb out0 sprowl_cmp
xc4 vdd 0 vdiv4 vsel4 vb out4 sprowl_cmp
xc7 vdd 0 vdiv7 vsel7 vb out7 sprowl_cmp
bhalf half 0 v={vdd/2}

.control
set num_threads=1
save v(out0) v(out4) v(out7) v(vdiv0) v(vdiv4) v(vdiv7) v(half) v(cprobe) v(tprobe) i(vunit)
tran 20u 170m 0 50u

let corner_mv = v(cprobe)[0]
let temp_c = v(tprobe)[0]
let unit_pa = -i(vunit)[0]*1e12
echo "corner_vth_shift_mv = $&corner_mv"
echo "temp_c = $&temp_c"
echo "unit_pa = $&unit_pa"

* a failed measurement keeps no value here: each one is cleared first and checked
foreach code 0 4 7
  let tup = -1
  let tdn = -1
  meas tran tup when v(out{$code})=v(half) rise=1
  meas tran tdn when v(out{$code})=v(half) fall=1
  if tup > 0
    meas tran vup find v(vdiv{$code}) at=tup
    let up_mv = (vup - v(vdiv{$code})[0] - 0.02)*1e3
    echo "trip_up_code{$code}_mv = $&up_mv"
  else
    echo "trip_up_code{$code}_mv = nan"
  end
  if tdn > 0
    meas tran vdn find v(vdiv{$code}) at=tdn
    let dn_mv = (vdn - v(vdiv{$code})[0] - 0.02)*1e3
    echo "trip_down_code{$code}_mv = $&dn_mv"
    let hy = up_mv - dn_mv
    echo "hysteresis_code{$code}_mv = $&hy"
  else
    echo "trip_down_code{$code}_mv = nan"
  end
end
.endc
.end
