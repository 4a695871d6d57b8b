# Magic LVS extraction of the routed block (run from a scratch folder; .ext files land there):
#   env GDS=<6_final.gds> TOP=<cell> OUT=<netlist.spice>  M -rcfile sky130A.magicrc magic_extract.tcl
# Small via/contact cells are flattened on read; standard cells stay as subcircuits.
foreach v {GDS TOP OUT} {
  if { ![info exists ::env($v)] } {
    puts stderr "magic_extract.tcl: environment variable $v is not set"
    exit 2
  }
}
if { ![file readable $::env(GDS)] } {
  puts stderr "magic_extract.tcl: cannot read $::env(GDS)"
  exit 2
}
gds flatten true
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract all
ext2spice lvs
ext2spice -o $::env(OUT).tmp
file rename -force $::env(OUT).tmp $::env(OUT)
puts "magic_extract: wrote $::env(OUT)"
quit -noprompt
