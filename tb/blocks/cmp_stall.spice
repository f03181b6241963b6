* sprowl_cmp with the supply stalled just past the code 4 trip, noise at the input
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice

* 0.1 V/ms to 1.3054 V, where vdiv sits 1.5 mV above vsel, then held for 8 ms
vsup sup 0 pwl(0 0 13.054m 1.3054 21.1m 1.3054)
rsup sup vdd 1k
xref vdd 0 v2 vb sprowl_ref

* probes
bcorner cprobe 0 v={sw_vth0_sky130_fd_pr__nfet_01v8*1000}
btemp tprobe 0 v=temper

bdiv dsrc 0 v=v(vdd)*5/18
rdiv dsrc vdiv 1meg
cdiv vdiv 0 5p
vsel vsel 0 0.361111

* Two comparators, each with its own gaussian source in series with vdiv: one at the
* .noise estimate of the input noise (0.23 mV rms, tb/blocks/cmp_noise.spice) and one at
* three times that. A new sample every 10 us is as fast as the first stage follows at
* tt, 27 C, so the source overstates the noise that the latch sees when cold.
vn1 vdiv vdiv1 dc 0 trrandom(2 10u 0 0.23m 0)
vn3 vdiv vdiv3 dc 0 trrandom(2 10u 0 0.69m 0)
xc1 vdd 0 vdiv1 vsel vb out1 sprowl_cmp
xc3 vdd 0 vdiv3 vsel vb out3 sprowl_cmp
bhalf half 0 v=v(vdd)/2

.control
set num_threads=1
let corner_mv = 0
foreach seed 11 23
  setseed $seed
  reset
  save v(vdd) v(out1) v(out3) v(half) v(cprobe) v(tprobe) v(vdiv) v(vdiv1)
  tran 5u 21.1m 0 5u
  let corner_mv = v(cprobe)[0]
  let temp_c = v(tprobe)[0]
  let t075 = -1
  meas tran t075 when v(vdd)=0.75 rise=1
  let late = time gt t075
  let vn = v(vdiv1) - v(vdiv)
  meas tran noise_rms rms vn from=14m to=21m
  meas tran noise_at_15ms find vn at=15m
  let rms_mv = noise_rms*1e3
  let sample_mv = noise_at_15ms*1e3
  echo "source_rms_mv_seed{$seed} = $&rms_mv"
  echo "source_sample_15ms_mv_seed{$seed} = $&sample_mv"
  let n = length(time)
  foreach k 1 3
    let hi = v(out{$k}) gt v(half)
    let up = (hi[1,n-1] - hi[0,n-2]) gt 0
    let down = (hi[0,n-2] - hi[1,n-1]) gt 0
    let rises = mean(up*late[1,n-1])*(n-1)
    let falls = mean(down*late[1,n-1])*(n-1)
    echo "rising_edges_x{$k}_seed{$seed} = $&rises"
    echo "falling_edges_x{$k}_seed{$seed} = $&falls"
  end
end
echo "corner_vth_shift_mv = $&corner_mv"
echo "temp_c = $&temp_c"
.endc
.end
