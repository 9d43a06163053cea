v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: Texor constant-gm reference: beta-multiplier core, mirrored line drivers NB PB, cascode gates NC PC, start-up injector, power-down} 160 -420 0 0 0.7 0.7 {}
T {NB/PB give 15 uA in the amplifier's n unit (W=4 L=1) and p unit (W=12 L=1); NC/PC put the W=4/W=12 L=1 cascodes' sources ~0.3 V from the rail.
The core runs at line scale (2 x 15 uA, L = 2.2 um) on small internal nodes (NI, PI): the 0.2-0.65 pF line loads sit outside its loop,
on diode branches with one pole each. PD = 1: NB, NI, PC -> VSS; PB, PI, NC -> VDD; all off. Wake-up (design review R18): every line
within 1 % of its value in ~50 ns at ss_3v0_m40: a core of twice the current on 0.55 x the gate area, and cascode lines that park on their
conducting side (PC low, NC high) and reach their value through diodes with no series resistor, so each settles from the side where its
diode pulls hardest, with a time constant C/gm of a few ns. Top: core and lines. Middle: start-up injector, whose
links NI, PI and NB are the wires that cross between the two rows. Right: power-down. Bottom left: estimated loads.} 160 -370 0 0 0.35 0.35 {}
C {iopin.sym} 160 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 260 560 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1980 1060 0 0 {name=p3 lab=PD}
C {opin.sym} 2240 1060 0 0 {name=p4 lab=PDB}
C {opin.sym} 2140 230 0 0 {name=p5 lab=NB}
C {opin.sym} 780 250 0 0 {name=p6 lab=PB}
C {opin.sym} 200 230 0 1 {name=p7 lab=NC}
C {opin.sym} 2540 250 0 0 {name=p8 lab=PC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 920 0 0 {name=ipd W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1200 0 0 {name=ind W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 360 0 0 {name=m1 W=1.83 L=2.2 nf=1 mult=1 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 360 0 0 {name=m2 W=13.3 L=1 nf=4 mult=1 ad=1.9285 as=2.8928 pd=14.46 ps=21.69 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/res_high_po.sym} 1500 460 2 0 {name=r1 W=1.41 L=103 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 120 0 0 {name=p1 W=2.93 L=2.2 nf=1 mult=1 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 120 0 1 {name=p2 W=2.93 L=2.2 nf=1 mult=1 ad=0.8497 as=0.8497 pd=6.44 ps=6.44 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 120 0 0 {name=pnb W=2.34 L=2.2 nf=1 mult=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 360 0 1 {name=dnb W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 360 0 1 {name=npb W=1.83 L=2.2 nf=1 mult=1 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 120 0 0 {name=dpb W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 120 0 1 {name=pnc W=6.75 L=1 nf=1 mult=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 360 0 0 {name=mnc W=1.0 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 360 0 0 {name=npc W=7.3 L=1 nf=1 mult=1 ad=2.117 as=2.117 pd=15.18 ps=15.18 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 120 0 0 {name=ppc W=6.75 L=2 nf=1 mult=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 1200 0 0 {name=ns W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 920 0 0 {name=pr1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 1040 0 0 {name=pr2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 920 0 0 {name=a1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 920 0 0 {name=a2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1080 0 0 {name=a3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1200 0 0 {name=a4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 920 0 0 {name=b1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1200 0 0 {name=b2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 920 0 0 {name=ijp W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 1200 0 0 {name=ijn W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 460 0 1 {name=cni W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 120 0 0 {name=cpi W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 1200 0 0 {name=cnb W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 1200 0 0 {name=cnc W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 920 0 0 {name=cpb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 920 0 0 {name=cpc W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 160 0 2440 0 {lab=VDD}
N 260 560 860 560 {lab=VSS}
N 1100 560 1500 560 {lab=VSS}
N 2040 560 2440 560 {lab=VSS}
C {lab_pin.sym} 1100 560 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 560 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {--- NC: cascode replica} 120 -170 0 0 0.4 0.4 {layer=4}
N 300 90 300 0 {lab=VDD}
N 300 120 200 120 {lab=VDD}
C {lab_pin.sym} 200 120 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 340 120 640 120 {lab=PB}
N 300 150 300 230 {lab=NC}
N 300 230 300 310 {lab=NC}
N 300 310 300 330 {lab=NC}
N 300 230 200 230 {lab=NC}
N 300 310 240 310 {lab=NC}
N 240 310 240 360 {lab=NC}
N 240 360 260 360 {lab=NC}
N 300 360 400 360 {lab=VSS}
C {lab_pin.sym} 400 360 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 300 390 300 430 {lab=SNC}
C {lab_wire.sym} 300 415 0 1 {name=l5 sig_type=std_logic lab=SNC}
N 300 490 300 560 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 460 0 0 {name=snc W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 260 460 0 0 {name=l6 sig_type=std_logic lab=PDB}
N 300 460 340 460 {lab=VSS}
C {lab_pin.sym} 340 460 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {Xpnc: ~0.56 p unit on PB: ~10 uA; from the line,
not the core, so a start-up overshoot reaches NC
filtered; 1.5 x the old 7 uA for NC's 1/gm} 20 -110 0 0 0.25 0.25 {layer=4}
T {Xmnc: W/L = 0.5 at ~10 uA: a Vgs
0.3 V above the cascodes' (their Vov
plus the margin), body effect
included; no series resistor, so
NC's impedance is 1/gm alone} 20 250 0 0 0.25 0.25 {layer=4}
T {Xsnc: opens NC's diode in power-down,
when Xcnc holds NC at VDD (the old
42 kohm IR drop was NC's slow pole)} 20 590 0 0 0.25 0.25 {layer=4}
T {--- PB: line driver} 560 -170 0 0 0.4 0.4 {layer=4}
N 700 90 700 0 {lab=VDD}
N 700 120 800 120 {lab=VDD}
C {lab_pin.sym} 800 120 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 700 150 700 170 {lab=PB}
N 700 170 700 250 {lab=PB}
N 700 250 700 330 {lab=PB}
N 700 250 780 250 {lab=PB}
N 700 170 640 170 {lab=PB}
N 640 170 640 120 {lab=PB}
N 640 120 660 120 {lab=PB}
N 700 360 600 360 {lab=VSS}
C {lab_pin.sym} 600 360 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 740 360 1000 360 {lab=NI}
N 1000 360 1040 360 {lab=NI}
N 700 390 700 560 {lab=VSS}
T {Xdpb: = the p unit, diode:
PB gives 15 uA in a unit} 560 -110 0 0 0.25 0.25 {layer=4}
T {Xnpb: = M1: 15 uA
out of PB} 560 420 0 0 0.25 0.25 {layer=4}
N 860 430 860 360 {lab=NI}
N 900 460 920 460 {lab=PD}
C {lab_pin.sym} 920 460 0 1 {name=l9 sig_type=std_logic lab=PD}
N 860 460 760 460 {lab=VSS}
C {lab_pin.sym} 760 460 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 860 490 860 560 {lab=VSS}
T {Xcni: NI -> VSS in power-down:
core and copies off} 780 500 0 0 0.25 0.25 {layer=4}
T {--- beta-multiplier core, 2 x 15 uA (= a line): L = 2.2 um, large Vov:
speed goes as Vov/L^2, mismatch as 1/(L sqrt(I)); from 2 x 7.5 uA at
L = 3 um: 2.6 x faster (R18), the same current mismatch; L = 2 um
sits on the model's bin edge (the core ran at 3 x at ff_3v6_m40)} 960 -170 0 0 0.4 0.4 {layer=4}
N 1100 90 1100 0 {lab=VDD}
N 1100 120 1000 120 {lab=VDD}
C {lab_pin.sym} 1000 120 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 1140 120 1440 120 {lab=PI}
N 1100 150 1100 270 {lab=NI}
N 1100 270 1100 310 {lab=NI}
N 1100 310 1100 330 {lab=NI}
C {lab_wire.sym} 1100 215 0 1 {name=l12 sig_type=std_logic lab=NI}
N 1100 310 1040 310 {lab=NI}
N 1040 310 1040 360 {lab=NI}
N 1040 360 1060 360 {lab=NI}
N 1100 360 1200 360 {lab=VSS}
C {lab_pin.sym} 1200 360 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 1100 390 1100 560 {lab=VSS}
T {Xp2: 1:1 mirror into M1} 960 -60 0 0 0.25 0.25 {layer=4}
T {Xm1: n diode: Vov ~0.8 V at tt, so I*R is
large against Vth mismatch; small W*L
keeps NI fast} 960 590 0 0 0.25 0.25 {layer=4}
N 1500 90 1500 0 {lab=VDD}
N 1500 120 1600 120 {lab=VDD}
C {lab_pin.sym} 1600 120 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 1500 150 1500 170 {lab=PI}
N 1500 170 1500 210 {lab=PI}
N 1500 210 1500 330 {lab=PI}
C {lab_wire.sym} 1500 255 0 1 {name=l15 sig_type=std_logic lab=PI}
N 1500 170 1440 170 {lab=PI}
N 1440 170 1440 120 {lab=PI}
N 1440 120 1460 120 {lab=PI}
N 1460 360 1420 360 {lab=NI}
N 1420 360 1420 270 {lab=NI}
N 1420 270 1100 270 {lab=NI}
N 1500 360 1600 360 {lab=VSS}
C {lab_pin.sym} 1600 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 1500 390 1500 430 {lab=S2}
C {lab_wire.sym} 1500 415 0 1 {name=l17 sig_type=std_logic lab=S2}
N 1520 460 1560 460 {lab=VSS}
C {lab_pin.sym} 1560 460 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 1500 490 1500 560 {lab=VSS}
T {Xp1: p diode, L = 2.2 um} 1300 -60 0 0 0.25 0.25 {layer=4}
T {Xm2: W/L = 13.3, 16 x M1's (R19): the
current's sensitivity to the core's
threshold mismatch falls from 0.6 to
0.4-0.5 %/mV a device, and L = 1 keeps
NI's load below K = 4's; body at VSS
(a body tied to its source gave a second
stable state near 1/3 of design)} 1240 590 0 0 0.25 0.25 {layer=4}
T {Xr1: sets I = 15 uA at tt} 1540 500 0 0 0.25 0.25 {layer=4}
N 1760 90 1760 0 {lab=VDD}
N 1760 120 1860 120 {lab=VDD}
C {lab_pin.sym} 1860 120 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1720 120 1700 120 {lab=PDB}
C {lab_pin.sym} 1700 120 0 0 {name=l20 sig_type=std_logic lab=PDB}
N 1760 150 1760 210 {lab=PI}
T {Xcpi: PI -> VDD
in power-down} 1700 -60 0 0 0.25 0.25 {layer=4}
T {--- NB: line driver} 1900 -170 0 0 0.4 0.4 {layer=4}
N 2040 90 2040 0 {lab=VDD}
N 2040 120 2140 120 {lab=VDD}
C {lab_pin.sym} 2140 120 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 2000 120 1980 120 {lab=PI}
N 1980 120 1980 210 {lab=PI}
N 1980 210 1760 210 {lab=PI}
N 1760 210 1680 210 {lab=PI}
N 1680 210 1500 210 {lab=PI}
N 2040 150 2040 230 {lab=NB}
N 2040 230 2040 270 {lab=NB}
N 2040 270 2040 310 {lab=NB}
N 2040 310 2040 330 {lab=NB}
N 2040 230 2140 230 {lab=NB}
N 2040 310 2100 310 {lab=NB}
N 2100 310 2100 360 {lab=NB}
N 2100 360 2080 360 {lab=NB}
N 2040 360 1940 360 {lab=VSS}
C {lab_pin.sym} 1940 360 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 2040 390 2040 560 {lab=VSS}
T {Xpnb: 0.8 x P1: 12 uA into NB;
every NB copy runs at 0.8 x the
n unit's 15 uA (R19: power)} 1900 -110 0 0 0.25 0.25 {layer=4}
T {Xdnb: = the n unit, diode:
NB gives 15 uA in a unit;
gm/C sets NB's pole} 1900 420 0 0 0.25 0.25 {layer=4}
T {--- PC: cascode replica} 2300 -170 0 0 0.4 0.4 {layer=4}
N 2440 10 2440 0 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 40 0 0 {name=spc W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 2400 40 0 0 {name=l23 sig_type=std_logic lab=PD}
N 2440 40 2540 40 {lab=VDD}
C {lab_pin.sym} 2540 40 0 1 {name=l201 sig_type=std_logic lab=VDD}
N 2440 70 2440 90 {lab=SPC}
C {lab_wire.sym} 2440 82 0 1 {name=l24 sig_type=std_logic lab=SPC}
N 2440 120 2540 120 {lab=VDD}
C {lab_pin.sym} 2540 120 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 2440 150 2440 170 {lab=PC}
N 2440 170 2440 250 {lab=PC}
N 2440 250 2440 330 {lab=PC}
N 2440 250 2540 250 {lab=PC}
N 2440 170 2380 170 {lab=PC}
N 2380 170 2380 120 {lab=PC}
N 2380 120 2400 120 {lab=PC}
N 2400 360 2100 360 {lab=NB}
N 2440 360 2540 360 {lab=VSS}
C {lab_pin.sym} 2540 360 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 2440 390 2440 560 {lab=VSS}
T {Xspc: opens PC's diode in power-down,
when Xcpc holds PC at VSS; ~1 kohm on
(the old 50 kohm IR drop was PC's
80 ns pole at ss_3v0_m40)} 2300 -110 0 0 0.25 0.25 {layer=4}
T {Xppc: W/L = 3.4 at ~22 uA: a Vsg
0.3 V above the cascodes' (their
Vov plus the margin); body at VDD
as the cascode's; no resistor:
PC's impedance is 1/gm alone} 2580 140 0 0 0.25 0.25 {layer=4}
T {Xnpc: 1.8 n units on NB:
~22 uA, from the line as
Xpnc; PC carries 0.6 pF of
cascode gates: 3 x the old
current for a C/gm of ~7 ns} 2300 420 0 0 0.25 0.25 {layer=4}
N 1000 360 1000 740 {lab=NI}
N 1000 740 1080 740 {lab=NI}
N 1080 740 1080 980 {lab=NI}
N 1680 210 1680 760 {lab=PI}
N 1680 760 1600 760 {lab=PI}
N 1600 760 1600 1170 {lab=PI}
N 2040 270 1860 270 {lab=NB}
N 1860 270 1860 1360 {lab=NB}
N 1860 1360 80 1360 {lab=NB}
C {lab_wire.sym} 1040 1360 0 0 {name=l27 sig_type=std_logic lab=NB}
T {--- start-up injector (R8)
level-enabled by PD = 0, off once the core
runs above ~1/4 of its design current.
Y: a 1/4 copy of the NB line's current (the
core current / 4) against a ~0.8 uA p
reference. Core off: Y high; core above
~1/4: Y low. ENB = NAND(Y, PDB) drives a
p injector into NI, EN = not ENB an n
injector out of PI. The loop: NB (bottom
wire) -> Xns -> Y -> NAND -> ENB, EN ->
Xijp, Xijn -> NI, PI (wires up to the core).} -560 760 0 0 0.3 0.3 {layer=4}
N 160 800 900 800 {lab=VDD}
C {lab_pin.sym} 160 800 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 160 1300 1600 1300 {lab=VSS}
C {lab_pin.sym} 1600 1300 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 160 890 160 800 {lab=VDD}
N 120 920 100 920 {lab=VSS}
C {lab_pin.sym} 100 920 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 160 920 260 920 {lab=VDD}
C {lab_pin.sym} 260 920 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 160 950 160 1010 {lab=R1}
C {lab_wire.sym} 160 985 0 1 {name=l32 sig_type=std_logic lab=R1}
N 120 1040 100 1040 {lab=VSS}
C {lab_pin.sym} 100 1040 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 160 1040 260 1040 {lab=VDD}
C {lab_pin.sym} 260 1040 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 160 1070 160 1120 {lab=Y}
N 160 1120 160 1170 {lab=Y}
N 160 1120 320 1120 {lab=Y}
C {lab_wire.sym} 250 1120 0 0 {name=l35 sig_type=std_logic lab=Y}
N 80 1360 80 1200 {lab=NB}
N 80 1200 120 1200 {lab=NB}
N 160 1200 260 1200 {lab=VSS}
C {lab_pin.sym} 260 1200 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 160 1230 160 1300 {lab=VSS}
T {Xpr1, Xpr2: reference ~0.8 uA:
two L = 20 um (the kit's longest
model) in series, Vsg = VDD} -200 1040 0 0 0.25 0.25 {layer=4}
T {Xns: 1/4 n unit on NB:
3.75 uA at the design
current} -200 1140 0 0 0.25 0.25 {layer=4}
N 400 890 400 800 {lab=VDD}
N 400 920 500 920 {lab=VDD}
C {lab_pin.sym} 500 920 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 640 890 640 800 {lab=VDD}
N 600 920 580 920 {lab=PDB}
C {lab_pin.sym} 580 920 0 0 {name=l38 sig_type=std_logic lab=PDB}
N 640 920 740 920 {lab=VDD}
C {lab_pin.sym} 740 920 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 320 920 320 1080 {lab=Y}
N 320 1080 320 1120 {lab=Y}
N 320 920 360 920 {lab=Y}
N 320 1080 360 1080 {lab=Y}
N 400 950 400 1000 {lab=ENB}
N 400 1000 400 1050 {lab=ENB}
N 400 1000 640 1000 {lab=ENB}
N 640 950 640 1000 {lab=ENB}
N 640 1000 640 1060 {lab=ENB}
N 640 1060 820 1060 {lab=ENB}
N 820 1060 1220 1060 {lab=ENB}
C {lab_wire.sym} 1040 1060 0 0 {name=l40 sig_type=std_logic lab=ENB}
N 400 1080 500 1080 {lab=VSS}
C {lab_pin.sym} 500 1080 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 400 1110 400 1170 {lab=A1}
C {lab_wire.sym} 400 1145 0 1 {name=l42 sig_type=std_logic lab=A1}
N 360 1200 340 1200 {lab=PDB}
C {lab_pin.sym} 340 1200 0 0 {name=l43 sig_type=std_logic lab=PDB}
N 400 1200 500 1200 {lab=VSS}
C {lab_pin.sym} 500 1200 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 400 1230 400 1300 {lab=VSS}
T {Xa1..Xa4: NAND, small, so Y's load stays small} 360 1400 0 0 0.25 0.25 {layer=4}
N 900 890 900 800 {lab=VDD}
N 900 920 1000 920 {lab=VDD}
C {lab_pin.sym} 1000 920 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 820 1060 820 920 {lab=ENB}
N 820 920 860 920 {lab=ENB}
N 900 950 900 980 {lab=NI}
N 900 980 1080 980 {lab=NI}
C {lab_wire.sym} 1080 860 0 1 {name=l46 sig_type=std_logic lab=NI}
T {Xijp: injector into NI} 840 1120 0 0 0.25 0.25 {layer=4}
N 1240 800 1300 800 {lab=VDD}
C {lab_pin.sym} 1240 800 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1300 890 1300 800 {lab=VDD}
N 1300 920 1400 920 {lab=VDD}
C {lab_pin.sym} 1400 920 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 1220 920 1220 1060 {lab=ENB}
N 1220 1060 1220 1200 {lab=ENB}
N 1220 920 1260 920 {lab=ENB}
N 1220 1200 1260 1200 {lab=ENB}
N 1300 950 1300 1060 {lab=EN}
N 1300 1060 1300 1170 {lab=EN}
N 1300 1060 1520 1060 {lab=EN}
C {lab_wire.sym} 1460 1060 0 0 {name=l49 sig_type=std_logic lab=EN}
N 1520 1060 1520 1200 {lab=EN}
N 1520 1200 1560 1200 {lab=EN}
N 1300 1200 1400 1200 {lab=VSS}
C {lab_pin.sym} 1400 1200 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1300 1230 1300 1300 {lab=VSS}
T {Xb1, Xb2: EN = not ENB} 1200 1400 0 0 0.25 0.25 {layer=4}
N 1600 1200 1700 1200 {lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1600 1230 1600 1300 {lab=VSS}
C {lab_wire.sym} 1600 860 0 1 {name=l52 sig_type=std_logic lab=PI}
T {Xijn: injector out of PI} 1540 1400 0 0 0.25 0.25 {layer=4}
T {--- power-down: PDB = not PD at VDD levels; clamps on the lines
(gates at PD or PDB; off and leaking pA when enabled)} 1960 630 0 0 0.35 0.35 {layer=4}
N 1980 1060 2040 1060 {lab=PD}
N 2040 920 2040 1060 {lab=PD}
N 2040 1060 2040 1200 {lab=PD}
N 2040 920 2080 920 {lab=PD}
N 2040 1200 2080 1200 {lab=PD}
N 2120 800 2640 800 {lab=VDD}
C {lab_pin.sym} 2120 800 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 2120 1300 2640 1300 {lab=VSS}
C {lab_pin.sym} 2120 1300 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 2120 890 2120 800 {lab=VDD}
N 2120 920 2220 920 {lab=VDD}
C {lab_pin.sym} 2220 920 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 2120 950 2120 1060 {lab=PDB}
N 2120 1060 2120 1170 {lab=PDB}
N 2120 1060 2240 1060 {lab=PDB}
N 2120 1200 2220 1200 {lab=VSS}
C {lab_pin.sym} 2220 1200 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 2120 1230 2120 1300 {lab=VSS}
T {Xipd: drives three p clamp gates, Xsnc and the NAND: small
Xind: half the p width: threshold near mid-rail} 1960 1400 0 0 0.25 0.25 {layer=4}
N 2400 890 2400 800 {lab=VDD}
N 2360 920 2340 920 {lab=PDB}
C {lab_pin.sym} 2340 920 0 0 {name=l57 sig_type=std_logic lab=PDB}
N 2400 920 2500 920 {lab=VDD}
C {lab_pin.sym} 2500 920 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 2400 950 2400 990 {lab=PB}
N 2400 990 2460 990 {lab=PB}
C {lab_pin.sym} 2460 990 0 1 {name=l59 sig_type=std_logic lab=PB}
N 2600 920 2580 920 {lab=PD}
C {lab_pin.sym} 2580 920 0 0 {name=l60 sig_type=std_logic lab=PD}
N 2640 920 2740 920 {lab=VSS}
C {lab_pin.sym} 2740 920 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 890 0 1 {name=l62 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2640 950 0 1 {name=l202 sig_type=std_logic lab=VSS}
N 2400 1170 2400 1130 {lab=NB}
N 2400 1130 2460 1130 {lab=NB}
C {lab_pin.sym} 2460 1130 0 1 {name=l63 sig_type=std_logic lab=NB}
N 2360 1200 2340 1200 {lab=PD}
C {lab_pin.sym} 2340 1200 0 0 {name=l64 sig_type=std_logic lab=PD}
N 2400 1200 2500 1200 {lab=VSS}
C {lab_pin.sym} 2500 1200 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 2400 1230 2400 1300 {lab=VSS}
N 2600 1200 2580 1200 {lab=PDB}
C {lab_pin.sym} 2580 1200 0 0 {name=l67 sig_type=std_logic lab=PDB}
N 2640 1200 2740 1200 {lab=VDD}
C {lab_pin.sym} 2740 1200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 1170 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 1230 0 1 {name=l203 sig_type=std_logic lab=NC}
T {Xcpb: PB -> VDD, Xcnb: NB -> VSS
Xcpc: PC -> VSS, Xcnc: NC -> VDD
(cascodes park on, their mirror
devices off: no path)} 2340 1400 0 0 0.25 0.25 {layer=4}
T {--- estimated loads (the estimate rule, doc/estimates.md): wire-load and well-junction estimates, not devices of the cell; they go when the cell is drawn and extracted.
Wire: 0.15 fF per um of route (the architecture's ~0.1 fF/um on metal 1 or 2 over field, +50 % beside a neighbour); inside the cell 10 um of route per device
terminal on the net (gate, drain or source; bulk ties not counted; a resistor's two ends) = 1.5 fF per terminal, to VSS. VDD and VSS carry none; the port
nets count their terminals inside the cell only (the routes between cells are in the top). Well junctions: none, bias has no isolated well (p bodies at VDD,
n bodies at VSS). Under each capacitor: its net's terminals.} 0 1480 0 0 0.3 0.3 {layer=4}
C {capa.sym} 0 1680 0 0 {name=Cw_A1 m=1 value=3.0f}
N 0 1650 0 1620 {lab=A1}
C {lab_pin.sym} 0 1620 0 0 {name=l69 sig_type=std_logic lab=A1}
N 0 1710 0 1740 {lab=VSS}
C {lab_pin.sym} 0 1740 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire: 2 terminals
Xa3 s, Xa4 d} -40 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 170 1680 0 0 {name=Cw_EN m=1 value=4.5f}
N 170 1650 170 1620 {lab=EN}
C {lab_pin.sym} 170 1620 0 0 {name=l71 sig_type=std_logic lab=EN}
N 170 1710 170 1740 {lab=VSS}
C {lab_pin.sym} 170 1740 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire: 3 terminals
Xb1 d, Xb2 d,
Xijn g} 130 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 340 1680 0 0 {name=Cw_ENB m=1 value=9.0f}
N 340 1650 340 1620 {lab=ENB}
C {lab_pin.sym} 340 1620 0 0 {name=l73 sig_type=std_logic lab=ENB}
N 340 1710 340 1740 {lab=VSS}
C {lab_pin.sym} 340 1740 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire: 6 terminals
Xa1 d, Xa2 d, Xa3 d,
Xb1 g, Xb2 g, Xijp g} 300 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 510 1680 0 0 {name=Cw_NB m=1 value=9.0f}
N 510 1650 510 1620 {lab=NB}
C {lab_pin.sym} 510 1620 0 0 {name=l75 sig_type=std_logic lab=NB}
N 510 1710 510 1740 {lab=VSS}
C {lab_pin.sym} 510 1740 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire: 6 terminals
Xpnb d, Xdnb d g,
Xnpc g, Xns g, Xcnb d} 470 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 680 1680 0 0 {name=Cw_NC m=1 value=6.0f}
N 680 1650 680 1620 {lab=NC}
C {lab_pin.sym} 680 1620 0 0 {name=l77 sig_type=std_logic lab=NC}
N 680 1710 680 1740 {lab=VSS}
C {lab_pin.sym} 680 1740 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {wire: 4 terminals
Xpnc d, Xmnc d g,
Xcnc d} 640 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 850 1680 0 0 {name=Cw_NI m=1 value=10.5f}
N 850 1650 850 1620 {lab=NI}
C {lab_pin.sym} 850 1620 0 0 {name=l79 sig_type=std_logic lab=NI}
N 850 1710 850 1740 {lab=VSS}
C {lab_pin.sym} 850 1740 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {wire: 7 terminals
Xm1 d g, Xm2 g, Xp2 d,
Xnpb g, Xijp d, Xcni d} 810 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1020 1680 0 0 {name=Cw_PB m=1 value=7.5f}
N 1020 1650 1020 1620 {lab=PB}
C {lab_pin.sym} 1020 1620 0 0 {name=l81 sig_type=std_logic lab=PB}
N 1020 1710 1020 1740 {lab=VSS}
C {lab_pin.sym} 1020 1740 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {wire: 5 terminals
Xnpb d, Xdpb d g,
Xpnc g, Xcpb d} 980 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1190 1680 0 0 {name=Cw_PC m=1 value=6.0f}
N 1190 1650 1190 1620 {lab=PC}
C {lab_pin.sym} 1190 1620 0 0 {name=l83 sig_type=std_logic lab=PC}
N 1190 1710 1190 1740 {lab=VSS}
C {lab_pin.sym} 1190 1740 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {wire: 4 terminals
Xnpc d, Xppc d g,
Xcpc d} 1150 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1360 1680 0 0 {name=Cw_PD m=1 value=9.0f}
N 1360 1650 1360 1620 {lab=PD}
C {lab_pin.sym} 1360 1620 0 0 {name=l85 sig_type=std_logic lab=PD}
N 1360 1710 1360 1740 {lab=VSS}
C {lab_pin.sym} 1360 1740 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {wire: 6 terminals
Xipd g, Xind g, Xcni g,
Xcnb g, Xcpc g, Xspc g} 1320 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1530 1680 0 0 {name=Cw_PDB m=1 value=12.0f}
N 1530 1650 1530 1620 {lab=PDB}
C {lab_pin.sym} 1530 1620 0 0 {name=l87 sig_type=std_logic lab=PDB}
N 1530 1710 1530 1740 {lab=VSS}
C {lab_pin.sym} 1530 1740 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {wire: 8 terminals
Xipd d, Xind d, Xa2 g,
Xa4 g, Xcpi g, Xcpb g,
Xcnc g, Xsnc g} 1490 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1700 1680 0 0 {name=Cw_PI m=1 value=10.5f}
N 1700 1650 1700 1620 {lab=PI}
C {lab_pin.sym} 1700 1620 0 0 {name=l89 sig_type=std_logic lab=PI}
N 1700 1710 1700 1740 {lab=VSS}
C {lab_pin.sym} 1700 1740 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire: 7 terminals
Xm2 d, Xp1 d g, Xp2 g,
Xpnb g, Xijn d, Xcpi d} 1660 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1870 1680 0 0 {name=Cw_R1 m=1 value=3.0f}
N 1870 1650 1870 1620 {lab=R1}
C {lab_pin.sym} 1870 1620 0 0 {name=l91 sig_type=std_logic lab=R1}
N 1870 1710 1870 1740 {lab=VSS}
C {lab_pin.sym} 1870 1740 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire: 2 terminals
Xpr1 d, Xpr2 s} 1830 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 2040 1680 0 0 {name=Cw_S2 m=1 value=3.0f}
N 2040 1650 2040 1620 {lab=S2}
C {lab_pin.sym} 2040 1620 0 0 {name=l93 sig_type=std_logic lab=S2}
N 2040 1710 2040 1740 {lab=VSS}
C {lab_pin.sym} 2040 1740 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire: 2 terminals
Xm2 s, Xr1 end} 2000 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 2210 1680 0 0 {name=Cw_SNC m=1 value=3.0f}
N 2210 1650 2210 1620 {lab=SNC}
C {lab_pin.sym} 2210 1620 0 0 {name=l95 sig_type=std_logic lab=SNC}
N 2210 1710 2210 1740 {lab=VSS}
C {lab_pin.sym} 2210 1740 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire: 2 terminals
Xmnc s, Xsnc d} 2170 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 2380 1680 0 0 {name=Cw_SPC m=1 value=3.0f}
N 2380 1650 2380 1620 {lab=SPC}
C {lab_pin.sym} 2380 1620 0 0 {name=l97 sig_type=std_logic lab=SPC}
N 2380 1710 2380 1740 {lab=VSS}
C {lab_pin.sym} 2380 1740 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire: 2 terminals
Xppc s, Xspc d} 2340 1760 0 0 0.2 0.2 {layer=4}
C {capa.sym} 2550 1680 0 0 {name=Cw_Y m=1 value=6.0f}
N 2550 1650 2550 1620 {lab=Y}
C {lab_pin.sym} 2550 1620 0 0 {name=l99 sig_type=std_logic lab=Y}
N 2550 1710 2550 1740 {lab=VSS}
C {lab_pin.sym} 2550 1740 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire: 4 terminals
Xns d, Xpr2 d,
Xa1 g, Xa3 g} 2510 1760 0 0 0.2 0.2 {layer=4}
