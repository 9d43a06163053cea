# Texor

Texor is a duty-cycled class-AB current-feedback amplifier (CFOA) built from
second-generation current conveyors, transistor-level IP in SKY130 at 3.3 V
(5 V g5v0d10v5 MOS and res_high_po only). It buffers the signal-strength and
monitor path of a burst-mode PON receiver into a sampling ADC and is powered only
around each burst. Its one novelty: the conveyor's X-terminal resistance is
lowered by shunt feedback around a translinear Y-to-X follower, so bandwidth
holds as gain rises (+2 and +4 here).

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

## Results

The full table, the curves and each figure's source are in the datasheet,
doc/datasheet.md. Every transistor figure below is on the netlist that the
sign-off simulates: **ccii_yx, ccii_z, outbuf and fbnet extracted** from
their drawn layouts (layout/*.tcl, Magic, C only), **bias as its schematic**
with its estimated wire loads (doc/estimates.md), the inter-cell routes of
the floorplan in design/texor.spice. Runs, 2026-12-25: `signoff run
signoff/texor.toml` (`make test`) for every row below, the offset from its
30-sample mismatch run at each corner; the supply current and power at the
corners other than tt from `make corners` (the same benches, nominal sample). Limits are the Texor specification's,
section 3 (stretch limits in brackets); "own" marks the project's own rows.

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| -3 dB bandwidth, gain +2 (MHz) | >= 60 | 124.2 | 100.2 | 86.6 | 182.8 | 164.9 |
| -3 dB bandwidth, gain +4 (MHz) | | 129.6 | 101.0 | 94.8 | 180.8 | 167.8 |
| bandwidth ratio +4/+2 | >= 0.7 (0.85) | 1.044 | 1.009 | 1.094 | 0.989 | 1.017 |
| gain +2 / +4 at 100 kHz | | 1.993 / 4.009 | 1.995 / 4.010 | 1.992 / 3.979 | 1.994 / 4.034 | 1.990 / 3.998 |
| step overshoot +2 / +4 (%) | < 10 | 0.14 / 3.92 | 0.79 / 5.40 | 0.01 / 2.57 | 0.36 / 4.09 | 0.11 / 6.13 |
| THD, 10 MHz, 0.4 Vpp, +2 (dBc) | <= -40 (-46) | -63.0 | -49.5 | -59.1 | -66.4 | -70.0 |
| wake-up, PD to VOUT within 4 mV (ns) | <= 200 | 38.9 | 65.4 | 52.0 | 29.2 | 29.5 |
| wake-up, VINP at VREF + 0.1 / - 0.1 V (ns) | own, <= 200 | 37.1 / 40.6 | 64.4 / 76.2 | 49.9 / 53.7 | 27.3 / 30.7 | 28.5 / 30.1 |
| supply-ramp start-up (ns) | <= 200 | 0 | 0 | 0 | 0 | 0 |
| supply current enabled (mA) | | 1.013 | 0.522 | 0.962 | 1.034 | 1.795 |
| supply current powered down, worst run, 1.5 to 2 us after PD rises (nA) | <= 2000 | 68.6 | 53.1 | 84.6 | 52.4 | 90.7 |
| of it, after a burst that clipped the output high, +2 / +4 (nA) | own, <= 2000 | 54.9 / 62.5 | 35.1 / 47.7 | 67.5 / 80.7 | 35.0 / 43.6 | 76.3 / 87.0 |
| power enabled (mW) | <= 4 at tt | 3.34 | 1.57 | 2.89 | 3.72 | 6.46 |
| offset, nominal sample (mV) | own, +-1.5 | 0.04 | -0.44 | -0.57 | 0.51 | 0.62 |
| offset rms, 30 mismatch samples (mV) | <= 8 | 5.41 | 4.82 | 5.38 | 5.51 | 5.93 |
| model bw +2 against the transistors (%) | <= 15 | 3.56 | 8.74 | 10.63 | 3.82 | 2.75 |
| READY margin after the longest wake-up (ns) | >= 0 | 84.69 | 68.26 | 64.33 | 102.14 | 91.39 |
| READY after PD falls, latest (ns) | <= 300 | 160.45 | 160.45 | 160.45 | 160.45 | 160.45 |
| swing headroom, least device (mV) | own, >= 50 | 201.9 | 51.5 | 113.3 | 169.7 | 117.4 |
| shunt-loop margin in the amplifier +2 / +4 (deg) | own, >= 45 | 47.3 / 47.6 | 48.5 / 48.5 | 48.5 / 49.2 | 46.2 / 46.2 | 46.4 / 46.8 |

Over mismatch (the kit's mismatch models, fixed seeds; design review R18,
R19, R27, R29; `signoff run signoff/texor.toml`, 2026-12-25), every sample
holds, and the power holds at its mean plus three sigma over 100 samples:

| figure | corner | limit | range | sigma |
|---|---|---|---|---|
| wake-up, PD to VOUT within 4 mV, 30 samples (ns) | ss_3v0_m40 | <= 200 (target 120) | 59.8 to 73.1 | 3.30 |
| wake-up, VINP at VREF - 0.1 V, 30 samples (ns) | ss_3v0_m40 | own, <= 200 | 69.4 to 90.4 | 4.66 |
| wake-up, slowest node row: Z held at VDD, 30 samples (ns) | ss_3v0_m40 | own, <= 200 | 63.7 to 85.1 | 5.13 |
| last bias line within 1 %, 30 samples (ns) | ss_3v0_m40 | own, <= 60 | 46.8 to 51.6 | 1.21 |
| power enabled, 30 samples (mW) | tt_3v3_27 | <= 4 | 2.94 to 3.72 | 0.187 |
| power enabled, 100 samples (mW) | tt_3v3_27 | own, mean + 3 sigma <= 4 | 2.87 to 3.79, mean + 3 sigma 3.90 | 0.185 |
| READY margin after the longest wake-up, 30 samples (ns) | ss_3v0_m40 | >= 0 | 55.3 to 75.0 | 4.67 |
| READY after PD falls, latest, 30 samples (ns) | ss_3v0_m40 | <= 300 | 160.45 at every sample | 0 |

The nominal power was cut from 3.55 to 3.34 mW in ccii_yx's level shifters,
tail and B sink (design note 41): over 300 samples the power had reached
4.04 mW (design review R27). The systematic offset, 1.75 to 3.43 mV before,
was trimmed in ccii_z's n sensor bias (design note 42). The sequencer counts
N = 6 clocks: the slowest wake-up sample plus one clock (rtl/seq.sv).

The sequencer (rtl/seq.sv): its self-checking bench around the model finds 0
failures and 0 unknown outputs after reset; through the kit's stock OpenROAD
flow (sky130hd, 50 MHz, 5 % derate) it routes with 0 violations and worst
slacks of 14.21 / 0.67 ns (setup / hold, slow) and 15.40 / 0.21 ns (fast). Energy per
burst on the model (`make burst`, doc/burst.md, 2026-12-25): 32.0 nJ at
tt_3v3_27 for a mean burst of 9.04 us, 0.46 nJ of it in the wake-up.

The drawn cells (`make core`, signoff/core.toml, SIGNOFF PASS on
2026-12-25): zero DRC errors (KLayout and Magic), LVS match, C extraction
and one row on each block alone; ccii_yx 50.4 x 127.3 um, ccii_z 40.3 x
88.2 um, outbuf 66.5 x 106.6 um, fbnet 283.6 x 56.0 um. Six planted faults
(doc/faults.md), each caught: the start-up injector removed (the wake row's
alive guard), fbnet's Rg2 one unit too long in schematic and layout
(bw_ratio), outbuf's park switches n-channel alone in netlist and layout (the
powered-down row after a burst that clipped high), the like pair's drains crossed in the layout (LVS of ccii_yx), a
unit resistor of Rg2 left out of fbnet's drawn row (LVS of fbnet), the
sequencer's count one short (its bench).

![the four drawn cells: ccii_yx, ccii_z and outbuf in a row, fbnet under them](doc/layout.png)

Open, in signoff/pending with their figures: the zx bench's ideal-drain
margin and |Zx| budgets, which stability overrules (Texor architecture,
section 3), and the n-side Z mirror's spread at ss_3v0_m40 (sigma 0.0265
against 0.02, three attempts in design note 43). Not built yet (later work): the bias cell's layout, the whole
macro's top layout and LEF, the standby mode and gain +8.

## Use

    make typ        # every bench at tt_3v3_27, one table (94 s on 8 cores)
    make test       # both sign-off runs (core.toml, texor.toml), the model parameters' check, the pending list (17 to 19 min)
    make core       # draw the four cells and sign them off alone (22 s)

Also `make corners` (all five corners, or `CORNER=name`, plus the 30-sample
offset run; 4.4 min), `make model [CORNER=name]` (the model against the
transistors at one corner, 110 s), `make burst [CORNER=name]` (energy per
burst on the model, 5.5 min), `make plots` (the datasheet's curves; it
installs Debian's gnuplot-nox when gnuplot is missing; 50 s), `make
seq-params` (the sequencer bench's model parameters),
`make netlist` (regenerates design/CELL/CELL.spice from the xschem
schematics), `make layout-png` (the layout picture) and `make crossings` (the
crossing corners, run once outside CI).

CI runs `bash .ci/run`, which checks the tools and runs `make test`. The last
two runs on a clean clone (an empty HOME, 8 cores, 2026-12-25) took 19.3
minutes at commit 3f6d0bc and 17.5 minutes at commit 4f9b7c2, with the same
figures: 17.0 and 15.2 of them the rows of the whole amplifier, among them
the sequencer's flow, 1.9 its four planted faults, and under a minute
drawing the cells and signing them off alone. The ready bench's 35 runs (five
corners and 30 mismatch samples, about 107 s each with eight at once) and the
wake bench's 35 take most of the simulation time, then the power bench's 100
samples and the offset bench's 150 runs. Two runs on the design before
outbuf's park switches took 13.0 and 13.2 minutes on the same kind of
machine; one ready run at ss_3v0_m40 takes 82 s on either design, alone on
the machine (`signoff sim`, 2026-12-25).

Tools this project needs, all on the machine: `signoff` (the project's sign-off
command), ngspice 45, Magic (the layout), Netgen and KLayout (through signoff),
Icarus Verilog 13 (the model, the sequencer's bench, ngspice's d_cosim),
OpenROAD, Yosys and the OpenROAD flow scripts in $FLOW_HOME (the sequencer's
flow), xschem (for `make netlist`), gnuplot (for `make plots`, installed by it), tclsh, make,
and the SKY130 kit under $PDK_ROOT. **Only a last line `SIGNOFF PASS` from
`signoff run` is signed off.** Today `signoff run signoff/core.toml` ends
`SIGNOFF PASS`; `signoff run signoff/texor.toml` ends `SIGNOFF OPEN`:
everything that fails is on signoff/pending with its figure and reason.

## Layout of the repository

- `design/CELL/` one leaf cell a folder: `CELL.sch` (xschem, drawn by hand) and
  `CELL.spice` (generated by `scripts/netlist.tcl`); `design/texor.spice` is the
  hand-written top with the inter-cell route estimates. Cells: `bias`,
  `ccii_yx`, `ccii_z`, `outbuf`, `fbnet`.
- `layout/` one Magic Tcl script a drawn cell: `core.tcl` (ccii_yx and ccii_z),
  `outbuf.tcl`, `fbnet.tcl`, each with its sizes and floorplan in tables at its
  top, sharing the procedures of `lib.tcl` (device row, resistor row, guard
  ring, strap, channel, MIM row); `view.tcl` places the four for the picture.
  Their output goes to build/layout/ and is never committed.
- `benches/` plain ngspice decks: the specification's rows (ac, step, thd, wake,
  ramp, pdown, power, offset), the design review's (swing with its post script,
  zx, gainsw, zmirror, bias, shuntpm, stress), the datasheet's overdrive
  recovery (overdrive) and the drawn blocks' own (core_zx, core_alpha,
  outbuf_blk, fbnet_blk); `alive_ref.inc` gives the alive guard its design
  supply current, measured in the same run from ten copies of the bias
  cell's NB diode. Command benches (Tcl): `ready.tcl` (transistors
  and the sequencer through d_cosim), `seq.tcl` (the sequencer's bench in
  Icarus).
- `model/` the real-number model `texor.sv`, its parameter extraction and
  bench `extract.tcl`, its ac bench `model_ac_tb.sv` and the burst train
  `burst_tb.sv`; model/README.md has its equations.
- `rtl/` the READY sequencer `seq.sv` and its self-checking bench `seq_tb.sv`;
  `flow/` its run through the kit's stock OpenROAD flow (`flow.tcl`, the
  `flow` bench; flow/README.md).
- `signoff/texor.toml` cells (ccii_yx, ccii_z, outbuf and fbnet with their
  layouts), benches, the project's own rows (among them the rows over 30
  mismatch samples) and four planted faults; `signoff/core.toml` the drawn
  cells alone, a row on each and the two layout faults; `signoff/*.limits.toml` the locked rows
  (copies, never edited); `signoff/crossings.toml` the crossing corners
  (outside CI); `signoff/plots.toml` the datasheet's curves; `signoff/pending`
  what is not met.
- `tests/faults/` planted bugs applied by signoff to a copy (`no_injector`,
  `rg2_long`, `outbuf_park_n_only`, `core_pair_drains_crossed`,
  `fbnet_unit_missing`, `seq_count_short`);
  `tests/cases/seq_model.params` the model's parameters at ss_3v0_m40 for the
  sequencer's bench (generated by `make seq-params`).
- `doc/` `datasheet.md`; `design_review.rst` the review table (R1 to R20,
  R27 to R30, second review case 1); `design-notes.md` each design failure met, with cause
  and fix; `estimates.md` the wire-load and well-junction rule;
  `crossings.md` the crossing runs; `burst.md` the energy per burst;
  `faults.md` the planted faults; `plots/` the curves and their decks and
  script; `layout.png` the four drawn cells (`make layout-png`, scripts/layout_png.py).
