Made by `make crossings` on the schematic netlists in spice/.

| block | deck | corner | temp (C) | figure | value | met |
|---|---|---|---|---|---|---|
| sprowl_ref | ref_dc | ss-caplow | 0 | v2 at 1.3 V (mV) | 498 | yes |
| sprowl_ref | ref_dc | ss-caplow | 0 | v2 from 0.75 to 1.95 V (%) | 0.04139 | yes |
| sprowl_ref | ref_dc | ff-caphigh | 70 | v2 at 1.3 V (mV) | 498.8 | yes |
| sprowl_ref | ref_dc | ff-caphigh | 70 | v2 from 0.75 to 1.95 V (%) | 0.07081 | yes |
| sprowl_mvc | mvc_ramp | ss-caplow | 0 | copy s0..s7 less DC at 0.94 of its threshold, worst (mV) | 8.852 | no |
| sprowl_mvc | mvc_ramp | ff-caphigh | 70 | copy s0..s7 less DC at 0.94 of its threshold, worst (mV) | -1.211 | yes |
| sprowl_sel | sel_leak | ss-caplow | 0 | vsel less the selected copy, worst code (mV) | 0.0004444 | yes |
| sprowl_sel | sel_leak | ff-caphigh | 70 | vsel less the selected copy, worst code (mV) | 0.0004444 | yes |
| sprowl_div | div_ramp | ss-caplow | 0 | ratio on the 0.1 V/ms ramp at 0.9 V (%) | -0.9013 | no |
| sprowl_div | div_ramp | ss-caplow | 0 | ratio on the 0.1 V/ms ramp at 1.5 V (%) | -0.799 | no |
| sprowl_div | div_ramp | ff-caphigh | 70 | ratio on the 0.1 V/ms ramp at 0.9 V (%) | 0.06321 | yes |
| sprowl_div | div_ramp | ff-caphigh | 70 | ratio on the 0.1 V/ms ramp at 1.5 V (%) | 0.03145 | yes |
| sprowl_cmp | cmp_ramp | ss-caplow | 0 | trip error on the 0.1 V/ms ramp, input (mV) | 1.831 | yes |
| sprowl_cmp | cmp_ramp | ss-caplow | 0 | rising edges of out1 | 1 | yes |
| sprowl_cmp | cmp_ramp | ff-caphigh | 70 | trip error on the 0.1 V/ms ramp, input (mV) | 1.023 | yes |
| sprowl_cmp | cmp_ramp | ff-caphigh | 70 | rising edges of out1 | 1 | yes |
| sprowl_gfd | gfd_dc | ss-caplow | 0 | rising trip (V) | 0.7448 | yes |
| sprowl_gfd | gfd_dc | ff-caphigh | 70 | rising trip (V) | 0.7518 | yes |
| sprowl_out | out_dc | ss-caplow | 0 | highest pg with out2 low (mV) | 0.2716 | yes |
| sprowl_out | out_dc | ff-caphigh | 70 | highest pg with out2 low (mV) | 32.31 | yes |
| sprowl | sprowl_slow | ss-caplow | 0 | codes released | 8 | yes |
| sprowl | sprowl_slow | ss-caplow | 0 | worst threshold error (%) | 1.884 | yes |
| sprowl | sprowl_slow | ss-caplow | 0 | smallest step (mV) | 93.41 | yes |
| sprowl | sprowl_slow | ss-caplow | 0 | largest step (mV) | 106 | yes |
| sprowl | sprowl_slow | ss-caplow | 0 | highest pg before release (mV) | 0.4431 | yes |
| sprowl | sprowl_slow | ff-caphigh | 70 | codes released | 8 | yes |
| sprowl | sprowl_slow | ff-caphigh | 70 | worst threshold error (%) | 0.3065 | yes |
| sprowl | sprowl_slow | ff-caphigh | 70 | smallest step (mV) | 96.05 | yes |
| sprowl | sprowl_slow | ff-caphigh | 70 | largest step (mV) | 102.5 | yes |
| sprowl | sprowl_slow | ff-caphigh | 70 | highest pg before release (mV) | 29.14 | yes |

Exit status: 1.
