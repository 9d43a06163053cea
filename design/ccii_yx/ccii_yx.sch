v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii_yx: translinear class-AB Y-to-X follower with shunt feedback} 0 -300 0 0 0.7 0.7 {}
C {iopin.sym} -320 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -240 0 0 {name=p3 lab=Y}
C {opin.sym} -320 -200 0 0 {name=p4 lab=X}
C {opin.sym} -320 -160 0 0 {name=p5 lab=DRP}
C {opin.sym} -320 -120 0 0 {name=p6 lab=DRN}
C {ipin.sym} -260 -80 0 0 {name=p7 lab=NB}
C {ipin.sym} -260 -40 0 0 {name=p8 lab=PB}
C {ipin.sym} -260 0 0 0 {name=p9 lab=PC}
C {ipin.sym} -260 40 0 0 {name=p10 lab=PD}
C {ipin.sym} -260 80 0 0 {name=p11 lab=PDB}
T {shunt stage: like pair compares Y with X (isolated p-well, body at tail T), 150 uA tail} 0 80 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=MT W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 200 0 0 {name=l1 sig_type=std_logic lab=NB}
N 120 170 120 140 {lab=T}
C {lab_pin.sym} 120 140 0 1 {name=l2 sig_type=std_logic lab=T}
N 120 230 120 260 {lab=VSS}
C {lab_pin.sym} 120 260 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 120 200 230 200 {lab=VSS}
C {lab_pin.sym} 230 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 200 0 0 {name=M1 W=40 L=2 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 200 0 0 {name=l5 sig_type=std_logic lab=Y}
N 460 170 460 140 {lab=D1}
C {lab_pin.sym} 460 140 0 1 {name=l6 sig_type=std_logic lab=D1}
N 460 230 460 260 {lab=T}
C {lab_pin.sym} 460 260 0 1 {name=l7 sig_type=std_logic lab=T}
N 460 200 570 200 {lab=T}
C {lab_pin.sym} 570 200 0 1 {name=l8 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=M2 W=40 L=2 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 200 0 0 {name=l9 sig_type=std_logic lab=X}
N 800 170 800 140 {lab=G}
C {lab_pin.sym} 800 140 0 1 {name=l10 sig_type=std_logic lab=G}
N 800 230 800 260 {lab=T}
C {lab_pin.sym} 800 260 0 1 {name=l11 sig_type=std_logic lab=T}
N 800 200 910 200 {lab=T}
C {lab_pin.sym} 910 200 0 1 {name=l12 sig_type=std_logic lab=T}
T {p mirror with low-voltage cascode (gates at PC): equal Vsd on XM3/XM4, high impedance at G} 0 408 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 528 0 0 {name=M3 W=80 L=1 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 528 0 0 {name=l13 sig_type=std_logic lab=D1}
N 120 498 120 468 {lab=VDD}
C {lab_pin.sym} 120 468 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 120 558 120 588 {lab=E1}
C {lab_pin.sym} 120 588 0 1 {name=l15 sig_type=std_logic lab=E1}
N 120 528 230 528 {lab=VDD}
C {lab_pin.sym} 230 528 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 528 0 0 {name=M4 W=80 L=1 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 528 0 0 {name=l17 sig_type=std_logic lab=D1}
N 460 498 460 468 {lab=VDD}
C {lab_pin.sym} 460 468 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 460 558 460 588 {lab=E2}
C {lab_pin.sym} 460 588 0 1 {name=l19 sig_type=std_logic lab=E2}
N 460 528 570 528 {lab=VDD}
C {lab_pin.sym} 570 528 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 528 0 0 {name=M3C W=60 L=1 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 528 0 0 {name=l21 sig_type=std_logic lab=PC}
N 800 498 800 468 {lab=E1}
C {lab_pin.sym} 800 468 0 1 {name=l22 sig_type=std_logic lab=E1}
N 800 558 800 588 {lab=D1}
C {lab_pin.sym} 800 588 0 1 {name=l23 sig_type=std_logic lab=D1}
N 800 528 910 528 {lab=VDD}
C {lab_pin.sym} 910 528 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 528 0 0 {name=M4C W=60 L=1 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1100 528 0 0 {name=l25 sig_type=std_logic lab=PC}
N 1140 498 1140 468 {lab=E2}
C {lab_pin.sym} 1140 468 0 1 {name=l26 sig_type=std_logic lab=E2}
N 1140 558 1140 588 {lab=G}
C {lab_pin.sym} 1140 588 0 1 {name=l27 sig_type=std_logic lab=G}
N 1140 528 1250 528 {lab=VDD}
C {lab_pin.sym} 1250 528 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {level shifters (60 uA each) buffer G onto the output gates A and B} 0 736 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 856 0 0 {name=MIA W=48 L=1 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 856 0 0 {name=l29 sig_type=std_logic lab=PB}
N 120 826 120 796 {lab=VDD}
C {lab_pin.sym} 120 796 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 120 886 120 916 {lab=A}
C {lab_pin.sym} 120 916 0 1 {name=l31 sig_type=std_logic lab=A}
N 120 856 230 856 {lab=VDD}
C {lab_pin.sym} 230 856 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 856 0 0 {name=MLP W=36 L=0.5 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 856 0 0 {name=l33 sig_type=std_logic lab=G}
N 460 826 460 796 {lab=A}
C {lab_pin.sym} 460 796 0 1 {name=l34 sig_type=std_logic lab=A}
N 460 886 460 916 {lab=VSS}
C {lab_pin.sym} 460 916 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 460 856 570 856 {lab=A}
C {lab_pin.sym} 570 856 0 1 {name=l36 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 856 0 0 {name=MLN W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 856 0 0 {name=l37 sig_type=std_logic lab=G}
N 800 826 800 796 {lab=VDD}
C {lab_pin.sym} 800 796 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 800 886 800 916 {lab=B}
C {lab_pin.sym} 800 916 0 1 {name=l39 sig_type=std_logic lab=B}
N 800 856 910 856 {lab=B}
C {lab_pin.sym} 910 856 0 1 {name=l40 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 856 0 0 {name=MIB W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1100 856 0 0 {name=l41 sig_type=std_logic lab=NB}
N 1140 826 1140 796 {lab=B}
C {lab_pin.sym} 1140 796 0 1 {name=l42 sig_type=std_logic lab=B}
N 1140 886 1140 916 {lab=VSS}
C {lab_pin.sym} 1140 916 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1140 856 1250 856 {lab=VSS}
C {lab_pin.sym} 1250 856 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {X output devices, 100 uA quiescent by the translinear loop (5/3 of the shifters)} 0 1064 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1184 0 0 {name=MXN W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 1184 0 0 {name=l45 sig_type=std_logic lab=A}
N 120 1154 120 1124 {lab=DRP}
C {lab_pin.sym} 120 1124 0 1 {name=l46 sig_type=std_logic lab=DRP}
N 120 1214 120 1244 {lab=X}
C {lab_pin.sym} 120 1244 0 1 {name=l47 sig_type=std_logic lab=X}
N 120 1184 230 1184 {lab=X}
C {lab_pin.sym} 230 1184 0 1 {name=l48 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1184 0 0 {name=MXP W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 1184 0 0 {name=l49 sig_type=std_logic lab=B}
N 460 1154 460 1124 {lab=X}
C {lab_pin.sym} 460 1124 0 1 {name=l50 sig_type=std_logic lab=X}
N 460 1214 460 1244 {lab=DRN}
C {lab_pin.sym} 460 1244 0 1 {name=l51 sig_type=std_logic lab=DRN}
N 460 1184 570 1184 {lab=X}
C {lab_pin.sym} 570 1184 0 1 {name=l52 sig_type=std_logic lab=X}
T {power-down parking} 0 1392 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1512 0 0 {name=SA W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 1512 0 0 {name=l53 sig_type=std_logic lab=PD}
N 120 1482 120 1452 {lab=A}
C {lab_pin.sym} 120 1452 0 1 {name=l54 sig_type=std_logic lab=A}
N 120 1542 120 1572 {lab=X}
C {lab_pin.sym} 120 1572 0 1 {name=l55 sig_type=std_logic lab=X}
N 120 1512 230 1512 {lab=VSS}
C {lab_pin.sym} 230 1512 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1512 0 0 {name=SB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 1512 0 0 {name=l57 sig_type=std_logic lab=PDB}
N 460 1482 460 1452 {lab=X}
C {lab_pin.sym} 460 1452 0 1 {name=l58 sig_type=std_logic lab=X}
N 460 1542 460 1572 {lab=B}
C {lab_pin.sym} 460 1572 0 1 {name=l59 sig_type=std_logic lab=B}
N 460 1512 570 1512 {lab=VDD}
C {lab_pin.sym} 570 1512 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1512 0 0 {name=SG W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 1512 0 0 {name=l61 sig_type=std_logic lab=PD}
N 800 1482 800 1452 {lab=G}
C {lab_pin.sym} 800 1452 0 1 {name=l62 sig_type=std_logic lab=G}
N 800 1542 800 1572 {lab=X}
C {lab_pin.sym} 800 1572 0 1 {name=l63 sig_type=std_logic lab=X}
N 800 1512 910 1512 {lab=VSS}
C {lab_pin.sym} 910 1512 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {deep n-well under the isolated p-wells (R1), to substrate; the p-well to deep n-well junctions are left out (see design notes)} 0 1720 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/diode.sym} 100 1840 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=400 perim=90 spiceprefix=X}
N 100 1870 100 1900 {lab=VSS}
C {lab_pin.sym} 100 1900 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 100 1810 100 1780 {lab=VDD}
C {lab_pin.sym} 100 1780 0 1 {name=l66 sig_type=std_logic lab=VDD}
