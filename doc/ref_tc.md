Made by `make ref-tc` on the schematic netlists in spice/.

# Reference over temperature

sprowl_ref at 1.8 V, loaded by sprowl_mvc and sprowl_sel (code 4), DC sweep 0 to 70 C in 5 C steps.

| corner | v2 at 0 C (mV) | v2 at 27 C (mV) | v2 at 70 C (mV) | vb at 27 C (mV) | v2 at 27 C vs tt (%) | box drift of v2 (mV/C) |
|---|---|---|---|---|---|---|
| tt | 338.56 | 337.80 | 335.52 | 178.54 | +0.00 | 0.043 |
| ss | 336.66 | 336.17 | 334.64 | 177.71 | -0.48 | 0.029 |
| ff | 338.82 | 337.44 | 333.64 | 178.51 | -0.11 | 0.074 |

v2 at tt, 27 C is +0.09 % from 337.5 mV. Over the three corners and 0 to 70 C it spans 333.64 to 338.82 mV (1.53 % of the typical value).

Exit status: 0.
