# sprowl

sprowl is a nanowatt, programmable, glitch-free supply detector for an energy-harvesting microcontroller on SKY130. While a harvester charges the storage capacitor from 0 V, it holds the core's power switch off, and it releases the switch once when the supply reaches one of eight thresholds, 0.9 to 1.6 V in 100 mV steps, set by the pins code2..code0. There is no trim. The thresholds come from a 2T native reference whose divided copies are made by a multiple voltage copier, after "Design and Analysis of Ultra-Low Power Glitch-Free Programmable Voltage Detector Based on Multiple Voltage Copier" (Someya et al., IEICE Trans. Electronics, 2017, sections 3 and 4).

```
           v2             s0..s7           vsel
 +-----+ -----> +-----+ --------> +-----+ -----> (-)+-----+ out1 +-----+
 | ref |        | mvc |           | sel |           | cmp | ---> |     |
 +-----+        +-----+           +-----+     +-->(+)+-----+      |     |
    | vb                             ^        |         ^         | out | --> pg (1 pF)
    +--------------------------------|--------|---------+         |     |
                     code2 code1 code0        |                   |     |
 +-----+ vdiv                                 |                   |     |
 | div | -------------------------------------+                   |     |
 +-----+                                                          |     |
 +-----+ out2                                                     |     |
 | gfd | -------------------------------------------------------> |     |
 +-----+                                                          +-----+
```

The comparator trips when `vdiv = 3 vdd / 16` rises through the selected copy `v2 (9 + code) / 18`, with `v2` = 0.3375 V. The blocks, their sizes and the changes from the reviewed plan are in `doc/architecture.md`.

## Results

All figures below are from the schematic (the SPICE subcircuits in `spice/`, kit models, estimated wire loads), made by `signoff run signoff/sprowl.toml` on this tree. No block is laid out yet. Only a last line of SIGNOFF PASS is signed off, and this design is not: the rows still open, with their best figures, are listed in `signoff/pending`.

| row | limit | tt, 27 C | worst corner | status |
|---|---|---|---|---|
| codes released, 0.1 V/ms (function_typical, function) | 8 | 8 | 0 at ss_cold | met at tt and ff_hot |
| threshold error, 0 and 70 C | at most 6 % | 1.67 % (27 C) | 35.4 % at ss_cold, 0 C | open |
| smallest step | at least 60 mV | 92 mV (27 C) | early releases at 0 C | open |
| largest step | at most 140 mV | 103 mV (27 C) | 406 mV at ss_cold, 0 C | open |
| highest pg before release, 0.1 V/ms | at most 100 mV | 0.9 mV | 1410 mV at ss_cold | open |
| edges, 0.1 V/ms | exactly 1 | 1 | 1 | met |
| highest pg before release, 10 V/ms | at most 100 mV | 0.9 mV | 3.0 mV at ff_hot | met |
| edges, 10 V/ms | exactly 1 | 1 | 1 | met |
| code 4 drift, 0 to 70 C | at most 0.35 mV/C | 1.73 mV/C | 6.87 mV/C at ss_cold | open |
| code 4 sigma, 30 samples | at most 15 mV | 30.1 mV | | open |
| supply power at 1.8 V, pg high | at most 20 nW | 7.26 nW | | met |
| reference start-up at 0.846 V, 10 V/ms | at least 99 % | 100.8 % | 100.25 % at ff_hot | met |
| model against transistors | at most 10 mV | no model yet | | open |
| stretch: code 4 sigma | at most 8 mV | 30.1 mV | | missed |
| stretch: power at 1.8 V, ff, 70 C | at most 40 nW | | 117 nW | missed |

At the typical corner every code releases once, inside its window, on the 0.1 V/ms ramp. The main gaps are the copier's ladder, whose leakage-level current cannot settle it when cold or on the fast ramp, the comparator's random offset and its delay at ss, 0 C, and the deep n-well leakage of the copier column at 70 C. `doc/design_review.rst` keeps each of these with its cause, and `doc/notes.md` the failures met on the way.

## Using it

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv`, and `signoff`, the sign-off command installed on these machines (`signoff help`). On a fresh machine two commands do all the set-up:

```
make thresholds   # all eight codes on the 0.1 V/ms ramp at the typical corner, with each threshold
make test         # the tests of the measurement code
```

`make signoff` runs every check of `signoff/sprowl.toml` at every corner, as CI does. The recorded sweeps are `make copier-sweep`, `make ref-tc` and `make cmp-delay`, whose results are kept in `doc/`.

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `sprowl.spice` (wiring only) |
| `tb/` | the sign-off benches, plain ngspice decks; `tb/blocks/` holds the block benches |
| `sprowl/` | the measurements that turn a bench's waveforms into figures (`python3 -m sprowl.post`) |
| `scripts/` | the recorded sweeps |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | architecture, design review, design notes and sweep records |

## Benches

| bench | what it does |
|---|---|
| `ramp_slow` | one instance a code, each fed through 1 kOhm from a 0.1 V/ms ramp, 1 pF on `pg`; thresholds, steps, early output and edges |
| `ramp_fast` | the same at 10 V/ms |
| `drift` | code 4 on the slow ramp at 0 to 70 C in 10 C steps, box method |
| `mismatch` | code 4 on a slow supply sweep (0.01 V/ms through the code 4 window), one mismatch sample a run |
| `power` | supply current of every code averaged from 15 to 20 ms, `pg` high |
| `startup` | `v2`, t9, t16, s0 and s7 at the instant the supply reaches 0.846 V on the 10 V/ms ramp, against their DC values |

A threshold is the supply at the last rising crossing of `vdd(t)/2` by `pg`. Edges are crossings of `vdd(t)/2` with hysteresis at 0.3 and 0.7 `vdd(t)`, counted while `vdd(t)` is at least 0.3 V. Once `pg` has settled above 0.9 `vdd(t)`, a dip below it counts as a falling edge. The early output is the highest `pg` until the supply reaches 0.94 of the nominal threshold, or until 10 us before the release when that is later. The mismatch bench uses a slow transient rather than a DC sweep, because the DC sweep needed gmin stepping at every point and the comparator then fell on either branch.
