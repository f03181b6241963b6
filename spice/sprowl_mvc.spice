* sprowl_mvc: 18-unit ladder on v2 and an NMOS copier column anchored at vss

.subckt sprowl_mvc vdd vss v2 s0 s1 s2 s3 s4 s5 s6 s7

* ladder, diode-connected units, each n-well on its own source
* W/L = 16 keeps the ladder fast at tt, WL = 64 um^2 holds the tap mismatch
xl1 vss vss t1 t1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl2 t1 t1 t2 t2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl3 t2 t2 t3 t3 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl4 t3 t3 t4 t4 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl5 t4 t4 t5 t5 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl6 t5 t5 t6 t6 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl7 t6 t6 t7 t7 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl8 t7 t7 t8 t8 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl9 t8 t8 t9 t9 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl10 t9 t9 t10 t10 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl11 t10 t10 t11 t11 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl12 t11 t11 t12 t12 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl13 t12 t12 t13 t13 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl14 t13 t13 t14 t14 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl15 t14 t14 t15 t15 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl16 t15 t15 t16 t16 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl17 t16 t16 t17 t17 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xl18 t17 t17 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4

* ladder n-wells to substrate
xdl1 vss t1 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl2 vss t2 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl3 vss t3 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl4 vss t4 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl5 vss t5 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl6 vss t6 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl7 vss t7 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl8 vss t8 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl9 vss t9 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl10 vss t10 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl11 vss t11 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl12 vss t12 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl13 vss t13 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl14 vss t14 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl15 vss t15 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl16 vss t16 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl17 vss t17 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8
xdl18 vss v2 sky130_fd_pr__model__parasitic__diode_pd2nw area=106.5 perim=41.8

* setter, VGS = 0 and one step of VDS like every follower, in the substrate
xm0 c1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20

* followers, copy c(k) of tap t(k)
xm1 c2 t1 c1 c1 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm2 c3 t2 c2 c2 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm3 c4 t3 c3 c3 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm4 c5 t4 c4 c4 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm5 c6 t5 c5 c5 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm6 c7 t6 c6 c6 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm7 c8 t7 c7 c7 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm8 s0 t8 c8 c8 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm9 s1 t9 s0 s0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm10 s2 t10 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm11 s3 t11 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm12 s4 t12 s3 s3 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm13 s5 t13 s4 s4 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm14 s6 t14 s5 s5 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm15 s7 t15 s6 s6 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
xm16 c17 t16 s7 s7 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20

* Top device: VGS = 0 like the followers but saturated, so its width is about
* (1 - exp(-s)) of a follower's (s = step / VT), trimmed for its DIBL. Its gate is on
* t17 rather than v2 because the gate charge it moves on start-up lands on the ladder,
* not on the reference, and the copy errors stay within 0.25 mV from 0 to 27 C.
xm17 vdd t17 c17 c17 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6

* Each follower has a deep n-well of its own, tied to its p-well and source, so the
* p-well junction never moves and injects nothing on a ramp. The deep n-well to
* substrate junction loads the copy instead. Keep every kit junction diode with its
* anode on vss: between two signal nodes its tiny series resistance turns round-off
* into microamps in ngspice.
xdn1 vss c1 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn2 vss c2 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn3 vss c3 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn4 vss c4 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn5 vss c5 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn6 vss c6 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn7 vss c7 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn8 vss c8 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn9 vss s0 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn10 vss s1 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn11 vss s2 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn12 vss s3 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn13 vss s4 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn14 vss s5 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn15 vss s6 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn16 vss s7 sky130_fd_pr__model__parasitic__diode_ps2dn area=568.4 perim=95.4
xdn17 vss c17 sky130_fd_pr__model__parasitic__diode_ps2dn area=243.6 perim=67.4

* wire loads
cw_t1 t1 vss 1f
cw_t2 t2 vss 1f
cw_t3 t3 vss 1f
cw_t4 t4 vss 1f
cw_t5 t5 vss 1f
cw_t6 t6 vss 1f
cw_t7 t7 vss 1f
cw_t8 t8 vss 1f
cw_t9 t9 vss 1f
cw_t10 t10 vss 1f
cw_t11 t11 vss 1f
cw_t12 t12 vss 1f
cw_t13 t13 vss 1f
cw_t14 t14 vss 1f
cw_t15 t15 vss 1f
cw_t16 t16 vss 1f
cw_t17 t17 vss 1f
cw_c1 c1 vss 2f
cw_c2 c2 vss 2f
cw_c3 c3 vss 2f
cw_c4 c4 vss 2f
cw_c5 c5 vss 2f
cw_c6 c6 vss 2f
cw_c7 c7 vss 2f
cw_c8 c8 vss 2f
cw_s0 s0 vss 2f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
cw_s4 s4 vss 2f
cw_s5 s5 vss 2f
cw_s6 s6 vss 2f
cw_s7 s7 vss 2f
cw_c17 c17 vss 2f

.ends sprowl_mvc
