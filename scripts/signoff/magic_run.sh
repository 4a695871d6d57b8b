#!/bin/sh
# Run one Magic Tcl script in a fresh run folder holding a copy of the cell's .mag.
#   magic_run.sh RUNDIR SCRIPT.tcl CELL MAGFILE
# The script sees YC_CELL (cell name) and runs with RUNDIR as its working folder, so
# every file Magic writes (.ext, netlists, GDS) lands there.  Success = the script
# printed YC-OK; its stdout/stderr go to RUNDIR/magic.log.
set -e
[ $# -eq 4 ] || { echo "usage: $0 RUNDIR SCRIPT.tcl CELL MAGFILE" >&2; exit 2; }
rundir=$1; script=$(realpath "$2"); cell=$3; mag=$(realpath "$4")
[ -f "$mag" ] || { echo "magic_run: $4: no such .mag file" >&2; exit 2; }
[ -f "$script" ] || { echo "magic_run: $2: no such script" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}"
PDK=${PDK:-sky130A}
rc=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
rm -rf "$rundir"
mkdir -p "$rundir"
cp "$mag" "$rundir/$cell.mag"
cd "$rundir"
YC_CELL=$cell magic -dnull -noconsole -rcfile "$rc" "$script" </dev/null >magic.log 2>&1 || true
if grep -q 'contained format error' magic.log || ! grep -q '^YC-OK' magic.log; then
  echo "magic_run: $script on $mag failed; see $(pwd)/magic.log:" >&2
  grep -e '^YC-' -e 'rror' magic.log | head -20 >&2
  exit 1
fi
