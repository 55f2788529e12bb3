Design review
=============

Each finding of the design review of the architecture is listed with its failing case, its severity, the fix taken into the design and the test or run that covers it.
A finding whose part is not built yet names its row in ``signoff/pending``.
Cases S1 to S4 come from the second review of the plan, and R20 and R21 from the review of the noise study revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Test or run
   * - R1
     - SKY130 calibration on SG13G2 geometries: no model bin below L = 0.15 µm, and one unbinned instance stops the whole deck.
     - high
     - Geometry sets belong to each kit description.
     - ``kits/sky130.toml`` holds the notes' nine devices; unit test "the sky130 kit: reference devices, biases, init and unsuffixed sizes". ``tests/cli_test.sh`` "clean sky130 device run exits 0" loads both SKY130 decks with no ``Error`` line. ``signoff run signoff/calibration.toml`` holds the fourteen thresholds within 1 mV of the notes (``calibration_reference``); the worst is the 2/0.15 tangent threshold, 0.280 mV off (``build/nadir run --kit sky130 --corner tt --study calibration``), and fault ``dropped_vds_half`` fails the row there.
   * - R2
     - A swapped ``ss`` corner compared with a baseline picked by process would pass.
     - high
     - The baseline is picked by ``$SIGNOFF_CORNER``, and a changed library section is flagged.
     - Fault ``swapped_corner_signoff`` fails ``spec:devices_drift`` at ss; the clean ``signoff run signoff/nadir.toml`` holds ``devices_drift`` at 0. Unit test "a changed library section is flagged whatever the figures do".
   * - R3
     - A good agreement such as 0.011 mV was refused as "not printed in mV".
     - high
     - The bench lists its millivolt figures in ``as_printed``.
     - The clean sign-off run passes ``devices_direct`` with values near 0.0003 mV; fault ``direct_offset`` (a direct Vth_lin 0.6 mV low) fails it.
   * - R4
     - PMOS body bias forward-biased the junctions.
     - high
     - Body bias is a reverse magnitude with each type's sign; a threshold whose target is met at the first sample, or with leakage above 1 % of its target at VGS = 0, is absent.
     - The PMOS deck puts the body above the source (``decks/devices_pmos.sp``). ``tests/cli_test.sh`` reads the clean tt run: \|Vth_cc\| of the 1/10 µm PMOS is 350.4, 417.8 and 475.7 mV at 0, 0.4 and 0.8 V of reverse bias, each present, so \|ID\| at VGS = 0 stayed under 1 % of its target. The leakage rule has unit tests either side of its limit.
   * - R5
     - One unity-gain crossing gave VIL = VIH at 0.12 V.
     - high
     - The pair is valid only with \|g\| < 1 at both ends and an even number of crossings.
     - Unit tests "one crossing with a steep end is absent", "non-inverting curve with a steep end, and one with no gain", and end gains of 0.999, 1.0 and 1.001 at either end in "unity end gain either side of 1 in the pair rule, \|g\| = 1.0 exactly at an end being a fault" and "unity end gain either side of 1 through the extraction, \|g\| = 1.0 exactly at an end being a fault"; the direct cell deck applies the same end-gain and crossing-count rule. ``tests/cli_test.sh`` runs ``tests/cases/nand2_low_supply.toml``: sg13g2_nand2_2 input A at 0.12 V, tt, is absent with "gain above 1 at sweep end" in the bench and in its direct deck for every level and margin.
   * - R6
     - One baseline per corner against one run per study.
     - high
     - Baselines are kept per study and corner, and accept works study by study.
     - ``tests/cli_test.sh``: a clean device run flags 0, a baseline with one key removed flags exactly 1, and accepting a device run leaves another study's baseline byte-identical.
   * - R7
     - The lowest functional supply flipped inside the NM tolerance.
     - medium
     - It is reported, and drift is judged on the margins.
     - Unit test "NMH moved inside its tolerance flags nothing, and past it flags exactly that NMH", on a copy of the stored tt cells baseline, and "lowest supply of nand2_2 at tt flips with NMH -0.25 mV at 0.15 V moved inside the NM tolerance, and past it flags that NMH only", on synthetic margins; the lowest supply has no drift tolerance.
   * - R8
     - The rebuild in a fault copy compiled nothing.
     - high
     - A fault that patches C++ configures afresh inside the copy by relative path.
     - Fault ``dropped_vds_half`` is caught by ``spec:devices_drift``; its build log in ``build/signoff/nadir/faults/dropped_vds_half/build.log`` shows ``threshold.cpp`` compiled.
   * - R9
     - Full-run baselines would be bulk results.
     - medium
     - Only the CI sample's baselines are committed.
     - ``make check`` runs ``nadir check-baselines baselines``; unit test "baseline size limit, either side of 200 kB".
   * - R10
     - Budgets left out the direct decks' process starts.
     - medium
     - One process start is counted per direct deck.
     - ``.ci/run`` prints its time. The full cell sample of one corner took 303 s on one core (``build/nadir run --study cells --sample full --corner tt -j 1``); the full noise sample is timed in the closing note of the noise study.
   * - R11
     - libngspice kept every plot in memory.
     - medium
     - Only probed nodes are saved, and ``destroy all`` follows every point.
     - ctest ``session_memory``: the cell study's own session loop (``run_cells_session``) on sg13g2_inv_1 over 200 supplies after a warm-up of 10 fails when the resident memory grows by more than 4 MB; it grew by about 0.8 MB, and by about 9.5 MB with the transfer curves' ``destroy all`` removed.
   * - R12
     - The glitch window missed slow paths.
     - medium
     - The window ends 20 τ after the glitch and is doubled, at most five times, until the output settles within 1 mV. The direct deck runs the session's final window, and an output that never settles fails its point.
     - ctest ``glitch_window``: the full-height peak of inv_1 at 0.6 V, tt and 1 τ is 575.09 mV with a 20 τ window and 575.06 mV with a 1 τ window doubled once, and a 0.01 τ window fails its point with "output not settled". Unit test "settled within 1 mV of the level at t = 0, either side of the limit". The CI noise runs (``build/nadir run --study noise --corner C -j 3`` at tt, ss and ff) give every glitch peak of the mux2_1 select arc with A0 high and A1 low, at 0.5 to 16 τ, settled and within 0.095 mV of its direct deck. The review's 0.25 τ width: ``build/nadir run --study noise --corner tt --noise-study tests/cases/noise_mux2_quarter_tau.toml --sample quarter -j 1`` gives every peak of that arc at 0.6 and 0.25 V, both levels, settled with no doubling and within 0.0001 mV of its direct deck (2.15 mV at 0.6 V and full height from the low level). The full tt sample (``--sample full``) runs that width on every arc, with direct decks only on its fixed sample.
   * - R13
     - The two ideality factors were one quantity.
     - medium
     - One slope over a decade of current (1 to 10 nA × W/L) and one smallest local slope (ln 10 / max(gm/ID) between 10 pA and 10 nA × W/L), and n from each.
     - Unit test "SS_dec, SS_min, n_dec and n_min by hand on an exponential with n = 1.5": n_dec is 1.5, and SS_min is the hand value of two-sample central differences. On the 0.74/0.13 µm NMOS at tt and 50 mV the two differ by the measured curvature (n_dec 1.436, n_min 1.424, ``build/nadir run --corner tt --study devices``). SS_dec is also measured by two ``when`` measures in the direct deck.
   * - R14
     - Some derived figures had no second simulation or hand calculation.
     - medium
     - Direct decks and hand calculations for each.
     - Hand calculations "Vth_lin by hand", "inverting curve with two crossings, by hand" and "lowest functional supply on a synthetic grid, by hand"; the direct cell deck measures VM and the peak gain, and NML and NMH are formed from its figures. The glitch peak is compared with a hand-written PWL deck (ctest ``glitch_pwl``), and each immunity height has a direct transient at the bisected height and unit tests of the bisection on a synthetic exponential peak curve.
   * - R15
     - The standalone header lacked lines that signoff writes.
     - small
     - The standalone header writes the same lines, and the options are read from ``.option``.
     - Unit tests "the standalone header equals the one signoff writes" and "the standalone sky130 tt header equals the one signoff writes", each against a header copied from a signoff run, and "a library section is written out as signoff writes it".
   * - R16
     - Signoff gives each bench command one core.
     - small
     - The bench runs one worker.
     - ``nadir bench`` sets one worker (``src/main.cpp``).
   * - R17
     - Absence on both sides, and a direct ``meas`` out of interval.
     - small
     - Absent on both sides agrees, and an out-of-interval measure is absent.
     - Unit tests "direct comparison: absent on one side disagrees, absent on both agrees" and "direct output: measures, out-of-interval measures and the completion line".
   * - R18
     - The sense of an arc from the local gain sign.
     - small
     - The sense comes from the truth table.
     - The sense comes from the truth table and is passed to the extraction. Unit tests "arcs from truth tables of the six functions" (the mux2 select arc with A0 = 1 and A1 = 0 is inverting) and "the sense is taken as given, not from the local gain". ``tests/cli_test.sh`` reads the clean tt cells run: the 21 arcs and their side states equal ``tests/cases/arcs_expected.txt``, and the mux2_1 select arc with A0 high and A1 low has both levels with VOH above VOL at 1.2, 0.6, 0.4, 0.25 and 0.15 V, which a non-inverting reading could not give.
   * - R19
     - Exit codes of ``nadir run``.
     - small
     - 1 on any flag, 2 on a failed point or unreadable input.
     - ``tests/cli_test.sh``: a moved figure exits 1; a truncated baseline, a garbled kit, a missing model file and ``nokit`` exit 2.
   * - R20
     - The CI heights stopped at 0.8 and gave no immunity bracket at 0.6 V, tt and 1 τ.
     - high
     - The CI heights are 0.3, 0.5, 0.8 and 1.0.
     - ``doc/noise_immunity.md`` (``build/nadir report immunity --out doc/noise_immunity.md``) gives the immunity of every CI arc at 0.6 and 0.25 V, both levels and every CI width, at tt, ss and ff. inv_1 at 0.6 V, tt and 1 τ from the low level has 528.8 mV (0.88 of the supply), between its peaks of 142.2 mV at height 0.8 and 575.1 mV at 1.0. At 0.25 V and 1 τ, tt gives immunities for inv_1 from both levels and for nand2_2 and a21oi_1 from the high level, and ss gives none, each absence with a full-height peak of at most 104.2 mV. The report refuses an absent immunity whose full-height peak reaches half the supply (unit test "immunity report: an absent immunity with a full-height peak at half the supply fails, just below passes"), and the three CI runs pass that rule.
   * - R21
     - Widths from the tt delay left the slow corner without immunity at 0.25 V.
     - high
     - The shared width grid runs to 64 τ, and the CI widths are 0.5, 1, 4 and 16 τ.
     - The same report at ss: at 0.25 V and 16 τ there are immunities for inv_1 (220.3 and 185.9 mV from the low and high level), nand2_2 (237.5 and 176.6 mV), nor3_1 from the low level (246.1 mV) and a21oi_1 from the high level (222.7 mV). The xor2_1 and mux2_1 arcs from both levels, nor3_1 from the high level and a21oi_1 from the low level are still absent there, with full-height peaks of 0.1 to 110 mV. The 32 τ and 64 τ widths are in the full sample, which has not been run.
   * - S1
     - The cells and noise benches had no row for the peak gain bound, for a figure absent on one side only, or for the immunity check, so a missed accuracy gate could pass CI.
     - high
     - Every bench prints ``direct_failed``, the count of figures outside their own bound or absent on one side only, held at 0 by a ``[[spec]]`` row.
     - Rows ``devices_direct_failed`` and ``cells_direct_failed`` in ``signoff/nadir.toml``, the peak gain counted at 1 %; unit tests "direct comparison: absent on one side disagrees, absent on both agrees" and "direct comparison: peak gain bound of 1 % of the direct value, either side, bench above and below". The noise bench has ``noise_direct_failed`` in ``signoff/noise.toml``, which counts a peak settled or present on one side only.
   * - S2
     - Linear interpolation between glitch heights cannot place the half-supply crossing within 5 % of the supply in weak inversion.
     - high
     - The grid brackets the crossing and further transients bisect it.
     - Unit test "immunity by bisection on an exponential peak curve, where the linear crossing misses by far": the bisected height lies within the hand bound of the curve's inverse, where the linear crossing leaves the peak 77 mV (31 % of a 0.25 V supply) short; unit test "immunity bisection that cannot meet its bound in 20 steps fails the point". Fault ``immunity_linear``, applied to a copy and run with ``build/nadir run --study noise --corner tt -j 3``, puts an immunity peak 56.6 % of the supply away from half the supply while every direct deck still agrees. The clean CI runs stay within 0.978 % (tt), 0.992 % (ss) and 0.974 % (ff).
   * - S3
     - A window fixed by the tt delay leaves slow ss outputs unsettled, absent on both sides and passing.
     - high
     - The window extends until the output settles, and an output that never settles fails its point.
     - ctest ``glitch_window`` fails a point whose window never settles. The ss CI run (``build/nadir run --study noise --corner ss -j 3``) doubled the window on 11 curves at 0.25 V, at most three times, and every glitch peak settled and agreed with its direct deck, which ran the same final window.
   * - S4
     - On a non-inverting arc the first Vout = Vin crossing lies near 0 V, and VM drift would go unseen.
     - medium
     - VM is the crossing between VIL and VIH.
     - Unit test "non-inverting curve: VOL at VIL, VOH at VIH, and VM between them", on a curve that meets Vout = Vin three times; the direct deck measures VM with ``from`` and ``to`` one sweep step outside its own VIL and VIH, because ``meas ... from=`` missed the crossing in the first interval after it on the mux2_1 select arc at 1 V (tt and ss, full sample), and keeps only a crossing between VIL and VIH.

Second review of landed main
----------------------------

A review of landed main, run as a new user would with probes on a clone, found the cases below.
The tests of L1 to L6 were run on the code before the repair and failed there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Test or run
   * - L0
     - The locked ``signoff/liberty.limits.toml`` was missing from the project, so every ``signoff run`` failed its lock check.
     - high
     - The lock is copied into the project and committed.
     - ``signoff lock`` passes; every ``signoff run`` in ``make check`` compares the lock.
   * - L1
     - A symbolic link inside a run folder had its target's contents deleted by the next run, which then exited 2.
     - high
     - Emptying a run folder removes a link itself and never follows it.
     - ``tests/cli_test.sh`` "a run over a folder holding a link exits 0", "the link's target keeps its file" and "the link itself is gone".
   * - L2
     - Two runs into one folder mixed their results, and ``accept`` took the mixed run.
     - high
     - A run locks its folder for its whole life, a second run into it exits 2 naming the folder, and ``accept`` and the reports take the lock shared.
     - ``tests/cli_test.sh`` "a second run into a folder in use exits 2", "the second run names the folder", "accept during a run exits 2", "the first run completes with exit 0" and "accept after the first run ends exits 0".
   * - L3
     - ``nadir check-pending`` read the configurations beside the pending file, so spec rows in a list outside ``signoff/`` passed.
     - high
     - The gate reads the configurations in the project's ``signoff/``, and fails when it finds none or cannot read one.
     - ``tests/cli_test.sh`` "spec rows in a list outside signoff/ exit 1", "both rows outside signoff/ are named" and "a project with no configuration fails the gate"; unit test "a folder with no configuration, or with limits files only, fails the pending gate".
   * - L4
     - A repeated flag, a worker count below 1 and a misspelt flag ran with exit 0.
     - medium
     - Each exits 2 with a message before anything runs.
     - ``tests/cli_test.sh`` "a repeated flag exits 2", "-j 0 exits 2", "-j -1 exits 2", "a misspelt flag exits 2" and "nothing ran for the refused flags".
   * - L5
     - A τ entry cut short gave drift flags that nothing attributed to the τ table.
     - medium
     - Noise results and baselines record τ at each supply of their sample, and a difference is named as a provenance change.
     - ``tests/cli_test.sh`` "the baseline records tau at its supply" and "a cut tau entry is named as a provenance change", on a copy of ``tests/cases/noise_tau_probe.toml``.
   * - L6
     - A cell's worst margin named one arc while two had no margin.
     - small
     - The cell totals name every arc without a figure.
     - Unit test "a cell total names every arc that has no figure".
   * - L7
     - The README did not show the full sample's run folder.
     - small
     - The README and the usage text give ``build/runs/K/full/C/STUDY/``.
     - ``tests/cli_test.sh`` "help names the run folders of both samples".

Repairs to the noise study
--------------------------

The noise study agreed with its direct decks, but both shared one time step that was not converged.
The cases below come from the issue that asked for the repair, and each names the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Test or run
   * - N1
     - At min(w, τ)/20, shared by the session and the direct decks, 3 CI peaks at tt lay 2 to 3 mV from a converged run (nor3_1, low level, 0.6 V, 1 τ, full height: 354.86 against 351.83 mV), and the direct decks could not see it.
     - high
     - The direct decks run at min(w, τ)/400, shown converged by halving, and the session at min(w, τ)/80, the largest step of a measured curve within 1 mV of them.
     - ctest ``noise_direct_step`` (worst move on halving 0.074 mV; at /200 it was 0.163 mV). The convergence table in the method notes, from ``build/nadir run --study noise --corner tt -j 2`` with each session step: worst 3.146, 1.144, 0.819, 0.430 and 0.163 mV at /20, /40, /80, /120 and /200. The CI runs at /80 agree within 0.819 mV (tt), 0.287 mV (ss) and 0.573 mV (ff).
   * - N2
     - ``--option method=gear`` flagged 16 figures, an immunity peak moving by 10.8 mV.
     - high
     - The converged step and the search to 0.05 % of the supply.
     - ``build/nadir run --study noise --corner tt -j 3 --option method=gear``: no figure shifted beyond its tolerance; the largest glitch peak shift is 0.861 mV (nor3_1, low level, 0.6 V, 1 τ, full height) and the largest immunity peak shift 0.015 mV.
   * - N3
     - ``--option reltol=1e-2`` moved four immunity peaks by 2.4 to 3.3 mV inside the bisection's stop band of 1 % of the supply.
     - high
     - Regula falsi with the Illinois modification stops within 0.05 % of the supply, and the ``noise_immunity`` row holds ``immunity_off_pct`` at 0.05.
     - ``build/nadir run --study noise --corner tt -j 3 --option reltol=1e-2``: no figure shifted beyond its tolerance; the largest immunity peak shift is 0.081 mV and the largest glitch peak shift 0.625 mV. Unit tests of the search in ``tests/test_glitch.cpp``; fault ``immunity_linear`` fails ``spec:noise_immunity``.
   * - N4
     - The second simulation ``glitch_pwl`` agreed with the bench only at the bench's step.
     - medium
     - Its hand-written deck runs at the direct step.
     - ctest ``glitch_pwl``.
   * - N5
     - At 2,000 points a steep arc's peak gain read 1.8 to 2 % low, and the direct deck shared the points.
     - medium
     - The session and the direct deck sweep the two steepest intervals again at a tenth of the step, and a peak gain not resolved there is absent with its reason.
     - ctest ``cell_peak_gain``: 222.61 in the session against 222.57 from a 20,000-point deck (mux2_1 A1 at 0.3 V, ss), and the mux2_1 select arc at 0.6 V, ss, absent as unresolved. Unit tests "a steep tanh curve reads 2 % low on the coarse sweep and within 0.05 % once refined, by hand" and "a refined peak gain is kept within a tenth of itself of the coarse one, either way".
   * - N6
     - The full noise run of one corner took 4,375 s on 4 workers, mostly one worker on ``sg13g2_mux2_1``, because a shard was a cell.
     - medium
     - One shard an arc, the cells with more devices first, with a progress line as each shard ends.
     - The full tt run, ``build/nadir run --study noise --sample full --corner tt -j 8``: 3,111 s of wall time on 8 workers, with a Liberty run of lower priority sharing the machine for most of it, and 49,812 session transients taking 19,488 s of processor time. The processor time alone is 41 minutes on 8 workers, so the goal of 20 minutes is missed at the converged step. The longest shards were the mux2_1 arcs, about 1,450 s each. Its fixed direct sample agreed within 0.722 mV.
   * - R29
     - The full-run figures counted the old grid.
     - medium
     - The budget counts the 8 × 9 grid and the search, with the cost a transient measured at the converged step.
     - The same full tt run: 39,312 grid transients and 10,500 of the search, 0.39 s of processor time a transient at min(w, τ)/80.

Review of the noise study revision and the Liberty views
--------------------------------------------------------

The findings of the later reviews of the plan, with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Test or run
   * - R22
     - The budget left out the Liberty characterisation.
     - high
     - CI writes the libraries afresh for a fixed sample of three cells, both edges of a grid point come from one pulse, and the seven-cell library is a run outside CI.
     - The CI log of the clean-clone run gives its time, and the full library run's time is quoted with its command in the closing note of the Liberty timing issue.
   * - R25
     - The CI budget rested on figures that did not add up.
     - high
     - The budget is measured on the machine CI runs on at every issue.
     - Each closing note gives the CI time of its clean-clone run.
   * - R28
     - A corner left out made the mapping and path gates unrunnable.
     - high
     - Mapping and paths run at every corner whose library is written and holds the cells the adder needs, and each other corner is printed as not run with the key of its pending row.
     - Unit tests "a corner left out is not run, with its present key", "a cell left out stops its corner, with the cell's present key" and "a left-out key needs a row of the pending list".
   * - R23
     - Propagated-noise tables missed their own playback bound between grid heights.
     - high
     - Each table gains heights where a run at the middle of an interval misses the straight line by more than half the playback bound, and is written with its own index.
     - Unit tests in ``tests/test_noise_tables.cpp`` ("a middle 2.5 % off the line, just past and just inside, of the run's value", "a steep peak gains the middles that miss until each interval holds"); ctest ``noise_table_heights`` on the inverter at 0.6 V, tt, 1 τ from the low level; ``nadir playback`` at unseen heights, widths and the last interval of every written corner in CI.
   * - R24
     - The kit corners had no cell or noise study point of their own.
     - medium
     - The cell, noise and timing studies run at each Liberty corner's own process, supply and temperature.
     - ``nadir playback`` compares every pin's VIL, VIH, VOL and VOH with a direct transfer curve at the corner within 1 mV, at every written corner in CI.
   * - R26
     - A swapped input-voltage pick could not fail on the CI sample.
     - high
     - The planted fault swaps the output group's pick, and the input pick is held by unit tests.
     - Fault ``output_pick_swapped`` in ``signoff/liberty.toml``, caught by ``nadir playback`` at tt_1p20V_25C; unit tests "an input's VIL is the least and VIH the greatest over its arcs, in either order" and "the output's VOL is the greatest and VOH the least over the arcs, in either order".
   * - R27
     - The propagated-noise tables had the names of another model.
     - high
     - The timing group carries ``noise_immunity_low`` and ``_high`` and ``propagated_noise_height_low``, ``_high``, ``propagated_noise_width_low`` and ``_high``, in volts and the library's time unit.
     - The hand-worked case ``tests/cases/liberty_noise_hand.lib`` that the writer's output must match, and the playback.

Liberty views, noise and paths
------------------------------

A case found while building the timed paths, with the change and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Test or run
   * - P1
     - OpenSTA's delay of the carry path to ``cout`` at ff_1p32V_m40C, with no case set, was 10.15 % above the slowest ngspice run of its side vectors, and the corner was left out for it. Read stage by stage against ngspice, the gap came from slews that OpenSTA merges into a pin from an input that the vector holds: ``_58_/Y`` rose with a slew of 64.2 ps in OpenSTA against 26.3 ps in ngspice, from ``cin`` ramping in OpenSTA and held in ngspice. The installed OpenSTA 3.1.0 keeps merging such a slew under ``set_case_analysis``.
     - high
     - Each simulated side vector is timed again in OpenSTA as ngspice runs it, with every other input held by ``set_case_analysis`` and every arc from a held pin disabled by ``set_disable_timing`` (``sta/path_vector.tcl``), and each vector's delay must lie within 10 % of its ngspice delay on the reported route. OpenSTA's delay with no case set is printed beside it. ff_1p32V_m40C is written again, and its pending row is gone.
     - Unit tests "a vector's case holds every other input and disables the arcs from constant pins", "OpenSTA under a vector's case: a held input's slow slew stays off the path, 0.12 ns by hand" (0.4 ns under ``set_case_analysis`` alone), "two reports take the same route only with the same pins and edges", "the worst error is the farthest from zero, in either order" and "a path error just past 10 % in either sense misses"; ``build/nadir paths -j 4`` at the five corners, worst error +4.54 % (ff_1p32V_m40C, path to sum[2]).
   * - P2
     - On the CI grid of 0.5, 1 and 4 τ the immunity tables of buf_1 at every corner, and of nand2_2 at ss_0p40V_27C from the low level, held one width, and ``nadir playback`` cannot place a point off a grid of one entry, so it refused every CI library.
     - high
     - The immunity is searched at its own widths, ``immunity_widths`` of ``studies/liberty.toml``, which hold the propagated tables' widths and add 2 τ in the CI sample.
     - Unit tests "the immunity widths default to the widths and must hold each of them" and "the noise grid of each sample of studies/liberty.toml"; ``nadir playback`` at the five corners in CI.
   * - P3
     - With refined heights only, the propagated-noise tables missed their playback bound at unseen widths near the knee: buf_1 at tt_1p20V_25C, low level, 3 τ and 800.7 mV read 362.8 mV where ngspice gave 141.4 mV.
     - high
     - Each propagated-noise table is refined in width by the same middle-point rule as in height, in turns, and each immunity table in width with the immunity searched at the middles. An arc whose tables still miss at the caps is written without its six noise tables and needs a ``noise_tables:playback`` row in ``signoff/pending``, which the playback checks. buf_1 stands there at all five corners.
     - Unit tests "a table with a knee in width gains widths there until the line meets the bound", "a table refined in width misses past its cap of widths or rounds", "an immunity table gains widths only between widths with an immunity" and "a timing group written without noise tables needs its row in the pending list"; ``nadir playback`` at the five corners, every item within its bound.
   * - P4
     - The playback judged an immunity table by the output peak of one glitch at the table's height against half the supply, an error that is the height error times a slope of 1.8 to 16.9 near the immunity.
     - medium
     - The true immunity at the unseen width is searched between the table's height less and plus its bound, and the error is the distance in height, against 5 % of the table's height or 2 mV.
     - Unit tests "playback immunity: ..." in ``tests/test_playback.cpp``; ctest ``noise_playback`` with the immunity 10 % low.
   * - P5
     - At 1.84375 τ on nand2_2 at ss_1p08V_125C ngspice stopped with "Timestep too small" at the glitch's first corner, and the shard failed.
     - medium
     - A glitch stopped that way runs once more at a step 0.1 % finer, and the session names ngspice's complaint when a transient ends short.
     - ctest ``noise_finer_step``, which failed before the change.
   * - P6
     - Pin capacitance counted charge drawn after the cell's delay point; short paths missed by +10.5 % at ff_1p32V_m40C.
     - high
     - Charge until the output crosses half the supply; each input's change is timed under 6 of the 256 side vectors of the other inputs.
     - ctest ``pins_direct``, ``paths_change_deck``; ``nadir paths``.
   * - P7
     - Tables taken with straight ramps: carry paths 14.6 % fast at ss_0p40V_27C.
     - high
     - Tables, signoff and path decks use a driver waveform from a chain of inverters.
     - ctest ``driver_direct``; ``nadir paths`` carry sweep.
   * - P8
     - Fan-out-of-four inv_1 chain 14.6 % fast at ss_0p40V_27C: the driver edge ended as into a capacitor.
     - high
     - Driver from a fan-out-of-four chain; slew thresholds 5 % and 95 %.
     - ``nadir paths`` chain.

Repairs from the third review
-----------------------------

A review of landed main at commit c69bded, run as a new user would with probes on clones, found the cases below.
Each case is a test in ``make check``, and each test but T5 was run on the code before the repair and failed there (the commit messages of the branches ``fix-proc``, ``fix-playback``, ``fix-prov`` and ``fix-noisetab`` say how).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Test or run
   * - T1
     - With ``build/liberty/`` holding only the ``tt_1p20V_25C`` library and no pending rows, ``make playback`` printed four corners as not played back and exited 0.
     - high
     - ``nadir playback --corner C`` fails on a library that is not written unless ``liberty:liberty:C/present`` stands in ``signoff/pending``, and then prints the corner as not played back with that key. ``make playback`` runs it at every corner and fails at the end when one failed. One reader of pending keys serves the mapping, the noise-table rows and the unwritten library.
     - ctest ``noise_playback``: a tree holding one library, with no row, its own row, another corner's row and a wildcard row, and ``make -o build playback`` on a tree holding one library, which fails naming four keys and passes with their four rows. Unit test "a key without a pending row is named, a row's key read as a pattern and never the other way".
   * - T2
     - ``nadir liberty`` killed with SIGKILL left its shards running under init with the run folder's lock, so the next run was refused as "in use by another run".
     - high
     - Every child (the shards of ``nadir liberty`` and ``nadir run``, their ``ngspice -b`` decks, Yosys and OpenSTA) gets the parent-death signal right after fork and exits at once when its parent is already gone, so a killed run frees its lock.
     - ctest ``killed_runs``: a liberty run and a cells run are killed once their shards start, every process of the scratch folder must end within 20 polls, and the next run into the same folder must start its shards.
   * - T3
     - The killed run left the earlier library byte-identical in place, for the playback and signoff to take as current.
     - high
     - ``nadir liberty`` takes its folder's lock and removes its corner's library, with any temporary left of an earlier write, before it loads the kit, and writes the new one through a hidden temporary file and a rename.
     - ctest ``killed_runs`` (the killed run and a run that fails on a missing model file both leave no library). Unit tests "a temporary of a library is hidden beside it and never ends in .lib" and "removing a written file takes its abandoned temporaries and nothing else".
   * - T4
     - A PMOS ``vfbo`` raised by 1 % in a kit copy moved 518 of 904 delay entries and nothing named the changed file.
     - high
     - The library's opening comment carries the provenance of a baseline (ngspice version, temperature, options, init, header lines, the SHA-256 of every model and OSDI file the header loads, of the cell netlist and LEF, and of each cell's ``.subckt`` text, and the noise study's window and step). ``nadir liberty`` compares it with the committed library of the same corner and prints each changed input in the bench's words, or why it could not compare.
     - Unit tests ``[provenance]`` in ``tests/test_liberty_provenance.cpp``, among them "a raised PMOS vfbo in a kit copy names exactly the PSP parameter file". ``tests/cli_test.sh`` "A LIBRARY NAMES THE MODEL FILE THAT CHANGED SINCE THE COMMITTED ONE", which names exactly ``sg13g2_moslv_parm.lib``.
   * - T5
     - The review read the playback's output width as taken from the first crossing of half the peak to the last.
     - medium
     - No product change. The playback has run the noise study's direct deck since the merge of the playback with the noise study's decks, and that deck sums every stretch beyond half the peak (at most four, a fifth leaving the width absent with its reason). The first-to-last width was the playback's first version.
     - ctest ``playback_width``: a stand-in cell whose output is a PWL source with two and four humps gives 1.25 ns and 2 ns through the playback's deck against 7.125 ns and 9.5 ns first to last, equal to the session's ``glitch_width`` on the same waveform, and five humps fail the point. The test passes on the code before, and fails on a copy whose deck ends the first stretch at the last crossing back.
   * - T6
     - ``nadir map`` on a library without a buffer failed with ABC's message, which names no cell. The Liberty reader took ``function : "!(A";``. A group with four of its six noise tables was refused only after the playback had emptied its folder and run transfer decks.
     - medium
     - ``nadir map`` looks for a buffer by truth table before Yosys runs and says that none is there. One function parser, in the Liberty reader, refuses a function that does not parse with its line and serves the view, the paths and the mapping. The playback reads and checks the whole library, pins against the kit's netlist included, before any deck runs.
     - ctest ``adder_mapping`` (``two_cells.lib`` and ``no_buffer.lib`` name the missing buffer). Unit tests "a function that does not parse fails the view with its line" and "a buffer is a cell whose function is its one input, however written". ctest ``noise_playback``: four of six tables exits 2 with no deck run and the run folder untouched.
   * - T7
     - The full ``tt_0p60V_27C`` run wrote no library at all on one absent entry, ``propagated_noise_width_high`` of nand2_2 B, row 0 value 3.
     - high
     - An absent entry in any of the six tables is the arc's miss, named with its table, width and height, so only that arc's six tables are left out (with its pending row) and the rest of the library is written. A width table starts above the highest height at which any run made for it, at a grid width, an added width or a middle, has a peak under 2 mV.
     - Unit tests "a peak under 2 mV above the lowest height moves the width table's start above it, at either width", "a width added by refinement with a peak under 2 mV moves the width table's start above that height" and "an absent entry that reaches the merge leaves its arc's six noise tables out, and the library is written". ``build/noise_tables_sample sg13g2_nand2_2 tt_0p60V_27C 0.25,0.5,1,2,4 0.2,0.3,0.4,0.5,0.6,0.7,0.8,1.0`` on c69bded's code gives the absent entry at 0.25 τ and 0.4 of the supply, peak 1.802 mV, where the peak falls from a coupled 6.44 mV at 0.2 to 0.52 mV at 0.5. The same run on the repair gives B all six tables, the width table from 0.7 of the supply.
   * - T8
     - Two unmet figures had no row in ``signoff/pending``: the full noise run's goal and the peak gains not resolved on CI curves.
     - medium
     - Rows ``goals:noise_full_run:tt`` and ``cells:peak_gain:tt``, ``:ss`` and ``:ff``, each with its measured figure and the run that made it.
     - ``make check`` prints the list.

Noise tables checked inside every cell
--------------------------------------

The findings of the review of the noise-table, budget, power and provenance revision that this work builds, and the case that motivated it, with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Case
     - Severity
     - Fix
     - Test or run
   * - C1
     - nand2_2 A with B high, ``propagated_noise_width_low`` of the CI library of ``tt_0p60V_27C`` written at c69bded, read 198.7 ps in its last cell at 0.8164 ns and 0.4273 V where ngspice gives 172.3 ps, against a bound of 8.6 ps. Its four corners agreed within 0.6 ps and the middles of its edges within 1.8 %, so the refinement passed it, and the playback's point in that cell lay where the error was 10.27 ps against 13.05 ps.
     - high
     - The centre of every cell of a propagated-noise table is run and compared with the bilinear value of its corners against half the playback bound, and a cell that misses gains the middle of the axis along which its value moves more. The playback runs one point inside the last cell and the four cells of largest twist of every table in CI, and inside every cell with ``--sample full``.
     - ctest ``playback_last_cell`` holds that point against the playback's own deck: on the committed library of c69bded it failed (198.8 ps against 172.3 ps, error 26.46 ps against 8.616 ps). Unit tests "a bump inside a cell passes at its corners and edge middles, misses at its centre and is refined", "a bilinear table passes at every centre however large its twist", "a centre 2.5 % off the mean of its corners, just past and just inside, of the run's value", "a small centre is held to 1 mV, and an output width to 1 ps, either side of the floor", "a cell whose value moves more along one axis gains the middle of that axis, in either order" and the eight "playback cells: ..." cases. ``build/noise_tables_sample sg13g2_nand2_2 tt_0p60V_27C 0.5,1,4 0.2,0.4,0.6,0.8,1`` gives the refined table 172.3 ps at that point.
   * - R30
     - The 2-core CI budget could not be met by the levers it named.
     - high
     - Every part's processor time is printed by ``make check`` (``cost`` lines). The session's glitch window ends early where every node of the circuit is back at its level (R34); C++ fault builds go through ccache and compile only their patched source; the two Liberty faults write only the tables they target; the noise bench's direct decks are a bench of their own, so the immunity fault reruns the session alone; the timed paths run at a step four times coarser, taken from their convergence curve, and stop after the longest reported path; on fewer than four cores the two lanes of ``make check`` run one after the other. In CI the playback runs five cells a table, chosen from the table alone.
     - The 2-core run of ``.ci/run`` on a clean clone and its processor time by part in the method notes ("CI cost on two cores").
   * - R33
     - A one-entry immunity table is never played back. On the CI grid of 0.5, 1 and 4 τ both low immunity tables of nand2_2 at ``ss_0p40V_27C`` held one entry, at 4 τ.
     - medium
     - The interval below the widest width is bisected four times at most until the table holds two entries, and a table still left with one entry is the arc's named miss.
     - Unit tests "an immunity present at the widest width only is bisected toward the last width without one", "an immunity table left with one entry after its bisections fails by name" and "an immunity table of two entries or more, or of none, is not bisected". ``build/noise_tables_sample sg13g2_nand2_2 ss_0p40V_27C 0.5,1,4 0.2,0.4,0.6,0.8,1``: both low tables gained 2.5 τ (A 345.8 mV, B 371.3 mV).
   * - R34
     - A window that ends once the output is back within 1 mV of its level would end before a glitch that arrives late. A first rule, the output having left its level and come back after the input glitch, still lost the second hump of nor3_1 A (B=0, C=0) from the high level at 0.6 V, 0.5 τ and full height: the width fell from 335.7 ps to 8.9 ps, flagged by the baseline and the full-window direct deck.
     - medium
     - The window ends early only at a sample after the input glitch where the output has left its level toward the other rail and come back within 1 mV, and every node of the circuit (the cell's internal nets, the output and the load's output) is within 1 mV of its own level at t = 0. ngspice breakpoints read only saved vectors, so the deck saves those nodes. The direct decks keep the full window.
     - ctest ``noise_second_hump`` on the nor3_1 case (failed on the first rule, 8.95 ps against 335.67 ps); ctest ``noise_early_end``, every peak and width of the mux2_1 select arc at 0.25 τ equal to the full window's; unit tests in ``tests/test_settle_nodes.cpp``; ctest ``session_breakpoints``. The CI noise bench at tt, ss and ff gives results identical to the full window's with no drift and no direct disagreement. ctest ``noise_early_end_reached`` is a listed miss: with every node held, none of the mux2_1 points ends early.
