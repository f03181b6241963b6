* sprowl_sel charge into the copies while vdd and the code pins ramp from 0 to 1.8 V
.include corner.spice
.include $ROOT/spice/sprowl_sel.spice

.param bit0=0 bit1=0 bit2=0 tramp=18m
vsup sup 0 pwl(0 0 {tramp} 1.8)
rsup sup vdd 1k
ecode0 code0 0 vdd 0 {bit0}
ecode1 code1 0 vdd 0 {bit1}
ecode2 code2 0 vdd 0 {bit2}

vs0 s0 0 0.250000
vs1 s1 0 0.277778
vs2 s2 0 0.305556
vs3 s3 0 0.333333
vs4 s4 0 0.361111
vs5 s5 0 0.388889
vs6 s6 0 0.416667
vs7 s7 0 0.444444

xsel vdd 0 code2 code1 code0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel

vtail tail 0 0.7
xcmp tail vsel tail tail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
* positive charge: pushed into the copy, which then rises
foreach rate 0.1 10
  let tr = 1.8e-3 / $rate
  alterparam tramp = $&tr
  foreach code 0 1 2 3 4 5 6 7
    let b0 = $code % 2
    let b1 = floor($code / 2) % 2
    let b2 = floor($code / 4)
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    reset
    save i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
    let tstep = tr / 2000
    let tstop = tr * 1.05
    tran $&tstep $&tstop
    meas tran q0 integ i(vs0) from=0 to=$&tstop
    meas tran q1 integ i(vs1) from=0 to=$&tstop
    meas tran q2 integ i(vs2) from=0 to=$&tstop
    meas tran q3 integ i(vs3) from=0 to=$&tstop
    meas tran q4 integ i(vs4) from=0 to=$&tstop
    meas tran q5 integ i(vs5) from=0 to=$&tstop
    meas tran q6 integ i(vs6) from=0 to=$&tstop
    meas tran q7 integ i(vs7) from=0 to=$&tstop
    meas tran ipk max i(vs0) from=0 to=$&tstop
    echo "q0_code{$code}_rate{$rate} = $&q0"
    echo "q1_code{$code}_rate{$rate} = $&q1"
    echo "q2_code{$code}_rate{$rate} = $&q2"
    echo "q3_code{$code}_rate{$rate} = $&q3"
    echo "q4_code{$code}_rate{$rate} = $&q4"
    echo "q5_code{$code}_rate{$rate} = $&q5"
    echo "q6_code{$code}_rate{$rate} = $&q6"
    echo "q7_code{$code}_rate{$rate} = $&q7"
  end
end
.endc
.end
