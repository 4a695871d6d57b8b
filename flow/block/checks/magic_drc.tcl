# Magic full-style DRC of the routed block. Run from the output folder:
#   M -rcfile sky130A.magicrc magic_drc.tcl   with env GDS=<6_final.gds> TOP=<cell> REPORT=<file>
# Writes "top_count N" (errors Magic finds in the top cell, including every interaction of
# placed cells with routing and neighbours) and "top_why N" plus the rule texts.
# Subcells' standalone tap errors (a lone kit cell always shows nwell.4/LU) are not top errors.
foreach v {GDS TOP REPORT} {
  if { ![info exists ::env($v)] } {
    puts stderr "magic_drc.tcl: environment variable $v is not set"
    exit 2
  }
}
if { ![file readable $::env(GDS)] } {
  puts stderr "magic_drc.tcl: cannot read $::env(GDS)"
  exit 2
}
gds readonly true
gds read $::env(GDS)
if { [lsearch [cellname list allcells] $::env(TOP)] < 0 } {
  puts stderr "magic_drc.tcl: no cell $::env(TOP) in $::env(GDS)"
  exit 2
}
load $::env(TOP)
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
if { $count == "" } { set count 0 }
set why [drc list why]
set tmp $::env(REPORT).tmp
set fh [open $tmp w]
puts $fh "gds $::env(GDS)"
puts $fh "top $::env(TOP)"
puts $fh "style drc(full)"
puts $fh "top_count $count"
puts $fh "top_why [expr {[llength $why] / 2}]"
foreach {rule boxes} $why {
  puts $fh "rule [llength $boxes] $rule"
}
puts $fh "subcell_standalone [drc listall count]"
close $fh
file rename -force $tmp $::env(REPORT)
puts "magic_drc: top_count $count"
quit -noprompt
