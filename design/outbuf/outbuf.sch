v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: translinear class-AB follower, Z -> OUT (Texor architecture, sections 2 and 3)
Plain diamond follower: MLP lifts Z by a Vsg to A, MLN drops it by a Vgs to B; MON and MOP follow A and B to OUT.
Loops: Vsg(MLP) + Vgs(MON) and Vgs(MLN) + Vsg(MOP) between Z and OUT set the output quiescent current by the ratio 7.5 on both sides.
Quiescent at the operating point of the whole amplifier (tt_3v3_27 / ss_3v0_m40, op, fingers as drawn): output 440 / 198 uA, level shifters 56 + 67 / 32 + 27 uA.
nf: the fingers as drawn (layout/outbuf.tcl), 10 um each, except MLP's 10.7 um (107 um in 10 fingers), MIA's 11 um and the sink pair's 12.5 um. The kit's model reads a finger's width, and one finger of the whole W put MLN (20 um)
and MON (150 um) at unlike thresholds: the schematic ran 13 % below the drawn cell's output current (388 against 440 uA at tt, op).} -160 -680 0 0 0.35 0.35 {}
C {iopin.sym} -160 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 420 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 -200 0 0 {name=p3 lab=Z}
C {opin.sym} 880 0 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -60 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=PB}
C {ipin.sym} -400 20 0 0 {name=p7 lab=PD}
C {ipin.sym} -400 60 0 0 {name=p8 lab=PDB}
T {bias lines from the bias cell.
NB is not used: the sink takes its
bias from the reused p level-shift
current (MBD); the port stays for
the top's instance line.} -480 100 0 0 0.25 0.25 {}
N -160 -420 120 -420 {lab=VDD}
N 120 -420 150 -420 {lab=VDD}
N 150 -420 720 -420 {lab=VDD}
N -160 420 120 420 {lab=VSS}
N 120 420 150 420 {lab=VSS}
N 150 420 280 420 {lab=VSS}
N 280 420 310 420 {lab=VSS}
N 310 420 420 420 {lab=VSS}
N 420 420 450 420 {lab=VSS}
N 450 420 720 420 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -320 0 0 {name=MIA W=44 L=1 nf=4 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 120 -420 120 -350 {lab=VDD}
N 120 -320 150 -320 {lab=VDD}
N 150 -320 150 -420 {lab=VDD}
N 80 -320 50 -320 {lab=PB}
C {lab_pin.sym} 50 -320 0 0 {name=l1 sig_type=std_logic lab=PB}
T {MIA 44/1: p level-shift current from PB,
52 uA tt (48/1 gave 4.2 mW with the revised
ccii_yx: design notes, note 18); L = 1 um
for output resistance. The same current
runs on through MLP into MBD (reused).} -130 -390 0 0 0.2 0.2 {}
N 120 -290 120 -260 {lab=A}
N 120 -260 120 -230 {lab=A}
C {lab_wire.sym} 120 -260 0 0 {name=l2 sig_type=std_logic lab=A}
N 120 -260 580 -260 {lab=A}
N 580 -260 680 -260 {lab=A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -200 0 0 {name=MLP W=107 L=0.5 nf=10 mult=1 ad=31.03 as=31.03 pd=214.58 ps=214.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 120 -200 150 -200 {lab=A}
N 150 -200 150 -230 {lab=A}
N 150 -230 120 -230 {lab=A}
T {MLP 107/0.5: p follower Z -> A.
W = MOP / 7.5 (translinear ratio).
Own n-well at A (R1).} 230 -225 0 0 0.2 0.2 {}
N -160 -200 0 -200 {lab=Z}
N 0 -200 80 -200 {lab=Z}
N 0 -200 0 -80 {lab=Z}
N 0 -80 380 -80 {lab=Z}
N 0 -80 0 -10 {lab=Z}
N 120 -170 120 200 {lab=NS}
N 120 200 120 260 {lab=NS}
N 120 260 120 290 {lab=NS}
C {lab_wire.sym} 120 200 0 0 {name=l3 sig_type=std_logic lab=NS}
N 120 200 280 200 {lab=NS}
N 280 200 380 200 {lab=NS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 320 0 0 {name=MBD W=200 L=1 nf=16 mult=1 ad=58 as=58 pd=400.58 ps=400.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 80 320 60 320 {lab=NS}
N 60 320 60 260 {lab=NS}
N 60 260 120 260 {lab=NS}
N 120 350 120 420 {lab=VSS}
N 120 320 150 320 {lab=VSS}
N 150 320 150 420 {lab=VSS}
T {MBD 200/1: the sink's diode, 1 : 1
with MIB, carrying MLP's current; weak
inversion, so MIB's Vdsat is ~50 mV
at ss_3v0_m40. L = 1: the copy ratio
stays flat with drain voltage (at
L = 0.5 it ran 1.22 at tt, 0.87 at
ss_3v0_m40: 12 % more power at tt
and less Rout margin at ss_3v0_m40).} -130 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 20 0 0 {name=SZ W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N -40 20 -60 20 {lab=PD}
C {lab_pin.sym} -60 20 0 0 {name=l4 sig_type=std_logic lab=PD}
N 0 20 30 20 {lab=VSS}
C {lab_pin.sym} 30 20 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 0 50 0 80 {lab=OUT}
C {lab_pin.sym} 0 80 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -80 0 0 {name=MLN W=20 L=0.5 nf=2 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 420 -110 420 -140 {lab=VDD}
C {lab_pin.sym} 420 -140 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 420 -80 450 -80 {lab=B}
N 450 -80 450 -50 {lab=B}
N 450 -50 420 -50 {lab=B}
T {MLN 20/0.5: n follower Z -> B.
W = MON / 7.5 (translinear ratio).
Isolated p-well at B (R1).} 190 -65 0 0 0.2 0.2 {}
N 420 -50 420 160 {lab=B}
N 420 160 420 170 {lab=B}
C {lab_wire.sym} 420 160 0 0 {name=l8 sig_type=std_logic lab=B}
N 420 160 580 160 {lab=B}
N 580 160 680 160 {lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MIB W=200 L=1 nf=16 mult=1 ad=58 as=58 pd=400.58 ps=400.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 420 230 420 420 {lab=VSS}
N 420 200 450 200 {lab=VSS}
N 450 200 450 420 {lab=VSS}
T {MIB 200/1: sink under B, 57 uA tt,
31 uA ss_3v0_m40 (= MLP's, through
MBD). B falls to ~0.1 V at VOUT =
VREF - 0.25 V sinking 150 uA at
ss_3v0_m40: weak inversion and W = 200
keep it >= 53 mV out of triode (swing
bench; at W = 150, 49 mV).} 480 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 320 0 0 {name=SN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 280 200 280 290 {lab=NS}
N 280 350 280 420 {lab=VSS}
N 280 320 310 320 {lab=VSS}
N 310 320 310 420 {lab=VSS}
N 240 320 220 320 {lab=PD}
C {lab_pin.sym} 220 320 0 0 {name=l9 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -260 0 0 {name=MON W=150 L=0.5 nf=15 mult=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 720 -420 720 -290 {lab=VDD}
N 720 -260 750 -260 {lab=OUT}
N 750 -260 750 -230 {lab=OUT}
N 750 -230 720 -230 {lab=OUT}
T {MON 150/0.5: n output. Width for gm:
3.5 mS at ss_3v0_m40, so Rout with MOP
is 136 ohm there (150 ohm budget).
Isolated p-well at OUT (R1).} 830 -300 0 0 0.2 0.2 {}
N 720 -230 720 -120 {lab=OUT}
N 720 -120 720 0 {lab=OUT}
N 720 0 720 40 {lab=OUT}
N 720 40 720 130 {lab=OUT}
N 720 0 880 0 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 160 0 0 {name=MOP W=800 L=0.5 nf=80 mult=1 ad=232 as=232 pd=1600.58 ps=1600.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 720 190 720 420 {lab=VSS}
N 720 160 750 160 {lab=OUT}
N 750 160 750 130 {lab=OUT}
N 750 130 720 130 {lab=OUT}
T {MOP 800/0.5: p output, as wide as B's
headroom needs: Vsg 1.15 V at 280 uA
(ss_3v0_m40, VOUT = VREF - 0.25 V)
leaves B at 0.10 V for MIB. Own n-well
at OUT (R1).} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -180 0 0 {name=SA W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 580 -260 580 -210 {lab=A}
N 580 -150 580 -120 {lab=OUT}
N 580 -120 720 -120 {lab=OUT}
N 580 -180 610 -180 {lab=VSS}
C {lab_pin.sym} 610 -180 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 540 -180 520 -180 {lab=PD}
C {lab_pin.sym} 520 -180 0 0 {name=l11 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 80 0 0 {name=SB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 580 110 580 160 {lab=B}
N 580 50 580 40 {lab=OUT}
N 580 40 720 40 {lab=OUT}
N 580 80 610 80 {lab=VDD}
C {lab_pin.sym} 610 80 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 540 80 520 80 {lab=PDB}
C {lab_pin.sym} 520 80 0 0 {name=l13 sig_type=std_logic lab=PDB}
T {Power-down (PD = 1): SA + SAP, SB + SBN and SZ + SZP, each an n and a
p switch side by side, park A, B and Z at OUT wherever OUT was left: the n
half conducts with OUT low, the p half with OUT high (an n switch alone, body
at VSS, stays off with OUT clipped high, and MON then holds OUT up: design
review R30). MLP, MLN, MON and MOP then sit at Vgs = 0; SN holds NS at VSS and
PB at VDD turns MIA off: no path from OUT to a rail. SA, SB, SZ, SN 1/0.5:
leakage only, no speed asked of them.} -130 560 0 0 0.2 0.2 {}
T {Drawn (layout/outbuf.tcl): the cell's extraction carries its wire,
well and junction capacitance, so it has no estimates here. The deep
n-wells under MLN's and MON's isolated p-wells (R1) meet the substrate
in a junction that Magic extracts as capacitance only: its kit diode
stands in design/texor.spice (xddn_ob)} 1100 -120 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 200 0 0 {name=SAP W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 1160 200 1130 200 {lab=PDB}
C {lab_pin.sym} 1130 200 0 0 {name=l14 sig_type=std_logic lab=PDB}
N 1200 170 1200 140 {lab=OUT}
C {lab_pin.sym} 1200 140 0 1 {name=l15 sig_type=std_logic lab=OUT}
N 1200 230 1200 260 {lab=A}
C {lab_pin.sym} 1200 260 0 1 {name=l16 sig_type=std_logic lab=A}
N 1200 200 1230 200 {lab=VDD}
C {lab_pin.sym} 1230 200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 200 0 0 {name=SZP W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 1360 200 1330 200 {lab=PDB}
C {lab_pin.sym} 1330 200 0 0 {name=l18 sig_type=std_logic lab=PDB}
N 1400 170 1400 140 {lab=OUT}
C {lab_pin.sym} 1400 140 0 1 {name=l19 sig_type=std_logic lab=OUT}
N 1400 230 1400 260 {lab=Z}
C {lab_pin.sym} 1400 260 0 1 {name=l20 sig_type=std_logic lab=Z}
N 1400 200 1430 200 {lab=VDD}
C {lab_pin.sym} 1430 200 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 200 0 0 {name=SBN W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_g5v0d10v5 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
N 1560 200 1530 200 {lab=PD}
C {lab_pin.sym} 1530 200 0 0 {name=l22 sig_type=std_logic lab=PD}
N 1600 170 1600 140 {lab=B}
C {lab_pin.sym} 1600 140 0 1 {name=l23 sig_type=std_logic lab=B}
N 1600 230 1600 260 {lab=OUT}
C {lab_pin.sym} 1600 260 0 1 {name=l24 sig_type=std_logic lab=OUT}
N 1600 200 1630 200 {lab=VSS}
C {lab_pin.sym} 1630 200 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {SAP, SZP 1/4: the p halves of A's and Z's park switches
(gate PDB, body VDD); SBN 1/4: the n half of B's (gate PD,
body VSS). Beside SA, SZ and SB. L = 4: with OUT near VREF,
SAP and SBN see a Vgs of 2.5 V or so (A and B sit a Vgs from
OUT), and at L = 0.5 a 15 to 25 ns PD pulse emptied A and B:
wake-up after it 73 to 77 ns at ss_3v0_m40 against 54 to 56
at L = 4 (ready bench). Clipped high, L = 4 still leaves 0.035
to 0.087 uA 1.5 to 2 us after PD rises at the five corners
(pdown bench, runs clip2/clip4; design note 45).} 1130 320 0 0 0.2 0.2 {}
