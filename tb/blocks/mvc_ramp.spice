* sprowl_mvc with its two references, and the selector (code 4) on a supply ramp from 0 V through 1 kOhm
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_mvc.spice
.include $ROOT/spice/sprowl_mvc_wells.spice
.include $ROOT/spice/sprowl_sel.spice

.param rate=0.1
.param rise={vdd/rate*1e-3}
.param tstop={rise+3m}
vsup sup 0 pwl(0 0 {rise} {vdd})
rsup sup vdd 1k
xref vdd 0 v2 vb sprowl_ref
xrefb vdd 0 v2b vbb sprowl_ref
* the drawn cell and its well junctions
.subckt copier vdd vss v2 v2b s0 s1 s2 s3 s4 s5 s6 s7
xcore vdd vss v2 v2b s0 s1 s2 s3 s4 s5 s6 s7 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 c17 c18 sprowl_mvc
xwells vss v2b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 s0 s1 s2 s3 s4 s5 s6 s7 c17 c18 sprowl_mvc_wells
.ends copier
xmvc vdd 0 v2 v2b s0 s1 s2 s3 s4 s5 s6 s7 copier
xsel vdd 0 vdd 0 0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
cin vsel 0 5f

.tran {rise/4000} {tstop} 0 {rise/2000} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled values, swept before the transient because a dc run after it can land on a
* false operating point
dc vsup 0.7 1.6 0.005
wrdata mvc_dc.txt v(vdd) v(v2) v(v2b) v(xmvc.t1) v(xmvc.t2) v(xmvc.t3) v(xmvc.t4) v(xmvc.t5) v(xmvc.t6) v(xmvc.t7) v(xmvc.t8) v(xmvc.t9) v(xmvc.t10) v(xmvc.t11) v(xmvc.t12) v(xmvc.t13) v(xmvc.t14) v(xmvc.t15) v(xmvc.t16) v(xmvc.t17) v(xmvc.c1) v(xmvc.c2) v(xmvc.c3) v(xmvc.c4) v(xmvc.c5) v(xmvc.c6) v(xmvc.c7) v(xmvc.c8) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(xmvc.c17) v(xmvc.c18) v(vsel)

run
wrdata mvc_ramp.txt v(vdd) v(v2) v(v2b) v(xmvc.t1) v(xmvc.t2) v(xmvc.t3) v(xmvc.t4) v(xmvc.t5) v(xmvc.t6) v(xmvc.t7) v(xmvc.t8) v(xmvc.t9) v(xmvc.t10) v(xmvc.t11) v(xmvc.t12) v(xmvc.t13) v(xmvc.t14) v(xmvc.t15) v(xmvc.t16) v(xmvc.t17) v(xmvc.c1) v(xmvc.c2) v(xmvc.c3) v(xmvc.c4) v(xmvc.c5) v(xmvc.c6) v(xmvc.c7) v(xmvc.c8) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(xmvc.c17) v(xmvc.c18) v(vsel)
let done = 1
echo "mvc_ramp_done = $&done"
.endc
.end
