* sprowl model: the reference on the 0.1 V/ms ramp from 0 V through 1 kOhm
.include @HEADER@
.include @NETLIST@

vsup sup 0 dc 0 pwl(0 0 {vdd/100} {vdd})
rsup sup vdd 1k
xref vdd 0 v2 vb sprowl_ref
cw_v2 v2 0 2f
cw_vb vb 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(v2)
tran 5u @STOP@ 0 10u uic
wrdata reference.txt v(vdd) v(v2)
.endc
.end
