#!/usr/bin/env bash
# LASMA test runner
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
missed=0
broken=()

# Run every suite
for suite in tests/suite_*.sh; do
  name=$(basename "$suite" .sh)
  echo "== $name" >&2
  log=$(mktemp)
  bash "$suite" >"$log" 2>&2
  status=$?
  cat "$log"
  p=$(grep -c '^PASS ' "$log")
  f=$(grep -c '^FAIL ' "$log")
  m=$(grep -c '^MISS ' "$log")
  other=$(grep -cv '^\(PASS\|FAIL\|MISS\) ' "$log")
  rm -f "$log"
  passed=$((passed + p))
  failed=$((failed + f))
  missed=$((missed + m))

  # A suite that stops early or prints a line of its own is a failure
  if [ "$status" -ne 0 ] && [ "$f" -eq 0 ]; then
    failed=$((failed + 1))
    broken+=("$name exited $status with no FAIL line")
  fi
  if [ "$other" -ne 0 ]; then
    failed=$((failed + 1))
    broken+=("$name printed $other unparsed lines on stdout")
  fi
  if [ $((p + f + m)) -eq 0 ]; then
    failed=$((failed + 1))
    broken+=("$name ran no case")
  fi
done

# Report
for line in "${broken[@]+"${broken[@]}"}"; do
  echo "FAIL runner: $line"
done
echo "listed misses: $missed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
