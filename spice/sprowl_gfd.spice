* sprowl_gfd: glitch-free supply detector with a start-up hold, out2 rises once the reference has settled
.subckt sprowl_gfd vdd vss vb out2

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

* detector buffer
xinv1p detb det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n detb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up hold. The reset holds tm at vss until the detector trips; then eight
* copies of the reference's diode unit charge it. The hold scales with the reference
* current, as does the time v2 takes to charge the copier's ratio capacitors after a
* fast ramp: 0.4 ms at ss 0 C, 0.1 ms at tt 0 C, 10 us at tt 27 C.
xtsink pt vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* pfet_01v8 rather than lvt, whose leakage swamps a few pA at ff 70 C
xtdiode pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtmirror tm pt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtreset tm detb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* smallest MIM; the drains and gates on tm add about as much again
xtcap tm vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* hold buffer; the feedback device latches tm high once tmb falls
xinv3p tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3n tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtlatch tm tmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt pull-down keeps out2 at vss while vdd is below 0.3 V
xinv2p out2 tmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2n out2 tmb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n-well of every pfet, at vdd; no deep n-well
xnwell vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=70 perim=36

* estimated wire loads
cw_det det vss 0.3f
cw_detb detb vss 0.5f
cw_mid mid vss 0.1f
cw_src src vss 0.2f
cw_pt pt vss 0.3f
cw_tm tm vss 0.5f
cw_tmb tmb vss 0.3f

.ends sprowl_gfd
