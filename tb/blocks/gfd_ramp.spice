* sprowl_gfd on supply ramps through 1 kOhm, out2 loaded by the NAND input
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_gfd.spice
.include $ROOT/spice/sprowl_out.spice

.param tramp=18m
vsup sup 0 pwl(0 0 {tramp} 1.8)
rsup sup vdd 1k
vmeas vdd vddgfd 0
xrefg vddgfd 0 v2g vbg sprowl_ref
xgfd vddgfd 0 vbg out2 sprowl_gfd
xout vdd 0 0 out2 pg sprowl_out
cload pg 0 1p

.control
set num_threads=1
foreach rate 0.1 10
  let tr = 1.8e-3 / $rate
  alterparam tramp = $&tr
  reset
  save v(vdd) v(out2) i(vmeas)
  let tstep = tr / 6000
  let tstop = tr + 2m
  tran $&tstep $&tstop
  let t07 = tr * 0.7 / 1.8
  meas tran out2_max_07 max v(out2) from=0 to=$&t07
  let thr = 0.5 * v(vdd)
  meas tran tedge when v(out2)=thr rise=1 from=$&t07
  meas tran vedge find v(vdd) at=$&tedge
  let tidle = tstop - 1m
  meas tran idd avg i(vmeas) from=$&tidle to=$&tstop
  * edges: crossings of vdd/2 with hysteresis at 0.3 and 0.7 vdd, while vdd >= 0.3 V
  let vd = v(vdd)
  let vo = v(out2)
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
  echo "gfd_ramp rate=$rate vdd_at_out2_edge=$&vedge out2_max_below_0.7V=$&out2_max_07 edges=$&edges idd_1v8=$&idd"
end
.endc
.end
