# Texor design notes

Each design failure met on the way, with its cause and fix. Figures name the run
that showed them; "dev bench" means a short deck of the moment run through
`signoff sim` on the SPICE draft of the cells, at the corner named, on 2026-12-24.

## Signal path (ccii_yx, ccii_z, outbuf, fbnet)

1. **Kit well diode model breaks the simulation.** The p-well to deep n-well
   junction `sky130_fd_pr__model__parasitic__diode_pw2dn`, reverse-biased at
   1.65 V through 1 kohm, settled 0.9 mV off (about 0.9 uA of false reverse
   current for 60 um^2) and stopped a transient with "timestep too small" (ngspice
   45, tt; `diode_pd2nw_05v5` did the same). In the amplifier it moved VOUT by
   35 mV and stopped the step bench at 12 ns. `diode_ps2dn` (deep n-well to
   substrate) behaves. Fix for now: the cells keep the ps2dn diodes and leave the
   p-well junctions out; their capacitance comes back with the extracted layout.
   Open in signoff/pending (`well-diodes`).
2. **First cut rang: 18 % overshoot, 8 dB of peaking at 311 MHz** (dev step and
   ac benches, tt). Cause: Z carried only its devices' own capacitance, so the
   CFOA loop crossed over where the output follower, the sensors and the X-node
   inductance all add phase. Fix: a MOS capacitor on Z (W = 20, L = 16 um),
   which sets the loop at 105 to 150 MHz over the five corners with at most 3 %
   overshoot.
3. **Shunt loop gain 38.7 dB and 3.5 to 6.6 mV of systematic offset at X** (dev
   ac and op benches, tt, with a plain p mirror on the like pair). Cause: the
   mirror's two sides sat 0.6 V apart in drain voltage (diode at VDD - Vsg, the
   output G near mid-rail), so channel-length modulation unbalanced the pair.
   Fix: a low-voltage cascode on the mirror (gates at PC; ccii_yx gains a PC
   port, which the plan did not have) and the like pair at L = 2 um. Loop gain
   55 dB, X within 1.2 mV of Y at tt.
4. **+4 read as +3.83** (gain4/gain2 = 1.917, dev ac bench, tt). Cause: Rg2 drawn
   at its nominal 1 kohm plus the switch's 47 ohm. Fix: Rg2 shortened to
   L = 2.93 um so that Rg2 + Ron = Rg1 / 2; gain4/gain2 = 2.007 at tt.
5. **Z copies 2.3 % high on the p side** (dev op bench, tt): the sensor's shunt
   device sat at Vsd = 0.29 V and its copy at 0.32 V, both near triode. Cause:
   the Z-side cascode ran at a lower current density than the sensor's
   common-gate device, so the copy's drain sat 30 mV off. Fix: equal densities
   (XMZPC W = 82, XMZNC W = 27 um), drains now within 15 mV.
6. **4.3 uA of error current at X, 5 mV of offset at the output** (dev op bench,
   tt). Cause: the two sensors' bias currents came from an n and a p mirror of the
   bias lines at drain voltages far from their references (33.2 uA against
   29.6 uA); their difference flows into Z and is nulled by an X current. Fix: the
   n sensor's bias is a copy of the p sensor's (an n device matched to XMSN at a
   like drain voltage into a low-voltage cascoded p mirror). Output offset 2 mV,
   1 mV input-referred.

## Bias

7. **Reference sink at L = 100 um would not simulate**: the kit's continuous
   models stop at L = 20 um ("could not find a valid modelname"). Fix: two
   W = 0.42, L = 20 um devices in series.
8. **Bias lines settled in 70 to 74 ns at ss_3v0_85** with the core driving the
   0.25 pF line loads inside its own loop (loop gain 2/3 at the operating point,
   a slow mode of about 15 ns). Fix: the core runs at 1/4 scale on small internal
   nodes; each line is a x4 mirror branch into a unit diode, one pole each.
   Lines settle in 53 ns or less at every corner (bias block bench). This
   core was later replaced for its mismatch (note 12).
9. **The first injector relaxation-oscillated for about 200 ns**: it sensed a p
   copy on PB, which the injected current itself pulled, and the long reference
   device's channel charge kicked the comparator node when PD fell. Fix: sense
   an n copy on NB against an always-on p reference; ENB = NAND(Y, PDB).
10. **A W = 12 : W = 3 p mirror gave x3.25, not x4** (narrow p devices carry more
    current per micron in the kit). Fix: copies are made of the core's own
    fingers with m = 4.
11. **NC overshot to 2.7 V at start-up** and then discharged slowly through its
    resistor, when the cascode branches were fed from the core. Fix: feed them
    from the NB and PB lines, which filter the core's overshoot.
12. **The bias lines' current spread 27 % (sigma) over 30 mismatch samples at
    tt**, so the whole amplifier's supply current ran 0.43 to 1.48 mA and the alive
    guard withheld the figure in 66 of 150 offset runs (`signoff run`). Cause: the
    core was four 1 um^2 devices, and copies drawn with m = 4 share one mismatch
    draw in ngspice. A first fix (L = 4 um, W/L halved, copies as nf fingers)
    cut the spread to 7 % but left NB settling 189 ns after PD fell. Fix: the core
    at 2 x 7.5 uA with L = 3 um devices and copies as fingers: core spread 6.4 %,
    supply-current spread 6.4 % (825 to 1111 uA at tt), wake-up 53 to 122 ns.
    The lines now settle in 53 to 115 ns, over the 60 ns budget (design review
    R9), while the wake-up row holds.
13. **A body-tied M2 gave the beta multiplier a second stable state** near a
    third of its design current (9 of 30 mismatch samples stuck after the
    injector had turned off at a quarter). Cause: the two branch curves run
    nearly tangent in moderate inversion. Fix: M2's body stays at VSS.
14. **Wider sensor devices to lift alpha at ss_3v0_m40 made the loop peak.**
    With the FVF shunt devices and their copies at 1.7x width (XMFP/XMZP
    W = 100, XMFN/XMZN W = 34 um), alpha at ss_3v0_m40 rose from 0.79 to 0.84
    (zmirror bench), but the ac bench showed 4.8 dB of peaking at tt and 8.4 dB
    at ff_3v6_85 (dev configuration, all corners). Cause: the larger gate
    capacitance on GP/GN slows the sensors' own loops. Kept the original widths.

## Parasitics and the shunt loop (design review R12 to R15)

Runs below: `signoff sim` on dev configurations of the cells at the stated
step, all five corners unless one is named, 2026-12-24 and 25. "Estimates"
means the rule of doc/estimates.md in every cell and the inter-cell routes in
design/texor.spice; "extracted" means ccii_yx and ccii_z from layout/core.tcl.

15. **With its estimated loads the first cut's shunt loop had 15 to 19 deg of
    phase margin.** The new in-amplifier bench (`shuntpm`: Blackman's formula
    at X with the real sensors at DRP and DRN) gave 14.8 to 19.0 deg at +2 and
    34.2 to 39.2 deg at +4, crossing at 340 to 480 MHz; the stress bench (twice
    the estimated capacitance at X, DRP and DRN) gave 11.2 % overshoot at
    ff_3v6_m40, gain +2 (3.3 to 11.2 % over the corners). With the rule's
    estimates X still settled late after the step (under 0.02 mV peak to peak);
    the sustained ringing of the review's cases (R12: larger well capacitors and
    50 fF at DRP and DRN) did not appear with these values, and the review's tt
    case (100 fF at X, 50 fF at DRP and DRN) gave 6.7 % overshoot. Cause: at the
    crossover the like pair's mirror pole (D1, about 400 MHz with two W = 80 um
    gates), the tail node T (its isolated p-well and the pair's source
    capacitance), the level shifters' nodes A and B (1.3 to 1.7 GHz) and X add
    65 to 75 deg. Fix: note 17.
16. **A capacitor on G alone traded the shunt loop's margin for the CFOA's.**
    0.2 pF on G gave 46.7 and 47.4 deg at ff_3v6_m40, but the step overshoot
    there rose from 6.6 % to 16.2 % (+2) and 18.1 % (+4), with 0.5 pF to 17 and
    22 %. Cause: a lower crossover makes Zx inductive, L = Rx_open / w_u (about
    0.5 uH at 170 MHz), and Rf + (1 + Rf/Rg) sL in the CFOA's feedback puts a
    pole near 300 MHz into its loop. Adding the tail capacitor of note 17 alone
    left the gain +2 margin at 24 deg; faster level shifters alone (x 1.5
    current) at 18 deg with the crossover rising to 530 MHz.
17. **Fix: hold the tail at high frequency, a small G capacitor, faster
    shifters.** A 15 x 15 um MIM from the tail T to VSS (0.46 pF): above about
    100 MHz T is held, M2 alone drives G with the pair's whole gm, and the
    mirror's pole leaves the loop (+9 deg at ff_3v6_m40 alone); a MIM on G sets
    the crossover near 200 to 340 MHz; the level shifters' sources 1.5 times
    wider (XMIA W 48 -> 72, XMIB 16 -> 24 um), which through the translinear
    loop also raises the X devices' quiescent from 72 to 111 uA at tt and so
    lowers Rx_open and Zx's inductance. A grid over tail width (28, 40 um),
    shifter current (x1, x1.5, x2) and G capacitance (0, 50, 100 fF) at
    ff_3v6_m40 chose it: x2 shifters gave the best damping (0.7 % overshoot)
    but 4.12 mW at tt; a smaller tail lost damping (8.5 to 13 %); a larger T
    capacitor (0.66, 0.97 pF) gave more margin (55 to 58 deg) and more CFOA
    overshoot (5.5, 7.4 %). With estimates and G at 53 fF (schematic): margin
    52.3 to 58.6 deg (+2), 58.7 to 65.8 deg (+4); stress overshoot at most
    5.9 %, X settled; step overshoot at most 3.8 % and 4.5 %; bw2 92.6 to
    246 MHz; bw_ratio at least 0.868; 3.68 mW at tt (before outbuf's change).
    Cost: |Zx| at 100 MHz 168 ohm and 233 nH at ss_3v0_m40, over the
    architecture's 120 ohm and 150 nH (own rows zx_100mhz, zx_inductance):
    the revised architecture lets stability win there.
18. **Power 4.20 mW at tt and offset 105 mV^2 at ff_3v6_85 once note 17 met
    the new outbuf (note 24) and the drawn core** (`signoff sim` on
    texor.toml with the extracted core, all corners, 30 mismatch samples).
    Causes: the two current raises added up (ccii_yx +0.13 mA, outbuf
    +0.17 mA: 1.274 mA in all); and the level shifters' raise moved the Y-to-X
    follower's systematic offset from 1.8 to 4.7 mV at ff_3v6_85 (nominal
    offset bench; 2.2 mV at tt): with G further from the mirror's diode node
    D1, the like pair's currents part. Trimming the Z cascodes for equal
    sensor and copy drain voltages did not move it, nor did the pair at
    L = 3 um. Fix: shifters at 1.25x (XMIA W 60, XMIB W 20 um; X quiescent
    92 uA), outbuf's XMIA 48 -> 44 um, XCC 27 fF (G's drawn wiring adds
    21 fF of its own), Cz 0.90 -> 1.07 pF to keep the damping with less current
    (and note 19), and XM3T, 0.8 um in parallel with XM3 (1 %), which nulls
    the unlike term at tt as the architecture's offset budget plans (the
    mirror's common centroid cannot take a finger of another width). Result
    with the drawn core (`make corners`, 2026-12-25, after note 19's Cz and
    note 26's trim geometry): 3.84 mW at tt, offset rms 4.8 to 6.0 mV over
    30 samples (nominal -0.54 to 1.17 mV), in-amplifier margin 52.1 to
    58.7 deg (+2), 57.4 to 64.4 deg (+4).
19. **A crossing missed the stress row: ss devices with low resistors and
    capacitors** (signoff/crossings.toml, corner ss_3v0_m40_rclow, with Cz at
    22.5 um): stress overshoot at +4 10.02 %, step 9.93 %. Cause: the low MIM
    corner shrinks Cz by 11.5 % while the slow devices slow the output
    follower and the sensors, so the CFOA crosses nearer their poles. Fix: Cz
    23 x 23 um (1.07 pF): 8.1 % there, at the cost of bw2 at ss_3v0_85
    (87 -> 79 MHz against 60).
20. **The first core drawing broke nwell.8** (KLayout deck): high-voltage
    n-wells 1.5 um apart against 2.0 um. Fix: 2.2 um between them in
    layout/core.tcl.
21. **Guard rings broke hvi.1**: the kit's 0.17 um guard-ring tap gets a
    0.54 um thick-oxide marker where no device is near, under the 0.6 um
    rule. Fix: the script widens the tap diffusion to 0.33 um and grows the
    n-well with it.
22. **The extraction gives the isolated wells about a third to a half of the
    kit's junction capacitance** (design review R13, R20).
    Magic charges 0.12 fF/um^2 of well area with no sidewall term. Drawn
    wells (read from the layout's GDS) and the kit's cj/cjsw at the tt bias:
    T 371 um^2, 81 um: 44.5 fF extracted against 98.8 fF (45 %); B 52 um^2,
    30 um: 6.3 against 18.6 fF (34 %); X's p-well 61 um^2, 32 um: 7.3 against
    23.3 fF (31 %); X's n-well (XMXP) 101 um^2, 42 um: 12.1 against 22.0 fF
    (55 %). Short by 54 fF at T, 12 fF at B and 26 fF at X. The stress bench
    adds 153 fF at X, six times X's shortfall; T carries the 0.46 pF MIM, so
    its shortfall is 12 %. A dev run of the extracted core (Cz at 22.5 um, before
    note 19) with the three shortfalls added (54, 12, 26 fF) gave 51.2 and 52.5 deg (+2) at ff_3v6_85
    and ff_3v6_m40 and stress overshoot at most 3.2 %: the rows hold with
    the kit's value.
23. **The zx bench's two blocks coupled through the bias lines**: its 1 A
    drive into X stayed on in the output-follower runs, and the follower's
    input drive in the Zx runs, so ob_bw_mhz read 13 to 25 MHz at some
    corners and over 900 MHz at others. Fix: each run drives one source.
24. **Output follower (outbuf) against Rout 150 ohm and the swing margin.**
    The n sink under the p output's gate ran in triode at the swing's edge at
    ss_3v0_m40 (B 0.02 V above VSS, the p device's threshold 1.13 V at
    280 uA). Fix: the p output at W = 800 um lifts B to 0.10 V; the sink
    (W = 100, L = 0.5 um) runs in weak inversion from its own diode (MBD,
    75 um) that carries the p level shifter's current, with SN holding its
    gate in power-down; level shifters 7.5 times smaller than the outputs.
    On the way: B's pole fell to 102 MHz with a 200 um sink (8.3 and 12.1 %
    overshoot at ss_3v0_m40), fixed by the 100 um sink and more sink current;
    at L = 0.5 the weak-inversion copy ratio grew with drain voltage (4.10 mW
    at tt), fixed by the 75:100 diode ratio; pfet_g5v0d10v5 at W = 1080 um,
    nf = 1 has no model bin ("could not find a valid modelname").
25. **The swing bench could not read the drawn cells**: it probed devices
    by name (@m.xdut.xyx.xmxn...), which the extraction replaces by its
    fingers. Fix: `show` prints every MOS at each operating point and
    benches/swing_post.tcl takes every conducting device of ccii_yx, ccii_z
    and outbuf by its instance path.
26. **The swing row (50 mV of headroom everywhere on the signal path) was
    short: 24 mV at ss_3v0_m40; met at the fourth attempt.** Runs: `signoff
    sim signoff/texor.toml swing --samples 0` with the extracted core,
    2026-12-25. Three attempts left it short: (1) outbuf's sink redesigned
    (note 24): outbuf's own devices went from -115 mV to 57 mV or more, and the
    row's least margin moved into ccii_yx and ccii_z; (2) the offset trim
    XM3T at 0.8 / 1 um sat 13 mV from triode at ff_3v6_m40 (its narrow
    channel), so it became 2 / 2.5 um (same W/L): 91 mV there, and the
    trimmed offset is better centred (-0.5 to 1.2 mV nominal); (3) ccii_yx's
    B sink XMIB at L = 0.5 um (W = 10 um): 52 mV at ss_3v0_85 but 26 mV at
    ss_3v0_m40, and the short sink copies NB's L = 1 um reference at a higher
    ratio, so the supply rose to 4.0 mW at tt (4.7 mW at W = 20): rejected.
    XMIB sits under B = X - Vsg(XMXP): at -40 C with slow devices B is
    0.156 V at X = VREF - 0.15 V against XMIB's vdsat of 132 mV. Under it, at
    ss_3v0_m40, two more devices were short and hidden by it: ccii_yx's mirror
    XM3/XM4 (28 mV) and ccii_z's p sensor XMFP/XMZP (26 mV), both under a
    cascode on PC whose drop falls at -40 C.
    (4) Fix: B's sink from its own diode, and the PC cascodes at L = 0.75 um.
    XMIB (W = 30, L = 0.75 um) mirrors XMBD, a diode of its size that takes
    MLP's drain current (MIA's, which went to VSS): the sink costs no current
    of its own, runs at 83 mV of vdsat and keeps 71 mV at ss_3v0_m40; XSN
    holds the diode at VSS in power-down. XMIA 60 -> 56 um holds the X
    quiescent (91 uA at tt against 90) now that MLP's smaller Vsd raises its
    Vsg. The cascodes XM3C/XM4C (80 um, was 60) and ccii_z's XMCP/XMZPC
    (same widths) at L = 0.75 um have a Vsg 55 mV lower and no more gate on
    PC (note 35): XM3/XM4 keep 90 mV, XMFP/XMZP 69 mV. Row: 53.96 mV at
    ss_3v0_m40 (ccii_z's XMPD/XMSP, untouched), 52.33 mV at ss_3v0_85 (the
    tail XMT), 105 mV at tt. Crossings (signoff/crossings.toml, swing only):
    17.1 mV at ss_3v0_m40_rclow (XMIB: B at 0.11 V under the larger X
    quiescent of low resistors; XMIB at 40 um gave 28 mV), -15.2 mV at
    ff_3v0_85 (the tail XMT, T at 0.28 V; XMIB has 176 mV there), 65 mV at
    ss_3v6_m40. Costs, against the same benches before (tt_3v3_27 and
    ss_3v0_m40 unless named): supply 1.1548 mA at tt (was 1.1631); in-amplifier
    shunt margin +2 46.7 deg at ff_3v6_85 (was 52.1), 48.0 at tt (53.3);
    THD at 10 MHz -50.7 dBc at ss_3v0_m40 (was -55.7; ccii_z's cascode change
    alone takes 5 dB of it, its cause not isolated), -52.9 at ss_3v0_85;
    step overshoot +4 5.97 % at ff_3v6_m40 (3.12); wake-up 135 ns at
    ss_3v0_m40 (170); offset rms over 30 samples 5.52 mV at tt, 6.20 at
    ff_3v6_85. On the way: XMIB at 60 um, L = 1 took about 5 deg of shunt margin
    (B's and BD's capacitance); a diode fed by its own PB copy instead of MLP
    gave none of it back and cost 22 uA; CC 3.5 -> 4.5 um gives back 1 to 2 deg.
27. **The first-order model missed the transistors' bandwidth by half.**
    BW = 1/(2 pi Cz (Rf + G Rx)) with this corner's extracted Cz, Rf and Rx
    gives 64 MHz at tt against the transistors' 129 MHz. Cause: ccii_yx's
    shunt loop lifts the Y-to-X gain (1.17 at 100 MHz, 1.61 at 250 MHz at tt)
    and the Z mirrors' and outbuf's phase near the CFOA loop's crossover lift
    the closed-loop response further. Fix: model/texor.sv holds the Y-X gain,
    the mirrors' gain and outbuf's gain as rational fits to their own block
    runs (model/README.md); bw_err_pct 0.1 to 5.7 % over the corners
    (`signoff run signoff/texor.toml`, 2026-12-25).
28. **The model's supply current settled 110 ns late at ss_3v0_m40.** The
    extraction read the current's 2 % settling (for the model's wake-up) on
    raw points of a current the trapezoidal solver rings by +-2.4 % at its
    0.5 ns ceiling: 270 ns against 157 ns from the ready bench, and the
    sequencer's bench then found READY "before the model settled" in 31
    checks. Fix: model/extract.tcl judges the current's mean over 1 ns.
29. **The sequencer bench's first reset test left READY unknown.** With rst_n
    low and PD high from t = 0, the asynchronous clear never saw an edge in
    Icarus (an edge at t = 0 fires no always block), so the flops stayed x.
    Fix: the bench starts rst_n and PD unknown, as before a power-on reset,
    and asserts them at 3 ns; the RTL was right (its clear is a level in
    the cells).
30. **The drawn outbuf drew 31 uA more than its schematic**: power 3.94 mW
    against 3.84 mW at tt_3v3_27 (`signoff sim signoff/texor.toml power
    --corner tt_3v3_27 --samples 0`, 2026-12-25, outbuf extracted; the same
    bench with the one-finger netlist of fe1950f for outbuf). Cause: the
    schematic gave each device one finger of its whole W, and the kit's model
    reads the width of a finger: XMLN (20 um) and XMON (150 um) sat at unlike
    thresholds and the n loop ran below its width ratio (XMON 388 against
    440 uA at tt, op). Drawn, both have 10 um fingers and the loop's ratio is
    the widths' 7.5. Fix: the schematic carries nf as drawn, so schematic and
    extraction agree (LVS matches); the quiescent current itself is left to
    the power work (design review R19): the nominal row is met, 58 uW below
    4 mW.

## fbnet drawn

31. **Gain +4 from unit counts: Rg2 at half of Rg1 would read 1.94 to 1.96.**
    With Rf = Rg1 = n units and Rg2 = n/2 units, the switch's Ron (48 ohm at
    tt, 31 to 72 ohm over the five corners: 1.9 to 3.1 % of Rf; dev run of the
    switch alone through `signoff sim`, 2026-12-25) is left over in Rg2's leg:
    gain4/gain2 = 1 + 1/(1 + 2 Ron/Rf) = 1.943 to 1.964, under 2 - 2 % at
    ss_3v0_85. Cause: a ratio of counts leaves no room for Ron unless Rg2 is
    k of n units with k/n = 1/2 - Ron/Rf. Fix: 17, 17 and 8 units (8/17 =
    0.4706) of one res_high_po unit, W 5.73, L 0.8 um (118.6 ohm at tt, so
    Rf = 2.02 kohm as before): the fbnet_blk bench gives gain4/gain2 = 1.998
    to 2.023 over the five corners. 19 or 21 units would centre it better, but
    21 needs units of 95 ohm, under the shortest unit (W 5.73, L 0.5: 100 ohm).
32. **The first drawing of fbnet took bw_ratio to 0.699 at ff_3v6_85**
    (locked row: 0.7; 0.845 at tt against the 0.85 stretch; `signoff sim
    signoff/texor.toml ac`, 2026-12-25). bw2 rose from 185 MHz (the same
    network as a schematic) to 241 MHz; bw4 hardly moved. Cause: with the
    switch between S and VREF, at +2 the open switch leaves Rg2's 8 units and
    S hanging on X through Rg2, and the drawn cell puts about 100 fF there
    (the wide units' contact heads and plates, Rg2's links, S's tracks and
    the switch's 18 finger stubs; S alone 45 fF, against the schematic's
    4.5 fF estimate); above 1/(2 pi Rg2 C) the branch lowers Rg and lifts gain
    +2. Dev runs at ff_3v6_85 with the schematic network: 60 fF added at S
    took bw2 from 185 to 219 MHz, 70 fF on Rf's and Rg1's inner nodes to
    199 MHz, 10 fF at X with 20 fF at OUT changed nothing. Tried first: X's
    three ends next to the channel (X 42 -> 11 fF) and the links moved from
    over the units to over field (coupling between string nodes 158 -> 89
    fF): no change; Rg2 compact by the switch, switch in 20 um fingers: 0.739.
    Fix: the switch on X's side of Rg2 (X - switch - S - Rg2 - VREF, bodies
    still at VREF), so that at +2 the branch's capacitance sits behind the
    open switch, on VREF: bw_ratio 0.944 to 1.177 over the five corners, step
    overshoot at +4 at most 2.6 % (ff_3v6_m40). Cost: the switch's channel
    charge now enters X: the gain-switch glitch is 14 to 30 mV (9 mV before)
    and settles in 9 to 25 ns against 100 ns. With outbuf drawn as well
    (after the merge of its layout): bw_ratio 0.995 to 1.177, overshoot at +4
    at most 0.8 %, bw2 86.4 MHz at the least (ss_3v0_85).

## Mismatch: wake-up and power (design review R18, R19)

33. **The bias lines took 77 to 215 ns to settle at ss_3v0_m40, PC the
    last** (wake bench, nominal: nb 113.8, nc 139.5, pb 77.4, pc 215.2 ns;
    wake-up 138 to 274 ns over 30 samples, design review R18). Causes, from
    node traces of the main run (`signoff sim` and the same deck run alone,
    2026-12-25): (1) PC parked at VDD and came down on one copy of NB (3.6 uA
    at ss_3v0_m40) into 0.65 pF of cascode gates, then settled through a
    diode with a 50 kohm series resistor: an 80 ns pole; the core's start-up
    overshoot (three times its current for 20 ns) was what slewed it at all;
    (2) NC settled through the same kind of diode and resistor; (3) the
    beta-multiplier core's own slow mode, (tau_NI + tau_PI)/(1 - T) with a
    loop gain T of 0.78 at ss_3v0_m40: 38 ns. Tried: a weaker injector
    (L = 8 and 16 um: slower, 92 and 107 ns), the start detector on NI
    instead of NB (the core settles sooner, but PC loses the overshoot that
    slewed it: 123 ns), the core at four times its current (the lines, fed by
    copies a quarter the size, slew-limited: 65 ns), the core at L = 2 um (3 x
    its current at ff_3v6_m40: L = 2 um is the model's bin edge). Fix: the
    cascode lines park on their conducting side in power-down (PC at VSS, NC
    at VDD: the cascodes are on and their mirror devices off, so no current
    flows), and settle through diodes with no series resistor, switched open
    in power-down (Xspc, Xsnc): each approaches from the side where its diode
    pulls hardest, with C/gm of a few ns; the PC generator at four times its
    current; the core at the lines' current on L = 2.2 um. Wake-up 46.6 to
    57.2 ns and bias lines 47.9 to 53.3 ns over 30 samples at ss_3v0_m40
    (with note 34's core; `signoff sim signoff/texor.toml wake --corner ss_3v0_m40
    --samples 30`, 2026-12-25). Cost: 44 uA at tt.
34. **Power over mismatch: 95 % of the spread was the bias core's.** Over 30
    samples at tt (dev op bench on the schematics, each device's current,
    2026-12-25), a regression of ln(IDD) on the logs of the core current and
    of each copy ratio left 0.2 % unexplained: the core current (sigma 6.2 %)
    carries 6.1 % of IDD's 6.45 %; outbuf's and ccii_yx's translinear loops
    0.8 % each, the NB and PB copies 0.9 and 0.8 %. So the class-AB loops are
    not what moves the power here; the core is. Its current moves 0.6 % per mV
    of threshold in any of its four devices, because with K = 4 the
    beta-multiplier's I R - I/gm1 + I/gm2 is only a quarter of M1's Vov. Fix:
    Xm2 at 16 x M1's W/L on L = 1 um (0.4 to 0.5 %/mV a device; NI's load no
    larger than K = 4's, and the lines settle sooner). Larger core devices
    were rejected: at a fixed Vov the spread falls as 1/L but the settling
    time grows as L^2 (a p mirror 1.5 x longer: bias lines 62.8 ns nominal).
    Nominal current toward the plan: the NB line at 0.8 of the n unit,
    ccii_z's sensor bias 34 -> 20 uA (the architecture's 25 uA), and outbuf's
    sink (note 24) at L = 1 um with a 1 : 1 mirror: at L = 0.5 um its copy
    ratio ran 1.22 at tt and 0.87 at ss_3v0_m40 with drain voltage, so the
    output drew more at tt and less at ss_3v0_m40, where Rout binds; at L = 1
    um it is flat (1.00). Tried: the NB line at 0.7 (3.50 mW nominal, swing
    margin 47.8 mV), but the stress row's overshoot reached 11.2 % at
    ff_3v6_m40: the shunt stage's current sets the loop's margin. The NB line
    at 0.8 also lowers ccii_yx's B sink current (XMIB is an NB copy) and lifts
    the swing row's least margin from 24.2 to 43.2 mV at ss_3v0_m40 (note 26).
    Result: 3.64 mW nominal, 3.22 to 3.98 mW over 30 samples (sigma 5.3 %),
    Rout 144 ohm at ss_3v0_m40 against 150 (`signoff sim signoff/texor.toml
    power --corner tt_3v3_27 --samples 30`; `signoff sim signoff/core.toml
    outbuf_blk`, 2026-12-25).

## Swing headroom, attempt 4 (design note 26)

35. **Wider cascodes on PC slowed wake-up to 266 ns at ss_3v0_m40** (wake
    bench, `signoff sim`, 2026-12-25, on the first cut of note 26's fourth
    attempt: XM3C/XM4C 60 -> 100 um, XMCP 24 -> 48 um, XMZPC 82 -> 164 um,
    all at L = 1). Cause: they added about 190 um^2 of gate to PC, whose
    bias branch charges it slowly (design review R18): PC settled at 365 ns,
    every p cascode off until then. Fix: the cascodes at L = 0.75 um with
    their old widths (XM3C/XM4C 80 um), which lowers Vsg more than twice the
    width did and carries less gate than before: PC settles at 195 ns and
    wake-up takes 135 ns at ss_3v0_m40 (was 170 ns).

## The model on the redrawn design

36. **The model's fit of outbuf's gain put a pole in the right half-plane**
    (59.3 /ns at ss_3v0_m40; `make seq-params`, 2026-12-25, once outbuf's
    sink was at L = 1 um and ccii_yx's B sink on its own diode): the model
    bench stopped with no bw_err_pct. Cause: g(s) was fitted all-pole,
    g0/(1 + c1 S + c2 S^2), and the new outbuf's response over 1 to 300 MHz
    carries a little phase lead that two poles can only follow with one of
    them unstable. Fix: one zero in the fit, g0 (1 + b1 S)/(1 + c1 S + c2
    S^2); the model keeps its two-pole partial-fraction form (the zero goes
    into the residues). The fitter now names the response whose pole is
    unstable. model_bw: 1.6 to 7.2 % over the five corners (`signoff sim
    signoff/texor.toml model`, 2026-12-25); the Y-X gain's fit misfit rose
    to 12.5 % at ss_3v0_m40 with the new ccii_yx, within the row.

## Margins after the fourth swing attempt and the power cuts

37. **Gain +4's stress overshoot reached 10 % at ff_3v6_85 and the power row
    4.06 mW** once the fourth swing attempt (note 26) was merged with the
    power cuts of note 34 (`signoff run signoff/texor.toml`, 2026-12-25):
    power 3.18 to 4.06 mW over 30 samples, two samples over 4 mW; the
    in-amplifier shunt margin 46 deg. Tried: ccii_yx's XMIA 52 -> 49 um
    (3.56 mW nominal, but stress overshoot at +4 10.8 % at ff_3v6_85); ccii_z's
    sensor bias 20 -> 17 uA with the PC and NC generators at 3 and 1.5 times
    their old currents (3.55 mW, stress overshoot 9.99 %). Cause: less
    quiescent current in the X stage and the sensors takes phase from the
    CFOA loop at +4, which the doubled loads of the stress bench then show.
    Fix: Cz 23 x 23 -> 24.5 x 24.5 um (1.07 -> 1.2 pF), with the 17 uA sensor
    bias and the lighter PC and NC generators: stress overshoot at most 4.0 %,
    step overshoot at +4 at most 3.9 %, bandwidth +2 76.2 MHz at ss_3v0_85
    (from 101.7; the peaking had lifted it), THD -49.4 dBc at ss_3v0_m40;
    power 3.55 mW nominal, 3.11 to 3.95 mW over 30 samples; wake-up 59.2 to
    76.0 ns over 30 samples at ss_3v0_m40, 106.1 ns at the slowest node row
    (Z held at VDD), so the sequencer's count became N = 6 (`signoff sim`,
    2026-12-25).

## Benches: wake-up off mid-rail, the alive guard and CI time

38. **The alive guard withheld figures wherever its table had no entry.** The
    wake, ramp, offset and ready benches compared the supply current with a
    table of design currents keyed on (VDD, temperature) at the five corners:
    at ss with VDD = 3.3 V and -40 C it found no entry (no figure), and at the
    crossing ss_3v0_m40_rclow the constant-gm bias draws 0.95 mA against the
    table's 0.553 mA (every sample not alive). Cause: the design current
    follows the bias core's resistor and transistors, which a table of five
    points cannot know elsewhere. Fix: the design value is measured in the
    same run (benches/alive_ref.inc): ten copies of the bias cell's NB diode
    (W/L 4/1 each), gates and drains driven from NB by an ideal buffer, times
    8.24, plus the load current (VOUT - VREF)/5 kohm. Two first forms missed.
    One copy read the main run at -21 to +14 % of design over 30 samples at
    ss_3v0_m40, and the run with VINP at VREF - 0.1 V at -26.7 % in one
    sample: the copy's own Vth mismatch moves its current by about 4 %, and a
    class-AB output sinking the load current draws 37 uA less from VDD. One
    copy ten times as wide tracked the corners worse (-2.8 to -15.3 %), its
    width being in another model bin. Now (`signoff sim`, 2026-12-25): -5.3
    to +3.8 % at the five corners, -8.6 to +6.0 % at the four crossings, -4.4
    to -0.4 % at ss_3v0_m40 with VDD = 3.3 V and at ff_3v6_85 with VDD =
    3.0 V, -15.4 to +11.2 % over 30 samples at ss_3v0_m40 (wake and ready) and
    -14.8 to +12.6 % over the offset row's 150 samples; every run alive. With
    the planted fault no_injector the copies carry no current and the wake
    bench prints no figure at any of the five corners, so spec:wakeup fails.
    The ratio follows the design: after the power cut of note 41 it read the
    main run at -20.8 to +5.4 % over the 30 samples at ss_3v0_m40 (sign-off
    run), so it was set again from tt, 8.24 -> 7.76: -5.0 to +3.6 % at the
    five corners, -8.3 to +6.1 % at the crossings, -16.4 to +13.1 % over the
    30 samples (sigma 5.9 %; `signoff sim`, 2026-12-25).
39. **The sign-off took 47 to 57 minutes, and the first faster wake bench read
    the off-mid-rail wake-ups up to 16 ns long.** Cause of the time: the wake
    bench held the solver at 0.5 ns through 14 us of transients, most of it
    quiet power-down and settled output; the ready bench held it at 1 ns over
    26 us with a breakpoint at every clock edge, 51,428 time points, most of
    them in the 10 us ramp (rst_n holds the sequencer in reset), the full
    power-downs and the settled intervals. A 10 ns ceiling kept the old runs'
    figures within 1.1 ns, but the runs with VINP at VREF +- 0.1 V read 79.0
    and 85.7 ns at ss_3v0_m40 against 63.4 and 76.4 ns at a 0.25 ns ceiling:
    at ngspice's default trtol of 7 the truncation error let a slow tail
    through. Fix: a 10 ns ceiling at trtol = 1 (ngspice's own setting in a
    deck with XSPICE devices) in the wake, offset, ramp and ready benches, and
    the ready bench's clock only from 100 ns before each release to 500 ns
    after it. Every wake figure lies within 1.2 ns of the 0.25 ns run
    (ss_3v0_m40). Old and new benches in one `signoff sim` at tt_3v3_27 and
    ss_3v0_m40 (2026-12-25): wake figures within 1.1 ns, READY's cases a to h
    within 0.6 ns (the supply current's 2 % settling, where note 28 met the
    trapezoidal ringing, within 0.4 ns), offset within 1 uV, supply currents
    within 0.01 %; ready 139 and 144 s down to 55 and 56 s with four cases
    more, wake 54 and 58 s down to 14 s with two runs more, offset 7 and 9 s
    down to 3 and 4 s, ramp 27 and 28 s down to 4 and 5 s. Weighted by the
    sign-off's runs (35 ready, 35 wake, 150 offset) the three benches take
    3000 s of one core instead of 8100 s.
40. **Devices of a bench placed ahead of the amplifier changed its mismatch
    samples.** With the alive reference's copies included before the
    amplifier's instance, the 30 samples at ss_3v0_m40 were other draws: the
    slowest main-run wake-up read 73.4 ns instead of 75.9 ns, the start with Z
    at VDD 101.5 ns instead of 106.0 ns. Cause: ngspice draws each device's
    mismatch in netlist order, so every device ahead of the amplifier shifts
    the draws after it. Fix: each deck includes benches/alive_ref.inc after
    the amplifier. The offset over 10 samples at tt_3v3_27 then equals the old
    bench's to 1 uV, and the 30 samples' wake-ups at ss_3v0_m40 (59.1 to 75.9
    ns, 75.4 to 106.0 ns with Z held at VDD) match note 37's within 0.1 ns.

## Power at three sigma (design review R27)

41. **Cutting the power from the X stage alone took the in-amplifier shunt
    margin to 45.3 deg, and a larger G capacitor to win it back took the
    stress overshoot at +4 to 9.4 %.** The nominal was 3.55 mW at tt (1.0765
    mA; bias 96.7, ccii_yx 269.4, ccii_z 234.7, outbuf 475.6 uA), mean + 3
    sigma 4.08 mW over 300 mismatch samples. outbuf could give nothing: its
    output devices run in weak inversion, so Rout goes about as 1/I, and
    Rout is 144.5 ohm against 150 at ss_3v0_m40, where the bias core runs at
    0.57 of its tt current. The bias lines could give nothing either: PC
    settles in 49.3 ns at ss_3v0_m40 against the 60 ns row. So the cut came
    from ccii_yx, and each trial was judged on the shunt margin and the
    stress bench (`signoff sim signoff/texor.toml shuntpm zx stress step
    ac`, five corners, 2026-12-25; supply current from a dev op run at
    tt_3v3_27). Trials: XMIA 52 -> 40 um: 1.0149 mA, shunt margin 45.3 (+2)
    and 46.1 deg (+4) at ff_3v6_m40 (from 46.6 and 47.2), stress overshoot
    at +4 7.0 % at ff_3v6_85 (from 4.0 %). XMIA 44 with the tail XMT 40 ->
    32 um: 1.0074 mA, 46.4 and 45.7 deg: the tail's cut costs margin at +4,
    the shifters' at +2. XCC 4.5 -> 5.5 um with XMIA 42 and XMT 36: 46.9 and
    46.2 deg, but stress overshoot at +4 9.38 % at ff_3v6_85 and bw_ratio
    0.948 (from 1.093) at ff_3v6_m40. Cause: a slower shunt loop raises |Zx|
    near the CFOA loop's crossover (note 16), so the G capacitor moves
    margin from one loop to the other, while less X quiescent current takes
    it from both. Fix: the cut split between the level shifters and the
    tail, with the B sink scaled to its current: XMIA 52 -> 42 um (58 uA a
    shifter, X quiescent 85 -> 70 uA), XMT 40 -> 36 um (9 n units, 117 uA),
    XMIB and its diode XMBD 30 -> 24 um (same current density, about 0.3 deg
    back from B's and BD's capacitance); XCC stays at 4.5 um. Result
    (`signoff sim signoff/texor.toml`, the benches above plus thd, swing,
    wake, gainsw, pdown, bias, power and offset, five corners, 2026-12-25):
    1.0117 mA, 3.339 mW at tt; over 100 samples 2.870 to 3.722 mW, mean
    3.354, sigma 0.183 mW, mean + 3 sigma 3.904 mW (`signoff sim
    signoff/texor.toml power --corner tt_3v3_27 --samples 100`); over the
    review's 300 samples 2.870 to 3.808 mW (sample 300, 4.041 mW before),
    mean 3.356, sigma 0.165, mean + 3 sigma 3.850 mW. Costs: shunt margin
    46.2 deg at +2 and +4 (ff_3v6_m40); stress overshoot at +4 7.7 % at
    ff_3v6_85; step overshoot at +4 6.3 %; swing row 52.6 mV at ss_3v0_m40
    (53.4; outbuf, untouched); |Zx| at 100 MHz 295 ohm and 403 nH at
    ss_3v0_m40 (242 and 332, pending rows). The nominal offset fell, 0.99 mV
    at tt and 2.19 mV at ff_3v6_85 (from 1.75 and 3.43 mV) while X stayed
    where it was (-0.26 mV from VREF at tt before and after, dev op run):
    the change is in the Z path, not in the Y-to-X follower. Wake-up at
    ss_3v0_m40 over 30 samples: 58.3 to 75.0 ns, 105.4 ns at the slowest
    node row (Z held at VDD), bias lines 46.6 to 51.5 ns (`signoff sim
    signoff/texor.toml wake --corner ss_3v0_m40 --samples 30`), so the
    sequencer's N = 6 stands; READY margin 77.9 ns, latency 160.5 ns (ready
    bench, nominal sample at ss_3v0_m40). model_bw 2.6 to 10.6 % over the
    five corners (6.4 % before at ss_3v0_85, where it is now largest),
    within its 15 % (model bench, five corners); seq_model.params
    regenerated (`make seq-params`). Offset over 30 samples: 22.6 to 38.9
    mV^2 (rms 4.8 to 6.2 mV) over the five corners against 64 (`signoff sim
    signoff/texor.toml offset --samples 30`, five corners). All runs
    2026-12-25.

## Systematic offset, Z-mirror spread and overdrive (design review R28)

42. **Systematic offset 1.75 to 3.43 mV against the 1.5 mV budget** (offset
    bench, nominal sample, `signoff sim signoff/texor.toml offset --samples 0`,
    2026-12-25): 1.75 mV at tt, 0.42 at ss_3v0_m40, 1.26 at ss_3v0_85, 1.98 at
    ff_3v6_m40 and 3.43 at ff_3v6_85. X sat within 0.56 mV of VREF, and the
    rest was an X current of 1.0 to 3.2 uA that nulled an imbalance of the Z
    copies. Cause: ccii_z's n copy delivered 2.8 % less than its sensor
    carried (XMFN 97.1 uA, XMZN 94.4 uA) and the p copy 1.4 % less (95.7 and
    94.4 uA), while the two sensor biases agreed within 0.1 % (dev bench on
    the operating point, every cell as its schematic, tt). The Z cascodes
    were sized for their common-gate devices' current density at about 30 uA
    of sensor bias (note 5). At today's 17 uA (note 37) they run 1.7 times
    denser, so ZN sits 39 mV below DRN and ZP 26 mV above DRP, and the n
    shunt device, the nearer to triode, loses more. Tried: equal densities
    again (XMZPC 82 -> 135 um, XMZNC 27 -> 47 um) gave -0.66 to 0.58 mV, but
    gain +4's step overshoot at ss_3v0_m40 rose from 3.9 to 6.8 % (stress
    bench 7.1 %). XMZNC alone gave 5.3 % at 35 um, and 6.8 % at 47 um with
    the sensor bias trimmed the other way (XMSP at 33 um): a
    higher alpha_n takes damping from the CFOA loop at +4, and the p cascode
    plays no part in it. Fix: the n sensor's bias copy (XMSP, XMSPC) at
    39.4 um against XMPD and XMPDC's 36 um, so the n sensor carries 1.6 uA
    more at tt and its copy makes up the lower alpha. The Z copies and their
    cascodes keep their sizes. Result (`signoff sim signoff/texor.toml offset --samples
    0`, 2026-12-25): 0.08 mV at tt, -0.44 at ss_3v0_m40, -0.69 at ss_3v0_85,
    0.65 at ff_3v6_m40 and 0.68 at ff_3v6_85. X - VREF (-0.56 to +0.22 mV,
    ccii_yx's) is now the larger part. The other figures hardly moved (same
    command with ac, step, stress, thd, swing and wake; the figures before
    are the datasheet's sign-off run): step overshoot at +4 0.90 to 3.94 %
    (3.91 % before at ss_3v0_m40), stress overshoot at +4 at most 4.03 %,
    bandwidth at +2 76.4 to 161.4 MHz (76.2 to 161.0), THD -49.4 dBc at
    ss_3v0_m40 (-49.4), wake-up 29.8 to 66.3 ns (29.6 to 66.1). The swing
    row's least margin fell from 53.4 to 51.6 mV at ss_3v0_m40 (outbuf's
    sink device at the point with 100 uA pushed into VOUT), because VOUT at
    that point moves with the offset. Over 30 samples the offset reads
    6.04 mV rms at tt (5.74 before) and 6.51 mV at ff_3v6_85 (6.75), from
    `--samples 30`; the offset_rms row (8 mV) holds. Trimmed again after
    the power cut in ccii_yx (note 41), which lowered the X stage's
    quiescent current from 85 to 70 uA, so the 1.6 uA now overcorrected:
    -0.63 mV at tt and -1.34 mV at ss_3v0_85. XMSP and XMSPC at 38 um
    (0.9 uA more at tt, operating point on the schematic) give 0.04 mV at tt,
    -0.44 at ss_3v0_m40, -0.57 at ss_3v0_85, 0.51 at ff_3v6_m40 and 0.62 at
    ff_3v6_85 (`signoff sim signoff/texor.toml offset --samples 0`, five
    corners, drawn cells, 2026-12-25).
43. **The n Z mirror's spread at ss_3v0_m40, sigma 0.0288 against 0.02**
    (zmirror bench, `signoff sim signoff/texor.toml zmirror --corner
    tt_3v3_27,ss_3v0_m40,ff_3v6_85 --samples 30`, 2026-12-25). alpha_n's
    sigma is 0.0186 at tt and 0.0168 at ff_3v6_85, and alpha_p's 0.0142 to
    0.0168, all met. Cause: at ss_3v0_m40 the bench's 70 uA (the typical
    quiescent current; the amplifier runs 43 uA there) puts DRN at 0.20 to
    0.28 V, so XMFN and its copy work near triode with ZN about 45 mV below
    DRN (note 42's densities). alpha_n then follows DRN's level, which
    follows the NC line (sigma 27 mV over the samples). Over 30 samples
    (ccii_z as its schematic, ss_3v0_m40) alpha_n correlates with DRN at
    0.93, and DRN's spread accounts for 0.024 of alpha_n's 0.026. Tried at
    ss_3v0_m40: XMZNC at 47 um, ZN level with DRN, 0.0198 on the drawn cell,
    but +4's step overshoot 6.8 % (note 42); XMCN and XMZNC at 16 and 94 um
    (DRN 31 mV higher) 0.0186 on the schematic, at the same cost in alpha_n;
    XMZNC at L = 0.5 um 0.0172, but +4's overshoot 9.9 % at ss_3v0_m40 and
    -9.8 mV of offset at ff_3v6_85. The bench at 44 uA reads 0.0241. Open:
    the row stands in signoff/pending. A fix has to hold DRN steady against
    the NC line's spread rather than raise alpha_n.
44. **Recovery from a positive overdrive outlasts wake-up at every corner**
    (overdrive bench, gain +4, `signoff sim signoff/texor.toml overdrive
    --samples 0`, 2026-12-25): 53.5 ns at tt against 39.6 ns of wake-up,
    95.8 against 66.3 ns at ss_3v0_m40, 61.6 against 52.9 ns at ss_3v0_85,
    44.1 against 29.8 ns at ff_3v6_m40 and 31.2 against 30.0 ns at
    ff_3v6_85. A negative overdrive recovers in 9.8 to 32.5 ns. Cause: with
    VOUT clipped high, Z sits at VDD, and outbuf's level shifter XMLN pulls
    B, the gate of the p output device XMOP (W = 800 um), up to 2.6 V at tt.
    After the return Z comes down in about 20 ns, but B falls on XMIB's
    sink current alone: 1.75 V in about 35 ns at tt, 1.58 V in about 60 ns
    at ss_3v0_m40 (dev bench, node by node, tt and ss_3v0_m40). Until then
    XMOP is off, and when it turns on, VOUT dips 23 mV (tt) or 17 mV
    (ss_3v0_m40) below its final value; the dip ends the recovery. ccii_yx's
    nodes are settled within 15 ns. After a negative overdrive XMLN, a
    follower, pulls B up quickly. The wake bench's run with Z held at VDD
    goes the same way (90.4 ns at ss_3v0_m40). Fix: none, since the figure is
    reported and gates nothing. A clamp that keeps Z or B off the rail
    would shorten it; none was tried.

## Power-down after a clipped burst (design review R30)

45. **Powered down after a burst whose output clipped high, Texor drew 0.2 to
    0.6 mA for tens of us** (pdown bench, runs clip2 and clip4: VINP at
    VREF + 0.5 V for 300 ns, returning to VREF as PD rises, supply current
    1.5 to 2 us after PD rises; `signoff sim signoff/texor.toml pdown`, five
    corners, drawn cells, 2026-12-25): 334 / 434 uA at tt_3v3_27 (gain +2 /
    +4), 205 / 254 at ss_3v0_m40, 267 / 343 at ss_3v0_85, 418 / 530 at
    ff_3v6_m40 and 0.07 / 589 at ff_3v6_85. The ready bench's case m (the
    same burst end, 2 us powered down, then PD falls) woke in 107.5 ns at
    ss_3v0_m40, against 61.0 ns after a clean power-down. Cause: outbuf
    parked A (XMON's gate) and Z at OUT through n switches alone, body at
    VSS. With OUT at 2.0 to 2.6 V when PD rose, their gate drive of about 1 V
    was below a threshold raised by the source-body bias, so A stayed up, XMON
    stayed on and held VOUT above VREF into the load, and only leakage ended
    it. The benches had begun every power-down with OUT at VREF, where the n
    switches conduct. Fix: a p switch beside each of A's and Z's (gate PDB,
    body VDD) and an n switch beside B's p switch (gate PD, body VSS), so
    that each park conducts at any level of OUT. At L = 0.5 um the added
    halves cleared the clipped case (0.03 to 0.08 uA), but at mid-rail A and
    B sit a Vgs from OUT, so the new halves see about 2.5 V of drive, and a
    15 to 25 ns PD pulse emptied A and B: the ready bench's pulse wake-ups at
    ss_3v0_m40 rose from 46.9 to 52.9 ns to 72.7 to 77.4 ns. At L = 2 um they
    read 60.5 to 61.4 ns, at L = 4 um 54.3 to 55.9 ns, with the clipped
    currents unchanged (`signoff sim`, ss_3v0_m40 and tt_3v3_27); L = 4 um is
    drawn. After the fix (`signoff run signoff/texor.toml`, 2026-12-25): the
    clipped burst ends read 0.035 to 0.076 uA at +2 and 0.044 to 0.087 uA at
    +4 over the five corners, and 0.033 to 0.089 uA at the four crossings of
    signoff/crossings.toml and at tt 3.0 V -40 C, tt 3.6 V 85 C and ss 3.6 V
    85 C (`signoff sim`, pdown bench). A development sweep of the clip level
    from VREF + 0.1 to VREF + 0.7 V at both gains reads 0.033 to 0.090 uA
    (tt_3v3_27, ss_3v0_m40, ff_3v6_85). Case m now wakes as after a full
    power-down (61.5 ns at ss_3v0_m40). Read 1.5 to 2 us after PD rises, the
    main run is now the worst of the pdown bench's runs, 0.052 to 0.091 uA,
    its current still falling. Cost: outbuf is 66.5 x 106.6 um (was 61.2 x
    105.9), and bw2 fell by up to 1 % (182.8 against 184.4 MHz at
    ff_3v6_m40). The sample rows moved besides: ngspice draws each device's
    mismatch in netlist order (note 40), so the three new devices shift the
    draws of the devices after them. Power over 30 samples reads 2.94 to 3.72
    mW against 2.92 to 3.73 before, with the nominal unchanged (3.343 mW).
