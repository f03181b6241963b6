* sprowl_div: 18-unit diode divider, vdiv = 5 vdd / 18

.subckt sprowl_div vdd vss vdiv

* units, each three W = 21.1 um, L = 7.1 um fingers in its own n-well tied to its source
* W/L = 8.9 keeps the divider under 0.2 nA at 1.8 V, tt, 27 C, and 450 um^2 of gate
* holds the ratio sigma near 0.28 %.
xu1 vss vss n1 n1 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu2 n1 n1 n2 n2 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu3 n2 n2 n3 n3 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu4 n3 n3 n4 n4 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu5 n4 n4 vdiv vdiv sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu6 vdiv vdiv n6 n6 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu7 n6 n6 n7 n7 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu8 n7 n7 n8 n8 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu9 n8 n8 n9 n9 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu10 n9 n9 n10 n10 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu11 n10 n10 n11 n11 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu12 n11 n11 n12 n12 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu13 n12 n12 n13 n13 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu14 n13 n13 n14 n14 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu15 n14 n14 n15 n15 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu16 n15 n15 n16 n16 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu17 n16 n16 n17 n17 sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3
xu18 n17 n17 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.1 l=7.1 ad=6.119 as=6.119 pd=42.78 ps=42.78 m=3 mult=3

* n-well junctions, 22.3 um x 25.3 um each
xdw1 vss n1 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw2 vss n2 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw3 vss n3 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw4 vss n4 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw5 vss vdiv sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw6 vss n6 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw7 vss n7 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw8 vss n8 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw9 vss n9 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw10 vss n10 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw11 vss n11 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw12 vss n12 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw13 vss n13 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw14 vss n14 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw15 vss n15 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw16 vss n16 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw17 vss n17 sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2
xdw18 vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=564.19 perim=95.2

* well charge from vdd, one per node
* Node k gets the charge of its own well at k vdd / 18 from a MIM that sees (18 - k) vdd / 18,
* balanced at vdd = 1.2 V, so the internal nodes follow a ramp without current from the units.
xcb1 vdd n1 sky130_fd_pr__cap_mim_m3_1 w=1.60 l=1.60
xcb2 vdd n2 sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38
xcb3 vdd n3 sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
xcb4 vdd n4 sky130_fd_pr__cap_mim_m3_1 w=3.61 l=3.61
xcb6 vdd n6 sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
xcb7 vdd n7 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34
xcb8 vdd n8 sky130_fd_pr__cap_mim_m3_1 w=5.96 l=5.96
xcb9 vdd n9 sky130_fd_pr__cap_mim_m3_1 w=6.64 l=6.64
xcb10 vdd n10 sky130_fd_pr__cap_mim_m3_1 w=7.40 l=7.40
xcb11 vdd n11 sky130_fd_pr__cap_mim_m3_1 w=8.27 l=8.27
xcb12 vdd n12 sky130_fd_pr__cap_mim_m3_1 w=9.29 l=9.29
xcb13 vdd n13 sky130_fd_pr__cap_mim_m3_1 w=10.56 l=10.56
xcb14 vdd n14 sky130_fd_pr__cap_mim_m3_1 w=12.22 l=12.22
xcb15 vdd n15 sky130_fd_pr__cap_mim_m3_1 w=14.56 l=14.56
xcb16 vdd n16 sky130_fd_pr__cap_mim_m3_1 w=18.38 l=18.38
xcb17 vdd n17 sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74

* ramp compensation across the two halves, 5.0 pF over 12.85 pF
* Cbot is 13/5 Ctop less the well on vdiv (97 fF), the comparator input (50 fF) and the wire.
xctop vdd vdiv sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcbot vdiv vss sky130_fd_pr__cap_mim_m3_1 w=80.01 l=80.01

* wire loads
cw_vdiv vdiv vss 2f

.ends sprowl_div
