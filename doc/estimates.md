# Texor: wire-load and well-junction estimates

The rule by which every schematic that is not drawn carries its parasitics
(design review R13). Each capacitor in a schematic or in
`design/texor.spice` says beside it which part of the rule gave it.

## The rule

- **Wire**: 0.15 fF per um of route, to VSS: the architecture's ~0.1 fF/um on
  metal 1 or 2 over field, plus 50 % for a neighbour beside it.
  - Between cells (`design/texor.spice`): the route lengths of the
    architecture's floorplan (section 2): X 60 um, DRP and DRN 20 um, Z 40 um,
    OUT 80 um, each bias line (NB, PB, NC, PC, PD, PDB) 300 um. These stay
    when a cell is drawn.
  - Inside a cell: 10 um of route per device terminal (gate, drain or source;
    bulk ties not counted; a resistor counts its two ends) on the net, that is
    1.5 fF per terminal. VDD and VSS carry none. A port counts its terminals
    inside the cell.
- **Isolated wells**, as linear capacitors at the tt operating point (the
  kit's `diode_pw2dn` stops transients in ngspice 45, design note 1). Each
  device is taken as folded into nf = ceil(W / 10 um) fingers of width
  w = W / nf; its well is the rectangle (w + 3 um) x (nf L + (nf + 1) 0.6 um
  + 3 um): 0.6 um a source or drain stripe, 1.5 um a side for the guard ring
  and the well's enclosure. Devices on one well add areas and perimeters.
  C = cj A / (1 + Vr/pb)^mj + cjsw P / (1 + Vr/php)^mjsw at the well's
  reverse bias Vr.
  - p-well to deep n-well (deep n-well at VDD; the capacitor goes from the
    well's net to VDD): the kit's tt values cj = 0.3824 fF/um^2, mj = 0.340,
    pb = 0.588 V, cjsw = 0.374 fF/um, mjsw = 0.234, php = 0.535 V.
  - n-well of a p device whose body is not VDD, to substrate (from the well's
    net to VSS): cj = 0.090 fF/um^2, mj = 0.451, pb = 0.535 V,
    cjsw = 0.582 fF/um, mjsw = 0.243, php = 0.535 V.
- A drawn cell loses its own estimates: its extraction replaces them
  (ccii_yx and ccii_z, `layout/core.tcl`; outbuf, `layout/outbuf.tcl`; fbnet,
  `layout/fbnet.tcl`). Only bias carries estimates now. Magic extracts a p-well's
  junction as a plain overlap capacitance of about half the kit's value
  (design note 22); the stress bench's added capacitance carries that margin.

## Values

Operating point at tt_3v3_27 (dev op bench, 2026-12-24): X 1.65 V, T 0.58 V,
B 0.59 V, A 2.56 V in ccii_yx; B 0.59 V, A 2.56 V, OUT 1.65 V in outbuf.

| cell | net | part | area, perimeter | Vr | C |
|---|---|---|---|---|---|
| ccii_yx | T | p-well, XM1 + XM2 (W 40, L 2, nf 4 each) | 364 um^2, 108 um | 2.72 V | 103.8 fF |
| ccii_yx | B | p-well, XMLN (W 12, L 0.5, nf 2) | 52 um^2, 30 um | 2.71 V | 18.4 fF |
| ccii_yx | X | p-well, XMXN (W 20, L 0.5, nf 2) | 75 um^2, 38 um | 1.65 V | 28.4 fF |
| ccii_yx | A | n-well, XMLP (W 36, L 0.5, nf 4) | 96 um^2, 40 um | 2.56 V | 19.1 fF |
| ccii_yx | X | n-well, XMXP (W 60, L 0.5, nf 6) | 133 um^2, 46 um | 1.65 V | 25.5 fF |
| outbuf | B | p-well, XMLN (W 20, L 0.5, nf 2) | 75 um^2, 38 um | 2.71 V | 25.4 fF |
| outbuf | OUT | p-well, XMON (W 150, L 0.5, nf 15) | 261 um^2, 66 um | 1.65 V | 81.2 fF |
| outbuf | A | n-well, XMLP (W 107, L 0.5, nf 11) | 200 um^2, 57 um | 2.56 V | 29.8 fF |
| outbuf | OUT | n-well, XMOP (W 800, L 0.5, nf 80) | 1191 um^2, 209 um | 1.65 V | 143.3 fF |
| fbnet | VREF | p-well, XSWN (W 60, L 0.5) | 133 um^2, 46 um | 1.65 V | 44.7 fF |
| fbnet | VREF | n-well, XSWP (W 120, L 0.5) | 218 um^2, 60 um | 1.65 V | 35.1 fF |

The ccii_yx rows were used while the shunt loop was redesigned (design notes
15 to 18); the drawn cell's extraction replaced them. The outbuf and fbnet
rows were used until those cells were drawn; their extraction replaced them
too, and the stress bench takes the kit's p-well values of ccii_yx and outbuf
from this table (design review R20). The outbuf rows are those of its sizes
then (design note 24), the reverse biases those of the first
cut's operating point, which the redesign moved by less than 0.1 V (B 0.66 V,
A 2.52 V at tt, dev op bench on the cells of that time, 2026-12-25); its wires: A 6, B 6, NS 7.5, OUT 7.5, Z 4.5, PB 1.5, PD 4.5,
PDB 1.5 fF (NB no longer reaches a device in outbuf).

Inter-cell routes, `design/texor.spice`: X 9 fF, DRP 3 fF, DRN 3 fF, Z 6 fF,
VOUT 12 fF, each bias line 45 fF.

## The stress bench's margin

`benches/stress.sp` adds twice the estimated capacitance at the three nets of
the shunt loop that leave ccii_yx: X 153 fF (twice 76 fF: route 9, ccii_yx
wire 9, p-well 28.4, n-well 25.5, fbnet wire 4.5), DRP and DRN 15 fF each
(twice 7.5 fF: route 3, wires 4.5): the schematic estimates as they stood
before ccii_yx and fbnet were drawn, kept as the layout's margin. It adds the
same to the extracted cells, and at the isolated p-wells the part of the
kit's junction value that the extraction leaves out (design review R20):
ccii_yx's B 6.7 fF and T 45.3 fF, outbuf's B 7.8 fF and OUT 16 fF (this
table's kit values less the tt extraction).
