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
turns every stage off (a few nA), and PD = 0 wakes it within 170 ns at the
slowest corner. The input conveyor's X-terminal resistance is lowered by
shunt feedback around a translinear class-AB Y-to-X follower (1 to 2 ohm at
low frequency), so the bandwidth at gain +4 stays within 0.87 to 1.07 of the
bandwidth at gain +2. A small SystemVerilog sequencer counts 50 MHz clocks
after PD falls and raises READY once the output has settled.

Main figures over the five corners (section 4):

- -3 dB bandwidth at gain +2: 78 to 220 MHz (at least 60 MHz);
- bandwidth at +4 over bandwidth at +2: 0.87 to 1.07 (at least 0.7);
- THD at 10 MHz, 0.4 Vpp out: -54.9 dBc or better (at most -40 dBc);
- power enabled: 3.84 mW at tt_3v3_27 (at most 4 mW);
- powered down: 7 nA or less (at most 2 uA);
- wake-up to 4 mV: 64 to 170 ns (at most 200 ns); READY 220 to 240 ns after
  PD falls.

Block diagram (Texor architecture, section 1):

```
                            +------------ Rf ------------+
                            |                            |
 VINP --> Y [ ccii_yx ] X --+-- Rg1 -- VREF              |
            translinear     +-- Rg2 --/ -- VREF (GAIN4)  |   [ fbnet ]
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
| output range | VREF +- 0.25 V with +-150 uA of load current, as designed (Texor architecture, section 3); the headroom row is short at ss_3v0_m40 (section 10) |

| corner | process | VDD | temp | res, cap |
|---|---|---|---|---|
| tt_3v3_27 | tt | 3.3 V | 27 C | typical |
| ss_3v0_m40 | ss | 3.0 V | -40 C | high |
| ss_3v0_85 | ss | 3.0 V | 85 C | high |
| ff_3v6_m40 | ff | 3.6 V | -40 C | low |
| ff_3v6_85 | ff | 3.6 V | 85 C | low |

## 4. Electrical characteristics, enabled

The table gives every figure of normal operation at every corner, on the
extracted core (ccii_yx and ccii_z from their drawn layout, C only; bias,
outbuf and fbnet as schematics with estimated wire loads). Source: `make
corners` (section 11, runs R1 and R2); stretch limits in brackets.

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| gain at 100 kHz, GAIN4 = 0 | | 1.991 | 1.993 | 1.988 | 1.994 | 1.986 |
| gain at 100 kHz, GAIN4 = 1 | | 3.988 | 3.983 | 3.965 | 4.001 | 3.976 |
| -3 dB bandwidth, gain +2 (MHz) | >= 60 | 129.4 | 101.7 | 78.4 | 220.0 | 172.5 |
| -3 dB bandwidth, gain +4 (MHz) | | 127.1 | 100.1 | 83.7 | 190.4 | 160.3 |
| bandwidth ratio +4/+2 | >= 0.7 (0.85) | 0.982 | 0.984 | 1.067 | 0.866 | 0.930 |
| step overshoot, 100 mV in, gain +2 (%) | < 10 | 0.03 | 0.09 | 0.02 | 0.09 | 0.03 |
| step overshoot, gain +4 (%) | | 0.08 | 0.97 | 0.05 | 3.12 | 0.08 |
| THD, 10 MHz, 0.4 Vpp out, gain +2 (dBc) | <= -40 (-46) | -61.3 | -55.7 | -54.9 | -66.3 | -65.2 |
| input offset, nominal, (VOUT - VREF)/gain (mV) | | -0.03 | -0.54 | -0.37 | 0.15 | 1.17 |
| input offset rms, 30 mismatch samples, systematic included (mV) | <= 8 | 5.44 | 4.84 | 5.64 | 5.16 | 5.98 |
| supply current enabled, VINP at VREF (mA) | | 1.163 | 0.598 | 1.159 | 1.071 | 2.124 |
| power enabled (mW) | <= 4 at tt | 3.84 | 1.80 | 3.48 | 3.86 | 7.65 |
| output noise, 100 kHz to 100 MHz, gain +2 (uV rms), estimate | | 322 | 280 | 349 | 280 | 358 |
| output noise density at 1 MHz (nV/sqrt(Hz)), estimate | | 67 | 56 | 72 | 59 | 78 |
| output noise density at 10 MHz (nV/sqrt(Hz)), estimate | | 37 | 32 | 43 | 31 | 41 |
| GAIN4 edge while enabled: settling to 4 mV (ns) | | 7.6 | 9.5 | 10.2 | 5.8 | 5.4 |

The power row is judged at tt_3v3_27 only; the other corners' power is given
for the chip's budget (ff_3v6_85 draws 1.8 times the typical current: the
constant-gm bias rises with mobility and supply). The noise rows are an
estimate from ngspice's .noise (doc/plots/noise.sp, run R5), with the 50 ohm
source's own noise included; the gain +4 noise is not given, because the kit
gives the fully-on switch of Rg2 (an nfet_g5v0d10v5) negative thermal noise.

## 5. Power-down and wake-up

PD = 1 turns every current source off and parks the class-AB gates at their
own sources. The table gives the powered-down current and the wake-up and
start-up times at every corner, from the same runs as section 4.

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| supply current, PD = 1 (nA) | <= 2000 | 0.6 | 0.5 | 2.1 | 0.5 | 7.1 |
| wake-up: PD falls to VOUT within 4 mV (ns) | <= 200 | 88.6 | 169.9 | 114.4 | 70.7 | 64.5 |
| of it, bias line NB within 1 % (ns) | | 80.5 | 113.8 | 100.2 | 64.8 | 78.5 |
| supply-ramp start-up, PD = 0, 10 us ramp (ns after its end) | <= 200 | 0 | 0 | 0 | 0 | 0 |

The supply-ramp figure is 0 because the amplifier is already settled when the
ramp ends. Every start-up figure above is printed only when the same run
proves the amplifier alive: its supply current within 25 % of the design
value and a 10 mV input step giving 20 mV +- 5 % at VOUT (design review, R7).

A PD pulse shorter than a full power-down can wake more slowly, most at the
slow cold corner (the cause is not analysed yet). The ready bench (section 6)
measures the wake-up, the later of VOUT within 4 mV and supply current within
2 %, after each of its cases (run R3); the 15 ns case is there because a sweep
of pulse widths from 5 to 700 ns at ss_3v0_m40 (the ready bench with the width
varied, 2026-12-25, while it was built) found the longest wake-up at 15 ns.

| wake-up after (ns) | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|
| a full power-down (1 us) | 111.5 | 169.7 | 128.1 | 95.3 | 99.8 |
| a 5 ns PD pulse | 125.6 | 170.8 | 151.8 | 102.1 | 112.2 |
| a 15 ns PD pulse | 116.7 | 195.5 | 144.2 | 95.2 | 102.3 |
| a 25 ns PD pulse | 110.9 | 186.1 | 134.4 | 95.1 | 98.5 |

The 15 ns case is held by a row of the project's own (wakeup_pd_pulse,
at most 200 ns): 195.5 ns at ss_3v0_m40 is its closest approach.

## 6. READY timing

The sequencer counts N = 10 clocks after a two-flop synchroniser; pd or not
rst_n presets the synchroniser and clears the count and READY at once, and
release is synchronous (design review, R10). READY therefore rises N+1 to
N+2 clocks after PD falls, 220 to 240 ns at 50 MHz, whatever the pulse. The
table gives the transistor-level figures of the ready bench: the whole
amplifier (core extracted) and rtl/seq.sv through ngspice's d_cosim with
Icarus, in one transient per corner (run R3).

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| READY after PD falls, earliest (ns) | | 220.85 | 220.85 | 220.85 | 220.85 | 220.85 |
| READY after PD falls, latest (ns) | <= 300 | 240.45 | 240.45 | 240.45 | 240.45 | 240.45 |
| READY after rst_n's release, PD low (ns) | | 230.15 | 230.15 | 230.15 | 230.15 | 230.15 |
| margin: earliest READY less the longest wake-up (ns) | >= 0 | 95.3 | 25.3 | 69.1 | 118.8 | 108.7 |

The cases tried at each corner are PD falling 0.2 ns after and 0.2 ns before
a rising clock edge from a full power-down, PD pulses of 5, 15 and 25 ns from
the enabled state falling at both phases, and a supply ramp with rst_n
released at its end. READY is 0 while PD is high and after reset, never
unknown; the sequencer's own bench in Icarus (22 phases, the pulses, reset in
the middle of a count) found 0 failures and 0 unknown outputs (run R3).

The sequencer through the kit's stock OpenROAD flow (sky130hd, 20 ns clock,
5 % derate, routed parasitics), run R3:

| figure | limit | value |
|---|---|---|
| routing violations | 0 | 0 |
| worst setup slack, slow (ss_100C_1v60) (ns) | >= 0 | 14.17 |
| worst hold slack, slow (ns) | >= 0 | 0.64 |
| worst setup slack, fast (ff_n40C_1v95) (ns) | >= 0 | 15.38 |
| worst hold slack, fast (ns) | >= 0 | 0.20 |
| standard cells, their area | | 28, 381.6 um2 |

## 7. Burst operation

Energy per burst is a model figure: `make burst` plays a seeded train of 20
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
model/extract.tcl sets from the corner's block runs on the extracted core
(model/README.md). Its bandwidth against the transistors' at each corner,
run R3:

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| model bw, gain +2 (MHz) | | 125.6 | 100.7 | 78.3 | 221.5 | 162.6 |
| transistors' bw, gain +2 (MHz) | | 129.4 | 101.7 | 78.4 | 220.0 | 172.5 |
| difference (%) | <= 15 | 2.94 | 1.02 | 0.10 | 0.70 | 5.73 |
| model bw, gain +4 (MHz) | | 127.5 | 101.2 | 84.6 | 196.3 | 163.3 |

## 9. Typical curves

The curves are at tt_3v3_27 on the extracted core, drawn by
doc/plots/plots.tcl (`make plots`, run R5).

AC response at gain +2 and +4:

![AC response](plots/ac.png)

Step response, 100 mV at VINP, gain +2:

![step](plots/step.png)

Wake-up from power-down (VOUT and the supply current):

![wake-up](plots/wake.png)

Harmonics at VOUT, 10 MHz, 0.4 Vpp, gain +2:

![harmonics](plots/thd.png)

## 10. Layout and limitations

The core, ccii_yx and ccii_z, is drawn by layout/core.tcl (Magic): ccii_yx
48.3 x 126.9 um (6128 um2), ccii_z 40.3 x 90.7 um (3656 um2), zero DRC errors
in KLayout and Magic, LVS match (`signoff run signoff/core.toml`, SIGNOFF
PASS, run R6). bias, outbuf and fbnet are not drawn yet: their figures rest
on their schematics with estimated wire loads (doc/estimates.md).

![the drawn core: ccii_yx left, ccii_z right](core_layout.png)

Limitations, each an open row of signoff/pending with its figure:

- Headroom: at ss_3v0_m40 the least Vds - Vdsat on the signal path is 24 mV
  at X = VREF - 0.15 V (ccii_yx's B sink), against the design review's 50 mV;
  THD there is -55.7 dBc. At the crossing corner ss_3v0_m40 with low
  passives it is -45 mV (doc/crossings.md).
- The X port is inductive above the shunt loop's crossover: |Zx| at 100 MHz
  is 76 to 196 ohm and its inductance 107 to 268 nH, against the
  architecture's 120 ohm and 150 nH budgets; the shunt loop's margin measured
  with ideal drains is 52.7 deg against 60. The loop's margin in the whole
  amplifier (52.1 to 58.7 deg at +2) and the bandwidth ratio (0.87 to 1.07)
  are met; the architecture lets stability win over the |Zx| budget.
- The Z mirrors' current gain falls to 0.79 (p side) and 0.85 (n side) at
  ss_3v0_m40 (0.95 and 0.93 at tt); no row is on it outside tt.

## 11. Sources of the figures

| run | command | what it gives | netlist |
|---|---|---|---|
| R1 | `make corners` (signoff sim, every bench at the five corners, nominal) | sections 4 and 5 | core extracted, others schematic |
| R2 | the same target's 30-sample mismatch run of the offset bench | offset rms | core extracted, others schematic |
| R3 | `signoff run signoff/texor.toml` (rows; the ready, model, seq and flow benches) | sections 5 (pulses), 6, 8 | core extracted; model; RTL; routed sequencer |
| R4 | `make burst CORNER=C` at three corners | section 7 | model |
| R5 | `make plots` (signoff/plots.toml: the curves at tt_3v3_27) and `signoff sim signoff/plots.toml plot_noise --corner` the five corners (the .noise estimate) | sections 4 (noise), 9 | core extracted, others schematic |
| R6 | `signoff run signoff/core.toml` | section 10 | drawn core |

All on 2026-12-25 with signoff 1.6c, ngspice 45, Icarus 13, OpenROAD 26Q2
(ORFS in $FLOW_HOME), Magic 8.3, the SKY130 kit under $PDK_ROOT.
