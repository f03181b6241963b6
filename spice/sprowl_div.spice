* sprowl_div: 16-unit diode divider, vdiv = 3 vdd / 16

.subckt sprowl_div vdd vss vdiv

* units, each in its own n-well tied to its source
xu1 vss vss n1 n1 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu2 n1 n1 n2 n2 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu3 n2 n2 vdiv vdiv sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu4 vdiv vdiv n4 n4 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu5 n4 n4 n5 n5 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu6 n5 n5 n6 n6 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu7 n6 n6 n7 n7 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu8 n7 n7 n8 n8 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu9 n8 n8 n9 n9 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu10 n9 n9 n10 n10 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu11 n10 n10 n11 n11 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu12 n11 n11 n12 n12 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu13 n12 n12 n13 n13 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu14 n13 n13 n14 n14 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu15 n14 n14 n15 n15 sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xu16 n15 n15 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58

* n-well junctions, 25.2 um x 11.4 um each; no deep n-well
xdw1 vss n1 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw2 vss n2 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw3 vss vdiv sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw4 vss n4 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw5 vss n5 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw6 vss n6 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw7 vss n7 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw8 vss n8 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw9 vss n9 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw10 vss n10 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw11 vss n11 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw12 vss n12 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw13 vss n13 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw14 vss n14 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw15 vss n15 sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20
xdw16 vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=287.28 perim=73.20

* well balance, one per node
* Each MIM supplies its node's well charge from vdd, Cw k / (16 - k) with Cw taken at vdd = 0.55 V,
* so the internal nodes keep the ratio on a ramp instead of lagging behind the diodes.
xcb1 vdd n1 sky130_fd_pr__cap_mim_m3_1 w=1.347 l=1.347
xcb2 vdd n2 sky130_fd_pr__cap_mim_m3_1 w=2.021 l=2.021
xcb4 vdd n4 sky130_fd_pr__cap_mim_m3_1 w=3.109 l=3.109
xcb5 vdd n5 sky130_fd_pr__cap_mim_m3_1 w=3.625 l=3.625
xcb6 vdd n6 sky130_fd_pr__cap_mim_m3_1 w=4.154 l=4.154
xcb7 vdd n7 sky130_fd_pr__cap_mim_m3_1 w=4.719 l=4.719
xcb8 vdd n8 sky130_fd_pr__cap_mim_m3_1 w=5.335 l=5.335
xcb9 vdd n9 sky130_fd_pr__cap_mim_m3_1 w=6.029 l=6.029
xcb10 vdd n10 sky130_fd_pr__cap_mim_m3_1 w=6.838 l=6.838
xcb11 vdd n11 sky130_fd_pr__cap_mim_m3_1 w=7.824 l=7.824
xcb12 vdd n12 sky130_fd_pr__cap_mim_m3_1 w=9.104 l=9.104
xcb13 vdd n13 sky130_fd_pr__cap_mim_m3_1 w=10.915 l=10.915
xcb14 vdd n14 sky130_fd_pr__cap_mim_m3_1 w=13.840 l=13.840
xcb15 vdd n15 sky130_fd_pr__cap_mim_m3_1 w=20.222 l=20.222

* ramp compensation across the two halves
* Cbot is 13/3 Ctop less the well of xu3, the comparator input and the wire on vdiv (81 fF).
xctop vdd vdiv sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcbot vdiv vss sky130_fd_pr__cap_mim_m3_1 w=92.76 l=92.76

* wire loads
cw_vdiv vdiv vss 2f

.ends sprowl_div
