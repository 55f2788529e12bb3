# nadir-watch

nadir-watch is a regression bench for the static noise margins of SG13G2 logic run far below its nominal supply.
It measures device thresholds, the transfer curves and noise margins of six cells as the supply steps down, and their glitch propagation and noise immunity, with ngspice through the libngspice shared API.
It also writes Liberty views of the cells at the kit's three corners and at 0.6 V and 0.4 V, which OpenSTA and Yosys read, so that logic can be timed and mapped at the supplies where it runs.
Every figure is compared with a stored baseline for each process corner and checked against a direct `ngspice -b` deck.
The same device study runs on SKY130 as a calibration against the threshold table of the reference notes "Threshold and the regions".

## Set-up and use

Two commands do all set-up on a fresh machine, from a clone of this repository, as root:

| purpose | command |
|---|---|
| the main job: the CI sample of the device and cell studies on ihp-sg13g2 at tt, each against its baseline and direct decks | `make run` |
| the tests: build, unit and command-line tests, the Liberty views of the CI sample, `signoff run` on the four configurations, the mapping, the noise playback, the timed paths and the pending list, as CI runs them | `make check` |

Both install the Debian packages the build needs (CMake, g++, toml++, Catch2, patch, rsync, ccache, and Yosys where none is on the machine) when they are missing.
OpenSTA (`sta`) must be on the machine, as signoff needs it too, and `make` stops with a message where it is not.
ngspice 45 with libngspice is taken from the machine; where no ngspice is installed, Debian's `ngspice` and `libngspice0-dev` are installed instead, and the report then names the version change against the baselines.
The process kits are read from `$PDK_ROOT`.

The project needs the `signoff` tool on the machine. It is the project's sign-off, and only its last line `SIGNOFF PASS` is signed off.

## Commands

| command | what it does |
|---|---|
| `build/nadir run --kit K --corner C --study devices\|cells [--sample ci\|full] [-j N]` | runs a study at one corner, writes `results.csv`, `direct.csv` and `report.md` into `build/runs/K/C/STUDY/` for the CI sample or `build/runs/K/full/C/STUDY/` for the full sample (`--out` names another folder), and compares with `baselines/K/SAMPLE/STUDY/C.csv` |
| `build/nadir run --kit ihp-sg13g2 --corner C --study noise [-j N]` | runs the glitch transients and the immunity search of the noise study at one corner, one shard an arc, each point also as a direct `ngspice -b` deck, and compares with `baselines/ihp-sg13g2/ci/noise/C.csv`; until a baseline is accepted it exits 2 after writing the complete run |
| `build/nadir liberty --corner C [--sample ci\|full] [--tables KINDS] [-j N]` | characterises the cells of `studies/liberty.toml` at one corner of `signoff/liberty.limits.toml`, with their timing and noise tables, and writes `build/liberty/sg13g2_nadir_C.lib` (`build/liberty/full/` for the full sample), removing the earlier one when it starts; a cell whose tables miss their bound is left out and named, and each input changed since the library committed under `liberty/` is named. `--tables` limits the run to some kinds of table (see below) |
| `build/nadir playback --corner C [--sample ci\|full] [-j N]` | reads the corner's written library back and runs its voltage groups and noise tables against direct ngspice decks at points the tables never held; exits 1 on a miss, on a timing group written without noise tables that has no row in `signoff/pending`, and on a corner whose library is not written unless `liberty:liberty:C/present` stands there |
| `build/nadir map-corners` | maps `sta/adder4.v` onto every written CI library that holds the cells it needs, checks the mapped netlist and its sums, and names each other corner with its pending key |
| `build/nadir map LIBERTY` | the same mapping onto one library |
| `build/nadir paths [--corner C] [-j N]` | times the three longest paths of the mapped adder that can be sensitised, one an endpoint, in OpenSTA at every corner that map-corners runs, simulates each whole at transistor level in ngspice for every side vector that sensitises it, times each such vector again in OpenSTA with its other inputs held, and fails when OpenSTA misses a vector's ngspice delay by more than 10 %, that delay moves by more than 1 % when the time step is halved, or a corner has fewer than three true paths; it also changes every input, rising and falling, under 6 side vectors, simulates each change in ngspice and times every output it flips in OpenSTA under the same held inputs, against the same 10 % and 1 %, and writes every such edge to `build/paths/CORNER/changes/changes.csv` |
| `build/nadir tau [--update studies/noise.toml]` | measures the tt delay τ of an `sg13g2_inv_1` driven by one and driving one at every supply step and writes it into the noise study's tau table, on which its glitch widths are based |
| `build/nadir run ... --option NAME=VALUE` | the same with a simulator option set on the header's `.option` line (repeatable); the report states the change and the largest shift it caused |
| `build/nadir accept --kit K --corner C --study S` | takes the last run of that study and corner as its new baseline; a run that failed or disagrees with its direct decks is refused |
| `build/nadir run --kit sky130 --corner tt --study calibration [--doc doc/calibration.md]` | runs the SKY130 device study, compares it with `baselines/sky130/ci/devices/tt.csv` and its direct decks, and compares the thresholds with the reference notes "Threshold and the regions"; writes `calibration.md` in its run folder and, with `--doc`, at that path |
| `build/nadir bench devices\|cells\|noise\|noise_direct\|calibration` | the command of a bench under `signoff run`; `noise` runs the noise study's session alone and `noise_direct` the session with its direct decks, so that a fault aimed at the session's rows reruns the session only |
| `build/nadir report width --out doc/vth_width.md` | writes the table of Vth_cc against W from the last device run at tt, ss and ff |
| `build/nadir report margins --out doc/noise_margins.md` | writes each cell's worst NM at each step and its lowest functional supply from the last full cells run (`--sample full`) at tt, ss and ff |
| `build/nadir report immunity --out doc/noise_immunity.md` | writes each cell's noise immunity height at every CI supply, level and width from the last CI noise run at tt, ss and ff |
| `build/nadir help` | the usage |
| `build/nadir check-baselines baselines` | fails when a baseline file is over 200 kB |
| `build/nadir check-pending signoff/pending` | fails when a pending row names an accuracy check of a configuration in the project's `signoff/`, wherever the list lies, and when `signoff/` holds no configuration |

The binary runs from the project's root, where `kits/`, `decks/` and `studies/` are.
`nadir run` exits 0 when nothing moved, 1 when a figure drifted or disagrees with its direct deck, and 2 when a point failed or an input could not be read.
A flag that the command does not take, a flag given twice (other than `--option`) and a worker count below 1 exit 2 before anything runs.
A run holds a lock on its folder while it runs, so a second run into the same folder exits 2 and `nadir accept` takes only a run that has ended.
The calibration also exits 1 when a threshold lies more than 1 mV from the notes, and 2 when a reference figure has no figure of ours.

`nadir liberty --tables` takes a comma-separated list of the kinds below, all three by default, and runs only their shards.
A partial library still holds every cell with its pins, capacitances, leakage and one timing group an arc, and its opening line names the command with its kinds.
An unknown kind, a kind named twice or an empty list exits 2 before anything runs.

| kind | shards run | groups written |
|---|---|---|
| `timing` | one an arc | `cell_rise`, `rise_transition`, `cell_fall` and `fall_transition` in each timing group, with their templates |
| `levels` | the transfer curves, one a cell | the `input_voltage` and `output_voltage` groups and the pins' references to them |
| `noise` | one an arc | the six noise tables in each timing group, with their templates |

OpenSTA warns once for each timing group of a library without timing tables (warning 1311, no table models), so such a library serves the playback and not timing.

`make check` runs the build, the unit and command-line tests (`ctest`) and `nadir check-baselines`, then two lanes, side by side on four cores or more and one after the other on fewer, and last `nadir check-pending` on the pending list. Each part prints a `cost` line with its wall and processor time.
One lane is `signoff run signoff/noise.toml`. The other is `signoff run signoff/nadir.toml` and `signoff run signoff/calibration.toml`, then `nadir liberty` at the five Liberty corners, `signoff run signoff/liberty.toml`, `nadir map-corners`, `nadir playback` at every corner and `nadir paths`.
The noise benches have their own configuration, `signoff/noise.toml`, on the corners of `signoff/nadir.limits.toml`, because signoff shares the cores among a configuration's faults. Bench `noise` holds the drift and immunity rows and bench `noise_direct` the direct-deck rows, so the fault `immunity_linear` reruns the session alone.
The calibration configuration holds the worst difference from the notes at 1 mV (`calibration_reference`), and its fault `dropped_vds_half` must fail that row.
The Liberty configuration has signoff read each library with OpenSTA and Yosys, simulate its delay and transition tables again, compare the kit corners with the kit's tables, and compare the libraries just built with those committed under `liberty/ci/`.

Every compile goes through ccache, whose store is `build/ccache`, so that it works with an empty HOME.
signoff copies the build folder into each fault's copy of the project, and a fault that patches C++ rebuilds with `tests/faults/rebuild.sh`, which hashes paths relative to the copy's root.
It therefore compiles only the sources that its patch changed, and its build log lists each compile with its cache result.
The two Liberty faults write only the tables they target at tt_1p20V_25C: `transition_20_80` the timing tables, which signoff's arcs check simulates again, and `output_pick_swapped` the voltage groups, which `nadir playback` checks.

## Layout

Sources are under `src/` (libngspice session, kits, extraction, studies, direct decks, baselines, reports), deck templates under `decks/`, kit descriptions under `kits/`, the stored CI baselines under `baselines/`, the sign-off configurations and their pending list under `signoff/`, and the tests under `tests/`.
The method is described in `doc/method.md`, and the design review findings with their tests in `doc/design_review.rst`.
`doc/calibration.md` is the report of the last calibration run written with `--doc`.
`doc/noise_immunity.md` is written by `nadir report immunity` from the last CI noise runs.
The libraries under `liberty/ci/` are written by `nadir liberty` at each corner and are committed as the Liberty's own drift reference. The mapping and path scripts and the adder are under `sta/`.
