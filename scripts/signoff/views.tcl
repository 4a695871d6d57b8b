# Write one view of cell $YC_CELL (loaded from the run folder) selected by YC_MODE:
#   gds  -> CELL.gds          lef -> CELL.lef (kit form; pins keep every layer of their net)
#   ext  -> CELL.spice        (LVS netlist)
#   pex  -> CELL.pex.spice    (C-only parasitics, coupling on, no resistance)
# Outputs are written under a .part name and renamed only when complete.
proc yc_views {cell mode} {
    load $cell
    if {[catch {property FIXED_BBOX} bb] || $bb eq ""} {
        error "$cell.mag has no FIXED_BBOX property (needed for LEF SIZE, 235/4 and 81/4)"
    }
    switch -- $mode {
        gds {
            gds write $cell.part.gds
            file rename -force $cell.part.gds $cell.gds
        }
        lef {
            # Not -toplayer: a pin net that also runs on met1 inside the cell must still show its
            # li1 shapes (the kit's pin layer), with the met1 ones beside them.
            lef write $cell.part.lef
            file rename -force $cell.part.lef $cell.lef
        }
        ext {
            extract all
            ext2spice lvs
            ext2spice -o $cell.part.spice
            file rename -force $cell.part.spice $cell.spice
        }
        pex {
            extract do coupling
            extract no resistance
            extract all
            ext2spice lvs
            # lvs resets cthresh, so it must come after.
            ext2spice cthresh 0
            ext2spice -o $cell.part.spice
            file rename -force $cell.part.spice $cell.pex.spice
        }
        default { error "unknown YC_MODE '$mode' (gds lef ext pex)" }
    }
}
if {[catch {yc_views $::env(YC_CELL) $::env(YC_MODE)} err]} {
    puts "YC-ERROR: $err"
} else {
    puts "YC-OK"
}
quit -noprompt
