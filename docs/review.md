# Texor design review: where each finding stands

One line per finding of the Texor design review (R1 to R11), and of the second
review of the plan (case 1 so far). Figures: `make corners` on 2026-12-24,
schematic netlists, all five corners unless one is named; "tt" is tt_3v3_27.

| finding | bench or run | figure | status |
|---|---|---|---|
| R1 body effect starves the mid-rail n followers | bodies of the translinear n devices and the like pair tied to their sources (isolated p-wells) in ccii_yx and outbuf; `swing` bench, row swing_margin | least Vds - Vdsat over the signal path: 81 mV at tt; -115 mV at ss_3v0_m40 and -77 mV at ss_3v0_85, both in outbuf XMIB at VOUT = VREF - 0.25 V sinking 150 uA | pending (swing_margin): the bodies are tied; the output follower's n sink still runs out of headroom at 3.0 V |
| R2 no drain headroom between X devices and Z mirrors | flipped-voltage-follower sensors in ccii_z, DRP and DRN held by the PC/NC lines; `swing` bench; thd row | DRP at VDD - 0.29 V, DRN at 0.29 V (tt operating point); X devices not the least margin at any corner; THD -47.1 dBc at ss_3v0_m40 | met for the X devices; the swing row above is open for outbuf |
| R3 systematic offset of the unlike follower | like pair in a 46 dB shunt loop (the follower's unlike term is inside the loop); `offset` bench with mismatch off, `zx` bench loop gain | systematic input offset 0.57 to 0.97 mV, 1.86 mV at ff_3v6_85; shunt-loop DC gain 44.0 to 48.7 dB at +2, 41.7 to 46.1 dB at +4 | loop gain met (rows shunt_loop_gain2/4); systematic offset over the 1.5 mV budget at ff_3v6_85 (1.86 mV), within the locked row |
| R4 shunt loop underdamped, budget could not be met | `zx` bench (Blackman's impedance formula with G held at AC ground), rows shunt_loop_pm2/4, zx_100mhz, zx_inductance | |Zx| at 100 MHz 43 to 119 ohm (met); inductance 62 to 160 nH (ss_3v0_m40 over 150); phase margin 24.6 to 34.3 deg at +2, 31.4 to 45.9 deg at +4 | pending: three recorded attempts below; the locked rows it threatened (overshoot, bw_ratio) are met |
| R5 output follower's gate pole inside the CFOA loop | overshoot row at every corner and at +4 (step bench); `zx` bench's outbuf sweep, row outbuf_rout | overshoot 1.6 to 3.5 % at +2, 1.0 to 2.5 % at +4; outbuf -3 dB 1.9 to 2.5 GHz; Rout 137 to 237 ohm | overshoot met; Rout pending (over 150 ohm at four corners) |
| R6 gain switch | complementary switch, bodies at VREF, 15 ns RC on its gates, Ron absorbed in Rg2; ac bench's gain checks; `gainsw` bench | gain +2 1.989 to 1.995, +4 3.970 to 4.003; GAIN4 edge glitch 3.2 to 5.1 mV, settled to 4 mV in 0 to 11.4 ns | met |
| R7 a dead amplifier reads as perfect | alive guard in wake, ramp and offset (current within +-25 % of benches/design_idd.inc, 10 mV step giving 20 mV +-5 %); planted fault no_injector | `signoff run`: fault no_injector fails spec:wakeup (caught); offset guard held in all 150 mismatch runs | met |
| R8 an injector that never turns off | injector sensing an n copy on NB against a 0.8 uA reference, NAND with PDB; `bias` bench, rows injector_off_enable/ramp | injector current 2 us after enable and after the ramp <= 1.7e-7 uA (ff_3v6_85); core current 0.59x to 1.72x of design | met |
| R9 gates parked at the rails slew on cold currents | class-AB gates parked at their own sources in power-down (X, OUT), Z parked at OUT; wakeup row; wake bench's settle times | wake-up 53 to 122 ns (121.6 ns at ss_3v0_m40, target 120 ns); bias lines NB/PB within 1 % in 53 to 82 ns, NC/PC in 81 to 115 ns (bias bench; budget 60 ns) | row met; the 60 ns line budget is not (the lines' mismatch fix cost speed: design notes 12, 13) |
| R10 READY after a short PD pulse and after power-up | ready bench, RTL bench | none | not built yet (sequencer) |
| R11 Z-mirror current-gain budget | offset_rms row at every corner, 30 samples; `zmirror` block bench (ccii_z with the bias cell, the X devices replaced by 70 uA bench sources), rows zmirror_alpha_p_spread / _n_spread | rms offset 5.45 to 7.11 mV (mean square 29.7 to 50.5 mV^2 against 64); alpha 0.93 to 0.97 (p) and 0.92 to 0.96 (n), but 0.79 (p) and 0.85 (n) at ss_3v0_m40 where the sensors' shunt devices near triode; spread at tt over 30 samples: sigma 0.0146 (p), 0.0143 (n) | met (spread under 2 %); the unequal alpha at ss_3v0_m40 is where THD is worst (-47.1 dBc) |
| Second review, case 1: Z floats in power-down | outbuf parks Z at OUT through an n switch while PD = 1; pdown and wake runs that start powered down with Z at each rail (rows pdown_z_high/low, wakeup_z_high/low) | Z back at VREF after 50 us from either rail; powered-down current 0.0004 to 0.0034 uA from Z at VDD, -0.0001 to 0.0026 uA from Z at VSS; wake-up from Z at a rail within 2 ns of the plain wake-up | fixed (the case held for the plan: nothing held Z; entered in the second review's own record) |

## R4: three recorded attempts (zx bench, all corners, dev configuration, 2026-12-24)

| attempt | change | phase margin +2 | inductance | |Zx| at 100 MHz | loop DC gain +2 |
|---|---|---|---|---|---|
| 1 (kept) | like pair W = 40 L = 2 um, no capacitor on G | 24.6 to 34.3 deg | 65 to 154 nH | 45 to 114 ohm | 44.0 to 48.7 dB |
| 2 | attempt 1 plus a MOS capacitor on G (W = 10, L = 4 um, about 0.1 pF) | 46 to 52 deg | 163 to 367 nH | 110 to 261 ohm | |
| 3 | like pair W = 20 L = 1 um plus a smaller capacitor on G (W = 5, L = 4 um) | 48 to 53 deg | 92 to 209 nH | 62 to 152 ohm | 36.8 to 42.0 dB |

Analysis: Zx's inductance is Rx_open / w_u with Rx_open = 1/(gm_n + gm_p) of
the X devices, about 400 ohm at 70 uA. 150 nH needs w_u >= 2.7e9 rad/s
(430 MHz), while the loop's next poles (the like pair's tail node, the output
gates A and B) lie near 0.7 to 1.2 GHz, so 60 deg of margin needs w_u under
about 250 MHz. The two budgets cannot both be met at this current with
thick-oxide devices; attempt 1 keeps |Zx| and the locked rows and leaves the
margin short. The Y-to-X response then peaks (Zx peaks near 900 ohm close to
1 GHz), which the CFOA loop, crossing at 100 to 150 MHz, does not see: overshoot
stays under 3.5 % at every corner.
