* sprowl_cmp input noise at the trip point, code 4, vdd 1.3 V: first-stage output d1 - d2, .noise
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice
* KLU gives wrong .noise results
.option sparse

vdd vdd 0 {vdd}
xref vdd 0 v2 vb sprowl_ref
xcmp vdd 0 vdiv vsel vb out1 sprowl_cmp
vsel vsel 0 0.361111
vdiv vdiv 0 dc 0.361111 ac 1

.control
set num_threads=1

* stage-1 gain at 1 Hz, which refers the output noise to the input
op
ac dec 10 1 1
let stage1_gain = abs(v(xcmp.d1) - v(xcmp.d2))
echo "stage1_gain = $&stage1_gain"
set gain_1hz = "$&stage1_gain"

* The latch decides on d1 - d2, so the noise it sees is the stage's output noise over its
* whole bandwidth, taken from 1 Hz (a supply that rests near the trip for a second) to
* 10 MHz, far above the stage's pole, and referred to the input by the gain at 1 Hz.
noise v(xcmp.d1, xcmp.d2) vdiv dec 20 1 10meg
setplot noise2
let out_uv = onoise_total*1e6
let in_uv = onoise_total/$gain_1hz*1e6
echo "output_noise_1hz_10mhz_uvrms = $&out_uv"
echo "input_noise_uvrms = $&in_uv"
let six_mv = 6*in_uv/1000
echo "six_times_noise_mv = $&six_mv"
setplot noise1
let dens = inoise_spectrum
let d1k = dens[60]*1e9
echo "input_density_1khz_nv = $&d1k"
.endc
.end
