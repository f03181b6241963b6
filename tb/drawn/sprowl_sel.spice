* sprowl_sel drawn: every code passes its own input to the output

vdd vdd 0 {vdd}
vss vss 0 0

* code pins stepped through 0 to 7, one code a microsecond
vc0 c0 0 pulse(0 {vdd} 1u 10n 10n 0.99u 2u)
vc1 c1 0 pulse(0 {vdd} 2u 10n 10n 1.99u 4u)
vc2 c2 0 pulse(0 {vdd} 4u 10n 10n 3.99u 8u)
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k

* inputs 40 mV apart, from 0.10 to 0.38 V
vi0 i0 0 0.10
vi1 i1 0 0.14
vi2 i2 0 0.18
vi3 i3 0 0.22
vi4 i4 0 0.26
vi5 i5 0 0.30
vi6 i6 0 0.34
vi7 i7 0 0.38
ri0 i0 in0 10k
ri1 i1 in1 10k
ri2 i2 in2 10k
ri3 i3 in3 10k
ri4 i4 in4 10k
ri5 i5 in5 10k
ri6 i6 in6 10k
ri7 i7 in7 10k

xdut vdd vss code2 code1 code0 in0 in1 in2 in3 in4 in5 in6 in7 out sprowl_sel

* comparator load: a gate, and up to 4 nA of tail current
rload out vss 100meg
cload out vss 20f

.control
set num_threads=1
save v(out) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
tran 2n 8u

* sample each code 0.9 us after its edge
let selected = 0
let worst_uv = 0
foreach code 0 1 2 3 4 5 6 7
  let at = ($code + 0.9) * 1e-6
  unlet sample
  unlet input
  meas tran sample find v(out) at=$&at
  meas tran input find v(in$code) at=$&at
  let error = abs(sample - input)
  if error < 1e-3
    let selected = selected + 1
  end
  if error * 1e6 > worst_uv
    let worst_uv = error * 1e6
  end
end
echo "codes_selected = $&selected"
echo "worst_error_uv = $&worst_uv"
.endc

.end
