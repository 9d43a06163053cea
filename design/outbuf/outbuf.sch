v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: translinear class-AB follower Z -> OUT} 0 -300 0 0 0.7 0.7 {}
C {iopin.sym} -320 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -240 0 0 {name=p3 lab=Z}
C {opin.sym} -320 -200 0 0 {name=p4 lab=OUT}
C {ipin.sym} -260 -160 0 0 {name=p5 lab=NB}
C {ipin.sym} -260 -120 0 0 {name=p6 lab=PB}
C {ipin.sym} -260 -80 0 0 {name=p7 lab=PD}
C {ipin.sym} -260 -40 0 0 {name=p8 lab=PDB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 200 0 0 {name=MIA W=48 L=1 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 200 0 0 {name=l1 sig_type=std_logic lab=PB}
N 120 170 120 140 {lab=VDD}
C {lab_pin.sym} 120 140 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 120 230 120 260 {lab=A}
C {lab_pin.sym} 120 260 0 1 {name=l3 sig_type=std_logic lab=A}
N 120 200 230 200 {lab=VDD}
C {lab_pin.sym} 230 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 200 0 0 {name=MLP W=36 L=0.5 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 200 0 0 {name=l5 sig_type=std_logic lab=Z}
N 460 170 460 140 {lab=A}
C {lab_pin.sym} 460 140 0 1 {name=l6 sig_type=std_logic lab=A}
N 460 230 460 260 {lab=VSS}
C {lab_pin.sym} 460 260 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 460 200 570 200 {lab=A}
C {lab_pin.sym} 570 200 0 1 {name=l8 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=MLN W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 200 0 0 {name=l9 sig_type=std_logic lab=Z}
N 800 170 800 140 {lab=VDD}
C {lab_pin.sym} 800 140 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 800 230 800 260 {lab=B}
C {lab_pin.sym} 800 260 0 1 {name=l11 sig_type=std_logic lab=B}
N 800 200 910 200 {lab=B}
C {lab_pin.sym} 910 200 0 1 {name=l12 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 200 0 0 {name=MIB W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1100 200 0 0 {name=l13 sig_type=std_logic lab=NB}
N 1140 170 1140 140 {lab=B}
C {lab_pin.sym} 1140 140 0 1 {name=l14 sig_type=std_logic lab=B}
N 1140 230 1140 260 {lab=VSS}
C {lab_pin.sym} 1140 260 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1140 200 1250 200 {lab=VSS}
C {lab_pin.sym} 1250 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 200 0 0 {name=MON W=60 L=0.5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1440 200 0 0 {name=l17 sig_type=std_logic lab=A}
N 1480 170 1480 140 {lab=VDD}
C {lab_pin.sym} 1480 140 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1480 230 1480 260 {lab=OUT}
C {lab_pin.sym} 1480 260 0 1 {name=l19 sig_type=std_logic lab=OUT}
N 1480 200 1590 200 {lab=OUT}
C {lab_pin.sym} 1590 200 0 1 {name=l20 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 200 0 0 {name=MOP W=180 L=0.5 nf=1 mult=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 1780 200 0 0 {name=l21 sig_type=std_logic lab=B}
N 1820 170 1820 140 {lab=OUT}
C {lab_pin.sym} 1820 140 0 1 {name=l22 sig_type=std_logic lab=OUT}
N 1820 230 1820 260 {lab=VSS}
C {lab_pin.sym} 1820 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1820 200 1930 200 {lab=OUT}
C {lab_pin.sym} 1930 200 0 1 {name=l24 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 460 0 0 {name=SA W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 80 460 0 0 {name=l25 sig_type=std_logic lab=PD}
N 120 430 120 400 {lab=A}
C {lab_pin.sym} 120 400 0 1 {name=l26 sig_type=std_logic lab=A}
N 120 490 120 520 {lab=OUT}
C {lab_pin.sym} 120 520 0 1 {name=l27 sig_type=std_logic lab=OUT}
N 120 460 230 460 {lab=VSS}
C {lab_pin.sym} 230 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 460 0 0 {name=SB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 420 460 0 0 {name=l29 sig_type=std_logic lab=PDB}
N 460 430 460 400 {lab=OUT}
C {lab_pin.sym} 460 400 0 1 {name=l30 sig_type=std_logic lab=OUT}
N 460 490 460 520 {lab=B}
C {lab_pin.sym} 460 520 0 1 {name=l31 sig_type=std_logic lab=B}
N 460 460 570 460 {lab=VDD}
C {lab_pin.sym} 570 460 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 460 0 0 {name=SZ W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {lab_pin.sym} 760 460 0 0 {name=l33 sig_type=std_logic lab=PD}
N 800 430 800 400 {lab=Z}
C {lab_pin.sym} 800 400 0 1 {name=l34 sig_type=std_logic lab=Z}
N 800 490 800 520 {lab=OUT}
C {lab_pin.sym} 800 520 0 1 {name=l35 sig_type=std_logic lab=OUT}
N 800 460 910 460 {lab=VSS}
C {lab_pin.sym} 910 460 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {deep n-well under the isolated p-wells (R1), to substrate} 0 640 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/diode.sym} 100 760 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=300 perim=80 spiceprefix=X}
N 100 790 100 820 {lab=VSS}
C {lab_pin.sym} 100 820 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 100 730 100 700 {lab=VDD}
C {lab_pin.sym} 100 700 0 1 {name=l38 sig_type=std_logic lab=VDD}
