Design review
=============

The plan was reviewed before design work, by reviewers who had no part in it and worked from the requirements and the plan alone. Their findings F1 to F7, and cases 1 to 3 of a second reading of the plan, are kept below with the fix that the first build carried and the test or run that covered it. The first build's changes went to one more reviewer (R1 to R7). The first build was then reviewed as built (S1 to S9) and its changed plan read once more (T1 to T5). The second build answers those, and its plan (``doc/architecture.md``) went to a fresh reviewer given only the requirements, the plan and the kit notes (U1 to U6).

The tables up to R7 describe the first build. Where the second build changed the fix, the S, T and U tables supersede them. ``signoff`` figures name the bench and corner and come from the schematic, with ``sprowl_ref``, ``sprowl_mvc`` and ``sprowl_sel`` extracted from their layouts where a table says so. Block figures name the deck or make target.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - F1
     - A PMOS column fed from ``vdd`` has its VGS = 0 setter saturated while every copier sees one step of VDS, so every copy sits about 11 mV above its tap.
     - blocks threshold_error
     - NMOS column anchored at ``vss``: the setter sees VGS = 0 and the same one-step VDS as every follower. The top device (gate on t17) is scaled to about (1 - exp(-s)) of a follower so that its saturated current matches.
     - ``make copier-sweep`` (``doc/copier_sweep.md``): copy less tap -0.23 mV worst at tt, 27 C and +0.03 mV at 0 C, but -8.4 mV at 70 C from deep n-well leakage (open, see R-leak).
   * - F2
     - The ladder and the copies cannot follow ``v2`` when cold or on the fast ramp, so the selected copy lies below ``vdd/D`` when the comparator starts and ``pg`` rises with ``out2``.
     - blocks function at 0 C and the fast rows
     - Not fixed. Graded MIM capacitors on the ladder (47 pF) brought t9 only to 60 % at 0.846 V on the fast ramp at tt and cost the reference its start-up at ss, 0 C. The ladder current cannot be sized at ss, 0 C because the reference must carry it at ff, 70 C. A start-up hold on ``pg`` until the copies have settled is the next step.
     - ``startup`` bench (t9, t16, s0, s7 settled shares) and ``ramp_slow`` (``t9_lag_mv``, ``s0_lag_mv``) at every corner; ``ramp_fast`` pg_low_fast. Figures in ``signoff/pending``.
   * - F3
     - The input divider loses its ratio on the slow ramp when slow and cold.
     - blocks threshold_error at ss, 0 C
     - Kit MIM capacitors across the halves in the ratio 3 : 13, plus a MIM from ``vdd`` to each internal node for its well charge; every well junction is modelled.
     - ``ramp_slow`` prints ``vdiv_ratio_error_pct`` at 0.9 V, code 0. Divider alone within 0.11 % at tt; with the comparator on ``vdiv`` it is 1.2 % high at tt because the input pair pushes about 60 fC into ``vdiv`` (open, see R-kick).
   * - F4
     - ``v2`` = 0.600 V is not the reference's zero-TC point, which adds a PTAT term of 0.4 to 0.9 mV/C.
     - blocks drift
     - ``v2`` set at the zero-TC point of the 2T core with one stacked copy (0.3375 V), D = 16/3 follows from it.
     - ``make ref-tc`` (``doc/ref_tc.md``): box drift of ``v2`` 0.043, 0.029 and 0.074 mV/C at tt, ss and ff; spread 1.5 % over corners and 0 to 70 C.
   * - F5
     - The comparator's delay on the ramp is 10 to 25 mV at ``vdd`` and moves with temperature.
     - risks threshold_error and drift, blocks model
     - Tail from copies of the reference's diode current; the model's offset will be measured on the same ramp. The delay at ss, 0 C is still 32 mV at ``vdd`` for code 4.
     - ``make cmp-delay`` (``doc/cmp_delay.md``): trip error +6.8 mV at ``vdd`` at tt, 27 C, +32 mV at ss, 0 C.
   * - F6
     - The edge and early-output benches can pass a failing part (chatter below half supply, false edges below 0.2 V, an early release inside the window).
     - benches measure the wrong thing
     - Edges are crossings of ``vdd(t)/2`` with hysteresis at 0.3 and 0.7 ``vdd(t)``, counted while ``vdd(t)`` is at least 0.3 V. The early window ends at 0.94 of the nominal threshold.
     - ``tests/test_measure.py``: chatter at 0.9 V on a 1.95 V ramp counts 3, ``pg`` at 60 mV with ``vdd`` at 80 mV counts 0, a code 0 release at 0.80 V gives an early output of 0.80 to 0.85 V.
   * - F7
     - The VGS = 0 column grows forty-fold at ff, 70 C and misses the 40 nW stretch row.
     - stretch only
     - Not met: VGS = 0 currents spread about 10^4 between ss, 0 C and ff, 70 C in this kit. Long selector switches do not help, because an off NMOS switch with VGS below -0.17 V leaks at the junction floor whatever its length.
     - ``power`` bench at ff_hot, 1.8 V (power_stretch).
   * - 2.1
     - ``pg`` is not checked between 0.94 of nominal and the actual release, so a half-open ``pg`` before a late release, or a sag after it, passes.
     - benches measure the wrong thing
     - The early window runs until 10 us before the release when that is later than 0.94 of nominal. After ``pg`` has settled above 0.9 ``vdd(t)``, a dip below 0.9 ``vdd(t)`` counts as a falling edge.
     - ``tests/test_measure.py``: a code 7 release at 1.66 V with ``pg`` at 0.5 V from 1.55 V gives an early output of 0.5 V; a sag to 0.35 ``vdd`` after release counts 3 edges.
   * - 2.2
     - The ramp drives current through the copier's well junctions, which no netlist contains: p-wells in a deep n-well on ``vdd`` inject C dV/dt into the copies.
     - blocks threshold_error
     - Held, and worse than estimated (160 fF a p-well). Each follower has its own deep n-well tied to its source, so the p-well junction never moves. The deep n-well to substrate junction is in the netlist, with its drawn area.
     - Block run with 160 fF from ``vdd`` to each copy: ``s0`` 201 mV high at 0.846 V on the slow ramp at tt, 507 mV at ss, 0 C. Without it, ``copier-sweep`` as above.
   * - 2.3
     - Equal-ratio MIMs cannot hold an 18-unit ladder whose taps carry well capacitance; graded MIMs need the reference to charge them.
     - blocks the fast rows
     - Held. Graded MIMs (1 pF plus 30 fF k(k+1)/2) were tried and removed: t9 reached 60 % at 0.846 V on the fast ramp at tt and ``v2`` start-up fell to 97.8 % at ss, 0 C. Open under F2.
     - ``startup`` bench, ``ramp_fast``.

Checks the plan left to the designers
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - check
     - result and run
   * - NAND pull-up against pull-down at ss, 0 C
     - ``pgb`` stays above 0.975 ``vdd`` from 0.1 V with out2 low and out1 high, ``pg`` peaks at 0.3 mV (``tb/blocks/out_dc.spice``).
   * - Glitch-free trip against the supply at which out1 is valid
     - out2 trips at 0.745 to 0.752 V at tt, ss, 0 C and ff, 70 C (``tb/blocks/gfd_dc.spice``); out1 stays below 60 mV up to 0.6 V and below 1 uV from 0.6 to 0.85 V on the slow ramp (``tb/blocks/cmp_ramp.spice``).
   * - Hysteresis and noise
     - Hysteresis 0.45 to 0.60 mV at the input (``make cmp-delay``). ``.noise`` estimate 268 uV rms from 1 Hz to 10 kHz at tt, 27 C (``tb/blocks/cmp_noise.spice``), about half the hysteresis, so chatter from noise is not excluded.
   * - Supply that pauses just under a threshold
     - Held at 0.885 V for 30 ms, out1 stays at 50 nV and trips at 0.911 V once the ramp resumes (``tb/blocks/cmp_pause.spice``, tt, 27 C).
   * - Selector leakage when hot
     - -0.64 pA worst at ff, 70 C, against 2 nA of column current (``tb/blocks/sel_leak.spice``).

Faults found while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - B1
     - Transmission gates push 0.1 to 1 pA into each copy from the PMOS junctions, at 0.17 to 0.30 V where the PMOS never conducts.
     - risks threshold_error at ss, 0 C
     - NMOS pass switches only.
     - ``tb/blocks/sel_leak.spice``: worst -8.5 fA at tt, -2.8 fA at ss, 0 C.
   * - B2
     - The ``pfet_01v8`` over ``pfet_01v8_lvt`` glitch-free pair trips from 0.54 V (ss, 0 C) to 0.82 V (ff, 70 C).
     - blocks pg_low at ff, 70 C
     - ``pfet_01v8_hvt`` pull-ups against a native-over-diode sink.
     - ``tb/blocks/gfd_dc.spice``: 0.745 to 0.752 V.
   * - B3
     - ``pfet_01v8_lvt`` mismatch (10.9 mV um) makes small ladder, divider and comparator devices miss the 15 mV sigma row by themselves.
     - blocks sigma
     - Ladder units of 64 um^2, divider units of 240 um^2, reference as parallel units. The comparator's random offset is still 4.4 mV at the input (24 mV at ``vdd``).
     - ``mismatch`` bench, 30 samples at tt.
   * - R-leak
     - Each follower's deep n-well leaks about 20 pA at 70 C and the leak accumulates up the column: copies 5.7 to 8.4 mV low at tt, 70 C.
     - blocks drift
     - Open. A shared deep n-well leaks ten times less, but the kit's junction diode between two signal nodes gives false operating points in ngspice.
     - ``make copier-sweep`` at 70 C; ``drift`` bench.
   * - R-kick
     - The comparator's input pair couples about 2 pA into ``vsel`` before the trip (2 to 3 mV on the slow ramp, 0.2 V on the fast one) and about 60 fC into ``vdiv`` when its tail starts.
     - risks threshold_error, blocks the fast rows with F2
     - Open.
     - ``make cmp-delay`` (vsel push before the edge); ``ramp_slow`` ``vdiv_ratio_error_pct``.
   * - R-cold
     - At ss, 0 C the comparator's tail is about 120 pA and the trip comes 32 mV late at ``vdd``.
     - risks threshold_error, blocks drift at ss
     - Open: a bias that does not fall ninefold from tt to ss, 0 C is needed.
     - ``make cmp-delay``.

Review of the changed plan
--------------------------

Findings of the reviewer given only the requirements and ``doc/architecture.md``.
The reviewer rebuilt the blocks from the sizes in the plan, with an ideal comparator, and its rebuild matched the plan's own figures (``v2`` 0.338 V, 1.77 nA, ladder 16 pA, column 108 pA). Its figures are from that rebuild; ours are from the sign-off benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - R1
     - On the 0.1 V/ms ramp the top device's drain follows ``vdd`` and lifts the column, which the ladder cannot pull back when cold: code 0 at 1.159 V at tt, 0 C and 1.402 V at ss, 0 C in the rebuild; with that drain held at 1.2 V code 0 trips at 0.887 V at ss, 0 C.
     - blocks threshold_error and the step rows
     - Open. A cascode on a steady bias above the top device, a ladder current at least the column's at every corner (same device type), and less follower gate area.
     - ``ramp_slow``: code 0 early at tt, 0 C and ss, 0 C (threshold_error 23.2 % and 35.4 %); ``t9_lag_mv`` and ``s0_lag_mv``.
   * - R2
     - Deep n-well leakage drains the copies at 70 C: with the kit's ``ps2dn`` diode on every copy, code 0 trips at 843.7 mV (-6.3 %) at ss, 70 C, and code 4 drifts 0.81, 0.54 and 0.46 mV/C at ss, tt and ff. Magic extracts this diode only under the photodiode layer, so an extracted netlist would hide it.
     - blocks threshold_error and drift
     - Open, as R-leak. The diode stays in the schematic by hand and must be kept in the extracted runs; the summed well leakage must fall about thirty-fold, which points to a column without isolated wells.
     - ``ramp_slow`` at 70 C (5.3 % at tt, 11.4 % at ss); ``drift``; ``make copier-sweep`` at 70 C.
   * - R3
     - At 10 V/ms the copies overshoot and drag ``v2`` up (0.56 V at 0.745 V at ss, 0 C), so codes release only on the 1.95 V plateau, up to 16 ms after the ramp.
     - risks the 10 V/ms rows and CI time
     - Open, with R1. The fast bench runs 5 ms; a release later than that counts as no edge, so it fails rather than passes.
     - ``ramp_fast``: every code makes one edge at every corner, late at ss_cold (no code within 6 %).
   * - R4
     - The top device's DIBL: it carries 2.5 to 3.5 times a follower's current at 0.58 to 1.63 V against the 1.94 assumed, putting code 7 45 mV high in the rebuild and the code 6 to 7 step at 123 to 128 mV.
     - risks threshold_error and step_max
     - Open, with R1 (the cascode removes it). In the whole circuit code 7 is at 1.605 V at tt, 27 C.
     - ``ramp_slow`` ``threshold_code7_v``, ``step_max_mv`` (103 mV at tt, 27 C).
   * - R5
     - Without the comparator, code 4 sigma is already 10.4 mV (30 seeds), so the comparator's offset sigma must stay under about 2 mV at the input.
     - risks sigma, misses sigma_stretch
     - Open. The comparator's offset is 4.4 mV today (B3).
     - ``mismatch``: 30.1 mV.
   * - R6
     - At ff, 70 C the reference alone draws 29.8 nA (54 nW at 1.8 V) and the comparator copies its current.
     - stretch only
     - Reported as unmet.
     - ``power`` at ff_hot, 1.8 V: 117 nW.
   * - R7
     - The kit's subcircuits use ``mult=`` only in the mismatch term: 204 diode units written with ``mult=204`` alone carry 6.9 pA at 0.17 V, with ``m=204`` 1.41 nA.
     - risks every row
     - Every parallel kit device is written with ``m=N mult=N`` together.
     - ``make ref-tc``: ``v2`` and current as planned (337.8 mV, 1.75 nA).

Review of the first build
-------------------------

The first build was simulated block by block and as the whole IP at the corners and ramp rates named in each row. Figures in the last column are from the second build: ``signoff run signoff/sprowl.toml`` (run ``ci``: ``.ci/run`` on a clean clone of this tree, with the reference, copier and selector extracted from their layouts) unless a deck or make target is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its figure
   * - S1
     - The taps lag low, so ``pg`` releases early when cold and at intermediate ramp rates (codes 0 to 4 at 0.78 V on 1 V/ms at tt, 27 C; codes 0 to 3 at 0.77 V on 0.1 V/ms at tt and ss, 0 C).
     - blocks function, threshold_error, pg_low
     - NMOS ladder and column of one device type, ratio MIMs from ``v2b`` to every tap and copy trimmed on the extracted copier (``make mvc-trim``), a second reference for ``v2b``, and a start-up hold on ``out2``. The rule that an unsettled copy lies high is met at 27 and 70 C but not when cold: the comparator's input gate takes its charge from the selected copy when the selector conducts, and the column gives it back at about 1 pA.
     - Project rows ``rates_pg_low`` and ``rates_edges_*`` at tt and ss_cold: ``pg`` at most 1.13 mV before the release and one edge for every code at 0.3, 1 and 3 V/ms at tt and ss_cold (ci). ``ramp_slow`` prints the selected copy less its DC value at 0.94 of each threshold: -0.27 to +2.18 mV at tt, 27 C, +0.26 to +1.91 mV at tt, 70 C, +0.34 to +0.60 mV at ss, 70 C and +0.12 to +0.44 mV at ff, 70 C, but -4.0 to -6.0 mV at tt, 0 C, -1.1 to -3.2 mV at ff, 0 C and -7.3 to -9.5 mV at ss, 0 C (ci). At 0.3 V/ms, ss, 0 C, codes 3 to 7 release 4.6 to 4.8 % early, inside the 0.94 window (``signoff sim ... ramp_rates --corner ss_cold``).
   * - S2
     - Deep n-well leakage pulls the copies 6 to 12 mV low at 70 C (code 0 at -5.3 % at tt, -11.4 % at ss).
     - blocks threshold_error, drift
     - One deep n-well on ``v2b`` for every p-well, about thirty times less edge than one a follower. Its junctions are in ``sprowl_mvc_wells`` with the drawn areas, checked against the layout by ``make layout``.
     - ``ramp_slow`` at 70 C: worst threshold error 2.48 % at tt, 70 C, 3.69 % at ss, 70 C and 0.80 % at ff, 70 C (ci).
   * - S3
     - ``v2`` moves 1.0 to 1.2 % between 0.846 and 1.8 V.
     - risks threshold_error
     - Three-unit native cascode on the top copy, gate on ``v2``.
     - ``make ref-tc`` (``doc/ref_tc.md``): at most 0.071 % from 0.75 to 1.95 V (ff, 70 C).
   * - S4
     - D = 16/3 multiplies every input error by 5.3 at the supply.
     - risks drift, sigma
     - ``v2`` = 0.500 V from two stacked native copies, D = 3.6 (18 divider units tapped at 5).
     - ``make ref-tc``: 500.22 mV at tt, 27 C, box drift 0.021, 0.023 and 0.012 mV/C at tt, ss and ff.
   * - S5
     - The comparator's offset (4.4 mV at the input) misses the sigma row by itself.
     - blocks sigma
     - NMOS input pair of 20 um^2 a side with native cascodes and long current-source loads. An 80 um^2 pair gave 1.46 mV but pulled the copies low at power-up (S1).
     - ``tb/blocks/cmp_mismatch.spice`` (30 seeds, tt): 2.20 mV at the input. ``mismatch``: 10.7 mV over 30 samples at tt with the drawn blocks extracted (ci), 7.7 mV with the copier and reference as schematic before the final trims (full1); the 8 mV stretch row is missed.
   * - S6
     - The comparator's delay at ss, 0 C (+6.06 mV at the input) breaks the ss drift row by itself.
     - blocks drift at ss
     - A ramp-lead path mirrors the current of a small MIM on ``vdiv`` into the first stage, which cancels most of the lag at every corner.
     - ``make cmp-delay`` (``doc/cmp_delay.md``): +0.09 to +1.28 mV at the input over tt, ss and ff, 0 to 70 C; +1.28 mV at ss, 0 C.
   * - S7
     - Below 0.6 V the selector is off and the comparator charges the floating ``vsel`` to 0.4 to 0.5 V.
     - blocks function when cold
     - ``nfet_01v8_lvt`` selector switches, which conduct from about 0.45 V, before the comparator is biased at about 0.7 V, and an input pair in the substrate. The charge that the input gate takes from the copy is what remains (S1).
     - ``ramp_slow`` at ss_cold: all 8 codes released, ``pg`` at most 0.45 mV before release.
   * - S8
     - The measurements passed some failing waveforms (``pg`` stuck at 0.75 ``vdd``, chatter within 100 mV of the release on 10 V/ms, slips of the start-up share, a log with neither marker, an unchecked corner substitution, a waveform that stops early).
     - benches measure the wrong thing
     - ``pg`` must settle above 0.9 ``vdd``; the early window ends where the final edge begins; known-answer start-up shares; logs and corners checked; a table must reach its stop time.
     - ``tests/test_measure.py``, ``tests/test_post.py``, ``tests/test_post_startup.py``, ``tests/test_block.py``: one case each that the slip fails.
   * - S9
     - ``make thresholds`` ended with an error and ran 0 and 70 C too; block decks hard-wired the kit and tt; the ramp benches reached their operating point through the transient fallback; the README lacked pins, codes, range and an example.
     - set-up and use
     - ``make thresholds`` runs tt, 27 C only and exits 0 when the IP works; ``scripts/block.py`` writes each block deck's corner from ``$PDK_ROOT``; the ramp benches start from 0 V with ``uic``; README sections added.
     - The README's two commands in a fresh clone with an empty HOME (see the closing record of this build); ``tests/test_block.py``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its figure
   * - T1
     - At ss, 0 C a copy that start-up leaves high drains only through the setter, about 0.5 ms a stage, so the threshold is whatever start-up left.
     - blocks threshold_error, drift at ss
     - The ratio MIMs set what start-up leaves. It is budgeted by the copy lag that ``ramp_slow`` prints at 0.94 of each threshold.
     - ``ramp_slow``, copy less DC at 0.94 of each threshold: -0.27 to +2.18 mV at tt, 27 C, +0.26 to +1.91 mV at tt, 70 C, +0.34 to +0.60 mV at ss, 70 C and +0.12 to +0.44 mV at ff, 70 C, but -4.0 to -6.0 mV at tt, 0 C, -1.1 to -3.2 mV at ff, 0 C and -7.3 to -9.5 mV at ss, 0 C (ci).
   * - T2
     - A shared deep n-well pushes its charge into the copies as its node comes up, unless that node follows the copies.
     - blocks the ramp-rate rows
     - The deep n-well is on ``v2b``, a reference that rises with the taps, and every p-well's share of it is in the ratio MIMs.
     - ``rates_pg_low``: ``pg`` at most 1.13 mV before the release and one edge for every code at 0.3, 1 and 3 V/ms at tt and ss_cold (ci).
   * - T3
     - Capacitors hung on ``v2`` must be charged by about 80 pA at ss, 0 C, and a late ``v2`` drags every copy low.
     - blocks startup, the fast rows
     - The MIMs and the deep n-well hang on ``v2b`` from a second reference; ``v2`` carries the ladder and one gate. The hold on ``out2`` runs from ``vbb``.
     - ``startup`` at 1, 3 and 10 V/ms: ``v2`` at 0.846 V on 10 V/ms is 128 % of its DC value at tt, 111 % at ss_cold and 100.1 % at ff_hot, and ``v2b`` when ``out2`` rises is 111, 128 and 100 % (ci): late, never low.
   * - T4
     - A smaller D barely shortens the comparator's ramp delay; larger matched devices lengthen it.
     - risks drift at ss
     - The ramp-lead path (S6), and the matched devices kept small (20 um^2).
     - ``make cmp-delay`` with the final devices at tt, ss and ff, 0 and 70 C: at most +4.6 mV at ``vdd`` (ss, 0 C).
   * - T5
     - The hysteresis (0.55 mV) was twice the input noise, so a supply resting at the trip chatters.
     - risks the edge rows in silicon
     - Bump-steered latch: 2.53 mV of hysteresis at tt, 27 C, 2.71 mV at ss, 0 C, against 262 and 268 uV rms of input noise (``tb/blocks/cmp_dc.spice``, ``tb/blocks/cmp_noise.spice``).
     - ``stall`` bench (seeded ``trrandom`` at the comparator's input, supply held 2 mV past the code 4 trip for about 7 ms): one edge at tt, ss_cold and ff_hot (ci).

Review of the second build's plan
---------------------------------

A fresh reviewer read ``doc/architecture.md`` with the requirements and the kit notes only, rebuilt blocks from the plan's sizes and simulated them. Its rebuilds of the ladder, column and divider matched the plan's currents within 2 %.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - U1
     - By hand: the start-up hold shrinks from 0.4 ms at ss, 0 C to 10 us at tt, 27 C faster than ``v2b``'s charging time, so on 10 V/ms at tt the comparator could see copies below 65 % and trip near 0.85 V.
     - would block pg_low_fast
     - None needed in the simulated IP: on fast ramps the copies run high, not low (t9 and s7 10 % above DC at 0.846 V on 10 V/ms at tt, ``startup``), and no code releases below 0.94 of its threshold.
     - ``ramp_fast`` and ``rates_pg_low`` at every corner: ``pg`` at most 2.98 mV before the release at every corner (ci); at ss_cold the references overshoot and code 7 releases 6.0 ms after the start of the ramp, so the bench runs 15 ms (ci).
   * - U2
     - Code 4 drift exceeds 0.35 mV/C at tt and ss from the copier (cold copies pulled low by the comparator's gate) and the divider's n-well leakage (late at 70 C) alone.
     - blocks drift
     - Open, as the reviewer found. Four attempts are recorded in ``doc/notes.md``.
     - ``drift``: 0.55 mV/C at tt, 0.86 at ss_cold and 0.27 at ff_hot with the drawn blocks extracted (ci); 0.25 mV/C at tt with every block as schematic (``signoff sim ... drift --corner tt --schematic``).
   * - U3
     - ``pg`` follows ``vdd`` to 0.2 to 0.3 V through a short lvt output pull-up.
     - would block pg_low
     - Already so: the output inverter's pull-up is ``pfet_01v8_lvt`` W = 0.42 um, L = 2 um over a 4 um lvt pull-down, as the reviewer proposes.
     - ``ramp_slow`` pg_low_slow: 29 mV at ff_hot, 0.87 mV at tt.
   * - U4
     - The rebuilt reference core gives 77 to 115 pA instead of 0.98 nA and drifts 2.5 % at ss.
     - would risk drift and threshold_error
     - The rebuild left out the two stacked copies and the cascode that set the current and the zero-TC point; the plan now names them. The built reference measures as planned.
     - ``make ref-tc``: 0.967 nA at tt, 27 C, box drift 0.023 mV/C at ss, ``v2`` within 0.52 % over corners and 0 to 70 C.
   * - U5
     - Power at ff, 70 C is far above 40 nW (divider alone 15 nA).
     - stretch only
     - Not met. The references and the divider grow about 20 times from tt, 27 C to ff, 70 C.
     - ``power`` at ff_hot, 1.8 V: 264 nW (ci).
   * - U6
     - The mismatch row's sweep sees only the ladder and ``v2``, not the ratio MIMs and the second reference.
     - verification gap
     - The mismatch bench is not a DC sweep: it is the whole IP on a 0.01 V/ms transient through the code 4 window, so both references, the ratio capacitors (whose kit model carries its own mismatch term) and the comparator take part.
     - ``mismatch``: 10.7 mV over 30 samples at tt with the drawn blocks extracted (ci), 7.7 mV with the copier and reference as schematic before the final trims (full1); the 8 mV stretch row is missed.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its figure
   * - V1
     - A ramp soon after a power-down lifts ``pg`` above 100 mV; at 70 C some 10 V/ms releases come a little below threshold.
     - documents
     - The README and datasheet state both.
     - None: no project bench cycles the supply.
