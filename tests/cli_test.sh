#!/usr/bin/env bash
set -u
bin=$1
root=$(pwd)

scratch() {
  local dir
  dir=$(mktemp -d "${TMPDIR:-/tmp}/nadir-cli.XXXXXX")
  cp -r "$root/kits" "$root/decks" "$root/baselines" "$root/studies" "$root/tests" "$dir/"
  echo "$dir"
}

source "$(dirname "$0")/check.sh"

run() {
  (cd "$work" && "$bin" "$@" >out.txt 2>&1)
  echo $?
}

# CLEAN RUN
work=$(scratch)
code=$(run run --corner tt -j 2)
check "clean run exits 0" '[ "$code" = 0 ]'
check "clean run flags nothing" 'grep -qx "drift_flagged = 0" "$work/out.txt"'
results="$work/build/runs/ihp-sg13g2/tt/devices/results.csv"
pmos_vth() { awk -F, -v key="sg13_lv_pmos/length/l10/vds0.05/vsb$1" '$2==key && $3=="vth_cc" {print $4}' "$results"; }
# The PMOS body sits above its source: |Vth| of the 1/10 um device rises with
# reverse bias (about 0.350, 0.418, 0.476 V), and a figure present means |ID| at
# VGS = 0 stayed under 1 % of the target.
check "PMOS 1/10 |Vth_cc| at 0 V body bias" 'awk -v v="$(pmos_vth 0)" "BEGIN{exit !(v > 0.345 && v < 0.355)}"'
check "PMOS 1/10 |Vth_cc| at 0.4 V body bias" 'awk -v v="$(pmos_vth 0.4)" "BEGIN{exit !(v > 0.413 && v < 0.423)}"'
check "PMOS 1/10 |Vth_cc| at 0.8 V body bias" 'awk -v v="$(pmos_vth 0.8)" "BEGIN{exit !(v > 0.471 && v < 0.481)}"'
rm -rf "$work"

# UNKNOWN KIT
work=$(scratch)
code=$(run run --kit nokit --corner tt)
check "nokit exits 2" '[ "$code" = 2 ]'
check "nokit names the kits here" 'grep -q "kit .nokit. is not on this machine; kits here: .*ihp-sg13g2" "$work/out.txt"'
rm -rf "$work"

# PENDING LIST: A SPEC ROW BY ITS KEY IS REFUSED, A GARBLED CONFIGURATION IS AN ERROR
work=$(scratch)
cp -r "$root/signoff" "$work/"
code=$(run check-pending signoff/pending)
check "the project's pending list passes" '[ "$code" = 0 ]'
echo "nadir:spec:devices_direct   0.7 mV at ss" >>"$work/signoff/pending"
code=$(run check-pending signoff/pending)
check "a pending spec row exits 1" '[ "$code" = 1 ]'
check "a pending spec row is named" 'grep -q "^accuracy check on the pending list: nadir:spec:devices_direct .*names spec row devices_direct" "$work/out.txt"'
printf '[[spec]\nname = "x"\n' >"$work/signoff/broken.toml"
code=$(run check-pending signoff/pending)
check "a garbled configuration beside the pending list exits 2" '[ "$code" = 2 ]'
rm -rf "$work"

# GARBLED KIT DESCRIPTION
work=$(scratch)
sed -i 's/^\[sweep\]$/[sweep/' "$work/kits/ihp-sg13g2.toml"
before=$(sha256sum "$work/baselines/ihp-sg13g2/ci/devices/tt.csv")
code=$(run run --corner tt -j 2)
check "garbled kit exits 2" '[ "$code" = 2 ]'
check "garbled kit names file and line" 'grep -q "ihp-sg13g2.toml: .* at line" "$work/out.txt"'
check "garbled kit writes no results" '[ ! -e "$work/build/runs/ihp-sg13g2/tt/devices/results.csv" ]'
check "garbled kit leaves the baseline" '[ "$before" = "$(sha256sum "$work/baselines/ihp-sg13g2/ci/devices/tt.csv")" ]'
rm -rf "$work"

# MISSING MODEL FILE
work=$(scratch)
sed -i 's#cornerMOSlv.lib {mos}#cornerMOSlv_missing.lib {mos}#' "$work/kits/ihp-sg13g2.toml"
code=$(run run --corner tt -j 2)
check "missing model exits 2" '[ "$code" = 2 ]'
check "missing model is named" 'grep -q "model file not found: .*cornerMOSlv_missing.lib" "$work/out.txt"'
check "missing model writes no results" '[ ! -e "$work/build/runs/ihp-sg13g2/tt/devices/results.csv" ]'
rm -rf "$work"

# TRUNCATED BASELINE
work=$(scratch)
baseline="$work/baselines/ihp-sg13g2/ci/devices/tt.csv"
head -n 60 "$root/baselines/ihp-sg13g2/ci/devices/tt.csv" >"$baseline"
before=$(sha256sum "$baseline")
code=$(run run --corner tt -j 2)
check "truncated baseline exits 2" '[ "$code" = 2 ]'
check "truncated baseline is named" 'grep -q "tt.csv: no closing row count; the file is truncated" "$work/out.txt"'
check "truncated baseline is left as it was" '[ "$before" = "$(sha256sum "$baseline")" ]'
rm -rf "$work"

# ONE FIGURE MOVED BY 1.5 MV
work=$(scratch)
baseline="$work/baselines/ihp-sg13g2/ci/devices/tt.csv"
awk -F, 'BEGIN{OFS=","} $2=="sg13_lv_nmos/cells/w0.74/vds0.05/vsb0" && $3=="vth_cc" {$4=$4+0.0015} {print}' \
  "$root/baselines/ihp-sg13g2/ci/devices/tt.csv" >"$baseline"
code=$(run run --corner tt -j 2)
check "moved figure exits 1" '[ "$code" = 1 ]'
check "moved figure flags exactly one" 'grep -qx "drift_flagged = 1" "$work/out.txt"'
check "moved figure is named" 'grep -q "^drift: sg13_lv_nmos/cells/w0.74/vds0.05/vsb0 vth_cc: moved" "$work/out.txt"'
rm -rf "$work"

# ONE KEY REMOVED FROM THE BASELINE
work=$(scratch)
baseline="$work/baselines/ihp-sg13g2/ci/devices/tt.csv"
grep -v '^devices,sg13_lv_pmos/length/l10/vds0.05/vsb0,vth_lin,' "$root/baselines/ihp-sg13g2/ci/devices/tt.csv" |
  awk '/^# rows = /{print "# rows = " $4 - 1; next} {print}' >"$baseline"
code=$(run run --corner tt -j 2)
check "removed key exits 1" '[ "$code" = 1 ]'
check "removed key flags exactly one" 'grep -qx "drift_flagged = 1" "$work/out.txt"'
rm -rf "$work"

# ACCEPT IS STUDY BY STUDY
work=$(scratch)
mkdir -p "$work/baselines/ihp-sg13g2/ci/cells"
cp "$root/tests/cases/other_study_baseline.csv" "$work/baselines/ihp-sg13g2/ci/cells/tt.csv"
before=$(sha256sum "$work/baselines/ihp-sg13g2/ci/cells/tt.csv")
code=$(run run --corner tt -j 2)
code=$(run accept --corner tt --study devices)
check "accept exits 0" '[ "$code" = 0 ]'
check "accept leaves another study's baseline" '[ "$before" = "$(sha256sum "$work/baselines/ihp-sg13g2/ci/cells/tt.csv")" ]'
check "accept leaves no temporary file" '[ -z "$(find "$work/baselines" -name "*.tmp.*")" ]'
code=$(run accept --corner ss --study devices)
check "accept of a corner never run exits 2" '[ "$code" = 2 ]'
rm -rf "$work"

# ACCEPTING A CELLS RUN LEAVES THE DEVICES BASELINE
work=$(scratch)
before=$(sha256sum "$work/baselines/ihp-sg13g2/ci/devices/tt.csv")
code=$(run run --study cells --corner tt -j 4)
check "clean cells run exits 0" '[ "$code" = 0 ]'
results="$work/build/runs/ihp-sg13g2/tt/cells/results.csv"
arcs=$(awk -F, '$1=="cells" && $3=="lowest_supply" && split($2, part, "/") == 3 {print $2}' "$results" | sort)
check "21 arcs with the expected side states" '[ "$arcs" = "$(sort "$root/tests/cases/arcs_expected.txt")" ]'
for count in "sg13g2_inv_1 1" "sg13g2_nand2_2 2" "sg13g2_nor3_1 3" "sg13g2_a21oi_1 5" "sg13g2_xor2_1 4" "sg13g2_mux2_1 6"; do
  cell=${count% *}
  expected=${count#* }
  check "$cell has $expected arcs" '[ "$(echo "$arcs" | grep -c "^$cell/")" = "$expected" ]'
done
# An inverting curve judged as non-inverting has no g = +1 pair, so present
# levels with VOH above VOL at every step show the select arc taken as inverting.
select_arc() { awk -F, -v key="sg13g2_mux2_1/S/A0=1&A1=0/vdd$1" -v figure="$2" '$2==key && $3==figure {print $4}' "$results"; }
for supply in 1.2 0.6 0.4 0.25 0.15; do
  check "mux2_1 select arc with A0 high and A1 low is inverting at $supply V" \
    'awk -v high="$(select_arc $supply voh)" -v low="$(select_arc $supply vol)" "BEGIN{exit !(high != \"\" && low != \"\" && high > low)}"'
done
code=$(run accept --study cells --corner tt)
check "cells accept exits 0" '[ "$code" = 0 ]'
check "cells accept leaves the devices baseline" '[ "$before" = "$(sha256sum "$work/baselines/ihp-sg13g2/ci/devices/tt.csv")" ]'
code=$(run run --study devices --corner tt -j 2)
check "devices run after a cells accept flags nothing" 'grep -qx "drift_flagged = 0" "$work/out.txt"'
rm -rf "$work"

# SWAPPED CORNER ON THE STANDALONE PATH
work=$(scratch)
code=$( (cd "$work" && patch -s -p1 <"$root/tests/faults/swapped_corner_standalone.patch"); echo $?)
check "swapped_corner_standalone patch applies" '[ "$code" = 0 ]'
code=$(run run --corner ss --study devices -j 2)
check "swapped corner exits 1" '[ "$code" = 1 ]'
check "swapped corner flags the library section" 'grep -q "^drift: header cornerMOSlv.lib: library section mos_ff where the baseline loaded mos_ss" "$work/out.txt"'
rm -rf "$work"

# LOOSENED RELTOL IS REPORTED WITH ITS SHIFT
work=$(scratch)
code=$(run run --corner tt -j 2 --option reltol=1e-2)
check "reltol change is stated" 'grep -qx "option changed: reltol unset -> 1e-2" "$work/out.txt"'
check "reltol change reports its shift" 'grep -Eq "^(largest shift: .* moved .*|no figure shifted beyond its tolerance)$" "$work/out.txt"'
check "reltol is on the header's option line" 'grep -qx ".option seed=1 reltol=1e-2" "$work/build/runs/ihp-sg13g2/tt/devices/header.spice"'
code=$(run run --corner tt -j 2 --option reltol)
check "an option without a value exits 2" '[ "$code" = 2 ]'
rm -rf "$work"

# ACCEPT REFUSES A FAILED RUN AFTER A DRIFTED ONE
work=$(scratch)
baseline="$work/baselines/ihp-sg13g2/ci/devices/tt.csv"
awk -F, 'BEGIN{OFS=","} $2=="sg13_lv_nmos/cells/w0.74/vds0.05/vsb0" && $3=="vth_cc" {$4=$4+0.0015} {print}' \
  "$root/baselines/ihp-sg13g2/ci/devices/tt.csv" >"$baseline"
before=$(sha256sum "$baseline")
code=$(run run --corner tt -j 2)
check "drifted run exits 1" '[ "$code" = 1 ]'
pdk="$work/pdk/ihp-sg13g2"
mkdir -p "$pdk/libs.tech/ngspice"
ln -s "$PDK_ROOT/ihp-sg13g2/libs.ref" "$pdk/libs.ref"
ln -s "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi" "$pdk/libs.tech/ngspice/osdi"
cp -r "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" "$pdk/libs.tech/ngspice/"
rm "$pdk/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"
code=$( (cd "$work" && PDK_ROOT="$work/pdk" "$bin" run --corner tt -j 2 >out.txt 2>&1); echo $?)
check "a run missing a model file exits 2" '[ "$code" = 2 ]'
check "the missing file is named from ngspice" 'grep -q "Could not find include file sg13g2_moslv_mod.lib" "$work/out.txt"'
check "the failed run's report names the failure" 'grep -q "^The run failed: " "$work/build/runs/ihp-sg13g2/tt/devices/report.md"'
check "the failed run leaves no results" '[ ! -e "$work/build/runs/ihp-sg13g2/tt/devices/results.csv" ]'
code=$(run accept --corner tt --study devices)
check "accept after a failed run exits 2" '[ "$code" = 2 ]'
check "accept after a failed run says so" 'grep -q "failed" "$work/out.txt"'
check "accept after a failed run leaves the baseline" '[ "$before" = "$(sha256sum "$baseline")" ]'
rm -rf "$work"

# ACCEPT REFUSES A RUN THAT DISAGREES WITH ITS DIRECT DECKS
work=$(scratch)
baseline="$work/baselines/ihp-sg13g2/ci/devices/tt.csv"
before=$(sha256sum "$baseline")
code=$( (cd "$work" && patch -s -p1 <"$root/tests/faults/direct_offset.patch"); echo $?)
check "direct_offset patch applies" '[ "$code" = 0 ]'
code=$(run run --corner tt -j 2)
check "direct offset run exits 1" '[ "$code" = 1 ]'
check "direct offset run counts 48 disagreements" 'grep -qx "direct_failed = 48" "$work/out.txt"'
code=$(run accept --corner tt --study devices)
check "accept of a disagreeing run exits 2" '[ "$code" = 2 ]'
check "accept of a disagreeing run names the count" 'grep -q "disagrees with its direct decks in 48 figures" "$work/out.txt"'
check "accept of a disagreeing run leaves the baseline" '[ "$before" = "$(sha256sum "$baseline")" ]'
rm -rf "$work"

# A CHANGED CELL IS NAMED IN THE PROVENANCE
work=$(scratch)
netlist="$work/sg13g2_stdcell.spice"
awk '/^\.subckt sg13g2_inv_1 /{inside=1} inside && /^XN0 /{sub(/w=740.00n/, "w=800.00n")} /^\.ends/{inside=0} {print}' \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" >"$netlist"
check "the copy differs in one width" '[ "$(diff "$netlist" "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" | grep -c "^<")" = 1 ]'
sed -i "s#^netlist = .*#netlist = \"$netlist\"#" "$work/kits/ihp-sg13g2.toml"
code=$(run run --study cells --corner tt -j 2 --cell-study tests/cases/inv_only.toml)
check "changed cell run exits 1" '[ "$code" = 1 ]'
check "changed cell is named" 'grep -qx "provenance: cell netlist changed: sg13g2_inv_1" "$work/out.txt"'
check "no netlist file is reported as newly loaded" '! grep -q "file newly loaded" "$work/out.txt"'
rm -rf "$work"

# A CELLS RUN WITH A TRAILING SLASH ON PDK_ROOT
work=$(scratch)
code=$( (cd "$work" && PDK_ROOT="$PDK_ROOT/" "$bin" run --study cells --corner tt -j 2 \
  --cell-study tests/cases/inv_only.toml >out.txt 2>&1); echo $?)
check "trailing slash on PDK_ROOT simulates every point" '[ "$code" = 1 ] && grep -qx "direct_failed = 0" "$work/out.txt"'
check "trailing slash on PDK_ROOT changes no file or cell hash" '! grep -Eq "^provenance: (file|cell netlist changed)" "$work/out.txt"'
check "trailing slash on PDK_ROOT leaves the inverter's rows as they were" '! grep -q "^drift: sg13g2_inv_1/.*moved" "$work/out.txt"'
rm -rf "$work"

# NAND2 INPUT A AT 0.12 V: ONE CROSSING, STEEP AT THE SUPPLY
work=$(scratch)
code=$(run run --study cells --corner tt -j 1 --cell-study tests/cases/nand2_low_supply.toml --sample low --out build/runs/low)
check "the low-supply case completes its run" '[ -f "$work/build/runs/low/report.md" ] && ! grep -q "^The run failed" "$work/build/runs/low/report.md"'
for figure in vil vih vol voh nml nmh nm; do
  check "nand2_2 A at 0.12 V: bench $figure absent, steep end" \
    'grep -qx "cells,sg13g2_nand2_2/A/B=1/vdd0.12,$figure,,gain above 1 at sweep end,V" "$work/build/runs/low/results.csv"'
  check "nand2_2 A at 0.12 V: direct deck $figure absent, steep end" \
    'grep -q "^sg13g2_nand2_2/A/B=1/vdd0.12,$figure,absent: gain above 1 at sweep end,absent: gain above 1 at sweep end,.*,yes$" "$work/build/runs/low/direct.csv"'
done
rm -rf "$work"

# BENCH TEMPERATURE AGAINST THE HEADER
work=$(scratch)
code=$(run run --corner tt -j 2)
header="$work/build/runs/ihp-sg13g2/tt/devices/header.spice"
cp "$header" "$work/header.spice"
code=$( (cd "$work" && SIGNOFF_CORNER=tt SIGNOFF_HEADER="$work/header.spice" SIGNOFF_TEMP=125 SIGNOFF_DIR="$work/bench" \
  "$bin" bench devices >out.txt 2>&1); echo $?)
check "bench with SIGNOFF_TEMP off the header exits 2" '[ "$code" = 2 ]'
check "bench names both temperatures" 'grep -q "SIGNOFF_TEMP is 125 but the header.s .temp line sets 27" "$work/out.txt"'
code=$( (cd "$work" && SIGNOFF_CORNER=tt SIGNOFF_HEADER="$work/header.spice" SIGNOFF_TEMP=27 SIGNOFF_DIR="$work/bench" \
  "$bin" bench devices >out.txt 2>&1); echo $?)
check "bench with a matching SIGNOFF_TEMP exits 0" '[ "$code" = 0 ]'
rm -rf "$work"

# SKY130 DEVICE STUDY AGAINST ITS BASELINE
work=$(scratch)
code=$(run run --kit sky130 --corner tt --study devices -j 2)
check "clean sky130 device run exits 0" '[ "$code" = 0 ]'
check "clean sky130 device run flags nothing" 'grep -qx "drift_flagged = 0" "$work/out.txt"'
check "the sky130 header holds the cards of the combined library's tt section" \
  'grep -q "^\.include .*/sky130A/libs\.tech/combined/continuous/models_fet\.spice$" "$work/build/runs/sky130/tt/devices/header.spice"'
check "the direct decks' .spiceinit holds the kit's init" \
  'grep -qx "set ngbehavior=hsa" "$work/build/runs/sky130/tt/devices/nmos/direct/nmos_vds0.05_vsb0/.spiceinit"'
rm -rf "$work"

# WITHOUT THE KIT'S INIT THE PROVENANCE SAYS SO AND THE 2/0.15 THRESHOLD MOVES
work=$(scratch)
sed -i 's/^init = .*/init = []/' "$work/kits/sky130.toml"
code=$(run run --kit sky130 --corner tt --study devices -j 2)
check "a run without the kit's init names the change" \
  'grep -qx "provenance: session init set ngbehavior=hsa -> none recorded" "$work/out.txt"'
key=sky130_fd_pr__nfet_01v8/notes/w2_l0.15/vds0.05/vsb0
before=$(awk -F, -v key=$key '$2 == key && $3 == "vth_cc" {print $4}' "$work/baselines/sky130/ci/devices/tt.csv")
after=$(awk -F, -v key=$key '$2 == key && $3 == "vth_cc" {print $4}' "$work/build/runs/sky130/tt/devices/results.csv")
check "without the kit's init the session's 2/0.15 threshold moves" '[ -n "$before" ] && [ -n "$after" ] && [ "$before" != "$after" ]'
rm -rf "$work"

# CALIBRATION AGAINST THE REFERENCE NOTES
work=$(scratch)
code=$(run run --kit sky130 --corner tt --study calibration -j 2 --doc doc/calibration.md)
check "the calibration run exits 0" '[ "$code" = 0 ]'
check "the calibration is within 1 mV of the notes" \
  'awk '"'"'$1 == "reference_worst_mv" && $3 <= 1 {found = 1} END {exit !found}'"'"' "$work/out.txt"'
check "--doc writes the report, marked as generated by its command" \
  'head -n 1 "$work/doc/calibration.md" | grep -q "Generated .*: build/nadir run --kit sky130 --corner tt --study calibration -j 2 --doc doc/calibration.md -->"'
check "the run folder holds the same report" 'cmp -s "$work/doc/calibration.md" "$work/build/runs/sky130/tt/calibration/calibration.md"'
rm -rf "$work"

# A MAPPED KEY WITH NO ROW FAILS THE CALIBRATION
work=$(scratch)
sed -i 's#"sky130_fd_pr__pfet_01v8/notes/w2_l4/vds0.05/vsb0"#"sky130_fd_pr__pfet_01v8/notes/w2_l8/vds0.05/vsb0"#' "$work/studies/calibration.toml"
code=$(run run --kit sky130 --corner tt --study calibration -j 2)
check "a mapped key with no row exits 2" '[ "$code" = 2 ]'
check "a mapped key with no row is named" 'grep -q "vtp_4: no row sky130_fd_pr__pfet_01v8/notes/w2_l8/vds0.05/vsb0 vth_cc" "$work/out.txt"'
check "a failed calibration prints no worst difference" '! grep -q "^reference_worst_mv" "$work/out.txt"'
check "a failed calibration's report says the run failed" 'grep -q "^The run failed" "$work/build/runs/sky130/tt/calibration/report.md"'
before=$(sha256sum "$work/baselines/sky130/ci/devices/tt.csv")
code=$(run accept --kit sky130 --corner tt --study calibration)
check "accept of a failed calibration exits 2" '[ "$code" = 2 ]'
check "accept of a failed calibration leaves the device baseline" '[ "$before" = "$(sha256sum "$work/baselines/sky130/ci/devices/tt.csv")" ]'
rm -rf "$work"

# A GARBLED OR MISSING REFERENCE FAILS BEFORE ANY SIMULATION
work=$(scratch)
sed -i 's#^reference = .*#reference = "tests/cases/reference/garbled.txt"#' "$work/studies/calibration.toml"
code=$(run run --kit sky130 --corner tt --study calibration -j 2)
check "a garbled reference exits 2" '[ "$code" = 2 ]'
check "a garbled reference names its line" 'grep -q "garbled.txt line 9: .* is not a .name = number. pair" "$work/out.txt"'
check "a garbled reference writes no results" '[ ! -e "$work/build/runs/sky130/tt/calibration/results.csv" ]'
sed -i 's#^reference = .*#reference = "tests/fixtures/nokit-notes.txt"#' "$work/studies/calibration.toml"
code=$(run run --kit sky130 --corner tt --study calibration -j 2)
check "a missing reference exits 2" '[ "$code" = 2 ] && grep -q "cannot read tests/fixtures/nokit-notes.txt" "$work/out.txt"'
rm -rf "$work"

# THE CALIBRATION ON ANOTHER KIT, AND --doc ON ANOTHER STUDY
work=$(scratch)
code=$(run run --study calibration --corner tt -j 2)
check "the calibration on ihp-sg13g2 exits 2" '[ "$code" = 2 ] && grep -q "the calibration runs on kit sky130, not on ihp-sg13g2" "$work/out.txt"'
code=$(run run --corner tt -j 2 --doc doc/devices.md)
check "--doc on the device study exits 2" '[ "$code" = 2 ] && [ ! -e "$work/doc/devices.md" ]'
rm -rf "$work"

# IMMUNITY REPORT WITHOUT NOISE RUNS
work=$(scratch)
code=$(run report immunity --out doc/noise_immunity.md)
check "an immunity report without noise runs exits 2" '[ "$code" = 2 ]'
check "an immunity report without noise runs names the missing run" 'grep -q "no report in build/runs/ihp-sg13g2/tt/noise" "$work/out.txt"'
check "an immunity report without noise runs writes no report" '[ ! -e "$work/doc/noise_immunity.md" ]'
code=$(run report timing)
check "an unknown report exits 2 and names the three" '[ "$code" = 2 ] && grep -q "report takes width, margins or immunity" "$work/out.txt"'
rm -rf "$work"

# USAGE AND THE PROJECT ROOT
work=$(mktemp -d "${TMPDIR:-/tmp}/nadir-cli.XXXXXX")
code=$(run help)
check "help exits 0" '[ "$code" = 0 ] && grep -q "^usage:" "$work/out.txt"'
check "help names the run folders of both samples" 'grep -q "build/runs/K/C/STUDY for the CI sample" "$work/out.txt" && grep -q "build/runs/K/SAMPLE/C/STUDY for another" "$work/out.txt"'
code=$(run --help)
check "--help exits 0" '[ "$code" = 0 ] && grep -q "^usage:" "$work/out.txt"'
code=$(run run --corner tt)
check "a run outside the project's root exits 2" '[ "$code" = 2 ]'
check "a run outside the project's root says where to run" 'grep -q "runs from the project.s root" "$work/out.txt"'
rm -rf "$work"

# A LINK INSIDE A RUN FOLDER IS REMOVED, NEVER FOLLOWED
work=$(scratch)
code=$(run run --study devices --corner tt -j 2)
outside=$(mktemp -d "${TMPDIR:-/tmp}/nadir-outside.XXXXXX")
echo kept >"$outside/kept.txt"
ln -s "$outside" "$work/build/runs/ihp-sg13g2/tt/devices/link"
code=$(run run --study devices --corner tt -j 2)
check "a run over a folder holding a link exits 0" '[ "$code" = 0 ]'
check "the link's target keeps its file" '[ -f "$outside/kept.txt" ]'
check "the link itself is gone" '[ ! -L "$work/build/runs/ihp-sg13g2/tt/devices/link" ]'
rm -rf "$work" "$outside"

# TWO RUNS INTO ONE FOLDER
work=$(scratch)
folder="$work/build/runs/ihp-sg13g2/tt/cells"
(cd "$work" && "$bin" run --study cells --corner tt -j 2 >first.txt 2>&1; echo $? >first.code) &
first=$!
for wait in $(seq 1 600); do [ -e "$folder/.nadir-run" ] && break; sleep 0.1; done
code=$(run run --study cells --corner tt -j 2)
check "a second run into a folder in use exits 2" '[ "$code" = 2 ]'
check "the second run names the folder" 'grep -q "run folder build/runs/ihp-sg13g2/tt/cells is in use by another run" "$work/out.txt"'
code=$(run accept --study cells --corner tt)
check "accept during a run exits 2" '[ "$code" = 2 ]'
wait $first
check "the first run completes with exit 0" '[ "$(cat "$work/first.code")" = 0 ] && grep -qx "drift_flagged = 0" "$work/first.txt"'
code=$(run accept --study cells --corner tt)
check "accept after the first run ends exits 0" '[ "$code" = 0 ]'
rm -rf "$work"

# THE PENDING GATE READS THE PROJECT'S CONFIGURATIONS WHEREVER THE LIST IS
work=$(scratch)
cp -r "$root/signoff" "$work/"
printf 'nadir:spec:devices_direct   0.7 mV at ss\ncalibration:spec:calibration_reference   1.2 mV\n' >"$work/elsewhere.txt"
code=$(run check-pending elsewhere.txt)
check "spec rows in a list outside signoff/ exit 1" '[ "$code" = 1 ]'
check "both rows outside signoff/ are named" '[ "$(grep -c "^accuracy check on the pending list: " "$work/out.txt")" = 2 ]'
rm "$work"/signoff/*.toml
code=$(run check-pending signoff/pending)
check "a project with no configuration fails the gate" '[ "$code" = 2 ] && grep -q "no sign-off configuration" "$work/out.txt"'
rm -rf "$work"

# COMMAND-LINE REFUSALS
work=$(scratch)
code=$(run run --study devices --corner tt --corner ss)
check "a repeated flag exits 2" '[ "$code" = 2 ] && grep -q "flag --corner is given twice" "$work/out.txt"'
code=$(run run --study devices -j 0)
check "-j 0 exits 2" '[ "$code" = 2 ] && grep -q "at least 1" "$work/out.txt"'
code=$(run run --study devices -j -1)
check "-j -1 exits 2" '[ "$code" = 2 ] && grep -q "at least 1" "$work/out.txt"'
code=$(run run --study devices --sampel full)
check "a misspelt flag exits 2" '[ "$code" = 2 ] && grep -q "run takes no flag --sampel" "$work/out.txt"'
check "nothing ran for the refused flags" '[ ! -e "$work/build/runs" ]'
rm -rf "$work"

# A CHANGED TAU TABLE IS NAMED IN THE PROVENANCE
work=$(scratch)
cp "$root/tests/cases/noise_tau_probe.toml" "$work/probe.toml"
mkdir -p "$work/probe_baselines"
code=$(run run --study noise --corner tt -j 1 --noise-study probe.toml --sample probe --baselines probe_baselines)
code=$(run accept --study noise --corner tt --sample probe --baselines probe_baselines)
check "the tau probe is accepted" '[ "$code" = 0 ]'
check "the baseline records tau at its supply" 'grep -qx "# tau = 0.25 1.8789e-07" "$work/probe_baselines/ihp-sg13g2/probe/noise/tt.csv"'
sed -i 's/^"0.25" = 1.8789e-07$/"0.25" = 1.87/' "$work/probe.toml"
code=$(run run --study noise --corner tt -j 1 --noise-study probe.toml --sample probe --baselines probe_baselines)
check "a cut tau entry is named as a provenance change" 'grep -qx "provenance: tau at 0.25 V 1.8789e-07 -> 1.87 s" "$work/out.txt"'
rm -rf "$work"

# A LIBRARY NAMES THE MODEL FILE THAT CHANGED SINCE THE COMMITTED ONE
# One cell without noise tables keeps each liberty run near 20 s on 2 cores.
work=$(scratch)
cp -r "$root/signoff" "$work/"
printf '\n[sample.one]\ncells = ["sg13g2_inv_1"]\nwithout_noise = ["sg13g2_inv_1"]\n' >>"$work/studies/liberty.toml"
written="$work/build/liberty/one/sg13g2_nadir_tt_1p20V_25C.lib"
committed="$work/liberty/one/sg13g2_nadir_tt_1p20V_25C.lib"
mkdir -p "$work/liberty/one"
# The committed library in the form of those written before provenance
{ echo '/* Generated by `build/nadir liberty --corner tt_1p20V_25C -j 2`. Do not edit. */'
  sed '0,/\*\//d' "$root/liberty/ci/sg13g2_nadir_tt_1p20V_25C.lib"; } >"$committed"
code=$(run liberty --corner tt_1p20V_25C --sample one -j 2)
check "the one-cell library is written" '[ "$code" = 0 ] && [ -f "$written" ]'
check "a committed library without provenance is named" \
  'grep -qx "provenance not compared: liberty/one/sg13g2_nadir_tt_1p20V_25C.lib: the opening comment records no provenance" "$work/out.txt"'
check "a committed library without provenance gives no provenance line" '! grep -q "^provenance: " "$work/out.txt"'
check "the written library names the PSP parameter file" \
  'grep -q "^   file = [0-9a-f]\{64\} \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib$" "$written"'
check "the written library names its cell" 'grep -q "^   cell = [0-9a-f]\{64\} sg13g2_inv_1$" "$written"'
cp "$written" "$committed"
pdk="$work/pdk/ihp-sg13g2"
mkdir -p "$pdk/libs.tech/ngspice"
ln -s "$PDK_ROOT/ihp-sg13g2/libs.ref" "$pdk/libs.ref"
ln -s "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi" "$pdk/libs.tech/ngspice/osdi"
cp -r "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" "$pdk/libs.tech/ngspice/"
parameters="$pdk/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
sed -i "s/'-0.88703\*sg13g2_lv_pmos_vfbo'/'-0.8959003*sg13g2_lv_pmos_vfbo'/" "$parameters"
check "the copy raises the PMOS vfbo by 1 %" \
  '[ "$(diff "$parameters" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib" | grep -c "^<")" = 2 ]'
code=$( (cd "$work" && PDK_ROOT="$work/pdk" "$bin" liberty --corner tt_1p20V_25C --sample one -j 2 >out.txt 2>&1); echo $?)
check "the run on the kit copy exits 0" '[ "$code" = 0 ]'
check "the run on the kit copy names exactly one changed input" '[ "$(grep -c "^provenance: " "$work/out.txt")" = 1 ]'
check "the changed input is the PSP parameter file" \
  'grep -qx "provenance: file changed: \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib sha256 $(sha256sum "$parameters" | cut -c1-64)" "$work/out.txt"'
check "no option is named as changed" '! grep -q "^option changed: " "$work/out.txt"'
check "the raised vfbo moves the delay tables" \
  '! diff -q <(sed "0,/\*\//d" "$written") <(sed "0,/\*\//d" "$committed") >/dev/null'
rm -rf "$work"

# THE NOISE BENCH RUNS ITS SESSION ALONE, AND NOISE_DIRECT ITS DIRECT DECKS TOO
work=$(scratch)
code=$(run run --corner tt -j 2)
cp "$work/build/runs/ihp-sg13g2/tt/devices/header.spice" "$work/header.spice"
awk '/^\[sample.ci\]$/{print; print "arcs = [\"sg13g2_inv_1/A/-\"]"; print "supplies = [0.25]"; print "widths = [16]";
  print "heights = [0.3, 1.0]"; skip=1; next} skip && /^\[/{skip=0} /^cells = /{print "cells = [\"sg13g2_inv_1\"]"; next}
  !skip {print}' "$root/studies/noise.toml" >"$work/studies/noise.toml"
bench() {
  (cd "$work" && SIGNOFF_CORNER=tt SIGNOFF_HEADER="$work/header.spice" SIGNOFF_TEMP=27 SIGNOFF_DIR="$work/$1" \
    "$bin" bench "$1" >out.txt 2>&1)
  echo $?
}
code=$(bench noise)
check "the session-only noise bench exits 0" '[ "$code" = 0 ]'
check "the session-only noise bench prints its drift and immunity" 'grep -q "^drift_flagged = " "$work/out.txt" && grep -q "^immunity_off_pct = " "$work/out.txt"'
check "the session-only noise bench prints no direct figure" '! grep -q "^direct_" "$work/out.txt"'
check "the session-only noise bench runs no direct deck" '[ -z "$(find "$work/noise" -name deck.sp)" ]'
check "the session-only report says its direct decks are left to noise_direct" 'grep -q "direct decks | not run, left to the bench noise_direct" "$work/noise/run/report.md"'
code=$(run accept --study noise --corner tt --run noise/run --baselines probe_baselines)
check "a run without its direct decks is not accepted" '[ "$code" = 2 ] && grep -q "ran without its direct decks" "$work/out.txt"'
code=$(bench noise_direct)
check "the noise_direct bench exits 0" '[ "$code" = 0 ]'
check "the noise_direct bench agrees with its direct decks" 'grep -qx "direct_failed = 0" "$work/out.txt" && grep -q "^direct_worst_mv = " "$work/out.txt"'
check "the noise_direct bench runs its direct decks" '[ -n "$(find "$work/noise_direct" -name deck.sp)" ]'
rm -rf "$work"

# A PARTIAL LIBRARY RUNS AND WRITES ONLY THE KINDS OF TABLE ASKED FOR
work=$(scratch)
cp -r "$root/signoff" "$work/"
printf '\n[sample.one]\ncells = ["sg13g2_inv_1"]\n' >>"$work/studies/liberty.toml"
written="$work/build/liberty/one/sg13g2_nadir_tt_1p20V_25C.lib"
mkdir -p "$(dirname "$written")"
echo "an earlier library" >"$written"
shards() { grep -o "done: [^,]*" "$work/out.txt" | cut -c7- | sort | tr '\n' ' '; }
body() { sed '0,/\*\//d' "$written"; }
code=$(run liberty --corner tt_1p20V_25C --sample one --tables delays -j 2)
check "an unknown table kind exits 2" \
  '[ "$code" = 2 ] && grep -q "table kind .delays. in .delays. is none of timing, levels and noise" "$work/out.txt"'
code=$(run liberty --corner tt_1p20V_25C --sample one --tables timing,levels,timing -j 2)
check "a table kind named twice exits 2" '[ "$code" = 2 ] && grep -q "table kind timing is named twice" "$work/out.txt"'
code=$(run liberty --corner tt_1p20V_25C --sample one --tables "" -j 2)
check "an empty list of table kinds exits 2" '[ "$code" = 2 ]'
check "nothing ran for the refused kinds" '[ ! -e "$work/build/runs" ] && [ "$(cat "$written")" = "an earlier library" ]'

code=$(run liberty --corner tt_1p20V_25C --sample one --tables levels -j 2)
check "the levels run exits 0" '[ "$code" = 0 ] && grep -qx "tables: levels" "$work/out.txt"'
check "the levels run runs the pins and transfer-curve shards alone" \
  '[ "$(shards)" = "cells:sg13g2_inv_1 pins:sg13g2_inv_1 " ]'
check "the levels library holds both voltage groups" \
  'grep -q "^  input_voltage (sg13g2_inv_1_A) {$" "$written" && grep -q "^  output_voltage (sg13g2_inv_1_Y) {$" "$written"'
check "the levels library holds the one timing group with no table" \
  '[ "$(grep -c "^      timing () {$" "$written")" = 1 ] && ! body | grep -Eq "_template|cell_rise|cell_fall|_transition|noise"'
check "the levels library names its kinds in its opening line" 'head -n 1 "$written" | grep -q -- "--tables levels "'
cp "$written" "$work/levels.lib"

code=$(run liberty --corner tt_1p20V_25C --sample one --tables timing -j 2)
check "the timing run exits 0" '[ "$code" = 0 ] && grep -qx "tables: timing" "$work/out.txt"'
check "the timing run runs the pins and timing shards alone" '[ "$(shards)" = "pins:sg13g2_inv_1 timing:sg13g2_inv_1/A/- " ]'
check "the timing library holds the four delay and transition tables" \
  '[ "$(grep -Ec "^        (cell_rise|rise_transition|cell_fall|fall_transition) \(" "$written")" = 4 ]'
check "the timing library holds no voltage group or noise table" '! body | grep -Eq "input_voltage|output_voltage|noise"'
check "both libraries hold the same cell and pin" \
  'diff <(grep -E "^ *(area|capacitance|rise_capacitance|fall_capacitance|value|function|related_pin|timing_sense) " "$work/levels.lib") \
        <(grep -E "^ *(area|capacitance|rise_capacitance|fall_capacitance|value|function|related_pin|timing_sense) " "$written")'
rm -rf "$work"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
