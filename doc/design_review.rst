Texor design review table
=========================

The one review table of the project: every finding of the Texor design review
(R1 to R11 on the plan, R12 to R17 on the first cut, R18 to R20 on the
built specification, R27 to R29 on the four drawn cells over mismatch) and
of the second review
of the plan (case 1), each with its failing case, severity, fix (or the reason
for none), the bench, row or run that tests it, and where it stands. R30, a
fault of the drawn design found after the fifth review, is numbered on from
it. The review gave severities for R12 to R20 and R27 to R29; for R1 to R11
and R30 the column gives the project's own reading.

Figures: R1, R3, R5, R7, R11, R12, R15, R16, R18 to R20, R27 to R30 and case 1 on the present
design, ccii_yx, ccii_z, outbuf and fbnet extracted from layout/*.tcl and
bias as its schematic (`signoff run signoff/texor.toml` at the five corners
and over the mismatch samples each row asks, 2026-12-25, after the power cut,
the offset trim and the park switches of R30). The other rows keep the figures of their runs before outbuf and
fbnet were drawn (`make corners` on 2026-12-25, then with ccii_yx and ccii_z
extracted and the other cells as schematics); their rows were run again in
the sign-off and are met, but these cells were not rewritten. Crossings from
`make crossings` (doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 22 22 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - R1
     - Body effect starves the mid-rail n followers: at ss_3v0_m40 the X-stage and outbuf n outputs (body at VSS) need 2.9 to 3.2 V of gate
     - serious (the project's reading: locked rows fail at ss_3v0_m40)
     - every n device of the translinear loops and the like pair in an isolated p-well, body at its source; p devices in their own n-wells
     - rows bw_gain2, thd, overshoot at every corner; own row swing_margin (swing bench)
     - fixed for the followers (bw2 87 to 183 MHz, THD -49.5 dBc at worst); swing_margin met at the fourth attempt: 51.5 mV at ss_3v0_m40, 113.3 mV at ss_3v0_85 (design notes 26, 37)
   * - R2
     - No drain headroom between the X devices and the Z-mirror inputs
     - serious (the project's reading)
     - flipped-voltage-follower sensors in ccii_z, DRP held near VDD - 0.3 V and DRN near 0.3 V by the PC/NC lines
     - swing bench (own row swing_margin), thd row
     - met for the X devices and the sensors at the locked corners; the row's least margin is XMIB (R1)
   * - R3
     - Systematic offset of the unlike-device follower
     - minor (the project's reading)
     - like pair in the shunt loop (DC gain >= 40 dB), cascoded mirror; XM3T nulls the unlike term at tt (design note 18)
     - offset bench nominal and 30-sample rows, own row offset_systematic (nominal, 1.5 mV at every corner, R28); own rows shunt_loop_gain2/4 (zx bench)
     - met: nominal offset -0.57 to 0.62 mV after the trim of R28 (1.75 to 3.43 mV before it), rms 4.8 to 5.9 mV over 30 samples (mean square 23.2 to 35.1 against 64); loop DC gain 42.2 to 49.8 dB
   * - R4
     - The shunt-loop budget (60 deg with ideal drains, |Zx| <= 120 ohm at 100 MHz, <= 150 nH) could not all be met
     - serious (the project's reading)
     - superseded by R12 and R15: the loop is judged in the whole amplifier with its real loads; stability wins over the |Zx| budget (architecture, section 3 revision)
     - zx bench: own rows shunt_loop_pm2/4, zx_100mhz, zx_inductance; three attempts in this table's R4 section
     - pending: zx-bench margin 52.7 to 64.2 deg against 60; |Zx| 196 ohm and 268 nH at ss_3v0_m40; the in-amplifier rows of R15 are met
   * - R5
     - Output follower's Rout budget put a gate pole inside the CFOA loop
     - serious (the project's reading)
     - outbuf redrawn: wider outputs, weak-inversion sink from its own diode (design note 24)
     - step rows overshoot and overshoot_gain4; own row outbuf_rout (zx bench)
     - met: overshoot at most 0.79 % (+2) and 6.1 % (+4); Rout 68 to 145 ohm
   * - R6
     - Gain switch off at ss cold, a capacitor on X in +2, a kick on each edge
     - serious (the project's reading)
     - complementary switch, bodies at VREF, RC on its gates, Ron absorbed in Rg2
     - ac bench gains; gainsw bench (own row gain_switch_settle); planted fault rg2_long (Rg2 at the wrong length, caught by bw_ratio; doc/faults.md)
     - met: +4 = 3.965 to 4.001; a GAIN4 edge settles in 5.4 to 10.2 ns
   * - R7
     - A dead amplifier reads as perfect
     - serious (the project's reading)
     - alive guard in wake, ramp, offset and ready (supply current within 25 % of the design value and a 10 mV step); the design value is measured in the same run, 7.76 times the current of ten copies of the NB diode plus the load current (benches/alive_ref.inc)
     - planted fault no_injector (caught by spec:wakeup)
     - met; the guard holds at the five corners, the four crossings and off-corner supplies (design note 38)
   * - R8
     - An injector that never turns off passes every locked row
     - serious (the project's reading)
     - injector senses an n copy on NB against a small reference, NAND with PDB
     - bias bench, own rows injector_off_enable/ramp
     - met: at most 1.8e-7 uA
   * - R9
     - Gates parked at the rails slew on cold-corner currents
     - minor (the project's reading)
     - class-AB gates parked at their own sources (X, OUT), Z at OUT
     - wakeup row; wake bench's settle figures
     - row met: 64.5 to 169.9 ns; the bias lines' 60 ns budget is not (NB/PB 58 to 91 ns, NC/PC 89 to 127 ns; design notes 12, 13)
   * - R10
     - READY after a short PD pulse, and after power-up
     - serious (the project's reading)
     - rtl/seq.sv: pd or not rst_n presets both synchroniser flops and clears the count and READY asynchronously; release synchronous; N = 10 from the slowest measured wake-up
     - ready bench (transistors and rtl/seq.sv through d_cosim: both PD phases, 5, 15 and 25 ns pulses, supply ramp with rst_n): rows ready_after_wake, ready_latency, own row wakeup_pd_pulse; seq bench (rtl/seq_tb.sv on the model): rows seq_bench, seq_reset; planted fault seq_count_short (caught by seq_bench)
     - met (`signoff run signoff/texor.toml`, 2026-12-25): margin 25.3 to 118.8 ns, latest READY 240.5 ns; 0 failures, 0 unknown outputs; a 15 ns pulse wakes in 195.5 ns at ss_3v0_m40 (170 ns after a full power-down)
   * - R11
     - The Z-mirror current-gain budget did not fit the headroom
     - minor (the project's reading)
     - FVF sensors with cascoded copies; equal current densities (design note 5)
     - zmirror bench, own rows zmirror_alpha_p/n_spread (30 samples at tt_3v3_27, and since R28 at ss_3v0_m40 and ff_3v6_85); core row core_alpha_p/n_spread
     - met at tt_3v3_27 (sigma 0.015 p, 0.018 n) and ff_3v6_85 (0.014, 0.017); p met at ss_3v0_m40 (0.017); n open at ss_3v0_m40, 0.0265 against 0.02, with three attempts (design note 43, signoff/pending); the offset row holds there (4.8 mV rms)
   * - R12
     - The shunt loop oscillates with layout-size capacitance (review's cases: X 100 fF, DRP/DRN 50 fF; wells as capacitors)
     - serious
     - tail MIM XCT (0.46 pF) takes the mirror's pole out of the loop, MIM XCC (27 fF) on G, level shifters 1.25x, Cz 1.07 pF (design notes 15 to 19)
     - stress bench (twice the estimated capacitance at X, DRP, DRN), own rows stress_overshoot2/4, stress_x_settled2/4, on the extracted core; crossing rows in signoff/crossings.toml
     - met: stress overshoot at most 7.6 % (+4 at ff_3v6_85, after the power cut of R27), X within 0.0002 mV late; first cut with estimates: 11.2 % at ff_3v6_m40 (note 15)
   * - R13
     - The schematics carry no wire loads and no well junctions
     - serious
     - one stated rule (doc/estimates.md): wire per um of the floorplan's routes, wells as linear capacitors from the kit's cj, cjsw; ccii_yx and ccii_z replaced by their extraction; extraction's well shortfall measured (note 22)
     - every row at every corner with them; stress rows
     - met: estimates in bias, fbnet, outbuf and design/texor.spice; extraction 31 to 55 % of the kit's junction value, margin carried by the stress rows
   * - R14
     - Cz is a MOS capacitor in inversion
     - minor
     - Cz is the kit's MIM (23 x 23 um, 1.07 pF), bottom plate on VSS
     - ac, step and thd rows at every corner
     - met: bw2 78 to 220 MHz, overshoot at most 3.1 %, THD -54.9 dBc at worst
   * - R15
     - The shunt loop's margin is measured with ideal drains
     - serious
     - the shuntpm bench: Blackman's formula at X inside the whole amplifier, the real sensors at DRP and DRN
     - own rows shunt_pm_amp2/4 (45 deg, every corner)
     - met: 46.2 to 48.5 deg (+2), 46.2 to 49.2 deg (+4) after the power cut of R27 (52.1 to 64.4 deg on the first extracted core); first cut with estimates 14.8 to 19.0 deg (note 15)
   * - R16
     - Nodes float in power-down: DRP, DRN, D1, T, PD1
     - minor
     - shown harmless: runs that start powered down with the five nodes at each rail
     - own rows pdown_nodes_high/low, wakeup_nodes_high/low (pdown and wake benches)
     - met: powered down at most 0.012 uA; wake-up 28.4 to 74.5 ns nominal, 68.4 to 82.5 ns (high) and 56.3 to 69.6 ns (low) over 30 samples at ss_3v0_m40
   * - R17
     - The schematics cannot be read as circuits
     - minor
     - each leaf schematic redrawn by hand in xschem: signal path left to right, wires for every loop, reasons beside the devices
     - make netlist, each new netlist compared with the one before, device by device (2026-12-25)
     - met: bias 34 devices and fbnet unchanged, plus their estimate capacitors; ccii_z unchanged but Cz as the MIM; ccii_yx unchanged before the compensation parts of design notes 15 to 19 (XCT, XCC, XM3T, shifter widths); outbuf's redraw matched its redesigned working copy (note 24)
   * - R18
     - Wake-up and READY hold only at the nominal sample: wake-up 138 to 274 ns over 30 samples at ss_3v0_m40, READY up to 85 ns before VOUT settles; PC settles last (256 ns), every p cascode off until it passes 1.8 V
     - serious
     - bias lines fast at wake-up: the core at the lines' current on L = 2.2 um with a K = 16 pair, the cascode lines parked on their conducting side and settling through resistor-free diodes (design note 33); every line's settling printed; the sequencer's count from the slowest sample, N = 6
     - own rows wakeup_mc, wakeup_z_high_mc, wakeup_z_low_mc, wakeup_nodes_high_mc, wakeup_nodes_low_mc, bias_lines_mc (wake bench), ready_after_wake_mc, ready_latency_mc (ready bench), each over 30 samples at ss_3v0_m40
     - met: wake-up 59.8 to 73.1 ns, the node rows up to 85.1 ns, bias lines 46.8 to 51.6 ns against the 60 ns budget; READY margin 55.3 to 75.0 ns (the off-mid-rail cases of R29 and the clipped burst end of R30 included), latest READY 160.45 ns at every sample (signoff run)
   * - R19
     - Power holds only at the nominal sample: 3.29 to 4.36 mW over 30 samples at tt
     - serious
     - 95 % of the spread was the bias core's (regression of each device's current, design note 34): the core's K = 16 pair lowers its threshold sensitivity; the nominal toward the plan: NB line at 0.8, ccii_z's sensor bias 17 uA, outbuf's sink at L = 1 um (a flat copy ratio), Cz for the damping that the cuts took (note 37)
     - own row power_mc (power bench, 30 samples at tt)
     - met: 2.94 to 3.72 mW over 30 samples, 3.34 mW nominal after R27 (3.11 to 3.95 mW and 3.55 mW before it)
   * - R20
     - The extraction gives the isolated p-wells half the kit's junction capacitance; the stress row covered X, DRP and DRN only
     - minor
     - the stress bench adds the kit's value less the extraction's at ccii_yx's B (6.7 fF) and T (45.3 fF) and outbuf's B (7.8 fF) and OUT (16 fF)
     - own rows stress_overshoot2/4, stress_x_settled2/4
     - met: overshoot at most 1.0 % (+2) and 7.6 % (+4, ff_3v6_85, after the power cut of R27)
   * - R27
     - Power goes over the row at 3 sigma: 3.108 to 4.041 mW over 300 samples at tt, mean + 3 sigma 4.08 mW
     - serious
     - nominal cut to 3.34 mW in ccii_yx: level shifters XMIA 52 -> 42 um, tail XMT 40 -> 36 um, B sink 30 -> 24 um (design note 41); outbuf's output current could give nothing (Rout 144.5 ohm against 150), nor the bias lines (60 ns budget)
     - own row power_3sigma (power bench, 100 samples at tt, statistic 3sigma, 4 mW) beside power_mc
     - met: 2.87 to 3.79 mW over 100 samples, mean 3.348, sigma 0.185 mW, mean + 3 sigma 3.902 mW; the cut cost margin in the shunt loop (46.2 deg against 45) and in +4's stress overshoot (7.6 % against 10)
   * - R28
     - The systematic offset is twice its budget: 1.75 to 3.43 mV nominal against 1.5 mV, and R3 read as met
     - moderate
     - ccii_z's n sensor bias copy (XMSP, XMSPC) at 38 um against 36 um, so the n sensor's extra current makes up the n Z copy's lower alpha (design note 42); the Z-mirror spread rows at ss_3v0_m40 and ff_3v6_85 too
     - own row offset_systematic (offset bench, nominal sample, +-1.5 mV, five corners); zmirror_alpha_p/n_spread at three corners
     - met for the offset: -0.57 to 0.62 mV; alpha_n's spread open at ss_3v0_m40 (0.0265 against 0.02, see R11)
   * - R29
     - Wake-up with the input off mid-rail is half as long again; the READY rows never saw it
     - moderate
     - none needed in the circuit: the wake bench's runs with VINP at VREF +- 0.1 V, and READY's cases i to l from a full power-down at both offsets and both clock phases, so that margin_ns covers them; the sequencer's N = 6 kept
     - own rows wakeup_vin_high/low (five corners), wakeup_vin_high/low_mc (30 samples at ss_3v0_m40); ready_after_wake_mc
     - met: 27.3 to 64.4 ns (+0.1 V) and 30.1 to 76.2 ns (-0.1 V) over the corners, 57.1 to 72.7 ns and 69.4 to 90.4 ns over the samples; READY margin 55.3 to 75.0 ns over the samples, 64.3 ns at least over the corners (design notes 38, 39)
   * - R30
     - Clipped-high burst end: n park switches stay off, XMON holds VOUT up, 0.2 to 0.6 mA
     - serious
     - n and p park switches (design note 45)
     - own rows pdown_clipped_high2/4; ready case m
     - met: 0.035 to 0.087 uA
   * - Second review, case 1
     - Z floats in power-down
     - serious
     - outbuf parks Z at OUT through an n and a p switch while PD = 1
     - own rows pdown_z_high/low, wakeup_z_high/low
     - met: powered down at most 0.010 uA; wake-up 29.2 to 74.3 ns from Z at VDD and 29.2 to 64.8 ns from VSS, against 29.2 to 65.4 ns plain

R4: three recorded attempts (zx bench, all corners, dev configuration, 2026-12-24)
-------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - margin +2
     - inductance
     - \|Zx\| at 100 MHz
     - loop DC gain +2
   * - 1
     - like pair W = 40 L = 2 um, no capacitor on G (the first cut)
     - 24.6 to 34.3 deg
     - 65 to 154 nH
     - 45 to 114 ohm
     - 44.0 to 48.7 dB
   * - 2
     - attempt 1 plus a MOS capacitor on G (W = 10, L = 4 um, about 0.1 pF)
     - 46 to 52 deg
     - 163 to 367 nH
     - 110 to 261 ohm
     - 
   * - 3
     - like pair W = 20 L = 1 um plus a smaller capacitor on G (W = 5, L = 4 um)
     - 48 to 53 deg
     - 92 to 209 nH
     - 62 to 152 ohm
     - 36.8 to 42.0 dB

Analysis (2026-12-24): Zx's inductance is Rx_open / w_u. 150 nH needs w_u above
about 430 MHz while the loop's next poles lie near 0.7 to 1.2 GHz, so the
budgets could not both be met at that current. The revised architecture then judged the loop
with its real loads (R12, R15): the in-amplifier margin and the stress rows
are met, the zx bench's ideal-drain margin and the |Zx| and inductance
budgets stay pending with their figures (signoff/pending).

Second review of the plan, case 1: Z floats in power-down
---------------------------------------------------------

Held for the plan. With PD = 1 the Z mirrors are off and nothing held the
high-impedance node Z, whose other loads are the output follower's level-shifter
gates. Left to drift towards a rail during a long idle between bursts, Z would
turn one level shifter on through the parking switches and draw current from
VDD (or from VREF) far above the 2 uA limit, while a powered-down measurement
taken microseconds after the PD edge would still pass.

Fix: outbuf parks Z at OUT through an n switch that is on while PD = 1 (OUT is
held at VREF by the load). The pdown and wake benches also start powered down
with Z at VDD and at VSS; the project's rows pdown_z_high, pdown_z_low,
wakeup_z_high and wakeup_z_low judge them at every corner.
