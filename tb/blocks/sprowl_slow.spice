* sprowl, every code on the 0.1 V/ms ramp, with every block as schematic, for scripts/block.py
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_mvc.spice
.include $ROOT/spice/sprowl_mvc_wells.spice
.include $ROOT/spice/sprowl_sel.spice
.include $ROOT/spice/sprowl_div.spice
.include $ROOT/spice/sprowl_cmp.spice
.include $ROOT/spice/sprowl_gfd.spice
.include $ROOT/spice/sprowl_out.spice
.include $ROOT/spice/sprowl.spice
.include $ROOT/tb/all_codes.spice

vsup vin 0 dc 0 pwl(0 0 {vdd/100} {vdd})

* Probe instance for the settled copies, on its own supply, which is swept at dc and held at
* 0 V in the transient. Its copies s0..s7 are those of every instance whatever the code.
vprobe vinp 0 dc 0 pwl(0 0 1 0)
rp vinp vddp 1k
xp vddp 0 0 0 0 pgp sprowl
clp pgp 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* dc first, because a dc run after the transient can land on a false operating point
dc vprobe 0.84 1.51 0.067
wrdata copies_dc.txt v(vddp) v(xp.s0) v(xp.s1) v(xp.s2) v(xp.s3) v(xp.s4) v(xp.s5) v(xp.s6) v(xp.s7)

* every node starts discharged, as on the board
tran 2u 22m 0 10u uic
wrdata ramp.txt v(vdd0) v(pg0) v(vdd1) v(pg1) v(vdd2) v(pg2) v(vdd3) v(pg3) v(vdd4) v(pg4) v(vdd5) v(pg5) v(vdd6) v(pg6) v(vdd7) v(pg7) v(x0.vsel) v(x1.vsel) v(x2.vsel) v(x3.vsel) v(x4.vsel) v(x5.vsel) v(x6.vsel) v(x7.vsel)
echo "ramp_done = 1"
.endc
.end
