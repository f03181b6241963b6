* sprowl, one instance for each code, each fed from vin through its own 1 kOhm
* Code pins are tied to the instance's own supply or to ground, as on the board.

vi0 vin n0 0
r0 n0 vdd0 1k
x0 vdd0 0 0 0 0 pg0 sprowl
cl0 pg0 0 1p

vi1 vin n1 0
r1 n1 vdd1 1k
x1 vdd1 0 0 0 vdd1 pg1 sprowl
cl1 pg1 0 1p

vi2 vin n2 0
r2 n2 vdd2 1k
x2 vdd2 0 0 vdd2 0 pg2 sprowl
cl2 pg2 0 1p

vi3 vin n3 0
r3 n3 vdd3 1k
x3 vdd3 0 0 vdd3 vdd3 pg3 sprowl
cl3 pg3 0 1p

vi4 vin n4 0
r4 n4 vdd4 1k
x4 vdd4 0 vdd4 0 0 pg4 sprowl
cl4 pg4 0 1p

vi5 vin n5 0
r5 n5 vdd5 1k
x5 vdd5 0 vdd5 0 vdd5 pg5 sprowl
cl5 pg5 0 1p

vi6 vin n6 0
r6 n6 vdd6 1k
x6 vdd6 0 vdd6 vdd6 0 pg6 sprowl
cl6 pg6 0 1p

vi7 vin n7 0
r7 n7 vdd7 1k
x7 vdd7 0 vdd7 vdd7 vdd7 pg7 sprowl
cl7 pg7 0 1p
