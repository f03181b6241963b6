Made by `make ref-tc` on the schematic netlists in spice/.

# Reference over temperature and supply

sprowl_ref alone, from `tb/blocks/ref_dc.spice` through `scripts/block.py`: a DC sweep from 0 to 70 C in 5 C steps at 1.8 V at each corner, and v2 at six supplies at the corner's own temperature.

| corner | v2 at 0 C (mV) | v2 at 27 C (mV) | v2 at 70 C (mV) | box drift (mV/C) | core current (nA) |
|---|---|---|---|---|---|
| tt | 499.21 | 500.22 | 500.49 | 0.0208 | 0.967 at 27 C |
| ss | 498.06 | 499.21 | 499.32 | 0.0231 | 0.069 at 0 C |
| ff | 498.50 | 499.20 | 498.94 | 0.0120 | 16.7 at 70 C |

| corner, temperature | 0.75 V | 0.846 V | 0.9 V | 1.3 V | 1.8 V | 1.95 V | worst against 1.8 V |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 499.97 | 500.02 | 500.04 | 500.14 | 500.22 | 500.24 | 0.050 % at 0.75 V |
| ss, 0 C | 497.86 | 497.90 | 497.91 | 498.01 | 498.06 | 498.08 | 0.041 % at 0.75 V |
| ff, 70 C | 498.59 | 498.66 | 498.69 | 498.83 | 498.94 | 498.97 | 0.071 % at 0.75 V |

v2 at tt, 27 C is 500.22 mV (+0.04 % from 500.0 mV). Over the three corners and 0 to 70 C it spans 498.06 mV (ss, 0 C) to 500.67 mV (tt, 55 C), 2.61 mV or 0.52 % of the typical value.

Exit status: 0.
