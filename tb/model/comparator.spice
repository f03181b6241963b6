* sprowl model: the comparator fed by the divider and driving the output stage on the 0.1 V/ms ramp, one instance a code
.include @HEADER@
.include @NETLIST@

vsup sup 0 dc 0 pwl(0 0 {vdd/100} {vdd})

* The comparator with its own reference for vb, the divider on vdiv and the output stage on
* out1, as in the top level, with out2 held high. vsel is held at the code's ideal share behind
* three series selector switches, so that the trip at pg gives the comparator's offset with
* its delay and the output stage's, and the divider's ratio under the comparator's load.
.subckt model_comparator vdd vss pg level=0.25
xref vdd vss v2 vb sprowl_ref
xdiv vdd vss vdiv sprowl_div
xcmp vdd vss vdiv vsel vb out1 sprowl_cmp
xout vdd vss out1 vdd pg sprowl_out
vcopy copy vss {level}
xs1 copy vdd n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 n1 vdd n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 n2 vdd vsel vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_v2 v2 vss 2f
cw_vb vb vss 2f
cw_vsel vsel vss 1f
cw_vdiv vdiv vss 1f
cw_out1 out1 vss 1f
.ends model_comparator

* vsel at v2 (9 + code) / 18 with v2 = 0.5 V
r0 sup vdd0 1k
x0 vdd0 0 pg0 model_comparator level=0.250000
cl0 pg0 0 1p
r1 sup vdd1 1k
x1 vdd1 0 pg1 model_comparator level=0.277778
cl1 pg1 0 1p
r2 sup vdd2 1k
x2 vdd2 0 pg2 model_comparator level=0.305556
cl2 pg2 0 1p
r3 sup vdd3 1k
x3 vdd3 0 pg3 model_comparator level=0.333333
cl3 pg3 0 1p
r4 sup vdd4 1k
x4 vdd4 0 pg4 model_comparator level=0.361111
cl4 pg4 0 1p
r5 sup vdd5 1k
x5 vdd5 0 pg5 model_comparator level=0.388889
cl5 pg5 0 1p
r6 sup vdd6 1k
x6 vdd6 0 pg6 model_comparator level=0.416667
cl6 pg6 0 1p
r7 sup vdd7 1k
x7 vdd7 0 pg7 model_comparator level=0.444444
cl7 pg7 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd0) v(x0.vdiv) v(x0.vsel) v(pg0) v(vdd1) v(x1.vdiv) v(x1.vsel) v(pg1) v(vdd2) v(x2.vdiv) v(x2.vsel) v(pg2) v(vdd3) v(x3.vdiv) v(x3.vsel) v(pg3) v(vdd4) v(x4.vdiv) v(x4.vsel) v(pg4) v(vdd5) v(x5.vdiv) v(x5.vsel) v(pg5) v(vdd6) v(x6.vdiv) v(x6.vsel) v(pg6) v(vdd7) v(x7.vdiv) v(x7.vsel) v(pg7)
tran 5u @STOP@ 0 5u uic
wrdata comparator.txt v(vdd0) v(x0.vdiv) v(x0.vsel) v(pg0) v(vdd1) v(x1.vdiv) v(x1.vsel) v(pg1) v(vdd2) v(x2.vdiv) v(x2.vsel) v(pg2) v(vdd3) v(x3.vdiv) v(x3.vsel) v(pg3) v(vdd4) v(x4.vdiv) v(x4.vsel) v(pg4) v(vdd5) v(x5.vdiv) v(x5.vsel) v(pg5) v(vdd6) v(x6.vdiv) v(x6.vsel) v(pg6) v(vdd7) v(x7.vdiv) v(x7.vsel) v(pg7)
.endc
.end
