* sprowl_ref: 2T native reference with one stacked native copy

.subckt sprowl_ref vdd vss v2 vb

* core native, gate on vss
* Three in series give the low W/L that puts the zero-TC point at v2 = 0.3375 V.
* Each is three W = 3 units, a bin with a small corner shift, for matching.
xmn1a mid1a vss vb vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3
xmn1b mid1b vss mid1a vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3
xmn1c v2 vss mid1b vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3

* diode
* Narrow short units shift more over process than wide ones and cancel the
* native's shift. L = 0.3 balances ss against ff.
xmd1 vb vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=204 mult=204

* stacked copy, the same as the core native
xmn2a mid2a vb v2 vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3
xmn2b mid2b vb mid2a vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3
xmn2c vdd vb mid2b vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3

* wire loads
cw_v2 v2 vss 3f
cw_vb vb vss 3f
cw_mid1a mid1a vss 0.5f
cw_mid1b mid1b vss 0.5f
cw_mid2a mid2a vss 0.5f
cw_mid2b mid2b vss 0.5f

.ends sprowl_ref
