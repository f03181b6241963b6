* sprowl top level, wiring only
.subckt sprowl vdd vss code2 code1 code0 pg

* two identical references: v2 sets the copier's ladder, v2b charges its ratio capacitors
xref vdd vss v2 vb sprowl_ref
xrefb vdd vss v2b vbb sprowl_ref
xmvc vdd vss v2 v2b s0 s1 s2 s3 s4 s5 s6 s7 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 c17 c18 sprowl_mvc
xsel vdd vss code2 code1 code0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
xdiv vdd vss vdiv sprowl_div
xcmp vdd vss vdiv vsel vb out1 sprowl_cmp
xgfd vdd vss vbb out2 sprowl_gfd
xout vdd vss out1 out2 pg sprowl_out

* Well junctions of the drawn blocks, with their drawn area and perimeter. LVS cannot
* match a junction diode inside a drawn cell, so they sit here.
xsel_nwell vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=11.393 perim=15.32
xmvc_wells vss v2b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 s0 s1 s2 s3 s4 s5 s6 s7 c17 c18 sprowl_mvc_wells

* estimated wire loads between blocks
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
cw_out2 out2 vss 1f

.ends sprowl
