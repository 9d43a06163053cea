# Texor output follower: outbuf, one leaf layout (Texor architecture, sections 2 and 5).
#
# Run from the project root, in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/outbuf.tcl
# Writes build/layout/outbuf.mag (its own top cell), its device subcells (the kit's
# gencells) beside it, and outbuf.gds.
#
# The drawing rules and procedures are in layout/lib.tcl, shared with the other cells.

# ---------------------------------------------------------------------------
# Sizes: one line a device, as in layout/core.tcl. W is the schematic's total width
# (um), nf the fingers, wf = W/nf the finger width that the generator draws (checked).
# A width change is an edit of W and wf on the device's line: nf stays, so the
# floorplan below stands (the deep n-well log line then gives the top's xddn_ob its
# area). Where that moves a translinear pair's finger widths apart, change nf instead
# and list the fingers in the floorplan. Fingers are about 10 um wide; the translinear pairs share
# their finger: XMLN and XMON 10 um (2 and 15 fingers, ratio 7.5), XMLP 10.7 and XMOP
# 10 um (10 and 80 fingers). The sink mirror XMBD : XMIB = 1 : 1 (L = 1) is 16 : 16 fingers
# of 12.5 um. XMIA's 44 um is 4 x 11 at L = 1. The power-down switches are one finger; the park
# switches of A, B and Z are n and p pairs (XSA + XSAP, XSB + XSBN, XSZ + XSZP), so that
# they conduct wherever OUT was left; the added halves are L = 4 (reason in the schematic).
# ---------------------------------------------------------------------------
set sizes {
  {cell   name  type W    L    nf  wf    d    g    s    b}
  {outbuf XMIA  p    44   1    4   11    A    PB   VDD  VDD}
  {outbuf XMLP  p    107  0.5  10  10.7  NS   Z    A    A}
  {outbuf XMBD  n    200  1    16  12.5  NS   NS   VSS  VSS}
  {outbuf XMIB  n    200  1    16  12.5  B    NS   VSS  VSS}
  {outbuf XMLN  n    20   0.5  2   10    VDD  Z    B    B}
  {outbuf XMON  n    150  0.5  15  10    VDD  A    OUT  OUT}
  {outbuf XMOP  p    800  0.5  80  10    VSS  B    OUT  OUT}
  {outbuf XSZ   n    1    0.5  1   1     Z    PD   OUT  VSS}
  {outbuf XSN   n    1    0.5  1   1     NS   PD   VSS  VSS}
  {outbuf XSA   n    1    0.5  1   1     A    PD   OUT  VSS}
  {outbuf XSB   p    1    0.5  1   1     B    PDB  OUT  VDD}
  {outbuf XSAP  p    1    4    1   1     A    PDB  OUT  VDD}
  {outbuf XSZP  p    1    4    1   1     Z    PDB  OUT  VDD}
  {outbuf XSBN  n    1    4    1   1     B    PD   OUT  VSS}
}

# Ports drawn by the device rows, in the order of the schematic's .subckt line. NB is
# a port of the schematic that no device uses (the sink takes its bias from XMBD): it
# gets a bare pad of its own after the cell is drawn (main, below).
set ports(outbuf) {VDD VSS Z OUT PB PD PDB}
set unused(outbuf) {NB}

# ---------------------------------------------------------------------------
# Floorplan: rows from the bottom up, blocks {well body fingers} as in layout/core.tcl.
# Matching: the quiescent output current is set by the two translinear loops,
# Vsg(XMLP) + Vgs(XMON) through A and Vgs(XMLN) + Vsg(XMOP) through B, both between Z
# and OUT; the ratio 7.5 holds when each shifter's threshold tracks its like output
# device's: Vsg(XMLP) - Vsg(XMOP) = Vgs(XMON) - Vgs(XMLN). No two of the four share a
# body (XMLN B, XMON OUT: isolated p-wells in deep n-well; XMLP A, XMOP OUT: n-wells),
# so none can be interleaved; each sits beside its partners in a 2 x 2 square instead:
#   row 3:  XMOP (n-well OUT)      | XMLP (n-well A)
#   row 2:  XMLN (p-well B, DNW)   | XMON (p-well OUT, DNW)
# like devices side by side in one row (one orientation; 10 um fingers, XMLP's 10.7 as
# its W allows), and each level shifter facing, across the row gap, the output device
# that its node drives: XMLP over XMON (node A), XMLN under XMOP (node B). Every well has
# its guard ring; dummies end each matched segment (XMON's 15 fingers are 8 | 7, so
# that both ends reach a dummy at OUT). XMOP's other 60 fingers fill rows 4 and 5 in
# two n-wells at OUT above it. The sink mirror XMBD / XMIB is common-centroid in row 1:
# d BD IB BD IB BD IB BD IB IB BD IB BD IB BD IB BD d (a unit is two fingers on one drain). XMIA (A's source)
# sits over XMLP in row 4. The channel is on the left, facing ccii_z, Z outermost.
# ---------------------------------------------------------------------------
set plan(outbuf) {
  { {psub VSS {d XMBD XMBD XMIB XMIB XMBD XMBD XMIB XMIB XMBD XMBD XMIB XMIB XMBD XMBD XMIB XMIB XMIB XMIB XMBD XMBD XMIB XMIB XMBD XMBD XMIB XMIB XMBD XMBD XMIB XMIB XMBD XMBD d | XSN | XSA | XSZ | XSBN}} }
  { {dnw B {d XMLN XMLN d}} {dnw OUT {d XMON XMON XMON XMON XMON XMON XMON XMON | XMON XMON XMON XMON XMON XMON XMON d}} }
  { {nwell OUT {d XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP d}} {nwell A {d XMLP XMLP XMLP XMLP XMLP XMLP XMLP XMLP XMLP XMLP d}} }
  { {nwell OUT {d XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP d}} {nwell VDD {d XMIA XMIA XMIA XMIA d | XSB | XSAP | XSZP}} }
  { {nwell OUT {d XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP XMOP d}} }
}
set side(outbuf) left
# the channel's outermost line, on the edge that faces ccii_z
set edge_nets {Z}

source layout/lib.tcl

# ---------------------------------------------------------------------------
# Main: an error ends magic with a non-zero exit (make stops)
# ---------------------------------------------------------------------------
proc main {} {
    global unused
    set bbox [draw_cells {outbuf}]
    set bb [unused_ports outbuf $unused(outbuf) [dict get $bbox outbuf]]
    puts "outbuf.tcl: outbuf [bbox_um $bb]"
}
if {[catch {main} err]} {
    puts stderr "outbuf.tcl: $err"
    exit 1
}
quit -noprompt
