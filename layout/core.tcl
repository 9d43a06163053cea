# Texor drawn core: ccii_yx and ccii_z, two leaf layouts (Texor architecture, section 2).
#
# Run from the project root, in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/ccii_yx.mag, ccii_z.mag (each its own top cell), their device
# subcells (the kit's gencells), ccii_yx.gds, ccii_z.gds, and core_view.gds (both
# cells side by side, for the picture only).
#
# Drawing rules of this script:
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
#   p-well in deep n-well (sky130::mvdeep_nwell_draw, ring tied to VDD).
# - The capacitors (ccii_yx: XCT, XCC; ccii_z: XCZ) are the kit's MIM capacitor, drawn
#   over the devices under the cell's top edge (metal3/metal4 only; the devices are
#   routed on metal1/metal2). Each bottom plate (metal3) is on VSS, between the
#   devices below and the top plate.

# ---------------------------------------------------------------------------
# Sizes: one line a device. W is the schematic's total width (um), nf the fingers,
# wf = W/nf the finger width that the generator draws (checked below). The nets are
# the schematic's (drain gate source body). A size change is an edit of this table;
# a device added needs its line here and its fingers in a row of the floorplan.
# Fingers are about 10 um wide; XMFP/XMZP use 5 um so that 6 units each make a
# common centroid; XMZPC's 82 um is 8 x 10.25; XMIA's 60 um is 8 x 7.5 and XMIB's
# 20 um 4 x 5; XM3T, the 2 / 2.5 um systematic-offset trim in parallel with XM3, is one
# finger at the end of the cascodes' row.
# ---------------------------------------------------------------------------
set sizes {
  {cell    name  type W     L    nf  wf     d    g    s    b}
  {ccii_yx XMT   n    40    1    4   10     T    NB   VSS  VSS}
  {ccii_yx XM1   n    40    2    4   10     D1   Y    T    T}
  {ccii_yx XM2   n    40    2    4   10     G    X    T    T}
  {ccii_yx XM3   p    80    1    8   10     E1   D1   VDD  VDD}
  {ccii_yx XM4   p    80    1    8   10     E2   D1   VDD  VDD}
  {ccii_yx XM3C  p    60    1    6   10     D1   PC   E1   VDD}
  {ccii_yx XM4C  p    60    1    6   10     G    PC   E2   VDD}
  {ccii_yx XM3T  p    2    2.5  1   2      E1   D1   VDD  VDD}
  {ccii_yx XMIA  p    60    1    8   7.5    A    PB   VDD  VDD}
  {ccii_yx XMLP  p    36    0.5  4   9      VSS  G    A    A}
  {ccii_yx XMLN  n    12    0.5  2   6      VDD  G    B    B}
  {ccii_yx XMIB  n    20    1    4   5      B    NB   VSS  VSS}
  {ccii_yx XMXN  n    20    0.5  4   5      DRP  A    X    X}
  {ccii_yx XMXP  p    60    0.5  6   10     DRN  B    X    X}
  {ccii_yx XSA   n    1     0.5  1   1      A    PD   X    VSS}
  {ccii_yx XSB   p    1     0.5  1   1      B    PDB  X    VDD}
  {ccii_yx XSG   n    1     0.5  1   1      G    PD   X    VSS}
  {ccii_z  XMFP  p    60    0.5  12  5      DRP  GP   VDD  VDD}
  {ccii_z  XMCP  p    24    1    2   12     GP   PC   DRP  VDD}
  {ccii_z  XMSN  n    8     1    1   8      GP   NB   VSS  VSS}
  {ccii_z  XMZP  p    60    0.5  12  5      ZP   GP   VDD  VDD}
  {ccii_z  XMZPC p    82    1    8   10.25  Z    PC   ZP   VDD}
  {ccii_z  XMFN  n    20    0.5  4   5      DRN  GN   VSS  VSS}
  {ccii_z  XMCN  n    8     1    2   4      GN   NC   DRN  VSS}
  {ccii_z  XMSP  p    36    1    4   9      E4   PD1  VDD  VDD}
  {ccii_z  XMSPC p    36    1    4   9      GN   PC   E4   VDD}
  {ccii_z  XMSN2 n    8     1    1   8      PD1  NB   VSS  VSS}
  {ccii_z  XMPD  p    36    1    4   9      E3   PD1  VDD  VDD}
  {ccii_z  XMPDC p    36    1    4   9      PD1  PC   E3   VDD}
  {ccii_z  XMZN  n    20    0.5  4   5      ZN   GN   VSS  VSS}
  {ccii_z  XMZNC n    27    1    3   9      Z    NC   ZN   VSS}
  {ccii_z  XSGP  p    1     0.5  1   1      GP   PDB  VDD  VDD}
  {ccii_z  XSGN  n    1     0.5  1   1      GN   PD   VSS  VSS}
}
# Capacitors: the kit's MIM capacitor (sky130_fd_pr__cap_mim_m3_1), W x L in um, one
# line each, in each cell from the channel side outwards. Every bottom plate is on VSS,
# the quiet side: it carries the larger parasitic, to substrate.
set mims {
  {cell    name  W    L    top  bot}
  {ccii_yx XCT   15   15   T    VSS}
  {ccii_yx XCC   3.5  3.5  G    VSS}
  {ccii_z  XCZ   23   23   Z    VSS}
}

# Ports, in the order of each schematic's .subckt line.
set ports(ccii_yx) {VDD VSS Y X DRP DRN NB PB PC PD PDB}
set ports(ccii_z)  {VDD VSS DRP DRN Z NB NC PC PD PDB}

# ---------------------------------------------------------------------------
# Floorplan: rows from the bottom up; a row is blocks from left to right; a block is
# {well body fingers}. well: psub (n devices, body VSS), nwell (p devices, an n-well
# of its own at body), dnw (n devices in an isolated p-well at body, deep n-well at
# VDD). fingers: one name a finger, "d" a dummy finger (drain, gate and source at the
# block's body, so LVS drops it), "|" a break in the diffusion (a new segment).
# The two cells face each other across the shared edge: ccii_yx's X output devices
# (XMXP, drain DRN; XMXN, drain DRP) at the right end of its two lowest rows, ccii_z's
# current sensors (XMFN at DRN, XMFP at DRP) at the left end of its two lowest rows.
# Matching (two fingers on one drain make a unit, A and B the two devices):
#   XM1/XM2 (the like pair, isolated p-well at T): d AB BA d, common centroid;
#   XM3/XM4 (its mirror): d AB BA AB BA d, common centroid; XM3C/XM4C (separate
#   sources, so separate segments): d | A | B | A | B | A | B | d, interdigitated;
#   XMFP/XMZP: d AB BA AB BA AB BA d and XMFN/XMZN: d AB BA d, common centroid (the
#   Z mirror's alpha sets the offset).
# ---------------------------------------------------------------------------
set plan(ccii_yx) {
  { {nwell VDD {XMIA XMIA XMIA XMIA XMIA XMIA XMIA XMIA | XSB}} {nwell A {XMLP XMLP XMLP XMLP}} {nwell X {XMXP XMXP XMXP XMXP XMXP XMXP}} }
  { {dnw B {XMLN XMLN}} {dnw X {XMXN XMXN XMXN XMXN}} }
  { {psub VSS {d XMT XMT XMT XMT d | XMIB XMIB XMIB XMIB | XSA | XSG}} }
  { {dnw T {d XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1 d}} }
  { {nwell VDD {d XM3 XM3 XM4 XM4 XM4 XM4 XM3 XM3 XM3 XM3 XM4 XM4 XM4 XM4 XM3 XM3 d}} }
  { {nwell VDD {d | XM3C XM3C | XM4C XM4C | XM3C XM3C | XM4C XM4C | XM3C XM3C | XM4C XM4C | d | XM3T}} }
}
set plan(ccii_z) {
  { {psub VSS {d XMFN XMFN XMZN XMZN XMZN XMZN XMFN XMFN d | XMCN XMCN | XMZNC XMZNC XMZNC}} }
  { {nwell VDD {d XMFP XMFP XMZP XMZP XMZP XMZP XMFP XMFP XMFP XMFP XMZP XMZP XMZP XMZP XMFP XMFP XMFP XMFP XMZP XMZP XMZP XMZP XMFP XMFP d}} }
  { {psub VSS {XMSN | XMSN2 | XSGN}} }
  { {nwell VDD {XMCP XMCP | XMZPC XMZPC XMZPC XMZPC XMZPC XMZPC XMZPC XMZPC}} }
  { {nwell VDD {XMSP XMSP XMSP XMSP | XMSPC XMSPC XMSPC XMSPC | XMPD XMPD XMPD XMPD | XMPDC XMPDC XMPDC XMPDC | XSGP}} }
}
set side(ccii_yx) right
set side(ccii_z)  left
# the channel's outermost lines, on the shared edge
set edge_nets {DRP DRN}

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
                puts [format "core.tcl: %s deep n-well at %s: %.2f x %.2f um, area %.1f um2, perimeter %.1f um" \
                    $cell $body $dw $dh [expr {$dw*$dh}] [expr {2*($dw+$dh)}]]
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

# ---------------------------------------------------------------------------
# Main: an error ends magic with a non-zero exit (make stops)
# ---------------------------------------------------------------------------
proc main {} {
    global sizes
    set ::segcount 0
    read_sizes
    file mkdir build/layout
    cd build/layout
    # start from nothing: a stale .mag would be loaded in place of a new cell
    foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
    foreach cell {ccii_yx ccii_z} {
        draw_cell $cell
        select top cell
        expand
        set bbox($cell) [box values]
        writeall force
        gds write $cell.gds
    }
    # both cells side by side (picture only), the shared edge between them
    load core_view
    snap internal
    getcell ccii_yx child 0 0 parent 0 0
    set dx [expr {[lindex $bbox(ccii_yx) 2] + [I 3] - [lindex $bbox(ccii_z) 0]}]
    getcell ccii_z child 0 0 parent $dx 0
    select top cell
    expand
    gds write core_view.gds
    puts "core.tcl: ccii_yx [expr {([lindex $bbox(ccii_yx) 2]-[lindex $bbox(ccii_yx) 0])/200.0}] x [expr {([lindex $bbox(ccii_yx) 3]-[lindex $bbox(ccii_yx) 1])/200.0}] um, ccii_z [expr {([lindex $bbox(ccii_z) 2]-[lindex $bbox(ccii_z) 0])/200.0}] x [expr {([lindex $bbox(ccii_z) 3]-[lindex $bbox(ccii_z) 1])/200.0}] um"
}
if {[catch {main} err]} {
    puts stderr "core.tcl: $err"
    exit 1
}
quit -noprompt
