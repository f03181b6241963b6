* sprowl_sel DC load on the copies, all eight codes, vdd = 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_sel.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp 27

.param bit0=0 bit1=0 bit2=0
vdd vdd 0 1.8
ecode0 code0 0 vdd 0 {bit0}
ecode1 code1 0 vdd 0 {bit1}
ecode2 code2 0 vdd 0 {bit2}

* copies at v2 (9 + c) / 18, v2 = 0.3375 V
vs0 s0 0 0.168750
vs1 s1 0 0.187500
vs2 s2 0 0.206250
vs3 s3 0 0.225000
vs4 s4 0 0.243750
vs5 s5 0 0.262500
vs6 s6 0 0.281250
vs7 s7 0 0.300000

xsel vdd 0 code2 code1 code0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel

* comparator input gate
vtail tail 0 0.7
xcmp tail vsel tail tail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
* positive i(vsN): the selector pushes current into copy N
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  save v(vsel) i(vdd) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
  tran 1u 200u
  meas tran vsel avg v(vsel) from=150u to=200u
  meas tran idd avg i(vdd) from=150u to=200u
  meas tran i0 avg i(vs0) from=150u to=200u
  meas tran i1 avg i(vs1) from=150u to=200u
  meas tran i2 avg i(vs2) from=150u to=200u
  meas tran i3 avg i(vs3) from=150u to=200u
  meas tran i4 avg i(vs4) from=150u to=200u
  meas tran i5 avg i(vs5) from=150u to=200u
  meas tran i6 avg i(vs6) from=150u to=200u
  meas tran i7 avg i(vs7) from=150u to=200u
  echo "sel_leak code=$code vsel=$&vsel idd=$&idd i0=$&i0 i1=$&i1 i2=$&i2 i3=$&i3 i4=$&i4 i5=$&i5 i6=$&i6 i7=$&i7"
end
.endc
.end
