* sprowl_cmp: comparator, out1 high when vdiv > vsel

.subckt sprowl_cmp vdd vss vdiv vsel vb out1

* input pair, in the substrate so that its gate charge depends on the gate alone
* W/L = 20 keeps VGS under 0.13 V at code 0 (ss, 0 C). 20 um^2 each gives 2.2 mV of offset
* sigma; a larger gate takes more charge from the selected copy when the selector conducts.
xm1 p1 vdiv tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 m=4 mult=4

xm2 p2 vsel tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 m=4 mult=4
xmt tail vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160 mult=160

* cascodes with their gates on the tail, so the pair's drains follow its source
xmc1 d1 tail p1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 d2 tail p2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads
* Current sources with a common gate, so their gate area stays off the signal path.
* 140 um^2 each for 0.5 mV sigma; W = 3.5 um avoids the W = 5 to 7 um bin, which stops at ff.
xm3 d1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=8.08 ps=8.08 m=2 mult=2
xm4 d2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=20 ad=1.015 as=1.015 pd=8.08 ps=8.08 m=2 mult=2

* common-mode loop and gain
* The diode pair carries 12 of the 160 tail units, which sets a gain of about 13 to d1 - d2.
xmr1 pb pb d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 pb pb d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn pb vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 mult=12

* start-up
* pb rides on vdd through the load gates and only 12 units pull it down, so at power-up
* kk pulls pb down while both d nodes are low, and holds the latch in the low state.
xka ka d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkb kk d2 ka vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn kk vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xkk pb kk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkl e1 kk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* swing clamp, so d1 - d2 leaves saturation quickly as the input nears the trip
xcd1 d1 d1 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2 d2 d2 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp lead
* The ramp current through cx, mirrored ten times, pulls d1 down as a rising vdiv would.
* Over gm1 it gives the same C/gm form as the stage's own lag, so it cancels most of the
* delay on a ramp at every corner and does nothing on a stalled supply. The 40 units
* below the mirror cap it on a fast ramp.
xcx q vdiv sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xmq q q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqo d1 q sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13 mult=13
xmql sl vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 mult=40

* bump on d1 - d2
* Near balance the series pair carries about a quarter of the 16 units, mirrored 40 times
* into the latch tail; with d1 - d2 saturated it carries almost nothing.
xb1 u1 d1 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2 u2 d2 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbt tb vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xu1 u1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2 u2 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1 w u1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2 bo u2 w vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbo bo bo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbk t2 bo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40 mult=40

* latch
* Cross-coupled pair at twice the diodes gives the hysteresis. lvt loads leave headroom
* at 0.9 V; L = 2 keeps their mismatch, divided by the stage-1 gain, under 1 mV.
xm7 e1 d1 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xm8 e2 d2 t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xmt2 t2 vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20 mult=20
xm9 e1 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xm10 e2 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xm9x e1 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
xm10x e2 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3

* sense, x up by a copy of the e2 diode and down by a mirrored copy of the e1 diode
xms1 x e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 f e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf f f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfx x f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xi1n y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n out1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p out1 y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n-well at vdd shared by every pmos, 24 um x 18 um
xdwv vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=432 perim=84

* wire loads
cw_tail tail vss 1f
cw_p1 p1 vss 0.3f
cw_p2 p2 vss 0.3f
cw_d1 d1 vss 0.5f
cw_d2 d2 vss 0.5f
cw_pb pb vss 1f
cw_q q vss 0.3f
cw_bo bo vss 0.2f
cw_t2 t2 vss 0.3f
cw_e1 e1 vss 0.3f
cw_e2 e2 vss 0.3f
cw_f f vss 0.2f
cw_x x vss 0.3f
cw_y y vss 0.3f

.ends sprowl_cmp
