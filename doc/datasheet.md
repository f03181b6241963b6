# sprowl datasheet

sprowl is a programmable, glitch-free supply detector for an energy-harvesting microcontroller on SKY130, drawing about 11 nW. While the harvester charges the storage capacitor from 0 V, its output `pg` holds the core's power switch off. When the supply reaches the threshold chosen by the pins code2..code0, one of eight from 0.9 to 1.6 V in 100 mV steps, `pg` rises once and stays high. There is no trim. The thresholds come from a 2T native reference divided by a multiple voltage copier, after "Design and Analysis of Ultra-Low Power Glitch-Free Programmable Voltage Detector Based on Multiple Voltage Copier" (Someya et al., IEICE Trans. Electronics, 2017).

## Block diagram

```
            v2              s0..s7            vsel
 +------+ -----> +-----+ ----------> +-----+ -----> (-)+-----+ out1 +-----+
 | ref  |        | mvc |             | sel |           | cmp | ---> |     |
 +------+        +-----+             +-----+     +-->(+)+-----+      |     |
    | vb            ^ v2b               ^        |         ^         | out | --> pg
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

The reference gives `v2` = 0.500 V. The copier divides it into eighteen equal steps and copies taps 9 to 16 onto low-impedance nodes s0..s7, and the selector passes the one chosen by the code to the comparator. The comparator compares it with `vdiv`, 5/18 of the supply, so it trips at `vdd = 0.1 V x (9 + code)`. The glitch-free detector holds `pg` low until the supply is high enough for the comparator to be valid and the copies have settled, and the output NAND gives `pg = out1 and out2`. sprowl has no clocked or synthesised logic: the code pins drive the selector's switches directly, and the NAND and the code inverters are transistor circuits inside analog blocks, so no OpenROAD flow, Icarus reset test or logic fault applies.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| `vdd` | supply | 0 to 1.95 V | the storage capacitor's supply, ramping from 0 V |
| `vss` | ground | 0 V | ground and substrate |
| `code2`, `code1`, `code0` | input | `vdd` or `vss` | threshold code, tied on the board |
| `pg` | output | `vss` to `vdd` | power good, active high, drives the power-switch gate (1 pF) |

| code | code2 code1 code0 | nominal threshold | tt, 27 C | lowest, any corner | highest, any corner |
|---|---|---|---|---|---|
| 0 | 0 0 0 | 0.900 V | 0.909 V | 0.887 V | 0.933 V |
| 1 | 0 0 1 | 1.000 V | 1.007 V | 0.980 V | 1.033 V |
| 2 | 0 1 0 | 1.100 V | 1.105 V | 1.075 V | 1.131 V |
| 3 | 0 1 1 | 1.200 V | 1.203 V | 1.173 V | 1.229 V |
| 4 | 1 0 0 | 1.300 V | 1.300 V | 1.266 V | 1.325 V |
| 5 | 1 0 1 | 1.400 V | 1.398 V | 1.361 V | 1.424 V |
| 6 | 1 1 0 | 1.500 V | 1.495 V | 1.455 V | 1.519 V |
| 7 | 1 1 1 | 1.600 V | 1.591 V | 1.552 V | 1.614 V |

Thresholds are on the 0.1 V/ms ramp through 1 kOhm with 1 pF on `pg`, over tt, 27 C and 0 and 70 C at each of tt, ss (1.8 V) and ff (1.95 V), with the reference, copier and selector extracted from their layouts (run `ci`: `.ci/run` on a clean clone of the committed tree).

## Operating range

| parameter | range |
|---|---|
| supply, while charging | 0 V up to the final supply |
| supply before a ramp | 0 V with the circuit discharged; the limits on `pg` hold only then. A ramp that starts soon after a power-down fails the specification's 100 mV limit on `pg`, because `pg` and the glitch-free detector's output keep their charge while the supply is at 0 V, longest when cold. No minimum time at 0 V is given. |
| final supply | 1.8 to 1.95 V |
| supply ramp | 0.1 to 10 V/ms |
| temperature | 0 to 70 C |
| load on `pg` | 1 pF |

## Electrical characteristics

Figures are from run `ci` (schematic blocks with the reference, copier and selector extracted) unless named otherwise. Corners are tt at 1.8 V, ss at 1.8 V and ff at 1.95 V, each at 0 and 70 C and tt at 27 C.

| parameter | condition | min | typ | max | source |
|---|---|---|---|---|---|
| threshold error, any code | 0.1 V/ms | -3.0 % (ss, 0 C) | 0.96 % worst at tt, 27 C | +3.7 % (ss, 70 C) | ci, extracted |
| step between adjacent codes | 0.1 V/ms | 90.8 mV | 96 to 98 mV | 99.5 mV | ci, extracted |
| code 4 drift, box method, 0 to 70 C | by process | 0.27 mV/C (ff) | 0.55 mV/C (tt) | 0.86 mV/C (ss) | ci, extracted; the specification's 0.35 mV/C is not met |
| code 4 sigma, mismatch | tt, 27 C, 30 samples | | 10.7 mV | | ci, extracted |
| supply power, `pg` high | 1.8 V, tt, 27 C | | 10.9 nW | | ci, extracted |
| supply power, `pg` high | 1.8 V, ff, 70 C | | | 264 nW | ci, extracted |
| `pg` before the release | 0.1 V/ms | | 0.9 mV | 29 mV (ff, 70 C) | ci, extracted |
| `pg` before the release | 10 V/ms | | 1.1 mV | 3.0 mV (ff, 70 C) | ci, extracted |
| `pg` edges | 0.1, 0.3, 1, 3 and 10 V/ms | 1 | 1 | 1 | ci, extracted |
| release on the 10 V/ms ramp | after the start of the ramp | 0.10 ms (ff, 70 C) | 0.17 ms (tt) | 6.0 ms (code 7, ss, 0 C) | ci, extracted |
| `v2` at 0.846 V on 10 V/ms, share of DC | | 100.1 % (ff, 70 C) | 128 % (tt) | | ci, extracted |
| glitch-free detector trip, rising | DC, 1.8 V | 0.745 V (ss, 0 C) | 0.746 V | 0.752 V (ff, 70 C) | `tb/blocks/gfd_dc.spice`, schematic |
| comparator hysteresis, input | code 4 | 2.5 mV | 2.5 mV | 3.0 mV | `tb/blocks/cmp_dc.spice`, schematic |
| comparator input noise, 1 Hz to 10 MHz | tt, 27 C and ss, 0 C | | 262 uV rms | 268 uV rms | `tb/blocks/cmp_noise.spice`, schematic, an estimate from `.noise` |
| threshold noise at the supply, 0.1 V/ms | any code | 0.70 mV rms (ff, 70 C) | 0.81 to 0.85 mV rms (tt) | | `model` bench, an estimate from `.noise` |
| model against transistors, worst code | 0.1 V/ms | | 0.45 mV (tt, 27 C) | 13.3 mV (ss, 0 C) | `model` bench, extracted |

On the slow ramp every code releases inside its window at every corner and temperature. On fast ramps the release comes late when cold and at 27 C, at a higher supply than the threshold, because the references overshoot and the copies follow them; at 70 C it can come a little below the threshold, inside its window. At 0.3 V/ms at ss, 0 C codes 3 to 7 release up to 4.8 % early, inside their window. When cold the selected copy lags a few millivolts low, which is what sets the drift at ss.

![thresholds](datasheet_thresholds.png)

Threshold less nominal against code at the three corners on the 0.1 V/ms ramp. Transistors from run `ci` (extracted). Model from the `model` bench (`signoff sim signoff/sprowl.toml model --corner C`, the same extracted blocks), which agrees within 0.45 mV at tt, 27 C, 8.5 mV at ff, 70 C and 13.3 mV at ss, 0 C; the specification's row is at tt, where it is met.

![drift](datasheet_drift.png)

Code 4 threshold against temperature at each process, run `ci` (transistors, extracted).

![release](datasheet_release.png)

A release of code 4 on the 0.1 V/ms and 10 V/ms ramps at tt, 27 C, run `ci` (transistors, extracted).

The plots are made by `scripts/datasheet_plots.py` from the run folder that `signoff run signoff/sprowl.toml` leaves and from `model` bench runs, with matplotlib from `requirements-doc.txt` (`make plots`).

## Threshold model

`model/` predicts each code's threshold as D (s(code) + copier error + comparator offset on the ramp), with s(code) = v2 (9 + code)/18, from block simulations of the reference, the copier, the comparator and the divider at the same corner (`doc/model.md`). `make model-sweep` runs it for every code from 0 to 70 C at tt, ss and ff on the schematic netlists: code 4 drifts 0.275 mV/C at tt and 0.534 mV/C at ss by the model. At ff, 27 C the model's own comparator deck saw `pg` chatter at code 5, where the 1 pF load pulls the supply 22 mV down through the bench's 1 kOhm, more than the comparator's hysteresis referred to the supply; that point has no figure.

## Layout

| block | size |
|---|---|
| `sprowl_ref` (two are placed) | 74 um x 72 um |
| `sprowl_mvc` | 131 um x 201 um |
| `sprowl_sel` | 13 um x 7 um |

The comparator, divider, glitch-free detector and output stage are not drawn yet. Their schematics carry estimated wire loads.

![sprowl_ref](layout_sprowl_ref.png) ![sprowl_mvc](layout_sprowl_mvc.png) ![sprowl_sel](layout_sprowl_sel.png)

## Using sprowl in a design

Place one instance, tie the code pins to `vdd` or `vss` for the threshold wanted, and connect `pg` to the gate of the core's power switch. The README shows a deck that includes the IP and its models and runs a ramp. Keep the simulator's gmin at 1e-15 or below and start a transient from 0 V with `uic`.
