* three fingers in parallel, one with drain and source swapped, and two other devices
.subckt cell vdd vss a b
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.4 w=0.42 l=0.3
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.3
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.3
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.6
X4 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.3
X5 vdd a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a vss 1.5f
.ends
