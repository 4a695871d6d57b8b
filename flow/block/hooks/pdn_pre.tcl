# PRE_PDN_TCL: global_connect skips dont_touch instances (ODB-0383) and would leave their
# VPWR/VGND/VPB/VNB open, so lift the flag for the power step only (pdn_post.tcl restores it).
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    lappend ::yoke_released $inst
  }
}
