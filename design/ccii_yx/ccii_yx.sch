v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii_yx: translinear class-AB Y-to-X follower with shunt feedback} 0 -460 0 0 0.7 0.7 {}
T {Translinear loop G -> A -> X -> B -> G: Vsg(MLP) + Vgs(MLN) = Vgs(MXN) + Vsg(MXP) sets the X output devices' quiescent current from the level shifters'.
Shunt loop: X -> like pair (M2 against M1 at Y) -> cascoded p mirror -> G -> level shifters -> output devices -> X (bottom wire back to M2): it holds X at Y
and lowers Rx. Every n device of the two loops and of the like pair sits in an isolated p-well with its body at its own source, every p device of the
translinear loop in its own n-well (R1). Output devices' drains: DRP (n device) and DRN (p device) to ccii_z.} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 160 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 200 720 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 420 0 0 {name=p3 lab=Y}
C {iopin.sym} 1840 400 0 0 {name=p4 lab=X}
C {opin.sym} 1640 60 0 0 {name=p5 lab=DRP}
C {opin.sym} 1640 690 0 0 {name=p6 lab=DRN}
C {ipin.sym} 2200 -200 0 0 {name=p7 lab=NB}
C {ipin.sym} 2200 -160 0 0 {name=p8 lab=PB}
C {ipin.sym} 2200 -120 0 0 {name=p9 lab=PC}
C {ipin.sym} 2200 -80 0 0 {name=p10 lab=PD}
C {ipin.sym} 2200 -40 0 0 {name=p11 lab=PDB}
T {bias lines and power-down} 2140 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 600 0 0 {name=MT W=36 L=1 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 420 0 0 {name=M1 W=40 L=2 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 420 0 1 {name=M2 W=40 L=2 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 120 0 1 {name=M3 W=80 L=1 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 120 0 0 {name=M4 W=80 L=1 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 260 0 1 {name=M3C W=80 L=0.75 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 260 0 0 {name=M4C W=80 L=0.75 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 120 0 0 {name=MIA W=42 L=1 nf=1 mult=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 260 0 0 {name=MLP W=36 L=0.5 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 460 0 0 {name=MLN W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 620 0 0 {name=MIB W=24 L=0.75 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 260 0 0 {name=MXN W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 460 0 0 {name=MXP W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 260 0 0 {name=SA W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 460 0 0 {name=SB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 420 0 0 {name=SG W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 160 0 1160 0 {lab=VDD}
N 200 720 500 720 {lab=VSS}
T {--- shunt stage: like pair, cascoded p mirror, output G} 0 -180 0 0 0.4 0.4 {layer=4}
N 300 90 300 0 {lab=VDD}
N 300 120 200 120 {lab=VDD}
C {lab_pin.sym} 200 120 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 700 90 700 0 {lab=VDD}
N 700 120 800 120 {lab=VDD}
C {lab_pin.sym} 800 120 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 340 120 500 120 {lab=D1}
N 500 120 660 120 {lab=D1}
N 300 150 300 220 {lab=E1}
N 300 220 300 230 {lab=E1}
C {lab_wire.sym} 300 195 0 0 {name=l3 sig_type=std_logic lab=E1}
N 700 150 700 230 {lab=E2}
C {lab_wire.sym} 700 195 0 1 {name=l4 sig_type=std_logic lab=E2}
N 340 260 360 260 {lab=PC}
C {lab_pin.sym} 360 260 0 1 {name=l5 sig_type=std_logic lab=PC}
N 300 260 200 260 {lab=VDD}
C {lab_pin.sym} 200 260 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 660 260 640 260 {lab=PC}
C {lab_pin.sym} 640 260 0 0 {name=l7 sig_type=std_logic lab=PC}
N 700 260 800 260 {lab=VDD}
C {lab_pin.sym} 800 260 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 300 290 300 340 {lab=D1}
N 300 340 300 390 {lab=D1}
N 300 340 500 340 {lab=D1}
N 500 340 500 190 {lab=D1}
N 500 190 500 120 {lab=D1}
C {lab_wire.sym} 400 340 0 0 {name=l9 sig_type=std_logic lab=D1}
N 700 290 700 320 {lab=G}
N 700 320 700 390 {lab=G}
N 700 320 880 320 {lab=G}
C {lab_wire.sym} 990 320 0 0 {name=l10 sig_type=std_logic lab=G}
N 100 420 260 420 {lab=Y}
N 300 420 420 420 {lab=T}
N 420 420 420 500 {lab=T}
N 700 420 580 420 {lab=T}
N 580 420 580 500 {lab=T}
N 300 450 300 500 {lab=T}
N 300 500 360 500 {lab=T}
N 360 500 420 500 {lab=T}
N 420 500 500 500 {lab=T}
N 500 500 580 500 {lab=T}
N 580 500 700 500 {lab=T}
N 700 500 700 450 {lab=T}
N 500 500 500 570 {lab=T}
C {lab_wire.sym} 660 500 0 0 {name=l11 sig_type=std_logic lab=T}
N 460 600 440 600 {lab=NB}
C {lab_pin.sym} 440 600 0 0 {name=l12 sig_type=std_logic lab=NB}
N 500 600 600 600 {lab=VSS}
C {lab_pin.sym} 600 600 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 500 630 500 720 {lab=VSS}
T {M1, M2: like pair in one isolated p-well, body at the tail T;
L = 2 um so that the pair's offset stays small (design notes,
note 3), W L = 80 um^2 >= 11 um^2 (sigma <= 3.5 mV)} -20 760 0 0 0.25 0.25 {layer=4}
T {MT: tail from NB, 9 n units:
117 uA at tt (10 -> 9 for power
at 3 sigma, note 41)} 520 650 0 0 0.25 0.25 {layer=4}
T {M3, M4 with the low-voltage cascodes M3C, M4C (gates at PC): equal Vsd
on M3 and M4, high impedance at G. M3C, M4C at W = 80, L = 0.75 (was 60 / 1): Vsg 55 mV
lower, so M3, M4 keep 0.22 V of Vsd at ss_3v0_m40, 90 mV over vdsat (swing row, note 26), with
no more gate area on PC (wider L = 1 cascodes slowed PC, design notes, note 35). A plain mirror gave 38.7 dB of
loop gain and 3.5 to 6.6 mV of offset; with the cascode 55 dB, X within
1.2 mV of Y at tt (design notes, note 3)} -20 -120 0 0 0.25 0.25 {layer=4}
N 740 420 760 420 {lab=X}
N 760 420 760 480 {lab=X}
N 760 480 760 800 {lab=X}
N 760 800 1760 800 {lab=X}
C {lab_wire.sym} 1200 800 0 0 {name=l14 sig_type=std_logic lab=X}
N 880 390 880 320 {lab=G}
N 840 420 820 420 {lab=PD}
C {lab_pin.sym} 820 420 0 0 {name=l15 sig_type=std_logic lab=PD}
N 880 420 980 420 {lab=VSS}
C {lab_pin.sym} 980 420 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 880 450 880 480 {lab=X}
N 880 480 760 480 {lab=X}
T {SG: power-down,
G parks at X (R9)} 820 500 0 0 0.25 0.25 {layer=4}
T {--- level shifters, 58 uA each at tt:
buffer G onto the output gates A and B} 880 -200 0 0 0.4 0.4 {layer=4}
N 1160 90 1160 0 {lab=VDD}
N 1120 120 1100 120 {lab=PB}
C {lab_pin.sym} 1100 120 0 0 {name=l17 sig_type=std_logic lab=PB}
N 1160 120 1260 120 {lab=VDD}
C {lab_pin.sym} 1260 120 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1160 150 1160 190 {lab=A}
N 1160 190 1160 230 {lab=A}
N 1160 190 1240 190 {lab=A}
N 1240 190 1360 190 {lab=A}
N 1360 190 1540 190 {lab=A}
C {lab_wire.sym} 1460 190 0 0 {name=l19 sig_type=std_logic lab=A}
N 1540 190 1540 260 {lab=A}
N 1540 260 1560 260 {lab=A}
N 1160 260 1240 260 {lab=A}
N 1240 260 1240 190 {lab=A}
N 1160 290 1160 310 {lab=BD}
C {lab_pin.sym} 1160 310 0 0 {name=l20 sig_type=std_logic lab=BD}
N 1060 260 1060 320 {lab=G}
N 1060 320 1060 460 {lab=G}
N 1060 260 1120 260 {lab=G}
N 1060 460 1120 460 {lab=G}
N 1160 430 1160 410 {lab=VDD}
C {lab_pin.sym} 1160 410 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 1160 460 1240 460 {lab=B}
N 1240 460 1240 540 {lab=B}
N 1160 490 1160 540 {lab=B}
N 1160 540 1160 590 {lab=B}
N 1160 540 1240 540 {lab=B}
N 1240 540 1360 540 {lab=B}
N 1360 540 1540 540 {lab=B}
C {lab_wire.sym} 1460 540 0 0 {name=l22 sig_type=std_logic lab=B}
N 1540 540 1540 460 {lab=B}
N 1540 460 1560 460 {lab=B}
N 1120 620 1100 620 {lab=BD}
C {lab_pin.sym} 1100 620 0 0 {name=l23 sig_type=std_logic lab=BD}
N 1160 620 1260 620 {lab=VSS}
C {lab_pin.sym} 1260 620 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1160 650 1160 680 {lab=VSS}
C {lab_pin.sym} 1160 680 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {MIA: p source on PB, W = 42: 58 uA into A at tt (notes 17,
18; 60 -> 56 with MLP's drain on BD, note 26; 56 -> 52 for
power over mismatch, note 34; 52 -> 42 for power at 3 sigma,
note 41: X quiescent 70 uA at tt)
MLP: p follower G -> A, own n-well at A (R1); its drain
current feeds MBD, B sink's diode (note 26)} 880 -120 0 0 0.25 0.25 {layer=4}
T {MLN: n follower G -> B, isolated
p-well at B (R1)
MIB: B sink, 58 uA out of B at tt, gate on BD (MBD's diode),
W = 24, L = 0.75: scaled with MIA's current (30 -> 24, note 41),
same current density; B sits 0.15 V above VSS at X = VREF - 0.15 V
at ss_3v0_m40, and the swing row's least margin stays elsewhere
(note 26; was W = 20, L = 1 on NB: 24 mV); less capacitance on B
and BD gives the shunt loop about 0.3 deg} 840 700 0 0 0.25 0.25 {layer=4}
N 1360 230 1360 190 {lab=A}
N 1320 260 1300 260 {lab=PD}
C {lab_pin.sym} 1300 260 0 0 {name=l26 sig_type=std_logic lab=PD}
N 1360 260 1440 260 {lab=VSS}
C {lab_pin.sym} 1440 260 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1360 290 1360 360 {lab=X}
N 1360 430 1360 360 {lab=X}
N 1320 460 1300 460 {lab=PDB}
C {lab_pin.sym} 1300 460 0 0 {name=l28 sig_type=std_logic lab=PDB}
N 1360 460 1440 460 {lab=VDD}
C {lab_pin.sym} 1440 460 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1360 490 1360 540 {lab=B}
N 1360 360 1600 360 {lab=X}
T {SA, SB: power-down, A and B
park at X: output devices off at
Vgs = 0 (R9)} 1280 -40 0 0 0.25 0.25 {layer=4}
T {--- X output devices} 1560 -180 0 0 0.4 0.4 {layer=4}
N 1600 230 1600 60 {lab=DRP}
N 1600 60 1640 60 {lab=DRP}
N 1600 290 1600 360 {lab=X}
N 1600 360 1600 400 {lab=X}
N 1600 400 1600 430 {lab=X}
N 1600 260 1680 260 {lab=X}
N 1680 260 1680 400 {lab=X}
N 1600 460 1700 460 {lab=X}
N 1700 460 1700 400 {lab=X}
N 1600 400 1680 400 {lab=X}
N 1680 400 1700 400 {lab=X}
N 1700 400 1760 400 {lab=X}
N 1760 400 1840 400 {lab=X}
N 1760 400 1760 800 {lab=X}
N 1600 490 1600 690 {lab=DRN}
N 1600 690 1640 690 {lab=DRN}
T {MXN, MXP: 92 uA quiescent at tt, set by the translinear
loop from the shifters' currents (Rx without the loop ~ 1/(gmn + gmp)); bodies at X (R1):
MXN in an isolated p-well, MXP in its own n-well} 1560 -120 0 0 0.25 0.25 {layer=4}
T {The deep n-wells under the isolated p-wells
(R1) meet the substrate in a junction that
Magic extracts as capacitance only: its kit
diode stands in design/texor.spice (xddn_yx)} 1900 660 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 560 0 0 {name=CT model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 360 500 360 530 {lab=T}
N 360 590 360 640 {lab=VSS}
C {lab_pin.sym} 360 640 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {CT: 15 x 15 um MIM, 0.46 pF on the tail T
(top plate T, bottom plate on the quiet side,
VSS). Above ~100 MHz it holds T, so M2 alone
drives G with the pair's whole gm and the
mirror's pole leaves the shunt loop: +9 deg
of phase margin (design notes, note 17)} -80 545 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 270 2 0 {name=CC model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
N 960 300 960 320 {lab=G}
N 880 320 960 320 {lab=G}
N 960 320 1060 320 {lab=G}
N 960 240 960 220 {lab=VSS}
C {lab_pin.sym} 960 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {CC: 4.5 x 4.5 um MIM, about
44 fF on G (top plate G, bottom
plate VSS): sets the shunt
loop's crossover at 200 to
300 MHz, below the poles of
A, B and X (notes 17, 18; 3.5
-> 4.5 um: +1 deg for B's
wider sink, note 26)} 850 120 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 190 0 1 {name=M3T W=2 L=2.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 440 190 500 190 {lab=D1}
N 400 220 300 220 {lab=E1}
N 400 160 400 140 {lab=VDD}
C {lab_pin.sym} 400 140 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 400 190 380 190 {lab=VDD}
C {lab_pin.sym} 380 190 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {M3T: 2 / 2.5 in parallel with M3 (1 %):
nulls the unlike term at tt, the pair's
drains sitting at D1 and G (architecture,
section 3: systematic offset; note 18).
L = 2.5 um: at 0.8 / 1 its narrow channel
left it 13 mV from triode (note 26)} 820 40 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=MBD W=24 L=0.75 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 2020 270 2020 250 {lab=BD}
C {lab_pin.sym} 2020 250 0 1 {name=l36 sig_type=std_logic lab=BD}
N 1980 300 1960 300 {lab=BD}
C {lab_pin.sym} 1960 300 0 0 {name=l37 sig_type=std_logic lab=BD}
N 2020 330 2020 350 {lab=VSS}
C {lab_pin.sym} 2020 350 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 2020 300 2060 300 {lab=VSS}
C {lab_pin.sym} 2060 300 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 480 0 0 {name=SN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 2020 450 2020 430 {lab=BD}
C {lab_pin.sym} 2020 430 0 1 {name=l40 sig_type=std_logic lab=BD}
N 1980 480 1960 480 {lab=PD}
C {lab_pin.sym} 1960 480 0 0 {name=l41 sig_type=std_logic lab=PD}
N 2020 510 2020 530 {lab=VSS}
C {lab_pin.sym} 2020 530 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 2020 480 2060 480 {lab=VSS}
C {lab_pin.sym} 2060 480 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {MBD: B sink's diode, = MIB (6 x 4 um,
interdigitated), fed by MLP's drain current
(MIA's): B's sink costs no current of its own
and runs at 0.63 of its old vdsat (note 26).
L = 0.75: at L = 0.5 the copy falls 30 % over
B's swing; at L = 1 it needs twice the width.
SN: power-down, BD -> VSS (MIB off)} 2160 250 0 0 0.25 0.25 {layer=4}
