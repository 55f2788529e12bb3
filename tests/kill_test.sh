#!/usr/bin/env bash
set -u
bin=$1
root=$(pwd)

scratch() {
  local dir
  dir=$(mktemp -d "${TMPDIR:-/tmp}/nadir-kill.XXXXXX")
  cp -r "$root/kits" "$root/decks" "$root/baselines" "$root/studies" "$root/tests" "$dir/"
  mkdir "$dir/signoff"
  cp "$root/signoff/liberty.limits.toml" "$dir/signoff/"
  echo "$dir"
}

source "$(dirname "$0")/check.sh"

# Every process working inside the scratch folder: a run, its shards and their
# ngspice decks. The script itself stays in the project's root, so other runs
# on the machine and this shell never count.
inside() {
  find /proc/[0-9]* -maxdepth 1 -name cwd \( -lname "$work" -o -lname "$work/*" \) 2>/dev/null | cut -d/ -f3
}

# Starts a run in the background with its own pid in $parent
start() {
  (cd "$work" && exec "$bin" "$@" >out.txt 2>&1) &
  parent=$!
}

# The run's own shards, never those of an earlier run
children() {
  local pid stat
  for pid in $(inside); do
    read -r -a stat 2>/dev/null <"/proc/$pid/stat" && [ "${stat[3]}" = "$parent" ] && echo "$pid"
  done
}

# Polls until the run has started a shard, or has ended
await_shards() {
  local poll
  for poll in $(seq 1 600); do
    [ -n "$(children)" ] && return 0
    kill -0 "$parent" 2>/dev/null || return 1
    sleep 0.1
  done
  return 1
}

# Polls until no process works in the scratch folder. A shard killed with its
# run is gone within milliseconds, and a short cells shard left running lasts
# seconds, so the polls stop well before that.
await_none() {
  local poll
  for poll in $(seq 1 20); do
    [ -z "$(inside)" ] && return 0
    sleep 0.05
  done
  return 1
}

# Ends the run and, where the run left them, its own shards, each by its pid
stop() {
  kill -KILL "$parent" 2>/dev/null
  wait "$parent" 2>/dev/null
  await_none && return 0
  kill -KILL $(inside) 2>/dev/null
  await_none
  return 1
}

# A LIBERTY RUN KILLED AFTER ITS SHARDS START
work=$(scratch)
library="$work/build/liberty/sg13g2_nadir_tt_1p20V_25C.lib"
mkdir -p "$work/build/liberty"
cp "$root/liberty/ci/sg13g2_nadir_tt_1p20V_25C.lib" "$library"
start liberty --corner tt_1p20V_25C -j 2
await_shards
started=$?
check "the liberty run starts its shards" '[ "$started" = 0 ]'
kill -KILL "$parent" 2>/dev/null
wait "$parent" 2>/dev/null
await_none
ended=$?
check "no liberty shard outlives the killed run" '[ "$ended" = 0 ]'
check "the killed liberty run leaves no library" '[ ! -e "$library" ]'
check "the killed liberty run leaves no file in build/liberty" '[ -z "$(ls -A "$work/build/liberty")" ]'
start liberty --corner tt_1p20V_25C -j 2
await_shards
started=$?
check "the next liberty run starts its shards" '[ "$started" = 0 ]'
check "the next liberty run is not refused for the lock" '! grep -q "in use by another run" "$work/out.txt"'
stop
ended=$?
check "the next liberty run ends with its shards" '[ "$ended" = 0 ]'
rm -rf "$work"

# A CELLS RUN KILLED WHILE ITS SHARDS RUN DIRECT DECKS
work=$(scratch)
folder="$work/build/runs/ihp-sg13g2/tt/cells"
mkdir -p "$folder"
touch "$folder/.nadir-run"
cp "$root/baselines/ihp-sg13g2/ci/cells/tt.csv" "$folder/results.csv"
printf '# cells at tt\n\n| direct disagreements | 0 |\n' >"$folder/report.md"
start run --study cells --corner tt -j 2
decks=""
for poll in $(seq 1 600); do
  for pid in $(inside); do
    [ "$(cat "/proc/$pid/comm" 2>/dev/null)" = ngspice ] && decks="$decks $pid"
  done
  [ -n "$decks" ] && break
  kill -0 "$parent" 2>/dev/null || break
  sleep 0.05
done
check "the cells run's shards start their direct decks" '[ -n "$decks" ]'
kill -KILL "$parent" 2>/dev/null
wait "$parent" 2>/dev/null
await_none
ended=$?
check "no cells shard or direct deck outlives the killed run" '[ "$ended" = 0 ]'
check "the killed cells run leaves no results" '[ ! -e "$folder/results.csv" ] && [ ! -e "$folder/report.md" ]'
start run --study cells --corner tt -j 2
await_shards
started=$?
check "the next cells run starts its shards" '[ "$started" = 0 ]'
check "the next cells run is not refused for the lock" '! grep -q "in use by another run" "$work/out.txt"'
stop
ended=$?
check "the next cells run ends with its shards" '[ "$ended" = 0 ]'
rm -rf "$work"

# A LIBERTY RUN MISSING A MODEL FILE
work=$(scratch)
library="$work/build/liberty/sg13g2_nadir_tt_1p20V_25C.lib"
mkdir -p "$work/build/liberty"
cp "$root/liberty/ci/sg13g2_nadir_tt_1p20V_25C.lib" "$library"
pdk="$work/pdk/ihp-sg13g2"
mkdir -p "$pdk/libs.tech/ngspice"
ln -s "$PDK_ROOT/ihp-sg13g2/libs.ref" "$pdk/libs.ref"
ln -s "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi" "$pdk/libs.tech/ngspice/osdi"
cp -r "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" "$pdk/libs.tech/ngspice/"
rm "$pdk/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"
code=$( (cd "$work" && PDK_ROOT="$work/pdk" "$bin" liberty --corner tt_1p20V_25C -j 2 >out.txt 2>&1); echo $?)
check "a liberty run missing a model file exits 2" '[ "$code" = 2 ]'
check "the missing file is named from ngspice" 'grep -q "sg13g2_moslv_mod.lib" "$work/out.txt"'
check "the failed liberty run leaves no library" '[ ! -e "$library" ]'
check "the failed liberty run leaves no file in build/liberty" '[ -z "$(ls -A "$work/build/liberty")" ]'
rm -rf "$work"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
