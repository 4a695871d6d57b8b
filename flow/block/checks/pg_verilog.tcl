# openroad: the LVS reference, i.e. the routed netlist with power pins (6_final.v has none).
#   env ODB=<6_final.odb> OUT=<file.v> openroad -exit -no_init pg_verilog.tcl
foreach v {ODB OUT} {
  if { ![info exists ::env($v)] } {
    puts stderr "pg_verilog.tcl: environment variable $v is not set"
    exit 2
  }
}
read_db $::env(ODB)
write_verilog -include_pwr_gnd $::env(OUT).tmp
file rename -force $::env(OUT).tmp $::env(OUT)
