* sprowl model: the whole IP, one instance a code, on the 0.1 V/ms ramp from 0 V through 1 kOhm
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sprowl.spice
.include @ROOT@/tb/all_codes.spice

vsup vin 0 dc 0 pwl(0 0 {vdd/100} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd0) v(pg0) v(vdd1) v(pg1) v(vdd2) v(pg2) v(vdd3) v(pg3) v(vdd4) v(pg4) v(vdd5) v(pg5) v(vdd6) v(pg6) v(vdd7) v(pg7)
tran 2u @STOP@ 0 10u uic
wrdata whole.txt v(vdd0) v(pg0) v(vdd1) v(pg1) v(vdd2) v(pg2) v(vdd3) v(pg3) v(vdd4) v(pg4) v(vdd5) v(pg5) v(vdd6) v(pg6) v(vdd7) v(pg7)
.endc
.end
