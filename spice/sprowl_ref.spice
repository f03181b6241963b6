* sprowl_ref: 2T native reference with two stacked native copies, v2 = 0.500 V

.subckt sprowl_ref vdd vss v2 vb

* core native, gate on vss
* Nine in series, each four W = 7.5 um units. W = 7.5 um balances ss against ff, and
* the long stack keeps DIBL out of the copies and gives 216 um^2 for matching.
xcore1 core1 vss vb vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xcore2 core2 vss core1 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xcore3 core3 vss core2 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xcore4 core4 vss core3 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xcore5 core5 vss core4 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xcore6 core6 vss core5 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xcore7 core7 vss core6 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xcore8 core8 vss core7 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xcore9 v1 vss core8 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4

* diode, four in series with the gates on vb, 4 x 304 units of W = 0.42 um, L = 0.3 um
* Narrow short units shift over process with the native. Chains of four keep that shift,
* give 16 times the area of single units at the same current, and raise the zero-TC point to v2 = 0.5 V.
xdiode1 diode1 vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=304 mult=304
xdiode2 diode2 vb diode1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=304 mult=304
xdiode3 diode3 vb diode2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=304 mult=304
xdiode4 vb vb diode3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=304 mult=304

* lower copy, v1 about 2 vb
xlower1 lower1 vb v1 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xlower2 lower2 vb lower1 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xlower3 lower3 vb lower2 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xlower4 lower4 vb lower3 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xlower5 lower5 vb lower4 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xlower6 lower6 vb lower5 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xlower7 lower7 vb lower6 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xlower8 lower8 vb lower7 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xlower9 v2 vb lower8 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4

* upper copy, v2 about 3 vb
xupper1 upper1 v1 v2 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xupper2 upper2 v1 upper1 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xupper3 upper3 v1 upper2 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xupper4 upper4 v1 upper3 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xupper5 upper5 v1 upper4 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xupper6 upper6 v1 upper5 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xupper7 upper7 v1 upper6 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xupper8 upper8 v1 upper7 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4
xupper9 vc v1 upper8 vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4

* cascode, three units, holds the upper copy's drain for the line figure
xcascode vdd v2 vc vss sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.8 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=3 mult=3

* start-up kick
* On a fast ramp at ss, 0 C the 70 pA core cannot charge its own gates in time, so start
* follows vdd through the MIM and a native lifts v1 until v2 turns the long sink on.
* At DC start sits at vss and the native, at VGS = -v1, leaks under 0.1 % of the core current.
xcstart vdd start sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsink start v2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick vdd start v1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sprowl_ref
