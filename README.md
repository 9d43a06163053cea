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

## Results

The full table, the curves and each figure's source are in the datasheet,
doc/datasheet.md. Every transistor figure below is on the netlist that the
sign-off simulates: **ccii_yx and ccii_z extracted** from their drawn layout
(layout/core.tcl, Magic, C only), **bias, outbuf and fbnet as schematics**
with their estimated wire loads and well junctions (doc/estimates.md), the
inter-cell routes of the floorplan in design/texor.spice. Runs, 2026-12-25:
`make corners` (signoff sim, ngspice 45; offset from the same target's
30-sample mismatch run) for the amplifier's rows; `signoff run
signoff/texor.toml` for the model, READY, sequencer and flow rows. Limits are
the Texor specification's, section 3 (stretch limits in brackets).

| figure | limit | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|---|
| -3 dB bandwidth, gain +2 (MHz) | >= 60 | 129.4 | 101.7 | 78.4 | 220.0 | 172.5 |
| -3 dB bandwidth, gain +4 (MHz) | | 127.1 | 100.1 | 83.7 | 190.4 | 160.3 |
| bandwidth ratio +4/+2 | >= 0.7 (0.85) | 0.982 | 0.984 | 1.067 | 0.866 | 0.930 |
| gain +2 / +4 at 100 kHz | | 1.991 / 3.988 | 1.993 / 3.983 | 1.988 / 3.965 | 1.994 / 4.001 | 1.986 / 3.976 |
| step overshoot +2 / +4 (%) | < 10 | 0.03 / 0.08 | 0.09 / 0.97 | 0.02 / 0.05 | 0.09 / 3.12 | 0.03 / 0.08 |
| THD, 10 MHz, 0.4 Vpp, +2 (dBc) | <= -40 (-46) | -61.3 | -55.7 | -54.9 | -66.3 | -65.2 |
| wake-up, PD to VOUT within 4 mV (ns) | <= 200 | 88.6 | 169.9 | 114.4 | 70.7 | 64.5 |
| supply-ramp start-up (ns) | <= 200 | 0 | 0 | 0 | 0 | 0 |
| supply current enabled (mA) | | 1.163 | 0.598 | 1.159 | 1.071 | 2.124 |
| supply current powered down (nA) | <= 2000 | 0.6 | 0.5 | 2.1 | 0.5 | 7.1 |
| power enabled (mW) | <= 4 at tt | 3.84 | 1.80 | 3.48 | 3.86 | 7.65 |
| offset rms, 30 mismatch samples (mV) | <= 8 | 5.44 | 4.84 | 5.64 | 5.16 | 5.98 |
| model bw +2 against the transistors (%) | <= 15 | 2.94 | 1.02 | 0.10 | 0.70 | 5.73 |
| READY margin after the longest wake-up (ns) | >= 0 | 95.3 | 25.3 | 69.1 | 118.8 | 108.7 |
| READY after PD falls, latest (ns) | <= 300 | 240.5 | 240.5 | 240.5 | 240.5 | 240.5 |
| shunt-loop margin in the amplifier +2 / +4 (deg) | own, >= 45 | 53.3 / 58.7 | 58.7 / 64.4 | 53.9 / 59.8 | 53.3 / 57.9 | 52.1 / 57.4 |

The sequencer (rtl/seq.sv): its self-checking bench around the model finds 0
failures and 0 unknown outputs after reset; through the kit's stock OpenROAD
flow (sky130hd, 50 MHz, 5 % derate) it routes with 0 violations and worst
slacks of 14.17 / 0.64 ns (setup / hold, slow) and 15.38 / 0.20 ns (fast).
Energy per burst on the model (`make burst`, a seeded train of 20 bursts of
mean 9.04 us, doc/burst.md): 36.6 nJ at tt_3v3_27, 17.4 nJ at ss_3v0_m40,
72.2 nJ at ff_3v6_85.

The drawn core (`make core`, signoff/core.toml, SIGNOFF PASS on 2026-12-25):
zero DRC errors (KLayout and Magic), LVS match, ccii_yx 48.3 x 126.9 um,
ccii_z 40.3 x 90.7 um. Four planted faults (doc/faults.md), each caught: the
start-up injector removed (the wake row's alive guard), fbnet's Rg2 drawn at
the wrong length (bw_ratio), the like pair's drains crossed in the layout
(LVS), the sequencer's count one short (its bench).

![the drawn core: ccii_yx left, ccii_z right](doc/core_layout.png)

Open, in signoff/pending with their figures: the swing headroom row (24 mV at
ss_3v0_m40 against 50 mV) and the zx bench's ideal-drain margin and |Zx|
budgets, which stability overrules (Texor architecture, section 3).

## Use

    make typ        # every bench at tt_3v3_27, one table (about 30 s on 8 cores)
    make test       # both sign-off runs (core.toml, texor.toml), then the pending list (about 8 min)
    make core       # draw the core and sign it off alone (about 20 s)

Also `make corners` (all five corners, or `CORNER=name`, plus the 30-sample
offset run; about 4 min), `make model [CORNER=name]` (the model against the
transistors at one corner, about 80 s), `make burst [CORNER=name]` (energy
per burst on the model, about 6 min), `make plots` (the datasheet's curves,
needs gnuplot), `make seq-params` (the sequencer bench's model parameters),
`make netlist` (regenerates design/CELL/CELL.spice from the xschem
schematics), `make core-png` (the layout picture) and `make crossings` (the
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
- `layout/core.tcl` the Magic script that draws ccii_yx and ccii_z (sizes in a
  table at its top); its output goes to build/layout/ and is never committed.
- `benches/` plain ngspice decks: the specification's rows (ac, step, thd, wake,
  ramp, pdown, power, offset), the design review's (swing with its post script,
  zx, gainsw, zmirror, bias, shuntpm, stress) and the drawn blocks' own
  (core_zx, core_alpha); `design_idd.inc` holds the design supply current by
  corner for the alive guard. Command benches (Tcl): `ready.tcl` (transistors
  and the sequencer through d_cosim), `seq.tcl` (the sequencer's bench in
  Icarus).
- `model/` the real-number model `texor.sv`, its parameter extraction and
  bench `extract.tcl`, its ac bench `model_ac_tb.sv` and the burst train
  `burst_tb.sv`; model/README.md has its equations.
- `rtl/` the READY sequencer `seq.sv` and its self-checking bench `seq_tb.sv`;
  `flow/` its run through the kit's stock OpenROAD flow (`flow.tcl`, the
  `flow` bench; flow/README.md).
- `signoff/texor.toml` cells (ccii_yx and ccii_z with their layouts), benches,
  the project's own rows and three planted faults; `signoff/core.toml` the drawn
  core alone and the layout fault; `signoff/*.limits.toml` the locked rows
  (copies, never edited); `signoff/crossings.toml` the crossing corners
  (outside CI); `signoff/plots.toml` the datasheet's curves; `signoff/pending`
  what is not met.
- `tests/faults/` planted bugs applied by signoff to a copy (`no_injector`,
  `rg2_long`, `core_pair_drains_crossed`, `seq_count_short`);
  `tests/cases/seq_model.params` the model's parameters at ss_3v0_m40 for the
  sequencer's bench (generated by `make seq-params`).
- `doc/` `datasheet.md`; `design_review.rst` the review table (R1 to R17,
  second review case 1); `design-notes.md` each design failure met, with cause
  and fix; `estimates.md` the wire-load and well-junction rule;
  `crossings.md` the crossing runs; `burst.md` the energy per burst;
  `faults.md` the planted faults; `plots/` the curves and their decks and
  script; `core_layout.png` the drawn core (scripts/layout_png.py).
