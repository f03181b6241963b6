* sprowl_out: power-good output, pg = out1 and out2, drives the 1 pF switch gate
.subckt sprowl_out vdd vss out1 out2 pg

* NAND. The lvt pull-up on out2 leaks far more than the nfet stack at VGS = 0,
* so pgb follows vdd from 0 V until out2 rises.
xpua pgb out1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpub pgb out2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpda pgb out1 stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb stack out2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output inverter. The lvt pull-up charges 1 pF in about 2 us at 0.9 V, ss 0 C,
* yet draws only about 11 uA when it switches at 1.6 V, ff 70 C, so the pg edge
* dips a 1 kOhm supply by about 10 mV. A pfet_01v8 fast enough at 0.9 V draws
* some 400 uA at 1.6 V. The lvt pull-down holds pg at vss from vdd = 0.1 V.
xdrvp pg pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvn pg pgb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* n-well of every pfet, at vdd; no deep n-well
xnwell vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=32

* estimated wire loads
cw_pgb pgb vss 1f
cw_stack stack vss 0.2f
cw_pg pg vss 2f

.ends sprowl_out
