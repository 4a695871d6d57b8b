# netgen: layout (Magic extraction) against the routed netlist with power pins.
#   env LAYOUT=<ext.spice> REF=<pg.v> TOP=<cell> SCHEMS="<kit spice> <our cells' .spice...>"
#       SETUP=<sky130A_setup.tcl> REPORT=<file>  netgen -batch source lvs.tcl
# The reference Verilog names only masters: their transistor netlists come from SCHEMS, read
# into the same netlist first.
foreach v {LAYOUT REF TOP SCHEMS SETUP REPORT} {
  if { ![info exists ::env($v)] } {
    puts stderr "lvs.tcl: environment variable $v is not set"
    exit 2
  }
}
foreach f [concat $::env(LAYOUT) $::env(REF) $::env(SCHEMS) $::env(SETUP)] {
  if { ![file readable $f] } {
    puts stderr "lvs.tcl: cannot read $f"
    exit 2
  }
}
set schems $::env(SCHEMS)
set ref [readnet spice [lindex $schems 0]]
foreach s [lrange $schems 1 end] {
  readnet spice $s $ref
}
readnet verilog $::env(REF) $ref
set lay [readnet spice $::env(LAYOUT)]
lvs [list $lay $::env(TOP)] [list $ref $::env(TOP)] $::env(SETUP) $::env(REPORT)
