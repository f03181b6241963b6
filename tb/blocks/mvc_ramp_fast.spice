* sprowl_mvc on the 10 V/ms ramp: how far each copy stays above vdd / D before its code's release window ends
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_mvc.spice
.include ../../spice/sprowl_sel.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

vsup sup 0 pwl(0 0 180u 1.8)
rsup sup vdd 1k
xref vdd 0 v2 vb sprowl_ref
xmvc vdd 0 v2 s0 s1 s2 s3 s4 s5 s6 s7 sprowl_mvc
xsel vdd 0 0 0 0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
cin vsel 0 5f

.control
set num_threads=1
save v(vdd) v(v2) v(xmvc.t9) v(xmvc.t16) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
tran 0.1u 1m 0 0.5u

* A copy below vdd / D lets the comparator release early. The window of code c
* ends at 0.94 of its nominal threshold, 0.94 (0.9 + 0.1 c) V. The margin is
* taken from vdd = 0.3 V up, where the output stage can first act.
let dratio = 16 / 3
let c = 0
while c < 8
  let vend = 0.94 * (0.9 + 0.1 * c)
  meas tran tend when v(vdd)=$&vend rise=1
  meas tran tstart when v(vdd)=0.3 rise=1
  let sc = v(s0)
  if c = 1
    let sc = v(s1)
  end
  if c = 2
    let sc = v(s2)
  end
  if c = 3
    let sc = v(s3)
  end
  if c = 4
    let sc = v(s4)
  end
  if c = 5
    let sc = v(s5)
  end
  if c = 6
    let sc = v(s6)
  end
  if c = 7
    let sc = v(s7)
  end
  let margin = sc - v(vdd) / dratio
  let inwin = (time ge tstart) and (time le tend)
  let worst = 1e3 * vecmin(margin + 10 * (1 - inwin))
  echo "code $&c: lowest copy - vdd/D in window $&worst mV"
  let c = c + 1
end

meas tran v2_846 find v(v2) when v(vdd)=0.846 rise=1
meas tran t9_846 find v(xmvc.t9) when v(vdd)=0.846 rise=1
meas tran t16_846 find v(xmvc.t16) when v(vdd)=0.846 rise=1
meas tran s0_846 find v(s0) when v(vdd)=0.846 rise=1
meas tran s7_846 find v(s7) when v(vdd)=0.846 rise=1
let last = length(time) - 1
let p_v2 = 100 * v2_846 / v(v2)[last]
let p_t9 = 100 * t9_846 / v(xmvc.t9)[last]
let p_t16 = 100 * t16_846 / v(xmvc.t16)[last]
let p_s0 = 100 * s0_846 / v(s0)[last]
let p_s7 = 100 * s7_846 / v(s7)[last]
echo "share of the value at 1 ms, at vdd = 0.846 V (%): v2 $&p_v2 t9 $&p_t9 t16 $&p_t16 s0 $&p_s0 s7 $&p_s7"
.endc
.end
