#!/bin/sh
# Exits 0 whenever the bench reaches its "failures = N" line, so that the seq_failures
# row judges N, and non-zero when the bench cannot be built or stops early.
set -u
cd "$(dirname "$0")/.." || exit 2
make -s -f rtl/rtl.mk build/rtl/logab_seq_tb.vvp >&2 || { echo "cannot build the RTL bench" >&2; exit 2; }
out=$(vvp -n build/rtl/logab_seq_tb.vvp 2>&1)
printf '%s\n' "$out" | grep -v '^FATAL\|^ *Time:'
printf '%s\n' "$out" | grep -q '^failures = [0-9][0-9]*$' && exit 0
echo "bench did not finish" >&2
exit 1
