#!/bin/sh
# make's SHELL when timing a build (YOKE_TIMES=FILE): runs one recipe line and appends
# "<target> <seconds>" to FILE. Called as: timed.sh FILE TARGET -c 'recipe'.
# make runs $(shell ...) through SHELL too, while it reads the makefiles, where $@ is empty: the
# call comes as timed.sh FILE -c 'command'; run it as /bin/sh would, untimed.
if [ "$2" = "-c" ]; then shift; exec /bin/sh "$@"; fi
f=$1; t=$2; shift 2
s=$(date +%s.%N)
/bin/sh "$@"
rc=$?
e=$(date +%s.%N)
printf '%s %s\n' "$t" "$(awk -v s="$s" -v e="$e" 'BEGIN { printf "%.2f", e - s }')" >> "$f"
exit $rc
