* sprowl_mvc: 18-unit ladder on v2 and an anchored NMOS copier column, written by scripts/mvc_netlist.py
.subckt sprowl_mvc vdd vss v2 v2b s0 s1 s2 s3 s4 s5 s6 s7 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 c17 c18

* Every unit sits in a p-well of its own on its source, all in one deep n-well on v2b.

* ladder, diode-connected units
* WL = 64 um^2 for tap matching; W/L = 16 keeps 1 pA at ss 0 C and 200 pA at ff 70 C
xl1 t1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl2 t2 t2 t1 t1 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl3 t3 t3 t2 t2 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl4 t4 t4 t3 t3 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl5 t5 t5 t4 t4 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl6 t6 t6 t5 t5 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl7 t7 t7 t6 t6 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl8 t8 t8 t7 t7 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl9 t9 t9 t8 t8 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl10 t10 t10 t9 t9 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl11 t11 t11 t10 t10 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl12 t12 t12 t11 t11 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl13 t13 t13 t12 t12 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl14 t14 t14 t13 t13 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl15 t15 t15 t14 t14 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl16 t16 t16 t15 t15 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl17 t17 t17 t16 t16 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xl18 v2 v2 t17 t17 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* setter, VGS = 0 and one step of VDS like every follower
xm0 c1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4

* followers, copy c(k) of tap t(k)
xm1 c2 t1 c1 c1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm2 c3 t2 c2 c2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm3 c4 t3 c3 c3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm4 c5 t4 c4 c4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm5 c6 t5 c5 c5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm6 c7 t6 c6 c6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm7 c8 t7 c7 c7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm8 s0 t8 c8 c8 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm9 s1 t9 s0 s0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm10 s2 t10 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm11 s3 t11 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm12 s4 t12 s3 s3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm13 s5 t13 s4 s4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm14 s6 t14 s5 s5 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm15 s7 t15 s6 s6 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm16 c17 t16 s7 s7 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xm17 c18 t17 c17 c17 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4

* Top follower, copy of v2. It is saturated where the others see one step, so it is
* narrower; its error falls about threefold a stage down to s7. The native cascode
* holds its drain near v2 + 0.2 V whatever vdd does.
xm18 d18 v2 c18 c18 sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=2 mult=2
xk18 vdd v2 d18 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ratio capacitors. Each tap and copy gets a MIM to v2b and one to vss in the ratio
* k : 18 - k, less its p-well junction in sprowl_mvc_wells, so on any ramp the node
* sits at its share of v2b while the ladder and column are far too weak to move it
* when cold.
xtu1 v2b t1 sky130_fd_pr__cap_mim_m3_1 w=2.828 l=2.828
xtd1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=30.363 l=30.363
xtu2 v2b t2 sky130_fd_pr__cap_mim_m3_1 w=2.828 l=2.828
xtd2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=20.462 l=20.462
xtu3 v2b t3 sky130_fd_pr__cap_mim_m3_1 w=2.828 l=2.828
xtd3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=15.908 l=15.908
xtu4 v2b t4 sky130_fd_pr__cap_mim_m3_1 w=2.828 l=2.828
xtd4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=13.185 l=13.185
xtu5 v2b t5 sky130_fd_pr__cap_mim_m3_1 w=4.043 l=4.043
xtd5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=12.335 l=12.335
xtu6 v2b t6 sky130_fd_pr__cap_mim_m3_1 w=5.301 l=5.301
xtd6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=11.848 l=11.848
xtu7 v2b t7 sky130_fd_pr__cap_mim_m3_1 w=6.334 l=6.334
xtd7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=11.330 l=11.330
xtu8 v2b t8 sky130_fd_pr__cap_mim_m3_1 w=7.241 l=7.241
xtd8 t8 vss sky130_fd_pr__cap_mim_m3_1 w=10.773 l=10.773
xtu9 v2b t9 sky130_fd_pr__cap_mim_m3_1 w=8.049 l=8.049
xtd9 t9 vss sky130_fd_pr__cap_mim_m3_1 w=10.183 l=10.183
xtu10 v2b t10 sky130_fd_pr__cap_mim_m3_1 w=8.798 l=8.798
xtd10 t10 vss sky130_fd_pr__cap_mim_m3_1 w=9.544 l=9.544
xtu11 v2b t11 sky130_fd_pr__cap_mim_m3_1 w=9.477 l=9.477
xtd11 t11 vss sky130_fd_pr__cap_mim_m3_1 w=8.870 l=8.870
xtu12 v2b t12 sky130_fd_pr__cap_mim_m3_1 w=10.078 l=10.078
xtd12 t12 vss sky130_fd_pr__cap_mim_m3_1 w=8.180 l=8.180
xtu13 v2b t13 sky130_fd_pr__cap_mim_m3_1 w=10.634 l=10.634
xtd13 t13 vss sky130_fd_pr__cap_mim_m3_1 w=7.443 l=7.443
xtu14 v2b t14 sky130_fd_pr__cap_mim_m3_1 w=11.146 l=11.146
xtd14 t14 vss sky130_fd_pr__cap_mim_m3_1 w=6.652 l=6.652
xtu15 v2b t15 sky130_fd_pr__cap_mim_m3_1 w=11.626 l=11.626
xtd15 t15 vss sky130_fd_pr__cap_mim_m3_1 w=5.774 l=5.774
xtu16 v2b t16 sky130_fd_pr__cap_mim_m3_1 w=12.094 l=12.094
xtd16 t16 vss sky130_fd_pr__cap_mim_m3_1 w=4.714 l=4.714
xtu17 v2b t17 sky130_fd_pr__cap_mim_m3_1 w=12.543 l=12.543
xtd17 t17 vss sky130_fd_pr__cap_mim_m3_1 w=3.341 l=3.341
xcu1 v2b c1 sky130_fd_pr__cap_mim_m3_1 w=2.828 l=2.828
xcd1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=21.582 l=21.582
xcu2 v2b c2 sky130_fd_pr__cap_mim_m3_1 w=3.756 l=3.756
xcd2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=16.502 l=16.502
xcu3 v2b c3 sky130_fd_pr__cap_mim_m3_1 w=5.574 l=5.574
xcd3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=15.980 l=15.980
xcu4 v2b c4 sky130_fd_pr__cap_mim_m3_1 w=7.031 l=7.031
xcd4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=15.394 l=15.394
xcu5 v2b c5 sky130_fd_pr__cap_mim_m3_1 w=8.271 l=8.271
xcd5 c5 vss sky130_fd_pr__cap_mim_m3_1 w=14.765 l=14.765
xcu6 v2b c6 sky130_fd_pr__cap_mim_m3_1 w=9.326 l=9.326
xcd6 c6 vss sky130_fd_pr__cap_mim_m3_1 w=14.123 l=14.123
xcu7 v2b c7 sky130_fd_pr__cap_mim_m3_1 w=10.232 l=10.232
xcd7 c7 vss sky130_fd_pr__cap_mim_m3_1 w=13.481 l=13.481
xcu8 v2b c8 sky130_fd_pr__cap_mim_m3_1 w=11.012 l=11.012
xcd8 c8 vss sky130_fd_pr__cap_mim_m3_1 w=12.852 l=12.852
xcu9 v2b s0 sky130_fd_pr__cap_mim_m3_1 w=11.706 l=11.706
xcd9 s0 vss sky130_fd_pr__cap_mim_m3_1 w=12.223 l=12.223
xcu10 v2b s1 sky130_fd_pr__cap_mim_m3_1 w=12.448 l=12.448
xcd10 s1 vss sky130_fd_pr__cap_mim_m3_1 w=11.467 l=11.467
xcu11 v2b s2 sky130_fd_pr__cap_mim_m3_1 w=13.134 l=13.134
xcd11 s2 vss sky130_fd_pr__cap_mim_m3_1 w=10.673 l=10.673
xcu12 v2b s3 sky130_fd_pr__cap_mim_m3_1 w=13.798 l=13.798
xcd12 s3 vss sky130_fd_pr__cap_mim_m3_1 w=9.801 l=9.801
xcu13 v2b s4 sky130_fd_pr__cap_mim_m3_1 w=14.382 l=14.382
xcd13 s4 vss sky130_fd_pr__cap_mim_m3_1 w=8.921 l=8.921
xcu14 v2b s5 sky130_fd_pr__cap_mim_m3_1 w=14.982 l=14.982
xcd14 s5 vss sky130_fd_pr__cap_mim_m3_1 w=7.872 l=7.872
xcu15 v2b s6 sky130_fd_pr__cap_mim_m3_1 w=15.546 l=15.546
xcd15 s6 vss sky130_fd_pr__cap_mim_m3_1 w=6.690 l=6.690
xcu16 v2b s7 sky130_fd_pr__cap_mim_m3_1 w=16.090 l=16.090
xcd16 s7 vss sky130_fd_pr__cap_mim_m3_1 w=5.247 l=5.247
xcu17 v2b c17 sky130_fd_pr__cap_mim_m3_1 w=16.630 l=16.630
xcd17 c17 vss sky130_fd_pr__cap_mim_m3_1 w=3.141 l=3.141

.ends sprowl_mvc
