# sprowl architecture as built

sprowl holds the core's power switch off while the storage capacitor charges from 0 V and releases it once, when the supply reaches one of eight thresholds (0.9 to 1.6 V in 100 mV steps) set by the pins code2..code0. It follows the glitch-free programmable voltage detector of "Design and Analysis of Ultra-Low Power Glitch-Free Programmable Voltage Detector Based on Multiple Voltage Copier" (Someya et al., IEICE Trans. Electronics, 2017): a programmable detector built on a multiple voltage copier, and a fixed glitch-free detector, joined by a low-threshold NAND.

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

The comparator trips when `vdiv = 3 vdd / 16` rises through the selected copy `s_c = v2 (9 + c) / 18`, so the threshold is `vdd = (16/3) v2 (9 + c) / 18`. With `v2` = 0.3375 V one step is 100 mV at `vdd` and 18.75 mV at the comparator's input. Every ratio comes from identical stacked units, so only `v2` and the comparator's offset set the absolute threshold.

## Blocks

| block | what it is | ports | current at 1.8 V, tt, 27 C |
|---|---|---|---|
| `sprowl_ref` | 2T reference: native `nfet_03v3_nvt` (gate on `vss`, three series devices of 3 x W = 3 um, L = 0.8 um) over a diode-connected `nfet_01v8` (204 units of W = 0.42 um, L = 0.3 um), and one stacked copy of the native. `v2` is about twice `vb` less the copy's body effect. The narrow, short diode units carry a corner shift close to the native's, so `v2` moves only -0.5 % at ss and -0.1 % at ff, and the series natives put the zero-TC point at 0.3375 V. | vdd vss v2 vb | 1.75 nA |
| `sprowl_mvc` | Multiple voltage copier. Ladder of 18 identical diode-connected `pfet_01v8_lvt` units (4 x W = 8 um, L = 2 um) from `v2` to `vss`, each in its own n-well on its source, taps t1..t17. Column of `nfet_01v8_lvt` devices (20 x W = 20 um, L = 0.5 um), each in its own p-well and deep n-well tied to its source: the setter M0 (gate and source on `vss`, drain c1) sees VGS = 0 and one step of VDS, as does every follower M_k (gate t_k, source c_k). The top device (gate on t17, source c17, drain `vdd`) is scaled to about (1 - exp(-s)) of a follower so that its saturated current matches the column's. Copies c9..c16 are s0..s7. | vdd vss v2 s0..s7 | ladder 16 pA, column 108 pA |
| `sprowl_sel` | 8:1 binary tree of 14 `nfet_01v8` pass switches (W = 0.42 um, L = 0.15 um), code pins on the gates, three inverters for the complements. | vdd vss code2 code1 code0 s0..s7 vsel | 1 pA |
| `sprowl_div` | 16 identical diode-connected `pfet_01v8_lvt` units (W = 24 um, L = 10 um) in their own n-wells, `vdiv` three units above `vss`. Kit MIM capacitors hold the ratio on a ramp: 4.0 pF and 17.2 pF across the halves, and a small one from `vdd` to every internal node for its well charge. | vdd vss vdiv | 68 pA |
| `sprowl_cmp` | Subthreshold comparator: `pfet_01v8_lvt` input pair (`vdiv` on +, `vsel` on -), `nfet_01v8` diode loads with a half-size cross-coupled pair, a second stage comparing both load currents through an lvt mirror, a sense stage, a `vb`-fed hysteresis current (0.55 mV at the input) and two inverters. Every bias is a copy of the reference's diode current through `vb`. | vdd vss vdiv vsel vb out1 | 1.76 nA |
| `sprowl_gfd` | Glitch-free detector: two series `pfet_01v8_hvt` pull-ups (gates on `vss`) against a native-over-diode sink, with 35 mV of hysteresis and two inverters. Trips at 0.745 to 0.752 V at every corner. | vdd vss out2 | 0.11 nA |
| `sprowl_out` | Low-threshold NAND: high-threshold devices plus a `pfet_01v8_lvt` pull-up on out2 that leaks far more than the NMOS stack at 0 V, so `pgb` follows `vdd`; an lvt inverter drives the 1 pF gate. `pg = out1 and out2`. | vdd vss out1 out2 pg | 6 pA |
| `sprowl` | Top level, wiring and estimated wire loads only. | vdd vss code2 code1 code0 pg | about 3.8 nA |

Code pins are tied to `vdd` or `vss` on the board and ramp with the supply.

## Operating sequence from 0 V

1. Below about 0.75 V `out2` is low, the NAND's lvt pull-up holds `pgb` at `vdd`, and `pg` stays near 0 V.
2. Above the glitch-free trip `out2` is high and `out1` must stay low, which needs the selected copy above `vdiv` at every instant. The reference starts within tens of microseconds. The ladder and the column settle through their own currents, so the copies are ready only where those currents are large enough (see the pending list).
3. At the selected threshold `out1` rises, the comparator's hysteresis holds it, and `pg` makes one rising edge.
4. Settled, with `pg` high, the whole IP draws about 3.8 nA (6.8 nW) at tt, 27 C.

## Changes from the reviewed plan

| change | why |
|---|---|
| `v2` = 0.3375 V and D = 16/3 | The 2T core with one stacked copy has its zero-TC point near 0.34 V once the diode is made of narrow, short units, which also cancel the native's corner shift (see `doc/ref_tc.md`). D follows from D v2 = 1.8 V. |
| Reference devices as series and parallel units | Series natives lower W/L for the zero-TC point, parallel units reduce mismatch (sigma of `v2` 4.0 to 2.1 mV). |
| Column of `nfet_01v8_lvt` with one deep n-well a follower, tied to its source | VGS = 0 current of `nfet_01v8` is femtoamps. A deep n-well on `vdd` injects C dV/dt into every copy on the ramp; a shared deep n-well on a copy cannot be simulated with the kit's junction diode between two signal nodes. |
| Top device gate on t17, width scaled | Its error decays down the column only by about half a stage; the scaled width matches its saturated current to the column's. On `v2` its overlap coupled the ramp into the reference. |
| Selector of NMOS pass switches only | The copies sit at 0.17 to 0.30 V, where a PMOS never conducts, and the PMOS junctions pushed 0.1 to 1 pA into each copy. |
| Glitch-free detector from `pfet_01v8_hvt` against a native-over-diode sink | The planned `pfet_01v8` over `pfet_01v8_lvt` pair tripped from 0.54 V (ss, 0 C) to 0.82 V (ff, 70 C) because the kit shifts the lvt threshold by 0.09 V a corner. |
| MIM capacitors from `vdd` to each internal divider node | MIMs across the halves alone left the internal nodes lagging up to 10 % on a ramp. |
