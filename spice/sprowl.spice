* sprowl top level, wiring only
.subckt sprowl vdd vss code2 code1 code0 pg

xref vdd vss v2 vb sprowl_ref
xmvc vdd vss v2 s0 s1 s2 s3 s4 s5 s6 s7 sprowl_mvc
xsel vdd vss code2 code1 code0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
xdiv vdd vss vdiv sprowl_div
xcmp vdd vss vdiv vsel vb out1 sprowl_cmp
xgfd vdd vss out2 sprowl_gfd
xout vdd vss out1 out2 pg sprowl_out

* estimated wire loads between blocks
cw_v2 v2 vss 2f
cw_vb vb vss 2f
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
cw_out2 out2 vss 1f

.ends sprowl
