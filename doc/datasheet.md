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
turns every stage off (under 0.1 uA 1.5 us after PD rises, after a burst that
clipped the output high as well), and PD = 0 wakes it within 65 ns at the
slowest corner with the input at mid-rail (76 ns with it 0.1 V below, 90 ns
at the slowest of 30 mismatch samples). The input conveyor's X-terminal
resistance is lowered by shunt feedback around a translinear class-AB
Y-to-X follower (1 to 2 ohm at low frequency), so the bandwidth at gain +4
stays within 0.99 to 1.09 of the bandwidth at gain +2.
A small SystemVerilog sequencer counts 50 MHz clocks after PD falls and
raises READY once the output has settled.

Main figures over the five corners (section 4):

- -3 dB bandwidth at gain +2: 87 to 183 MHz (at least 60 MHz);
- bandwidth at +4 over bandwidth at +2: 0.99 to 1.09 (at least 0.7);
- THD at 10 MHz, 0.4 Vpp out: -49.5 dBc or better (at most -40 dBc);
- power enabled: 3.34 mW at tt_3v3_27; over 100 mismatch samples 2.87 to
  3.79 mW, mean + 3 sigma 3.90 mW (at most 4 mW);
- input offset, nominal: within 0.62 mV at every corner; 5.9 mV rms or less
  over 30 mismatch samples (at most 8 mV);
- powered down: 91 nA or less 1.5 to 2 us after PD rises, 87 nA or less
  after a burst that clipped the output high (at most 2 uA);
- wake-up to 4 mV: 29 to 65 ns with the input at mid-rail, 30 to 76 ns with
  it 0.1 V off (at most 200 ns); READY 140 to 160 ns after PD falls.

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
| gain at 100 kHz, GAIN4 = 0 | | 1.993 | 1.995 | 1.992 | 1.994 | 1.990 |
| gain at 100 kHz, GAIN4 = 1 | | 4.009 | 4.010 | 3.979 | 4.034 | 3.998 |
| -3 dB bandwidth, gain +2 (MHz) | >= 60 | 124.2 | 100.2 | 86.6 | 182.8 | 164.9 |
| -3 dB bandwidth, gain +4 (MHz) | | 129.6 | 101.0 | 94.8 | 180.8 | 167.8 |
| bandwidth ratio +4/+2 | >= 0.7 (0.85) | 1.044 | 1.009 | 1.094 | 0.989 | 1.017 |
| step overshoot, 100 mV in, gain +2 (%) | < 10 | 0.14 | 0.79 | 0.01 | 0.36 | 0.11 |
| step overshoot, gain +4 (%) | own, < 10 | 3.92 | 5.40 | 2.57 | 4.09 | 6.13 |
| THD, 10 MHz, 0.4 Vpp out, gain +2 (dBc) | <= -40 (-46) | -63.0 | -49.5 | -59.1 | -66.4 | -70.0 |
| input offset, nominal, (VOUT - VREF)/gain (mV) | own, +-1.5 | 0.04 | -0.44 | -0.57 | 0.51 | 0.62 |
| input offset rms, 30 mismatch samples, systematic included (mV) | <= 8 | 5.41 | 4.82 | 5.38 | 5.51 | 5.93 |
| supply current enabled, VINP at VREF (mA) | | 1.013 | 0.522 | 0.962 | 1.034 | 1.795 |
| power enabled (mW) | <= 4 at tt | 3.34 | 1.57 | 2.89 | 3.72 | 6.46 |
| GAIN4 edge while enabled: settling to 4 mV (ns) | own, <= 100 | 9.2 | 11.4 | 11.9 | 23.3 | 25.6 |
| swing headroom, least Vds - Vdsat, VOUT at VREF +- 0.25 V (mV) | own, >= 50 | 201.9 | 51.5 | 113.3 | 169.7 | 117.4 |
| output noise, 100 kHz to 100 MHz, gain +2 (uV rms) | | 318 | 273 | 348 | 274 | 355 |
| output noise density at 1 MHz / 10 MHz (nV/sqrt(Hz)) | | 61 / 36 | 48 / 31 | 65 / 41 | 57 / 31 | 73 / 40 |
| overdrive recovery at gain +4, output clipped high (ns) | | 53.9 | 97.2 | 61.9 | 44.4 | 30.9 |
| overdrive recovery at gain +4, output clipped low (ns) | | 17.1 | 36.1 | 20.2 | 16.9 | 10.7 |

The power row is judged at tt_3v3_27 only; the other corners' power is given
for the chip's budget (ff_3v6_85 draws 1.8 times the typical current: the
constant-gm bias rises with mobility and supply). The nominal offset is the
offset bench's sample without mismatch; its own row holds it within 1.5 mV
at every corner (design review R28). The noise is ngspice's .noise estimate
(doc/plots/noise.sp, run R5), the 50 ohm source's noise included; gain +4 is
not given, because the kit gives its fully-on switch negative thermal noise.

Overdrive recovery (benches/overdrive.sp, run R6) is the time from the input's
return until VOUT enters and stays within 4 mV of its final value, after the
input held VOUT in its limit for 200 ns (an input of VREF +- 0.5 V asks for
2 V at the output; it clips at +526 to +993 mV and -381 to -942 mV from
VREF) and then came back to VREF +- 0.05 V. The output clipped high recovers
later than the wake-up at every corner: outbuf's B node, the gate of its p
output device, follows Z to the rail and comes back on the sink current alone
(design note 44).

## 5. Power-down and wake-up

PD = 1 turns every current source off and parks the class-AB gates at their
own sources, through an n and a p switch each, so that this holds wherever
the output was left. The table gives the powered-down current and the
wake-up and start-up times at every corner, from the same runs as section 4.
The powered-down current is the mean over 1.5 to 2 us after PD rises, inside
the shortest gap between bursts (2 us), while it is still falling; the row's
figure is the worst of the pdown bench's runs.

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| supply current, PD = 1, worst run (nA) | <= 2000 | 68.6 | 53.1 | 84.6 | 52.4 | 90.7 |
| of it, after a burst that clipped the output high, gain +2 (nA) | own, <= 2000 | 54.9 | 35.1 | 67.5 | 35.0 | 76.3 |
| of it, after a burst that clipped the output high, gain +4 (nA) | own, <= 2000 | 62.5 | 47.7 | 80.7 | 43.6 | 87.0 |
| wake-up: PD falls to VOUT within 4 mV (ns) | <= 200 | 38.9 | 65.4 | 52.0 | 29.2 | 29.5 |
| wake-up with VINP at VREF + 0.1 V (ns) | own, <= 200 | 37.1 | 64.4 | 49.9 | 27.3 | 28.5 |
| wake-up with VINP at VREF - 0.1 V (ns) | own, <= 200 | 40.6 | 76.2 | 53.7 | 30.7 | 30.1 |
| wake-up with Z held at VDD in power-down (ns) | own, <= 200 | 38.9 | 74.3 | 53.9 | 29.2 | 29.5 |
| of it, the last bias line within 1 % (ns) | own, 60 | 45.9 | 48.7 | 56.1 | 35.2 | 42.0 |
| supply-ramp start-up, PD = 0, 10 us ramp (ns after its end) | <= 200 | 0 | 0 | 0 | 0 | 0 |

The supply-ramp figure is 0 because the amplifier is already settled when the
ramp ends. With the input 0.1 V below mid-rail the output first kicks up,
then Z and VOUT swing down to the output's sink limit before settling, so
that wake-up is the longest of the three (design review R29). Every
start-up figure above is printed only when the same run proves the
amplifier alive: its supply current within 25 % of the design value and a
10 mV input step giving 20 mV +- 5 % at VOUT (design review, R7). The
design value is measured in the same run, from copies of the bias cell's NB
diode (benches/alive_ref.inc), so the benches run at any supply,
temperature and process in the ranges of section 3.

The ready bench (section 6) measures the wake-up, the later of VOUT within
4 mV and supply current within 2 %, after each of its cases (run R1):

| wake-up after (ns) | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|
| a full power-down (1 us) | 42.7 | 61.5 | 52.8 | 32.8 | 37.1 |
| a full power-down, VINP at VREF + 0.1 V | 42.3 | 61.5 | 52.3 | 32.6 | 37.2 |
| a full power-down, VINP at VREF - 0.1 V | 42.6 | 72.6 | 53.7 | 32.3 | 37.5 |
| a burst end that clipped the output high (VINP at VREF + 0.5 V), then 2 us powered down | 42.7 | 61.5 | 52.9 | 32.8 | 37.2 |
| a 5 ns PD pulse | 56.2 | 62.9 | 76.5 | 38.7 | 49.5 |
| a 15 ns PD pulse | 46.0 | 55.9 | 66.6 | 31.1 | 39.4 |
| a 25 ns PD pulse | 40.7 | 54.3 | 57.1 | 31.4 | 35.3 |

### Over mismatch

A figure that mismatch moves holds only if it holds at every one of the
kit's 30 fixed-seed mismatch samples at its tightest corner (design review
R18, R19, R29); power holds at its mean plus three sigma over 100 samples
(R27). Run R1:

| figure | corner | limit | range | sigma |
|---|---|---|---|---|
| wake-up, PD to VOUT within 4 mV, 30 samples (ns) | ss_3v0_m40 | <= 200 (target 120) | 59.8 to 73.1 | 3.30 |
| wake-up, VINP at VREF + 0.1 V, 30 samples (ns) | ss_3v0_m40 | own, <= 200 | 57.1 to 72.7 | 3.96 |
| wake-up, VINP at VREF - 0.1 V, 30 samples (ns) | ss_3v0_m40 | own, <= 200 | 69.4 to 90.4 | 4.66 |
| wake-up, Z held at VDD in power-down, 30 samples (ns) | ss_3v0_m40 | own, <= 200 | 63.7 to 85.1 | 5.13 |
| the last bias line within 1 %, 30 samples (ns) | ss_3v0_m40 | own, <= 60 | 46.8 to 51.6 | 1.21 |
| power enabled, 30 samples (mW) | tt_3v3_27 | <= 4 | 2.94 to 3.72 | 0.187 |
| power enabled, 100 samples (mW) | tt_3v3_27 | mean + 3 sigma <= 4 | 2.87 to 3.79, mean 3.348, mean + 3 sigma 3.902 | 0.185 |
| READY margin after the longest wake-up, 30 samples (ns) | ss_3v0_m40 | >= 0 | 55.3 to 75.0 | 4.67 |
| READY after PD falls, latest, 30 samples (ns) | ss_3v0_m40 | <= 300 | 160.45 at every sample | 0 |

## 6. READY timing

The sequencer counts N = 6 clocks after a two-flop synchroniser (the
slowest wake-up sample at ss_3v0_m40 plus one clock: 106.1 ns when N was
chosen; on the present design the slowest sample wakes in 90.4 ns, with the
input 0.1 V below mid-rail); pd or not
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
| READY after rst_n's release, PD low (ns) | | 150.15 | 150.15 | 150.15 | 150.15 | 150.15 |
| margin: earliest READY less the longest wake-up (ns) | >= 0 | 84.69 | 68.26 | 64.33 | 102.14 | 91.39 |

The cases tried at each corner are PD falling 0.2 ns after and 0.2 ns before
a rising clock edge from a full power-down, with VINP at VREF and at VREF +-
0.1 V, PD pulses of 5, 15 and 25 ns from the enabled state falling at both
phases, a burst end that clipped the output high (VINP at VREF + 0.5 V for
300 ns, back to VREF as PD rises) followed by 2 us powered down, and a supply
ramp with rst_n released at its end. The clock runs
from 100 ns before each release to 500 ns after it; outside those windows
PD or rst_n holds the sequencer cleared, or READY is up and the count has
stopped. READY is 0 while PD is high and after reset, never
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

Energy per burst is a model figure: `make burst` plays a seeded train of 20
bursts (1 to 20 us long, mean 9.04 us; gaps of 2 to 40 us) on the real-number
model with the sequencer, PD falling 300 ns before each burst, a 10 MHz,
0.4 Vpp output signal during it (doc/burst.md, run R4).

| figure | tt_3v3_27 | ss_3v0_m40 | ff_3v6_85 |
|---|---|---|---|
| energy per burst, mean (nJ) | 32.0 | 15.3 | 61.3 |
| of it, wake-up, PD falling to READY (nJ) | 0.46 | 0.21 | 0.89 |
| power while enabled, with the signal (mW) | 3.44 | 1.65 | 6.57 |
| average power, PD low 28.3 % of the time (uW) | 970 | 464 | 1855 |

The model's wake-up part reads about 4 % low against the transistors at tt
(its supply current misses the 1.96 mA start-up peak): under 0.1 % of the
energy per burst.

## 8. The real-number model

model/texor.sv is a real-number SystemVerilog model whose parameters
model/extract.tcl sets from the corner's block runs on the extracted cells
(model/README.md). Its bandwidth against the transistors' at each corner,
run R1:

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| model bw, gain +2 (MHz) | | 119.8 | 91.4 | 77.4 | 175.8 | 160.4 |
| transistors' bw, gain +2 (MHz) | | 124.2 | 100.2 | 86.6 | 182.8 | 164.9 |
| difference (%) | <= 15 | 3.56 | 8.74 | 10.63 | 3.82 | 2.75 |
| model bw, gain +4 (MHz) | | 128.4 | 93.6 | 88.4 | 184.8 | 174.1 |

## 9. Typical curves

The curves are at tt_3v3_27 on the present design (ccii_yx, ccii_z, outbuf
and fbnet extracted, bias as its schematic), drawn by doc/plots/plots.tcl
(`make plots`, run R5).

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
ccii_yx 50.4 x 127.3 um and ccii_z 40.3 x 88.2 um (layout/core.tcl), outbuf
66.5 x 106.6 um (layout/outbuf.tcl), fbnet 283.6 x 56.0 um (layout/fbnet.tcl:
Rf, Rg1 and Rg2 from one res_high_po unit, interdigitated with dummies). Each
has zero DRC errors in KLayout and Magic and an LVS match (`signoff run
signoff/core.toml`, SIGNOFF PASS, run R2). The bias cell and the macro's top
(ring, straps, pins, LEF) are not drawn yet; bias rests on its schematic with
estimated wire loads (doc/estimates.md).

![the four drawn cells: ccii_yx, ccii_z and outbuf in a row, fbnet under them](layout.png)

Limitations, each an open row of signoff/pending with its figure:

- The X port is inductive above the shunt loop's crossover: |Zx| at 100 MHz
  is 99 to 295 ohm and its inductance 143 to 403 nH, against the
  architecture's 120 ohm and 150 nH budgets; the shunt loop's margin measured
  with ideal drains is 49.8 deg against 60. The loop's margin in the whole
  amplifier (46.2 to 48.5 deg at +2) and the bandwidth ratio (0.99 to 1.09)
  are met; the architecture lets stability win over the |Zx| budget.
- The n-side Z mirror's current gain spreads with sigma 0.0265 over 30
  mismatch samples at ss_3v0_m40, against the 0.02 budget of design review
  R11 (0.018 at tt_3v3_27, 0.017 at ff_3v6_85): the n sensor works near
  triode there, so its gain follows the NC line's level. The offset row it
  serves holds at that corner (4.8 mV rms).
- At the crossing corners the swing headroom misses at ss_3v0_m40 with low
  passives, 23 mV in outbuf's sink (doc/crossings.md; outside CI).

## 11. Sources of the figures

| run | command | what it gives | netlist |
|---|---|---|---|
| R1 | `signoff run signoff/texor.toml` (`make test`): every bench at the five corners, the rows over 30 and 100 mismatch samples, the ready, model, seq and flow benches | sections 1, 4, 5, 6, 8 | ccii_yx, ccii_z, outbuf, fbnet extracted, bias schematic; model; RTL; routed sequencer |
| R2 | `signoff run signoff/core.toml` | section 10 | the four drawn cells |
| R3 | `signoff sim signoff/texor.toml power --corner` all five `--samples 0` | supply current and power at the corners other than tt (section 4) | as R1 |
| R4 | `make burst CORNER=C MODEL_OUT=build/burst/model_C` at three corners | section 7 | model |
| R5 | `make plots`; `signoff sim signoff/plots.toml plot_noise --corner` all five `--samples 0` | section 9, the noise rows of section 4 | as R1 |
| R6 | `signoff sim signoff/texor.toml overdrive --corner` all five `--samples 0` | the overdrive rows of section 4 | as R1 |

All on 2026-12-25 with signoff 1.6c, ngspice 45, Icarus 13, OpenROAD 26Q2
(ORFS in $FLOW_HOME), Magic 8.3, the SKY130 kit under $PDK_ROOT.
