# Method

nadir-watch measures SG13G2 devices and cells with one libngspice session per worker process.
Each deck is loaded once, every later point is reached with `alter`, and the vectors of each analysis arrive through the `SendInitData` and `SendData` callbacks.
No raw file is written or read.

## Session

The kit's OSDI files are loaded with `osdi` commands before the deck, because the library does not read the kit's `.spiceinit`.
A point fails when ngspice prints a line with `Error`, asks to exit, returns non-zero from a command, or delivers a vector shorter or longer than the requested sweep.
After each `alter` the source is read back with `print @SOURCE[dc]`, and the saved drain and body nodes must hold the altered value at every sample, so a stale alter cannot pass.
Only the probed nodes and ammeter branches are saved, and `destroy all` follows every point.
`OMP_NUM_THREADS=1` and `set num_threads=1` keep each run on one core.

## Device study

Each device type is one deck with every geometry of the kit as its own instance, and each drain is fed through its own zero-volt ammeter.
The PMOS deck writes its sources from the node to ground, so every source holds a magnitude (VSD, VSG, VBS with the body above the source) and the ammeters read |ID|.
The gate is swept from 0 to the nominal supply in 2 mV steps.

| figure | definition |
|---|---|
| Vth_cc | gate voltage at which \|ID\| reaches 100 nA × W/L, linear in log \|ID\| between samples |
| Vth_lin | at the low drain voltage, VGS at peak gm less ID/gm there, less VDS/2, with gm from central differences |

A threshold is absent, with its reason in the results table, when the target is met at the first sample, when |ID| at VGS = 0 is above 1 % of the target, when the current never reaches the target, or when the gm peak lies at a sweep end.

High drain voltage (Vth_sat, DIBL), body bias and the subthreshold slopes are not built yet and stand in `signoff/pending`.

## Cell study

The truth table of a cell comes from a DC operating point at the nominal supply for every input vector, with the output within 10 % of a rail.
An arc is an input with a side state in which toggling the input toggles the output, and its sense comes from the table.
The cell deck is loaded once. At each supply step the supply and side inputs are altered and the input is swept from 0 to the supply in 2,000 steps, with the output unloaded.
The steps of each sample are in `studies/cells.toml`.

| figure | definition |
|---|---|
| VIL, VIH | first and last crossing of the gain through −1 (inverting arc) or +1 (non-inverting arc) |
| VOH, VOL | Vout at VIL and VIH on an inverting arc, the other way round on a non-inverting one |
| NML, NMH, NM | VIL − VOL, VOH − VIH, and the lesser of the two |
| VM | the Vout = Vin crossing between VIL and VIH |
| peak gain | the largest \|dVout/dVin\| |
| lowest supply | lowest step with both unity-gain points and NM > 0; for a cell, the highest over its arcs |

The gain uses central differences inside the sweep and second-order one-sided differences at its ends, as ngspice's `deriv` does.
The pair is valid only when \|g\| < 1 at both ends and the crossings are even in number. Otherwise VIL, VIH and the margins are absent with "gain above 1 at sweep end", or with "peak gain below 1" when the gain never reaches 1.
Drift is judged on the margins, not on the lowest supply, and the peak gain is held against its direct deck at 1 % and against its baseline at 1 % of the baseline value.

## Direct decks

Each bias point of each device type is also run as a fresh `ngspice -b` process from `decks/direct/`, with a `.spiceinit` in its run folder that loads the OSDI files.
The deck measures Vth_cc with `meas dc ... when` on ln |ID|, and Vth_lin from `deriv`, `meas ... max` and `max_at`.
The same absence rules are applied to its figures.
A figure absent on both sides agrees, and one absent on one side only is a disagreement.

| bench row | meaning | limit |
|---|---|---|
| `direct_worst_mv` | largest difference of a threshold | 0.5 mV |
| `direct_failed` | figures outside their bound, or absent on one side only | 0 |
| `drift_flagged` | figures beyond their drift tolerance, keys on one side only, a changed library section | 0 |

The cells bench carries the same three rows, with bounds of 1 mV for its voltages, and its `direct_failed` also counts a peak gain outside 1 %, which is not a millivolt figure.
Each arc and supply step of a cell has its own direct deck, loaded afresh, which measures the end gains and the crossing count with vector expressions, VIL and VIH with `meas ... when ... cross=1` and `cross=last`, VOH and VOL with `find ... at`, VM with `when v(out)=v(in) from to`, and the peak gain with `meas ... max`.
The noise bench will carry them too, and its `direct_failed` will count a noise immunity height whose direct transient misses half the supply by more than 5 % of the supply.

## Baselines

A baseline is kept per kit, sample, study and corner (`baselines/KIT/SAMPLE/STUDY/CORNER.csv`) and carries its provenance: the header lines with `$PDK_ROOT` folded back, the SHA-256 of every model and OSDI file the header pulls in, the ngspice version, the temperature and the `.option` settings.
The baseline is picked by the corner's name, never by its process, and a `.lib` section that differs from the baseline's is flagged whatever the figures do.
A changed option is reported with the largest shift it caused against its tolerance, or with the statement that no figure shifted beyond its tolerance.
Every figure is stored in volts, and each drift tolerance carries its unit: 1 mV in V for thresholds, levels and margins (the body-effect shift and the worst margin too), 2 mV for a glitch peak, 5 mV for an immunity height, 0.002 V/V for DIBL, 0.0005 V/dec for SS_dec and SS_min, 0.01 in "1" for n_dec and n_min, and 1 % of the baseline value for the peak gain in V/V; a row stored in another unit than its tolerance is an input error.
A results table, direct table or baseline that holds a (key, figure) twice is refused, with both line numbers.

## Rules for the parts not built yet

These rules come from the second review of the plan and will hold when the noise study is built.

- The noise immunity height is bracketed by the height grid and then bisected with further transients until the output peak lies within the bound of half the supply. Linear interpolation between grid heights is not used, because the peak grows exponentially with height in weak inversion.
- The glitch window is extended, in the bench and in the direct deck alike, until the output has settled within 1 mV of its static level. An output that never settles fails its point instead of being reported absent on both sides.
