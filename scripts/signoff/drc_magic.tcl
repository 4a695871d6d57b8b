# Full-style Magic DRC of cell $YC_CELL in context, layout chosen by YC_LAYOUT:
#   sandwich: tap | CELL | tap (kit sky130_fd_sc_hd__tapvpwrvgnd_1 read from the kit's mag/)
#   array:    two abutting rows, the upper one flipped (v / 180), CELL next to kit
#             inv_1, nand2_1, taps, itself, and mirrored (h / 180).
# The placed layout is also written as LAYOUT.gds (kit cells copied from the kit GDS)
# for the KLayout deck.  The count is taken on a flattened copy so errors inside
# subcells and across their edges are all in one cell.
# Prints: YC-COUNT n, YC-WHY n (number of boxes), YC-RULE <why> <boxes>, YC-OK.
set kit "$::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/mag"
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set inv sky130_fd_sc_hd__inv_1
set nand sky130_fd_sc_hd__nand2_1

proc yc_width {name} {
    load $name
    set bb [property FIXED_BBOX]
    if {$bb eq ""} { error "$name has no FIXED_BBOX" }
    return [expr {[lindex $bb 2] - [lindex $bb 0]}]
}

# Place a row of {cell orient} pairs from x=0 at height y (internal units);
# getcell puts the flipped cell's FIXED_BBOX lower-left on the box.
proc yc_row {top y items} {
    set x 0
    foreach it $items {
        lassign $it name orient
        set w [yc_width $name]
        load $top
        box values $x $y $x $y
        if {$orient eq ""} { getcell $name } else { getcell $name $orient }
        incr x $w
    }
}

proc yc_drc {cell layout} {
    global kit tap inv nand
    addpath $kit
    units internal
    snap internal
    if {[catch {load $cell} e]} { error "cannot load $cell: $e" }
    set bb [property FIXED_BBOX]
    if {$bb eq ""} { error "$cell has no FIXED_BBOX" }
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set top yc_$layout
    load $top
    switch -- $layout {
        sandwich {
            yc_row $top 0 [list [list $tap ""] [list $cell ""] [list $tap ""]]
        }
        array {
            yc_row $top 0 [list [list $tap ""] [list $inv ""] [list $cell ""] \
                [list $cell ""] [list $nand ""] [list $tap ""] [list $cell h] [list $tap ""]]
            yc_row $top $h [list [list $tap v] [list $nand v] [list $cell v] \
                [list $inv v] [list $cell 180] [list $tap v] [list $cell v] [list $tap v]]
        }
        default { error "unknown YC_LAYOUT '$layout' (sandwich array)" }
    }
    load $top
    gds write $layout.part.gds
    file rename -force $layout.part.gds $layout.gds
    flatten ${top}_flat
    load ${top}_flat
    select top cell
    drc style drc(full)
    # Prints 'The current style is "drc(full)".': the gate reads it back (fast style hides taps).
    drc style
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    set why [drc listall why]
    set nbox 0
    foreach {rule boxes} $why {
        puts "YC-RULE [llength $boxes] $rule"
        incr nbox [llength $boxes]
    }
    puts "YC-COUNT $n"
    puts "YC-WHY $nbox"
}
if {[catch {yc_drc $::env(YC_CELL) $::env(YC_LAYOUT)} err]} {
    puts "YC-ERROR: $err"
} else {
    puts "YC-OK"
}
quit -noprompt
