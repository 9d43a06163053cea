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
* feedback network: Rf (VOUT-X), Rg1 (X-VREF), Rg2 + switch (X-VREF) for +4
xfb VDD VSS VOUT X VREF GAIN4 fbnet
.ends texor
