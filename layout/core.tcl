# Texor drawn core: ccii_yx and ccii_z, two leaf layouts (Texor architecture, section 2).
#
# Run from the project root, in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/ccii_yx.mag, ccii_z.mag (each its own top cell), their device
# subcells (the kit's gencells), ccii_yx.gds and ccii_z.gds. The picture of the
# drawn cells is layout/view.tcl's.
#
# The drawing rules and procedures are in layout/lib.tcl, shared with the other cells.

# ---------------------------------------------------------------------------
# Sizes: one line a device. W is the schematic's total width (um), nf the fingers,
# wf = W/nf the finger width that the generator draws (checked below). The nets are
# the schematic's (drain gate source body). A size change is an edit of this table;
# a device added needs its line here and its fingers in a row of the floorplan.
# Fingers are about 10 um wide; XMFP/XMZP use 5 um so that 6 units each make a
# common centroid; XMZPC's 82 um is 8 x 10.25; XMIA's 42 um is 8 x 5.25; XMIB and its
# diode XMBD are 6 x 4 each, interdigitated (d AB AB AB d in units of two);
# XMSP/XMSPC's 38 um is 4 x 9.5, beside XMPD/XMPDC's 4 x 9;
# XM3T, the 2 / 2.5 um systematic-offset trim in parallel with XM3, is one finger at
# the end of the cascodes' row.
# ---------------------------------------------------------------------------
set sizes {
  {cell    name  type W     L    nf  wf     d    g    s    b}
  {ccii_yx XMT   n    36    1    4   9      T    NB   VSS  VSS}
  {ccii_yx XM1   n    40    2    4   10     D1   Y    T    T}
  {ccii_yx XM2   n    40    2    4   10     G    X    T    T}
  {ccii_yx XM3   p    80    1    8   10     E1   D1   VDD  VDD}
  {ccii_yx XM4   p    80    1    8   10     E2   D1   VDD  VDD}
  {ccii_yx XM3C  p    80    0.75 8   10     D1   PC   E1   VDD}
  {ccii_yx XM4C  p    80    0.75 8   10     G    PC   E2   VDD}
  {ccii_yx XM3T  p    2    2.5  1   2      E1   D1   VDD  VDD}
  {ccii_yx XMIA  p    42    1    8   5.25   A    PB   VDD  VDD}
  {ccii_yx XMLP  p    36    0.5  4   9      BD   G    A    A}
  {ccii_yx XMLN  n    12    0.5  2   6      VDD  G    B    B}
  {ccii_yx XMIB  n    24    0.75 6   4      B    BD   VSS  VSS}
  {ccii_yx XMBD  n    24    0.75 6   4      BD   BD   VSS  VSS}
  {ccii_yx XMXN  n    20    0.5  4   5      DRP  A    X    X}
  {ccii_yx XMXP  p    60    0.5  6   10     DRN  B    X    X}
  {ccii_yx XSA   n    1     0.5  1   1      A    PD   X    VSS}
  {ccii_yx XSB   p    1     0.5  1   1      B    PDB  X    VDD}
  {ccii_yx XSG   n    1     0.5  1   1      G    PD   X    VSS}
  {ccii_yx XSN   n    1     0.5  1   1      BD   PD   VSS  VSS}
  {ccii_z  XMFP  p    60    0.5  12  5      DRP  GP   VDD  VDD}
  {ccii_z  XMCP  p    24    0.75 2   12     GP   PC   DRP  VDD}
  {ccii_z  XMSN  n    5     1    1   5      GP   NB   VSS  VSS}
  {ccii_z  XMZP  p    60    0.5  12  5      ZP   GP   VDD  VDD}
  {ccii_z  XMZPC p    82    0.75 8   10.25  Z    PC   ZP   VDD}
  {ccii_z  XMFN  n    20    0.5  4   5      DRN  GN   VSS  VSS}
  {ccii_z  XMCN  n    8     1    2   4      GN   NC   DRN  VSS}
  {ccii_z  XMSP  p    38    1    4   9.5    E4   PD1  VDD  VDD}
  {ccii_z  XMSPC p    38    1    4   9.5    GN   PC   E4   VDD}
  {ccii_z  XMSN2 n    5     1    1   5      PD1  NB   VSS  VSS}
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
  {ccii_yx XCC   4.5  4.5  G    VSS}
  {ccii_z  XCZ   24.5 24.5 Z    VSS}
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
  { {psub VSS {d XMT XMT XMT XMT d | d XMBD XMBD XMIB XMIB XMBD XMBD XMIB XMIB XMBD XMBD XMIB XMIB d | XSA | XSG | XSN}} }
  { {dnw T {d XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1 d}} }
  { {nwell VDD {d XM3 XM3 XM4 XM4 XM4 XM4 XM3 XM3 XM3 XM3 XM4 XM4 XM4 XM4 XM3 XM3 d}} }
  { {nwell VDD {d | XM3C XM3C | XM4C XM4C | XM3C XM3C | XM4C XM4C | XM3C XM3C | XM4C XM4C | XM3C XM3C | XM4C XM4C | d | XM3T}} }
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

source layout/lib.tcl

# ---------------------------------------------------------------------------
# Main: an error ends magic with a non-zero exit (make stops)
# ---------------------------------------------------------------------------
proc main {} {
    set bbox [draw_cells {ccii_yx ccii_z}]
    puts "core.tcl: ccii_yx [bbox_um [dict get $bbox ccii_yx]], ccii_z [bbox_um [dict get $bbox ccii_z]]"
}
if {[catch {main} err]} {
    puts stderr "core.tcl: $err"
    exit 1
}
quit -noprompt
