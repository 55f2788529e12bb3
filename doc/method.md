# Method

We measure SG13G2 devices and cells with one libngspice session per worker process.
Each deck is loaded once and every later point is reached with `alter`.
The vectors of each analysis arrive through the `SendInitData` and `SendData` callbacks, so no raw file is written or read.
Every figure is also measured by a direct deck, run as its own `ngspice -b` process, and compared with a stored baseline of its corner.

## Session

The library does not read the kit's `.spiceinit`, so we load the OSDI files with `osdi` commands before the deck.
Commands name sources in lower case, because the shared library does not fold the case of their arguments.

A point fails when ngspice prints a line with `Error`, asks to exit, returns non-zero from a command, or delivers a vector whose length differs from the requested sweep.
When ngspice asks to exit, the message carries its last lines, which usually name the file or card at fault (a missing `sg13g2_moslv_mod.lib`, say).
After each `alter` we read the source back with `print @SOURCE[dc]`, and the saved nodes must hold the altered value at every sample, so a stale alter cannot pass.

We save only the probed nodes and ammeter branches, and `destroy all` follows every point.
Without it the library keeps every plot.
`OMP_NUM_THREADS=1` and `set num_threads=1` keep each run on one core.

## Device study

Each device type is one deck with every geometry of the kit as its own instance, and each drain is fed through its own zero-volt ammeter.
The PMOS deck writes its sources from the node to ground, so every source holds a magnitude (VSD, VSG, and VBS with the body above the source) and the ammeters read |ID|.
The gate is swept from 0 to the nominal supply in 2 mV steps, once at each bias point, and the drain and body sources are altered between sweeps.

| bias point | SG13G2 | SKY130 |
|---|---|---|
| low drain voltage | 50 mV | 50 mV |
| high drain voltage | 1.2 V | 1.8 V |
| reverse body bias, at the low drain voltage | 0.4 and 0.8 V | 0.5 and 1.0 V |

Body bias is a reverse-bias magnitude, so the NMOS body sits below its source and the PMOS body above it.

| figure | taken at | definition |
|---|---|---|
| Vth_cc | every bias | gate voltage at which \|ID\| reaches 100 nA × W/L, linear in log \|ID\| between samples |
| Vth_lin | low drain voltage | VGS at peak gm less ID/gm there, less VDS/2, with gm from central differences |
| Vth_sat | high drain voltage | the same tangent on sqrt(\|ID\|), with no VDS/2 term |
| DIBL | per geometry | (Vth_cc at the low drain voltage − Vth_cc at the high one) / their difference, stored in V/V |
| body-effect shift | each reverse bias | Vth_cc under the bias less Vth_cc without it |
| SS_dec | both drain voltages | gate voltage step from 1 nA × W/L to 10 nA × W/L, stored in V/dec |
| SS_min | both drain voltages | ln 10 / max(gm/ID), gm from central differences over two samples either side, where \|ID\| lies between 10 pA × W/L and 10 nA × W/L |
| n_dec, n_min | both drain voltages | SS / (ln 10 × kT/q), with T from the header's `.temp` |
| gm_peak, vgs_gm_peak | low drain voltage, no body bias | the peak gm and its gate voltage; absent wherever Vth_lin is |

A threshold is absent, with its reason in the results table, in these cases:

- the target is already met at the first sample
- |ID| at VGS = 0 is above 1 % of the target, because junction leakage then dominates
- the current never reaches the target
- the steepest point of the tangent's curve lies at the first or last interior sample

The slopes take the current as measured, with no leakage rule. A leakage floor only flattens the low end of the curve, so it cannot make the smallest local slope, and it moves SS_dec only where it is a sizeable share of 1 nA × W/L.
SS_dec is absent when 1 nA × W/L is already met at the first sample or 10 nA × W/L is never reached, and SS_min when no sample lies in its window.
DIBL and the body-effect shift are absent when either threshold they are formed from is absent.

`nadir report width` writes `doc/vth_width.md`, the Vth_cc of the width set at each corner, from the last device run of each corner.

## Cell study

The truth table of a cell comes from a DC operating point at the nominal supply for every input vector, and the output must settle within 10 % of a rail.
An arc is an input with a side state in which toggling the input toggles the output.
Its sense comes from the truth table, never from the local sign of the gain, which can flip near a rail at the lowest steps.

We study six cells of the kit's netlist: `sg13g2_inv_1`, `sg13g2_nand2_2`, `sg13g2_nor3_1`, `sg13g2_a21oi_1`, `sg13g2_xor2_1` and `sg13g2_mux2_1`.
Their truth tables give 21 arcs (1, 2, 3, 5, 4 and 6).
The xor2 arcs with the other input low and the mux2 data arcs do not invert, and the mux2 select arc inverts when A0 is high and A1 low.

The cell deck is loaded once.
At each supply step we alter the supply and the side inputs and sweep the input from 0 to the supply in 2,000 steps, with the output unloaded.
The steps of each sample are in `studies/cells.toml`: the CI sample takes 1.2, 0.6, 0.4, 0.25 and 0.15 V, and the full sample all 13 steps from 1.2 V down to 0.1 V.

| figure | definition |
|---|---|
| VIL, VIH | first and last crossing of the gain through −1 (inverting arc) or +1 (non-inverting arc) |
| VOH, VOL | Vout at VIL and VIH on an inverting arc, the other way round on a non-inverting one |
| NML, NMH, NM | VIL − VOL, VOH − VIH, and the lesser of the two |
| VM | the Vout = Vin crossing between VIL and VIH |
| peak gain | the largest \|dVout/dVin\| of a second sweep at a tenth of the step over the two intervals either side of the steepest sample, clamped at the sweep ends, absent where it is not resolved (below) |
| lowest supply | lowest step with both unity-gain points and NM > 0; for a cell, the highest over its arcs |

The gain uses central differences inside the sweep and second-order one-sided differences at its ends, as ngspice's `deriv` does.
The pair is valid only when |g| < 1 at both ends and the crossings are even in number.
Otherwise VIL, VIH and the margins are absent with "gain above 1 at sweep end", or with "peak gain below 1" when the gain never reaches 1.
An end gain of exactly 1 counts as steep.

`nadir report margins` writes `doc/noise_margins.md`, the worst NM of each cell at each step and its lowest functional supply at tt, ss and ff, from the last full run of each corner.
A cell that disagrees with its direct decks at a corner is left out of that corner's column and named under the table.

## Direct decks

Each bias point of each device type, and each arc and supply step of a cell, is also written from `decks/direct/` and run as a fresh `ngspice -b` process.
A `.spiceinit` in its run folder loads the OSDI files.

- The device deck measures Vth_cc with `meas dc ... when` on ln |ID|, Vth_lin, Vth_sat, the peak gm and its gate voltage from `deriv` of |ID| and of its square root with `meas ... max` and `max_at`, and SS_dec from two `when` measures at 1 nA and 10 nA × W/L. SS_min, n, DIBL and the body-effect shift have hand-calculated unit tests instead.
- The cell deck measures the end gains and the crossing count with vector expressions, VIL and VIH with `meas ... when ... cross=1` and `cross=last`, VOH and VOL with `find ... at`, and VM with `when v(out)=v(in)` between its own VIL and VIH, all on its 2,000-step sweep. NML and NMH are formed from its figures. It then finds the steepest sample with `meas ... max_at`, sweeps one step either side of it again at a tenth of the step in a second `dc`, and takes the peak gain with `meas ... max` of that sweep, as the session does, with the same rule for an unresolved figure.

At 2,000 points a steep arc reads about 2 % low.
On sg13g2_mux2_1 A1 with A0 and S high at 0.3 V, ss, ctest `cell_peak_gain` gives 218.57 at 2,000 points, 222.57 from its own 20,000-point deck and 222.61 from the session.
Central differences err by the square of the step, so a refined figure within a tenth of itself of the coarse one lies within about 0.1 % of the converged figure, and we keep the refined figure only then.
Otherwise the peak gain is absent with "peak gain not resolved at a tenth of the sweep step".
That happens where the output swings from rail to rail within a few steps: on the mux2_1 select arc at 0.6 V, ss, the figure reads 1,000 at 2,000 points and 9,857 at a tenth of the step, while the same direct deck with the second sweep's step made 10 and 100 times smaller gives 37,248 and 39,472, so a shared step would have let the session and the direct deck agree on a figure four times too small.
In the CI runs (`build/nadir run --study cells --corner C -j 2`) 7 peak gains at tt, 8 at ss and 7 at ff are absent for this reason, all on the mux2_1 select arcs and, at ss, xor2_1 A with B low at 0.6 V. The rest agree with the direct decks within 0.0001 %.

The same absence rules are applied to the direct figures.
A figure absent on both sides agrees, and one absent on one side only is a disagreement.

| bench row | meaning | limit |
|---|---|---|
| `direct_worst_mv` | largest difference of a millivolt figure | 0.5 mV for thresholds, SS_dec and the gate voltage of the peak gm, 1 mV for cell levels, 2 mV for glitch and immunity peaks |
| `direct_failed` | figures outside their bound (the peak gain and the peak gm at 1 %), or absent on one side only | 0 |
| `drift_flagged` | figures beyond their drift tolerance, keys on one side only, a changed library section | 0 |

## Baselines and drift

A baseline is kept per kit, sample, study and corner (`baselines/KIT/SAMPLE/STUDY/CORNER.csv`).
It is picked by the corner's name, never by its process, and a `.lib` section that differs from the baseline's is flagged whatever the figures do.

Each baseline carries its provenance:

- the header lines with `$PDK_ROOT` folded back, and the `.option` settings and `.temp` read from them
- the SHA-256 of every model and OSDI file the header pulls in
- the SHA-256 of each studied cell's `.subckt` text, with blanks folded, so that the kit's netlist and the copy that signoff writes compare alike and a changed cell is named
- the version of the library and of the `ngspice` that runs the direct decks

A results table, baseline or direct table that repeats a key and figure is refused.
Each drift tolerance carries its unit, and a row in another unit is an error.
The peak gain drifts by at most 1 % of its value.
The lowest functional supply is not compared on its own, because a margin within 1 mV of zero would flip it on a move inside the margin's tolerance, so drift is judged on the margins it comes from.

`nadir run --option NAME=VALUE` puts a simulator option on the header's `.option` line for one run.
A changed option is reported with the largest shift it caused against its tolerance, or with the statement that no figure shifted beyond its tolerance.

A run empties its folder when it starts and writes its report last.
A failed run's report says that it failed and where.
`nadir accept` refuses, and leaves the baseline as it was, when the last run of that study and corner failed, never finished, or disagrees with its direct decks.

## Runs and shards

`nadir run` starts its shards as worker processes, each with its own libngspice session and run folder: one a device type, one a cell for the cell study, and one an arc for the noise study, whose cells with more devices start first.
A line on standard error reports each shard as it ends, with the shards done of all, the transients run so far and the elapsed time, and the run ends with the session transients and their processor time summed over the shards.
A run holds a lock on its folder while it runs, so a second run into the same folder is refused, and emptying the folder removes a symbolic link without following it.
Every child process (a shard, its `ngspice -b` decks, Yosys and OpenSTA) gets the parent-death signal as it starts and exits at once when its parent is already gone, so a killed run leaves no orphan holding the lock (ctest `killed_runs`).

## Noise study

Each arc is driven from a static input level, low and then high, and a trapezoid glitch toward the other rail is added on its input.
The output drives one `sg13g2_inv_1` as a real load.
The noise deck is loaded once per cell, and every glitch is altered into the pulse source of its input.

| grid | CI sample | full sample |
|---|---|---|
| arcs | one a cell | all 21 |
| supplies (V) | 0.6, 0.25 | the 13 steps of the cell study |
| heights (share of the supply) | 0.3, 0.5, 0.8, 1.0 | 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0 |
| widths (τ) | 0.5, 1, 4, 16 | 0.25, 0.5, 1, 2, 4, 8, 16, 32, 64 |
| direct decks | every grid point and every immunity height | every arc at 1.2, 0.4 and 0.2 V, widths 0.5, 2 and 16 τ, heights 0.3, 0.6 and 1.0, and the immunity height of those curves |

The CI arcs are inv_1 A, nand2_2 A with B high, nor3_1 A with B and C low, a21oi_1 A1 with A2 high and B1 low, xor2_1 A with B low, and the mux2_1 select arc with A0 high and A1 low, which passes through three stages.

The width is taken at half height, and each edge takes a fifth of it, so the input is back at its static level after 1.2 widths.
Widths are multiples of τ at each supply step, and `nadir tau` measures τ at tt and writes it into `studies/noise.toml` with the command that made it, so every corner is compared on the same absolute widths.
τ is 0.263 ns at 0.6 V and 188 ns at 0.25 V.

τ is taken in `decks/tau.sp` at tt and 27 °C:

- an `sg13g2_inv_1` under test drives one `sg13g2_inv_1` as its load
- it is driven by one `sg13g2_inv_1` whose own input is a step (a ramp of a tenth of the delay)
- τ is the mean of the rising and falling delays from the driver's output to the output under test, both at half the supply

The widths only need one fixed definition, and this is ours.
A driver fed by two more inverters shapes its input more slowly and lengthens τ, by 8.3 % at 0.6 V and 16.2 % at 0.1 V (ctest `tau_definition`, which also checks every step of the table against a fresh measurement).

Before the output is read, the session checks that the input shows the glitch that was altered in: its static level at t = 0, its top, and its width at half height within 0.1 %.

### Window and peak

The transient runs from the glitch start to 20 τ after the glitch ends, with a maximum time step of min(w, τ)/80 in the session and min(w, τ)/400 in the direct decks (`[step]` in `studies/noise.toml`, both recorded in the provenance).
When the output does not end within 1 mV of its level at t = 0, the window is doubled and the transient run again, at most five times.
An output that has still not settled fails its point, because a slow corner at a low step is exactly where a cut-off window would hide a peak.
In the CI sample tt and ff never doubled, and ss doubled 11 curves at 0.25 V, none more than three times.

The glitch peak is the largest deviation of the output from its level at t = 0, counted toward the other rail.
The output width is the time the output spends beyond half the peak, with each crossing interpolated between samples.
For a glitch of one hump that is the time between its two crossings of half the peak.
Where a second hump passes half the peak its own stretch is added, so that the width grows from zero as that hump grows.
A width taken from the first crossing to the last, or around the peak alone, jumps when a second hump passes half the peak or overtakes the first, and a table over such a width cannot meet its bound (see Noise tables).
A peak under 2 mV has no width, because half of it lies inside the 1 mV settle bound, where a settled output may end on either side.
An output that does not come back across half its peak fails its point.
At low heights the peak comes mostly from the input edges coupling through the gate capacitance, so it need not grow with the height.
On inv_1 at 0.6 V, tt and 1 τ from the low level, height 0.3 gives 27.1 mV and height 0.5 gives 24.5 mV, and a glitch of height 0.5 toward ground, which never turns the channel on, gives 26.8 mV.

### Time step

The direct decks are the reference, so their step must be converged on its own.
ctest `noise_direct_step` runs the full-height glitch of 1 τ on each CI arc, from both levels and at both CI supplies, as a direct deck at the direct step and at half of it, and fails when a peak moves by more than 0.1 mV.
At min(w, τ)/200 the nand2_2 arc at 0.6 V from the low level moved by 0.163 mV, so the direct step is min(w, τ)/400, where the worst move is 0.074 mV.
The same test holds each output width to 0.5 % or 0.2 ps, a tenth of its direct bound. At min(w, τ)/400 the worst of the 22 widths moved by 0.101 of that (xor2_1, low level, 0.6 V: 200.50 against 200.60 ps), and the two mux2_1 points at 0.25 V whose peaks lie under 2 mV have no width at either step.

The session's step is the largest whose CI peaks all lie within 1 mV, half the 2 mV bound, of those direct decks.
We ran the CI sample at tt with each step, the direct decks at min(w, τ)/400 (`build/nadir run --study noise --corner tt -j 2 --noise-study COPY --out build/runs/conv/sN`, where COPY is `studies/noise.toml` with `session = N`):

| session step | worst difference from the direct decks (mV) | at | session processor time (s) |
|---|---|---|---|
| min(w, τ)/20 | 3.146 | nor3_1, low level, 0.6 V, 1 τ, full height | 48 |
| min(w, τ)/40 | 1.144 | the same point | 90 |
| min(w, τ)/80 | 0.819 | mux2_1 select, high level, 0.6 V, 16 τ, immunity peak | 170 |
| min(w, τ)/120 | 0.430 | the same curve | 255 |
| min(w, τ)/200 | 0.163 | nand2_2, low level, 0.6 V, 1 τ, full height | 409 |

Each run took 636 or 637 session transients. We take min(w, τ)/80.
The step first used, min(w, τ)/20, was shared by the direct decks of the time, which agreed with the session within 0.1 mV and so could not see its 3 mV error.

### Immunity

The immunity height of a curve is the input height at which the peak reaches half the supply.
The grid heights bracket it, from 0 when the lowest height already reaches half the supply, since a glitch of height 0 leaves a peak of 0.
Further transients then narrow the bracket by regula falsi with the Illinois modification until the peak lies within 0.05 % of the supply of half the supply, and a grid height already within that bound is taken as it is.
Each step runs a transient at the height where the straight line between the two ends of the bracket crosses half the supply, and that height replaces the end on its own side of half the supply.
When the same end stays for a second step, its distance from half the supply is halved, so that a convex curve cannot hold one end for the whole search.
We do not stop at the first straight line between grid heights, because in weak inversion the peak grows exponentially with the height.
A search that has not met its bound after 20 steps fails the point, and its message names the grid bracket and the last bracket.
The immunity is absent, with "no height up to the supply reaches half the supply", when the full-height glitch leaves the output short of half the supply.

| figure | key | value |
|---|---|---|
| `glitch_peak` | ARC/levelL/vddS/wK/hH | output peak, V |
| `glitch_width` | ARC/levelL/vddS/wK/hH | output width at half the peak, s |
| `immunity_height` | ARC/levelL/vddS/wK | immunity height times the supply, V |
| `immunity_peak` | ARC/levelL/vddS/wK | output peak at the immunity height, V |
| `window_doublings` | ARC/levelL/vddS/wK | the most doublings any transient of the curve needed |

### Checks

- In the full sample the shard writes, for each peak outside its fixed direct sample, a direct row marked "not in the direct sample". The comparison skips exactly those rows and counts them in the report, and any other peak without a direct figure is a disagreement.
- Each direct point is written from `decks/direct/noise.sp` with the session's final window and run as its own process. Glitch peaks and immunity peaks must agree within 2 mV, and a direct output that does not itself settle within 1 mV makes the figure absent on that side. The CI runs (`build/nadir run --study noise --corner C -j 2`) agreed within 0.819 mV at tt, 0.287 mV at ss and 0.573 mV at ff.
- The direct deck measures the output width with `meas tran ... when v(out)=HALF fall=K` and `rise=K` (the other way round for an output resting low) for the first four stretches, and fails the width when it finds a fifth crossing away. Widths must agree within 5 % of the direct value or 2 ps, whichever is larger, and the drift tolerance of a width is the same. In the CI noise runs (`build/nadir run --study noise --corner C -j 2`) the widths agreed within 1.44 % at tt (nor3_1, high level, 0.6 V, 0.5 τ, full height: 335.67 against 330.91 ps), 1.16 % at ss and 1.09 % at ff. Of the 384 widths of each run 68 at tt, 109 at ss and 62 at ff are absent on both sides, for a peak under 2 mV.
- `nadir bench noise` prints `immunity_off_pct`, the largest distance of an immunity peak from half the supply in percent of the supply, and the sign-off row `noise_immunity` holds it at 0.05 at most. In the CI noise runs (`build/nadir run --study noise --corner C -j 2`, the distance taken from each `results.csv` as the bench takes it) that distance is at most 0.0494 % at tt, 0.0465 % at ss and 0.0453 % at ff. The planted fault `immunity_linear` replaces the search by one transient at the linearly interpolated height. Applied to a copy and run with the same command, it puts an immunity peak 56.6 % of the supply away at tt while every direct deck still agrees within 0.064 mV.
- Unit tests search a synthetic exponential peak curve (5 mV at height 0.5, 200 mV at 0.8, on 0.25 V) and find the hand value of its inverse within the bound in 5 steps. The first step is the straight line between the two grid heights, which leaves the peak 77 mV (31 % of the supply) short. On a convex curve that stays near 120 mV and rises to the full supply at 0.8, plain regula falsi, written out in the test, holds the upper end and is still more than 1 % of the supply off after 20 steps, while the search meets its bound in 9.
- ctest `glitch_pwl` runs inv_1 at 0.6 V, tt and 1 τ from the low level in the session and in a hand-written deck that draws the glitch with a PWL source. At height 0.5 both give 24.45 mV, and at height 0.8 both give 142.24 mV. Because the peak at height 0.5 comes mostly from coupling, that point cannot tell a width taken at the base (22.9 mV) or a glitch toward the wrong rail (26.8 mV) from the right one within 2 mV, so height 0.8 is compared too, where those give 109.2 and 37.0 mV.
- ctest `glitch_window` gives the full-height peak at 0.6 V with a 20 τ window and with a 1 τ window that doubles until the output settles, and fails a point whose window of 0.01 τ never settles.
- ctest `noise_session_memory` runs 200 glitch transients of inv_1 at 0.6 V in one session after a warm-up of 20 and fails when the resident memory grows by more than 4 MB. It grew by about 1.1 MB, and by 6.8 MB with the `destroy all` after each transient removed.

`nadir report immunity` writes `doc/noise_immunity.md`, the immunity height of each cell's arc at every supply, level and width of the last CI noise run of tt, ss and ff.
An absent entry carries its reason and the output peak at full height, and the report refuses a run that failed, disagrees with its direct decks or lacks a row, and an absent immunity whose full-height peak reaches half the supply.

At 0.25 V and ss no cell has an immunity at 1 τ, and at 16 τ the xor2_1 and mux2_1 arcs still have none from either level, nor3_1 none from the high level and a21oi_1 none from the low level.
Their full-height peaks there lie between 0.1 and 110 mV. The CI widths stop at 16 τ, and the 32 τ and 64 τ widths of the full sample have not been run.

## Liberty views

`nadir liberty --corner C` writes `build/liberty/sg13g2_nadir_C.lib` for one corner of `signoff/liberty.limits.toml`, at that corner's own process, supply and temperature.
The cells are those of `studies/liberty.toml`: `sg13g2_inv_1`, `sg13g2_nand2_2` and `sg13g2_buf_1` in the CI sample, and those three with `nor3_1`, `a21oi_1`, `xor2_1` and `mux2_1` in the full one (`--sample full`, written to `build/liberty/full/`).
The buffer is in both because Yosys's `abc -liberty` refuses a library of two cell classes and crashes on one without a buffer, so no library without it can be mapped.

The run measures τ at the corner and at `tt_1p20V_25C` in its own session, finds each cell's arcs from its truth table at the corner's supply, and starts one shard an arc for the noise tables, one an arc for the timing tables, one a cell for the pin capacitances and leakage, and one a cell for the transfer curves of its arcs.
The library is assembled from the shards' results with the area of each cell read from the kit's LEF.
The run removes its corner's library as soon as it holds its folder's lock and writes the new one through a hidden temporary file and a rename at its end, so a run that fails or is killed leaves no library that a later check could take as current.
Before any shard runs it hashes its inputs and compares them with the opening comment of the library committed for the same corner under `liberty/SAMPLE/`. It prints each changed input as the bench prints a changed model file (`provenance: ...`), `provenance: no input changed since ...`, or `provenance not compared:` with the reason, such as a committed library that records no provenance. The comparison traces a moved table to its cause, and signoff's `[[rebuilt]]` judges the tables themselves, so the exit status does not depend on it.
A cell with an arc whose tables still miss their middle-point bound after refinement, or whose transfer curve has no VIL and VIH at the corner, is left out of the library and named on a `left out:` line with its worst point or the reason, and a corner with no cell left writes no library.
Such a cell or corner must stand in `signoff/pending` under the key `liberty:liberty:CELL/CORNER/present` or `liberty:liberty:CORNER/present`.

`signoff/liberty.toml` names each corner's library and the kit's LEF, so that signoff reads each library with OpenSTA and Yosys, simulates its tables again and compares the kit corners with the kit's own tables.
Its `[[rebuilt]]` entry compares the libraries just built with the ones committed under `liberty/ci/`, so a change of model, option or netlist that moves a table shows there as well.

### Mapping

`nadir map-corners` maps `sta/adder4.v`, a 4-bit ripple-carry adder written with the six functions of the cell study, onto the library of every corner that is written and holds `sg13g2_inv_1`, `sg13g2_nand2_2` and `sg13g2_buf_1`, with `abc -liberty` in `sta/map.tcl`.
A mapping fails when Yosys or ABC prints a warning, when the netlist keeps a cell or any logic outside the library, or when Yosys's `eval` of the mapped netlist differs from the arithmetic sum at any of the 512 input vectors.
A corner left out is printed as `not run` with the key of its pending row, and a key with no row fails the command.
ABC's default script for a Liberty library is run without `scorr` and `dretime`, which act on latches only, because `scorr` prints a warning on every network without them.

### Voltage groups

Each input pin has an `input_voltage` group and each output an `output_voltage` group, with the meaning that the Liberty Reference Manual gives them in its chapter "Library Group Description and Syntax" (sections "input_voltage Group" and "output_voltage Group").
The groups stand at library level and the pin names its own with its `input_voltage` or `output_voltage` attribute (chapter "pin Group Description and Syntax", simple attributes `input_voltage` and `output_voltage`).
A group is named after its cell and pin, such as `sg13g2_nand2_2_A`.

| attribute | value |
|---|---|
| `vil` | the least VIL over the arcs through the pin |
| `vih` | the greatest VIH over the arcs through the pin |
| `vimin`, `vimax` | 0 and the corner's supply, the range the input is swept over |
| `vol` | the greatest VOL over the arcs to the output |
| `voh` | the least VOH over the arcs to the output |
| `vomin`, `vomax` | 0 and the corner's supply |

The levels come from the transfer curves of the cell study (`run_cells_session`, `extract_transfer`), run by the cells shard of each cell at the corner's own header and supply, so the same unity-gain rules hold as in the cell study.
Taking the least VIL and the greatest VIH makes the input group hold for every arc through the pin, and the greatest VOL and least VOH make the output group hold for every arc to the output.
An arc without a valid pair at the corner (VIL and VIH absent, for a gain above 1 at the sweep end or a peak gain below 1) leaves its cell out of the library with that reason, as a timing miss does, and no level is filled.
The writer refuses an unmeasured level, a level outside the supply and a low level that is not below its high one.

The pick rules are `pick_input_levels` and `pick_output_levels` in `src/liberty/levels.cpp`.
In the CI sample each input pin has one arc, so the input pick cannot show on a written library, and unit tests hold both picks with unequal values in both orders, including arcs where the greater VIL comes with the lesser VIH.

The two arcs to the output of `sg13g2_nand2_2` differ as follows (cells shards of `build/nadir liberty --corner C -j 2`).

| corner | VOL, A and B arcs | VOH, A and B arcs |
|---|---|---|
| `tt_1p20V_25C` | 47.09, 49.10 mV | 1149.85, 1153.71 mV |
| `ss_1p08V_125C` | 39.41, 40.70 mV | 1037.87, 1040.36 mV |
| `ff_1p32V_m40C` | 64.20, 68.15 mV | 1255.41, 1260.51 mV |
| `tt_0p60V_27C` | 15.261, 15.283 mV | 584.609, 584.564 mV |
| `ss_0p40V_27C` | 13.932, 13.933 mV | 385.958, 385.882 mV |

The planted fault `output_pick_swapped` (`tests/faults/output_pick_swapped.patch`) takes the least VOL and the greatest VOH.
Its `[[fault]]` entry in `signoff/liberty.toml` rebuilds the binary in the copy, writes the `tt_1p20V_25C` library again and requires `nadir playback --corner tt_1p20V_25C` to fail with a miss on the VOL of `sg13g2_nand2_2/Y`, because the arcs differ there by more than the 1 mV bound.
In `signoff run signoff/liberty.toml -j 2` (whole, 155 s, every check passed) the copy's playback exited 1 with the VOL of `sg13g2_nand2_2/Y` 2.017 mV and its VOH 3.863 mV from the direct curves, against 1 mV.
At the two low-supply corners the arcs differ by less than 0.1 mV, so the fault could not show there.

### Playback

`nadir playback --corner C [--sample ci|full] [--library FILE] [-j N]` reads the library written for the corner back with the Liberty reader of `src/liberty/reader.cpp` and runs it against direct `ngspice -b` decks on the kit's transistor netlist, at the corner's own header.
It prints the worst error of each kind at the corner with its bound and place, a `miss:` line for each item outside its bound, and exits 1 on a miss and 2 on an input it cannot read or a deck that fails.
CI runs it at every corner (`make playback`, part of `make check`), and a miss fails CI.
A corner whose library is not written fails unless its `liberty:liberty:CORNER/present` row stands in `signoff/pending`, and is then printed as not played back with that key.
The whole library is read and checked before any deck runs: every cell's arcs, its pins against the kit's netlist, the voltage groups, and each timing group's six noise tables with their points, so a group with four of its six tables is refused with the run folder untouched.

| kind | what is simulated | bound |
|---|---|---|
| `input_voltage` | a direct transfer deck (`decks/direct/cells.sp`) per arc through the pin | 1 mV |
| `output_voltage` | a direct transfer deck per arc to the output | 1 mV |
| `noise_immunity` | the true immunity height at an unseen width, searched with glitches around the height the table interpolates there | 5 % of the table's height or 2 mV, whichever is larger |
| `propagated_noise_height` | the output peak of a glitch at an unseen width and height | 5 % of the simulated peak or 2 mV |
| `propagated_noise_width` | the output width at half that peak, from the same glitch | 5 % of the simulated width or 2 ps |

A group's low level (VIL, VOH) must lie at or below the direct level of every arc, and its high level (VIH, VOL) at or above, each within 1 mV, and it must lie within 1 mV of one arc's level.
The error is the larger of the worst excess and the distance to the nearest arc.
The check states the property the pick gives the group, without calling the pick, so a fault in the pick shows in the playback.

The immunity item compares heights.
The true immunity at a width is the input height whose output peak reaches half the supply, as the noise study defines it.
With h the table's height and b its bound, glitches are run at h − b and h + b.
They bracket the true height when the peak lies under half the supply at h − b and at or above it at h + b.
The true height is then searched inside the bracket with the noise study's search, regula falsi with the Illinois modification, until the peak lies within 0.05 % of the supply of half the supply.
The error is the distance from h to the true height.

- Without a bracket the true height lies more than b from h, and the item misses with an infinite error and the side on which the true height lies.
- A search that does not meet its bound in 20 steps is a miss with the search's reason.
- A peak that is not a finite number at or above zero is an input error.

The first two glitches of every immunity item run in one batch with the glitches of the propagated tables.
Each round of search steps then runs for all open items as one batch.

We dropped the former measure, which ran one glitch at h and compared its output peak with half the supply against 5 % of half the supply or 2 mV.
Its error is the height error times the slope of the peak with height near the immunity, and that slope differs from item to item.
For `sg13g2_inv_1/A` at the low level and 33.37 ps at `tt_1p20V_25C`, the table gives 881.3 mV, and the direct deck at that height peaked at 636.0 mV, 36.0 mV over half the supply against 30 mV.
The search puts the true height at 868.1 mV, so 13.2 mV of height read as 36.0 mV of peak, a slope of 2.7.
Over the 44 immunity items of `tt_1p20V_25C` and `tt_0p60V_27C`, the slope between the two decks nearest the true height, read from the playback's deck logs, lay between 1.8 and 16.9.
One bound on the peak thus allowed height errors a factor of nine apart.

We ran the playback (`-j 3`) on libraries written with noise tables for these two corners.
Every immunity item bracketed its true height, and each search ended within four rounds.

| corner | immunity items | worst error | bound there | point | direct decks in all |
|---|---|---|---|---|---|
| `tt_1p20V_25C` | 22 | 33.73 mV | 48.26 mV | `sg13g2_buf_1/A`, high level, 66.74 ps | 135 |
| `tt_0p60V_27C` | 22 | 9.47 mV | 27.04 mV | `sg13g2_nand2_2/A` with B high, low level, 351.1 ps | 160 |

In all 44 items the table's height lay above the true height, by 10.0 to 33.7 mV at `tt_1p20V_25C` and 2.7 to 9.5 mV at `tt_0p60V_27C`.
These tables thus state more immunity than the cells have, within the bound.

The glitch decks are written from `decks/direct/noise.sp`, the noise study's direct deck, with its trapezoid glitch of edges w/5, one `sg13g2_inv_1` as the load, the side inputs held as the timing group's `when` states them, and a maximum step of min(w, τ)/400, the direct divisor of `studies/noise.toml`, with τ measured at the corner.
The window runs 20 τ past the glitch and is doubled until the output is back within 1 mV, at most five times, as in the noise study.
The deck measures the output's crossings of half its peak, and the width is the time the output spends beyond it, the sum of its stretches, as in the study and the tables.
The decks run as separate processes, `-j N` at a time.

Each noise table is played back at three points that no table entry holds.

| point | width | height (propagated tables) |
|---|---|---|
| 1 | a third into the middle width interval | a third into the interval with the steepest rise short of the last, at the lower width |
| 2 | two thirds into the last width interval | two thirds into the last height interval |
| 3 | two thirds into the first width interval | two thirds into the steepest interval short of the last, at that width |

The steepest interval lies at the knee of the peak's rise with height, where a straight line between grid heights was found far off the simulation (R23).
None of the points is an interval's midpoint, where the writer's own refinement runs.

Besides its three points, each noise table is played back inside its cells, because three points a table passed a table whose last cell missed by three times its bound (the case below).
A cell lies between two neighbouring widths and two neighbouring heights, and its point lies 0.3 into the width interval and 0.7 into the height interval, off both the interval middles and the cell centre where the refinement runs. An immunity table, or a table of one row or one column, has intervals in place of cells, and its point lies 0.3 into the interval.

- With `--sample full` every cell and every interval is played back.
- CI plays back the last cell and the four other cells of largest twist |f₁₁ − f₁₀ − f₀₁ + f₀₀| relative to the bound of the table's kind, taken of the largest of the cell's four values.
- On one axis an interval's bend is the larger, over its two ends, of an inner entry's distance from the straight line between its neighbours, relative to the bound of the largest of the three values. CI takes the last interval and the four others of largest bend, which is every interval of the immunity tables written today.
- Equal twists go to the lower cell, counted with the width slowest, so the choice follows from the table alone and never from the run or the commit.

A point that falls twice is run once. A table whose value count does not match its index, or that holds a value that is not a finite number, is an input error.
A deck in every cell of the CI libraries would cost 85 to 108 processor-minutes (R30). On the committed CI libraries of c69bded the cells CI chooses raised the playback of the five corners from 6.7 to 15.3 processor-minutes (`build/nadir playback --corner C -j 3` at each corner), and found misses inside cells at four corners that the three points had passed, the worst the case below.

The case: nand2_2 A with B high, `propagated_noise_width_low` of the CI library of `tt_0p60V_27C` written at c69bded, read 198.7 ps in its last cell at 0.8164 ns and 0.4273 V, where the direct deck gives 172.3 ps against a bound of 8.6 ps, while the cell's four corners agreed with ngspice within 0.6 ps and the middles of its edges within 1.8 %. ctest `playback_last_cell` reads the committed library at that point and runs the playback's own deck there.
A load axis (`total_output_net_capacitance`) must hold the one entry of the `sg13g2_inv_1` load, because the deck drives that load and nothing else, and a table over more loads is an input error.
A timing group with some but not all six noise tables is an input error, and one with none is named on a `no noise table:` line.

The playback of the CI libraries committed under `liberty/ci/` (`make playback`, `build/nadir playback --corner C -j 8` at each corner, 134 s of wall time and 14.6 processor-minutes for the five) passed at every corner.
Each cell gives the worst error of its kind with the bound at that item in brackets, and the number of items. The three timing groups of inv_1 and nand2_2 carry their noise tables, and buf_1's group is written without them and stands in `signoff/pending` (see "Noise tables").

| corner | input_voltage | output_voltage | noise_immunity | propagated_noise_height | propagated_noise_width | direct decks |
|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | 0.0004 mV (1 mV), 8 | 0.003 mV (1 mV), 6 | 23.33 mV (52.29 mV), 38 | 0.8113 mV (2 mV), 48 | 0.7936 ps (2 ps), 48 | 251 |
| `ss_1p08V_125C` | 0.0004 mV (1 mV), 8 | 0.004 mV (1 mV), 6 | 19 mV (42.36 mV), 35 | 4.28 mV (9.972 mV), 48 | 0.8341 ps (2 ps), 48 | 238 |
| `ff_1p32V_m40C` | 0.0005 mV (1 mV), 8 | 0.003 mV (1 mV), 6 | 19.3 mV (42.54 mV), 40 | 7.005 mV (17.47 mV), 48 | 0.8695 ps (2 ps), 48 | 256 |
| `tt_0p60V_27C` | 0.0004 mV (1 mV), 8 | 0.0005 mV (1 mV), 6 | 9.467 mV (27.04 mV), 34 | 1.118 mV (2.642 mV), 48 | 5.59 ps (11.77 ps), 48 | 272 |
| `ss_0p40V_27C` | 0.0005 mV (1 mV), 8 | 0.00053 mV (1 mV), 6 | 3.334 mV (17.31 mV), 30 | 1.039 mV (2.791 mV), 48 | 91.85 ps (190.6 ps), 48 | 276 |

The table playback runs in ctest `noise_playback` on the hand-written case `tests/cases/playback/inv_tt_0p60V_27C.lib`: `sg13g2_inv_1` at `tt_0p60V_27C` with its six noise tables printed from direct decks by the driver `build/playback_tables` (its command line is in the file).
On 15 widths (0.5 to 4 τ in steps of 0.25 τ) and 27 heights the case passes (`build/nadir playback --corner tt_0p60V_27C --library tests/cases/playback/inv_tt_0p60V_27C.lib -j 8`). On the 7 widths and 19 heights it first had, its three points a table passed, and the points inside its cells missed ten times, the worst 12.16 ps against 6.897 ps (low level, 605.7 ps, 441 mV).

| kind | worst error | bound there | point |
|---|---|---|---|
| `noise_immunity` | 1.989 mV | 27.75 mV | high level, 151.4 ps |
| `propagated_noise_height` | 6.168 mV | 22.65 mV | high level, 175.6 ps, 580 mV |
| `propagated_noise_width` | 6.301 ps | 7.695 ps | high level, 612.3 ps, 430.5 mV |

On coarser grids the playback found misses.
On 4 widths (0.5, 1, 2 and 4 τ) and 15 heights the former output-peak measure of the immunity at 1.33 τ gave peaks 18.6 mV (low level) and 20.0 mV (high) from half the supply against 15 mV, and the peak table missed by 39.0 mV at 0.55 V (against 24.3 mV) and 30.7 mV at 0.52 V (against 21.4 mV), so a width axis in doubling steps needs points between them as the height axis does.
On 7 widths and the same 15 heights the width table missed by 4.74 ps against 4.06 ps at 0.67 τ and 0.56 V, and four more heights near the knee (0.825 to 0.975 of the supply) cleared it.
The test also requires misses on a copy with the low peak table 10 % high, the high width table 20 % long, the low immunity 10 % low and VIL 2 mV high, and exit 2 on a table over two loads, a group with five of its six tables, a missing semicolon, a library of another supply and a missing file.
The immunity was first scaled by 0.95, which lies at its bound itself once the bound is 5 % of the table's height: in a run of that copy (`-j 3`) two of the three low points passed, at 26.12 mV against 26.45 mV and 24.52 mV against 24.65 mV. The unit tests hold the bound just inside and just past it.

The reader (`parse_liberty`, `read_liberty_view`) keeps groups, simple and complex attributes, quoted strings, comments and line continuations.
It refuses unbalanced braces, a missing semicolon, an unclosed comment or string, a table that names an unknown template or a template of another kind, an index that does not increase, a value count that does not match the index, a reference to a voltage group that is not there and a number that does not parse.
`lookup` is linear along each axis in the interval around the point, the last interval taking its upper entry, so it is bilinear on 2-D tables and linear on 1-D ones, and a point outside an index fails.
Its unit tests use a 3 × 3 table whose entries all differ, off the grid in both axes, in the last interval of both with unequal shares along each, and outside either index.

### Timed paths

`nadir paths` times the mapped adder in OpenSTA at every corner that `nadir map-corners` runs, and simulates the longest paths that can switch, each whole at transistor level, in ngspice.
`sta/paths.tcl` reads the corner's library and `build/sta/CORNER/adder4_mapped.v`, sets one input transition on every input (`set_input_transition`, no driving cell, so the edge of the library's driver waveform) and one load on every output (`set_load`).
It reports paths in order of delay with `report_checks -path_delay max -unconstrained -group_path_count 200 -endpoint_path_count 40`, up to 200 paths and up to 40 to one endpoint.
The report is read in `src/sta/paths.cpp`, and any OpenSTA warning or error, a line the reader does not know, or paths out of order of delay exit 2.

The transition and the load are the geometric middle of the span that every delay and transition table of the corner's library covers, to four significant figures.
The load spans 1 fF to 300 fF at every corner, and the transition 20 ps to 2.5 ns at the kit corners, scaled at the two low-supply corners by their τ over that of tt_1p20V_25C.

| corner | input transition (5 % to 95 %) | output load |
|---|---|---|
| tt_1p20V_25C, ss_1p08V_125C, ff_1p32V_m40C | 0.2236 ns | 17.32 fF |
| tt_0p60V_27C | 2.352 ns | 17.32 fF |
| ss_0p40V_27C | 345.4 ns | 17.32 fF |

#### Paths timed

We time the three longest paths that can be sensitised, each to its own endpoint.
The report is read from its longest path down.
A path to an endpoint that already has a path timed is left out untried.
Any other path is sensitised as below, and a path that no side vector sensitises is a false path. It is printed as "false path, not simulated" with its start and end, their edges, its stage count, OpenSTA's delay and the input pin of every stage, and the next path is tried.
The search stops at the third true path.

The check cannot run, and the corner fails, when the report holds fewer than three true paths with distinct endpoints.
It also cannot run when an endpoint without a timed path has its 40 reported paths all at least as long as the third path timed, since a true path to it longer than that path may lie beyond the report.

#### Sensitisation

Each path is sensitised from the mapped netlist's own logic, with the cells' functions read from the library.
A side vector is one of the 256 levels of the eight inputs other than the path's start, bit i being the i-th of them in the netlist's order.
It sensitises the path when every net on the path takes the edge OpenSTA reports and every other input of each stage holds its level while the start input switches.

OpenSTA's max delay of a path is a bound over every state in which the path switches, so we compare it with the slowest of those states and not with an arbitrary one.
The side vectors differ in which fanout gates switch, and so carry Miller charge, and in the levels held inside the stacks.
Every side vector that sensitises a path is therefore simulated.
A path with more than 32 such vectors would run 32 of its n, the i-th at position round(i (n − 1) / 31) in vector order, so the lowest and the highest are both run. No path of the adder has more than 16, so none was cut.

#### Deck and pass

The deck (`decks/direct/path.sp`) holds the corner's header, the kit's cell netlist, every instance as an X line of the kit's subcircuit, an edge of the library's driver waveform on the start input that spans the transition between the library's slew thresholds, read from the library as signoff reads it (the row nearest the transition), DC levels of the side vector on the other inputs and the load as a capacitor on every output.
The delay runs from the start input's 50 % to the end output's 50 %, as OpenSTA's does.
Each deck runs as its own `ngspice -b` process.
Every side vector runs at the fine maximum time step, the least slew on the path over 10. The side vector with the slowest delay runs again at the coarse step, the least slew over 5.

Each simulated side vector is then timed again in OpenSTA as ngspice runs it (`sta/path_vector.tcl`): every other input is held at its level with `set_case_analysis`, and every arc whose input pin the vector holds constant is disabled with `set_disable_timing`.
The disabling is needed because OpenSTA 3.1.0, as installed, still merges into a pin the slew of an arc from a pin that `set_case_analysis` holds, which OpenSTA's pull request "dcalc: no slew merge for constant disabled arcs" repairs upstream.
A held input then still carries the corner's input transition into the path through the gate it drives. The unit test "OpenSTA under a vector's case: a held input's slow slew stays off the path, 0.12 ns by hand" runs both forms on a two-cell case whose delays are worked by hand in `tests/cases/paths/held_slew.lib`: 0.12 ns with the arc disabled and 0.4 ns with `set_case_analysis` alone.
OpenSTA's path under the vector must follow the reported path's pins and edges, or the path fails.

A path passes when OpenSTA's delay under each simulated side vector lies within 10 % of that vector's ngspice delay, and halving the step moves the slowest vector's delay by at most 1 %, a tenth of that bound.
The end output must also lie within 10 % of the supply of its rail at the stop time in every side vector's run. The stop time is the end of the input edge, plus the longest path that OpenSTA reports at the corner, plus the path's own OpenSTA delay.
`nadir paths` prints each path's worst error over its vectors with the vector, OpenSTA's delay with no case set against the slowest ngspice delay, and the fastest and the slowest delay with their side vectors. It exits 1 on any miss and 2 on an input it cannot read.

OpenSTA's delay with no case set is what a user's run of the adder reports. It is printed beside the check and is not the check, since in it every input ramps and each held input's slew reaches the path, which no single vector of ngspice does.

#### Time step and stop

We ran the slowest side vector of every timed path again with its `tran` step and maximum step at 0.5 to 16 times the earlier fine step, the least slew over 40 (a driver over the decks of `nadir paths` on the committed CI libraries). The table gives the step check's figure at each fine step, the delay at twice the step over the delay at the step, less one, at its worst over the three paths of a corner.

| corner | ×0.5 | ×1 | ×2 | ×4 (taken) | ×8 | ×16 |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | +0.0013 % | +0.0035 % | +0.0150 % | +0.0613 % | +0.2700 % | +0.885 % |
| ss_1p08V_125C | +0.0013 % | +0.0033 % | +0.0137 % | +0.0537 % | +0.2388 % | +0.948 % |
| ff_1p32V_m40C | +0.0011 % | +0.0046 % | +0.0190 % | +0.0746 % | +0.3233 % | +1.299 % |
| tt_0p60V_27C | +0.0018 % | +0.0015 % | +0.0062 % | +0.0247 % | +0.0968 % | +0.738 % |
| ss_0p40V_27C | +0.0024 % | +0.0034 % | +0.0030 % | +0.0039 % | +0.0396 % | +0.195 % |

The figure grows about fourfold each time the step doubles. We take the coarsest fine step at which the check would still pass with both steps doubled once more, which keeps a factor of about four in hand against a path whose least slew misjudges the fastest edge. That is four times the earlier step, where the figure is at most +0.075 %, and +0.32 % with both steps doubled. At eight times the earlier step, doubling again gives +1.30 %.
The 15 decks took 160 s of processor time at the earlier step, 48.7 s at four times it and 29.9 s at eight times it, and each deck spends a further 0.66 s loading the models.

The end output entered the band within 10 % of the supply of its rail between 0.59 and 0.91 of OpenSTA's delay after the ramp ended, and the delay was the same for stops from 1.25 to 3 delays.
The end level is read after every edge that the ramp starts has arrived, and no edge arrives later than the longest path that OpenSTA reports at the corner, false or not, so the stop follows the ramp by that path and then by the path's own delay. On the adder this is 2.00 to 2.38 delays after the ramp, against three delays before, and a deck takes 16 to 22 % less processor time.

#### Single-input changes

The three longest paths leave the short ones untimed, in which the loads of the early stages weigh most. `nadir paths` therefore also changes every input of the adder, rising and then falling, under 6 side vectors, the spanning subset of the 256 levels of the other inputs (positions 0, 51, 102, 153, 204 and 255, bit i being the i-th other input in the netlist's order).
The outputs whose level the change flips are its ends; a change that flips none would not be run. On the adder each of the 108 changes a corner flips at least one output, so 54 decks run a corner and 136 output edges are timed.

OpenSTA times every end in one run of `sta/changes.tcl` a corner: for each end it holds the other inputs with `set_case_analysis`, disables the arcs from the pins that the change leaves constant, as for a side vector of a path, reports the slowest path from the start's edge to the end's edge, and undoes both before the next end.
Every pin of that path must lie on a net that the change switches, with the edge that the logic gives it, or the end is a fault.

ngspice runs one deck (`decks/direct/changes.sp`) a start input and side vector: every other input at its DC level, the start an edge of the library's driver waveform at the corner's input transition, rising at the transition's time and falling one window later.
A window is the longer edge and then 1.5 times the longest path that OpenSTA reports at the corner, by when every edge that the ramp starts has arrived.
The delay runs from the start's 50 % to the end's last 50 % crossing in its edge's sense within the window, so that a glitch before the final edge does not shorten it. The end must stand within 10 % of the supply of its old rail as the ramp starts, and of its new rail at the window's end, or the end is a fault.
The deck's step is the least slew on OpenSTA's paths of its two changes, or the input transition where that is less, over 10, as for a path. The deck of the end with the farthest error runs again at twice the step, and no delay in it may move by more than 1 %.
The check is each end's OpenSTA delay over its ngspice delay, less one, within 10 %.
Every timed end is written to `build/paths/CORNER/changes/changes.csv`.

An earlier form ran all six side vectors of an input in one deck, each settling for a window before its rise. Its delays differed from the form above by up to 0.5 % (b[3] rising to sum[3] under side vector 255 at ff_1p32V_m40C: 180.87 ps against 181.68 ps), because a side vector reached by a transient from the one before did not leave every internal node where the DC operating point puts it. Each deck now starts from its own operating point, as the path decks do.

ctest `paths_change_deck` is the second simulation: the rise and fall of c in `tests/cases/paths/hand.v` under side vector 0, on the kit's cells at tt_1p20V_25C, in one change deck against each edge in its own path deck. They agree within 0.001 % (78.3067 ps against 78.30663 ps, 67.442 ps against 67.44157 ps), against 0.2 % allowed.
The unit test "OpenSTA times each change's end under its case, and every case is undone before the next" runs `sta/changes.tcl` on `tests/cases/paths/held_slew.v`, whose delays are worked by hand: 0.12 ns for the changes of b and 0.4 ns for those of c, which would have no path were b's case left standing.

#### Carry sweep

The runs above time each corner at one transition and one load, while a library's tables are read over their whole axes. `nadir paths` therefore also times the carry's change pair at a sweep of points over the axes: cin rising and then falling with a = 0101 and b = 1010 (a[0] = 1, b[0] = 0 and so on), where every bit propagates and the carry reaches cout through 8 NAND stages. The pair flips every sum and cout, so each point times 10 output edges.

The axes are the index values that every delay and transition table of the corner's library holds. The characteriser only adds points to the grid that each arc starts from, so these hold that grid, and also the points that it added to every arc. On the CI libraries that is 7 transition values at every corner but ss_0p40V_27C, which has 9, and 7 load values.
The sweep takes the geometric middle of every transition interval, at the corner's load, and then the geometric middle of every load interval, at the first transition interval's middle. That gives 12 points a corner and 14 at ss_0p40V_27C.

Each point has its own run of `sta/changes.tcl` for the 10 ends under their cases, and its own change deck at the point's transition and load, with the step taken as for the other change decks.
The window is the ramp and then 1.5 times the longest OpenSTA delay plus output slew over the point's ends. An end is read at its rail, which it reaches about one output slew after its 50 % crossing. At 186.5 fF that slew is nearly as long as the delay (0.53 ns against 0.85 ns for sum[3] at tt_1p20V_25C), and a window without the slew left sum[3] off its rail there at every corner (0.136 V of 1.2 V at tt_1p20V_25C).
Each end must lie within 10 % of ngspice, every OpenSTA path must follow nets that the change switches, and each end must stand at its rails. The deck of the farthest error over the corner's points runs again at twice the step, and no delay in it may move by more than 1 %.
Every end is written to `build/paths/CORNER/sweep/sweep.csv`, and `nadir paths` prints a line a point with the cin rise to cout rise error and the range over the 10 ends.

#### Fan-out-of-four chain

The adder's nets are driven by nand2_2 and mostly load one to three inputs, some of whose gates hold their outputs. A net whose receivers all switch ends otherwise (Driver waveform), so `nadir paths` also times `sta/fo4_chain.v` at every corner: `in` drives one sg13g2_buf_1, and nine sg13g2_inv_1 follow in series to `out`.
The buffer and each of the first eight inverters drive the next stage and three more inv_1, each of which drives one inv_1 with its output open, so every series net has four switching receivers. The ninth drives `out` alone, loaded by the corner's load.

The chain runs as the carry sweep does, with `in` rising and then falling under no side vector, at two points: the first transition of the library's common axis and the corner's transition, both at the corner's load.
Each point has its own run of `sta/changes.tcl` and its own change deck. Each end must lie within 10 % of ngspice and stand at its rails, and OpenSTA's path must follow the chain. The deck of the farthest error runs again at twice the step, and no delay in it may move by more than 1 %.
Every end is written to `build/paths/CORNER/chain/chain.csv`.

#### Results

`build/nadir map-corners; build/nadir paths -j 4` on the CI libraries committed with the driver of the fan-out-of-four chain and slew thresholds of 5 % and 95 % gives these errors (OpenSTA over ngspice, less one). For the three longest paths the column gives the worst vector of each path, and for the sweep and the chain every end.

| corner | three longest paths | single-input changes | carry sweep | fan-out-of-four chain |
|---|---|---|---|---|
| tt_1p20V_25C | +2.18 % to +3.00 % | +1.39 % to +7.72 % | +0.34 % to +4.52 % | −2.46 % to −2.21 % |
| ss_1p08V_125C | +1.33 % to +2.17 % | +0.71 % to +6.03 % | +0.16 % to +3.45 % | −2.75 % to −2.54 % |
| ff_1p32V_m40C | +3.11 % to +3.51 % | +1.90 % to +8.63 % | +0.60 % to +5.26 % | −2.59 % to −2.25 % |
| tt_0p60V_27C | +0.20 % to +1.10 % | −0.37 % to +5.67 % | −2.07 % to +3.81 % | −5.33 % to −4.39 % |
| ss_0p40V_27C | +2.84 % to +5.31 % | +1.20 % to +9.68 % | −1.15 % to +7.66 % | −5.99 % to −4.68 % |

The chain's two points are the first transition of the axis (20 ps at the kit corners, 0.2104 ns at tt_0p60V_27C, 30.89 ns at ss_0p40V_27C) and the corner's transition, both at 17.32 fF. At ss_0p40V_27C and 30.89 ns ngspice gives 1.2452 µs with `in` rising and OpenSTA 1.177 µs.
The largest errors are pessimistic and lie on short paths through the adder's XOR stages: a[2] fall to sum[2] fall, 6 stages, at the kit corners, and b[2] rise to sum[2] rise, 4 stages, at ss_0p40V_27C. Their nets are driven by nand2_2 and load inputs whose gates partly hold their outputs, so they end sooner than the chain's nets, whose shape the tables take, and their receivers draw less than the pin capacitance, which counts the Miller charge of a gate that switches.
The two sides are 15.7 % apart at ss_0p40V_27C, so the bound leaves 0.3 % in hand on the changes there and 1.4 % at ff_1p32V_m40C.
Halving the step moved no delay by more than 0.20 %.
No path longer than the third one timed was false at any corner, and 60 to 63 longer paths a corner went to an endpoint already timed and were left out untried.
OpenSTA gives every side vector of a path the same delay, since every stage is an inverter or a NAND whose side input the path holds at its non-controlling level, while ngspice puts the slowest and the fastest vector of a path at most 8.6 ppm apart. Every sensitising vector is still simulated, because a rule that let one run stand for the vectors OpenSTA cannot tell apart would leave the arbitrary state that the comparison with every sensitising state rules out.
The run took 9.6 minutes of wall time and 29.6 minutes of processor time on four cores, beside a signoff run and ctest.

The chain of sg13g2_buf_1, inv_1, nand2_2 (A, B high), inv_1, nand2_2 (B, A high), buf_1 and inv_1, whose stages drive 0, 2, 0, 3, 1, 2 and 0 more inv_1 inputs, with one more on its input and 1 fF on its output, was run outside the bench, in a deck and an OpenSTA script written for it, with the library's driver edge at its input: at ss_0p40V_27C and 395.2 ns OpenSTA gives 761.1 ns and ngspice 803.9 ns with the input rising (−5.32 %), 825.2 ns against 832.9 ns falling (−0.92 %); at tt_0p60V_27C and 2.001 ns, 4.420 ns against 4.658 ns (−5.11 %) and 4.901 ns against 5.072 ns (−3.38 %).

`make check` runs `nadir paths -j $(JOBS)` after `nadir map-corners`.

## Timing study

The timing study gives the delay and transition tables of a Liberty view, for one cell at one Liberty corner, with the corner's own process, supply and temperature in its header.
One deck (`decks/timing.sp`) is loaded per cell and corner. Each input is two PWL sources in series, and the output drives an ideal capacitor `cload`.
The arcs come from the truth table at the corner's supply, as in the cell study.

Each grid point is one transient with one pulse on the arc's input, while the side inputs sit at their levels.
The input rises from 0 to the supply, holds, and falls back, so the two input edges give both output edges.
Each edge has the shape of the corner's driver waveform (below), scaled so that it spans the index transition between the slew thresholds, 5 % and 95 % of the supply.
The first source carries the rise and the second the fall, because libngspice cuts a command at 1023 characters and one `alter` of both edges as one PWL would exceed it.
Both edges and the load are altered in, and the load is read back with `print @cload[capacitance]`.
Before the output is read, the session checks that the input starts and ends at 0, reaches the supply, crosses half the supply at the altered times and takes the index transition from 5 % to 95 % on each edge, all within 0.1 %.

| figure | from | to |
|---|---|---|
| delay | input at 50 % of the supply | output at 50 % |
| transition | output at 5 % of the supply | output at 95 % |

Each of these levels must be crossed exactly once in its edge's direction, or the point fails.
The first input edge rises, so an inverting arc takes its `cell_fall` and `fall_transition` from the first edge and its `cell_rise` and `rise_transition` from the return edge.

The slew thresholds sit at 5 % and 95 % because at 0.4 V and 0.6 V the end of an edge sets most of the next stage's delay, and a net whose receivers switch together is held back just there (Driver waveform, below).
At 10 % and 90 % the 90 % crossing of such a net falls on that shoulder, so the slew of the driver shape, and with it every table, moved with the receivers' count.
We wrote the timing tables of ss_0p40V_27C from a chain at a fan-out of three and of four and timed them with `nadir paths`, on copies of the project (`nadir liberty --corner ss_0p40V_27C --tables timing`, then `nadir map-corners` and `nadir paths --corner ss_0p40V_27C`, with the chain timed at the first transition and 17.32 fF in a deck and an OpenSTA script written for the purpose).
At 10 % and 90 % the chain's worst error went from +8.9 % at a fan-out of three to −1.6 % at four, and the worst single-input change from +17.0 % to +12.9 %. At 5 % and 95 % they went from −4.6 % to −6.0 % and from +9.3 % to +9.7 %.
The kit ships its libraries at 20 % and 80 %, and signoff's reference check reads the thresholds of both: a copy of the earlier CI libraries whose thresholds alone were rewritten from 20 % and 80 % to 10 % and 90 % moved the kit medians from 2.6 % to 3.3 % up to 13.9 % to 14.6 % (`signoff run signoff/liberty.toml --only reference`). Our edges end more slowly than a ramp, so with 5 % and 95 % the kit medians rise, to 10.50 %, 10.66 % and 10.94 % at tt_1p20V_25C, ss_1p08V_125C and ff_1p32V_m40C against 25 % (`signoff run signoff/liberty.toml` on the committed libraries).

### Hold and time step

The hold before the return edge and the window after it are equal.
The first hold is the longer delay plus six times the longer output transition of the nearest point already run below in both transition and load, scaled by the larger ratio of transition or load, and seven ramp times for an arc's first point.
The hold is doubled until the output lies within 0.1 % of the supply of its rail before the return edge and at the end, at most eight times, and an output that has still not settled fails its point.

The maximum time step is the smaller of the index transition over 0.9 (a straight ramp's length) and the expected output transition, divided by 20.
The expected transition is the shorter output transition of that nearest point, or the transition over 0.9 for an arc's first point. When the point's own transition comes out shorter, the transient is run again with 0.9 of it.

ctest `timing_step` runs inv_1 A and nand2_2 A with B high at tt_1p20V_25C and ss_0p40V_27C, at the smallest and largest transition and load, with the divisor and with twice it, and holds every delay and transition to a move of 0.5 % or 0.2 ps.
The table below was taken with straight ramps. With each corner's driver waveform (below) and slew thresholds of 5 % and 95 %, `build/timing_step_test` gives a worst move of 0.850 of the bound for 20 against 40 (nand2_2 A at ss_0p40V_27C, 3.862 µs and 300 fF, fall_transition −0.036 %).

| divisor against | worst move, share of 0.5 % or 0.2 ps |
|---|---|
| 5 against 10 | 2.255, 14 transitions fail at both corners |
| 10 against 20 | 0.615 |
| 20 against 40 | 0.267 |
| 40 against 80 | 0.080 |

We take 20, because 10 passes with little margin on only 16 points an arc.

### Driver waveform

A straight ramp has no tail, while the output of a real cell approaches its rail slowly at the end of its edge. A cell whose output rises as its input falls waits for that tail, because its PMOS still conducts below threshold.
How a net ends depends on its receivers as well as its driver. A receiver switches late in its input's edge at 0.4 V and 0.6 V, and the Miller charge of its output then holds the net back near its rail. An edge into a capacitor ends far sooner. At ss_0p40V_27C the falling net of an inv_1 with four inv_1 receivers takes 0.41 of its 10 % to 90 % time from 80 % to 90 % of its swing, and the fall of an inv_1 loaded by 17.32 fF in a chain of such stages takes 0.18.
The timing tables are therefore taken with the edge of a net between cells.

At each corner `decks/driver.sp` runs a chain of five sg13g2_inv_1 under the corner's header. Every net of the chain has four inv_1 receivers, the next stage and three more, and each of those three drives one more inv_1, so that every receiver switches into a load. The last net has four receivers of that kind. The first stage is driven by a straight ramp of the middle transition of the axes.
The rise and fall of the fourth net, each from its level before the edge to its level after it, give the shapes. By that net the edge no longer depends on the ramp.
Each shape holds the time at 23 shares of the swing (0, 0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2 to 0.8 in steps of 0.1, 0.85, 0.9, 0.93, 0.95, 0.97, 0.98, 0.99, 0.995, 1), in units of the edge's own slew and from 0 at share 0.
Shares 0 and 1 are where the edge is 0.1 % of the swing off its levels.
A share below half takes its last crossing before the edge's one crossing of half the swing, and a share above half its first crossing after it, so that a bump before the edge is left out.
The step is the smaller of the input ramp and the chain's own slews, over 40, and the chain runs again at half that step. No shape time may move by more than 0.01 of the slew, or the corner fails.

| corner | rise, fall (5 % to 95 %) | 0.1 % to 99.9 % over the slew, rise and fall | step move |
|---|---|---|---|
| tt_1p20V_25C | 159.2 ps, 135.8 ps | 1.83, 2.08 | 0.0020 |
| ss_1p08V_125C | 238.1 ps, 207.9 ps | 1.84, 2.06 | 0.0025 |
| ff_1p32V_m40C | 109.2 ps, 96.82 ps | 1.86, 2.04 | 0.0018 |
| tt_0p60V_27C | 1.195 ns, 1.251 ns | 2.09, 1.84 | 0.0013 |
| ss_0p40V_27C | 130.0 ns, 193.5 ns | 1.97, 1.49 | 0.0013 |

From the `make liberty` run, on eight cores, that wrote the libraries committed under `liberty/ci/`. A straight ramp is 1.11 times its slew long.

The library holds the two shapes as `normalized_driver_waveform` groups (`nadir_driver_rise` and `nadir_driver_fall`) on a template over `input_net_transition` and `normalized_voltage`, with one row at the first and one at the last transition of the axes, both of the same shape, and each cell names them with `driver_waveform_rise` and `driver_waveform_fall`.
OpenSTA 3.1.0 and Yosys 0.69 read these groups with no warning (ctest `liberty_readers`).
signoff's arcs check drives its own runs with the row nearest each slew, so with rows of one shape its runs and ours have the same edges at every transition.
`nadir paths` drives the adder's switching input with the same edge, read back from the library.

ctest `driver_direct` is the second simulation: nand2_2 B with A high at ss_0p40V_27C, at the second transition and the third load of the axes, from the timing study against a deck written apart from it (`tests/cases/nand2_driver_direct.sp`), whose B is one PWL of the driver's rise and fall, run as its own `ngspice -b` process.
The two agree within 0.02 % (cell_rise 60.229 ns against 60.241 ns, cell_fall 120.504 ns against 120.516 ns), against 1 % allowed, and the same deck with straight ramps gives 17.25 % and 2.43 % less.
The fault `driver_ignored` of `signoff/liberty.toml` takes straight ramps in the study again while the library still declares the waveform, and that test catches it.

### Axes

| corner | transitions (ns) | loads (fF) |
|---|---|---|
| 1 V and above | 0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5 | 1, 2.587, 6.694, 17.32, 44.81, 115.9, 300 |
| below 1 V | the same, times τ / τ(tt_1p20V_25C) | the same |

Both axes are geometric, at four significant digits.
τ is the inverter delay of `decks/tau.sp`, measured at the corner's header and at the header of tt_1p20V_25C in the same run: 25.03 ps at tt_1p20V_25C, 0.2633 ns at tt_0p60V_27C (ratio 10.52) and 38.66 ns at ss_0p40V_27C (ratio 1545).

Signoff checks a table at the middle of a cell, the arithmetic mean of neighbouring index values on each axis, within 5 % or 2 ps.
We hold our own tables to half of that, 2.5 % or 1 ps, whichever is larger.
After the grid, every interval of each axis is run at its middle on every line of the other axis, and every cell at its middle, and each of the four figures is compared with the bilinear value of the cell's corners.
A missed interval middle gives its axis that index value. A missed cell middle goes to the axis whose own interval middles in that cell miss more.
The new intervals are then checked in turn. Each axis gains at most 16 points, the worst intervals first, and a table that still misses is returned with its worst middle point and is not written.
Runs are kept by point, so a middle that becomes an index value is not run again.

At ss_0p40V_27C the rise and fall transitions change from load-limited to input-limited along a diagonal of the table, and a cap of 8 points left inv_1 and both nand2_2 arcs missing by 2.6 % to 3.2 %. With 16 they needed 10 and 11 transitions.

### Sample run

The figures of this section were taken with straight ramps, before the driver waveform.
The CI cells at all five corners, one process a cell and corner, two at a time (`build/timing_sample CELL CORNER`, a test driver in `tests/`), with the step divisor 20 and at most 16 added points an axis. The times are of the timing session on one core, without τ.

| cell | corner | arcs | points added (transitions, loads) | transients | time (s) |
|---|---|---|---|---|---|
| inv_1 | tt_1p20V_25C | 1 | 5, 5 | 531 | 19.4 |
| inv_1 | ss_1p08V_125C | 1 | 5, 5 | 531 | 19.2 |
| inv_1 | ff_1p32V_m40C | 1 | 5, 5 | 530 | 14.7 |
| inv_1 | tt_0p60V_27C | 1 | 7, 7 | 746 | 21.5 |
| inv_1 | ss_0p40V_27C | 1 | 10, 8 | 994 | 32.8 |
| nand2_2 | tt_1p20V_25C | 2 | A 5, 4; B 5, 3 | 922 | 45.4 |
| nand2_2 | ss_1p08V_125C | 2 | A 5, 4; B 5, 3 | 927 | 50.5 |
| nand2_2 | ff_1p32V_m40C | 2 | A 5, 5; B 5, 3 | 968 | 46.5 |
| nand2_2 | tt_0p60V_27C | 2 | A 7, 4; B 6, 3 | 1,067 | 75.8 |
| nand2_2 | ss_0p40V_27C | 2 | A 11, 7; B 11, 6 | 1,907 | 155.0 |
| buf_1 | tt_1p20V_25C | 1 | 1, 0 | 196 | 19.7 |
| buf_1 | ss_1p08V_125C | 1 | 1, 0 | 196 | 16.1 |
| buf_1 | ff_1p32V_m40C | 1 | 1, 0 | 196 | 15.6 |
| buf_1 | tt_0p60V_27C | 1 | 2, 1 | 263 | 19.3 |
| buf_1 | ss_0p40V_27C | 1 | 5, 0 | 315 | 24.6 |

Every table met its bound. The 15 runs took 576 s of session time in all and 297 s of wall time on two cores.
At tt_1p20V_25C inv_1 gives these delays (ps), rise and fall:

| transition | 1 fF | 300 fF |
|---|---|---|
| 0.02 ns | 19.99, 18.66 | 844.9, 675.3 |
| 2.5 ns | 103.2, 144.5 | 1921.5, 1788.2 |
## Pin capacitance and leakage

The pin study loads `decks/pins.sp` once per cell and corner, with one pulse source per input and the output loaded by 1 fF, the smallest load of the timing tables.
The truth table and the arcs come from DC operating points at the corner's supply, as in the cell study.

### Capacitance

Each input is driven while the other inputs hold the side state of its first arc.
The input ramps from 0 to the supply, stays high for one window, ramps back and stays low for another window.
Both ramps are straight and last 1 % of the window. A fixed 10 ps ramp was not resolved at a window of 131 µs, where the input sample at the start of the falling ramp was already off the supply.
The pin study does not use the driver waveform of the timing tables, because the input must stand at its rail when the output crosses half the supply (below), and the waveform's tail would still be moving there.

The rise capacitance is the charge delivered by the input source from t = 0 until the output first crosses half the supply after the rising ramp, divided by the supply, and the fall capacitance is the charge returned from the start of the falling ramp until the output's next crossing, divided by the supply.
The crossing is interpolated between samples, and so is the charge of the sample interval it falls in.
The input must stand within 0.1 % of the supply of its rail at the crossing, or the cell fails, so that the figure is the pin's and not the ramp's: the gate charge of the input's devices at the rail and the Miller charge of the output's first half swing.
A path through the cell moves on when its output crosses half the supply, which is the cell's delay point. The charge the input draws after it, the Miller charge of the output's second half swing and the slow terms below, loads only the tail of the driver's edge.
An edge whose output has not crossed half the supply within its window has not settled, and the window doubles.

The window starts at 1 ns and is doubled, at most 14 times, until the output lies within 1 mV of its rail over the whole last half of each edge's window.
An input that has not settled by then fails its cell.

The deck integrates with backward Euler (`.option method=gear maxord=1`), and the charge takes each sample interval's current at its end.
That sum equals the change of the charge stored by the input's devices at any time step, since backward Euler forms each current from that change.
With the trapezoidal rule the current of an ideally driven gate alternates in sign after each ramp corner, and the output rang by 14 mV at long windows. With second-order Gear and a trapezoidal sum, inv_1 moved by 3 % between steps of window/100 and window/1600.

The maximum time step is the window divided by 1000, since the figure now ends at a crossing that the step must resolve: at window/100, buf_1 moved by 0.67 % when the step was halved.
ctest `pins_step` runs inv_1, nand2_2 and buf_1 at `tt_1p20V_25C` and `ss_0p40V_27C` at that step and at half of it, and no capacitance may move by more than 0.1 %.
The worst of its 16 capacitances moved by 0.053 % (buf_1 A falling at `tt_1p20V_25C`).

Two slow terms lie after the crossing and are left out with the rest of the charge after it.

- The input's DC gate current is about 40 pA at `tt_1p20V_25C`.
- After the output has settled, the node between the two NMOS devices of nand2_2 keeps rising below threshold when B falls with A high, and draws charge through the gate of the lower device over windows of up to 131 µs.

### Leakage

Each input vector is solved by a DC operating point at the corner's supply.
The leakage power is the supply times the current delivered by the supply source `vdd`.
The input sources' currents are not counted. An input held high delivers gate current into the cell, and one held low takes gate current from it, so the total over all sources would differ.

| cell, corner, vector | from the supply | net current of the input sources |
|---|---|---|
| nand2_2, `tt_1p20V_25C`, A=1 B=1 | 216.38 pW | +83.08 pA |
| nand2_2, `tt_1p20V_25C`, A=0 B=0 | 92.922 pW | −71.23 pA |
| nand2_2, `ss_0p40V_27C`, A=0 B=0 | 0.30111 pW | −0.5006 pA |

The `gmin` option does not move these figures: runs of nand2_2 at both corners with `.option gmin=1e-15` gave the same supply current to all seven printed digits.

### Figures

From `build/pins_step_test` (ctest `pins_step`), with 1 fF on the output.

| corner | cell | pin | rise (fF) | fall (fF) | window | leakage mean (pW) |
|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | inv_1 | A | 3.2067 | 3.1618 | 1 ns | 47.377 |
| `tt_1p20V_25C` | nand2_2 | A | 5.4906 | 5.6071 | 1 ns | 115.89 |
| `tt_1p20V_25C` | nand2_2 | B | 5.9819 | 5.4793 | 1 ns | |
| `tt_1p20V_25C` | buf_1 | A | 2.7148 | 2.6457 | 1 ns | 95.955 |
| `ss_0p40V_27C` | inv_1 | A | 2.6203 | 2.6071 | 128 ns | 0.36986 |
| `ss_0p40V_27C` | nand2_2 | A | 4.4929 | 4.5124 | 256 ns | 0.80134 |
| `ss_0p40V_27C` | nand2_2 | B | 4.7394 | 4.2491 | 256 ns | |
| `ss_0p40V_27C` | buf_1 | A | 2.2578 | 2.2927 | 256 ns | 0.65644 |

A cell took 0.20 to 0.34 s at `tt_1p20V_25C` and 0.73 to 1.96 s at `ss_0p40V_27C`, each in one process on one core, with 1 to 18 transients.
signoff's arcs check, which compares the capacitance with its own charge over swing within a factor of 1.35, passes every pin of the five CI libraries (`signoff run signoff/liberty.toml`); its charge over swing is at most 1.19 times the library's figure (nand2_2 A at `tt_0p60V_27C`, 5.917 fF against 4.972 fF).

### Second simulation

ctest `pins_direct` compares two figures of nand2_2 at `tt_1p20V_25C` with a deck written apart from the study (`tests/cases/nand2_pins_direct.sp`) and run as its own `ngspice -b` process, within 2 %.
That deck drives A with a 20 ps PWL ramp, integrates with the default trapezoidal rule at a fixed 0.5 ps step and takes the charge with `meas tran ... integ` until its own `meas tran ... when` of the output's fall through half the supply, where A stands at 1.2000 V, and it reads the leakage from the supply current of a plain `op`.

| figure | study | second deck | difference |
|---|---|---|---|
| leakage, A=0 B=0 | 92.922 pW | 92.922 pW | 0.000 % |
| capacitance of A, rising | 5.4906 fF | 5.489 fF | +0.030 % |

Both decks solve the same operating point, so the leakage agrees exactly. That comparison checks the source whose current is counted, its sign and the unit, not the model.
The fault `pin_charge_whole` of `signoff/liberty.toml` takes the whole charge of each edge again; the second deck catches it (6.6419 fF against 5.489 fF, +21.0 %).

## Noise tables

Each `timing ()` group carries six noise tables from the noise study's deck and session loop run at the Liberty corner: the output drives one `sg13g2_inv_1`, each glitch is altered into the input's pulse source, and the window, its doublings and the session step min(w, τ)/80 are those of the noise study.
The corner's own header, supply and temperature are used, and the widths are multiples of τ measured at that corner (`measure_corner_tau`).
One shard an arc runs both static levels of the input.

| group | template | index_1 | index_2 | value |
|---|---|---|---|---|
| `noise_immunity_low`, `noise_immunity_high` | `noise_lut_template` | `input_noise_width`, ns | `total_output_net_capacitance`, pF, one value | immunity height, V |
| `propagated_noise_height_low`, `propagated_noise_height_high` | `propagation_lut_template` | `input_noise_width`, ns | `input_noise_height`, V | output peak, V |
| `propagated_noise_width_low`, `propagated_noise_width_high` | `propagation_lut_template` | `input_noise_width`, ns | `input_noise_height`, V | output width at half that peak, ns |

The load of the immunity tables is the `capacitance` of `sg13g2_inv_1` at the corner, the greater of its rise and fall capacitance from the pin study, because the noise deck loads the output with one such input.
The names `propagated_noise_low` and `propagated_noise_high` belong to the CCS noise stages and are not used.

### Sources and our reading

The Liberty Reference Manual, Version 2013.03, defines these groups in its sections on the `noise_lut_template` and `propagation_lut_template` groups of the library group and on the `timing` group of the pin group, and the Liberty User Guide, Vol. 1, Version 2013.03, describes them in its chapter on modeling noise.
We could not read the manual's own text on the noise groups in the sources at hand.
What we use was taken from public Liberty readers, which accept the six groups inside `timing ()` and the variables `input_noise_width`, `input_noise_height` and `total_output_net_capacitance`, and from a public summary of the reference manual's template groups, which gives `input_noise_width` and `total_output_net_capacitance` as the variables of `noise_lut_template`, and those two with `input_noise_height` as the variables of `propagation_lut_template`.
The Synopsys PrimeTime SI command reference, on `set_noise_immunity_curve` and `set_noise_margin`, gives the height of a noise bump at a cell input in the library's voltage unit and its width in the library's time unit, with `-low` for noise on a net at the ground rail and `-high` for noise on a net at the power rail.

None of these says whether low and high name the input's level or the output's for the propagated tables.
We take, for all six tables, the static level of the related pin: low is the input resting at 0 V with a glitch toward the supply, and high the input resting at the supply with a glitch toward ground.
That is the command reference's reading for noise at a cell input, and keeping it for the propagated tables makes the six tables of one level come from the same runs.
For an inverting arc, `propagated_noise_height_low` is then the dip of an output resting at the supply.
The templates have no `total_output_net_capacitance` on the propagated tables, whose load is the same one input.

### Grid

The grid is in `studies/liberty.toml` under `[sample.ci.noise]` and `[sample.full.noise]`.

| grid | CI sample | full sample |
|---|---|---|
| widths (τ of the corner) | 0.5, 1, 2, 4 | 0.25, 0.5, 1, 2, 4 |
| start heights (share of the supply) | 0.2, 0.4, 0.6, 0.8, 1.0 | 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0 |
| heights and widths added to a propagated table | at most 32 of each | at most 32 of each |

The widths stop at 4 τ because at 8 τ the width table of inv_1 at `tt_1p20V_25C` from the high level still missed its bound after 24 added heights (8 τ and 0.392 of the supply: table 43.34 ps, simulation 40.48 ps; `build/noise_tables_sample sg13g2_inv_1 tt_1p20V_25C 1,4,8 0.2,0.4,0.6,0.8,1`, a test driver in `tests/`).
The CI grid first had the widths 0.5, 1 and 4 τ. On it the immunity tables of buf_1 at every corner, and of nand2_2 at `ss_0p40V_27C` from the low level, held one width, since a glitch of 0.5 or 1 τ at full height does not carry through, and the playback cannot place a point off a grid of one entry, so it refused them.
With 2 τ added, `build/noise_tables_sample CELL CORNER 0.5,1,2,4 0.2,0.4,0.6,0.8,1` gave buf_1 immunities at 2 and 4 τ at `tt_1p20V_25C` (993 and 808 mV low) and at 2 and 4 τ low, 1, 2 and 4 τ high at `ss_0p40V_27C`, and nand2_2 at `ss_0p40V_27C` immunities at 2 and 4 τ low on both arcs.

### Index rules

- **Immunity.** The immunity is searched at every width as in the noise study, bracketed by the grid heights. An immunity table starts at its narrowest width whose immunity is present and ends at the widest width of the grid, the last at which the propagated tables still meet their bound.
- **Absent entries.** An entry is never filled. An absent immunity above a table's first width, an empty table, or an absent peak or width anywhere is the arc's miss, named with its table, width and height, so the arc's six noise tables are left out as at the cap below and the rest of the library is written. The writer still refuses an absent entry as a last guard.
- **Propagated heights.** A propagated-noise table runs from the lowest grid height to the least immunity over the widths, or to the full supply where no width has one. Above that height the output of the widest width passes half the supply, which is a failure that the immunity table describes, not propagated noise. Without this end, in a first trial that also took widths from the first crossing to the last, the width table of buf_1 at `ss_0p40V_27C` missed above its immunity at 0.974 of the supply (19.5 ns against 3.1 ns at 0.5 τ).
- **Width table start.** A width table starts above the highest height at which any run made for it, at a grid width, an added width or a middle, has a peak under 2 mV, because at low heights the peak comes from coupling and need not grow with height. From the high level of nand2_2 B at `tt_0p60V_27C`, 0.25 τ gives 6.44 mV at 0.2 of the supply, 1.80 mV at 0.4 and 0.52 mV at 0.5, so that table starts at 0.7 (`build/noise_tables_sample sg13g2_nand2_2 tt_0p60V_27C 0.25,0.5,1,2,4 0.2,0.3,0.4,0.5,0.6,0.7,0.8,1.0`). A table left without a height is a miss.
- **Added heights.** The middle of every height interval is run at every width and compared with the straight line between its ends. Where one differs by more than half the playback bound, 2.5 % of the run or 1 mV for a peak and 2.5 % or 1 ps for a width, whichever is larger, the middle joins that table's index and the two new intervals are checked in turn, the worst intervals first. Each table gains its own heights from the same runs, so the peak and width tables of one level can have different indices.
- **Added widths.** Once its heights are refined, a propagated-noise table's widths are refined by the same rule: the middle of every width interval is run at every height of the table and joins the widths where it misses the straight line by more than half the playback bound. The heights are then refined again across the new widths, and so on until a round adds no width. An immunity table gains widths the same way, with the immunity searched at the middle of each interval whose ends both have one, against 2.5 % of the immunity or 1 mV.
- **Cell centres.** In a round whose widths gain nothing, the centre of every cell of a propagated-noise table is run and compared with the mean of its four corners, the bilinear value there, against the same half of the playback bound, because the middles of the edges cannot see a term that vanishes on every edge of a cell. A cell that misses gains the middle of the axis along which its value moves more, the axis with the larger sum of absolute corner differences over the cell's two edges (a tie goes to the width). The worst cells go first, and the next round checks each new row or column at its own interval middles. On the case of the playback (nand2_2 A, `tt_0p60V_27C`) the width table grew from 7 × 9 to 18 × 19 entries and reads 172.3 ps at 0.8164 ns and 427.3 mV, where ngspice gives 172.3 ps, and 183.8 ps at the former centre, where ngspice gives 183.7 ps (`build/noise_tables_sample sg13g2_nand2_2 tt_0p60V_27C 0.5,1,4 0.2,0.4,0.6,0.8,1`).
- **One-entry immunity table.** Where an immunity table would start at its widest width with one entry, the interval below that width is bisected four times at most. Each middle without an immunity becomes the new lower end, and the first middle with one joins the table's own index. A table still left with one entry is the arc's miss by name, because the playback cannot place a point off a single width. At `ss_0p40V_27C` on the widths 0.5, 1 and 4 τ both low immunity tables of nand2_2 held one entry at 4 τ, and both gained 2.5 τ (A 345.8 mV, B 371.3 mV) with the bisection (R33).
- **Cap.** A table gains at most 32 heights and 32 widths in at most 8 rounds, whatever check added them. With 4 rounds, three width tables were still gaining centre entries in their fourth round within their entry caps, and all three meet their bound with 8. With the centre checks and caps of 24, `make liberty` at commit 860071b left out the noise tables of inv_1 at `tt_1p20V_25C`, `ss_1p08V_125C` and `ff_1p32V_m40C` and of both nand2_2 arcs at `ss_1p08V_125C`, each a width table 1.13 to 1.45 ps off at its cap against 1 ps; with caps of 32 every one of them met its bound (`build/noise_tables_sample CELL CORNER`, 105 to 154 s of processor time for inv_1 and 508 s for nand2_2 at `ss_1p08V_125C`). A table that still misses gives its worst middle point. The arc's timing group is then written without its six noise tables, the arc is named on a `noise tables left out:` line, and it must stand in `signoff/pending` under `noise_tables:playback:CORNER/ARC`, which `nadir playback` checks. A cell stays in the library for its timing.
- **Cells without noise tables.** A sample's `without_noise` list names cells whose timing groups are written without noise tables and whose noise shards are not run. They need the same pending rows. The CI sample names buf_1: in `make liberty` at commit 32552b1 its width tables missed at the caps at all five corners, and its noise shard was the last of each corner to end, 738 to 872 s after the corner started.

Unit tests hold the start width, the start height of a width table, the added heights on a synthetic exponential peak, a middle just past and just inside 2.5 % and the 1 mV and 1 ps floors, the worst interval first in both orders, the cap, and an absent entry that fails the writer.
Further unit tests hold the added widths on a synthetic peak with a knee in width, the caps of widths and rounds just past their limits, the immunity's added widths only between widths that have one, and the pending row of an arc written without noise tables.

The widths were added after the playback of the CI libraries, which had only refined heights, missed at unseen widths near the knee. On buf_1 at `tt_1p20V_25C` from the low level, at 3 τ and 800.7 mV the height table read 362.8 mV by its straight line between 1 and 4 τ, where ngspice gave 141.4 mV (`build/nadir playback --corner tt_1p20V_25C -j 8`).

### The output width and the bound

The first CI trial took the output width from the first crossing of half the peak to the last, and then around the peak alone, and both missed at the cap where the output has two humps (`build/noise_tables_sample CELL CORNER 0.5,1,4 0.2,0.4,0.6,0.8,1`).
On buf_1 at `ss_0p40V_27C`, 1 τ and the low level the output peaks at about 4 mV, and the first-to-last width jumped from 6.26 to 52.97 ns within 0.1 mV of input height at 336.1 mV, when a later hump passed half the peak.
The width around the peak jumped from 5.97 to 8.81 ns at 356.2 mV, when the later hump overtook the first.
The time beyond half the peak grows from zero as a second hump passes half the peak, and with it the same table met its bound with 17 heights added.
The playback measures the same figure: its direct deck measures four stretches away from the level and back and sums them, and a fifth stretch leaves the width absent with its reason. ctest `playback_width` runs the deck on a stand-in cell whose output is a PWL source with two and four humps (1.25 ns and 2 ns, against 7.125 and 9.5 ns from the first crossing to the last) and holds it to the session's `glitch_width` on the same waveform.

### The case of the issue

On inv_1 at `tt_0p60V_27C`, 1 τ and the low level, ctest `noise_table_heights` runs the table from the noise study's CI heights 0.3, 0.5, 0.8 and 1.0.
ngspice gives 24.66 mV at 0.55 of the supply and 34.15 mV at 0.65 (the issue's 24.7 and 34.2), where the straight line from 0.5 to 0.8 reads 44.70 and 84.17 mV.
The issue's 44.1 and 83.3 mV match peaks of 24.45 and 142.24 mV at 0.5 and 0.8, the figures this file gives for ctest `glitch_pwl`, while the session at the converged step and the committed tt noise baseline give 24.96 and 143.36 mV.
The refined table gains 0.4, 0.575, 0.6125, 0.65, 0.6875, 0.725, 0.7625 and 0.8395 and ends at the immunity, 0.879 of the supply, and its straight lines read 25.20 mV at 0.55 and 34.15 mV at 0.65, within the playback bound of 5 % or 2 mV.

### CI cost

`make liberty` writes the five CI libraries side by side, each corner by `build/nadir liberty --corner C -j 2`.
The table gives the noise shards' transients and session processor time, and every shard's, before the cell-centre checks (the 2-core run of `.ci/run` on a clean clone of c69bded's code, commit 7610a52) and after them with the early window end and caps of 32 (`make liberty` at commit bc2df98, on 8 cores).

| corner | noise transients before | after | noise processor time (s) before | after | all shards' processor time (s) before | after |
|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | 4,849 | 11,969 | 508 | 441 | 593 | 528 |
| `ss_1p08V_125C` | 7,377 | 18,428 | 789 | 647 | 870 | 742 |
| `ff_1p32V_m40C` | 5,468 | 11,975 | 596 | 454 | 674 | 540 |
| `tt_0p60V_27C` | 4,627 | 8,816 | 519 | 404 | 630 | 531 |
| `ss_0p40V_27C` | 4,170 | 7,545 | 453 | 384 | 665 | 618 |

The centre checks more than double the noise transients, and the early end of the session's window pays for them: a transient costs 0.035 to 0.051 s of processor time after, against 0.105 to 0.109 s before.
buf_1 stands in `without_noise` and runs no noise shard in CI. Run again with the centre checks at each corner (`build/noise_tables_sample sg13g2_buf_1 CORNER`, 3,167 to 4,950 transients and 390 to 600 s of processor time a corner), its width tables still miss at their cap before any centre is checked, with the figures of its rows in `signoff/pending`.

## Liberty writer

`write_liberty` writes one library from the model of `src/liberty/model.h`, converting the program's SI units to ns, pF and pW.
The file opens with a block comment that says it is generated and names the command that wrote it, followed by its provenance in the lines of a results table: the ngspice version, temperature, options and session init, the header lines, the SHA-256 of every model and OSDI file the header loads, of the cell netlist and LEF as whole files, of the driver waveform's deck `decks/driver.sp` and of each cell's `.subckt` text, and the noise study's window and step. The reader refuses a comment without them, and `nadir liberty` compares them with the committed library (Liberty views).

The header follows the kit's conventions but for the slew thresholds: the units, thresholds of 50 % for delay and 5 % and 95 % for slew (Timing study) with `slew_derate_from_library` 1, `nom_process` 1 with the corner's `nom_voltage` and `nom_temperature`, and one `operating_conditions` group named after the corner and named by `default_operating_conditions`.
Each table shape has its own `lu_table_template` over `input_net_transition` and `total_output_net_capacitance`, named after its size, such as `delay_template_12x11`, with the index of the first table of that shape.
Each table also writes its own `index_1` and `index_2`, because the refined indices of two tables of one shape can differ.
OpenSTA 3.1.0 reads a table whose index differs from its template's with no warning, but the Liberty reader of Yosys's ABC stops on an assertion when a table's index length differs from its template's, so a single template for every table cannot serve.
The noise tables follow the same rule: each immunity shape gets a `noise_lut_template` over `input_noise_width` and `total_output_net_capacitance`, such as `noise_template_3x1`, and each propagated shape a `propagation_lut_template` over `input_noise_width` and `input_noise_height`, such as `propagation_template_3x12`.
Widths are written in ns, heights, immunity heights and peaks in V, output widths in ns and the load in pF.
A group carries all six noise tables or none, and a group with some of them only is an input error.

| group | attributes |
|---|---|
| cell | `area` from the kit's LEF, `cell_leakage_power` as the mean of the states, one `leakage_power` with its `when` per input vector |
| library | an `input_voltage` group for each input pin and an `output_voltage` group for each output, after the templates |
| input pin | `direction`, `capacitance` as the greater of rise and fall, `rise_capacitance`, `fall_capacitance`, `input_voltage` |
| output pin | `direction`, `function`, `output_voltage` |
| `timing ()` | `related_pin`, `timing_sense`, `timing_type : combinational`, `when` and `sdf_cond` for a group with side inputs, `cell_rise`, `rise_transition`, `cell_fall`, `fall_transition`, then `noise_immunity_low`, `noise_immunity_high`, `propagated_noise_height_low`, `propagated_noise_height_high`, `propagated_noise_width_low`, `propagated_noise_width_high` |

The function is the minimal sum of products of the truth table, from its prime implicants and the smallest cover with the fewest literals, written with `!`, `&` and `|` and a product in parentheses when there is more than one.
nand2 reads `!A | !B`, a21oi `(!A1&!B1) | (!A2&!B1)` and mux2 `(A0&!S) | (A1&S)`.

The writer fills nothing.
An absent or non-finite value, a noise table entry left absent by its index rules, a table whose value count does not match its index, an index that does not increase, a cell with no timing group, a leakage list that misses or repeats an input vector, and a group whose side state or sense disagrees with the truth table are input errors.
The area is the `SIZE W BY H` of the cell's `MACRO` in the LEF, in um2, and a missing macro or a garbled `SIZE` is an input error.

The hand-worked case `tests/cases/liberty_hand.lib` holds one inverter with a 2 × 2 table, two leakage states and unequal pin capacitances, and the writer's output must match it exactly.
The hand-worked noise case `tests/cases/liberty_noise_hand.lib` is that inverter at `tt_0p60V_27C` with one point in each noise table, and `tests/cases/liberty_noise_hand.md` works out each value with its units.
ctest `liberty_readers` has OpenSTA read both hand-worked cases and one with refined indices and `when` conditions, and fails on any warning or error line, on a missing reader and on a wrong cell count. Yosys must read all three with `read_liberty -lib`.
A copy with its template index reversed draws OpenSTA's warning 1178, which shows that the check sees a warning.

## SKY130 calibration

The SKY130 kit description holds the devices of the threshold table in the reference notes "Threshold and the regions": NMOS 2/0.15, 2/0.5, 2/1, 2/4, 7/8 and 7/0.15, and PMOS 2/0.15, 2/1 and 2/4 (W/L in µm).
Its header is the tt section of the combined library written out card by card, as signoff writes it, followed by `.option seed=1`, `.temp` and `.param vdd`.
The combined models set `.option scale=1.0u`, so the instance sizes carry no unit suffix.

The session issues `set ngbehavior=hsa` before the deck, and each direct deck's `.spiceinit` starts with it, as the kit's start-up file and signoff's do.
Without it the 2/0.15 NMOS threshold reads 34 µV higher, which no drift tolerance would catch, so the provenance records the kit's init commands.

`nadir run --kit sky130 --study calibration` runs the device study and compares it with the stored SKY130 baseline and the direct decks as usual.
It then pairs each name of the notes' expected measurements, and the tangent threshold of their 2/0.15 NMOS in section "Two ways to extract a threshold" (which we call `vtn_015_lin`), with one of our rows, as mapped in `studies/calibration.toml`.
The values are parsed from the copy of the notes in `tests/fixtures`, and a missing or garbled line fails the run.

| bench figure | meaning | limit |
|---|---|---|
| `reference_worst_mv` | largest \|ours − notes\| over the fourteen thresholds | 1 mV |
| `NAME_mv` | our figure for each reference name | reported |
| `gm_peak_us`, `vgs_gm_peak_mv` | peak gm of the 2/0.15 NMOS at 50 mV and its gate voltage | reported |

A reference name with no row of ours, or with an absent figure, fails the run.
The gm peak is set beside the notes' value in the report but not bounded, because the notes give it to three digits.

## CI cost on two cores

`.ci/run` on clean clones with an empty HOME passed under `taskset -c 0,1` in 7,678 s (commit 1c9c07d) and under `taskset -c 2-7` in 2,898 s (commit fcfc220, which differs from it only in comments and in how `nadir paths` judges an end, with the same output). The two runs shared the machine, each on its own cores. On two cores the two lanes of `make check` run one after the other. The limit is 60 minutes on two cores, so the 2-core run stands in `signoff/pending` as `goals:ci_two_cores`.

| part | wall on 2 cores (s) | processor time on 2 cores (s) | wall on 6 cores (s) | processor time on 6 cores (s) |
|---|---|---|---|---|
| build | 241 | 342 | 85 | 354 |
| ctest | 570 | 1,117 | 345 | 1,189 |
| signoff noise | 2,299 | 3,580 | 1,866 | 3,623 |
| Liberty, five corners | 1,678 | 3,330 | 897 | 3,493 |
| signoff nadir | 717 | 1,275 | 470 | 1,275 |
| signoff calibration | 100 | 171 | 102 | 178 |
| signoff liberty | 904 | 1,772 | 469 | 2,129 |
| map-corners | 2 | 2 | 2 | 2 |
| playback | 509 | 994 | 245 | 1,304 |
| paths | 660 | 1,292 | 284 | 1,554 |
| whole run | 7,678 | 13,874 | 2,898 | 15,100 |

The Liberty corners' wall time is that of the last corner to end, since they run side by side, and the 6-core lanes overlap, so their walls do not add up to the whole.
Processor time is user and system time together. The runs of 30ec469 took 23,151 s and 22,913 s of processor time and the 6-core run of 1880b6f 11,373 s; the cause of the difference between those runs was not traced.
