* sprowl_mvc alone at DC: copies s0 and s7 against their shares of v2, well junctions left out
vsup vdd 0 {vdd}
vref v2 0 0.5
vwell v2b 0 0.5
xmvc vdd 0 v2 v2b s0 s1 s2 s3 s4 s5 s6 s7 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 c17 c18 sprowl_mvc

* start Newton near the ladder's ratio, so the pA column does not wander off
.nodeset v(s0)=0.25 v(s7)=0.4444

.control
set num_threads=1
op
let s0_error = 1e3 * (v(s0) - 0.5 * 9 / 18)
let s7_error = 1e3 * (v(s7) - 0.5 * 16 / 18)
echo "s0 - share: $&s0_error mV, s7 - share: $&s7_error mV"
if abs(s0_error) > abs(s7_error)
  let copy_error_mv = s0_error
else
  let copy_error_mv = s7_error
end
print copy_error_mv
.endc
.end
