# Texor fbnet: the feedback network (Rf, Rg1, Rg2 and the gain switch), one leaf layout
# (Texor architecture, section 2).
#
# Run from the project root, in batch, after layout/core.tcl (make core-layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fbnet.tcl
# Writes build/layout/fbnet.mag (its own top cell), its device subcells beside it, and
# fbnet.gds. The drawing rules and procedures are in layout/lib.tcl.

# ---------------------------------------------------------------------------
# MOS sizes, as in layout/core.tcl: W the schematic's total, nf x wf = W.
# The switch in 20 um fingers (fewer columns and stubs on S); the inverters and the
# MOS capacitors one finger each.
# ---------------------------------------------------------------------------
set sizes {
  {cell  name  type W    L    nf  wf  d    g     s    b}
  {fbnet XSWN  n    60   0.5  3   20  S    GN    X    VREF}
  {fbnet XSWP  p    120  0.5  6   20  S    GP    X    VREF}
  {fbnet XI1N  n    1    0.5  1   1   G4B  GAIN4 VSS  VSS}
  {fbnet XI2N  n    1    0.5  1   1   G4   G4B   VSS  VSS}
  {fbnet XI1P  p    2    0.5  1   2   G4B  GAIN4 VDD  VDD}
  {fbnet XI2P  p    2    0.5  1   2   G4   G4B   VDD  VDD}
  {fbnet XCN   n    10   10   1   10  VSS  GN    VSS  VSS}
  {fbnet XCP   p    10   10   1   10  VDD  GP    VDD  VDD}
}
# Resistor strings: unit W x L (um), end nets a (first unit) and b (last unit), as
# the schematic's series strings RF[1:17] ... RP[1:4], and the order of joining
# (layout/lib.tcl, resistor rows). The units of a string are its tokens in the
# floorplan; the schematic holds the counts, LVS compares them. Rf's and Rg1's X
# ends and Rg2's S end lie at the row's right end, by the channel and the switch.
set resistors {
  {cell  name W     L     a     b     order}
  {fbnet RF   5.73  0.8   OUT   X     >}
  {fbnet RG1  5.73  0.8   X     VREF  <}
  {fbnet RG2  5.73  0.8   S     VREF  <}
  {fbnet RN   0.69  9.15  G4    GN    >}
  {fbnet RP   0.69  9.15  G4B   GP    >}
}

# Ports, in the order of the schematic's .subckt line.
set ports(fbnet) {VDD VSS OUT X VREF GAIN4}

# ---------------------------------------------------------------------------
# Floorplan (rows from the bottom up, blocks from left to right; see layout/core.tcl).
# Row 1: the 42 units of Rf, Rg1 and Rg2 in one row with a dummy unit at each end
#   (both ends strapped to VSS, the row's body: a shorted resistor, which LVS drops).
#   Rg2's 8 units at every 5th or 6th place, mirror-symmetric about the row's centre;
#   Rf and Rg1 in the other 34 places as pairs AB BA AB ..., so the three strings'
#   centroids lie within 0.1 unit of the centre (Rf 20.59, Rg1 20.41, Rg2 20.50 of
#   0 .. 41): the gains are ratios of unit counts, and a gradient along the row
#   cancels to first order. The switch sits on X's side of Rg2 (the schematic), so
#   at +2 Rg2's long links hang on VREF, not on X.
# Row 2: the gate resistors RN, RP (4 units each), the inverters and MOS capacitors
#   (substrate; an n-well at VDD), XSWP in an n-well of its own at VREF, and XSWN in
#   an isolated p-well at VREF (deep n-well at VDD): the switch's bodies at VREF
#   (design review R6), by the channel on the right, in 20 um fingers (few columns
#   on S).
# ---------------------------------------------------------------------------
set plan(fbnet) {
  { {res VSS {d RF RG1 RG2 RG1 RF RF RG1 RG2 RG1 RF RF RG1 RG1 RG2 RF RF RG1 RG1 RG2 RF RF
              RG1 RG1 RG2 RF RF RG1 RG1 RG2 RF RF RG1 RG1 RF RG2 RF RG1 RG1 RF RG2 RF RG1 d}} }
  { {res VSS {RN RN RN RN RP RP RP RP}} {psub VSS {XI1N XI2N | XCN}} {nwell VDD {XI1P XI2P | XCP}}
    {nwell VREF {XSWP XSWP XSWP XSWP XSWP XSWP}} {dnw VREF {XSWN XSWN XSWN}} }
}
set side(fbnet) right
# the channel's outermost lines: X (to ccii_yx) and OUT (to outbuf)
set edge_nets {X OUT}

source layout/lib.tcl

proc main {} {
    set bbox [draw_cells {fbnet}]
    puts "fbnet.tcl: fbnet [bbox_um [dict get $bbox fbnet]]"
}
if {[catch {main} err]} {
    puts stderr "fbnet.tcl: $err"
    exit 1
}
quit -noprompt
