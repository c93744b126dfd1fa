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

# Print the bench's stage lines while signoff runs
# signoff prints a bench's figures only at its end, and keeps what the bench writes to stderr in command.log in its
# run folder. This follows the log that signoff makes for this run (newer than the marker) until the keeper ends,
# and prints each progress line of the scripts ("[dco] ...", and error lines) with the minutes and seconds since
# the start. The per-run "[...] ngspice DECK" lines and the result lines of lasma_show (table rows and
# "name = value") are left out, since the stage lines already name each run.
follow_stages() {
  local folder=build/signoff/lasma.sim.$bench/spec/$bench file= line text elapsed
  while [ -z "$file" ]; do
    kill -0 "$keeper" 2>/dev/null || return 0
    sleep 1
    file=$(find "$folder" -name command.log -newer "$marker" -print -quit 2>/dev/null)
  done
  tail -n +1 -F --pid="$keeper" "$file" 2>/dev/null | while IFS= read -r line; do
    if [[ $line =~ ^\[[a-z_]+\]\ (.*)$ ]]; then
      text=${BASH_REMATCH[1]}
      [[ $text =~ ^(ngspice\ |[0-9#+-]|[a-z_0-9]+\ =\ [^ ]+$) ]] && continue
    elif [[ ! $line =~ ^[a-z_]+:\  ]]; then
      continue
    fi
    elapsed=$((SECONDS - started))
    printf '%3d:%02d %s\n' $((elapsed / 60)) $((elapsed % 60)) "$line" >&2
  done
}

# Run the bench
# signoff gives a bench one thread, as it would in a whole run with a bench on every core; a bench run alone may use
# every core for its parts.
export LASMA_JOBS=${LASMA_JOBS:-$(nproc)}
args=(sim signoff/lasma.toml "$bench" --corner "$corner")
if [ -n "$temp" ]; then
  args+=(--at "temp=$temp")
fi
mkdir -p build/benches
log=build/benches/$bench-$corner${temp:+-$temp}.log
marker=build/benches/$bench-$corner${temp:+-$temp}.started
touch "$marker"
started=$SECONDS

# Follow the log until signoff ends
# signoff runs in a pipeline, so tail watches a stand-in process, which the script ends once signoff returns.
sleep infinity &
keeper=$!
trap 'kill "$keeper" 2>/dev/null' EXIT
follow_stages &
follower=$!
echo "running signoff ${args[*]}" >&2
signoff "${args[@]}" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
kill "$keeper"
wait "$follower"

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
