v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii_z: low-voltage current sensors and cascoded push-pull copies into Z} 0 -300 0 0 0.7 0.7 {}
C {iopin.sym} -320 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -240 0 0 {name=p3 lab=DRP}
C {ipin.sym} -260 -200 0 0 {name=p4 lab=DRN}
C {opin.sym} -320 -160 0 0 {name=p5 lab=Z}
C {ipin.sym} -260 -120 0 0 {name=p6 lab=NB}
C {ipin.sym} -260 -80 0 0 {name=p7 lab=NC}
C {ipin.sym} -260 -40 0 0 {name=p8 lab=PC}
C {ipin.sym} -260 0 0 0 {name=p9 lab=PD}
C {ipin.sym} -260 40 0 0 {name=p10 lab=PDB}
T {p sensor (flipped voltage follower) at DRP} 0 80 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 200 0 0 {name=MFP W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 200 0 0 {name=l1 sig_type=std_logic lab=GP}
N 120 170 120 140 {lab=VDD}
C {lab_pin.sym} 120 140 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 120 230 120 260 {lab=DRP}
C {lab_pin.sym} 120 260 0 1 {name=l3 sig_type=std_logic lab=DRP}
N 120 200 230 200 {lab=VDD}
C {lab_pin.sym} 230 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 200 0 0 {name=MCP W=24 L=1 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 200 0 0 {name=l5 sig_type=std_logic lab=PC}
N 460 170 460 140 {lab=DRP}
C {lab_pin.sym} 460 140 0 1 {name=l6 sig_type=std_logic lab=DRP}
N 460 230 460 260 {lab=GP}
C {lab_pin.sym} 460 260 0 1 {name=l7 sig_type=std_logic lab=GP}
N 460 200 570 200 {lab=VDD}
C {lab_pin.sym} 570 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=MSN W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 200 0 0 {name=l9 sig_type=std_logic lab=NB}
N 800 170 800 140 {lab=GP}
C {lab_pin.sym} 800 140 0 1 {name=l10 sig_type=std_logic lab=GP}
N 800 230 800 260 {lab=VSS}
C {lab_pin.sym} 800 260 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 800 200 910 200 {lab=VSS}
C {lab_pin.sym} 910 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 200 0 0 {name=MZP W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1100 200 0 0 {name=l13 sig_type=std_logic lab=GP}
N 1140 170 1140 140 {lab=VDD}
C {lab_pin.sym} 1140 140 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 1140 230 1140 260 {lab=ZP}
C {lab_pin.sym} 1140 260 0 1 {name=l15 sig_type=std_logic lab=ZP}
N 1140 200 1250 200 {lab=VDD}
C {lab_pin.sym} 1250 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 200 0 0 {name=MZPC W=82 L=1 nf=1 mult=1 ad=23.78 as=23.78 pd=164.58 ps=164.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1440 200 0 0 {name=l17 sig_type=std_logic lab=PC}
N 1480 170 1480 140 {lab=ZP}
C {lab_pin.sym} 1480 140 0 1 {name=l18 sig_type=std_logic lab=ZP}
N 1480 230 1480 260 {lab=Z}
C {lab_pin.sym} 1480 260 0 1 {name=l19 sig_type=std_logic lab=Z}
N 1480 200 1590 200 {lab=VDD}
C {lab_pin.sym} 1590 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {n sensor at DRN} 0 408 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 528 0 0 {name=MFN W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 528 0 0 {name=l21 sig_type=std_logic lab=GN}
N 120 498 120 468 {lab=DRN}
C {lab_pin.sym} 120 468 0 1 {name=l22 sig_type=std_logic lab=DRN}
N 120 558 120 588 {lab=VSS}
C {lab_pin.sym} 120 588 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 120 528 230 528 {lab=VSS}
C {lab_pin.sym} 230 528 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 528 0 0 {name=MCN W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 528 0 0 {name=l25 sig_type=std_logic lab=NC}
N 460 498 460 468 {lab=GN}
C {lab_pin.sym} 460 468 0 1 {name=l26 sig_type=std_logic lab=GN}
N 460 558 460 588 {lab=DRN}
C {lab_pin.sym} 460 588 0 1 {name=l27 sig_type=std_logic lab=DRN}
N 460 528 570 528 {lab=VSS}
C {lab_pin.sym} 570 528 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 528 0 0 {name=MSP W=36 L=1 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 528 0 0 {name=l29 sig_type=std_logic lab=PD1}
N 800 498 800 468 {lab=VDD}
C {lab_pin.sym} 800 468 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 800 558 800 588 {lab=E4}
C {lab_pin.sym} 800 588 0 1 {name=l31 sig_type=std_logic lab=E4}
N 800 528 910 528 {lab=VDD}
C {lab_pin.sym} 910 528 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 528 0 0 {name=MSPC W=36 L=1 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1100 528 0 0 {name=l33 sig_type=std_logic lab=PC}
N 1140 498 1140 468 {lab=E4}
C {lab_pin.sym} 1140 468 0 1 {name=l34 sig_type=std_logic lab=E4}
N 1140 558 1140 588 {lab=GN}
C {lab_pin.sym} 1140 588 0 1 {name=l35 sig_type=std_logic lab=GN}
N 1140 528 1250 528 {lab=VDD}
C {lab_pin.sym} 1250 528 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {the n sensor's bias is a copy of the p sensor's (XMSN2 ~ XMSN at equal Vds, low-voltage cascode p mirror)} 0 736 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 856 0 0 {name=MSN2 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 856 0 0 {name=l37 sig_type=std_logic lab=NB}
N 120 826 120 796 {lab=PD1}
C {lab_pin.sym} 120 796 0 1 {name=l38 sig_type=std_logic lab=PD1}
N 120 886 120 916 {lab=VSS}
C {lab_pin.sym} 120 916 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 120 856 230 856 {lab=VSS}
C {lab_pin.sym} 230 856 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 856 0 0 {name=MPD W=36 L=1 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 856 0 0 {name=l41 sig_type=std_logic lab=PD1}
N 460 826 460 796 {lab=VDD}
C {lab_pin.sym} 460 796 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 460 886 460 916 {lab=E3}
C {lab_pin.sym} 460 916 0 1 {name=l43 sig_type=std_logic lab=E3}
N 460 856 570 856 {lab=VDD}
C {lab_pin.sym} 570 856 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 856 0 0 {name=MPDC W=36 L=1 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 856 0 0 {name=l45 sig_type=std_logic lab=PC}
N 800 826 800 796 {lab=E3}
C {lab_pin.sym} 800 796 0 1 {name=l46 sig_type=std_logic lab=E3}
N 800 886 800 916 {lab=PD1}
C {lab_pin.sym} 800 916 0 1 {name=l47 sig_type=std_logic lab=PD1}
N 800 856 910 856 {lab=VDD}
C {lab_pin.sym} 910 856 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 856 0 0 {name=MZN W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1100 856 0 0 {name=l49 sig_type=std_logic lab=GN}
N 1140 826 1140 796 {lab=ZN}
C {lab_pin.sym} 1140 796 0 1 {name=l50 sig_type=std_logic lab=ZN}
N 1140 886 1140 916 {lab=VSS}
C {lab_pin.sym} 1140 916 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1140 856 1250 856 {lab=VSS}
C {lab_pin.sym} 1250 856 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 856 0 0 {name=MZNC W=27 L=1 nf=1 mult=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1440 856 0 0 {name=l53 sig_type=std_logic lab=NC}
N 1480 826 1480 796 {lab=Z}
C {lab_pin.sym} 1480 796 0 1 {name=l54 sig_type=std_logic lab=Z}
N 1480 886 1480 916 {lab=ZN}
C {lab_pin.sym} 1480 916 0 1 {name=l55 sig_type=std_logic lab=ZN}
N 1480 856 1590 856 {lab=VSS}
C {lab_pin.sym} 1590 856 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {Z capacitance (sets the CFOA bandwidth)} 0 1064 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1184 0 0 {name=CZ W=20 L=16 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 1184 0 0 {name=l57 sig_type=std_logic lab=Z}
N 120 1154 120 1124 {lab=VSS}
C {lab_pin.sym} 120 1124 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 120 1214 120 1244 {lab=VSS}
C {lab_pin.sym} 120 1244 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 120 1184 230 1184 {lab=VSS}
C {lab_pin.sym} 230 1184 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {power-down} 0 1392 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1512 0 0 {name=SGP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 1512 0 0 {name=l61 sig_type=std_logic lab=PDB}
N 120 1482 120 1452 {lab=VDD}
C {lab_pin.sym} 120 1452 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 120 1542 120 1572 {lab=GP}
C {lab_pin.sym} 120 1572 0 1 {name=l63 sig_type=std_logic lab=GP}
N 120 1512 230 1512 {lab=VDD}
C {lab_pin.sym} 230 1512 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 1512 0 0 {name=SGN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 1512 0 0 {name=l65 sig_type=std_logic lab=PD}
N 460 1482 460 1452 {lab=GN}
C {lab_pin.sym} 460 1452 0 1 {name=l66 sig_type=std_logic lab=GN}
N 460 1542 460 1572 {lab=VSS}
C {lab_pin.sym} 460 1572 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 460 1512 570 1512 {lab=VSS}
C {lab_pin.sym} 570 1512 0 1 {name=l68 sig_type=std_logic lab=VSS}
