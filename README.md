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
30-sample mismatch run at each corner. Limits are the Texor specification's,
section 3 (stretch limits in brackets).

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| -3 dB bandwidth, gain +2 (MHz) | >= 60 | 108.1 | 90.0 | 76.2 | 161.0 | 142.7 |
| -3 dB bandwidth, gain +4 (MHz) | | 123.2 | 98.6 | 88.3 | 175.9 | 160.3 |
| bandwidth ratio +4/+2 | >= 0.7 (0.85) | 1.140 | 1.095 | 1.158 | 1.093 | 1.123 |
| gain +2 / +4 at 100 kHz | | 1.992 / 4.007 | 1.994 / 4.009 | 1.990 / 3.976 | 1.993 / 4.032 | 1.988 / 3.994 |
| step overshoot +2 / +4 (%) | < 10 | 0.01 / 0.98 | 0.37 / 3.91 | 0.00 / 0.91 | 0.12 / 1.73 | 0.01 / 2.00 |
| THD, 10 MHz, 0.4 Vpp, +2 (dBc) | <= -40 (-46) | -62.3 | -49.4 | -58.3 | -65.8 | -68.7 |
| wake-up, PD to VOUT within 4 mV (ns) | <= 200 | 39.5 | 66.1 | 52.8 | 29.6 | 29.8 |
| supply-ramp start-up (ns) | <= 200 | 0 | 0 | 0 | 0 | 0 |
| supply current enabled (mA) | | 1.077 | 0.553 | 1.021 | 1.098 | 1.911 |
| supply current powered down (nA) | <= 2000 | 2.8 | 2.1 | 5.0 | 2.2 | 11.9 |
| power enabled (mW) | <= 4 at tt | 3.55 | 1.66 | 3.06 | 3.95 | 6.88 |
| offset rms, 30 mismatch samples (mV) | <= 8 | 5.74 | 4.96 | 5.55 | 5.92 | 6.75 |
| model bw +2 against the transistors (%) | <= 15 | 3.56 | 6.21 | 6.40 | 6.40 | 4.06 |
| READY margin after the longest wake-up (ns) | >= 0 | 84.1 | 77.3 | 63.8 | 101.8 | 90.9 |
| READY after PD falls, latest (ns) | <= 300 | 160.5 | 160.5 | 160.5 | 160.5 | 160.5 |
| swing headroom, least device (mV) | own, >= 50 | 179.4 | 53.4 | 101.7 | 152.1 | 139.3 |
| shunt-loop margin in the amplifier +2 / +4 (deg) | own, >= 45 | 47.7 / 48.6 | 48.6 / 49.8 | 48.7 / 50.1 | 46.6 / 47.2 | 46.7 / 47.5 |

Over mismatch (the kit's mismatch models, 30 fixed seeds; design review R18,
R19; `signoff run signoff/texor.toml`, 2026-12-25), every sample holds:

| figure, 30 samples | corner | limit | range | sigma |
|---|---|---|---|---|
| wake-up, PD to VOUT within 4 mV (ns) | ss_3v0_m40 | <= 200 (target 120) | 59.2 to 76.0 | 3.75 |
| wake-up, slowest node row: Z held at VDD (ns) | ss_3v0_m40 | <= 200 | 75.6 to 106.1 | 6.76 |
| last bias line within 1 % (ns) | ss_3v0_m40 | own, <= 60 | 47.3 to 53.5 | 1.42 |
| power enabled (mW) | tt_3v3_27 | <= 4 | 3.11 to 3.95 | 0.208 |
| READY margin after the longest wake-up (ns) | ss_3v0_m40 | >= 0 | 68.9 to 80.1 | 2.43 |
| READY after PD falls, latest (ns) | ss_3v0_m40 | <= 300 | 160.45 at every sample | 0 |

Before this work the same runs gave wake-up 138 to 274 ns and power 3.29 to
4.36 mW (design review R18, R19). The sequencer counts N = 6 clocks: the
slowest wake-up sample plus one clock (rtl/seq.sv).

The sequencer (rtl/seq.sv): its self-checking bench around the model finds 0
failures and 0 unknown outputs after reset; through the kit's stock OpenROAD
flow (sky130hd, 50 MHz, 5 % derate) it routes with 0 violations and worst
slacks of 14.21 / 0.67 ns (setup / hold, slow) and 15.40 / 0.21 ns (fast). Energy per
burst on the model (`make burst`, doc/burst.md) was measured on the design
before this work and not rerun.

The drawn cells (`make core`, signoff/core.toml, SIGNOFF PASS on
2026-12-25): zero DRC errors (KLayout and Magic), LVS match, C extraction
and one row on each block alone; ccii_yx 50.4 x 128.3 um, ccii_z 40.3 x
87.7 um, outbuf 61.2 x 105.9 um, fbnet 283.6 x 56.0 um. Five planted faults
(doc/faults.md), each caught: the start-up injector removed (the wake row's
alive guard), fbnet's Rg2 one unit too long in schematic and layout
(bw_ratio), the like pair's drains crossed in the layout (LVS of ccii_yx), a
unit resistor of Rg2 left out of fbnet's drawn row (LVS of fbnet), the
sequencer's count one short (its bench).

![the four drawn cells: ccii_yx, ccii_z and outbuf in a row, fbnet under them](doc/layout.png)

Open, in signoff/pending with their figures: the zx bench's ideal-drain
margin and |Zx| budgets, which stability overrules (Texor architecture,
section 3). Not built yet (later work): the bias cell's layout, the whole
macro's top layout and LEF, the standby mode and gain +8.

## Use

    make typ        # every bench at tt_3v3_27, one table (about 30 s on 8 cores)
    make test       # both sign-off runs (core.toml, texor.toml), the model parameters' check, the pending list (about 35 min)
    make core       # draw the four cells and sign them off alone (about 30 s)

Also `make corners` (all five corners, or `CORNER=name`, plus the 30-sample
offset run; about 4 min), `make model [CORNER=name]` (the model against the
transistors at one corner, about 80 s), `make burst [CORNER=name]` (energy
per burst on the model, about 6 min), `make plots` (the datasheet's curves,
needs gnuplot), `make seq-params` (the sequencer bench's model parameters),
`make netlist` (regenerates design/CELL/CELL.spice from the xschem
schematics), `make layout-png` (the layout picture) and `make crossings` (the
crossing corners, run once outside CI).

Tools this project needs, all on the machine: `signoff` (the project's sign-off
command), ngspice 45, Magic (the layout), Netgen and KLayout (through signoff),
Icarus Verilog 13 (the model, the sequencer's bench, ngspice's d_cosim),
OpenROAD, Yosys and the OpenROAD flow scripts in $FLOW_HOME (the sequencer's
flow), xschem (for `make netlist`), gnuplot (for `make plots`), tclsh, make,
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
  zx, gainsw, zmirror, bias, shuntpm, stress) and the drawn blocks' own
  (core_zx, core_alpha, outbuf_blk, fbnet_blk); `alive_ref.inc` gives the
  alive guard its design supply current, measured in the same run from a copy
  of the bias cell's NB diode. Command benches (Tcl): `ready.tcl` (transistors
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
  mismatch samples) and three planted faults; `signoff/core.toml` the drawn
  cells alone, a row on each and the two layout faults; `signoff/*.limits.toml` the locked rows
  (copies, never edited); `signoff/crossings.toml` the crossing corners
  (outside CI); `signoff/plots.toml` the datasheet's curves; `signoff/pending`
  what is not met.
- `tests/faults/` planted bugs applied by signoff to a copy (`no_injector`,
  `rg2_long`, `core_pair_drains_crossed`, `fbnet_unit_missing`,
  `seq_count_short`);
  `tests/cases/seq_model.params` the model's parameters at ss_3v0_m40 for the
  sequencer's bench (generated by `make seq-params`).
- `doc/` `datasheet.md`; `design_review.rst` the review table (R1 to R20,
  second review case 1); `design-notes.md` each design failure met, with cause
  and fix; `estimates.md` the wire-load and well-junction rule;
  `crossings.md` the crossing runs; `burst.md` the energy per burst;
  `faults.md` the planted faults; `plots/` the curves and their decks and
  script; `layout.png` the four drawn cells (`make layout-png`, scripts/layout_png.py).
