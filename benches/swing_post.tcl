# swing_post.tcl: the least headroom |vds| - |vdsat| of the conducting MOS of
# ccii_yx, ccii_z and outbuf, from the `show` tables that benches/swing.sp
# writes into $SIGNOFF_DIR/run.log at each operating point. Prints
# min_margin_mv and the device and point it belongs to; prints no figure when a
# table cannot be read or no device conducts (the row then fails).
set log [file join $env(SIGNOFF_DIR) run.log]
set f [open $log]; set text [read $f]; close $f

set min 1e99; set where ""; set npts 0; set bad 0
foreach {- tag body} [regexp -all -inline {swing point (dc[123] \S+?):[^\n]*?\n(.*?)swing end of point} $text] {
    incr npts
    set sweep [lindex $tag 0]
    set cells [expr {$sweep eq "dc1" ? {xyx} : {xyx xz xob}}]
    array unset col
    set names {}
    foreach line [split $body \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        switch -- [lindex $w 0] {
            device { set names [lrange $w 1 end] }
            vds - vdsat - id {
                if {[llength $w] - 1 != [llength $names]} { set bad 1; continue }
                foreach n $names v [lrange $w 1 end] { set col($n,[lindex $w 0]) $v }
            }
        }
    }
    set seen 0
    foreach key [array names col *,id] {
        set n [lindex [split $key ,] 0]
        if {![regexp {^m\.xdut\.([a-z]+)\.} $n -> cell] || $cell ni $cells} continue
        if {![info exists col($n,vds)] || ![info exists col($n,vdsat)]} { set bad 1; continue }
        if {![string is double -strict $col($n,id)] || ![string is double -strict $col($n,vds)]
            || ![string is double -strict $col($n,vdsat)]} { set bad 1; continue }
        if {abs($col($n,id)) <= 1e-6} continue
        incr seen
        set m [expr {1e3 * (abs($col($n,vds)) - abs($col($n,vdsat)))}]
        if {$m < $min} { set min $m; set where "$n at $tag" }
    }
    if {!$seen} { set bad 1 }
}
if {$npts != 15 || $bad} {
    puts "swing: $npts of 15 points read, a table unreadable or empty; no min_margin_mv"
    exit 0
}
puts "swing: least margin at $where"
puts "min_margin_mv = [format %.2f $min]"
