Made by `make model-sweep` on the schematic netlists in spice/.

# Threshold model

The comparator trips when `vdiv` rises through the selected copy plus its own offset, so each code's
threshold is

    threshold(code) = D (s(code) + copier error(code) + comparator offset(code))
    s(code) = v2 (9 + code) / 18

with D = `vdd / vdiv`. `model/` evaluates this from the block decks in `tb/model/`, which run on the
same 0.1 V/ms ramp from 0 V through 1 kOhm as the sign-off benches. Each term is read at the supply
where its code trips, found by a few fixed-point passes from the nominal threshold.

| term | deck | what is measured |
|---|---|---|
| v2 | `reference.spice` | `sprowl_ref` alone, `v2` against the supply |
| copier error | `copier.spice` | `vsel` less the share of that `v2`, with both references, the copier and its well junctions, the selector, and the divider and comparator as its load, one instance a code |
| comparator offset, D | `comparator.spice` | `vdiv - vsel` where `pg` rises, with the divider on `vdiv`, `vsel` held at 0.5 V (9 + code) / 18 behind three selector switches and the output stage on `out1`, one instance a code, and `vdd / vdiv` of the same run |
| noise (estimate) | `noise.spice` | `.noise` of the first stage's output `d1 - d2` at each code's nominal trip point, referred to the input by the stage's gain at the low end of the band |

The copier error is taken against the unloaded reference, so it includes the ladder's load on `v2`.
The comparator offset carries the comparator's delay on the ramp and the output stage's. It turns
negative at the high codes because the NAND's low threshold lets `pg` cross half the supply before
`out1` does.

The noise is an estimate from `.noise`, because the devices are silent in a transient. We integrate
the output noise from 0.1 V/ms divided by the threshold (slower noise stands still for one power-up
and acts as offset) to 10 MHz, far above the stage's pole, and give it as an rms at the supply. It
is not added to the threshold.

The `model` bench (`python3 -m model.bench`) runs the same decks and the whole IP, every code, at
signoff's corner, and prints `worst_error_mv`, the largest difference between the model's and the
transistors' threshold, with each code's terms.

## Sweep

Every figure below comes from the model, fed by block simulations of the schematic netlists at each
corner and temperature. The whole IP is not simulated here.

### tt

Thresholds in V, from the model.

| temp (C) | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.8966 | 0.9977 | 1.0992 | 1.2005 | 1.3002 | 1.4009 | 1.5002 | 1.5982 |
| 20 | 0.9185 | 1.0197 | 1.1213 | 1.2196 | 1.3177 | 1.4182 | 1.5102 | 1.6048 |
| 27 | 0.9186 | 1.0199 | 1.1208 | 1.2206 | 1.3194 | 1.4170 | 1.5134 | 1.6127 |
| 45 | 0.9104 | 1.0093 | 1.1082 | 1.2066 | 1.3048 | 1.4024 | 1.5001 | 1.6038 |
| 70 | 0.9191 | 1.0176 | 1.1156 | 1.2154 | 1.3132 | 1.4072 | 1.5085 | 1.6052 |

### ss

Thresholds in V, from the model.

| temp (C) | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.8850 | 0.9903 | 1.0889 | 1.1858 | 1.2833 | 1.3775 | 1.4773 | 1.5730 |
| 20 | 0.9104 | 1.0095 | 1.1076 | 1.2061 | 1.3020 | 1.4008 | 1.4982 | 1.5958 |
| 27 | 0.9158 | 1.0149 | 1.1133 | 1.2125 | 1.3104 | 1.4078 | 1.5021 | 1.6000 |
| 45 | 0.9188 | 1.0187 | 1.1183 | 1.2174 | 1.3146 | 1.4129 | 1.5079 | 1.6045 |
| 70 | 0.9295 | 1.0288 | 1.1270 | 1.2246 | 1.3206 | 1.4166 | 1.5113 | 1.6054 |

### ff

Thresholds in V, from the model.

| temp (C) | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.9072 | 1.0100 | 1.1108 | 1.2111 | 1.3095 | 1.4063 | 1.5076 | 1.5959 |
| 20 | 0.9069 | 1.0070 | 1.1082 | 1.2090 | 1.3090 | 1.4086 | 1.5071 | 1.6110 |
| 27 | failed | failed | failed | failed | failed | failed | failed | failed |
| 45 | 0.8958 | 0.9940 | 1.0955 | 1.1962 | 1.2966 | 1.3974 | 1.4973 | 1.5968 |
| 70 | 0.9068 | 1.0048 | 1.1051 | 1.2017 | 1.3033 | 1.4021 | 1.5004 | 1.5988 |

### Code 4

Code 4 (1.3 V nominal) and its terms, from the model. The copier error and the offset are at the comparator's input, and the noise is an estimate from .noise.

| corner | temp (C) | v2 (mV) | copier error (mV) | comparator offset (mV) | D | threshold (V) | error (mV) | noise estimate (mV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 499.23 | +1.37 | -0.64 | 3.5988 | 1.3002 | +0.2 | 0.91 |
| tt | 20 | 499.96 | +5.34 | -0.56 | 3.6018 | 1.3177 | +17.7 | 0.87 |
| tt | 27 | 500.17 | +5.45 | -0.42 | 3.6024 | 1.3194 | +19.4 | 0.85 |
| tt | 45 | 500.53 | +0.88 | -0.22 | 3.6028 | 1.3048 | +4.8 | 0.82 |
| tt | 70 | 500.40 | +1.87 | +0.74 | 3.6076 | 1.3132 | +13.2 | 0.78 |
| ss | 0 | 498.22 | -3.19 | +0.53 | 3.5928 | 1.2833 | -16.7 | 0.80 |
| ss | 20 | 498.96 | +2.65 | -0.89 | 3.5956 | 1.3020 | +2.0 | 0.94 |
| ss | 27 | 499.19 | +3.82 | -0.02 | 3.5967 | 1.3104 | +10.4 | 0.92 |
| ss | 45 | 499.58 | +4.38 | -0.12 | 3.6010 | 1.3146 | +14.6 | 0.88 |
| ss | 70 | 499.24 | +3.23 | +0.13 | 3.6289 | 1.3206 | +20.6 | 0.84 |
| ff | 0 | 498.47 | +4.85 | -1.05 | 3.5996 | 1.3095 | +9.5 | 0.83 |
| ff | 20 | 499.01 | +4.12 | -0.80 | 3.5989 | 1.3090 | +9.0 | 0.80 |
| ff | 27 | failed | failed | failed | failed | failed | failed | failed |
| ff | 45 | 499.25 | -0.83 | +0.49 | 3.5992 | 1.2966 | -3.4 | 0.77 |
| ff | 70 | 498.83 | +1.03 | +0.63 | 3.6010 | 1.3033 | +3.3 | 0.76 |

### Code 4 drift

Box method over the temperatures above, from the model. A corner with a failed point has no figure.

| corner | drift (mV/C) |
|---|---|
| tt | 0.275 |
| ss | 0.534 |
| ff | failed |

Failed: ff, 27 C: code 5: pg makes 3 transitions on the ramp, not one rising edge.

Exit status: 1.
