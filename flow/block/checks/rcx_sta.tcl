# One sign-off corner of a routed block, run by openroad:
#   env CORNER=<corner> TOP=<block> ODB=6_final.odb SDC=<sdc> OUT=<dir> EXTRA_LIBS="<our .lib>" \
#       openroad -exit -no_init -threads 2 rcx_sta.tcl
# Reads the corner's kit Liberty plus ours, extracts parasitics with the corner's OpenRCX rules,
# reads them back and writes the timing reports tests/test_block.py looks at.
foreach v {CORNER TOP ODB SDC OUT PDK_ROOT} {
  if { ![info exists ::env($v)] || $::env($v) == "" } {
    puts stderr "rcx_sta.tcl: environment variable $v is not set"
    exit 2
  }
}
source [file join [file dirname [info script]] .. corners.tcl]
set corner $::env(CORNER)
if { ![dict exists $yoke_corners $corner] } {
  puts stderr "rcx_sta.tcl: unknown corner $corner (known: [dict keys $yoke_corners])"
  exit 2
}
set libs [list $::env(PDK_ROOT)/[dict get $yoke_corners $corner lib]]
if { [info exists ::env(EXTRA_LIBS)] } {
  lappend libs {*}$::env(EXTRA_LIBS)
}
set rules $::env(PDK_ROOT)/[dict get $yoke_corners $corner rcx]
foreach f [concat $libs [list $rules $::env(ODB) $::env(SDC)]] {
  if { ![file readable $f] } {
    puts stderr "rcx_sta.tcl: cannot read $f"
    exit 2
  }
}
file mkdir $::env(OUT)
# A latch's set and reset arcs are preset/clear arcs, which OpenSTA builds only when asked
# (ORFS does not ask): without them its outputs are left unconstrained.
set sta_preset_clear_arcs_enabled 1
foreach lib $libs {
  read_liberty $lib
}
read_db $::env(ODB)
read_sdc $::env(SDC)

# OpenRCX with the kit's per-corner rules (not the platform's rcx_patterns.rules).
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $rules
set spef $::env(OUT)/$::env(TOP).$corner.spef
write_spef $spef
read_spef $spef

set final $::env(OUT)/sta.$corner.rpt
file delete -force $final
set rpt $final.tmp
set fh [open $rpt w]
puts $fh "corner $corner"
puts $fh "libs $libs"
puts $fh "rcx $rules"
puts $fh "spef $spef"
close $fh
set fields {slew cap input_pins net fanout}
set paths {-group_path_count 50 -endpoint_path_count 10 -unique_paths_to_endpoint}
foreach cmd [list \
    [list report_parasitic_annotation] \
    [list check_setup -verbose] \
    [list report_checks -path_delay max {*}$paths -fields $fields -digits 4] \
    [list report_checks -path_delay min {*}$paths -fields $fields -digits 4] \
    [list report_check_types -max_slew -max_capacitance -max_fanout -violators] \
    [list report_worst_slack -max -digits 4] \
    [list report_worst_slack -min -digits 4] \
    [list report_disabled_edges]] {
  tee -file $rpt -append -quiet $cmd
}
# Each arc of each instance, from every input pin to every output pin of the instance, max and
# min: its worst path (or "No paths found." where the SDC disabled the arc), so every cell's
# every arc is seen timed, not only the worst path of each endpoint.
foreach inst [get_cells *] {
  foreach in [get_pins -quiet -of_objects $inst -filter "direction == input"] {
    foreach o [get_pins -quiet -of_objects $inst -filter "direction == output"] {
      tee -file $rpt -append -quiet [list report_checks -path_delay min_max -through $in -through $o \
                                        -fields $fields -digits 4]
    }
  }
}
file rename -force $rpt $final
puts "rcx_sta: wrote $final"
