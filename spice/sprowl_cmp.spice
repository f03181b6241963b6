* sprowl_cmp: subthreshold comparator, out1 high when vdiv > vsel

.subckt sprowl_cmp vdd vss vdiv vsel vb out1

* bias from the reference diode
* Wide L = 0.5 units on vb spread 9x from tt 27 C to ss 0 C, against 13x for copies of the
* reference's own W = 0.42, L = 0.25 units, and show less DIBL.
xmb1 pb vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small gate area on pb: its charge must be pulled off by 14 pA at ss 0 C while vdd ramps
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7

* input pair, shared n-well tied to tail
* Long and narrow so that the pair needs enough VSG to keep its drains saturated at ff 70 C, code 0.
xm1 a vdiv tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 b vsel tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdwp vss tail sky130_fd_pr__model__parasitic__diode_pd2nw area=211 perim=63

* diode loads with cross-coupled pair, k = 0.5
xm3 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 b b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current comparison at c
xm7 e a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 c b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 e e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 c e vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense stage
* xms is a scaled copy of xm9 and xmxs a copy of xm7 at the same ratio, so x switches when c
* reaches e at every corner. The cascode keeps the x edge off node a.
xms x c sv sv sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdws vss sv sky130_fd_pr__model__parasitic__diode_pd2nw area=6 perim=10
* The pull-up of x is limited to a copy of the whole first-stage current, so x cannot rise
* before the tail has come up. On a fast ramp c is left at a capacitive fraction of vdd and
* would otherwise turn xms on.
xmca f a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb f b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfd f f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlim sv f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmxc x vdd xk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmxs xk a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeps x low while the stages above are still unbiased on the ramp
xmx x vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis, extra pull-down on c while out1 is high
* The switch sits below the current source so that its gate edge does not kick c.
xmh2 c vb h vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh1 h out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xi1n y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n out1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p out1 y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* n-well at vdd shared by the other pmos
xdwv vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=80 perim=40

* wire loads
cw_pb pb vss 0.5f
cw_tail tail vss 1f
cw_a a vss 0.5f
cw_b b vss 0.5f
cw_c c vss 0.3f
cw_e e vss 0.3f
cw_x x vss 0.3f
cw_sv sv vss 0.2f
cw_f f vss 0.3f
cw_y y vss 0.3f

.ends sprowl_cmp
