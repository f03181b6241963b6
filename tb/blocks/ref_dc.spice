* sprowl_ref dc: v2, currents, line, load and v2 over 0 to 70 C
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice

vdd vdd 0 {vdd}
xref vdd 0 v2 vb sprowl_ref
iload v2 0 dc 0

* one diode unit copied on vb, as the other blocks bias themselves
vcopy copy 0 0.5
xcopy copy vb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.nodeset v(v2)=0.5 v(vb)=0.19 v(xref.v1)=0.36

.control
set num_threads=1

* kept in the const plot, which every later analysis can see
let held = vector(2)
let lines = vector(6)
let loads = vector(3)

* operating point at the corner's supply
op
let v2_mv = v(v2) * 1e3
let vb_mv = v(vb) * 1e3
let core_na = -i(vdd) * 1e9
* the diode is 304 chains of four units
let chain_pa = core_na * 1e3 / 304
let copy_pa = -i(vcopy) * 1e12
echo "v2_mv = $&v2_mv"
echo "vb_mv = $&vb_mv"
echo "core_na = $&core_na"
echo "chain_pa = $&chain_pa"
echo "copy_pa = $&copy_pa"
let held[0] = v(v2)
let held[1] = v(vdd)

* line
alter vdd dc = 0.75
op
let lines[0] = v(v2)
alter vdd dc = 0.846
op
let lines[1] = v(v2)
alter vdd dc = 0.9
op
let lines[2] = v(v2)
alter vdd dc = 1.3
op
let lines[3] = v(v2)
alter vdd dc = 1.8
op
let lines[4] = v(v2)
alter vdd dc = 1.95
op
let lines[5] = v(v2)
let v2_0v75_mv = lines[0] * 1e3
let v2_0v846_mv = lines[1] * 1e3
let v2_0v9_mv = lines[2] * 1e3
let v2_1v3_mv = lines[3] * 1e3
let v2_1v8_mv = lines[4] * 1e3
let v2_1v95_mv = lines[5] * 1e3
let line_pct = 100 * vecmax(abs(lines / lines[4] - 1))
echo "v2_0v75_mv = $&v2_0v75_mv"
echo "v2_0v846_mv = $&v2_0v846_mv"
echo "v2_0v9_mv = $&v2_0v9_mv"
echo "v2_1v3_mv = $&v2_1v3_mv"
echo "v2_1v8_mv = $&v2_1v8_mv"
echo "v2_1v95_mv = $&v2_1v95_mv"
echo "line_pct = $&line_pct"

* dc load drawn from v2, back at the corner's supply
let supply = held[1]
alter vdd dc = $&supply
alter iload dc = 50p
op
let loads[0] = v(v2)
alter iload dc = 200p
op
let loads[1] = v(v2)
alter iload dc = 1n
op
let loads[2] = v(v2)
alter iload dc = 0
let dv2_50pa_mv = (loads[0] - held[0]) * 1e3
let dv2_200pa_mv = (loads[1] - held[0]) * 1e3
let dv2_1na_mv = (loads[2] - held[0]) * 1e3
echo "dv2_50pa_mv = $&dv2_50pa_mv"
echo "dv2_200pa_mv = $&dv2_200pa_mv"
echo "dv2_1na_mv = $&dv2_1na_mv"

* v2 over temperature at the corner's supply
dc temp 0 70 5
let v2_t = v(v2) * 1e3
let k = 0
while k < 15
  let celsius = 5 * k
  let value = v2_t[k]
  echo "v2_t$&celsius = $&value"
  let k = k + 1
end
let box_mv_per_c = (vecmax(v2_t) - vecmin(v2_t)) / 70
echo "box_mv_per_c = $&box_mv_per_c"
.endc
.end
