# sprowl architecture as built

sprowl holds the core's power switch off while the storage capacitor charges from 0 V and releases it once, when the supply reaches one of eight thresholds (0.9 to 1.6 V in 100 mV steps) set by the pins code2..code0. It follows the glitch-free programmable voltage detector of "Design and Analysis of Ultra-Low Power Glitch-Free Programmable Voltage Detector Based on Multiple Voltage Copier" (Someya et al., IEICE Trans. Electronics, 2017): a programmable detector built on a multiple voltage copier (section 3), and a fixed glitch-free detector (section 4), joined by a low-threshold NAND.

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

The comparator trips when `vdiv = 5 vdd / 18` rises through the selected copy `s_c = v2 (9 + c) / 18`, so the threshold is `vdd = 3.6 v2 (9 + c) / 18`. With `v2` = 0.500 V one step is 100 mV at `vdd` and 27.8 mV at the comparator's input. Every ratio comes from identical stacked units, so only `v2`, the copier's error and the comparator's offset set the absolute threshold.

## Blocks

Currents are from operating points of the schematic blocks at 1.8 V, tt, 27 C (`build/debug` decks run by `scripts/block.py`, not kept), and the comparator's from `tb/blocks/cmp_power.spice` (its own supply only, with `out1` high).

| block | what it is | ports | current at 1.8 V, tt, 27 C |
|---|---|---|---|
| `sprowl_ref` | 2T reference. A native `nfet_03v3_nvt` with its gate on `vss` (nine in series, each 4 x W = 7.5 um, L = 0.8 um) over a diode of four series levels of 304 `nfet_01v8` units (W = 0.42 um, L = 0.3 um) gives `vb`. Two stacked copies of the native give `v1` and `v2`, and a three-unit native cascode holds the top copy's drain. A MIM-fed native kicks `v1` at power-up. `v2` = 500.2 mV. Drawn, diode levels in common centroid. | vdd vss v2 vb | 0.98 nA each |
| `sprowl_mvc` | Multiple voltage copier, typed out by `scripts/mvc_netlist.py`. A ladder of 18 diode-connected `nfet_01v8_lvt` units (W = 32 um, L = 2 um) from `v2` to `vss` gives taps t1..t17. An anchored column of `nfet_01v8_lvt` (4 x W = 10 um, L = 0.5 um): the setter at the bottom sees VGS = 0 and one step of VDS, as every follower does, so each copy sits one VGS = 0 drop below its tap. A narrower top follower on `v2` under a native cascode closes the column. Every unit sits in its own p-well on its source, all in one deep n-well on `v2b`. Each tap and copy has a MIM to `v2b` and one to `vss` in its ratio, trimmed on the extracted layout. Copies c9..c16 are s0..s7. Drawn. | vdd vss v2 v2b s0..s7, and the inner nodes t1..t17, c1..c8, c17, c18 for its junctions | ladder 12 pA (from `v2`), column 14 pA |
| `sprowl_mvc_wells` | The copier's p-well and deep n-well junctions with their drawn areas and perimeters, typed out with the copier. Magic extracts no well junction and LVS cannot match one inside a drawn cell, so they form a cell of their own beside it. | vss v2b and the copier's inner nodes | leakage only |
| `sprowl_sel` | 8:1 binary tree of 14 `nfet_01v8_lvt` pass switches (W = 0.42 um, L = 0.15 um), code pins on the gates, three inverters for the complements. Drawn. | vdd vss code2 code1 code0 s0..s7 vsel | under 2 pA |
| `sprowl_div` | 18 identical diode-connected `pfet_01v8_lvt` units (3 x W = 21.1 um, L = 7.1 um), each in its own n-well on its source, `vdiv` five units above `vss`. MIMs across the halves (5.0 and 12.85 pF) and from `vdd` to every internal node hold the ratio on a ramp. | vdd vss vdiv | 0.19 nA |
| `sprowl_cmp` | Subthreshold comparator. `nfet_01v8_lvt` input pair (4 x W = 5 um, L = 1 um) in the substrate, native cascodes, `pfet_01v8` current-source loads with a common-mode loop, and a ramp-lead path that mirrors the current of a small MIM on `vdiv` into the first stage to cancel most of its lag on a ramp. A bump circuit and a cross-coupled latch give the hysteresis, and a sense stage and two inverters drive `out1`. Every bias is a copy of the reference's diode unit through `vb`. | vdd vss vdiv vsel vb out1 | 3.6 nA |
| `sprowl_gfd` | Glitch-free detector: two series `pfet_01v8_hvt` pull-ups (gates on `vss`) against a native-over-diode sink, with hysteresis. A start-up hold then charges a small MIM from eight copies of `vbb`'s unit current before `out2` rises, so that `out2` waits for the copier where the reference is slow. | vdd vss vb out2 | 0.30 nA |
| `sprowl_out` | Low-threshold NAND of out1 and out2 and an lvt inverter driving the 1 pF switch gate. | vdd vss out1 out2 pg | 6 pA |
| `sprowl` | Top level: the blocks, the copier's junction cell, the selector's n-well junction and estimated wire loads between blocks. | vdd vss code2 code1 code0 pg | see the power bench |

Code pins are tied to `vdd` or `vss` on the board and ramp with the supply. There is no clocked or synthesised logic. The NAND, the code inverters and the glitch-free detector's buffers are transistor circuits inside analog blocks, so no OpenROAD flow, Icarus reset test or logic fault applies.

Two identical references feed the IP. `v2` drives only the ladder's top and the top follower's gate, so it carries a light load and starts fast. `v2b` charges the copier's deep n-well and its ratio capacitors, several picofarads, whose charge would otherwise pull `v2` late on a fast ramp. The glitch-free detector's hold timer runs from `vbb`, so its delay grows where `v2b` is slowest to charge.

## Operating sequence from 0 V

1. Below about 0.75 V `out2` is low, the NAND's lvt pull-up holds `pgb` at `vdd`, and `pg` stays near 0 V.
2. While the supply rises, the ratio capacitors hold every tap and copy at its share of `v2b`, so the copies follow the references even where the ladder and column carry picoamps. The selector's lvt switches conduct from about 0.45 V, before the comparator is biased.
3. Above the glitch-free trip the hold timer runs for 0.4 ms at ss, 0 C, 0.1 ms at tt, 0 C and about 10 us at tt, 27 C, and then `out2` rises.
4. At the selected threshold `out1` rises, the hysteresis holds it, and `pg` makes one rising edge.

## Changes from the reviewed plan

| change | why |
|---|---|
| `v2` = 0.500 V and D = 3.6 | Two stacked native copies with a cascode (S3, S4 of the review): every input error counts 3.6 times at `vdd` instead of 5.3, and `v2` holds within 0.1 % from 0.75 to 1.95 V. |
| NMOS ladder and column in one deep n-well on `v2b` | A PMOS ladder grows 159 times at ff, 70 C and pulled `v2` down, and one deep n-well a follower leaked 20 pA each at 70 C (S2). One shared well leaks far less, and on a reference node it rises with the taps instead of pushing charge into them (T2). |
| Ratio MIMs from `v2b` to every tap and copy | The ladder and column carry 1 pA at ss, 0 C and cannot follow a ramp by themselves (S1). The capacitors hold each node at its share on any ramp, and trims from a ramp run at tt, 27 C absorb the p-well junctions. |
| A second reference for `v2b` | The ratio capacitors and the deep n-well drew their ramp charge from `v2`, which was late at ss, 0 C (T3). |
| Start-up hold in the glitch-free detector, biased from `vbb` | On the fast ramp at ss, 0 C `v2b` needs about 0.4 ms to charge the capacitors, and the copies lag low until it has. |
| Selector of `nfet_01v8_lvt` switches | They conduct before the comparator is biased, so `vsel` never floats (S7). |
| Comparator with an NMOS input pair in the substrate and a ramp-lead path | The input gates' charge then depends on their own voltage, the offset is 2.2 mV at the input (S5), and the delay on the 0.1 V/ms ramp is 0.8 to 1.3 mV at the input at every corner (S6, T4). |
| Small comparator input pair (20 um^2 a side) | With 80 um^2 a side the gate charge that the selected copy gives up when the selector connects left the copies 22 mV low at ss, 0 C, which the column takes milliseconds to restore. |
| Divider of 18 units tapped at 5 | D = 3.6 from identical units. |

## Layout

`sprowl_ref`, `sprowl_mvc` and `sprowl_sel` are drawn in Magic from the kit's device generators by one Tcl script each (`layout/`), with straight wires and no router. Each has a configuration of kind analog (`signoff/sprowl_ref.toml`, `signoff/sprowl_mvc.toml`, `signoff/sprowl_sel.toml`) with DRC in Magic and KLayout, LVS in Netgen, capacitance extraction and one row on the block alone. The whole-IP rows of `signoff/sprowl.toml` simulate their extracted netlists, the reference's with its parallel units merged (`scripts/merge_parallel.py`).

| block | size | matching |
|---|---|---|
| `sprowl_ref` | 74 um x 72 um | the four diode levels in a 4 x 16 array, common centroid on both axes, dummies at the row ends; the natives of the three stacks interdigitated |
| `sprowl_mvc` | 131 um x 189 um | ladder and column units each in order in one row, dummies at both ends, follower k over ladder unit k; MIMs in tiers over the devices |
| `sprowl_sel` | 13 um x 7 um | none needed |

![sprowl_ref](layout_sprowl_ref.png) ![sprowl_mvc](layout_sprowl_mvc.png) ![sprowl_sel](layout_sprowl_sel.png)

The pictures are made by `make layout-png` (`scripts/layout_png.py`) from the GDS that `make layout` writes.

## Model

`model/` predicts each threshold from four block measurements at the same corner: `v2`, the copier's error for each code, the comparator's offset on the 0.1 V/ms ramp (which carries its delay) and the divider's ratio, with a noise estimate from `.noise` given beside it. The `model` bench of `signoff/sprowl.toml` runs those block decks (`tb/model/`) and the whole IP on the same ramp and prints the largest difference (`doc/model.md`).
