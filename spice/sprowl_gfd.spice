* sprowl_gfd: fixed glitch-free supply detector, out2 rises near 0.75 V
.subckt sprowl_gfd vdd vss out2

* Detector. The hvt pull-up (gate on vss) is matched against a native-over-diode
* sink, whose current follows the hvt device over process, so the trip holds
* within 10 mV from ss 0 C to ff 70 C. A pfet_01v8_lvt sink at VGS = 0
* moves the trip by 0.28 V over the same corners.
xup1 mid vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2 det vss mid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnat det vss src vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio src src vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis, about 40 mV
xfb det detb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer
xinv1p detb det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n detb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt pull-down keeps out2 at vss while vdd is below 0.3 V
xinv2p out2 detb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2n out2 detb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n-well of every pfet, at vdd; no deep n-well
xnwell vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=48 perim=28

* estimated wire loads
cw_det det vss 0.3f
cw_detb detb vss 0.5f
cw_mid mid vss 0.1f
cw_src src vss 0.2f

.ends sprowl_gfd
