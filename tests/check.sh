# Sourced by the command-line tests: a named check counts a pass or prints the
# failure with the tail of the last command's output in $work/out.txt.
passed=0
failed=0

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
