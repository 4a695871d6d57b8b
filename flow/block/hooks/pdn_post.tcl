# POST_PDN_TCL: put back the dont_touch flags lifted by pdn_pre.tcl.
if { [info exists ::yoke_released] } {
  foreach inst $::yoke_released {
    $inst setDoNotTouch 1
  }
  puts "yokecells: dont_touch restored on [llength $::yoke_released] instances"
}
