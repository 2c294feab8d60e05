#!/bin/sh
# Command bench: build and run the RTL bench of the LOGAB logic from the
# repository root. Prints the bench's lines, ending in "failures = N"; exits
# non-zero when N > 0 or when the bench cannot be built or run.
set -u
cd "$(dirname "$0")/.." || { echo "failures = 1"; exit 2; }
make -s -f rtl/rtl.mk build/rtl/logab_seq_tb.vvp >&2 || { echo "cannot build the RTL bench" >&2; exit 2; }
out=$(vvp -n build/rtl/logab_seq_tb.vvp 2>&1)
rc=$?
printf '%s\n' "$out" | grep -v '^FATAL\|^ *Time:'
printf '%s\n' "$out" | grep -q '^failures = 0$' && [ $rc -eq 0 ] && exit 0
printf '%s\n' "$out" | grep -q '^failures = ' || echo "bench did not finish" >&2
exit 1
