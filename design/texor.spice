* Texor: duty-cycled class-AB current-feedback amplifier (top level, hand-written).
* Texor architecture, section 2: the five leaf cells below, each an xschem schematic
* in design/CELL/ with its generated netlist CELL.spice beside it.
*
* Ports: VDD VSS supply; VINP the non-inverting input (the conveyor's Y);
* VREF mid-rail reference from the bench; VOUT output; PD power-down (1 = off);
* GAIN4 gain select (0 = +2, 1 = +4).
.subckt texor VDD VSS VINP VREF VOUT PD GAIN4
* bias: constant-gm reference, start-up injector, PDB = not PD
xbias VDD VSS PD PDB NB PB NC PC bias
* input conveyor: translinear class-AB Y-to-X follower with shunt feedback
xyx VDD VSS VINP X DRP DRN NB PB PC PD PDB ccii_yx
* Z mirrors: low-voltage current sensors at DRP/DRN, cascoded copies into Z (CCII+)
xz VDD VSS DRP DRN Z NB NC PC PD PDB ccii_z
* output follower: Z to VOUT, class-AB
xob VDD VSS Z VOUT NB PB PD PDB outbuf
* Deep n-well to substrate junction of the drawn outbuf (two isolated p-wells, B and
* OUT, each in its deep n-well tied to VDD; drawn total 465 um^2, 122 um from
* layout/outbuf.tcl). Magic extracts this junction as capacitance only, so the kit's
* diode for its leakage stands here.
xddn_ob VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=465 perim=122
* feedback network: Rf (VOUT-X), Rg1 (X-VREF), Rg2 + switch (X-VREF) for +4
xfb VDD VSS VOUT X VREF GAIN4 fbnet
* Deep n-well to substrate junction of the drawn fbnet (the switch's XSWN in an
* isolated p-well at VREF, its deep n-well tied to VDD; drawn 210.7 um^2, 68.2 um
* from layout/fbnet.tcl). As for ccii_yx below, Magic extracts it as capacitance
* only, so the kit's diode for its leakage stands here.
xddn_fb VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=210.7 perim=68.2
* Deep n-well to substrate junction of the drawn ccii_yx (three isolated
* p-wells, T, X and B, each in its deep n-well tied to VDD; drawn total
* 644 um^2, 168 um from layout/core.tcl). Magic extracts this junction as
* capacitance only, so the kit's diode for its leakage stands here.
xddn_yx VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=644 perim=168
* Inter-cell route estimates (Texor architecture, section 2, floorplan; the
* estimate rule, doc/estimates.md). Rule: 0.15 fF per um of route (~0.1 fF/um on metal 1 or 2 over
* field, +50 % beside a neighbour), to VSS. These stay when cells are drawn.
cw_x    X    VSS 9f    $ ccii_yx to fbnet (Rf, Rg1, Rg2): 60 um
cw_drp  DRP  VSS 3f    $ ccii_yx to ccii_z across the shared edge: 20 um
cw_drn  DRN  VSS 3f    $ ccii_yx to ccii_z across the shared edge: 20 um
cw_z    Z    VSS 6f    $ ccii_z to outbuf: 40 um
cw_out  VOUT VSS 12f   $ outbuf to fbnet and the pin: 80 um
cw_nb   NB   VSS 45f   $ bias to every cell: 300 um
cw_pb   PB   VSS 45f   $ bias to every cell: 300 um
cw_nc   NC   VSS 45f   $ bias to every cell: 300 um
cw_pc   PC   VSS 45f   $ bias to every cell: 300 um
cw_pd   PD   VSS 45f   $ bias to every cell: 300 um
cw_pdb  PDB  VSS 45f   $ bias to every cell: 300 um
.ends texor
