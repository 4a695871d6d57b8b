# POST_SYNTH_TCL: the block exists to carry every hand-placed instance to GDS, so forbid the
# flow from deleting, resizing or buffering any of them (the flags are stored in the ODB).
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
}
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] == "SIGNAL" } {
    $net setDoNotTouch 1
  }
}
puts "yokecells: dont_touch on [llength [[ord::get_db_block] getInsts]] instances"
