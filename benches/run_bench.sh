#!/usr/bin/env bash
# Run one sign-off bench at one corner
set -u
bench=${1:?bench name}
corner=${2:?corner}
temp=${3:-}
cd "$(dirname "$0")/.."

# Check the tools
if ! command -v signoff >/dev/null 2>&1; then
  echo "error: the signoff command is not on PATH; it is needed to run the benches" >&2
  exit 127
fi

# Run the bench
args=(sim signoff/lasma.toml "$bench" --corner "$corner")
if [ -n "$temp" ]; then
  args+=(--at "temp=$temp")
fi
mkdir -p build/benches
log=build/benches/$bench-$corner${temp:+-$temp}.log
echo "running signoff ${args[*]}" >&2
signoff "${args[@]}" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

# Fail on a bench that did not run to its end; a missed row is printed, not an error
if grep -q "^$bench $corner[^:]*: .*\(exited with\|no line 'name = number'\|timed out\|crashed\)" "$log"; then
  echo "error: bench $bench at $corner did not run to its end; log in $log" >&2
  exit 1
fi
if ! grep -q "^$bench $corner[^:]*: [a-z_0-9]*=" "$log"; then
  echo "error: bench $bench at $corner printed no figure (signoff exit $status); log in $log" >&2
  exit 1
fi
echo "bench $bench at $corner ran; rows above (signoff exit $status)" >&2
