# sprowl

sprowl is a nanowatt, programmable, glitch-free supply detector for an energy-harvesting microcontroller on SKY130. While a harvester charges the storage capacitor from 0 V, it holds the core's power switch off, and it releases the switch once when the supply reaches one of eight thresholds, 0.9 to 1.6 V in 100 mV steps, set by the pins code2..code0. There is no trim. The thresholds come from a 2T native reference whose divided copies are made by a multiple voltage copier, after "Design and Analysis of Ultra-Low Power Glitch-Free Programmable Voltage Detector Based on Multiple Voltage Copier" (Someya et al., IEICE Trans. Electronics, 2017, sections 3 and 4).

```
            v2              s0..s7            vsel
 +------+ -----> +-----+ ----------> +-----+ -----> (-)+-----+ out1 +-----+
 | ref  |        | mvc |             | sel |           | cmp | ---> |     |
 +------+        +-----+             +-----+     +-->(+)+-----+      |     |
    | vb            ^ v2b               ^        |         ^         | out | --> pg (1 pF)
    +---------------|-------------------|--------|---------+         |     |
 +------+ v2b       |       code2 code1 code0    |                   |     |
 | refb | ----------+                            |                   |     |
 +------+ vbb ---------------------+             |                   |     |
 +------+ vdiv                     |             |                   |     |
 | div  | -------------------------|-------------+                   |     |
 +------+                          v                                 |     |
                               +-----+ out2                          |     |
                               | gfd | ----------------------------> |     |
                               +-----+                               +-----+
```

The comparator trips when `vdiv = 5 vdd / 18` rises through the selected copy `v2 (9 + code) / 18`, with `v2` = 0.500 V, so the threshold is `0.1 V x (9 + code)`. The blocks, their sizes and the changes from the reviewed plan are in `doc/architecture.md`, and what a user of the IP needs is in the datasheet, `doc/datasheet.md`.

## Results

Figures come from the runs named below, with `v2` = 0.500 V, on the schematic (`signoff sim signoff/sprowl.toml BENCH --corner tt --schematic`, runs `sch`) and with `sprowl_ref`, `sprowl_mvc` and `sprowl_sel` extracted from their layouts (capacitance only) and the other blocks as schematic (`.ci/run` on a clean clone of this tree, run `ci`, and `signoff sim` of single benches where named). Only a last line of SIGNOFF PASS is signed off, and this design is not: the rows still open, with their best figures, are listed in `signoff/pending`.

| row | limit | schematic, tt, 27 C | extracted, tt, 27 C | extracted, worst corner | status |
|---|---|---|---|---|---|
| codes released, 0.1 V/ms (function_typical, function) | 8 | 8 (sch) | 8 (ci) | 8 at every corner (ci) | met |
| threshold error, 0 to 70 C | at most 6 % | 2.05 % (sch); 2.15 % at 70 C | 0.96 % (ci) | 3.69 % at ss_cold, 70 C (ci) | met |
| smallest step | at least 60 mV | 96.6 mV (sch) | 96.1 mV (ci) | 90.8 mV at ss_cold, 0 C (ci) | met |
| largest step | at most 140 mV | 101.4 mV (sch) | 98.2 mV (ci) | 99.5 mV at ss_cold, 70 C (ci) | met |
| highest pg before release, 0.1 V/ms | at most 100 mV | 0.87 mV (sch) | 0.87 mV (ci) | 29.1 mV at ff_hot (ci) | met |
| edges, 0.1 V/ms | exactly 1 | 1 (sch) | 1 (ci) | 1 (ci) | met |
| highest pg before release, 10 V/ms | at most 100 mV | | 1.07 mV (ci) | 2.98 mV at ff_hot (ci) | met |
| edges, 10 V/ms | exactly 1 | | 1 (ci) | 1; code 7 at ss_cold releases 6.0 ms after the start of the ramp (ci) | met |
| code 4 drift, 0 to 70 C | at most 0.35 mV/C | 0.25 mV/C (sch) | 0.55 mV/C (ci) | 0.86 mV/C at ss_cold (ci) | open |
| code 4 sigma, 30 samples at tt | at most 15 mV | 7.7 mV (run `full1`, copier and reference as schematic, before the final trims) | 10.7 mV (ci) | | met |
| supply power at 1.8 V, pg high | at most 20 nW | 10.94 nW (sch) | 10.94 nW (ci) | | met |
| reference start-up at 0.846 V, 10 V/ms | at least 99 % | 126.7 % (sch) | 128.0 % (ci) | 100.1 % at ff_hot (ci) | met |
| model against transistors | at most 10 mV | | 0.45 mV (model bench at tt, extracted) | | met |
| stretch: code 4 sigma | at most 8 mV | 7.7 mV (full1) | 10.7 mV (ci) | | missed |
| stretch: power at 1.8 V, ff, 70 C | at most 40 nW | | | 264 nW (ci) | missed |
| project: pg and edges at 0.3, 1 and 3 V/ms | pg at most 100 mV, one edge | | 0.84 mV, 1 (ci) | 1.13 mV, 1 at ss_cold (ci) | met |
| project: one edge with the supply held at the code 4 trip and input noise | exactly 1 | | 1 (ci) | 1 at ss_cold and ff_hot (ci) | met |

Every code releases inside its window at every corner and temperature on the 0.1 V/ms ramp. At 0.3 V/ms at ss, 0 C codes 3 to 7 release up to 4.8 % early, still inside their window. The drift row is open: when cold the selected copy lags a few millivolts low, because the comparator's input gate takes its charge from the copy when the selector starts to conduct, and at 70 C the divider's n-well leakage makes the release late. `doc/design_review.rst` keeps each finding with its test, and `doc/notes.md` the failures met on the way and the attempts on the open row. The Python threshold model (`model/`, `doc/model.md`) predicts every threshold from block simulations of the reference, the copier, the comparator and the divider at the same corner.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| `vdd` | supply | 0 to 1.95 V | the storage capacitor's supply, ramping from 0 V |
| `vss` | ground | 0 V | ground and substrate |
| `code2`, `code1`, `code0` | input | `vdd` or `vss` | threshold code, tied on the board; code = 4 code2 + 2 code1 + code0 |
| `pg` | output | `vss` to `vdd` | power good, active high, drives the core's power-switch gate (1 pF) |

| code | code2 code1 code0 | threshold |
|---|---|---|
| 0 | 0 0 0 | 0.9 V |
| 1 | 0 0 1 | 1.0 V |
| 2 | 0 1 0 | 1.1 V |
| 3 | 0 1 1 | 1.2 V |
| 4 | 1 0 0 | 1.3 V |
| 5 | 1 0 1 | 1.4 V |
| 6 | 1 1 0 | 1.5 V |
| 7 | 1 1 1 | 1.6 V |

The IP is specified for a supply that ramps from 0 V to a final 1.8 to 1.95 V at 0.1 to 10 V/ms, over 0 to 70 C, and the limits on `pg` hold for a ramp that starts from a discharged circuit. A ramp that starts soon after a power-down fails the specification's 100 mV limit on `pg`, because `pg` and the glitch-free detector's output keep their charge while the supply is at 0 V, longest when cold; no minimum time at 0 V is given. From a discharged circuit `pg` stays low until the selected threshold and then makes one rising edge. On a fast ramp the release may come late, at a higher supply than the threshold, and at 70 C it can come a little below the threshold, inside its window. There is no falling threshold: once released, `pg` stays high while the supply does.

## Using it

sprowl is a SPICE subcircuit with its blocks in `spice/`. A deck that uses it includes the kit, the junction model and the blocks, and instantiates `sprowl` with its five pins:

```
* code 4 (1.3 V) on a 0.1 V/ms ramp through 1 kOhm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/models/sprowl_junctions.spice
.include spice/sprowl_ref.spice
.include spice/sprowl_mvc.spice
.include spice/sprowl_mvc_wells.spice
.include spice/sprowl_sel.spice
.include spice/sprowl_div.spice
.include spice/sprowl_cmp.spice
.include spice/sprowl_gfd.spice
.include spice/sprowl_out.spice
.include spice/sprowl.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

vsup vin 0 pwl(0 0 18m 1.8)
rsup vin vdd 1k
xdut vdd 0 vdd 0 0 pg sprowl
cgate pg 0 1p

.control
set num_threads=1
tran 2u 20m 0 10u uic
meas tran release find v(vdd) when v(pg)=0.65 rise=1
.endc
.end
```

`make models` writes `build/models/sprowl_junctions.spice`, a copy of the kit's p-well junction model with its series resistance removed (see `doc/notes.md`). Keep gmin at 1e-15 or below, because the default adds more current to a junction than many of sprowl's nodes carry. Start the transient from 0 V with `uic`, as the board does.

## Set-up and sign-off

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, Netgen and KLayout, Python 3 with `venv`, and `signoff`, the sign-off command installed on these machines (`signoff help`). Only a last line of SIGNOFF PASS from `signoff` is signed off. On a fresh machine two commands do all the set-up:

```
make thresholds   # all eight codes on the 0.1 V/ms ramp at the typical corner, with each threshold
make test         # the tests of the measurement code and the scripts
```

`make signoff` runs every check of `signoff/sprowl.toml` at every corner, and `.ci/run` runs every configuration in `signoff/`, as CI does. What is not met yet is listed, with its best figure, in `signoff/pending`, which CI prints. `make layout` draws the laid-out blocks into `build/layout/`, `make layout-png` and `make plots` redraw the pictures in `doc/`, and `make crossings` runs every block at the crossings of process and capacitor corners (`doc/crossings.md`). The recorded sweeps are `make copier-sweep`, `make ref-tc`, `make cmp-delay`, `make mvc-trim` and `make model-sweep` (the model at every code and temperature), whose results are kept in `doc/`. `make block DECK=tb/blocks/NAME.spice CORNER=ss TEMP=0` runs one block deck at one corner.

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `sprowl.spice` (wiring, the drawn blocks' well junctions and estimated wire loads) |
| `layout/` | the Magic scripts of the drawn blocks |
| `tb/` | the sign-off benches, plain ngspice decks; `tb/blocks/` holds the block benches and `tb/drawn/` those of the drawn blocks |
| `sprowl/` | the measurements that turn a bench's waveforms into figures (`python3 -m sprowl.post`) |
| `scripts/` | the copier's netlist generator, the block deck runner and the recorded sweeps |
| `model/` | the threshold model and its sign-off bench (`tb/model/` holds its decks) |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | the tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | architecture, design review, design notes and sweep records |

## Benches

| bench | what it does |
|---|---|
| `ramp_slow` | one instance a code, each fed through 1 kOhm from a 0.1 V/ms ramp, 1 pF on `pg`; thresholds, steps, early output, edges, and the selected copy less its settled value at 0.94 of each threshold |
| `ramp_fast` | the same at 10 V/ms |
| `ramp_rates` | the same at 0.3, 1 and 3 V/ms; early output and edges only |
| `stall` | code 4 with the supply held 2 mV past its trip for about 7 ms and a seeded noise source at the comparator's input; edges |
| `drift` | code 4 on the slow ramp at 0 to 70 C in 10 C steps, box method |
| `mismatch` | code 4 on a slow supply sweep (0.01 V/ms through the code 4 window), one mismatch sample a run |
| `power` | supply current of every code averaged from 15 to 20 ms, `pg` high |
| `model` | a command bench (`python3 -m model.bench`): block decks of `tb/model/` give `v2`, each code's copier error, the comparator's offset on the ramp and the divider's ratio, the model predicts each threshold, and the whole IP on the same ramp gives the transistors' thresholds; the worst difference over the eight codes in mV, and a noise estimate from `.noise` |
| `startup` | `v2`, `v2b`, t9, t16, s0 and s7 when the supply reaches 0.846 V and when `out2` rises, on 1, 3 and 10 V/ms ramps, against their DC values |

A threshold is the supply at the last rising crossing of `vdd(t)/2` by `pg`. Edges are crossings of `vdd(t)/2` with hysteresis at 0.3 and 0.7 `vdd(t)`, counted while `vdd(t)` is at least 0.3 V. Once `pg` has settled above 0.9 `vdd(t)`, a dip below it counts as a falling edge, and a `pg` that never settles there counts as not released. The early output is the highest `pg` until the supply reaches 0.94 of the nominal threshold, or until the final edge begins when that is later. The mismatch bench uses a slow transient rather than a DC sweep, because the DC sweep needed gmin stepping at every point and the comparator then fell on either branch.
