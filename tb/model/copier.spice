* sprowl model: the copier with its two references, the selector and the comparator on the 0.1 V/ms ramp, one instance a code
.include @HEADER@
.include @NETLIST@

vsup sup 0 dc 0 pwl(0 0 {vdd/100} {vdd})

* One code's path as in the top level: both references, the drawn copier and its well
* junctions, the selector and the estimated wire loads. The divider and the comparator are
* placed as in the top level, because the comparator's input gate takes its charge from the
* selected copy when the selector starts to conduct.
.subckt model_copier vdd vss code2 code1 code0 vsel
xref vdd vss v2 vb sprowl_ref
xrefb vdd vss v2b vbb sprowl_ref
xmvc vdd vss v2 v2b s0 s1 s2 s3 s4 s5 s6 s7 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 c17 c18 sprowl_mvc
xwells vss v2b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 s0 s1 s2 s3 s4 s5 s6 s7 c17 c18 sprowl_mvc_wells
xsel vdd vss code2 code1 code0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
xsel_nwell vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=11.393 perim=15.32
xdiv vdd vss vdiv sprowl_div
xcmp vdd vss vdiv vsel vb out1 sprowl_cmp
cw_v2 v2 vss 2f
cw_v2b v2b vss 5f
cw_vb vb vss 2f
cw_vbb vbb vss 1f
cw_s0 s0 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_s4 s4 vss 1f
cw_s5 s5 vss 1f
cw_s6 s6 vss 1f
cw_s7 s7 vss 1f
cw_vsel vsel vss 1f
cw_vdiv vdiv vss 1f
cw_out1 out1 vss 1f
.ends model_copier

* code pins tied to each instance's own supply or to ground, as on the board
r0 sup vdd0 1k
x0 vdd0 0 0 0 0 vsel0 model_copier
r1 sup vdd1 1k
x1 vdd1 0 0 0 vdd1 vsel1 model_copier
r2 sup vdd2 1k
x2 vdd2 0 0 vdd2 0 vsel2 model_copier
r3 sup vdd3 1k
x3 vdd3 0 0 vdd3 vdd3 vsel3 model_copier
r4 sup vdd4 1k
x4 vdd4 0 vdd4 0 0 vsel4 model_copier
r5 sup vdd5 1k
x5 vdd5 0 vdd5 0 vdd5 vsel5 model_copier
r6 sup vdd6 1k
x6 vdd6 0 vdd6 vdd6 0 vsel6 model_copier
r7 sup vdd7 1k
x7 vdd7 0 vdd7 vdd7 vdd7 vsel7 model_copier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd0) v(vdd1) v(vdd2) v(vdd3) v(vdd4) v(vdd5) v(vdd6) v(vdd7) v(vsel0) v(vsel1) v(vsel2) v(vsel3) v(vsel4) v(vsel5) v(vsel6) v(vsel7) v(x0.v2) v(x1.v2) v(x2.v2) v(x3.v2) v(x4.v2) v(x5.v2) v(x6.v2) v(x7.v2)
tran 5u @STOP@ 0 10u uic
wrdata copier.txt v(vdd0) v(vdd1) v(vdd2) v(vdd3) v(vdd4) v(vdd5) v(vdd6) v(vdd7) v(vsel0) v(vsel1) v(vsel2) v(vsel3) v(vsel4) v(vsel5) v(vsel6) v(vsel7) v(x0.v2) v(x1.v2) v(x2.v2) v(x3.v2) v(x4.v2) v(x5.v2) v(x6.v2) v(x7.v2)
.endc
.end
