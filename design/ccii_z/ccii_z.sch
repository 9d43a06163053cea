v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii_z: low-voltage current sensors and cascoded push-pull copies into Z} 0 -360 0 0 0.7 0.7 {}
T {The X output devices' drain currents arrive at DRP (n device's drain, held near VDD - 0.3 V) and DRN (p device's drain, near 0.3 V) (R2). Each sensor is a
flipped voltage follower: its common-gate device (MCP, MCN) passes the change of current to the gate node (GP, GN), which drives the shunt device (MFP, MFN)
back at the input: a local loop. A copy of each shunt device (MZP, MZN) pushes or pulls the same current into Z, cascoded on the Z side only (CCII+).
Top: p sensor and its copy. Bottom: n sensor, its bias (a copy of the p sensor's) and its copy. Right: Z, its capacitance and the output.} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} 160 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 160 1160 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 190 0 0 {name=p3 lab=DRP}
C {ipin.sym} 0 1000 0 0 {name=p4 lab=DRN}
C {opin.sym} 1620 580 0 0 {name=p5 lab=Z}
C {ipin.sym} 1960 -120 0 0 {name=p6 lab=NB}
C {ipin.sym} 1960 -80 0 0 {name=p7 lab=NC}
C {ipin.sym} 1960 -40 0 0 {name=p8 lab=PC}
C {ipin.sym} 1960 0 0 0 {name=p9 lab=PD}
C {ipin.sym} 1960 40 0 0 {name=p10 lab=PDB}
T {bias lines and power-down} 1900 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 120 0 1 {name=MFP W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 260 0 0 {name=MCP W=24 L=0.75 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 400 0 0 {name=MSN W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 120 0 0 {name=MZP W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 260 0 1 {name=MZPC W=82 L=0.75 nf=1 mult=1 ad=23.78 as=23.78 pd=164.58 ps=164.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1060 0 1 {name=MFN W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 900 0 0 {name=MCN W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 620 0 0 {name=MSP W=38 L=1 nf=1 mult=1 ad=11.02 as=11.02 pd=76.58 ps=76.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 760 0 0 {name=MSPC W=38 L=1 nf=1 mult=1 ad=11.02 as=11.02 pd=76.58 ps=76.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 900 0 0 {name=MSN2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 620 0 0 {name=MPD W=36 L=1 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 760 0 0 {name=MPDC W=36 L=1 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1060 0 0 {name=MZN W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 900 0 1 {name=MZNC W=27 L=1 nf=1 mult=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 650 0 0 {name=CZ model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 120 0 0 {name=SGP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 900 0 0 {name=SGN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 160 0 1300 0 {lab=VDD}
N 160 1160 1460 1160 {lab=VSS}
T {--- p sensor at DRP, and its copy into Z} 0 -200 0 0 0.4 0.4 {layer=4}
N 300 90 300 0 {lab=VDD}
N 300 120 200 120 {lab=VDD}
C {lab_pin.sym} 200 120 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 0 190 300 190 {lab=DRP}
N 300 150 300 190 {lab=DRP}
N 300 190 300 230 {lab=DRP}
N 260 260 240 260 {lab=PC}
C {lab_pin.sym} 240 260 0 0 {name=l2 sig_type=std_logic lab=PC}
N 300 260 400 260 {lab=VDD}
C {lab_pin.sym} 400 260 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 300 290 300 330 {lab=GP}
N 300 330 300 370 {lab=GP}
N 300 330 460 330 {lab=GP}
N 460 330 700 330 {lab=GP}
N 700 330 1120 330 {lab=GP}
C {lab_wire.sym} 900 330 0 0 {name=l4 sig_type=std_logic lab=GP}
N 460 330 460 120 {lab=GP}
N 460 120 340 120 {lab=GP}
N 260 400 240 400 {lab=NB}
C {lab_pin.sym} 240 400 0 0 {name=l5 sig_type=std_logic lab=NB}
N 300 400 400 400 {lab=VSS}
C {lab_pin.sym} 400 400 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 300 430 300 450 {lab=VSS}
C {lab_pin.sym} 300 450 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {MFP: shunt device of the p sensor, W = 60 L = 0.5;
at 1.7x width alpha rose at ss_3v0_m40 but the
larger gate capacitance on GP made the loop peak
(design notes, note 14): kept} 0 -150 0 0 0.25 0.25 {layer=4}
T {MCP: common gate, gate at PC:
holds DRP near VDD - 0.3 V (R2); L = 0.75 (was 1):
its Vsg 57 mV lower gives MFP 43 mV more headroom
at ss_3v0_m40 (swing row, design notes, note 26)} 20 280 0 0 0.25 0.25 {layer=4}
T {MSN: the p sensor's bias
current, from NB: ~17 uA at tt
(the architecture's 25 uA a sensor)} 20 430 0 0 0.25 0.25 {layer=4}
N 700 90 700 0 {lab=VDD}
N 660 120 640 120 {lab=PDB}
C {lab_pin.sym} 640 120 0 0 {name=l8 sig_type=std_logic lab=PDB}
N 700 120 800 120 {lab=VDD}
C {lab_pin.sym} 800 120 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 700 150 700 330 {lab=GP}
T {SGP: power-down,
GP -> VDD} 560 190 0 0 0.25 0.25 {layer=4}
N 1120 330 1120 120 {lab=GP}
N 1120 120 1260 120 {lab=GP}
N 1300 90 1300 0 {lab=VDD}
N 1300 120 1400 120 {lab=VDD}
C {lab_pin.sym} 1400 120 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 1300 150 1300 230 {lab=ZP}
C {lab_wire.sym} 1300 195 0 1 {name=l11 sig_type=std_logic lab=ZP}
N 1340 260 1360 260 {lab=PC}
C {lab_pin.sym} 1360 260 0 1 {name=l12 sig_type=std_logic lab=PC}
N 1300 260 1200 260 {lab=VDD}
C {lab_pin.sym} 1200 260 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {MZP = MFP: copy of the DRP current into Z;
MZPC W = 82, L = 0.75: MCP's current density at note 5's
30 uA sensor bias; at 17 uA it runs 1.7x denser and ZP sits
26 mV above DRP. The width that restores it (135 um) took
+4's overshoot to 6.8 % at ss_3v0_m40 (design notes, note 42)} 1420 40 0 0 0.25 0.25 {layer=4}
T {--- n sensor at DRN, its bias and its copy into Z} 0 490 0 0 0.4 0.4 {layer=4}
N 200 540 700 540 {lab=VDD}
C {lab_pin.sym} 200 540 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 300 590 300 540 {lab=VDD}
N 300 620 400 620 {lab=VDD}
C {lab_pin.sym} 400 620 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 300 650 300 730 {lab=E3}
C {lab_wire.sym} 300 695 0 1 {name=l16 sig_type=std_logic lab=E3}
N 260 760 240 760 {lab=PC}
C {lab_pin.sym} 240 760 0 0 {name=l17 sig_type=std_logic lab=PC}
N 300 760 400 760 {lab=VDD}
C {lab_pin.sym} 400 760 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 300 790 300 810 {lab=PD1}
N 300 810 300 850 {lab=PD1}
N 300 850 300 870 {lab=PD1}
N 300 810 140 810 {lab=PD1}
N 140 810 140 620 {lab=PD1}
N 140 620 260 620 {lab=PD1}
N 300 850 600 850 {lab=PD1}
C {lab_wire.sym} 480 850 0 0 {name=l19 sig_type=std_logic lab=PD1}
N 600 850 600 620 {lab=PD1}
N 600 620 660 620 {lab=PD1}
N 260 900 240 900 {lab=NB}
C {lab_pin.sym} 240 900 0 0 {name=l20 sig_type=std_logic lab=NB}
N 300 900 400 900 {lab=VSS}
C {lab_pin.sym} 400 900 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 300 930 300 950 {lab=VSS}
C {lab_pin.sym} 300 950 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {MSN2 = MSN at a like drain voltage, into a low-voltage
cascoded p mirror (MPD, MPDC -> MSP, MSPC): the n sensor's
bias is a copy of the p sensor's, so their difference does
not flow into Z (design notes, note 6).
MSP, MSPC W = 38 against MPD, MPDC's 36 (x 1.056): the
extra 0.9 uA at tt (op) makes up the n copy's lower alpha
(2.8 % low against the p copy's 1.4 %), which left up to
3.2 uA at X and 3.43 mV of offset (design notes, note 42)} -100 1060 0 0 0.25 0.25 {layer=4}
N 700 590 700 540 {lab=VDD}
N 700 620 800 620 {lab=VDD}
C {lab_pin.sym} 800 620 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 700 650 700 730 {lab=E4}
C {lab_wire.sym} 700 695 0 1 {name=l24 sig_type=std_logic lab=E4}
N 660 760 640 760 {lab=PC}
C {lab_pin.sym} 640 760 0 0 {name=l25 sig_type=std_logic lab=PC}
N 700 760 800 760 {lab=VDD}
C {lab_pin.sym} 800 760 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 700 790 700 830 {lab=GN}
N 700 830 700 870 {lab=GN}
N 700 830 860 830 {lab=GN}
N 860 830 960 830 {lab=GN}
N 960 830 1120 830 {lab=GN}
C {lab_wire.sym} 1060 830 0 0 {name=l27 sig_type=std_logic lab=GN}
N 860 830 860 1060 {lab=GN}
N 860 1060 740 1060 {lab=GN}
N 660 900 640 900 {lab=NC}
C {lab_pin.sym} 640 900 0 0 {name=l28 sig_type=std_logic lab=NC}
N 700 900 800 900 {lab=VSS}
C {lab_pin.sym} 800 900 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 0 1000 700 1000 {lab=DRN}
N 700 930 700 1000 {lab=DRN}
N 700 1000 700 1030 {lab=DRN}
N 700 1060 600 1060 {lab=VSS}
C {lab_pin.sym} 600 1060 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 700 1090 700 1160 {lab=VSS}
T {MCN: common gate, gate at NC: holds DRN near 0.3 V (R2)
MFN: shunt device of the n sensor, W = 20 L = 0.5 (note 14)} 440 1180 0 0 0.25 0.25 {layer=4}
N 920 900 900 900 {lab=PD}
C {lab_pin.sym} 900 900 0 0 {name=l31 sig_type=std_logic lab=PD}
N 960 870 960 830 {lab=GN}
N 960 900 1060 900 {lab=VSS}
C {lab_pin.sym} 1060 900 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 960 930 960 950 {lab=VSS}
C {lab_pin.sym} 960 950 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {SGN: power-down,
GN -> VSS} 990 940 0 0 0.25 0.25 {layer=4}
N 1120 830 1120 1060 {lab=GN}
N 1120 1060 1260 1060 {lab=GN}
N 1340 900 1360 900 {lab=NC}
C {lab_pin.sym} 1360 900 0 1 {name=l34 sig_type=std_logic lab=NC}
N 1300 900 1200 900 {lab=VSS}
C {lab_pin.sym} 1200 900 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1300 930 1300 1030 {lab=ZN}
C {lab_wire.sym} 1300 985 0 1 {name=l36 sig_type=std_logic lab=ZN}
N 1300 1060 1400 1060 {lab=VSS}
C {lab_pin.sym} 1400 1060 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1300 1090 1300 1160 {lab=VSS}
T {MZN = MFN: copy of the DRN current into Z;
MZNC W = 27: MCN's current density at 30 uA of
sensor bias (note 5); at 17 uA ZN sits 39 mV
below DRN, so alpha_n is the lower (note 42)} 1420 1100 0 0 0.25 0.25 {layer=4}
N 1300 290 1300 580 {lab=Z}
N 1300 580 1300 870 {lab=Z}
N 1300 580 1460 580 {lab=Z}
N 1460 580 1620 580 {lab=Z}
N 1460 580 1460 620 {lab=Z}
N 1460 680 1460 1160 {lab=VSS}
T {CZ: Z capacitance: with Rf it sets the
CFOA bandwidth (design notes, note 2:
without it the first cut rang). The kit's
MIM capacitor (R14), 24.5 x 24.5 um at
2 fF/um^2 = 1.2 pF (23 x 23 until the
fourth swing attempt and the power cuts
left +4's stress overshoot at 10 % at
ff_3v6_85; design notes, note 37), for
the CFOA's damping with the drawn core
and at the crossings (notes 18, 19).
Top plate (c0) on Z;
bottom plate on the quiet side (VSS):
the bottom plate carries the larger
parasitic to substrate} 1500 700 0 0 0.25 0.25 {layer=4}
