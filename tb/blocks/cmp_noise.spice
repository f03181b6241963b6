* sprowl_cmp input-referred noise at the trip point, vdd 1.3 V, code 4
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/sprowl_ref.spice
.include ../../spice/sprowl_cmp.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
* KLU gives wrong .noise results
.option sparse
.temp 27

vdd vdd 0 1.3
xref vdd 0 v2 vb sprowl_ref
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
vsel vsel 0 0.24375
* vdiv at the mid trip point from cmp_dc, so that the first stage is balanced
vdiv vdiv 0 dc 0.24335 ac 1

.control
set num_threads=1
noise v(xcmp.b, xcmp.a) vdiv dec 20 1 10k
setplot noise2
let vn_uv = inoise_total*1e6
echo "input_noise_1hz_10khz_uvrms = $&vn_uv"
setplot noise1
let vn_1k = inoise_spectrum[60]*1e9
echo "input_noise_density_1khz_nv = $&vn_1k"
.endc
.end
