#!/usr/bin/env bash
# signoff sim with the bench's own log shown as it runs: bench/follow.sh OUT CONFIG BENCH [signoff sim options]
set -u
out=$1
shift
rm -rf "$out"
signoff sim "$@" --out "$out" &
pid=$!

# signoff prints only the rows at the end, so the bench's log is followed from the moment it appears
log=""
while [ -z "$log" ] && kill -0 "$pid" 2>/dev/null; do
  sleep 1
  log=$(find "$out" -name command.log 2>/dev/null | head -n 1)
done
[ -n "$log" ] && tail --pid="$pid" -n +1 -f "$log"
wait "$pid"
