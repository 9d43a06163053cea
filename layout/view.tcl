# Texor layout picture: the four drawn cells placed as in the floorplan (Texor
# architecture, section 5): ccii_yx, ccii_z and outbuf in a row, the signal
# path's shared edges facing, fbnet under them. A picture only: no straps, no
# pins, no ring (the macro's top is not drawn yet).
#
# Run from the project root after the cell scripts (make layout-png):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/view.tcl
# Reads build/layout/{ccii_yx,ccii_z,outbuf,fbnet}.mag, writes build/layout/texor_view.gds.

proc bbox_of {cell} {
    load $cell
    select top cell
    return [box values]
}

proc main {} {
    cd build/layout
    set gap [expr {int(3.0 * 200)}]  ;# 3 um between cells, in internal units (5 nm)
    foreach c {ccii_yx ccii_z outbuf fbnet} {
        if {![file exists $c.mag]} { error "$c.mag is not drawn: run the cell scripts first" }
        set bb($c) [bbox_of $c]
    }
    load texor_view
    snap internal
    # the row: each cell's left edge one gap right of the previous cell's right edge,
    # bottoms aligned at y = 0
    set x 0
    foreach c {ccii_yx ccii_z outbuf} {
        lassign $bb($c) x1 y1 x2 y2
        getcell $c child $x1 $y1 parent $x 0
        set x [expr {$x + ($x2 - $x1) + $gap}]
    }
    # fbnet under the row, its left edge under ccii_yx's
    lassign $bb(fbnet) x1 y1 x2 y2
    getcell fbnet child $x1 $y2 parent 0 [expr {-$gap}]
    select top cell
    expand
    gds write texor_view.gds
    puts "view.tcl: texor_view [expr {[lindex [box values] 2]/200.0 - [lindex [box values] 0]/200.0}] x [expr {[lindex [box values] 3]/200.0 - [lindex [box values] 1]/200.0}] um"
}
if {[catch {main} err]} {
    puts stderr "view.tcl: $err"
    exit 1
}
quit -noprompt
