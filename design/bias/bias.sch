v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: Texor constant-gm reference: beta-multiplier core, mirrored line drivers NB PB, cascode gates NC PC, start-up injector, power-down} 0 -300 0 0 0.7 0.7 {}
T {NB/PB give 15 uA in the amplifier's n unit (W=4 L=1) and p unit (W=12 L=1); NC/PC put the W=4/W=12 L=1 cascodes'} 0 -250 0 0 0.35 0.35 {}
T {sources ~0.3 V from the rail. The core runs at 1/2 scale (2 x 7.5 uA, L = 3 um for matching) on small internal nodes (NI, PI): the 0.2-0.25 pF line loads} 0 -225 0 0 0.35 0.35 {}
T {sit outside its loop, on diode branches with one pole each. PD = 1: NB, NC, NI -> VSS; PB, PC, PI -> VDD; all off.} 0 -200 0 0 0.35 0.35 {}
C {iopin.sym} -320 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -240 0 0 {name=p3 lab=PD}
C {opin.sym} -320 -200 0 0 {name=p4 lab=PDB}
C {opin.sym} -320 -160 0 0 {name=p5 lab=NB}
C {opin.sym} -320 -120 0 0 {name=p6 lab=PB}
C {opin.sym} -320 -80 0 0 {name=p7 lab=NC}
C {opin.sym} -320 -40 0 0 {name=p8 lab=PC}
T {--- PDB = not PD, at VDD levels} 0 80 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 200 0 0 {name=ipd W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 200 0 0 {name=l1 sig_type=std_logic lab=PD}
N 120 170 120 140 {lab=VDD}
C {lab_pin.sym} 120 140 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 120 230 120 260 {lab=PDB}
C {lab_pin.sym} 120 260 0 1 {name=l3 sig_type=std_logic lab=PDB}
N 120 200 230 200 {lab=VDD}
C {lab_pin.sym} 230 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives three p clamp gates and the NAND:
small} 40 285 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=ind W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 200 0 0 {name=l5 sig_type=std_logic lab=PD}
N 540 170 540 140 {lab=PDB}
C {lab_pin.sym} 540 140 0 1 {name=l6 sig_type=std_logic lab=PDB}
N 540 230 540 260 {lab=VSS}
C {lab_pin.sym} 540 260 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 540 200 650 200 {lab=VSS}
C {lab_pin.sym} 650 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half the p width: threshold near mid-rail} 460 285 0 0 0.25 0.25 {layer=4}
T {--- beta-multiplier core, 2 x 7.5 uA (1/2 of a line): L = 3 um, large Vov: speed goes as Vov/L^2, mismatch as 1/(L sqrt(I))} 0 528 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 648 0 0 {name=m1 W=2.5 L=3 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 648 0 0 {name=l9 sig_type=std_logic lab=NI}
N 120 618 120 588 {lab=NI}
C {lab_pin.sym} 120 588 0 1 {name=l10 sig_type=std_logic lab=NI}
N 120 678 120 708 {lab=VSS}
C {lab_pin.sym} 120 708 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 120 648 230 648 {lab=VSS}
C {lab_pin.sym} 230 648 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {n diode: Vov ~0.6 V at tt, so I*R is large
against Vth mismatch; small W*L keeps NI
fast} 40 733 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 648 0 0 {name=m2 W=10 L=3 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 648 0 0 {name=l13 sig_type=std_logic lab=NI}
N 540 618 540 588 {lab=PI}
C {lab_pin.sym} 540 588 0 1 {name=l14 sig_type=std_logic lab=PI}
N 540 678 540 708 {lab=S2}
C {lab_pin.sym} 540 708 0 1 {name=l15 sig_type=std_logic lab=S2}
N 540 648 650 648 {lab=VSS}
C {lab_pin.sym} 650 648 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {K = 4 fingers of M1; body at VSS (a body
tied to its source gave a second stable
state near 1/3 of design)} 460 733 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 940 648 0 0 {name=r1 W=1.41 L=95 mult=1 model=res_high_po spiceprefix=X}
N 940 678 940 708 {lab=S2}
C {lab_pin.sym} 940 708 0 1 {name=l17 sig_type=std_logic lab=S2}
N 940 618 940 588 {lab=VSS}
C {lab_pin.sym} 940 588 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 648 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {sets I = 7.5 uA at tt} 880 733 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 648 0 0 {name=p1 W=4 L=3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1340 648 0 0 {name=l20 sig_type=std_logic lab=PI}
N 1380 618 1380 588 {lab=VDD}
C {lab_pin.sym} 1380 588 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1380 678 1380 708 {lab=PI}
C {lab_pin.sym} 1380 708 0 1 {name=l22 sig_type=std_logic lab=PI}
N 1380 648 1490 648 {lab=VDD}
C {lab_pin.sym} 1490 648 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {p diode, L = 3 um} 1300 733 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1028 0 0 {name=p2 W=4 L=3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 1028 0 0 {name=l24 sig_type=std_logic lab=PI}
N 120 998 120 968 {lab=VDD}
C {lab_pin.sym} 120 968 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 120 1058 120 1088 {lab=NI}
C {lab_pin.sym} 120 1088 0 1 {name=l26 sig_type=std_logic lab=NI}
N 120 1028 230 1028 {lab=VDD}
C {lab_pin.sym} 230 1028 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {1:1 mirror into M1} 40 1113 0 0 0.25 0.25 {layer=4}
T {--- line drivers: x2 copies of the core current into a unit diode on each line (15 uA each)} 0 1356 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1476 0 0 {name=pnb W=8 L=3 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 1476 0 0 {name=l28 sig_type=std_logic lab=PI}
N 120 1446 120 1416 {lab=VDD}
C {lab_pin.sym} 120 1416 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 120 1506 120 1536 {lab=NB}
C {lab_pin.sym} 120 1536 0 1 {name=l30 sig_type=std_logic lab=NB}
N 120 1476 230 1476 {lab=VDD}
C {lab_pin.sym} 230 1476 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {2 x P1 as fingers: 15 uA into NB} 40 1561 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1476 0 0 {name=dnb W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 1476 0 0 {name=l32 sig_type=std_logic lab=NB}
N 540 1446 540 1416 {lab=NB}
C {lab_pin.sym} 540 1416 0 1 {name=l33 sig_type=std_logic lab=NB}
N 540 1506 540 1536 {lab=VSS}
C {lab_pin.sym} 540 1536 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 540 1476 650 1476 {lab=VSS}
C {lab_pin.sym} 650 1476 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {= the n unit, diode: NB gives 15 uA in a
unit; gm/C sets NB's pole} 460 1561 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 1476 0 0 {name=npb W=5 L=3 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 920 1476 0 0 {name=l36 sig_type=std_logic lab=NI}
N 960 1446 960 1416 {lab=PB}
C {lab_pin.sym} 960 1416 0 1 {name=l37 sig_type=std_logic lab=PB}
N 960 1506 960 1536 {lab=VSS}
C {lab_pin.sym} 960 1536 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 960 1476 1070 1476 {lab=VSS}
C {lab_pin.sym} 1070 1476 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {2 x M1 as fingers: 15 uA out of PB} 880 1561 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 1476 0 0 {name=dpb W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1340 1476 0 0 {name=l40 sig_type=std_logic lab=PB}
N 1380 1446 1380 1416 {lab=VDD}
C {lab_pin.sym} 1380 1416 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1380 1506 1380 1536 {lab=PB}
C {lab_pin.sym} 1380 1536 0 1 {name=l42 sig_type=std_logic lab=PB}
N 1380 1476 1490 1476 {lab=VDD}
C {lab_pin.sym} 1490 1476 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {= the p unit, diode: PB gives 15 uA in a
unit} 1300 1561 0 0 0.25 0.25 {layer=4}
T {--- NC: cascode replica. ~7 uA into a small n cascode replica whose source sits on ~7 uA x RNC = 0.3 V at tt} 0 1804 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1924 0 0 {name=pnc W=4.5 L=1 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 1924 0 0 {name=l44 sig_type=std_logic lab=PB}
N 120 1894 120 1864 {lab=VDD}
C {lab_pin.sym} 120 1864 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 120 1954 120 1984 {lab=NC}
C {lab_pin.sym} 120 1984 0 1 {name=l46 sig_type=std_logic lab=NC}
N 120 1924 230 1924 {lab=VDD}
C {lab_pin.sym} 230 1924 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {~0.4 p unit on PB: ~7 uA (p narrow-width
effect: +10 % per um here); from the line,
not the core, so a start-up overshoot
reaches NC filtered} 40 2009 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1924 0 0 {name=mnc W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 1924 0 0 {name=l48 sig_type=std_logic lab=NC}
N 540 1894 540 1864 {lab=NC}
C {lab_pin.sym} 540 1864 0 1 {name=l49 sig_type=std_logic lab=NC}
N 540 1954 540 1984 {lab=SNC}
C {lab_pin.sym} 540 1984 0 1 {name=l50 sig_type=std_logic lab=SNC}
N 540 1924 650 1924 {lab=VSS}
C {lab_pin.sym} 650 1924 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {half an n unit at ~half current: the
cascode's Vgs, body effect included} 460 2009 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 940 1924 0 0 {name=rnc W=0.69 L=90 mult=1 model=res_high_po spiceprefix=X}
N 940 1954 940 1984 {lab=SNC}
C {lab_pin.sym} 940 1984 0 1 {name=l52 sig_type=std_logic lab=SNC}
N 940 1894 940 1864 {lab=VSS}
C {lab_pin.sym} 940 1864 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1924 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {~42 kohm: 0.30 V at tt; same poly as R1, so
I x R tracks the units' Vov (0.21-0.42 V
over corners)} 880 2009 0 0 0.25 0.25 {layer=4}
T {--- PC: mirrored. ~6 uA out of a p cascode replica whose source sits ~0.3 V below VDD} 0 2252 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 2372 0 0 {name=npc W=1.7 L=1 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 2372 0 0 {name=l55 sig_type=std_logic lab=NB}
N 120 2342 120 2312 {lab=PC}
C {lab_pin.sym} 120 2312 0 1 {name=l56 sig_type=std_logic lab=PC}
N 120 2402 120 2432 {lab=VSS}
C {lab_pin.sym} 120 2432 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 120 2372 230 2372 {lab=VSS}
C {lab_pin.sym} 230 2372 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {~0.43 n unit on NB: ~6.5 uA, from the line
as Xpnc} 40 2457 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2372 0 0 {name=ppc W=6 L=1 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 2372 0 0 {name=l59 sig_type=std_logic lab=PC}
N 540 2342 540 2312 {lab=SPC}
C {lab_pin.sym} 540 2312 0 1 {name=l60 sig_type=std_logic lab=SPC}
N 540 2402 540 2432 {lab=PC}
C {lab_pin.sym} 540 2432 0 1 {name=l61 sig_type=std_logic lab=PC}
N 540 2372 650 2372 {lab=VDD}
C {lab_pin.sym} 650 2372 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {half a p unit at ~half current, body at VDD
as the cascode's} 460 2457 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 940 2372 0 0 {name=rpc W=0.69 L=107 mult=1 model=res_high_po spiceprefix=X}
N 940 2402 940 2432 {lab=VDD}
C {lab_pin.sym} 940 2432 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 940 2342 940 2312 {lab=SPC}
C {lab_pin.sym} 940 2312 0 1 {name=l64 sig_type=std_logic lab=SPC}
C {lab_pin.sym} 920 2372 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {~50 kohm: 0.31 V at tt (0.18-0.47 V over
corners)} 880 2457 0 0 0.25 0.25 {layer=4}
T {--- start-up injector (R8): level-enabled by PD = 0, off once the core runs above ~1/4 of its design current
Y: a 1/4 copy of the NB line's current (the core current x 2 / 4) against a ~0.8 uA p reference.
Core off: Y high; core above ~1/4: Y low. ENB = NAND(Y, PDB) drives a p injector into NI, EN = not ENB an n injector on PI.} 0 2644 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 2820 0 0 {name=ns W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 2820 0 0 {name=l66 sig_type=std_logic lab=NB}
N 120 2790 120 2760 {lab=Y}
C {lab_pin.sym} 120 2760 0 1 {name=l67 sig_type=std_logic lab=Y}
N 120 2850 120 2880 {lab=VSS}
C {lab_pin.sym} 120 2880 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 120 2820 230 2820 {lab=VSS}
C {lab_pin.sym} 230 2820 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {1/4 n unit on NB: 3.75 uA at the design
current} 40 2905 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2820 0 0 {name=pr1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 2820 0 0 {name=l70 sig_type=std_logic lab=VSS}
N 540 2790 540 2760 {lab=VDD}
C {lab_pin.sym} 540 2760 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 540 2850 540 2880 {lab=R1}
C {lab_pin.sym} 540 2880 0 1 {name=l72 sig_type=std_logic lab=R1}
N 540 2820 650 2820 {lab=VDD}
C {lab_pin.sym} 650 2820 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {reference ~0.8 uA: two L=20 (the kit's Lmax)
in series,} 460 2905 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 2820 0 0 {name=pr2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 920 2820 0 0 {name=l74 sig_type=std_logic lab=VSS}
N 960 2790 960 2760 {lab=R1}
C {lab_pin.sym} 960 2760 0 1 {name=l75 sig_type=std_logic lab=R1}
N 960 2850 960 2880 {lab=Y}
C {lab_pin.sym} 960 2880 0 1 {name=l76 sig_type=std_logic lab=Y}
N 960 2820 1070 2820 {lab=VDD}
C {lab_pin.sym} 1070 2820 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {Vsg = VDD; no current in power-down (NB = 0)} 880 2905 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 2820 0 0 {name=a1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1340 2820 0 0 {name=l78 sig_type=std_logic lab=Y}
N 1380 2790 1380 2760 {lab=VDD}
C {lab_pin.sym} 1380 2760 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 1380 2850 1380 2880 {lab=ENB}
C {lab_pin.sym} 1380 2880 0 1 {name=l80 sig_type=std_logic lab=ENB}
N 1380 2820 1490 2820 {lab=VDD}
C {lab_pin.sym} 1490 2820 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {NAND p} 1300 2905 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 3200 0 0 {name=a2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 3200 0 0 {name=l82 sig_type=std_logic lab=PDB}
N 120 3170 120 3140 {lab=VDD}
C {lab_pin.sym} 120 3140 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 120 3230 120 3260 {lab=ENB}
C {lab_pin.sym} 120 3260 0 1 {name=l84 sig_type=std_logic lab=ENB}
N 120 3200 230 3200 {lab=VDD}
C {lab_pin.sym} 230 3200 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {NAND p} 40 3285 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3200 0 0 {name=a3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 3200 0 0 {name=l86 sig_type=std_logic lab=Y}
N 540 3170 540 3140 {lab=ENB}
C {lab_pin.sym} 540 3140 0 1 {name=l87 sig_type=std_logic lab=ENB}
N 540 3230 540 3260 {lab=A1}
C {lab_pin.sym} 540 3260 0 1 {name=l88 sig_type=std_logic lab=A1}
N 540 3200 650 3200 {lab=VSS}
C {lab_pin.sym} 650 3200 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {NAND n stack; small, so Y's load stays small} 460 3285 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 3200 0 0 {name=a4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 920 3200 0 0 {name=l90 sig_type=std_logic lab=PDB}
N 960 3170 960 3140 {lab=A1}
C {lab_pin.sym} 960 3140 0 1 {name=l91 sig_type=std_logic lab=A1}
N 960 3230 960 3260 {lab=VSS}
C {lab_pin.sym} 960 3260 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 960 3200 1070 3200 {lab=VSS}
C {lab_pin.sym} 1070 3200 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {NAND n stack} 880 3285 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 3200 0 0 {name=b1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1340 3200 0 0 {name=l94 sig_type=std_logic lab=ENB}
N 1380 3170 1380 3140 {lab=VDD}
C {lab_pin.sym} 1380 3140 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 1380 3230 1380 3260 {lab=EN}
C {lab_pin.sym} 1380 3260 0 1 {name=l96 sig_type=std_logic lab=EN}
N 1380 3200 1490 3200 {lab=VDD}
C {lab_pin.sym} 1490 3200 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {EN = not ENB} 1300 3285 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 3580 0 0 {name=b2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 3580 0 0 {name=l98 sig_type=std_logic lab=ENB}
N 120 3550 120 3520 {lab=EN}
C {lab_pin.sym} 120 3520 0 1 {name=l99 sig_type=std_logic lab=EN}
N 120 3610 120 3640 {lab=VSS}
C {lab_pin.sym} 120 3640 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 120 3580 230 3580 {lab=VSS}
C {lab_pin.sym} 230 3580 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3580 0 0 {name=ijp W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 3580 0 0 {name=l102 sig_type=std_logic lab=ENB}
N 540 3550 540 3520 {lab=VDD}
C {lab_pin.sym} 540 3520 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 540 3610 540 3640 {lab=NI}
C {lab_pin.sym} 540 3640 0 1 {name=l104 sig_type=std_logic lab=NI}
N 540 3580 650 3580 {lab=VDD}
C {lab_pin.sym} 650 3580 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {injector into NI} 460 3665 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 3580 0 0 {name=ijn W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 920 3580 0 0 {name=l106 sig_type=std_logic lab=EN}
N 960 3550 960 3520 {lab=PI}
C {lab_pin.sym} 960 3520 0 1 {name=l107 sig_type=std_logic lab=PI}
N 960 3610 960 3640 {lab=VSS}
C {lab_pin.sym} 960 3640 0 1 {name=l108 sig_type=std_logic lab=VSS}
N 960 3580 1070 3580 {lab=VSS}
C {lab_pin.sym} 1070 3580 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {injector out of PI} 880 3665 0 0 0.25 0.25 {layer=4}
T {--- power-down clamps (gates at PD or PDB; off and leaking pA when enabled)} 0 3964 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 4084 0 0 {name=cni W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 4084 0 0 {name=l110 sig_type=std_logic lab=PD}
N 120 4054 120 4024 {lab=NI}
C {lab_pin.sym} 120 4024 0 1 {name=l111 sig_type=std_logic lab=NI}
N 120 4114 120 4144 {lab=VSS}
C {lab_pin.sym} 120 4144 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 120 4084 230 4084 {lab=VSS}
C {lab_pin.sym} 230 4084 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {NI -> VSS: core and x2 copies off} 40 4169 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4084 0 0 {name=cpi W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 4084 0 0 {name=l114 sig_type=std_logic lab=PDB}
N 540 4054 540 4024 {lab=VDD}
C {lab_pin.sym} 540 4024 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 540 4114 540 4144 {lab=PI}
C {lab_pin.sym} 540 4144 0 1 {name=l116 sig_type=std_logic lab=PI}
N 540 4084 650 4084 {lab=VDD}
C {lab_pin.sym} 650 4084 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {PI -> VDD} 460 4169 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 4084 0 0 {name=cnb W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 920 4084 0 0 {name=l118 sig_type=std_logic lab=PD}
N 960 4054 960 4024 {lab=NB}
C {lab_pin.sym} 960 4024 0 1 {name=l119 sig_type=std_logic lab=NB}
N 960 4114 960 4144 {lab=VSS}
C {lab_pin.sym} 960 4144 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 960 4084 1070 4084 {lab=VSS}
C {lab_pin.sym} 1070 4084 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {NB -> VSS} 880 4169 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 4084 0 0 {name=cnc W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1340 4084 0 0 {name=l122 sig_type=std_logic lab=PD}
N 1380 4054 1380 4024 {lab=NC}
C {lab_pin.sym} 1380 4024 0 1 {name=l123 sig_type=std_logic lab=NC}
N 1380 4114 1380 4144 {lab=VSS}
C {lab_pin.sym} 1380 4144 0 1 {name=l124 sig_type=std_logic lab=VSS}
N 1380 4084 1490 4084 {lab=VSS}
C {lab_pin.sym} 1490 4084 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {NC -> VSS} 1300 4169 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 4464 0 0 {name=cpb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 4464 0 0 {name=l126 sig_type=std_logic lab=PDB}
N 120 4434 120 4404 {lab=VDD}
C {lab_pin.sym} 120 4404 0 1 {name=l127 sig_type=std_logic lab=VDD}
N 120 4494 120 4524 {lab=PB}
C {lab_pin.sym} 120 4524 0 1 {name=l128 sig_type=std_logic lab=PB}
N 120 4464 230 4464 {lab=VDD}
C {lab_pin.sym} 230 4464 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {PB -> VDD} 40 4549 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4464 0 0 {name=cpc W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 500 4464 0 0 {name=l130 sig_type=std_logic lab=PDB}
N 540 4434 540 4404 {lab=VDD}
C {lab_pin.sym} 540 4404 0 1 {name=l131 sig_type=std_logic lab=VDD}
N 540 4494 540 4524 {lab=PC}
C {lab_pin.sym} 540 4524 0 1 {name=l132 sig_type=std_logic lab=PC}
N 540 4464 650 4464 {lab=VDD}
C {lab_pin.sym} 650 4464 0 1 {name=l133 sig_type=std_logic lab=VDD}
T {PC -> VDD} 460 4549 0 0 0.25 0.25 {layer=4}
