#!/bin/sh
# One view of one cell, in its own run folder OUTDIR/MODE:
#   view.sh MODE CELL MAGFILE OUTDIR      MODE = gds | lef | ext | pex
# gds and lef are then copied up to OUTDIR/CELL.gds, OUTDIR/CELL.lef; the netlists stay
# at OUTDIR/ext/CELL.spice and OUTDIR/pex/CELL.pex.spice.
set -e
[ $# -eq 4 ] || { echo "usage: $0 MODE CELL MAGFILE OUTDIR" >&2; exit 2; }
mode=$1; cell=$2; mag=$3; out=$4
here=$(dirname "$(realpath "$0")")
# Read the .mag ourselves first: Magic only says "format error", without a line.
"${PYTHON:-python3}" "$here/magtext.py" "$mag"
YC_MODE=$mode "$here/magic_run.sh" "$out/$mode" "$here/views.tcl" "$cell" "$mag"
# The kit's power-pin form: VPWR/VGND on met1 alone, their li1 under OBS.
[ "$mode" = lef ] && "${PYTHON:-python3}" "$here/lef_kitform.py" "$out/$mode/$cell.lef"
case $mode in
  gds|lef)
    cp "$out/$mode/$cell.$mode" "$out/.$cell.$mode.part"
    mv "$out/.$cell.$mode.part" "$out/$cell.$mode" ;;
esac
