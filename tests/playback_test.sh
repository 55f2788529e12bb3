#!/usr/bin/env bash
set -u
bin=$1
root=$(pwd)
case_lib="$root/tests/cases/playback/inv_tt_0p60V_27C.lib"

scratch() {
  local dir
  dir=$(mktemp -d "${TMPDIR:-/tmp}/nadir-playback.XXXXXX")
  cp -r "$root/kits" "$root/decks" "$root/studies" "$root/signoff" "$dir/"
  echo "$dir"
}

source "$(dirname "$0")/check.sh"

playback() {
  (cd "$work" && "$bin" playback --corner tt_0p60V_27C --library "$1" -j 2 >out.txt 2>&1)
  echo $?
}

# Every number of one table's values scaled, the rest of the file kept
scale_table() {
  awk -v table="$1" -v factor="$2" '
    index($0, table " (") { inside = 1 }
    inside && /values|^ *"/ {
      line = $0
      out = ""
      while (match(line, /"[0-9.eE+-]+"/)) {
        out = out substr(line, 1, RSTART) (substr(line, RSTART + 1, RLENGTH - 2) * factor) "\""
        line = substr(line, RSTART + RLENGTH)
      }
      $0 = out line
    }
    inside && /}/ { inside = 0 }
    { print }'
}

# THE CASE AS WRITTEN
work=$(scratch)
code=$(playback "$case_lib")
check "the case plays back" '[ "$code" = 0 ]'
check "the case passes" 'grep -qx "playback passed" "$work/out.txt"'
for kind in input_voltage output_voltage noise_immunity propagated_noise_height propagated_noise_width; do
  check "the case has $kind items" 'grep -Eq "^worst $kind at tt_0p60V_27C: .* \([0-9]+ items\)$" "$work/out.txt"'
done
check "the CI sample is played" 'grep -qx "sample: ci" "$work/out.txt"'
# Seven widths give six intervals: the three points, the last interval and four more, at two levels
check "two levels of eight immunity points each" 'grep -Eq "^worst noise_immunity at .*\(16 items\)$" "$work/out.txt"'
# The three points and five cells of each 7 by 19 table
for kind in propagated_noise_height propagated_noise_width; do
  check "two levels of eight $kind points each" 'grep -Eq "^worst $kind at .*\(16 items\)$" "$work/out.txt"'
done
check "the transfer deck and twelve glitch decks or more" '[ "$(sed -n "s/^direct decks: //p" "$work/out.txt")" -ge 13 ]'
rm -rf "$work"

# EACH KIND OFF BY MORE THAN ITS BOUND
work=$(scratch)
scale_table propagated_noise_height_low 1.1 <"$case_lib" | scale_table propagated_noise_width_high 1.2 |
  scale_table noise_immunity_low 0.9 | sed 's/    vil : 0.282168;/    vil : 0.284168;/' >"$work/wrong.lib"
check "the wrong case differs from the case" '! cmp -s "$case_lib" "$work/wrong.lib"'
code=$(playback wrong.lib)
check "a wrong case exits 1" '[ "$code" = 1 ]'
check "a wrong case fails" 'grep -qx "playback failed" "$work/out.txt"'
check "heights 10 % high miss" 'grep -q "^miss: tt_0p60V_27C propagated_noise_height sg13g2_inv_1/A/- low " "$work/out.txt"'
check "widths 20 % long miss" 'grep -q "^miss: tt_0p60V_27C propagated_noise_width sg13g2_inv_1/A/- high " "$work/out.txt"'
check "immunity 10 % low misses" 'grep -q "^miss: tt_0p60V_27C noise_immunity sg13g2_inv_1/A/- low " "$work/out.txt"'
check "VIL 2 mV high misses" 'grep -q "^miss: tt_0p60V_27C input_voltage sg13g2_inv_1/A vil: library 284.2 mV" "$work/out.txt"'
check "the tables left alone hold" '! grep -Eq "^miss: .* (propagated_noise_height .* high|propagated_noise_width .* low|noise_immunity .* high) " "$work/out.txt"'
rm -rf "$work"

# INPUTS THAT CANNOT BE PLAYED BACK
work=$(scratch)
# The low immunity table over two loads, each value written for both
awk '/noise_immunity_low \(/ { inside = 1 }
     inside && /index_2/ { sub(/"0.00338408"/, "\"0.00338408, 0.01\"") }
     inside && /values/ {
       line = $0
       out = ""
       while (match(line, /"[0-9.eE+-]+"/)) {
         value = substr(line, RSTART + 1, RLENGTH - 2)
         out = out substr(line, 1, RSTART) value ", " value "\""
         line = substr(line, RSTART + RLENGTH)
       }
       $0 = out line
     }
     inside && /}/ { inside = 0 }
     { print }' "$case_lib" >"$work/loads.lib"
check "the two-load case differs from the case" 'grep -q "\"0.577[0-9]*, 0.577[0-9]*\"" "$work/loads.lib"' 
code=$(playback loads.lib)
check "two loads exit 2" '[ "$code" = 2 ]'
check "two loads say why" 'grep -q "drives the one load of an sg13g2_inv_1" "$work/out.txt"'
awk '/noise_immunity_high \(/ { skip = 1 } skip && /^        }/ { skip = 0; next } !skip' "$case_lib" >"$work/five.lib"
code=$(playback five.lib)
check "five of the six tables exit 2" '[ "$code" = 2 ]'
check "five of the six tables say so" 'grep -q "carries 5 of the six noise tables" "$work/out.txt"'
sed 's/      direction : input;/      direction : input/' "$case_lib" >"$work/garbled.lib"
code=$(playback garbled.lib)
check "a missing semicolon exits 2" '[ "$code" = 2 ]'
check "a missing semicolon is named" 'grep -q "missing semicolon after attribute direction" "$work/out.txt"'
sed -e 's/    pin (A) {/    pin (B) {/' -e 's/function : "!A";/function : "!B";/' -e 's/related_pin : "A";/related_pin : "B";/' \
  "$case_lib" >"$work/pins.lib"
rm -rf "$work/build/runs"
code=$(playback pins.lib)
check "pins other than the netlist's exit 2" '[ "$code" = 2 ]'
check "pins other than the netlist's are named" \
  'grep -q "cell sg13g2_inv_1 has the inputs B and the output Y, where the kit.s netlist has A and Y" "$work/out.txt"'
check "pins other than the netlist's run no deck" '[ ! -e "$work/build/runs/ihp-sg13g2/tt_0p60V_27C/playback/transfer" ]'
sed 's/  nom_voltage : 0.6;/  nom_voltage : 0.4;/' "$case_lib" >"$work/supply.lib"
code=$(playback supply.lib)
check "another supply exits 2" '[ "$code" = 2 ]'
code=$(playback missing.lib)
check "a missing library exits 2" '[ "$code" = 2 ]'
rm -rf "$work/build/runs"
code=$( (cd "$work" && "$bin" playback --corner tt_0p60V_27C --library "$case_lib" --sample nosuch -j 2 >out.txt 2>&1); echo $?)
check "a sample neither ci nor full exits 2" '[ "$code" = 2 ]'
check "a sample neither ci nor full is named" 'grep -q "the sample .nosuch. is neither ci nor full" "$work/out.txt"'
check "a sample neither ci nor full runs no deck" '[ ! -e "$work/build/runs" ]'
rm -rf "$work"

# FOUR OF THE SIX NOISE TABLES: REFUSED BEFORE ANY DECK RUNS
work=$(scratch)
awk '/(noise_immunity_high|propagated_noise_width_high) \(/ { skip = 1 } skip && /^        }/ { skip = 0; next } !skip' \
  "$case_lib" >"$work/four.lib"
check "the four-table case holds four noise tables" '[ "$(grep -Ec "(noise_immunity|propagated_noise_(height|width))_(low|high) \(" "$work/four.lib")" = 4 ]'
run="$work/build/runs/ihp-sg13g2/tt_0p60V_27C/playback"
mkdir -p "$run"
touch "$run/.nadir-run" "$run/earlier.txt"
code=$(playback four.lib)
check "four of the six tables exit 2" '[ "$code" = 2 ]'
check "four of the six tables say so" 'grep -q "carries 4 of the six noise tables" "$work/out.txt"'
check "four of the six tables run no deck" '[ -z "$(find "$run" -name "*.log" -o -name header.spice -o -name transfer)" ]'
check "four of the six tables leave the run folder as it was" '[ -f "$run/earlier.txt" ] && [ "$(ls -A "$run" | wc -l)" = 2 ]'
rm -rf "$work"

# A CORNER WHOSE LIBRARY IS NOT WRITTEN, IN A TREE THAT HOLDS ONE LIBRARY
work=$(scratch)
mkdir -p "$work/build/liberty"
cp "$root/liberty/ci/sg13g2_nadir_tt_1p20V_25C.lib" "$work/build/liberty/"
grep -v '^liberty:liberty:' "$root/signoff/pending" >"$work/signoff/pending"
unwritten() {
  (cd "$work" && "$bin" playback --corner "$1" -j 2 >out.txt 2>&1)
  echo $?
}
code=$(unwritten ss_0p40V_27C)
check "a library not written and no row exit 1" '[ "$code" = 1 ]'
check "a library not written and no row name the key" \
  'grep -qx "fault: liberty:liberty:ss_0p40V_27C/present: build/liberty/sg13g2_nadir_ss_0p40V_27C.lib is not written and no row stands in signoff/pending" "$work/out.txt"'
check "a library not written and no row fail" 'grep -qx "playback failed" "$work/out.txt"'
check "a library not written runs no deck" '[ ! -e "$work/build/runs" ]'
echo "liberty:liberty:ss_0p40V_27C/present   the library is not written yet" >>"$work/signoff/pending"
code=$(unwritten ss_0p40V_27C)
check "a library not written with its row exits 0" '[ "$code" = 0 ]'
check "a library not written with its row is not played back, by its key" \
  'grep -qx "not played back: liberty:liberty:ss_0p40V_27C/present: build/liberty/sg13g2_nadir_ss_0p40V_27C.lib is not written" "$work/out.txt"'
code=$(unwritten ff_1p32V_m40C)
check "the row of another corner does not stand for this one" '[ "$code" = 1 ]'
echo "liberty:liberty:*/present   no library is written yet" >>"$work/signoff/pending"
code=$(unwritten ff_1p32V_m40C)
check "a row with a wildcard stands for its corners" '[ "$code" = 0 ]'
code=$(unwritten nosuch)
check "an unknown corner exits 2 with its library not written" '[ "$code" = 2 ]'
rm -rf "$work"

# MAKE PLAYBACK: EVERY CORNER, ONE LIBRARY WRITTEN
work=$(scratch)
cp "$root/Makefile" "$work/"
mkdir -p "$work/build/liberty"
ln -s "$bin" "$work/build/nadir"
cp "$case_lib" "$work/build/liberty/sg13g2_nadir_tt_0p60V_27C.lib"
grep -v '^liberty:liberty:' "$root/signoff/pending" >"$work/signoff/pending"
make_playback() {
  (cd "$work" && make --no-print-directory -o build playback JOBS=2 >out.txt 2>&1)
  echo $?
}
code=$(make_playback)
check "make playback without rows fails" '[ "$code" != 0 ]'
for corner in tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C ss_0p40V_27C; do
  check "make playback names $corner's key" \
    'grep -qx "fault: liberty:liberty:$corner/present: build/liberty/sg13g2_nadir_$corner.lib is not written and no row stands in signoff/pending" "$work/out.txt"'
done
check "make playback plays back the library written" 'grep -qx "library: build/liberty/sg13g2_nadir_tt_0p60V_27C.lib" "$work/out.txt"'
for corner in tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C ss_0p40V_27C; do
  echo "liberty:liberty:$corner/present   the library is not written in this tree" >>"$work/signoff/pending"
done
code=$(make_playback)
check "make playback with a row for each library not written passes" '[ "$code" = 0 ]'
check "make playback prints each corner not played back" '[ "$(grep -c "^not played back: liberty:liberty:" "$work/out.txt")" = 4 ]'
check "make playback passes the library written" 'grep -qx "playback passed" "$work/out.txt"'
rm -rf "$work"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
