#!/usr/bin/env bash
set -u
bin=$1
root=$(pwd)
cases="$root/tests/cases/mapping"

scratch() {
  local dir
  dir=$(mktemp -d /tmp/nadir-map.XXXXXX)
  cp -r "$root/kits" "$root/decks" "$root/sta" "$dir/"
  echo "$dir"
}

source "$(dirname "$0")/check.sh"

map() {
  (cd "$work" && "$bin" map "$@" >out.txt 2>&1)
  echo $?
}

# THREE CELLS OF THE CI SAMPLE
work=$(scratch)
code=$(map "$cases/three_cells.lib" --out out)
check "three cells map" '[ "$code" = 0 ]'
check "three cells pass" 'grep -qx "mapping passed" "$work/out.txt"'
check "three cells, every vector" 'grep -qx "vectors: 512" "$work/out.txt"'
types=$(awk '$2 ~ /^_[0-9]+_$/ && $3 == "(" {print $1}' "$work/out/adder4_mapped.v" | sort -u | tr '\n' ' ')
check "three cells, instances of library cells only" \
  '[ -n "$types" ] && [ -z "$(echo "$types" | tr " " "\n" | grep -vxE "sg13g2_(inv_1|nand2_2|buf_1)|")" ]'
rm -rf "$work"

# SEVEN CELLS
work=$(scratch)
code=$(map "$cases/seven_cells.lib" --out out)
check "seven cells map" '[ "$code" = 0 ]'
check "seven cells pass" 'grep -qx "mapping passed" "$work/out.txt"'
rm -rf "$work"

# ABC REFUSES TWO CELL CLASSES AND CRASHES WITHOUT A BUFFER
work=$(scratch)
code=$(map "$cases/buffer_inverter.lib" --out out)
check "two cells fail" '[ "$code" = 1 ]'
check "two cells name the refusal" 'grep -q "Library with only 2 cell classes cannot be used" "$work/out.txt"'
no_buffer="fault: the library holds no buffer, a cell whose function is its one input such as sg13g2_buf_1, and ABC cannot map without one"
for case in two_cells no_buffer; do
  rm -rf "$work/out"
  code=$(map "$cases/$case.lib" --out out)
  check "$case fails" '[ "$code" = 1 ]'
  check "$case names the missing buffer" 'grep -qxF "$no_buffer" "$work/out.txt"'
  check "$case runs no Yosys" '[ ! -e "$work/out/map.log" ]'
done
rm -rf "$work"

# MISSING LIBRARY, MISSING YOSYS
work=$(scratch)
code=$(map "$cases/no_such.lib" --out out)
check "a missing library exits 2" '[ "$code" = 2 ]'
check "a missing library is named" 'grep -q "there is no file .*no_such.lib" "$work/out.txt"'
mkdir "$work/bin"
ln -s "$(command -v env)" "$work/bin/env"
code=$(cd "$work" && PATH="$work/bin" "$bin" map "$cases/three_cells.lib" --out out >out.txt 2>&1; echo $?)
check "no yosys exits 2" '[ "$code" = 2 ]'
check "no yosys is named" 'grep -q "yosys could not be started" "$work/out.txt"'
rm -rf "$work"

# PATHS: A LIBRARY WITHOUT ITS MAPPED NETLIST, NO LIBRARY AT ALL, AN UNKNOWN CORNER
work=$(scratch)
cp -r "$root/signoff" "$work/"
mkdir -p "$work/build/liberty"
cp "$root/liberty/ci/sg13g2_nadir_tt_1p20V_25C.lib" "$work/build/liberty/"
code=$(cd "$work" && "$bin" paths --corner tt_1p20V_25C >out.txt 2>&1; echo $?)
check "paths without a mapped netlist exit 2" '[ "$code" = 2 ]'
check "paths name the missing netlist" 'grep -q "there is no mapped netlist build/sta/tt_1p20V_25C/adder4_mapped.v" "$work/out.txt"'
rm -r "$work/build/liberty"
code=$(cd "$work" && "$bin" paths >out.txt 2>&1; echo $?)
check "paths with no library fail" '[ "$code" = 1 ]'
check "paths print a corner left out as not run" 'grep -qx "not run: liberty:liberty:ss_0p40V_27C/present" "$work/out.txt"'
check "paths fail on a key with no pending row" \
  'grep -qx "fault: liberty:liberty:ss_0p40V_27C/present is left out with no row in signoff/pending" "$work/out.txt"'
code=$(cd "$work" && "$bin" paths --corner nosuch >out.txt 2>&1; echo $?)
check "paths at an unknown corner exit 2" '[ "$code" = 2 ]'
rm -rf "$work"

# PLANTED FAULTS
fault() {
  expected=$2
  work=$(scratch)
  (cd "$work" && patch -p1 --batch --forward --quiet <"$root/tests/faults/$1.patch") ||
    { failed=$((failed + 1)); echo "FAIL: $1.patch does not apply"; }
  code=$(map "$cases/three_cells.lib" --out out)
  check "$1 fails" '[ "$code" = 1 ]'
  check "$1: $expected" 'grep -qF "$expected" "$work/out.txt"'
  rm -rf "$work"
}
fault adder_mux_swapped "fault: wrong sum at a=0 b=3 cin=1: sum 1100 cout 0, expected sum 0100 cout 0"
fault abc_default_script "fault: mapping warning: ABC: Warning: The network is combinational"
fault mapping_skipped "fault: Yosys internal cell \$_"
fault foreign_inverter "fault: cell sg13g2_inv_2 is not in the library"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
