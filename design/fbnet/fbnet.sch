v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbnet: Rf, Rg1, Rg2 + complementary switch} 0 -300 0 0 0.7 0.7 {}
T {Closed loop: VOUT = VINP (1 + Rf/Rg); X is the amplifier's inverting input. GAIN4 = 0: Rg = Rg1 (gain +2); GAIN4 = 1: Rg = Rg1 || (Rg2 + Ron) (gain +4).
Top: the network, OUT -> Rf -> X -> Rg1 to VREF, and Rg2 -> S -> switch to VREF. Bottom: the switch's gate drive, GAIN4 -> two inverters -> RC -> gates.} 0 -240 0 0 0.35 0.35 {}
C {iopin.sym} 100 420 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 960 0 1 {name=p2 lab=VSS}
C {iopin.sym} 20 100 0 1 {name=p3 lab=OUT}
C {iopin.sym} 230 40 0 0 {name=p4 lab=X}
C {iopin.sym} 300 300 0 0 {name=p5 lab=VREF}
C {ipin.sym} 40 600 0 0 {name=p6 lab=GAIN4}
C {sky130_fd_pr/res_high_po.sym} 130 100 1 0 {name=RF W=1.41 L=7.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 190 2 0 {name=RG1 W=1.41 L=7.5 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 470 100 1 0 {name=RG2 W=1.41 L=2.93 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 160 0 1 {name=SWN W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 160 2 1 {name=SWP W=120 L=0.5 nf=1 mult=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 500 0 0 {name=I1P W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 700 0 0 {name=I1N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 720 0 0 {name=I2P W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 880 0 0 {name=I2N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/res_high_po.sym} 630 800 1 0 {name=RN W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 510 600 1 0 {name=RP W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 500 0 0 {name=CN W=10 L=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 380 0 0 {name=CP W=10 L=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/diode.sym} 1240 160 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=220 perim=64 spiceprefix=X}
N 20 100 100 100 {lab=OUT}
N 130 80 130 60 {lab=VSS}
C {lab_pin.sym} 130 60 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 160 100 230 100 {lab=X}
N 230 100 300 100 {lab=X}
N 230 100 230 40 {lab=X}
N 300 100 440 100 {lab=X}
N 300 100 300 160 {lab=X}
N 320 190 360 190 {lab=VSS}
C {lab_pin.sym} 360 190 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 300 220 300 300 {lab=VREF}
N 470 80 470 60 {lab=VSS}
C {lab_pin.sym} 470 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 500 100 620 100 {lab=S}
N 620 100 880 100 {lab=S}
C {lab_wire.sym} 760 100 0 0 {name=l4 sig_type=std_logic lab=S}
N 620 100 620 130 {lab=S}
N 880 100 880 130 {lab=S}
N 620 160 750 160 {lab=VREF}
N 750 160 880 160 {lab=VREF}
N 750 160 750 240 {lab=VREF}
N 620 190 620 240 {lab=VREF}
N 620 240 750 240 {lab=VREF}
N 750 240 880 240 {lab=VREF}
N 880 240 880 190 {lab=VREF}
N 750 240 750 280 {lab=VREF}
C {lab_pin.sym} 750 280 0 0 {name=l5 sig_type=std_logic lab=VREF}
N 580 160 560 160 {lab=GP}
N 560 160 560 380 {lab=GP}
N 560 380 560 600 {lab=GP}
C {lab_wire.sym} 560 270 0 0 {name=l6 sig_type=std_logic lab=GP}
N 920 160 940 160 {lab=GN}
N 940 160 940 500 {lab=GN}
N 940 500 940 800 {lab=GN}
C {lab_wire.sym} 940 650 0 1 {name=l7 sig_type=std_logic lab=GN}
T {RF: Rf = 2.0 kohm; with Cz it sets the
bandwidth, BW = 1 / (2 pi Cz (Rf + G Rx))} 0 -60 0 0 0.25 0.25 {layer=4}
T {RG1: Rg1 = Rf:
gain +2} 330 230 0 0 0.25 0.25 {layer=4}
T {RG2: L = 2.93 um, so that Rg2 + Ron
= Rg1 / 2 (design notes, note 4):
gain4 / gain2 = 2.007 at tt} 400 -70 0 0 0.25 0.25 {layer=4}
T {SWP, SWN: complementary switch, bodies at VREF (R6):
SWN in an isolated p-well, SWP in its own n-well. Its
Ron (47 ohm at tt, design notes, note 4) is part of
Rg2's leg, trimmed at tt} 740 -120 0 0 0.25 0.25 {layer=4}
N 120 500 120 600 {lab=GAIN4}
N 120 600 120 700 {lab=GAIN4}
N 40 600 120 600 {lab=GAIN4}
N 120 500 160 500 {lab=GAIN4}
N 120 700 160 700 {lab=GAIN4}
N 100 420 200 420 {lab=VDD}
N 200 470 200 420 {lab=VDD}
N 200 500 300 500 {lab=VDD}
C {lab_pin.sym} 300 500 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 200 530 200 600 {lab=G4B}
N 200 600 200 670 {lab=G4B}
N 200 600 360 600 {lab=G4B}
N 360 600 480 600 {lab=G4B}
C {lab_wire.sym} 300 600 0 0 {name=l9 sig_type=std_logic lab=G4B}
N 200 700 300 700 {lab=VSS}
C {lab_pin.sym} 300 700 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 200 730 200 960 {lab=VSS}
N 100 960 420 960 {lab=VSS}
N 360 600 360 720 {lab=G4B}
N 360 720 360 880 {lab=G4B}
N 360 720 380 720 {lab=G4B}
N 360 880 380 880 {lab=G4B}
N 420 690 420 660 {lab=VDD}
C {lab_pin.sym} 420 660 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 420 720 520 720 {lab=VDD}
C {lab_pin.sym} 520 720 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 420 750 420 800 {lab=G4}
N 420 800 420 850 {lab=G4}
N 420 800 600 800 {lab=G4}
C {lab_wire.sym} 530 800 0 0 {name=l13 sig_type=std_logic lab=G4}
N 420 880 520 880 {lab=VSS}
C {lab_pin.sym} 520 880 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 420 910 420 960 {lab=VSS}
N 660 800 940 800 {lab=GN}
N 630 780 630 760 {lab=VSS}
C {lab_pin.sym} 630 760 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 540 600 560 600 {lab=GP}
N 510 580 510 560 {lab=VSS}
C {lab_pin.sym} 510 560 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {I1P, I1N, I2P, I2N: GAIN4 -> G4B -> G4 at
VDD levels; n at half the p width:
threshold near mid-rail} 20 1000 0 0 0.25 0.25 {layer=4}
T {RP, CP and RN, CN: an RC of ~15 ns on each switch
gate (R6: 10 to 20 ns), so that a GAIN4 edge while
enabled settles within 100 ns; CP, CN are MOS
capacitors W = L = 10 um} 560 1000 0 0 0.25 0.25 {layer=4}
N 640 380 560 380 {lab=GP}
N 680 350 680 330 {lab=VDD}
N 680 330 780 330 {lab=VDD}
N 780 330 780 380 {lab=VDD}
N 780 380 780 430 {lab=VDD}
N 780 430 680 430 {lab=VDD}
N 680 430 680 410 {lab=VDD}
N 680 380 780 380 {lab=VDD}
C {lab_pin.sym} 780 330 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 1020 500 940 500 {lab=GN}
N 1060 470 1060 450 {lab=VSS}
N 1060 450 1160 450 {lab=VSS}
N 1160 450 1160 500 {lab=VSS}
N 1160 500 1160 550 {lab=VSS}
N 1160 550 1060 550 {lab=VSS}
N 1060 550 1060 530 {lab=VSS}
N 1060 500 1160 500 {lab=VSS}
C {lab_pin.sym} 1160 550 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 1240 130 1240 100 {lab=VDD}
C {lab_pin.sym} 1240 100 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1240 190 1240 220 {lab=VSS}
C {lab_pin.sym} 1240 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {DDN: deep n-well under SWN's isolated
p-well (R6), to substrate (the kit's
ps2dn diode, 220 um^2, 64 um)} 1220 250 0 0 0.25 0.25 {layer=4}
T {--- estimated loads (issue 6, item 1): wire-load and well-junction estimates, not devices of the cell; they go when the cell is drawn and extracted.
Wire: 0.15 fF per um of route (the architecture's ~0.1 fF/um on metal 1 or 2 over field, +50 % beside a neighbour); inside the cell 10 um of route per device
terminal on the net (gate, drain or source; bulk ties not counted; a resistor's two ends) = 1.5 fF per terminal, to VSS. VDD and VSS carry none; the port
nets count their terminals inside the cell only (the routes between cells are in the top).
Wells, as linear capacitors (the kit's p-well diode model stops transients in ngspice 45): each device folded into nf = ceil(W / 10 um) fingers of w = W / nf;
well (w + 3 um) x (nf L + (nf + 1) 0.6 um + 3 um); C = cj A / (1 + Vr/pb)^mj + cjsw P / (1 + Vr/php)^mjsw at the tt operating point of 2026-12-24.} 0 1160 0 0 0.3 0.3 {layer=4}
C {capa.sym} 40 1420 0 0 {name=Cpw_VREF m=1 value=44.7f}
N 40 1390 40 1360 {lab=VREF}
C {lab_pin.sym} 40 1360 0 0 {name=l21 sig_type=std_logic lab=VREF}
N 40 1450 40 1480 {lab=VDD}
C {lab_pin.sym} 40 1480 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {p-well of SWN (W 60, L 0.5: nf 6, w 10 um;
well 13 x 10.2 um: A 132.6 um^2, P 46.4 um) to
the deep n-well at VDD, Vr 1.65 V; kit tt cj 0.3824
fF/um^2, mj 0.340, pb 0.588 V, cjsw 0.374 fF/um,
mjsw 0.234, php 0.535 V} 0 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 440 1420 0 0 {name=Cnw_VREF m=1 value=35.1f}
N 440 1390 440 1360 {lab=VREF}
C {lab_pin.sym} 440 1360 0 0 {name=l23 sig_type=std_logic lab=VREF}
N 440 1450 440 1480 {lab=VSS}
C {lab_pin.sym} 440 1480 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {n-well of SWP (W 120, L 0.5: nf 12, w 10 um;
well 13 x 16.8 um: A 218.4 um^2, P 59.6 um) to
the substrate, Vr 1.65 V; cj 0.090 fF/um^2, mj
0.451, pb 0.535 V, cjsw 0.582 fF/um, mjsw 0.243,
php 0.535 V} 400 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 840 1420 0 0 {name=Cw_VREF m=1 value=4.5f}
N 840 1390 840 1360 {lab=VREF}
C {lab_pin.sym} 840 1360 0 0 {name=l25 sig_type=std_logic lab=VREF}
N 840 1450 840 1480 {lab=VSS}
C {lab_pin.sym} 840 1480 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {wire: 3 terminals
RG1 end, SWN s,
SWP s} 800 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1010 1420 0 0 {name=Cw_G4 m=1 value=4.5f}
N 1010 1390 1010 1360 {lab=G4}
C {lab_pin.sym} 1010 1360 0 0 {name=l27 sig_type=std_logic lab=G4}
N 1010 1450 1010 1480 {lab=VSS}
C {lab_pin.sym} 1010 1480 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {wire: 3 terminals
I2P d, I2N d,
RN end} 970 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1180 1420 0 0 {name=Cw_G4B m=1 value=7.5f}
N 1180 1390 1180 1360 {lab=G4B}
C {lab_pin.sym} 1180 1360 0 0 {name=l29 sig_type=std_logic lab=G4B}
N 1180 1450 1180 1480 {lab=VSS}
C {lab_pin.sym} 1180 1480 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {wire: 5 terminals
I1P d, I1N d, I2P g,
I2N g, RP end} 1140 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1350 1420 0 0 {name=Cw_GAIN4 m=1 value=3.0f}
N 1350 1390 1350 1360 {lab=GAIN4}
C {lab_pin.sym} 1350 1360 0 0 {name=l31 sig_type=std_logic lab=GAIN4}
N 1350 1450 1350 1480 {lab=VSS}
C {lab_pin.sym} 1350 1480 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {wire: 2 terminals
I1P g, I1N g} 1310 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1520 1420 0 0 {name=Cw_GN m=1 value=4.5f}
N 1520 1390 1520 1360 {lab=GN}
C {lab_pin.sym} 1520 1360 0 0 {name=l33 sig_type=std_logic lab=GN}
N 1520 1450 1520 1480 {lab=VSS}
C {lab_pin.sym} 1520 1480 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {wire: 3 terminals
SWN g, RN end,
CN g} 1480 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1690 1420 0 0 {name=Cw_GP m=1 value=4.5f}
N 1690 1390 1690 1360 {lab=GP}
C {lab_pin.sym} 1690 1360 0 0 {name=l35 sig_type=std_logic lab=GP}
N 1690 1450 1690 1480 {lab=VSS}
C {lab_pin.sym} 1690 1480 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {wire: 3 terminals
SWP g, RP end,
CP g} 1650 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1860 1420 0 0 {name=Cw_OUT m=1 value=1.5f}
N 1860 1390 1860 1360 {lab=OUT}
C {lab_pin.sym} 1860 1360 0 0 {name=l37 sig_type=std_logic lab=OUT}
N 1860 1450 1860 1480 {lab=VSS}
C {lab_pin.sym} 1860 1480 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {wire: 1 terminal
RF end} 1820 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 2030 1420 0 0 {name=Cw_S m=1 value=4.5f}
N 2030 1390 2030 1360 {lab=S}
C {lab_pin.sym} 2030 1360 0 0 {name=l39 sig_type=std_logic lab=S}
N 2030 1450 2030 1480 {lab=VSS}
C {lab_pin.sym} 2030 1480 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {wire: 3 terminals
RG2 end, SWN d,
SWP d} 1990 1500 0 0 0.2 0.2 {layer=4}
C {capa.sym} 2200 1420 0 0 {name=Cw_X m=1 value=4.5f}
N 2200 1390 2200 1360 {lab=X}
C {lab_pin.sym} 2200 1360 0 0 {name=l41 sig_type=std_logic lab=X}
N 2200 1450 2200 1480 {lab=VSS}
C {lab_pin.sym} 2200 1480 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {wire: 3 terminals
RF end, RG1 end,
RG2 end} 2160 1500 0 0 0.2 0.2 {layer=4}
