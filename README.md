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
```

## Results

Every figure below is on the netlist that the sign-off simulates: **ccii_yx
and ccii_z extracted** from their drawn layout (layout/core.tcl, Magic,
C only), **bias, outbuf and fbnet as schematics** with their estimated wire
loads and well junctions (doc/estimates.md), the inter-cell routes of the
floorplan in design/texor.spice. Run: `make corners` on 2026-12-25 (signoff
sim, ngspice 45, the kit's combined models), offset from the same target's
30-sample mismatch run. Limits are the Texor specification's, section 3
(stretch limits in brackets).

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
| supply current powered down (uA) | <= 2 | 0.0006 | 0.0005 | 0.0021 | 0.0005 | 0.0071 |
| power enabled (mW) | <= 4 at tt | 3.84 | | | | |
| offset, nominal, input-referred (mV) | | -0.03 | -0.54 | -0.37 | 0.15 | 1.17 |
| offset rms, 30 mismatch samples (mV) | <= 8 | 5.44 | 4.84 | 5.64 | 5.16 | 5.98 |
| shunt-loop margin in the amplifier +2 / +4 (deg) | own, >= 45 | 53.3 / 58.7 | 58.7 / 64.4 | 53.9 / 59.8 | 53.3 / 57.9 | 52.1 / 57.4 |
| stress overshoot +2 / +4 (%) | own, < 10 | 0.03 / 0.07 | 0.08 / 0.73 | 0.02 / 0.05 | 0.09 / 2.85 | 0.02 / 0.07 |

The supply-ramp figure is 0 because VOUT is already within 4 mV of its final
value when the 10 us ramp ends (the amplifier starts during the ramp); each
start-up figure is printed only when the same run proves the amplifier alive.
The stress bench adds twice the estimated capacitance at X, DRP and DRN to the
extracted core (R12). The review's own figures (shunt loop, |Zx|, swing, gain
switch, bias lines, powered-down starts) are in `make corners`'s table and
doc/design_review.rst; the crossings (slow-cold-high, fast-hot-low, passives
against transistors) in doc/crossings.md.

The drawn core (`make core`, signoff/core.toml, 2026-12-25): zero DRC errors
(KLayout and Magic), LVS match, ccii_yx 48.3 x 126.9 um, ccii_z
40.3 x 90.7 um; the planted layout fault (the like pair's drains crossed) is
caught by LVS. Picture: doc/core_layout.png.

![the drawn core: ccii_yx left, ccii_z right](doc/core_layout.png)

Open: the own rows in signoff/pending (the zx bench's ideal-drain margin and
|Zx| budgets, which stability overrules; the swing headroom row, 24 mV at
ss_3v0_m40), and what is not built yet: the real-number model (`model_bw`), the
READY sequencer (`ready_*`, `seq_*`), `make burst` and the datasheet.

## Use

    make typ        # every bench at tt_3v3_27, one table (about 30 s on 8 cores)
    make test       # both sign-off runs (core.toml, texor.toml), then the pending list
    make core       # draw the core and sign it off alone (about 20 s)

Also `make corners` (all five corners, or `CORNER=name`, plus the 30-sample
offset run; about 4 min), `make netlist` (regenerates design/CELL/CELL.spice
from the xschem schematics), `make core-png` (the layout picture) and `make
crossings` (the crossing corners, run once outside CI).

Tools this project needs, all on the machine: `signoff` (the project's sign-off
command), ngspice 45, Magic (the layout), Netgen and KLayout (through signoff),
xschem (for `make netlist`), tclsh, make, and the SKY130 kit under $PDK_ROOT.
**Only a last line `SIGNOFF PASS` from `signoff run` is signed off.** Today
`signoff run signoff/core.toml` ends `SIGNOFF PASS`; `signoff run
signoff/texor.toml` ends `SIGNOFF OPEN`: everything that fails is on
signoff/pending with its figure and reason.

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
  corner for the alive guard.
- `signoff/texor.toml` cells (ccii_yx and ccii_z with their layouts), benches,
  the project's own rows and the planted fault; `signoff/core.toml` the drawn
  core alone; `signoff/*.limits.toml` the locked rows (copies, never edited);
  `signoff/crossings.toml` the crossing corners (outside CI); `signoff/pending`
  what is not met or not built.
- `tests/faults/` planted bugs applied by signoff to a copy (`no_injector`,
  `core_pair_drains_crossed`).
- `doc/` `design_review.rst` the review table (R1 to R17, second review case 1);
  `design-notes.md` each design failure met, with cause and fix;
  `estimates.md` the wire-load and well-junction rule; `crossings.md` the
  crossing runs; `core_layout.png` the drawn core (scripts/layout_png.py).
