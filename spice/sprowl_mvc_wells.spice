* sprowl_mvc_wells: well junctions of the drawn copier, written by scripts/mvc_netlist.py
.subckt sprowl_mvc_wells vss v2b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 s0 s1 s2 s3 s4 s5 s6 s7 c17 c18

* Every p-well sits in one deep n-well on v2b, so the wells rise with a reference and
* push each node by its share; a deep n-well under each device leaked 20 pA a follower
* at 70 C. Between two signal nodes the junction is sprowl_pw2dn (kit model, rs = 0).
xwl1 vss v2b sky130_fd_pr__model__parasitic__diode_pw2dn area=133.81 perim=75.50
xws vss v2b sky130_fd_pr__model__parasitic__diode_pw2dn area=56.95 perim=33.24
xwl2 t1 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl3 t2 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl4 t3 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl5 t4 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl6 t5 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl7 t6 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl8 t7 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl9 t8 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl10 t9 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl11 t10 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl12 t11 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl13 t12 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl14 t13 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl15 t14 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl16 t15 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl17 t16 v2b sprowl_pw2dn area=133.81 perim=75.50
xwl18 t17 v2b sprowl_pw2dn area=133.81 perim=75.50
xwc1 c1 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc2 c2 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc3 c3 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc4 c4 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc5 c5 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc6 c6 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc7 c7 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc8 c8 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc9 s0 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc10 s1 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc11 s2 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc12 s3 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc13 s4 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc14 s5 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc15 s6 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc16 s7 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc17 c17 v2b sprowl_pw2dn area=56.95 perim=33.24
xwc18 c18 v2b sprowl_pw2dn area=41.57 perim=32.08
xdnw vss v2b sky130_fd_pr__model__parasitic__diode_ps2dn area=6151.2 perim=344.64

.ends sprowl_mvc_wells
