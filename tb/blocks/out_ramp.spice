* sprowl_out on supply ramps through 1 kOhm, out2 from sprowl_gfd, out1 from an inverter
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_gfd.spice
.include $ROOT/spice/sprowl_out.spice

.param tramp=18m vrel=0.9 early=1
vsup sup 0 pwl(0 0 {tramp} 1.8)
rsup sup vdd 1k

xrefg vdd 0 v2g vbg sprowl_ref
xgfd vdd 0 vbg out2 sprowl_gfd

* out1 driver: an inverter whose input is held low below 0.65 V when early = 1
* (out1 then follows vdd, as an unsettled comparator may), high from 0.65 V to
* vrel, and low again above vrel, where out1 rises. The input is keyed to the
* source ahead of the 1 kOhm, because the IR drop of the pg edge would otherwise
* pull vdd back under vrel and make the stand-in oscillate.
bin1 in1 0 v = v(vdd) * (1 - {early} + {early} * 0.5 * (1 + tanh((v(sup) - 0.65) / 0.005))) * 0.5 * (1 - tanh((v(sup) - {vrel}) / 0.0002))
xdrvp out1 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvn out1 in1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vmeas vdd vddout 0
xout vddout 0 out1 out2 pg sprowl_out
cload pg 0 1p

.control
set num_threads=1
foreach rate 0.1 10
  let tr = 1.8e-3 / $rate
  alterparam tramp = $&tr
  foreach rel 0.9 1.6
    alterparam vrel = $rel
    foreach ear 1 0
      alterparam early = $ear
      reset
      save v(vdd) v(pg) v(out1) v(out2) i(vmeas)
      let tstep = tr / 9000
      let tstop = tr + 2m
      tran $&tstep $&tstop
      let vwin = 0.94 * $rel
      meas tran twin when v(vdd)=$&vwin rise=1
      meas tran pg_max max v(pg) from=0 to=$&twin
      let thr = 0.5 * v(vdd)
      meas tran tout1 when v(out1)=thr rise=1 from=$&twin
      let thr9 = 0.9 * v(vdd)
      meas tran tpg when v(pg)=thr9 rise=1 from=$&twin
      let tsettle = tpg - tout1
      meas tran vrelease find v(vdd) at=$&tpg
      let tidle = tstop - 1m
      meas tran idd avg i(vmeas) from=$&tidle to=$&tstop
      meas tran ipeak max i(vmeas) from=$&twin to=$&tidle
      * edges: crossings of vdd/2 with hysteresis at 0.3 and 0.7 vdd, while vdd >= 0.3 V
      let vd = v(vdd)
      let vo = v(pg)
      let npts = length(vd)
      let k = 0
      let state = -1
      let edges = 0
      while k < npts
        if vd[k] >= 0.3
          if state < 0
            let state = 0
            if vo[k] > 0.7 * vd[k]
              let state = 1
            end
          else
            if state = 0
              if vo[k] > 0.7 * vd[k]
                let state = 1
                let edges = edges + 1
              end
            else
              if vo[k] < 0.3 * vd[k]
                let state = 0
                let edges = edges + 1
              end
            end
          end
        end
        let k = k + 1
      end
      echo "out_ramp rate=$rate vrel=$rel early=$ear pg_max_before=$&pg_max edges=$&edges vdd_at_pg=$&vrelease settle=$&tsettle ipeak=$&ipeak idd_1v8=$&idd"
    end
  end
end
.endc
.end
