* sprowl_cmp charge into its inputs on the 0.1 V/ms and 10 V/ms ramps, code 4
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include $ROOT/spice/sprowl_cmp.spice

* probes
bcorner cprobe 0 v={sw_vth0_sky130_fd_pr__nfet_01v8*1000}
btemp tprobe 0 v=temper

* Copier stand-in as in cmp_ramp.spice; with gsel at 0 V and gsink at -0.5 V it is off and
* the copy floats behind the three switches, as it does before the selector conducts.
* Each network is built twice: a feeds the comparator, b is its unloaded twin.
vfix fix 0 1.8
vgsel gsel 0 0
vgsink gsink 0 -0.5

* s: supply, reference, comparator on network a, twin network b without a comparator
vsup_s sup_s 0 pwl(0 0 19.5m 1.95)
rsup_s sup_s vdd_s 1k
xref_s vdd_s 0 v2_s vb_s sprowl_ref
xcmp_s vdd_s 0 vdivp_s vselp_s vb_s out_s sprowl_cmp
vmdiv_s vdiva_s vdivp_s 0
vmsel_s vsela_s vselp_s 0
bhalf_s half_s 0 v=v(vdd_s)/2
bdiv_s dsrc_s 0 v=v(vdd_s)*5/18
rdiva_s dsrc_s vdiva_s 1meg
cdiva_s vdiva_s 0 5p
rdivb_s dsrc_s vdivb_s 1meg
cdivb_s vdivb_s 0 5p
xsfa_s fix gsel copya_s 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
xssa_s copya_s gsink 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
ccopya_s copya_s 0 0.3p
xs1a_s copya_s vdd_s s1a_s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2a_s s1a_s vdd_s s2a_s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3a_s s2a_s vdd_s vsela_s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvsela_s vsela_s 0 2f
xsfb_s fix gsel copyb_s 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
xssb_s copyb_s gsink 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
ccopyb_s copyb_s 0 0.3p
xs1b_s copyb_s vdd_s s1b_s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2b_s s1b_s vdd_s s2b_s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3b_s s2b_s vdd_s vselb_s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvselb_s vselb_s 0 2f

* f: supply, reference, comparator on network a, twin network b without a comparator
vsup_f sup_f 0 pwl(0 0 195u 1.95 19.5m 1.95)
rsup_f sup_f vdd_f 1k
xref_f vdd_f 0 v2_f vb_f sprowl_ref
xcmp_f vdd_f 0 vdivp_f vselp_f vb_f out_f sprowl_cmp
vmdiv_f vdiva_f vdivp_f 0
vmsel_f vsela_f vselp_f 0
bhalf_f half_f 0 v=v(vdd_f)/2
bdiv_f dsrc_f 0 v=v(vdd_f)*5/18
rdiva_f dsrc_f vdiva_f 1meg
cdiva_f vdiva_f 0 5p
rdivb_f dsrc_f vdivb_f 1meg
cdivb_f vdivb_f 0 5p
xsfa_f fix gsel copya_f 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
xssa_f copya_f gsink 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
ccopya_f copya_f 0 0.3p
xs1a_f copya_f vdd_f s1a_f 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2a_f s1a_f vdd_f s2a_f 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3a_f s2a_f vdd_f vsela_f 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvsela_f vsela_f 0 2f
xsfb_f fix gsel copyb_f 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
xssb_f copyb_f gsink 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=110 mult=110
ccopyb_f copyb_f 0 0.3p
xs1b_f copyb_f vdd_f s1b_f 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2b_f s1b_f vdd_f s2b_f 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3b_f s2b_f vdd_f vselb_f 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvselb_f vselb_f 0 2f

.control
set num_threads=1
let corner_mv = 0
let temp_c = 0

* the on case needs the follower gate where the copy sits at code 4
alter vgsink dc=0
dc vgsel 0.2 0.8 0.001
meas dc vgon when v(copyb_s)=0.361111
set vgon_text = "$&vgon"

foreach stand 0 1
  if $stand = 1
    alter vgsel dc=$vgon_text
    alter vgsink dc=0
  else
    alter vgsel dc=0
    alter vgsink dc=-0.5
  end
  save v(vdd_s) v(vdd_f) v(out_s) v(out_f) v(half_s) v(half_f) v(vsela_s) v(vselb_s) v(vsela_f) v(vselb_f) v(copya_s) v(copyb_s) v(copya_f) v(copyb_f) v(vdiva_s) v(vdivb_s) v(vdiva_f) v(vdivb_f) i(vmdiv_s) i(vmdiv_f) i(vmsel_s) i(vmsel_f) v(cprobe) v(tprobe)
  tran 0.2u 19.5m 0 2u
  let corner_mv = v(cprobe)[0]
  let temp_c = v(tprobe)[0]
  foreach r s f
    * from vdd = 0.72 V to the out1 edge, or to the end when there is none;
    * figures end in _0 for the stand-in off (vsel floating) and _1 for it on
    let t72 = -1
    meas tran t72 when v(vdd_{$r})=0.72 rise=1
    let tend = 19.5m
    let hi = v(out_{$r}) gt v(half_{$r})
    let after = time gt t72
    let n = length(time)
    let first = vecmax((hi*after)*time)
    if first > 0
      let up = (hi[1,n-1] - hi[0,n-2]) gt 0
      let tup = up*after[1,n-1]*time[1,n-1]
      let tup = tup + (tup eq 0)*1
      let tend = vecmin(tup)
    end
    let win = after*(time le tend)
    let dsel = vecmax(abs(v(vsela_{$r}) - v(vselb_{$r}))*win)*1e3
    let dcopy = vecmax(abs(v(copya_{$r}) - v(copyb_{$r}))*win)*1e3
    let ddiv = vecmax(abs(v(vdiva_{$r}) - v(vdivb_{$r}))*win)*1e3
    meas tran qdiv integ i(vmdiv_{$r}) from=0 to=$&tend
    meas tran qsel integ i(vmsel_{$r}) from=0 to=$&tend
    let qdiv_fc = qdiv*1e15
    let qsel_fc = qsel*1e15
    let tend_ms = tend*1e3
    let dselv = v(vsela_{$r}) - v(vselb_{$r})
    let ddivv = v(vdiva_{$r}) - v(vdivb_{$r})
    meas tran dsel_end find dselv at=$&tend
    meas tran ddiv_end find ddivv at=$&tend
    let dsel_end_mv = dsel_end*1e3
    let ddiv_end_mv = ddiv_end*1e3
    echo "vsel_moved_at_end_mv_{$stand}_{$r} = $&dsel_end_mv"
    echo "vdiv_moved_at_end_mv_{$stand}_{$r} = $&ddiv_end_mv"
    echo "window_end_ms_{$stand}_{$r} = $&tend_ms"
    echo "vsel_moved_mv_{$stand}_{$r} = $&dsel"
    echo "copy_moved_mv_{$stand}_{$r} = $&dcopy"
    echo "vdiv_moved_mv_{$stand}_{$r} = $&ddiv"
    echo "vdiv_charge_fc_{$stand}_{$r} = $&qdiv_fc"
    echo "vsel_charge_fc_{$stand}_{$r} = $&qsel_fc"
  end
end
echo "corner_vth_shift_mv = $&corner_mv"
echo "temp_c = $&temp_c"
.endc
.end
