#!/usr/bin/env bash
set -u
bin=$1
root=$(pwd)
case_lib="$root/tests/cases/playback/inv_tt_0p60V_27C.lib"
passed=0
failed=0

scratch() {
  local dir
  dir=$(mktemp -d "${TMPDIR:-/tmp}/nadir-playback.XXXXXX")
  cp -r "$root/kits" "$root/decks" "$root/studies" "$root/signoff" "$dir/"
  echo "$dir"
}

check() {
  local name=$1 condition=$2
  if eval "$condition"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    echo "FAIL: $name ($condition)"
    [ -f "$work/out.txt" ] && sed 's/^/    /' "$work/out.txt" | tail -n 20
  fi
}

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
check "two levels of three points each" 'grep -Eq "^worst noise_immunity at .*\(6 items\)$" "$work/out.txt"'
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
sed 's/  nom_voltage : 0.6;/  nom_voltage : 0.4;/' "$case_lib" >"$work/supply.lib"
code=$(playback supply.lib)
check "another supply exits 2" '[ "$code" = 2 ]'
code=$(playback missing.lib)
check "a missing library exits 2" '[ "$code" = 2 ]'
rm -rf "$work"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
