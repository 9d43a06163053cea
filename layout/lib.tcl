# Texor layout: the procedures that every cell script shares (device row, guard
# ring, strap, channel, MIM row). A cell script sets its tables (sizes, mims, ports,
# plan, side, edge_nets; see layout/core.tcl), sources this file and calls
# draw_cells. Run from the project root; output goes to build/layout/.
#
# Drawing rules:
# - Every MOS is a kit gencell (sky130_fd_pr__nfet/pfet_g5v0d10v5) with top gate
#   contacts only. A segment is one gencell of nf fingers on shared diffusion; the
#   generator joins nothing, so this script decides by metal which finger belongs to
#   which device: a matched pair with a common source shares one segment (dummies at
#   its ends), a pair with separate sources is a row of small segments.
# - Gates go up to metal2 tracks above the row, sources and drains down to metal2
#   tracks below it, each by a metal1 stub; the rows' tracks meet in one channel of
#   vertical metal1 lines at the cell's edge that faces the other cell (ccii_yx: right,
#   ccii_z: left). Metal1 runs only vertically outside the devices, metal2 only
#   horizontally: no two nets cross on one layer.
# - Each block of devices sits in its own well and guard ring (li, tied by stubs to
#   the body net): substrate (body VSS), an n-well of its own (p devices), or an isolated
#   p-well in deep n-well (sky130::mvdeep_nwell_draw, ring tied to VDD). A block of
#   well "res" is a row of unit resistors on the substrate (res_measure, at the end).
# - The capacitors (ccii_yx: XCT, XCC; ccii_z: XCZ) are the kit's MIM capacitor, drawn
#   over the devices under the cell's top edge (metal3/metal4 only; the devices are
#   routed on metal1/metal2). Each bottom plate (metal3) is on VSS, between the
#   devices below and the top plate.


# ---------------------------------------------------------------------------
# Geometry (um). Gencell facts for g5v0d10v5 with topc 1 botc 0 (read off the
# generator's output): finger pitch L + 0.29; contact columns 0.145 inside the
# diffusion ends; diffusion centre -0.155 (n) / -0.18 (p) from the cell's origin;
# gate contact centre 0.275 (n) / 0.32 (p) above the diffusion, poly 0.165 above it.
# ---------------------------------------------------------------------------
set G(pitch_add) 0.29
set G(col_end)   0.145
set G(yc,n) -0.155 ; set G(yc,p) -0.18
set G(pad,n) 0.275 ; set G(pad,p) 0.32
set G(padtop) 0.165
set G(polybot) 0.13
set G(seggap) 1.0     ;# column to column across a diffusion break
set G(ringm) 0.8      ;# device edge to guard-ring centre line
set G(dnwm)  1.92     ;# guard-ring centre line to deep n-well edge (ring n-well reaches 1.03 in)
set G(trk)   0.7      ;# metal2 track pitch (0.4 wide)
set G(trkw)  0.4
set G(stubw) 0.3
set G(chan)  0.8      ;# channel line pitch (metal1, 0.4 wide)
set G(rowgap) 0.6

proc I {x} { return [expr {int(round($x*200.0))}] }
proc bx {x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [I $x1] [I $y1] [I $x2] [I $y2]
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc via1 {x y} { bx [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw }
proc mcon {x y} { bx [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]; sky130::mcon_draw }
proc vstub {x y1 y2} { global G; set h [expr {$G(stubw)/2}]; rect metal1 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }

# ---------------------------------------------------------------------------
# Device table
# ---------------------------------------------------------------------------
proc read_sizes {} {
    global sizes dev devs
    foreach line [lrange $sizes 1 end] {
        lassign $line cell name type W L nf wf d g s b
        if {abs($nf*$wf - $W) > 1e-6} { error "$name: nf x wf = [expr {$nf*$wf}] is not W = $W" }
        set dev($name) [dict create cell $cell type $type W $W L $L nf $nf wf $wf d $d g $g s $s b $b]
        lappend devs($cell) $name
    }
}

# Column nets of one segment: finger k lies between columns k and k+1; a column
# shared by two fingers must be a terminal of both.
proc column_nets {fingers tie} {
    global dev
    set terms {}
    foreach f $fingers {
        if {$f eq "d"} { lappend terms [list $tie $tie] } else {
            lappend terms [list [dict get $dev($f) s] [dict get $dev($f) d]]
        }
    }
    foreach start [lindex $terms 0] {
        set cols [list $start]; set ok 1
        foreach t $terms {
            set c [lindex $cols end]
            set i [lsearch -exact $t $c]
            if {$i < 0} { set ok 0; break }
            lappend cols [lindex $t [expr {1-$i}]]
        }
        if {$ok} { return $cols }
    }
    error "no column order for fingers {$fingers}: neighbours share no net"
}

# ---------------------------------------------------------------------------
# Block: measure (local coordinates, diffusion bottom at y = 0, left end at x = 0)
# ---------------------------------------------------------------------------
proc block_measure {blk} {
    global dev G
    lassign $blk well body pattern
    if {$well eq "res"} { return [res_measure $blk] }
    set type [expr {$well eq "nwell" ? "p" : "n"}]
    # split into segments
    set segs {}; set cur {}
    foreach t $pattern {
        if {$t eq "|"} { if {$cur ne {}} { lappend segs $cur }; set cur {} } else { lappend cur $t }
    }
    if {$cur ne {}} { lappend segs $cur }
    # size of the block's first device sizes its lone dummies
    set first ""
    foreach t $pattern { if {$t ne "d" && $t ne "|"} { set first $t; break } }
    set out {}
    set x [expr {$G(col_end)}]
    set ytop 0
    foreach seg $segs {
        set ref ""
        foreach t $seg { if {$t ne "d"} { set ref $t; break } }
        if {$ref eq ""} { set ref $first }
        set wf [dict get $dev($ref) wf]; set L [dict get $dev($ref) L]
        foreach t $seg {
            if {$t eq "d"} continue
            if {[dict get $dev($t) type] ne $type} { error "$t is not of type $type (block $well $body)" }
            if {[dict get $dev($t) wf] != $wf || [dict get $dev($t) L] != $L} {
                error "$t differs in finger size from $ref in one segment"
            }
        }
        set p [expr {$L + $G(pitch_add)}]
        set nf [llength $seg]
        set cols [column_nets $seg $body]
        set gates {}
        foreach t $seg { lappend gates [expr {$t eq "d" ? $body : [dict get $dev($t) g]}] }
        lappend out [dict create x0 $x nf $nf p $p wf $wf L $L fingers $seg cols $cols gates $gates]
        set top [expr {$wf + $G(pad,$type) + $G(padtop)}]
        if {$top > $ytop} { set ytop $top }
        set x [expr {$x + $nf*$p + $G(seggap)}]
    }
    set xr [expr {$x - $G(seggap) + $G(col_end)}]
    set content [list 0 [expr {-$G(polybot)}] $xr $ytop]
    set m $G(ringm)
    set ring [list [expr {-$m}] [expr {-$G(polybot)-$m}] [expr {$xr+$m}] [expr {$ytop+$m}]]
    switch $well {
        psub  { set g 0.3 }
        nwell { set g 0.5 }
        dnw   { set g [expr {$G(dnwm) + 0.55}] }
    }
    lassign $ring a b c d
    set outer [list [expr {$a-$g}] [expr {$b-$g}] [expr {$c+$g}] [expr {$d+$g}]]
    # nets: bottom tracks (columns, ties), top tracks (gates)
    set bot [list $body]
    if {$well eq "dnw"} { lappend bot VDD }
    set topn {}
    foreach s $out {
        foreach n [dict get $s cols] { lappend bot $n }
        foreach n [dict get $s gates] { lappend topn $n }
    }
    return [dict create well $well body $body type $type segs $out ring $ring outer $outer \
        bot [lsort -unique $bot] top [lsort -unique $topn]]
}

proc well_gap {w1 w2} {
    if {$w1 eq "dnw" && $w2 eq "dnw"} { return 5.5 }
    if {($w1 eq "dnw" && $w2 eq "nwell") || ($w2 eq "dnw" && $w1 eq "nwell")} { return 4.2 }
    if {$w1 eq "nwell" && $w2 eq "nwell"} { return 2.2 }
    return 1.5
}

# ---------------------------------------------------------------------------
# Cell: place rows and blocks, draw devices, rings, stubs, tracks, channel, ports
# ---------------------------------------------------------------------------
proc draw_cell {cell} {
    global plan dev G ports side edge_nets devs

    # measure
    set rows {}
    foreach row $plan($cell) {
        set blks {}
        foreach b $row { lappend blks [block_measure $b] }
        lappend rows $blks
    }
    # finger count check
    foreach n $devs($cell) { set cnt($n) 0 }
    foreach blks $rows { foreach b $blks { foreach s [dict get $b segs] {
        foreach f [dict get $s fingers] { if {$f ne "d"} {
            if {![info exists cnt($f)]} { error "$f in the floorplan of $cell is not in its size table" }
            incr cnt($f) } } } } }
    foreach n $devs($cell) {
        if {$cnt($n) != [dict get $dev($n) nf]} { error "$n: $cnt($n) fingers placed, nf = [dict get $dev($n) nf]" }
    }

    # place blocks in each row (x), rows (y)
    set rowinfo {}
    set yprev_hi ""
    set prev_blocks {}
    foreach blks $rows {
        set x 0; set placed {}; set prevwell ""
        foreach b $blks {
            lassign [dict get $b outer] ox1 oy1 ox2 oy2
            if {$prevwell ne ""} { set x [expr {$x + [well_gap $prevwell [dict get $b well]]}] }
            set bx [expr {$x - $ox1}]
            dict set b bx $bx
            lappend placed $b
            set x [expr {$bx + $ox2}]
            set prevwell [dict get $b well]
        }
        set width $x
        # row outer extent (local y) and track nets
        set lo 1e9; set hi -1e9; set botn {}; set topn {}
        foreach b $placed {
            lassign [dict get $b outer] ox1 oy1 ox2 oy2
            if {$oy1 < $lo} { set lo $oy1 }
            if {$oy2 > $hi} { set hi $oy2 }
            foreach n [dict get $b bot] { lappend botn $n }
            foreach n [dict get $b top] { lappend topn $n }
        }
        set botn [lsort -unique $botn]; set topn [lsort -unique $topn]
        set band_lo [expr {$lo - $G(trk)*[llength $botn] - $G(trk)/2}]
        set band_hi [expr {$hi + $G(trk)*[llength $topn] + $G(trk)/2}]
        # y offset: tracks clear of the row below, wells apart
        if {$yprev_hi eq ""} { set Y [expr {-$band_lo}] } else {
            set Y [expr {$yprev_hi + $G(rowgap) - $band_lo}]
            foreach pb $prev_blocks {
                foreach b $placed {
                    set need [expr {[dict get $pb oy2abs] + [well_gap [dict get $pb well] [dict get $b well]] - [lindex [dict get $b outer] 1]}]
                    if {$need > $Y} { set Y $need }
                }
            }
        }
        set prev_blocks {}
        foreach b $placed {
            dict set b oy2abs [expr {$Y + [lindex [dict get $b outer] 3]}]
            lappend prev_blocks $b
        }
        set yprev_hi [expr {$Y + $band_hi}]
        lappend rowinfo [dict create blocks $placed Y $Y width $width lo $lo hi $hi botn $botn topn $topn]
    }
    # justify rows on the channel side
    set wmax 0
    foreach r $rowinfo { if {[dict get $r width] > $wmax} { set wmax [dict get $r width] } }

    # tracks: net -> list of {y xmin xmax}; stubs are drawn as we go
    set tracks {}
    load $cell
    snap internal
    set ri 0
    foreach r $rowinfo {
        set Y [dict get $r Y]
        set X0 [expr {$side($cell) eq "right" ? $wmax - [dict get $r width] : 0}]
        # track y per net
        set k 0
        foreach n [dict get $r botn] { incr k; set ty(b,$n) [expr {$Y + [dict get $r lo] - $G(trk)*$k}] }
        set k 0
        foreach n [dict get $r topn] { incr k; set ty(t,$n) [expr {$Y + [dict get $r hi] + $G(trk)*$k}] }
        foreach n [dict get $r botn] { set span(b,$n) {} }
        foreach n [dict get $r topn] { set span(t,$n) {} }
        foreach b [dict get $r blocks] {
            set bxo [expr {$X0 + [dict get $b bx]}]
            set type [dict get $b type]
            set gen [expr {$type eq "n" ? "sky130::sky130_fd_pr__nfet_g5v0d10v5" : "sky130::sky130_fd_pr__pfet_g5v0d10v5"}]
            # devices
            foreach s [dict get $b segs] {
                set nf [dict get $s nf]; set p [dict get $s p]; set wf [dict get $s wf]; set L [dict get $s L]
                set x0 [expr {$bxo + [dict get $s x0]}]
                box values 0 0 0 0
                set iname "seg[incr ::segcount]"
                magic::gencell $gen $iname w $wf l $L nf $nf m 1 guard 0 topc 1 botc 0 \
                    viasrc 100 viadrn 100 viagate 100
                set cd [instance list celldef $iname]
                select cell $iname
                delete
                # cell origin: centre of the columns in x; diffusion bottom on the row's y
                set ox [expr {$x0 + $nf*$p/2.0}]
                set oy [expr {$Y + $wf/2.0 - $G(yc,$type)}]
                getcell $cd child 0 0 parent [I $ox] [I $oy]
                identify $iname
                select clear
                # column stubs down to the bottom tracks
                set j 0
                foreach n [dict get $s cols] {
                    set cx [expr {$x0 + $j*$p}]
                    vstub $cx [expr {$ty(b,$n) - 0.18}] [expr {$Y + 0.4}]
                    via1 $cx $ty(b,$n)
                    lappend span(b,$n) $cx
                    incr j
                }
                # gate stubs up to the top tracks
                set k 0
                set pady [expr {$Y + $wf + $G(pad,$type)}]
                foreach n [dict get $s gates] {
                    set gx [expr {$x0 + ($k+0.5)*$p}]
                    vstub $gx $pady [expr {$ty(t,$n) + 0.18}]
                    via1 $gx $ty(t,$n)
                    lappend span(t,$n) $gx
                    incr k
                }
            }
            if {[dict get $b well] eq "res"} { res_draw $b $bxo $Y }
            # guard ring (centre line box), tied by stubs at both ends of its bottom side
            lassign [dict get $b ring] r1 r2 r3 r4
            set r1 [expr {$bxo + $r1}]; set r3 [expr {$bxo + $r3}]
            set r2 [expr {$Y + $r2}];  set r4 [expr {$Y + $r4}]
            bx $r1 $r2 $r3 $r4
            set body [dict get $b body]
            switch [dict get $b well] {
                nwell { sky130::mvnwell_draw; set tap mvnsd
                        bx [expr {$r1 - 0.5}] [expr {$r2 - 0.5}] [expr {$r3 + 0.5}] [expr {$r4 + 0.5}]; paint nwell }
                default { sky130::mvsubconn_guard_draw; set tap mvpsd }
            }
            # the kit's ring is 0.17 wide, whose thick-oxide marker would be 0.54 (hvi.1:
            # 0.6) where no device is near: widen its diffusion to 0.33
            rect $tap [expr {$r1 - 0.165}] [expr {$r2 - 0.165}] [expr {$r1 + 0.165}] [expr {$r4 + 0.165}]
            rect $tap [expr {$r3 - 0.165}] [expr {$r2 - 0.165}] [expr {$r3 + 0.165}] [expr {$r4 + 0.165}]
            rect $tap [expr {$r1 - 0.165}] [expr {$r2 - 0.165}] [expr {$r3 + 0.165}] [expr {$r2 + 0.165}]
            rect $tap [expr {$r1 - 0.165}] [expr {$r4 - 0.165}] [expr {$r3 + 0.165}] [expr {$r4 + 0.165}]
            foreach tx [list [expr {$r1 + 0.35}] [expr {$r3 - 0.35}]] {
                mcon $tx $r2
                vstub $tx [expr {$ty(b,$body) - 0.18}] [expr {$r2 + 0.1}]
                via1 $tx $ty(b,$body)
                lappend span(b,$body) $tx
            }
            if {[dict get $b well] eq "dnw"} {
                set d1 [expr {$r1 - $G(dnwm)}]; set d3 [expr {$r3 + $G(dnwm)}]
                set d2 [expr {$r2 - $G(dnwm)}]; set d4 [expr {$r4 + $G(dnwm)}]
                bx $d1 $d2 $d3 $d4
                sky130::mvdeep_nwell_draw
                set dw [expr {$d3 - $d1}]; set dh [expr {$d4 - $d2}]
                puts [format "%s: %s deep n-well at %s: %.2f x %.2f um, area %.1f um2, perimeter %.1f um" \
                    [file tail [info script]] $cell $body $dw $dh [expr {$dw*$dh}] [expr {2*($dw+$dh)}]]
                set ly [expr {$d2 - 0.03}]
                foreach tx [list [expr {$d1 + 0.35}] [expr {$d3 - 0.35}]] {
                    mcon $tx $ly
                    vstub $tx [expr {$ty(b,VDD) - 0.18}] [expr {$ly + 0.1}]
                    via1 $tx $ty(b,VDD)
                    lappend span(b,VDD) $tx
                }
            }
        }
        foreach n [dict get $r botn] { lappend tracks [list $n $ty(b,$n) [tcl::mathfunc::min {*}$span(b,$n)] [tcl::mathfunc::max {*}$span(b,$n)]] }
        foreach n [dict get $r topn] { lappend tracks [list $n $ty(t,$n) [tcl::mathfunc::min {*}$span(t,$n)] [tcl::mathfunc::max {*}$span(t,$n)]] }
        array unset ty; array unset span
        incr ri
    }
    set ymax [expr {[dict get [lindex $rowinfo end] Y] + [dict get [lindex $rowinfo end] hi] + $G(trk)*([llength [dict get [lindex $rowinfo end] topn]] + 1)}]
    set ymin [expr {[dict get [lindex $rowinfo 0] Y] + [dict get [lindex $rowinfo 0] lo] - $G(trk)*([llength [dict get [lindex $rowinfo 0] botn]] + 1)}]

    # channel nets: ports, and nets with more than one track
    foreach t $tracks { set n [lindex $t 0]; if {[info exists ntr($n)]} { incr ntr($n) } else { set ntr($n) 1 } }
    set chan {}
    foreach n [lsort [array names ntr]] {
        if {$ntr($n) > 1 || [lsearch -exact $ports($cell) $n] >= 0} { lappend chan $n }
    }
    foreach n $ports($cell) { if {![info exists ntr($n)]} { error "port $n of $cell has no device" } }
    # order: the shared-edge nets outermost
    set inner {}; set outer_n {}
    foreach n $chan { if {[lsearch -exact $edge_nets $n] >= 0} { lappend outer_n $n } else { lappend inner $n } }
    set chan [concat $inner $outer_n]
    set k 0
    foreach n $chan {
        incr k
        if {$side($cell) eq "right"} { set chx($n) [expr {$wmax + 0.6 + $G(chan)*$k}] } else { set chx($n) [expr {-0.6 - $G(chan)*$k}] }
    }
    # tracks, joined to the channel
    set hw [expr {$G(trkw)/2}]
    foreach t $tracks {
        lassign $t n y xa xb
        if {[info exists chx($n)]} {
            if {$chx($n) < $xa} { set xa $chx($n) }
            if {$chx($n) > $xb} { set xb $chx($n) }
            via1 $chx($n) $y
            lappend cy($n) $y
        }
        rect metal2 [expr {$xa - 0.2}] [expr {$y - $hw}] [expr {$xb + 0.2}] [expr {$y + $hw}]
    }
    # the MIMs over the devices, then the channel lines
    draw_mims $cell chx cy $wmax $ymax
    foreach n $chan {
        set ya [tcl::mathfunc::min {*}$cy($n)]; set yb [tcl::mathfunc::max {*}$cy($n)]
        rect metal1 [expr {$chx($n) - 0.2}] [expr {$ya - 0.2}] [expr {$chx($n) + 0.2}] [expr {$yb + 0.2}]
    }
    # ports: a label on each port's channel line, at its top end (lines are not
    # stretched for a label: DRP and DRN stay short)
    set idx 0
    foreach n $ports($cell) {
        set y [tcl::mathfunc::max {*}$cy($n)]
        bx [expr {$chx($n) - 0.2}] [expr {$y - 0.2}] [expr {$chx($n) + 0.2}] [expr {$y + 0.2}]
        label $n c metal1
        port make [incr idx]
    }
    select clear
}

# MIMs: the kit's MIM capacitors in a row under the cell's top edge, the first nearest
# the channel, 1.5 um apart. Each plate reaches its net's channel line by a metal4
# riser, a metal4 strap above the top track and a via stack on the line: the top plate
# rises from its left part, the bottom plate by its own m4 strip on its right side.
# The riser nearer the channel gets the lower strap, and a MIM's straps lie above
# those of the MIMs nearer the channel, so no strap crosses a riser on metal4.
proc draw_mims {cell cxv cyv wmax ymax} {
    upvar $cxv chx $cyv cy
    global mims side
    if {![info exists mims]} return
    set right [expr {$side($cell) eq "right"}]
    set xe [expr {$right ? $wmax - 1.5 : 1.5}]
    set lvl 0
    foreach m [lrange $mims 1 end] {
        lassign $m mcell name W L top bot
        if {$mcell ne $cell} continue
        foreach n [list $top $bot] {
            if {![info exists chx($n)]} { error "$name: net $n has no channel line in $cell" }
        }
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $W l $L
        set cd [instance list celldef $name]
        select cell $name
        delete
        # MIM cell origin is its centre; bottom-plate metal reaches W/2 + 0.93 in x and
        # L/2 + 0.2 in y; the top plate's m4 starts at -W/2 - 0.53; the bottom plate's
        # m4 strip is at x = W/2 + 0.43 .. + 0.91.
        set hx [expr {$W/2.0 + 0.93}]
        if {$right} {
            set mx [expr {$xe - $hx}]; set xe [expr {$mx - $hx - 1.5}]
        } else {
            set mx [expr {$xe + $hx}]; set xe [expr {$mx + $hx + 1.5}]
        }
        if {$mx - $hx < 0 || $mx + $hx > $wmax} { error "the MIMs of $cell are wider than its devices" }
        set my [expr {$ymax - $L/2.0 - 0.2}]
        getcell $cd child 0 0 parent [I $mx] [I $my]
        identify $name
        select clear
        # risers: {x1 x2 y-bottom} of the top plate's (1 um wide) and the bottom plate's
        set xl [expr {$mx - $W/2.0 - 0.53}]
        set riser(top) [list [expr {$xl + 0.2}] [expr {$xl + 1.2}] $my]
        set riser(bot) [list [expr {$mx + $W/2.0 + 0.43}] [expr {$mx + $W/2.0 + 0.91}] [expr {$my + $L/2.0}]]
        set net(top) $top; set net(bot) $bot
        foreach p [expr {$right ? {bot top} : {top bot}}] {
            set y [expr {$ymax + 0.8 + 1.4*$lvl}]
            incr lvl
            lassign $riser($p) x1 x2 yb
            set n $net($p)
            rect metal4 $x1 $yb $x2 [expr {$y + 0.4}]
            rect metal4 [tcl::mathfunc::min [expr {$chx($n) - 0.4}] $x1] [expr {$y - 0.4}] \
                [tcl::mathfunc::max [expr {$chx($n) + 0.4}] $x2] [expr {$y + 0.4}]
            stack $chx($n) $y
            lappend cy($n) $y
        }
    }
}

# via stack metal1 .. metal4 at (x, y)
proc stack {x y} {
    via1 $x $y
    bx [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw
    rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    bx [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}


# Draw each cell of the list as its own top cell in build/layout (CELL.mag, CELL.gds,
# the kit's gencells beside them); returns a dict cell -> bounding box (internal
# units). Each cell's own old .mag and .gds go first: a stale .mag would be loaded
# in place of a new cell. Ends in build/layout.
proc draw_cells {cells} {
    set ::segcount [expr {[info exists ::segcount] ? $::segcount : 0}]
    read_sizes
    file mkdir build/layout
    cd build/layout
    foreach cell $cells { file delete -force $cell.mag $cell.gds }
    set bb {}
    foreach cell $cells {
        draw_cell $cell
        select top cell
        expand
        dict set bb $cell [box values]
        writeall force
        gds write $cell.gds
    }
    return $bb
}

# "W x H um" of a bounding box in internal units
proc bbox_um {b} {
    return "[expr {([lindex $b 2]-[lindex $b 0])/200.0}] x [expr {([lindex $b 3]-[lindex $b 1])/200.0}] um"
}

# A port of the schematic that no device of the cell uses: a bare metal1 pad for each,
# labelled and made a port after the drawn ones, one channel pitch outside the cell on
# its channel side, at its top edge, one pitch apart. Call in build/layout after
# draw_cells with the cell's bounding box (internal units); rewrites CELL.mag and
# CELL.gds and returns the new bounding box.
proc unused_ports {cell nets bb} {
    global G side ports
    if {$nets eq {}} { return $bb }
    load $cell
    snap internal
    lassign $bb x1 y1 x2 y2
    set idx [llength $ports($cell)]
    set k 0
    foreach n $nets {
        if {$side($cell) eq "right"} { set x [expr {$x2/200.0 + 0.6 + $G(chan)*$k}] } else { set x [expr {$x1/200.0 - 0.6 - $G(chan)*$k}] }
        set y [expr {$y2/200.0 - 0.2}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        label $n c metal1
        port make [incr idx]
        incr k
    }
    select clear
    select top cell
    expand
    set bb [box values]
    writeall force
    gds write $cell.gds
    return $bb
}

# ---------------------------------------------------------------------------
# Resistor rows. A block {res BODY pattern} is one row of identical unit
# resistors: the kit's res_high_po gencell with nx units side by side (0.48 um
# apart, each unit its own device), on the substrate in a guard ring tied to BODY.
# The cell script's table `resistors` gives each string {cell name W L a b order}:
# its unit's W and L, its end nets and the order in which its units join. A token
# of the pattern is one unit of that string, "d" a dummy unit with both ends
# strapped to BODY (a shorted resistor, which LVS drops). A string's units join in
# series in its order: ">" left to right, "<" right to left, "<>" from the rightmost
# leftwards on every other unit and back on the rest (both ends at the right). The
# first unit's bottom end is a, then top to top and bottom to bottom in turn; the
# last unit's free end is b. The links run on metal2 tracks beyond the units' ends,
# four above and four below the row (a track carries several links that do not
# overlap), each reached by a metal1 stub from its units' contact plates: over field,
# not over other units, so that a link couples little to the other strings. The ends
# and the dummies go by metal1 stubs to the cell's tracks, as a MOS row's do.
# ---------------------------------------------------------------------------
set G(ressp)   0.48          ;# unit to unit (the generator's nx spacing)
set G(reshead) 2.16          ;# contact head beyond each end of the drawn body (L - 0.16)
set G(reslk)   {0.55 1.25 1.95 2.65} ;# link tracks beyond the units' ends
set G(resext)  3.0           ;# the row's content beyond the units' ends (the last track and its via)

proc read_resistors {} {
    global resistors resdev
    foreach line [lrange $resistors 1 end] {
        lassign $line cell name W L a b order
        if {[lsearch -exact {> < <>} $order] < 0} { error "$name: order $order is not >, < or <>" }
        set resdev($name) [dict create cell $cell W $W L $L a $a b $b order $order]
    }
}

# {W L pitch half-body} of a resistor row; all its units are one size
proc res_units {blk} {
    global resdev G
    if {![array exists resdev]} read_resistors
    set ref ""
    foreach t [lindex $blk 2] {
        if {$t eq "d"} continue
        if {![info exists resdev($t)]} { error "resistor $t is not in the table resistors" }
        if {$ref eq ""} { set ref $t }
        foreach k {W L} {
            if {[dict get $resdev($t) $k] != [dict get $resdev($ref) $k]} { error "$t differs in size from $ref in one resistor row" }
        }
    }
    if {$ref eq ""} { error "a resistor row of dummies only" }
    set W [dict get $resdev($ref) W]; set L [dict get $resdev($ref) L]
    return [list $W $L [expr {$W + $G(ressp)}] [expr {($L - 0.16)/2.0}]]
}

# the units {x bottom-net top-net token} (x of the unit's centre from the row's left
# end) and the links {side net xa xb}
proc res_terms {blk} {
    global resdev
    lassign $blk well body pattern
    lassign [res_units $blk] W L p hb
    set n [llength $pattern]
    for {set k 0} {$k < $n} {incr k} {
        set t [lindex $pattern $k]
        lappend pos($t) $k
        set bn($k) $body; set tn($k) $body
    }
    set links {}
    foreach s [lsort [array names pos]] {
        if {$s eq "d"} continue
        set us $pos($s); set m [llength $us]
        switch [dict get $resdev($s) order] {
            <  { set us [lreverse $us] }
            <> { set out {}; set back {}
                 for {set i [expr {$m - 1}]} {$i >= 0} {incr i -1} {
                     if {($m - 1 - $i) % 2 == 0} { lappend out [lindex $us $i] } else { set back [linsert $back 0 [lindex $us $i]] }
                 }
                 set us [concat $out $back] }
        }
        set bn([lindex $us 0]) [dict get $resdev($s) a]
        for {set i 0} {$i < $m - 1} {incr i} {
            set u [lindex $us $i]; set v [lindex $us [expr {$i + 1}]]
            set net ${s}_[expr {$i + 1}]
            if {$i % 2 == 0} { set side t; set tn($u) $net; set tn($v) $net } else { set side b; set bn($u) $net; set bn($v) $net }
            set xu [expr {$W/2.0 + $u*$p}]; set xv [expr {$W/2.0 + $v*$p}]
            lappend links [list $side $net [tcl::mathfunc::min $xu $xv] [tcl::mathfunc::max $xu $xv]]
        }
        set last [lindex $us end]
        if {($m - 1) % 2 == 0} { set tn($last) [dict get $resdev($s) b] } else { set bn($last) [dict get $resdev($s) b] }
    }
    set units {}
    for {set k 0} {$k < $n} {incr k} { lappend units [list [expr {$W/2.0 + $k*$p}] $bn($k) $tn($k) [lindex $pattern $k]] }
    return [list $units $links]
}

# measure: as block_measure, the row's content from y = 0 (its lowest link track's room)
proc res_measure {blk} {
    global G
    lassign $blk well body pattern
    lassign [res_units $blk] W L p hb
    lassign [res_terms $blk] units links
    set lk {}
    foreach l $links { lappend lk [lindex $l 1] }
    set xr [expr {[llength $pattern]*$p - $G(ressp)}]
    set ytop [expr {2*($hb + $G(reshead) + $G(resext))}]
    set bot [list $body]; set top {}
    foreach u $units {
        lassign $u x bn tn tok
        if {[lsearch -exact $lk $bn] < 0} { lappend bot $bn }
        if {$tok ne "d" && [lsearch -exact $lk $tn] < 0} { lappend top $tn }
    }
    set m $G(ringm)
    set ring [list [expr {-$m}] [expr {-$m}] [expr {$xr + $m}] [expr {$ytop + $m}]]
    lassign $ring r1 r2 r3 r4
    set outer [list [expr {$r1 - 0.3}] [expr {$r2 - 0.3}] [expr {$r3 + 0.3}] [expr {$r4 + 0.3}]]
    return [dict create well res body $body type r segs {} ring $ring outer $outer pattern $pattern \
        bot [lsort -unique $bot] top [lsort -unique $top]]
}

# draw (called by draw_cell at the block's x offset bxo and the row's y Y): the
# units, their links, and the stubs of their ends to the cell's tracks
proc res_draw {blk bxo Y} {
    upvar 1 ty ty span span
    global G
    set blk [list res [dict get $blk body] [dict get $blk pattern]]
    lassign [res_units $blk] W L p hb
    lassign [res_terms $blk] units links
    set n [llength [lindex $blk 2]]
    box values 0 0 0 0
    set iname "res[incr ::segcount]"
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $W]] $iname \
        l $L nx $n guard 0
    set cd [instance list celldef $iname]
    select cell $iname
    delete
    # the gencell's origin is the centre of its units
    set yc [expr {$Y + $hb + $G(reshead) + $G(resext)}]
    getcell $cd child 0 0 parent [I [expr {$bxo + ($n*$p - $G(ressp))/2.0}]] [I $yc]
    identify $iname
    select clear
    # links: each on the first track of its side that is free over its span
    set lk {}
    foreach side {t b} {
        set ends {}
        foreach l [lsort -real -index 2 [lsearch -all -inline -index 0 $links $side]] {
            lassign $l s net xa xb
            lappend lk $net
            set j 0
            while {$j < [llength $ends] && [lindex $ends $j] > $xa - 1.0} { incr j }
            if {$j >= [llength $G(reslk)]} { error "resistor row: more than [llength $G(reslk)] link tracks on a side" }
            if {$j == [llength $ends]} { lappend ends $xb } else { lset ends $j $xb }
            set d [expr {$hb + $G(reshead) + [lindex $G(reslk) $j]}]
            set y [expr {$side eq "t" ? $yc + $d : $yc - $d}]
            set y0 [expr {$side eq "t" ? $yc + $hb + 1.0 : $yc - $hb - 1.0}]
            set y1 [expr {$side eq "t" ? $y + 0.18 : $y - 0.18}]
            set xa [expr {$bxo + $xa}]; set xb [expr {$bxo + $xb}]
            foreach x [list $xa $xb] { vstub $x $y0 $y1; via1 $x $y }
            rect metal2 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
        }
    }
    # ends and dummies
    set yb [expr {$yc - $hb - 1.0}]; set yt [expr {$yc + $hb + 1.0}]
    foreach u $units {
        lassign $u x bn tn tok
        set x [expr {$bxo + $x}]
        if {[lsearch -exact $lk $bn] < 0} {
            vstub $x [expr {$ty(b,$bn) - 0.18}] $yb
            via1 $x $ty(b,$bn)
            lappend span(b,$bn) $x
        }
        if {$tok eq "d"} {
            vstub $x $yb $yt
        } elseif {[lsearch -exact $lk $tn] < 0} {
            vstub $x $yt [expr {$ty(t,$tn) + 0.18}]
            via1 $x $ty(t,$tn)
            lappend span(t,$tn) $x
        }
    }
}
