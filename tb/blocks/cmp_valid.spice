* sprowl_cmp out1 against vdiv - vsel for every code while the supply rises slowly from 0.72 to 1.95 V
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice

* 0.1 V/ms to 0.72 V, then 0.01 V/ms to 1.95 V
vdd vdd 0 pwl(0 0 7.2m 0.72 130.2m 1.95)
xref vdd 0 v2 vb sprowl_ref

* probes
bcorner cprobe 0 v={sw_vth0_sky130_fd_pr__nfet_01v8*1000}
btemp tprobe 0 v=temper

* one comparator a code, vdiv = 5 vdd / 18 and vsel = 0.5 V (9 + code) / 18
bdiv vdiv 0 v=v(vdd)*5/18
vsel0 vsel0 0 0.250000
xc0 vdd 0 vdiv vsel0 vb out0 sprowl_cmp
vsel1 vsel1 0 0.277778
xc1 vdd 0 vdiv vsel1 vb out1 sprowl_cmp
vsel2 vsel2 0 0.305556
xc2 vdd 0 vdiv vsel2 vb out2 sprowl_cmp
vsel3 vsel3 0 0.333333
xc3 vdd 0 vdiv vsel3 vb out3 sprowl_cmp
vsel4 vsel4 0 0.361111
xc4 vdd 0 vdiv vsel4 vb out4 sprowl_cmp
vsel5 vsel5 0 0.388889
xc5 vdd 0 vdiv vsel5 vb out5 sprowl_cmp
vsel6 vsel6 0 0.416667
xc6 vdd 0 vdiv vsel6 vb out6 sprowl_cmp
vsel7 vsel7 0 0.444444
xc7 vdd 0 vdiv vsel7 vb out7 sprowl_cmp
bhalf half 0 v=v(vdd)/2

.control
set num_threads=1
save v(vdd) v(vdiv) v(half) v(cprobe) v(tprobe) v(vsel0) v(vsel1) v(vsel2) v(vsel3) v(vsel4) v(vsel5) v(vsel6) v(vsel7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 10u 130.2m 0 20u
let corner_mv = v(cprobe)[0]
let temp_c = v(tprobe)[0]
echo "corner_vth_shift_mv = $&corner_mv"
echo "temp_c = $&temp_c"
let t72 = -1
meas tran t72 when v(vdd)=0.72 rise=1
let inside = time ge t72
* time out1 is wrong: high while vdiv is 3 mV or more below vsel, low while 3 mV or more above
let wrong_us_all = 0
foreach code 0 1 2 3 4 5 6 7
  let high = v(out{$code}) gt v(half)
  let below = v(vdiv) lt v(vsel{$code}) - 0.003
  let above = v(vdiv) gt v(vsel{$code}) + 0.003
  let wrong = inside*(high*below + (1 - high)*above)
  meas tran wrong_t integ wrong from=0 to=130.2m
  let wrong_us = wrong_t*1e6
  echo "wrong_us_code{$code} = $&wrong_us"
  let wrong_us_all = wrong_us_all + wrong_us
end
echo "wrong_us_all_codes = $&wrong_us_all"
.endc
.end
