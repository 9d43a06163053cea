# Texor: the crossings

Each block's short benches once at corners that cross the locked ones,
outside CI, before the corners count as closed. Configuration:
`signoff/crossings.toml` (it includes signoff/texor.toml, so the cells,
benches and rows are the same, with ccii_yx and ccii_z extracted from
layout/core.tcl, and adds four corners of its own).

Run: `make crossings` (`signoff sim signoff/crossings.toml ac step thd swing zx
gainsw zmirror bias shuntpm stress pdown power --corner` the four below
`--samples 0`), 2026-12-25, on the design at commit de60d9e (ccii_yx and ccii_z
extracted, the others schematics); the table below is
`tclsh scripts/table.tcl build/signoff/crossings`, shortened.

| corner | devices | VDD | temp | R, C |
|---|---|---|---|---|
| ss_3v6_m40 | ss | 3.6 V | -40 C | high |
| ff_3v0_85 | ff | 3.0 V | 85 C | low |
| ss_3v0_m40_rclow | ss | 3.0 V | -40 C | low (passives against transistors) |
| ff_3v6_85_rchigh | ff | 3.6 V | 85 C | high (passives against transistors) |

| figure (bench) | limit | ss_3v6_m40 | ff_3v0_85 | ss_3v0_m40_rclow | ff_3v6_85_rchigh |
|---|---|---|---|---|---|
| bw2, MHz (ac) | >= 60 | 101 | 172 | 196.5 | 73.0 |
| bw_ratio (ac) | >= 0.7 (0.85) | 1.018 | 0.912 | 0.889 | 1.088 |
| gain +2 / +4 at 100 kHz (ac) | 2, 4 +-2 % | 1.994 / 4.019 | 1.983 / 3.939 | 1.992 / 3.940 | 1.991 / 4.018 |
| overshoot +2 / +4, % (step) | < 10 | 0.06 / 0.14 | 0.04 / 1.69 | 3.71 / 8.04 | 0.02 / 0.05 |
| THD, dBc (thd) | <= -40 (-46) | -63.8 | -56.1 | -55.8 | -59.9 |
| stress overshoot +2 / +4, % (stress) | < 10 | 0.06 / 0.14 | 0.04 / 1.61 | 4.63 / 8.05 | 0.02 / 0.05 |
| X late p-p, mV (stress) | <= 1 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| in-amplifier margin +2 / +4, deg (shuntpm) | >= 45 | 56.3 / 61.9 | 52.7 / 58.0 | 58.5 / 62.5 | 53.0 / 58.9 |
| zx-bench margin +2 / +4, deg; DC gain +2, dB (zx) | 60; 40 | 57.5 / 61.6; 49.8 | 53.2 / 58.2; 44.0 | 56.5 / 61.5; 48.7 | 56.1 / 61.3; 45.2 |
| outbuf Rout, ohm (zx) | <= 150 | 119.7 | 70.7 | 93.3 | 92.3 |
| Z mirror alpha p / n (zmirror) | | 0.847 / 0.875 | 0.972 / 0.958 | 0.939 / 0.924 | 0.955 / 0.923 |
| least headroom, mV (swing) | >= 50 | 34.6 | -15.2 | -44.8 | 127.9 |
| least headroom, mV (swing), after the fourth headroom attempt (note below) | >= 50 | 120.5 | 30.3 | 25.3 | 185.6 |
| least headroom, mV (swing), present design (note below) | >= 50 | 134.1 | 52.4 | 23.0 | 212.5 |
| GAIN4 edge settling, ns (gainsw) | <= 100 | 7.9 | 7.3 | 7.2 | 6.8 |
| bias lines NB / NC settled, ns (bias) | | 66 / 103 | 78 / 104 | 62 / 90 | 90 / 127 |
| enabled supply, mA (power) | | 0.687 | 1.866 | 1.027 | 1.213 |
| powered down, uA (pdown) | <= 2 | 0.0005 | 0.0062 | 0.0004 | 0.0072 |
| powered down, uA (pdown), present design: worst run, 1.5 to 2 us after PD rises | <= 2 | 0.055 | 0.087 | 0.050 | 0.095 |
| of it, after a burst that clipped the output high, +2 / +4, uA (pdown), present design | <= 2 | 0.033 / 0.038 | 0.079 / 0.084 | 0.038 / 0.048 | 0.076 / 0.089 |

What the crossings showed:

- Every block works at all four: the bias starts and its injector turns off
  (injector current under 1e-7 uA), the gain switch settles, the output
  follower and the sensors hold their operating points, powered-down current
  stays in the nA.
- ss_3v0_m40_rclow (slow devices, low R and C) is the hardest: the small MIM
  Cz speeds the CFOA while the follower and sensors are slow. With Cz at
  22.5 um it missed the stress row at +4 (10.02 %); it was mended (design
  notes, note 19: Cz 23 um) and the case is kept as rows in
  signoff/crossings.toml (crossing_overshoot, crossing_overshoot4,
  crossing_stress2, crossing_stress4, all met above: at most 8.05 %).
- The swing row missed at three crossings (34.6, -15.2 and -44.8 mV): at
  ff_3v0_85 and ss_3v0_m40_rclow in ccii_yx's B sink (XMIB) at
  X = VREF - 0.15 V, as at ss_3v0_m40 among the locked corners; THD there
  was -55.8 to -56.1 dBc. On the present design (the fourth headroom attempt,
  design notes 26 and 37; `signoff sim signoff/crossings.toml swing` at the
  four crossings, 2026-12-25, the only bench run again here) the row is met at
  every locked corner and misses at two crossings: 30.3 mV at ff_3v0_85
  (ccii_yx at X = VREF - 0.15 V) and 25.3 mV at ss_3v0_m40_rclow (outbuf's
  sink at VOUT = VREF - 0.25 V). After the power cut in ccii_yx and the
  offset trim in ccii_z (design notes 41 and 42; the same command,
  2026-12-25) it is met at ff_3v0_85 (52.4 mV) and misses at
  ss_3v0_m40_rclow only, 23.0 mV, in outbuf's sink at VOUT = VREF - 0.25 V.
  The crossings are outside CI and carry no swing row.
- A burst that ends with the output clipped high left outbuf's output device
  on after PD rose (design note 45). After the mend in outbuf's park
  switches, the pdown bench (`signoff sim signoff/crossings.toml pdown` at
  the four crossings, 2026-12-25) reads the two rows marked present design
  above. The other rows of this table were not run again.

The start-up, offset and READY benches were run at the four crossings once
their alive guard took its design current from the same run (design note 38;
`signoff sim signoff/crossings.toml wake offset ramp ready --samples 0`,
2026-12-25, on the present design). Every run was alive, with its supply
current -8.3 to +6.1 % from the design value, and every figure is within its
row:

| crossing | wake-up (ns) | VINP +0.1 / -0.1 V (ns) | Z, nodes held (ns) | READY margin (ns) | offset (mV) |
|---|---|---|---|---|---|
| ss_3v6_m40 | 41.7 | 38.8 / 45.2 | 40.6 to 44.5 | 91.35 | 0.10 |
| ff_3v0_85 | 38.2 | 37.0 / 39.1 | 37.5 to 39.1 | 83.07 | -0.30 |
| ss_3v0_m40_rclow | 48.5 | 48.2 / 57.0 | 40.1 to 55.5 | 84.77 | -0.75 |
| ff_3v6_85_rchigh | 34.3 | 33.7 / 34.9 | 34.0 to 34.5 | 84.96 | 1.07 |

The supply ramp settled before its end (settle_ns 0) and READY came at most
160.45 ns after PD fell at every crossing.
