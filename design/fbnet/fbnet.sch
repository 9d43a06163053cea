v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbnet: Rf, Rg1, Rg2 + complementary switch} 0 -300 0 0 0.7 0.7 {}
T {Closed loop: VOUT = VINP (1 + Rf/Rg); X is the amplifier's inverting input. GAIN4 = 0: Rg = Rg1 (gain +2); GAIN4 = 1: Rg = Rg1 || (Ron + Rg2) (gain +4).
Top: the network, OUT -> Rf -> X -> Rg1 to VREF, and X -> switch -> S -> Rg2 to VREF. Bottom: the switch's gate drive, GAIN4 -> two inverters -> RC -> gates.} 0 -240 0 0 0.35 0.35 {}
C {iopin.sym} 100 420 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 960 0 1 {name=p2 lab=VSS}
C {iopin.sym} 20 100 0 1 {name=p3 lab=OUT}
C {iopin.sym} 230 40 0 0 {name=p4 lab=X}
C {iopin.sym} 300 300 0 0 {name=p5 lab=VREF}
C {ipin.sym} 40 600 0 0 {name=p6 lab=GAIN4}
C {sky130_fd_pr/res_high_po.sym} 130 100 1 0 {name=RF[1:17] W=5.73 L=0.8 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 190 2 0 {name=RG1[1:17] W=5.73 L=0.8 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 470 100 1 0 {name=RG2[1:8] W=5.73 L=0.8 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 160 0 1 {name=SWN W=60 L=0.5 nf=3 mult=1 ad=11.6 as=11.6 pd=81.16 ps=81.16 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 160 2 1 {name=SWP W=120 L=0.5 nf=6 mult=1 ad=17.4 as=23.2 pd=121.74 ps=162.32 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 500 0 0 {name=I1P W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 700 0 0 {name=I1N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 720 0 0 {name=I2P W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 880 0 0 {name=I2N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/res_high_po.sym} 630 800 1 0 {name=RN[1:4] W=0.69 L=9.15 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 510 600 1 0 {name=RP[1:4] W=0.69 L=9.15 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 500 0 0 {name=CN W=10 L=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 380 0 0 {name=CP W=10 L=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 20 100 70 100 {lab=OUT}
C {lab_pin.sym} 100 100 0 0 {name=l50 sig_type=std_logic lab=OUT,NF[1:16]}
N 130 80 130 60 {lab=VSS}
C {lab_pin.sym} 130 60 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 190 100 230 100 {lab=X}
C {lab_pin.sym} 160 100 0 1 {name=l51 sig_type=std_logic lab=NF[1:16],X}
N 230 100 300 100 {lab=X}
N 230 100 230 40 {lab=X}
C {lab_pin.sym} 440 100 0 0 {name=l54 sig_type=std_logic lab=VREF,NG2[1:7]}
N 300 100 300 130 {lab=X}
C {lab_pin.sym} 300 160 0 1 {name=l52 sig_type=std_logic lab=X,NG1[1:16]}
N 320 190 360 190 {lab=VSS}
C {lab_pin.sym} 360 190 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 300 250 300 300 {lab=VREF}
C {lab_pin.sym} 300 220 0 1 {name=l53 sig_type=std_logic lab=NG1[1:16],VREF}
N 470 80 470 60 {lab=VSS}
C {lab_pin.sym} 470 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 530 100 620 100 {lab=S}
C {lab_pin.sym} 500 100 0 1 {name=l55 sig_type=std_logic lab=NG2[1:7],S}
N 620 100 880 100 {lab=S}
C {lab_wire.sym} 760 100 0 0 {name=l4 sig_type=std_logic lab=S}
N 620 100 620 130 {lab=S}
N 880 100 880 130 {lab=S}
N 620 160 750 160 {lab=VREF}
N 750 160 880 160 {lab=VREF}
C {lab_pin.sym} 750 160 0 0 {name=l60 sig_type=std_logic lab=VREF}
N 620 190 620 240 {lab=VREF}
N 620 240 750 240 {lab=X}
N 750 240 880 240 {lab=X}
N 880 240 880 190 {lab=VREF}
N 750 240 750 280 {lab=X}
C {lab_pin.sym} 750 280 0 0 {name=l5 sig_type=std_logic lab=X}
N 580 160 560 160 {lab=GP}
N 560 160 560 380 {lab=GP}
N 560 380 560 600 {lab=GP}
C {lab_wire.sym} 560 270 0 0 {name=l6 sig_type=std_logic lab=GP}
N 920 160 940 160 {lab=GN}
N 940 160 940 500 {lab=GN}
N 940 500 940 800 {lab=GN}
C {lab_wire.sym} 940 650 0 1 {name=l7 sig_type=std_logic lab=GN}
T {One unit for the whole network: res_high_po W = 5.73, L = 0.8 um,
118.6 ohm at tt (the widest poly: the fewest squares for 17 units).
RF: 17 units in series, Rf = 2.02 kohm; with Cz it sets the
bandwidth, BW = 1 / (2 pi Cz (Rf + G Rx))} 0 -90 0 0 0.25 0.25 {layer=4}
T {RG1: 17 units, Rg1 = Rf:
gain +2 as a ratio of counts} 330 230 0 0 0.25 0.25 {layer=4}
T {RG2: 8 units from S to VREF, not 8.5: the switch's Ron
(1.9 to 3.1 % of Rg1 over the corners) stands for the other
0.5 unit: gain4 / gain2 = 1 + 1 / (16/17 + 2 Ron / Rg1),
1.998 to 2.023 over the corners (design notes, note 31)} 400 -100 0 0 0.25 0.25 {layer=4}
T {SWP, SWN: complementary switch, bodies at VREF (R6), in 20 um
fingers as drawn (nf 3 and 6: the model reads a finger's width):
SWN in an isolated p-well, SWP in its own n-well. Its
Ron (48 ohm at tt, 31 to 72 ohm over the corners) is
part of Rg2's leg, the half unit that RG2 leaves out.
On X's side of Rg2: open at +2, it leaves Rg2's units and
S off X (their 100 fF behind Rg2 lifted gain +2 above
100 MHz: design notes, note 32)} 740 -150 0 0 0.25 0.25 {layer=4}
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
N 360 600 450 600 {lab=G4B}
C {lab_pin.sym} 480 600 0 0 {name=l58 sig_type=std_logic lab=G4B,NP[1:3]}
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
N 420 800 570 800 {lab=G4}
C {lab_pin.sym} 600 800 0 0 {name=l56 sig_type=std_logic lab=G4,NN[1:3]}
C {lab_wire.sym} 530 800 0 0 {name=l13 sig_type=std_logic lab=G4}
N 420 880 520 880 {lab=VSS}
C {lab_pin.sym} 520 880 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 420 910 420 960 {lab=VSS}
N 690 800 940 800 {lab=GN}
C {lab_pin.sym} 660 800 0 1 {name=l57 sig_type=std_logic lab=NN[1:3],GN}
N 630 780 630 760 {lab=VSS}
C {lab_pin.sym} 630 760 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l59 sig_type=std_logic lab=NP[1:3],GP}
N 510 580 510 560 {lab=VSS}
C {lab_pin.sym} 510 560 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {I1P, I1N, I2P, I2N: GAIN4 -> G4B -> G4 at
VDD levels; n at half the p width:
threshold near mid-rail} 20 1000 0 0 0.25 0.25 {layer=4}
T {RP, CP and RN, CN: an RC of ~15 ns on each switch
gate (R6: 10 to 20 ns), so that a GAIN4 edge while
enabled settles within 100 ns; CP, CN are MOS
capacitors W = L = 10 um. RN, RP: 4 units of
W = 0.69, L = 9.15 um in series, 19.4 kohm at tt
(as one 40 um strip), folded to a row's height} 560 1000 0 0 0.25 0.25 {layer=4}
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
T {Drawn (layout/fbnet.tcl): the extraction carries the cell's wire and well capacitance; the deep n-well's
diode to the substrate (ps2dn) stands beside the fbnet instance in design/texor.spice.} 0 1160 0 0 0.3 0.3 {layer=4}
