# Design notes

Each block's failures met on the way, with their cause and fix, and the points still open. Figures are from the schematic at the corner named, from the block decks in `tb/blocks/` unless another run is named.

## Second build

The second build follows the review of the first (S1 to S9, T1 to T5 in `doc/design_review.rst`): `v2` near 0.5 V, an NMOS copier in one deep n-well with ratio capacitors, a second reference, a start-up hold and a new comparator.

### sprowl_ref

Nine natives in series (each 4 x W = 7.5 um, L = 0.8 um) over four series levels of 304 diode units give `vb`, and two stacked nine-native copies give `v1` and `v2`, with a three-unit native cascode on the top copy. `make ref-tc` (`doc/ref_tc.md`) gives 500.22 mV at tt, 27 C, box drift 0.021, 0.023 and 0.012 mV/C at tt, ss and ff, and at most 0.071 % from 0.75 to 1.95 V. It draws 0.97 nA at tt, 27 C, 0.069 nA at ss, 0 C and 16.7 nA at ff, 70 C. A 30-sample run at tt (`tb/blocks/ref_mismatch.spice`) gives a `v2` sigma of 0.89 mV.

**Zero-TC point.** With single diode units the zero-TC point sat well below 0.5 V. Chains of four units in series with their gates on `vb` keep the narrow units' corner shift, carry the same current with 16 times the area, and raise the zero-TC point to 0.5 V.

**Start-up at ss, 0 C on 10 V/ms.** The 70 pA core could not charge its own gates while the supply rose, and `v2` missed the start-up row. A 25 um^2 MIM from `vdd` now lifts a small node that turns on a native into `v1`, and a long sink on `v2` turns it off once `v2` is up. The kick overshoots `v2` by up to 91 mV on fast ramps, which errs late.

### sprowl_mvc

`scripts/mvc_netlist.py` types out the block. An 18-unit ladder of diode-connected `nfet_01v8_lvt` (W = 32 um, L = 2 um) carries 12 pA at tt, 27 C and 1.0 pA at ss, 0 C, and the column of `nfet_01v8_lvt` (4 x W = 10 um, L = 0.5 um) 14 pA and 1.0 pA. Both are the same device type, so their ratio holds over corners. Every p-well sits on its own source inside one deep n-well on `v2b`. Each tap and copy has a MIM to `v2b` and one to `vss` in its share, less its p-well junction, with trims from `make mvc-trim` (a ramp at tt, 27 C).

| case | figure | run |
|---|---|---|
| settled copy less its share of `v2`, code 4, 1.8 V | +0.05 mV at tt, 27 C; +0.13 mV at ss, 0 C; +1.39 mV at ff, 70 C | `build/debug` operating point, `scripts/block.py` |
| selected copy less its DC value at 0.94 of each threshold, 0.1 V/ms | see `copy_lag_code*_mv` of `ramp_slow` in `signoff/pending` and the README | `signoff run` |

**Kit junction diode between two signal nodes.** The kit's pw2dn carries a series resistance of 900e-12, which ngspice turns into an internal node of about 1e11 S. Between a p-well on a copy and a deep n-well on a reference node, round-off gave tens of microamps of false current and false operating points. `scripts/junctions.py` copies the kit's model with `rs = 0` and every other parameter unchanged into `build/models/sprowl_junctions.spice` as `sprowl_pw2dn`, which the copier uses for every p-well. The outer p-wells on `vss` keep the kit's own diode.

**Deep n-well on `v2`.** With the shared deep n-well and the ratio capacitors on `v2`, the reference had to charge several picofarads at power-up, and `v2` at 0.846 V on the 10 V/ms ramp fell short of the start-up row at ss, 0 C. They moved to a second, identical reference (`v2b`). `v2` now carries only the ladder and one gate.

**Top follower driven from c18.** Closing the column with the top follower's gate on the ladder's top tap kicked `v2` up by 200 mV on the fast ramp through the gate overlap of a wide device. The top follower now sits under a native cascode whose gate is on `v2`, so its drain stays near `v2` + 0.2 V while `vdd` ramps.

**Strong top follower weak when cold.** A top device as wide as the followers pushed every copy up by its DIBL at tt and carried too little at ss, 0 C to pull a low column up. Its width is scaled (2 x W = 11 um) to the current that it must carry when saturated, and the cascode removes the DIBL.

**Copies pulled low by the comparator's input gate.** When the selector starts to conduct (about 0.45 V), the comparator's input gate, which sits near 0 V, takes its charge from the selected copy. With an input pair of 80 um^2 a side the copies were 11 mV low at 1.2 V at tt, 0 C and 22 mV low at ss, 0 C on the 0.1 V/ms ramp, because the column restores that charge at about 1 pA, and codes 0 to 3 released early at ss, 0 C (threshold error 7.8 %). We tried giving every copy its own input device and steering the tail through the selector instead, so that each gate is a fixed load that the ratio capacitors include. The unselected devices' floating sources then moved with the supply and coupled into every copy: copies 31 to 46 mV high at tt, 27 C (`make mvc-trim`). That was dropped. The input pair is now 20 um^2 a side (4 x W = 5 um, L = 1 um), which leaves the copies 3.4 mV low at tt, 0 C and 6 to 8 mV low at ss, 0 C at 0.94 of each threshold, and every code releases inside its window at ss, 0 C (2.8 % worst). The lag is still low, against the rule that a copy that has not settled must lie high.

**Trims on the extracted copier.** The drawn copier carries 10 to 83 fF of wiring to `vss` and 7 to 41 fF to `v2b` a node, against 1 to 2 fF estimated. With the trims from the schematic its copies ran 1.6 to 4.9 mV low at 0.94 of each threshold at tt, 27 C in the whole IP. `make mvc-trim` now draws and extracts the copier on every pass and trims on that netlist: within +0.3 to -0.6 mV on the taps and +1.0 to -0.6 mV on the copies after six passes. The first passes left the trims half-written when a MIM fell under the smallest size, which repeated the same step on the next pass; the script now restores them, and a node's total grows where its trim needs the room.

**Junctions in a drawn cell.** LVS finds no well junction in Magic's extraction, so a junction diode in the drawn cell's schematic fails it, and the project's `sprowl_pw2dn` counts as an ideal element there. The copier's junctions moved to a cell of their own, `sprowl_mvc_wells` (typed out by the same script), which the top level places beside the copier on its inner nodes. `make layout` checks its areas and perimeters against the drawn wells within 1 %.

### sprowl_sel

The 8:1 tree of `nfet_01v8_lvt` switches is drawn (`layout/sprowl_sel.tcl`, 13.0 um by 7.0 um). LVS cannot match a junction diode inside a drawn cell, because Magic extracts none, so the inverters' n-well junction moved to `spice/sprowl.spice` with its drawn area and perimeter, which the layout script writes to `build/layout/sprowl_sel.wells`.

### sprowl_ref as drawn

The layout (74 um by 72 um) places the four diode levels as a 4 x 16 array in which every level takes a common centroid on both axes, and the nine natives of each stack interdigitated. Magic extracts the 1216 diode units one a device, 1400 devices a reference, which made a block run six times slower and a whole-IP run with two references out of reach in CI. `scripts/merge_parallel.py` merges the units that share their nets and size back into one instance each, as the schematic writes them, and keeps every capacitance that Magic extracted. The whole-IP rows simulate that netlist. The reference's `vb` carries about 400 fF of wiring, so at ss, 0 C it settles 0.24 to 0.48 ms later on the 1 to 10 V/ms ramps than the schematic and overshoots by up to 77 mV instead of 54 mV (`tb/blocks/ref_startup.spice`, run by hand on both netlists).

### sprowl_div

18 diode-connected `pfet_01v8_lvt` units (3 x W = 21.1 um, L = 7.1 um) tapped at 5 give `vdiv = 5 vdd / 18`, with 5.0 pF and 12.85 pF across the halves and a MIM from `vdd` to each internal node. It draws 186 pA at tt, 27 C and 15 nA at ff, 70 C at 1.8 V. The ratio sigma is 0.28 % (3.6 mV at `vdd` for code 4).

**Open.** On the 0.1 V/ms ramp the ratio is 0.32 % low at 0.9 V at ss, 0 C and 0.54 % low at tt, 70 C, and at 70 C the n-well leakage pulls the DC ratio 0.44 % low at 0.9 V. Both make the release late by up to 5 mV at `vdd` and stay inside the threshold budget.

### sprowl_cmp

An `nfet_01v8_lvt` input pair in the substrate feeds native cascodes and `pfet_01v8` current-source loads under a common-mode loop. A small MIM on `vdiv` feeds a mirror into the first stage, so the stage sees the ramp's current as a rising input would and most of its lag on a ramp cancels at every corner. A bump circuit on the first stage's outputs steers current into a cross-coupled latch near balance, which gives the hysteresis. The tail is 160 units of the reference's diode unit.

| figure | tt, 27 C | ss, 0 C | ff, 70 C | deck |
|---|---|---|---|---|
| trip error on the 0.1 V/ms ramp, at the input | +0.84 mV | +1.28 mV | +0.99 mV | `cmp_ramp.spice` |
| hysteresis at the input, code 4 | 2.53 mV | 2.71 mV | 3.03 mV | `cmp_dc.spice` |
| input noise, 1 Hz to 10 MHz | 262 uV | 268 uV | | `cmp_noise.spice` |
| offset sigma, 30 samples at tt | 2.20 mV | | | `cmp_mismatch.spice` |
| current with out1 high, 1.8 V | 3.6 nA | | | `cmp_power.spice` |

**Bias for 15.9 pA units.** The reference's diode unit carries 13.5 pA at tt, 27 C and 0.98 pA at ss, 0 C, more than the first build's. The unit counts were kept, so the comparator draws 3.6 nA at tt, 27 C rather than the 3 nA aimed at.

**Offset against input charge.** 80 um^2 a side gave an offset sigma of 1.46 mV at the input, but pulled the copies low at power-up (see `sprowl_mvc`). 20 um^2 a side gives 2.20 mV.

### sprowl_gfd

The detector of the first build is unchanged. A start-up hold follows it: eight copies of `vbb`'s diode unit, mirrored by a `pfet_01v8` pair, charge a 2.25 um^2 MIM once the detector trips, and `out2` rises when that node passes the buffer's threshold. The hold is 0.39 ms at ss, 0 C, 0.12 ms at tt, 0 C, 11 us at tt, 27 C and nearly nothing at 70 C. It tracks the time that `v2b` needs to charge the copier's capacitors after a fast ramp, because both come from the same kind of reference.

**An lvt mirror leaked at ff, 70 C.** A `pfet_01v8_lvt` mirror leaked more than the eight units carry at ff, 70 C and ended the hold at once. The mirror is `pfet_01v8`.

## Rows still open

### drift (code 4, 0.35 mV/C)

The cold end sits low because the copies lag low when cold (S1), and the hot end sits high because the divider's n-well leakage pulls `vdiv` low and the p-well leakage pushes the taps up at 70 C.

| attempt | change | figure | run |
|---|---|---|---|
| 1 | input pair of 80 um^2 a side | copies 11 mV low at tt, 0 C and 22 mV low at ss, 0 C; codes 0 to 3 early at ss, 0 C (7.8 %), drift not run | `signoff sim ... ramp_slow` at tt and ss_cold |
| 2 | input pair of 20 um^2 a side | 0.41 mV/C at tt, 0.82 at ss_cold, 0.17 at ff_hot | `signoff run`, schematic (full1) |
| 3 | s0 to s7 with four times the ratio capacitance (2.4 pF) | code 4 copy at 1.2 V on the ramp 4.6 mV low at ss, 0 C (7.5 mV before) and 3.2 mV low at tt, 0 C (3.4 mV); not enough for 0.35 mV/C at ss, so dropped for its area and `v2b` load | code 4 alone, whole IP, `scripts/block.py` |
| 4 | a MIM from `v2b` to `vsel` that precharges the comparator's input to the mid-code share | code 4 at ss, 0 C 5.2 mV high, but code 0 24 mV high and code 7 6 mV low: the charge moved depends on the code, so dropped | codes 0, 4 and 7 alone, whole IP, `scripts/block.py` |
| 5 | trims on the extracted copier | 0.55 mV/C at tt, 0.86 at ss_cold and 0.27 at ff_hot with the drawn blocks extracted (ci); 0.25 mV/C at tt with every block as schematic (`signoff sim ... drift --corner tt --schematic`) | `signoff run`, extracted (ci) |

What would close it: a selector that cannot take charge from the copy (a precharge that follows the selected share, or an input stage whose gate is part of every copy's ratio, without the moving sources that sank the try in `sprowl_mvc` above), and a divider with less n-well per unit of current.

### Crossings of process and capacitor corners

`make crossings` (`doc/crossings.md`) runs every block's shortest bench with slow devices and low capacitance at 0 C and with fast devices and high capacitance at 70 C, both at 1.8 V. With ss devices and low capacitance the copier's copies sit 8.9 mV high at 0.94 of their thresholds and the divider's ratio is 0.9 % low on the ramp, because the MIMs shrink against the junctions whose charge they were trimmed to cancel. Both errors make the release late, and the whole IP (every block as schematic) still meets every row of the slow ramp there: 1.88 % worst threshold error, where the cold lag of the copies and these two errors partly cancel. The case stays listed in `signoff/pending`.

### Supply dip at the release

The model's comparator deck, with `vsel` held ideal, made three `pg` transitions at code 5 at ff, 27 C (`make model-sweep`): the output stage charges the 1 pF load through the bench's 1 kOhm and pulls the supply 22 mV down, about 6 mV at `vdiv`, more than the 2.5 mV of hysteresis. The whole IP makes one edge at every sign-off corner and temperature, where the copies do not sit still against the supply, but ff at 27 C is not one of them, so this stays open.

## Benches

**DC sweeps under the sign-off's options.** With the sign-off's ngspice settings every DC point of the whole IP needs gmin stepping, about 3 s a point. The probe sweeps of `ramp_slow` and `startup` are kept to 11 points.

**A seed in a sign-off deck.** The stall deck first set its own seed for the noise source. signoff refuses `setseed` in a deck, because it seeds every sample itself.

## First build

The notes below are from the first build (`v2` = 0.3375 V, PMOS ladder, one deep n-well a follower). They stay as the record of what failed there.

### sprowl_ref (first build)

The reference is the 2T cell of the multiple-voltage-copier paper (section 3.1) built from a native `nfet_03v3_nvt` with its gate on `vss` over a diode-connected `nfet_01v8`, plus one stacked copy of the native that gives `v2` at about twice `vb`. The core native and its copy are each three natives in series, every one made of three W = 3 um, L = 0.8 um units. The diode is 204 units of W = 0.42 um, L = 0.3 um. It draws 1.75 nA at 1.8 V, tt, 27 C.

### Results

From `make ref-tc` (loaded by `sprowl_mvc` and `sprowl_sel`, 1.8 V) and `tb/blocks/ref_startup.spice` (10 V/ms through 1 kOhm):

| corner | v2 at 27 C (mV) | box drift of v2 (mV/C) | v2 at 0.846 V on 10 V/ms (% of DC) |
|---|---|---|---|
| tt | 337.80 | 0.043 | 100.6 |
| ss (start-up at 0 C) | 336.17 | 0.029 | 108.8, peak 93 mV above DC |
| ff (start-up at 70 C) | 337.44 | 0.074 | 100.2 |

Over the three corners and 0 to 70 C, `v2` spans 333.6 to 338.8 mV (1.5 %). A 30-sample mismatch run at tt (`tt_mm`) gives a `v2` sigma of 2.1 mV, which is 7.9 mV at `vdd` for code 4.

### Failures met on the way

**Zero-TC point too high.** The first cut (two natives, 128 diode units of L = 0.25 um) gave 336.4 mV but a box drift of 0.080 mV/C at tt, because its zero-TC point sits near 357 mV. A sweep of diode count, diode length and native count and length showed that L = 0.3 um units balance ss against ff best (ss -0.5 %, ff +0.1 %) and that three natives in series bring the zero-TC point down to about 340 mV. The diode count then sets the level.

**Mismatch.** The first cut has a `v2` sigma of 4.0 mV (15.5 mV at `vdd` for code 4, the whole specification limit). The kit scales the threshold mismatch of narrow, short `nfet_01v8` units by the same geometry factor that gives them their large corner shift, so the units that cancel the native's process shift also mismatch about three times worse than their area suggests. A sensitivity run showed the lower native of the copy (0.69 mV per mV) and the diode (0.72) dominate. We tripled every device as parallel units, which keeps all ratios and halves the sigma, at three times the current.

**Ladder load when fast and hot.** The PMOS ladder carries 16 pA at tt, 27 C but 2.1 nA at ff, 70 C, a spread far wider than the reference's. With a single-size reference (about 10 nA at ff, 70 C) it pulled `v2` down by 6 to 8 mV at 70 C and the ff box drift reached 0.15 mV/C. The tripled reference brings it to 0.074 mV/C, which is still most of the drift budget at ff.

**Start-up overshoot.** With the copier's top device on `v2` (L = 2 um, W = 184 um), its gate-drain overlap coupled the 10 V/ms ramp into `v2`, which only the reference's own current can pull down. `v2` reached 112 % of its DC value at 0.846 V at tt and 125 % at ss, 0 C. Moving that gate to t17 and shrinking the device fixed tt and ff. At ss, 0 C the copier's gate charge still reaches `v2` through the ladder and `v2` overshoots by 93 mV, settling within about 1 ms. It passes the start-up row, which has only a lower bound, and it errs on the late side.

### sprowl_mvc

The copier divides `v2` with a ladder of 18 diode-connected `pfet_01v8_lvt` units, each in its own n-well tied to its source, and copies every tap onto a column of `nfet_01v8_lvt` followers that is anchored at `vss` (section 3.2 of the multiple-voltage-copier paper). The setter M0 has its gate and source on `vss`, so it sees VGS = 0 and the same one-step VDS (18.75 mV) as every follower, and each copy sits exactly one VGS = 0 drop below its tap. Copies c9 to c16 are `s0` to `s7`.

| part | device | size | reason |
|---|---|---|---|
| ladder unit | `pfet_01v8_lvt` | 4 x W = 8 um, L = 2 um | WL = 64 um^2 for the tap mismatch, W/L = 16 for settling at tt |
| setter and followers | `nfet_01v8_lvt` | 20 x W = 20 um, L = 0.5 um | 108 pA at tt with the most current per deep n-well area; 0.5 mV threshold sigma each |
| top device | `nfet_01v8_lvt`, gate on t17 | 6 x W = 20 um, L = 0.5 um | about (1 - exp(-s)) of a follower, trimmed for DIBL at 1.48 V |

Every follower sits in a deep n-well of its own, tied to its p-well and source. Its p-well junction then never moves, so it injects nothing on a ramp, and the deep n-well to substrate junction (about 120 fF) loads the copy instead.

### Results

Settled at 1.8 V with `sprowl_sel` as load, code 4 (`tb/blocks/mvc_dc.spice`, `make copier-sweep`):

| corner | column (pA) | ladder (pA) | copy less tap, s0 to s7 (mV) |
|---|---|---|---|
| tt, 27 C | 108 | 16 | -0.19 to -0.08, worst -0.23 |
| tt, 0 C | 17 | | -0.01 to +0.03 |
| tt, 70 C | 1081 | | -5.7 to -8.4 |
| ss, 0 C | 7.8 | 0.11 | +0.13 to +0.27 |
| ff, 70 C | 2015 | 2126 | -3.2 to -4.5 |

On the ramps (`tb/blocks/mvc_ramp_slow.spice`, `tb/blocks/mvc_ramp_fast.spice`):

| case | tt, 27 C | ss, 0 C | ff, 70 C |
|---|---|---|---|
| 0.1 V/ms, s0 less DC at 0.846 V (mV) | +3.3 | -129 | +0.03 |
| 0.1 V/ms, s7 less DC at 0.846 V (mV) | +2.7 | -74 | +0.03 |
| 10 V/ms, lowest copy less vdd/D in any code's window (mV) | -168 | -199 | -2.9 |

A 30-sample mismatch run at tt gives, at `vdd` for code 4, 4.5 mV from the ladder and 3.3 mV from the column.

### Failures met on the way

**Kit junction diodes between two signal nodes.** Every kit junction diode carries a series resistance of 900e-12 per unit area, which ngspice places in the diode as an internal node of about 1e11 S. With the anode on `vss` this is harmless, but between two signal nodes round-off alone gives tens of microamps of false current (61 uA at 1 V on a p-well diode held by two sources). A shared deep n-well on c17 or on `v2` then gave false operating points with every copy below ground, or a transient that stalled at 0.4 us. A p-well diode with both ends on one node broke KCL the same way. We gave each follower its own deep n-well on its source and left out the zero-bias p-well junction, so only diodes with their anode on `vss` remain. A shared deep n-well would leak about ten times less when hot, but it cannot be simulated with the kit's diode.

**Deep n-well on vdd.** To check the injection on a ramp, we replaced each copy's substrate junction with 160 fF from `vdd`, the p-well junction's measured capacitance. At 0.846 V on the 0.1 V/ms ramp, `s0` was 201 mV above its DC value at tt and 507 mV above at ss, 0 C.

**Slow column.** A first column of 50 um wide, 1 um long devices (9 pA, 6 fF of deep n-well per pA) left `s7` 15 mV low at 0.846 V on the slow ramp at tt. A uniform lag of all copies relaxes only through the two ends of the chain. L = 0.5 um and 400 um units reach 1.1 fF per pA.

**Top device on v2.** The predicted width ratio of 0.31 needed trimming to 0.2 at L = 1 um because of DIBL at 1.48 V, which we did by simulation. On `v2` its gate overlap coupled the supply ramp into the reference (see the `sprowl_ref` notes). On t17 the copy errors stay within 0.25 mV from 0 to 27 C, but the slow-ramp lag at tt grew from +0.5 and -1.2 mV to +3.3 and +2.7 mV at `s0` and `s7`.

**Ladder mismatch.** Units of W = L = 1 um give a t13 sigma of 5.3 mV, which is 28 mV at `vdd` for code 4. WL = 64 um^2 brings it to 0.85 mV.

**Open at 70 C.** Each follower's deep n-well leaks about 20 pA into the substrate at 70 C (330 pA in all) against 1.08 nA of column current, and the leak accumulates up the column. Doubling the column only improves `s7` from -8.4 to -6.3 mV, because the deep n-well grows with it.

**Open on the fast ramp and at ss, 0 C.** The ladder at ss, 0 C carries 0.1 pA and is still 128 mV low at 0.846 V on the slow ramp. On the 10 V/ms ramp, t9 is at only 9 % of its 1 ms value when `vdd` passes 0.846 V at tt. Each copy couples to its tap through about 0.5 pF of follower gate, so a lagging copy holds its tap down. Graded MIM capacitors on the ladder (C0 = 1 pF plus 30 fF k(k+1)/2, 47 pF in all) raised t9 to 60 % at tt, but every copy still lagged at least 30 mV below `vdd/D` and `v2` at 0.846 V fell to 97.8 % at ss, 0 C.

### sprowl_sel

The selector is an 8:1 binary tree of NMOS switches (three levels, 14 switches) with the code pins on the gates and three inverters for the complements. Level 1 takes code0, level 2 code1 and level 3 code2, so code = 4 code2 + 2 code1 + code0 picks s_code. Every switch is `nfet_01v8` at W = 0.42 um, L = 0.15 um, and the inverters are `nfet_01v8` and `pfet_01v8` at W = 0.42 um, L = 0.5 um.

The copies sit between 0.169 and 0.300 V, so an on switch always has at least 0.55 V of gate drive once vdd reaches 0.85 V. An off switch has its gate at vss and both ends at 0.17 V or more, which puts its VGS below -0.17 V. Its channel leakage is then far below the junction leakage of the switch, at every length we tried, so the switches are kept at minimum length to keep their channel charge small.

### Measured load on the copies

Decks `tb/blocks/sel_leak.spice` (copies held at v2 (9 + c) / 18 by ideal sources, vdd = 1.8 V, vsel on a 1 um by 1 um pfet gate) and `tb/blocks/sel_ramp.spice` (vdd and the code pins ramped from 0 to 1.8 V through 1 kOhm). A negative current is drawn from the copy, a positive charge is pushed into it.

| corner | worst DC current, any input, any code | worst charge on the ramp, 0.1 V/ms | 10 V/ms |
|---|---|---|---|
| tt, 27 C | -8.5 fA (s7, code 7) | +1.31 fC | +1.43 fC |
| ss, 0 C | -2.8 fA (s7, code 7) | +1.15 fC | +1.17 fC |
| ff, 70 C | -0.64 pA (selected input) | -10.9 fC (leakage over the 18 ms ramp) | +1.48 fC |

The selected input carries the junctions of its whole path, so it always draws the most. The tt and ss figures are close to the floor that gmin = 1e-15 S sets. The charge comes from the gates of the on switches as they rise with vdd, and it pushes the copy up, which delays the comparator rather than releasing pg early. At 10 V/ms most of it arrives while vdd goes from 0.5 to 1.8 V, about 10 pA for some 130 us. The inverters draw 0.3 to 1.2 pA from vdd at 1.8 V, tt, 27 C, depending on the code.

### Failures met

**Transmission gates pushed current into the copies.** With a `pfet_01v8` beside each switch, its body at vdd, every input received +0.1 to +0.8 pA at tt, 27 C and up to +1.05 pA at ss, 0 C. The PMOS never conducts at 0.3 V, but its junctions and gate-induced drain leakage, reverse biased by about 1.5 V from the well, source that current. It is some 100 to 400 times what the NMOS tree draws, and at ss, 0 C it is a large part of the copier column current. The PMOS devices were removed.

**The comparator load dominated the ramp charge.** A first bench loaded vsel with a 4 um by 1 um pfet whose channel was at vdd, and the selected input then received about 30 fC, all of it from that gate. The bench now puts the load channel on a fixed 0.7 V node, so the charge figures are the selector's own. The comparator's coupling into vsel must be added from its own bench.

### sprowl_div

The divider is a stack of 16 identical diode-connected `pfet_01v8_lvt` units (W = 24 um, L = 10 um), each in its own n-well tied to its source, with `vdiv` three units above `vss`. At DC the units share one current, so `vdiv = 3 vdd / 16` whatever the corner. On a ramp the diodes are far too weak to charge their own wells (about 55 fF each), so the ratio is held by kit MIM capacitors: one across each half in the ratio 3 : 13, and one small capacitor from `vdd` to every internal node that supplies that node's well charge.

### Failures met on the way

**Units too small for matching.** The first sizes (W = 1 um, L = 2 um) gave the right current, but a unit's voltage moves by its threshold mismatch, and `vdiv` sees about 1.56 times one unit's error. With the 10.9 mV um matching constant of this device that is 12 mV at `vdiv`, 64 mV at `vdd`. The units were made 240 um^2 each (about 0.7 mV a unit, 1.1 mV at `vdiv`, 6 mV at `vdd` as an estimate from the kit's matching constant).

**Ratio lost on the ramp with MIMs across the halves only.** With 1 pF and 4.3 pF across the halves, `vdiv` was 7.5 % low on the 10 V/ms ramp and 10.8 % low on the 0.1 V/ms ramp at tt, 27 C. The internal nodes of the top half lagged by up to 10 % because their wells load a chain of gate capacitances. Each internal node k now gets a MIM from `vdd` of `Cw k / (16 - k)`, so its well charge comes from the supply and not through the chain.

**Balance caps sized at the wrong bias.** Sizing those caps for the well capacitance at `vdd` = 1.25 V left the top nodes 5 to 10 % low early in the ramp, where the junctions are near zero bias and their capacitance is largest. Sizing them at `vdd` = 0.55 V and making the half capacitors four times larger (4.0 pF and 17.2 pF) brought the divider alone (20 fF load) to -0.11 % on the slow ramp and -0.07 % on the fast ramp at tt, 27 C.

**Comparator start-up charge.** With the real comparator on `vdiv`, the slow-ramp ratio is 1.25 % high at 0.9 V and 0.74 % high at 1.5 V (tt, 27 C). When the comparator's tail comes up at about 0.4 V it pushes roughly 60 fC through the input pair's gate into `vdiv`, and the diodes take tens of milliseconds to remove it. This is not fixed. A smaller pair halves it, more MIM dilutes it.

### Open points

- The 0.2 % ramp target is met only with a light load. Loaded by `sprowl_cmp` it is missed at tt, 0 C, ss, 0 C and on the fast ramp at ff, 70 C (see the table in the block report).
- At 70 C the n-well leakage pulls the DC ratio 0.75 % low at 0.9 V (tt) because the unit current is then only about 150 pA.
- The MIM area is about 10,800 um^2. It can sit over the units.

### sprowl_cmp

The comparator has a `pfet_01v8_lvt` input pair (`vdiv` on M1, `vsel` on M2) with its n-well on the tail, `nfet_01v8` diode loads with a cross-coupled pair at half their size, and a second stage that copies both load currents and compares them at node `c` through an lvt PMOS mirror. A sense stage turns `c` into the logic node `x`, and two inverters drive `out1`. The tail and every other bias come from wide `nfet_01v8` units on `vb`. When `out1` is high, a small `vb` copy pulls on `c` and gives the hysteresis.

### Failures met on the way

**Inverter crowbar on `c`.** A plain inverter on `c` drew 5.8 nA at 1.3 V, because `c` rests 30 to 50 mV below `vdd` and a short lvt PMOS leaks at that bias. It also placed the trip where the mirror output sat at a very different VSD from its diode, which gave a +4 mV systematic offset. The sense stage is now a scaled copy of the mirror diode loaded by a copy of its partner, so `x` switches when `c` reaches the diode node at every corner.

**Bias node that could not follow the ramp.** With a 1:14 lvt mirror of L = 8 um, the bias node carried about 1 pF to `vdd`, and at ss, 0 C the 15 pA sink could not pull its VSG up while `vdd` ramped. The tail stayed off until 1.1 V and `out1` went high at 0.6 V. The mirror now uses small L = 4 um units, 1:7.

**Bootstrapped well.** Driving the pair's well from a follower of `vsel` removed the ramp coupling into `vsel` at tt, but at ss, 0 C the follower's 2 pA could not charge the well, and the well rising under the gate pushed `vsel` up by 17 mV. The well is back on the tail.

**Premature trip at ff, 70 C.** A W = 0.42 um, L = 1 um sense PMOS leaks about as much at VSG = 40 mV as its `vb` load carries at 70 C, which gave -7 mV of offset. The sense PMOS now has the mirror's L = 2 um and its load is a copy of the mirror current.

**Kick from `x` into node a.** The copy of the load current that loads `x` had its drain on `x`, and the `x` edge coupled into node a and made `out1` chatter. It now sits under a cascode whose gate is on `vdd`.

**Hysteresis switch kicking `c`.** With the `out1`-gated switch on `c`, its gate edge pushed `c` back up. The switch now sits below the `vb` current source.

**False trip on the fast ramp.** On the 10 V/ms ramp the first stage has no current until about 1 V, `c` sits at a capacitive fraction of `vdd`, and the sense PMOS pulled `x` up (`out1` high at 0.6 V at tt, 27 C). A pull-up limiter fed from the bias node still tripped falsely at 0.95 V with `vdiv` 200 mV below `vsel`, and one fed from the mirror diode dropped `out1` again once M1 turned off. The limiter now copies the sum of both load currents, so `x` cannot rise before the tail is up and the state holds at any overdrive.

**Limiter too weak at ss, 0 C.** At 1:1 the limiter left only about 7 pA to charge `x`, and the ss, 0 C trip error grew from 6.4 to 9.8 mV. It is now four units.

### Open points

- The trip error on the 0.1 V/ms ramp at ss, 0 C is about 6.6 mV at the input (35 mV at `vdd`). At ss, 0 C the tail carries about 120 pA, and node `c` must fall about 0.25 V on a few femtofarads with a differential current of a few picoamps. More tail current at ss, 0 C, or a bias that does not drop ninefold from tt, 27 C, is needed to do better.
- The random offset is about 4.4 mV (sigma, 20 tt_mm samples). The largest terms are the lvt stage-2 mirror and the small loads. Larger devices cost speed at ss, 0 C.
- The input-referred noise (268 uV rms, 1 Hz to 10 kHz) is half the hysteresis (0.55 mV), so noise could still make `out1` chatter at the trip.
- The pair's gate-to-well capacitance pushes `vsel` up by 2 to 3 mV on the slow ramp (about 2 pA into a 20 pA source) and by about 0.2 V on the fast ramp, so on the fast ramp the release waits until `vsel` has recovered, 3 to 4.5 ms after the ramp.

### sprowl_gfd

The glitch-free detector compares a pull-up that grows with the supply against a sink that does not. Two `pfet_01v8_hvt` devices in series (W = 1 um, L = 4 um each, gates on vss, one n-well at vdd) pull the node det up with VSG = vdd. A native `nfet_03v3_nvt` (W = 1 um, L = 0.9 um, gate on vss) over a diode-connected `nfet_01v8` (W = 2 um, L = 1 um) sinks a fixed current of about 0.1 nA at tt, 27 C, as the reference's 2T cell does. While the pull-up carries less than the sink, det stays within a few tens of millivolts of vss. Once vdd passes about 0.75 V the pull-up wins and det snaps to vdd. Two inverters buffer det to out2, and a third `pfet_01v8_hvt` (W = 1 um, L = 4 um) from vdd to det, gated by the first inverter's output, adds about 35 mV of hysteresis and makes the edge snap. The second inverter's pull-down is an `nfet_01v8_lvt` (W = 2 um, L = 0.5 um) so that out2 stays near vss while vdd is still too low for a regular device.

The trip follows equation (4) of the paper with the sink's current in place of the low-threshold device's leakage. The hvt pull-up and the native-over-diode sink move together over process, so the trip barely moves between corners, and the sizes were chosen where the two temperature terms cancel.

### Measured

Decks `tb/blocks/gfd_dc.spice` (DC sweeps up and down, out2 loaded by `sprowl_out`), `tb/blocks/gfd_ramp.spice` (0 to 1.8 V through 1 kOhm) and `tb/blocks/gfd_mismatch.spice` (tt_mm, 40 fixed seeds).

| condition | DC trip, rising | DC trip, falling | out2 edge at 0.1 V/ms | out2 edge at 10 V/ms | current at 1.8 V |
|---|---|---|---|---|---|
| tt, 27 C | 0.746 V | 0.711 V | 0.756 V | 0.865 V | 0.11 nA |
| tt, 0 C | 0.749 V | 0.718 V | 0.768 V | 0.917 V | 25 pA |
| tt, 70 C | 0.744 V | 0.702 V | 0.748 V | 0.799 V | 0.78 nA |
| ss, 0 C | 0.745 V | 0.714 V | 0.775 V | 0.940 V | 11 pA |
| ff, 70 C | 0.752 V | 0.709 V | 0.755 V | 0.790 V | 1.58 nA |

Mismatch at tt, 27 C gives a mean rising trip of 0.748 V with a sigma of 5.9 mV (0.737 to 0.763 V over 40 samples). Every ramp gives exactly one out2 edge. Before the edge, out2 stays below 22 mV on the 0.1 V/ms ramp at every condition. On the 10 V/ms ramp it rises to 53 mV at tt, 27 C and 98 mV at ss, 0 C, in both cases only while vdd is below 0.35 V.

### Failures met

**The planned pfet_01v8 over pfet_01v8_lvt pair cannot hold the window.** With the low-threshold device as the sink at VGS = 0 (L = 0.35 um), the trip ran from 0.54 V at ss, 0 C to 0.82 V at ff, 70 C for W = L = 1 um over W = 0.42 um, and none of the pairs we swept with a trip near 0.75 V came under 0.2 V. The kit shifts the threshold of `pfet_01v8_lvt` by 0.09 V between corners and that of `pfet_01v8` by only 0.01 V, and the difference lands on the trip in full. A `pfet_01v8_hvt` pull-up against the native-over-diode sink moves by 8 mV over the same corners.

**An nfet_01v8_lvt sink at VGS = 0 tracked well but was too weak.** It held the trip within 10 to 40 mV over the corners, but its zero-temperature-coefficient point sits near 0.6 V, and it carries only 0.2 pA/um at tt, 27 C and 12 fA/um at ss, 0 C. The detector node then needed milliseconds to charge. The native-over-diode sink gives about 0.1 nA from a 1 um device.

**pfet_01v8_hvt at W = 0.42 um and L of 8 um or more has no usable ss model.** The bin for W from 0.42 to 0.55 um and L from 8 to 20 um stops ngspice with a negative Pclm at ss. The pull-up uses W = 1 um, L = 4 um devices in series instead.

**out2 followed half of vdd below 0.3 V on the fast ramp.** The gate of the NAND's lvt pull-up couples out2 to vdd, and a 1 um `nfet_01v8_lvt` pull-down could not hold it at ss, 0 C (0.16 V at vdd = 0.3 V). Doubling the pull-down and halving that gate brought it to 98 mV at ss, 0 C and 53 mV at tt, 27 C.

**The edge is late on the 10 V/ms ramp.** out2 rises 0.12 V above the DC trip at tt, 27 C and 0.19 V above it at ss, 0 C. The 0.1 nA detector current must charge the detector and sink nodes within tens of microseconds. Making the pull-up five times smaller removed only 12 mV, and doubling the sink current did not help, so the lag was kept. It is late, never early, so it cannot release pg early. At ss, 0 C and at tt, 0 C it does hold code 0 (0.9 V) until out2 rises at 0.92 to 0.94 V.

### sprowl_out

The output block is a NAND of out1 and out2 followed by an inverter that drives the 1 pF gate of the core's power switch. In the NAND, a `pfet_01v8` pull-up on out1 (W = 0.42 um, L = 0.5 um) and a series pair of `nfet_01v8` (W = 1 um, L = 0.5 um) are high-threshold devices, as in fig. 6 of the paper. The pull-up on out2 is a `pfet_01v8_lvt` (W = 0.42 um, L = 2 um). Near 0 V it leaks about a thousand times more than the nfet stack, so pgb follows vdd from 0 V while out2 is low, whatever out1 does. The inverter uses a `pfet_01v8_lvt` pull-up (W = 0.42 um, L = 2 um) and an `nfet_01v8_lvt` pull-down (W = 4 um, L = 0.5 um). The lvt pull-down holds pg at vss from vdd = 0.1 V, and the long lvt pull-up charges 1 pF within 2 us at 0.9 V and ss, 0 C while drawing only about 10 uA when it switches at 1.6 V.

### Measured

Deck `tb/blocks/out_ramp.spice` ramps 0 to 1.8 V through 1 kOhm with out2 from `sprowl_gfd` and out1 from an inverter that releases at vrel. With early = 1 the out1 inverter's input is held at vss below 0.65 V, so out1 follows vdd there as an unsettled comparator may. The highest pg is taken until vdd = 0.94 vrel, and edges are crossings of vdd/2 with hysteresis at 0.3 and 0.7 vdd while vdd is at least 0.3 V. The results were the same with early = 0 and early = 1.

| corner | ramp | highest pg before release | edges (0.9 V, 1.6 V) | pg at 0.9 vdd after out1, release at 0.9 V | peak current at 1.6 V | current at 1.8 V, pg high |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.1 V/ms | 0.9 mV | 1, 1 | 1.0 us | 5.5 uA | 5.8 pA |
| tt, 27 C | 10 V/ms | 0.9 mV | 1, 1 | 0.9 us | 11 uA | 5.8 pA |
| ss, 0 C | 0.1 V/ms | 0.4 mV | 1, 1 | 1.9 us | 6.7 uA | 0.7 pA |
| ss, 0 C | 10 V/ms | 0.8 mV | 1, 1 | 5.3 us | 10 uA | 0.7 pA |
| ff, 70 C | 0.1 V/ms | 29 mV | 1, 1 | 0.6 us | 9.4 uA | 0.41 nA |
| ff, 70 C | 10 V/ms | 3.0 mV | 1, 1 | 0.6 us | 12 uA | 0.41 nA |

At 10 V/ms the 0.9 vdd point of pg chases a rising supply, which is why ss, 0 C takes 5.3 us there. Deck `tb/blocks/out_dc.spice` holds out1 high and out2 low while vdd is swept from 0 to 1.8 V. pgb stays above 0.975 vdd from vdd = 0.1 V at ss, 0 C (0.82 vdd at 0.05 V), above 0.99 vdd at tt, 27 C and ff, 70 C, and pg peaks at 0.3 mV, 3.7 mV and 32 mV respectively.

### Failures met

**A pfet_01v8 output driver dipped the supply.** A `pfet_01v8` pull-up of 16 um by 0.5 um, sized for 1 pF at 0.9 V, drew about 0.4 mA when it switched at 1.6 V. Through the 1 kOhm source, vdd fell to 1.47 V at the pg edge, enough to pull a comparator with millivolts of hysteresis back below its trip. The `pfet_01v8_lvt` driver is already well on at 0.9 V, so its current changes only about tenfold up to 1.6 V, and the dip is now about 12 mV.

**pg rose to half of vdd below 0.15 V at ff, 70 C.** With a 2 um pull-down, the lvt output pull-up's leakage lifted pg to 46 mV on the slow ramp. A 4 um pull-down brought it to 29 mV.

**The out1 stand-in oscillated.** The first bench derived out1 from vdd after the 1 kOhm. The IR drop of the pg edge pulled vdd back under vrel, out1 fell, and the transient stalled in a loop. The stand-in is now keyed to the ideal source ahead of the resistor.

## Benches

### A dc run after a transient lands on a false point
The first `ramp_slow` deck ran `dc vsup 0.9 0.9 1` after its transient to get the settled probes, and the whole IP came back with `vdiv` at 2e-20 V although the divider alone and the same deck without the transient gave 3/16 of the supply. Every deck now runs its `dc` reference points before the transient.
