# Texor datasheet

Duty-cycled class-AB current-feedback amplifier from second-generation
current conveyors, gain +2 or +4, with a READY sequencer. SKY130, 3.3 V,
5 V g5v0d10v5 MOS and res_high_po only.

Every figure in this datasheet is a simulation. Section 11 names the source of
each (extracted layout, schematic or model) and the run that made it; all
runs are of 2026-12-25 on the design at the commit that carries this file.
Limits are the Texor specification's, section 3.

## 1. Description

Texor buffers the signal-strength and monitor path of a burst-mode PON
receiver into a sampling ADC. It is powered only around each burst: PD = 1
turns every stage off (a few nA), and PD = 0 wakes it within 66 ns at the
slowest corner (76 ns at the slowest of 30 mismatch samples). The input
conveyor's X-terminal resistance is lowered by shunt feedback around a
translinear class-AB Y-to-X follower (1 to 2 ohm at low frequency), so the
bandwidth at gain +4 stays within 1.09 to 1.16 of the bandwidth at gain +2.
A small SystemVerilog sequencer counts 50 MHz clocks after PD falls and
raises READY once the output has settled.

Main figures over the five corners (section 4):

- -3 dB bandwidth at gain +2: 76 to 161 MHz (at least 60 MHz);
- bandwidth at +4 over bandwidth at +2: 1.09 to 1.16 (at least 0.7);
- THD at 10 MHz, 0.4 Vpp out: -49.4 dBc or better (at most -40 dBc);
- power enabled: 3.55 mW at tt_3v3_27, 3.11 to 3.95 mW over 30 mismatch
  samples (at most 4 mW);
- powered down: 12 nA or less (at most 2 uA);
- wake-up to 4 mV: 30 to 66 ns (at most 200 ns); READY 140 to 160 ns after
  PD falls.

Block diagram (Texor architecture, section 1):

```
                            +------------ Rf ------------+
                            |                            |
 VINP --> Y [ ccii_yx ] X --+-- Rg1 -- VREF              |
            translinear     +--/-- Rg2 -- VREF (GAIN4)  |   [ fbnet ]
            class-AB                                     |
            + shunt fb                                   |
               | DRP, DRN: output devices' drain currents |
               v                                         |
            [ ccii_z ] --> Z --> [ outbuf ] --> VOUT ----+--> 2 pF || 5 kohm to VREF
            FVF sensors,         class-AB
            cascoded copies      follower

 PD --> [ bias ] beta multiplier + start-up injector --> NB, PB, NC, PC, PDB to every stage
 CLK, RST_N, PD --> [ seq ] (SystemVerilog) --> READY
```

## 2. Pins

The analog macro (subcircuit `texor`, design/texor.spice) has seven pins; the
sequencer (module `seq`, rtl/seq.sv) is a separate 1.8 V sky130hd block with
four.

| pin | block | type | function |
|---|---|---|---|
| VDD | texor | supply | 3.0 to 3.6 V |
| VSS | texor | supply | 0 V, the substrate |
| VINP | texor | analog in | non-inverting input (the conveyor's Y), near VREF |
| VREF | texor | analog in | mid-rail reference, VDD/2, from the chip; fbnet's Rg returns to it |
| VOUT | texor | analog out | output, VREF + gain (VINP - VREF) |
| PD | texor | CMOS in, VDD levels | 1: powered down; 0: enabled |
| GAIN4 | texor | CMOS in, VDD levels | 0: gain +2; 1: gain +4 |
| clk | seq | 1.8 V logic in | 50 MHz clock |
| rst_n | seq | 1.8 V logic in | power-on reset of the 1.8 V domain, active low |
| pd | seq | 1.8 V logic in | the same control event as PD, level-shifted by the chip |
| ready | seq | 1.8 V logic out | 1: VOUT valid |

## 3. Operating conditions

The figures of sections 4 to 8 hold under these conditions (Texor
specification, section 2) at the five corners below.

| condition | value |
|---|---|
| supply VDD | 3.0 to 3.6 V, one supply |
| temperature | -40 to 85 C |
| VREF | VDD/2 |
| source | 50 ohm, referred to VREF, into VINP |
| load | 2 pF in parallel with 5 kohm, both to VREF |
| logic inputs PD, GAIN4 | VDD levels, 1 ns edges |
| sequencer clock | 50 MHz |
| output range | VREF +- 0.25 V with +-150 uA of load current, as designed (Texor architecture, section 3); every device of the signal path keeps at least 50 mV of headroom over it at the five corners (section 4) |

| corner | process | VDD | temp | res, cap |
|---|---|---|---|---|
| tt_3v3_27 | tt | 3.3 V | 27 C | typical |
| ss_3v0_m40 | ss | 3.0 V | -40 C | high |
| ss_3v0_85 | ss | 3.0 V | 85 C | high |
| ff_3v6_m40 | ff | 3.6 V | -40 C | low |
| ff_3v6_85 | ff | 3.6 V | 85 C | low |

## 4. Electrical characteristics, enabled

The table gives every figure of normal operation at every corner, on the
extracted cells (ccii_yx, ccii_z, outbuf and fbnet from their drawn
layouts, C only; bias as its schematic with estimated wire loads). Source:
`signoff run signoff/texor.toml` (section 11, run R1); stretch limits in
brackets.

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| gain at 100 kHz, GAIN4 = 0 | | 1.992 | 1.994 | 1.990 | 1.993 | 1.988 |
| gain at 100 kHz, GAIN4 = 1 | | 4.007 | 4.009 | 3.976 | 4.032 | 3.994 |
| -3 dB bandwidth, gain +2 (MHz) | >= 60 | 108.1 | 90.0 | 76.2 | 161.0 | 142.7 |
| -3 dB bandwidth, gain +4 (MHz) | | 123.2 | 98.6 | 88.3 | 175.9 | 160.3 |
| bandwidth ratio +4/+2 | >= 0.7 (0.85) | 1.140 | 1.095 | 1.158 | 1.093 | 1.123 |
| step overshoot, 100 mV in, gain +2 (%) | < 10 | 0.01 | 0.37 | 0.00 | 0.12 | 0.01 |
| step overshoot, gain +4 (%) | | 0.98 | 3.91 | 0.91 | 1.73 | 2.00 |
| THD, 10 MHz, 0.4 Vpp out, gain +2 (dBc) | <= -40 (-46) | -62.3 | -49.4 | -58.3 | -65.8 | -68.7 |
| input offset, nominal, (VOUT - VREF)/gain (mV) | | 1.75 | 0.42 | 1.26 | 1.98 | 3.43 |
| input offset rms, 30 mismatch samples, systematic included (mV) | <= 8 | 5.74 | 4.96 | 5.55 | 5.92 | 6.75 |
| supply current enabled, VINP at VREF (mA) | | 1.077 | 0.553 | 1.021 | 1.098 | 1.911 |
| power enabled (mW) | <= 4 at tt | 3.55 | 1.66 | 3.06 | 3.95 | 6.88 |
| GAIN4 edge while enabled: settling to 4 mV (ns) | | 9.2 | 11.4 | 12.0 | 23.3 | 25.7 |
| swing headroom, least Vds - Vdsat, VOUT at VREF +- 0.25 V (mV) | own, >= 50 | 179.4 | 53.4 | 101.7 | 152.1 | 139.3 |

The power row is judged at tt_3v3_27 only; the other corners' power is given
for the chip's budget (ff_3v6_85 draws 1.8 times the typical current: the
constant-gm bias rises with mobility and supply). The output noise estimate
of the earlier design (322 uV rms from 100 kHz to 100 MHz at tt, ngspice's
.noise, doc/plots/noise.sp) was not run again on the present cells.

## 5. Power-down and wake-up

PD = 1 turns every current source off and parks the class-AB gates at their
own sources. The table gives the powered-down current and the wake-up and
start-up times at every corner, from the same runs as section 4.

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| supply current, PD = 1 (nA) | <= 2000 | 2.8 | 2.1 | 5.0 | 2.2 | 11.9 |
| wake-up: PD falls to VOUT within 4 mV (ns) | <= 200 | 39.5 | 66.1 | 52.8 | 29.6 | 29.8 |
| wake-up with Z held at VDD in power-down (ns) | <= 200 | 39.6 | 90.1 | 59.3 | 29.6 | 29.9 |
| of it, the last bias line within 1 % (ns) | own, 60 | 46.3 | 49.3 | 56.6 | 35.5 | 42.1 |
| supply-ramp start-up, PD = 0, 10 us ramp (ns after its end) | <= 200 | 0 | 0 | 0 | 0 | 0 |

The supply-ramp figure is 0 because the amplifier is already settled when the
ramp ends. Every start-up figure above is printed only when the same run
proves the amplifier alive: its supply current within 25 % of the design
value and a 10 mV input step giving 20 mV +- 5 % at VOUT (design review, R7).

The ready bench (section 6) measures the wake-up, the later of VOUT within
4 mV and supply current within 2 %, after each of its cases (run R1):

| wake-up after (ns) | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|
| a full power-down (1 us) | 43.1 | 62.3 | 53.4 | 33.1 | 37.5 |
| a 5 ns PD pulse | 56.8 | 63.6 | 77.1 | 39.0 | 49.9 |
| a 15 ns PD pulse | 46.7 | 53.9 | 67.2 | 31.8 | 39.8 |
| a 25 ns PD pulse | 41.2 | 48.6 | 57.5 | 32.0 | 35.7 |

### Over mismatch

A figure that mismatch moves holds only if it holds at every one of the
kit's 30 fixed-seed mismatch samples at its tightest corner (design review
R18, R19; run R1):

| figure, 30 samples | corner | limit | range | sigma |
|---|---|---|---|---|
| wake-up, PD to VOUT within 4 mV (ns) | ss_3v0_m40 | <= 200 (target 120) | 59.2 to 76.0 | 3.75 |
| wake-up, Z held at VDD in power-down (ns) | ss_3v0_m40 | <= 200 | 75.6 to 106.1 | 6.76 |
| the last bias line within 1 % (ns) | ss_3v0_m40 | own, <= 60 | 47.3 to 53.5 | 1.42 |
| power enabled (mW) | tt_3v3_27 | <= 4 | 3.11 to 3.95 | 0.208 |
| READY margin after the longest wake-up (ns) | ss_3v0_m40 | >= 0 | 68.9 to 80.1 | 2.43 |
| READY after PD falls, latest (ns) | ss_3v0_m40 | <= 300 | 160.45 at every sample | 0 |

## 6. READY timing

The sequencer counts N = 6 clocks after a two-flop synchroniser (the
slowest wake-up sample at ss_3v0_m40, 106.1 ns, plus one clock); pd or not
rst_n presets the synchroniser and clears the count and READY at once, and
release is synchronous (design review, R10). READY therefore rises N+1 to
N+2 clocks after PD falls, 140 to 160 ns at 50 MHz, whatever the pulse. The
table gives the transistor-level figures of the ready bench: the whole
amplifier (four cells extracted) and rtl/seq.sv through ngspice's d_cosim with
Icarus, in one transient per corner (run R1).

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| READY after PD falls, earliest (ns) | | 140.85 | 140.85 | 140.85 | 140.85 | 140.85 |
| READY after PD falls, latest (ns) | <= 300 | 160.45 | 160.45 | 160.45 | 160.45 | 160.45 |
| READY after rst_n's release, PD low (ns) | | 150.10 | 150.10 | 150.10 | 150.10 | 150.10 |
| margin: earliest READY less the longest wake-up (ns) | >= 0 | 84.1 | 77.3 | 63.8 | 101.8 | 90.9 |

The cases tried at each corner are PD falling 0.2 ns after and 0.2 ns before
a rising clock edge from a full power-down, PD pulses of 5, 15 and 25 ns from
the enabled state falling at both phases, and a supply ramp with rst_n
released at its end. READY is 0 while PD is high and after reset, never
unknown; the sequencer's own bench in Icarus (22 phases, the pulses, reset in
the middle of a count) found 0 failures and 0 unknown outputs (run R1).

The sequencer through the kit's stock OpenROAD flow (sky130hd, 20 ns clock,
5 % derate, routed parasitics), run R1:

| figure | limit | value |
|---|---|---|
| routing violations | 0 | 0 |
| worst setup slack, slow (ss_100C_1v60) (ns) | >= 0 | 14.21 |
| worst hold slack, slow (ns) | >= 0 | 0.67 |
| worst setup slack, fast (ff_n40C_1v95) (ns) | >= 0 | 15.40 |
| worst hold slack, fast (ns) | >= 0 | 0.21 |
| standard cells, their area | | 25, 324.1 um2 |

## 7. Burst operation

Energy per burst is a model figure, measured on the design before the
present bias, power and layout changes and not run again (its wake-up and
power are lower now): `make burst` plays a seeded train of 20
bursts (1 to 20 us long, mean 9.04 us; gaps of 2 to 40 us) on the real-number
model with the sequencer, PD falling 300 ns before each burst, a 10 MHz,
0.4 Vpp output signal during it (doc/burst.md, run R4).

| figure | tt_3v3_27 | ss_3v0_m40 | ff_3v6_85 |
|---|---|---|---|
| energy per burst, mean (nJ) | 36.6 | 17.4 | 72.2 |
| of it, wake-up, PD falling to READY (nJ) | 0.76 | 0.33 | 1.54 |
| power while enabled, with the signal (mW) | 3.93 | 1.88 | 7.76 |
| average power, PD low 28.3 % of the time (uW) | 1107 | 527 | 2186 |

The model's wake-up part reads 16 % low against the transistors at tt (its
supply current misses the 2.9 mA start-up peak): 0.4 % of the energy per
burst.

## 8. The real-number model

model/texor.sv is a real-number SystemVerilog model whose parameters
model/extract.tcl sets from the corner's block runs on the extracted cells
(model/README.md). Its bandwidth against the transistors' at each corner,
run R1:

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| model bw, gain +2 (MHz) | | 104.2 | 84.4 | 71.4 | 150.7 | 136.9 |
| transistors' bw, gain +2 (MHz) | | 108.1 | 90.0 | 76.2 | 161.0 | 142.7 |
| difference (%) | <= 15 | 3.56 | 6.21 | 6.40 | 6.40 | 4.06 |
| model bw, gain +4 (MHz) | | 121.6 | 93.0 | 84.2 | 176.3 | 163.1 |

## 9. Typical curves

The curves are at tt_3v3_27 on the design before the present bias, power
and layout changes (ccii_yx and ccii_z extracted, the other cells as
schematics), drawn by doc/plots/plots.tcl (`make plots`, run R5); they were
not drawn again (gnuplot is not on this machine).

AC response at gain +2 and +4:

![AC response](plots/ac.png)

Step response, 100 mV at VINP, gain +2:

![step](plots/step.png)

Wake-up from power-down (VOUT and the supply current):

![wake-up](plots/wake.png)

Harmonics at VOUT, 10 MHz, 0.4 Vpp, gain +2:

![harmonics](plots/thd.png)

## 10. Layout and limitations

Four cells are drawn, one Magic Tcl script a cell sharing layout/lib.tcl:
ccii_yx 50.4 x 128.3 um and ccii_z 40.3 x 87.7 um (layout/core.tcl), outbuf
61.2 x 105.9 um (layout/outbuf.tcl), fbnet 283.6 x 56.0 um (layout/fbnet.tcl:
Rf, Rg1 and Rg2 from one res_high_po unit, interdigitated with dummies). Each
has zero DRC errors in KLayout and Magic and an LVS match (`signoff run
signoff/core.toml`, SIGNOFF PASS, run R2). The bias cell and the macro's top
(ring, straps, pins, LEF) are not drawn yet; bias rests on its schematic with
estimated wire loads (doc/estimates.md).

![the four drawn cells: ccii_yx, ccii_z and outbuf in a row, fbnet under them](layout.png)

Limitations, each an open row of signoff/pending with its figure:

- The X port is inductive above the shunt loop's crossover: |Zx| at 100 MHz
  is 83 to 242 ohm and its inductance 120 to 332 nH, against the
  architecture's 120 ohm and 150 nH budgets; the shunt loop's margin measured
  with ideal drains is 49.5 deg against 60. The loop's margin in the whole
  amplifier (46.6 to 48.7 deg at +2) and the bandwidth ratio (1.09 to 1.16)
  are met; the architecture lets stability win over the |Zx| budget.
- At the crossing corners the swing headroom misses at ss_3v0_m40 with low
  passives and at ff_3v0_85 (doc/crossings.md; outside CI).

## 11. Sources of the figures

| run | command | what it gives | netlist |
|---|---|---|---|
| R1 | `signoff run signoff/texor.toml` (`make test`): every bench at the five corners, the rows over 30 mismatch samples, the ready, model, seq and flow benches | sections 1, 4, 5, 6, 8 | ccii_yx, ccii_z, outbuf, fbnet extracted, bias schematic; model; RTL; routed sequencer |
| R2 | `signoff run signoff/core.toml` | section 10 | the four drawn cells |
| R4 | `make burst CORNER=C` at three corners, on the earlier design | section 7 | model |
| R5 | `make plots` and the .noise estimate, on the earlier design | section 9, the noise sentence of section 4 | ccii_yx, ccii_z extracted, others schematic |

All on 2026-12-25 with signoff 1.6c, ngspice 45, Icarus 13, OpenROAD 26Q2
(ORFS in $FLOW_HOME), Magic 8.3, the SKY130 kit under $PDK_ROOT.
