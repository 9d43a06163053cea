v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbnet: Rf, Rg1, Rg2 + complementary switch} 0 -300 0 0 0.7 0.7 {}
C {iopin.sym} -320 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -320 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -320 -200 0 0 {name=p4 lab=X}
C {iopin.sym} -320 -160 0 0 {name=p5 lab=VREF}
C {ipin.sym} -260 -120 0 0 {name=p6 lab=GAIN4}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RF W=1.41 L=7.5 mult=1 model=res_high_po spiceprefix=X}
N 100 230 100 260 {lab=OUT}
C {lab_pin.sym} 100 260 0 1 {name=l1 sig_type=std_logic lab=OUT}
N 100 170 100 140 {lab=X}
C {lab_pin.sym} 100 140 0 1 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 200 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 200 0 0 {name=RG1 W=1.41 L=7.5 mult=1 model=res_high_po spiceprefix=X}
N 440 230 440 260 {lab=X}
C {lab_pin.sym} 440 260 0 1 {name=l4 sig_type=std_logic lab=X}
N 440 170 440 140 {lab=VREF}
C {lab_pin.sym} 440 140 0 1 {name=l5 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 200 0 0 {name=RG2 W=1.41 L=2.93 mult=1 model=res_high_po spiceprefix=X}
N 780 230 780 260 {lab=X}
C {lab_pin.sym} 780 260 0 1 {name=l7 sig_type=std_logic lab=X}
N 780 170 780 140 {lab=S}
C {lab_pin.sym} 780 140 0 1 {name=l8 sig_type=std_logic lab=S}
C {lab_pin.sym} 760 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 200 0 0 {name=SWN W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1100 200 0 0 {name=l10 sig_type=std_logic lab=GN}
N 1140 170 1140 140 {lab=S}
C {lab_pin.sym} 1140 140 0 1 {name=l11 sig_type=std_logic lab=S}
N 1140 230 1140 260 {lab=VREF}
C {lab_pin.sym} 1140 260 0 1 {name=l12 sig_type=std_logic lab=VREF}
N 1140 200 1250 200 {lab=VREF}
C {lab_pin.sym} 1250 200 0 1 {name=l13 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 200 0 0 {name=SWP W=120 L=0.5 nf=1 mult=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1440 200 0 0 {name=l14 sig_type=std_logic lab=GP}
N 1480 170 1480 140 {lab=VREF}
C {lab_pin.sym} 1480 140 0 1 {name=l15 sig_type=std_logic lab=VREF}
N 1480 230 1480 260 {lab=S}
C {lab_pin.sym} 1480 260 0 1 {name=l16 sig_type=std_logic lab=S}
N 1480 200 1590 200 {lab=VREF}
C {lab_pin.sym} 1590 200 0 1 {name=l17 sig_type=std_logic lab=VREF}
T {gate drive: two inverters, then an RC of ~15 ns on each switch gate} 0 380 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 500 0 0 {name=I1P W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 500 0 0 {name=l18 sig_type=std_logic lab=GAIN4}
N 120 470 120 440 {lab=VDD}
C {lab_pin.sym} 120 440 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 120 530 120 560 {lab=G4B}
C {lab_pin.sym} 120 560 0 1 {name=l20 sig_type=std_logic lab=G4B}
N 120 500 230 500 {lab=VDD}
C {lab_pin.sym} 230 500 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 500 0 0 {name=I1N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 500 0 0 {name=l22 sig_type=std_logic lab=GAIN4}
N 460 470 460 440 {lab=G4B}
C {lab_pin.sym} 460 440 0 1 {name=l23 sig_type=std_logic lab=G4B}
N 460 530 460 560 {lab=VSS}
C {lab_pin.sym} 460 560 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 460 500 570 500 {lab=VSS}
C {lab_pin.sym} 570 500 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 500 0 0 {name=I2P W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 500 0 0 {name=l26 sig_type=std_logic lab=G4B}
N 800 470 800 440 {lab=VDD}
C {lab_pin.sym} 800 440 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 800 530 800 560 {lab=G4}
C {lab_pin.sym} 800 560 0 1 {name=l28 sig_type=std_logic lab=G4}
N 800 500 910 500 {lab=VDD}
C {lab_pin.sym} 910 500 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 500 0 0 {name=I2N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1100 500 0 0 {name=l30 sig_type=std_logic lab=G4B}
N 1140 470 1140 440 {lab=G4}
C {lab_pin.sym} 1140 440 0 1 {name=l31 sig_type=std_logic lab=G4}
N 1140 530 1140 560 {lab=VSS}
C {lab_pin.sym} 1140 560 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1140 500 1250 500 {lab=VSS}
C {lab_pin.sym} 1250 500 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 500 0 0 {name=RN W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
N 1460 530 1460 560 {lab=G4}
C {lab_pin.sym} 1460 560 0 1 {name=l34 sig_type=std_logic lab=G4}
N 1460 470 1460 440 {lab=GN}
C {lab_pin.sym} 1460 440 0 1 {name=l35 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1440 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=RP W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
N 1800 530 1800 560 {lab=G4B}
C {lab_pin.sym} 1800 560 0 1 {name=l37 sig_type=std_logic lab=G4B}
N 1800 470 1800 440 {lab=GP}
C {lab_pin.sym} 1800 440 0 1 {name=l38 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1780 500 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 760 0 0 {name=CN W=10 L=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 760 0 0 {name=l40 sig_type=std_logic lab=GN}
N 120 730 120 700 {lab=VSS}
C {lab_pin.sym} 120 700 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 120 790 120 820 {lab=VSS}
C {lab_pin.sym} 120 820 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 120 760 230 760 {lab=VSS}
C {lab_pin.sym} 230 760 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 760 0 0 {name=CP W=10 L=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 760 0 0 {name=l44 sig_type=std_logic lab=GP}
N 460 730 460 700 {lab=VDD}
C {lab_pin.sym} 460 700 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 460 790 460 820 {lab=VDD}
C {lab_pin.sym} 460 820 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 460 760 570 760 {lab=VDD}
C {lab_pin.sym} 570 760 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {deep n-well under the n switch's isolated p-well (R6), to substrate} 0 968 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/diode.sym} 100 1088 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=220 perim=64 spiceprefix=X}
N 100 1118 100 1148 {lab=VSS}
C {lab_pin.sym} 100 1148 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 100 1058 100 1028 {lab=VDD}
C {lab_pin.sym} 100 1028 0 1 {name=l49 sig_type=std_logic lab=VDD}
