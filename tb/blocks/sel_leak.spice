* sprowl_sel DC load on the copies, all eight codes, vdd = 1.8 V
.include corner.spice
.include $ROOT/spice/sprowl_sel.spice

.param bit0=0 bit1=0 bit2=0
vdd vdd 0 1.8
ecode0 code0 0 vdd 0 {bit0}
ecode1 code1 0 vdd 0 {bit1}
ecode2 code2 0 vdd 0 {bit2}

* copies at v2 (9 + c) / 18, v2 = 0.5 V
vs0 s0 0 0.250000
vs1 s1 0 0.277778
vs2 s2 0 0.305556
vs3 s3 0 0.333333
vs4 s4 0 0.361111
vs5 s5 0 0.388889
vs6 s6 0 0.416667
vs7 s7 0 0.444444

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
  echo "vsel_code{$code} = $&vsel"
  echo "idd_code{$code} = $&idd"
  echo "i0_code{$code} = $&i0"
  echo "i1_code{$code} = $&i1"
  echo "i2_code{$code} = $&i2"
  echo "i3_code{$code} = $&i3"
  echo "i4_code{$code} = $&i4"
  echo "i5_code{$code} = $&i5"
  echo "i6_code{$code} = $&i6"
  echo "i7_code{$code} = $&i7"
end
.endc
.end
