// Texor: real-number model of the CFOA (Texor architecture, sections 1 to 3).
//
// One module, texor_model, at a fixed time step STEP (ns). Every state is
// advanced each step by its exact solution for its inputs held over the step
// (x += (1 - exp(-STEP/tau)) (target - x), and the complex form of the same
// for the poles of a fitted response), the inputs taken at mid-step. Its
// parameters are read at time 0 from a file of `name value` lines
// (+params=FILE), written by model/extract.tcl from this corner's block runs
// (its decks m_yx, m_z, m_ob, m_fb, m_wake); model/README.md lists them with
// the run that sets each.
//
// Signal path (voltages relative to VREF):
//   Y-X gain     vxt = a(s) (vinp - vref + vos)                    ccii_yx; m_yx: a(f)
//   X port       L_X dix/dt = vxt - vn - R_X ix                    ccii_yx; m_yx: Zx(f)
//   fbnet X node C_X dvn/dt = ix - vn/Rg - (vn - vo)/Rf            fbnet; m_fb
//   Z mirrors    iz = alpha(s) ix, within the Z current limits     ccii_z; m_z: alpha(f); m_yx sweep
//   Z node       Cz dvz/dt = iz - vz/Rz                            ccii_z, outbuf's input; m_z: Yz(f)
//   outbuf       vobt = g(s) vz                                    outbuf; m_ob: unloaded gain g(f)
//                Lout dio/dt = vobt - vo - Rout io, io limited     outbuf; m_ob: Zout(f), sweep
//   load         Cl dvo/dt = io - vo/Rl - (vo - vn)/Rf             Texor specification, section 2
// a(s), alpha(s) and g(s) are rational fits to their block run over 1 to
// 300 MHz, held here as poles p_k and residues r_k: x(s) = sum r_k/(s - p_k),
// each term one complex state (a conjugate pair gives conjugate states).
//
// Simplifications (each stated where it is made below):
// - small-signal blocks at their quiescent point; large signals meet only the
//   Z and outbuf current limits (slew); no headroom or class-AB gain change;
// - the offset is one input-referred voltage, computed at gain +2;
// - the Z node's negative input conductance from outbuf above 30 MHz, and
//   the coupling of the blocks through the shared bias lines, are left out;
// - the gain switch acts at once (its 10 to 20 ns gate RC is left out);
// - wake-up replays the transistor run's figures (see "power-down and
//   wake-up" below); the loop itself starts from rest at VREF;
// - VOUT is held within the rails, 0 to vdd, and nothing else.
// The ac figures on this model: model/model_ac_tb.sv.
`timescale 1ns/1ps
`default_nettype none

// one pole state of a fitted response (see "states"): s <- E s + G u, sum += Re s
`define TEXOR_POLE(P, U) \
    tre = P``_er*P``_sr - P``_ei*P``_si + P``_gr*(U); \
    P``_si = P``_ei*P``_sr + P``_er*P``_si + P``_gi*(U); \
    P``_sr = tre; \
    acc = acc + tre;
`define TEXOR_POLE_REST(P) P``_sr = 0.0; P``_si = 0.0;

module texor_model #(
    parameter real STEP = 0.02          // ns: the midpoint rule's error in bw2 is about 0.1 % at tt (0.4 % at 0.05 ns)
) (
    input  real vinp,
    input  real vref,
    input  wire pd,
    input  wire gain4,
    output real vout,
    output real idd
);

    // ---------------- parameters (from the file) ----------------
    real vdd;                                   // V, the corner's supply: VOUT's rails
    real vos_mv;                                // input-referred offset, gain +2
    real yx_a0;                                 // Y-X gain at DC (checks a(s)'s residues)
    real yx_pre[3], yx_pim[3], yx_rre[3], yx_rim[3];       // a(s): poles, residues (1/ns)
    real rx_ohm, lx_nh;                         // X port: R_X and its inductive part L_X
    real alpha0;                                // Z mirrors' current gain at DC (checks alpha(s))
    real al_pre[2], al_pim[2], al_rre[2], al_rim[2];       // alpha(s)
    real izmax_p_ua, izmax_n_ua;                // Z current limits, sourced into Z and sunk
    real cz_pf, rz_kohm;                        // Z node
    real ob_gain;                               // outbuf's unloaded gain at DC (checks g(s))
    real ob_pre[2], ob_pim[2], ob_rre[2], ob_rim[2];       // g(s)
    real rout_ohm, lout_nh;                     // outbuf output impedance Rout + s Lout
    real iob_p_ua, iob_n_ua;                    // outbuf output current limits, sourced and sunk
    real rf_ohm, rg1_ohm, rg2_ohm;              // fbnet: Rf, Rg1, Rg2 with the switch's Ron
    real cx2_ff, cx4_ff;                        // fbnet's own capacitance at X, gain +2 and +4
    real cl_pf, rl_kohm;                        // bench load
    real idd_en_ma, idd_pd_ua;                  // supply current enabled, powered down
    real bias_delay_ns, bias_tau_ns;            // bias start-up: delay, then time constant
    real vsu_mv, loop_ns;                       // VOUT's start-up excursion; loop settling after bias
    real idd_tau_ns;                            // supply current's time constant after the bias delay

    // ---------------- reading the parameter file ----------------
    // The file's names, in the order of pv[]: scalars, then the poles and residues
    // of a(s) (3), alpha(s) (2) and g(s) (2). Every name must appear once.
    localparam integer NPAR = 57;
    string pname [0:NPAR-1];
    real   pv    [0:NPAR-1];
    reg    [NPAR-1:0] seen;

    // ---------------- states ----------------
    // Each pole k of a fitted response (yx: a(s), al: alpha(s), ob: g(s)) is one
    // complex state s = sr + j si, advanced each step by s <- E s + G u with
    // E = exp(p STEP) and G = r (E - 1)/p, exact for its input u held over the step;
    // the response is the sum of the states' real parts. Scalars, not arrays:
    // Icarus runs the step twice as fast.
    real yx1_sr, yx1_si, yx2_sr, yx2_si, yx3_sr, yx3_si;
    real al1_sr, al1_si, al2_sr, al2_si;
    real ob1_sr, ob1_si, ob2_sr, ob2_si;
    real yx1_er, yx1_ei, yx1_gr, yx1_gi, yx2_er, yx2_ei, yx2_gr, yx2_gi, yx3_er, yx3_ei, yx3_gr, yx3_gi;
    real al1_er, al1_ei, al1_gr, al1_gi, al2_er, al2_ei, al2_gr, al2_gi;
    real ob1_er, ob1_ei, ob1_gr, ob1_gi, ob2_er, ob2_ei, ob2_gr, ob2_gi;
    real ix, vn, iz, vz, vobt, io, vo, vxt;
    real vn_1, vo_1;                // vn and vo a step before
    real t_en;                      // time of the last enable (PD falling), ns
    reg  on;                        // amplifier enabled (PD low)
    real supply, vsu;               // supply current's start-up (0 to 1), VOUT's start-up excursion

    // E and G of one pole p = pr + j pi with residue r = rr + j ri over one step
    task automatic pole_factors(input real pr, input real pim, input real rr, input real ri,
                                output real ere, output real eim, output real gre, output real gim);
        real m, ar, ai, den;
        begin
            m = $exp(pr*STEP);
            ere = m*$cos(pim*STEP);
            eim = m*$sin(pim*STEP);
            // (E - 1)/p
            den = pr*pr + pim*pim;
            ar = ((ere - 1.0)*pr + eim*pim)/den;
            ai = (eim*pr - (ere - 1.0)*pim)/den;
            gre = rr*ar - ri*ai;
            gim = rr*ai + ri*ar;
        end
    endtask

    function automatic real absr(input real x);
        absr = (x < 0.0) ? -x : x;
    endfunction

    // DC gain of a pole-residue set, sum of -r/p (conjugate pairs appear twice)
    function automatic real dc3(input real pr0, input real pi0, input real rr0, input real ri0,
                                input real pr1, input real pi1, input real rr1, input real ri1,
                                input real pr2, input real pi2, input real rr2, input real ri2);
        dc3 = -(rr0*pr0 + ri0*pi0)/(pr0*pr0 + pi0*pi0)
              - (rr1*pr1 + ri1*pi1)/(pr1*pr1 + pi1*pi1)
              - ((pr2 == 0.0 && pi2 == 0.0) ? 0.0 : (rr2*pr2 + ri2*pi2)/(pr2*pr2 + pi2*pi2));
    endfunction

    // per-step factors of the first-order states, 1 - exp(-STEP/tau), set at time 0;
    // 2 and 4: at gain +2 and +4, where the feedback network enters
    real k_ix, k_vz, k_io, k_vo, k_idd, k_vsu;
    real izmax_p, izmax_n, iob_p, iob_n;     // current limits in A
    real k_vn2, k_vn4, k_pd2, k_pd4, rth2, rth4, rg2x, rg4x, g_out;
    real t_hold;                    // ns after the enable that the start-up excursion is held:
                                    // the bias within 1 %, bias_delay_ns + bias_tau_ns ln 100
    function automatic real kstep(input real tau_ns);
        kstep = (tau_ns <= 0.0) ? 1.0 : 1.0 - $exp(-STEP/tau_ns);
    endfunction

    task automatic set_factors;
        real rl, rf;
    begin
        rf = rf_ohm; rl = rl_kohm*1e3;
        // fbnet (Texor architecture, section 1): GAIN4 puts Rg2 with its switch across Rg1.
        // Simplification: the switch acts at once (its 10 to 20 ns gate RC is left out).
        rg2x = rg1_ohm;                                  // Rg at gain +2
        rg4x = 1.0/(1.0/rg1_ohm + 1.0/rg2_ohm);           // Rg at gain +4
        rth2 = 1.0/(1.0/rg2x + 1.0/rf);
        rth4 = 1.0/(1.0/rg4x + 1.0/rf);
        k_vn2 = kstep(1e-6*rth2*cx2_ff);                  // C_X Rth, ns
        k_vn4 = kstep(1e-6*rth4*cx4_ff);
        k_pd2 = kstep(1e-3*cl_pf*rl*(rg2x + rf)/(rl + rg2x + rf));   // load alone, powered down
        k_pd4 = kstep(1e-3*cl_pf*rl*(rg4x + rf)/(rl + rg4x + rf));
        g_out = 1.0/rl + 1.0/rf;                          // conductance at OUT
        k_ix = kstep(lx_nh/rx_ohm);                                  // L_X/R_X
        k_vz = kstep(rz_kohm*cz_pf);                                 // Rz Cz (kohm pF = ns)
        k_io = kstep(lout_nh/rout_ohm);                              // Lout/Rout
        k_vo = kstep(1e-3*cl_pf/g_out);                              // Cl (Rl || Rf)
        k_idd  = kstep(idd_tau_ns);
        k_vsu  = (loop_ns > 0.0 && absr(vsu_mv) > 4.0) ? kstep(loop_ns/$ln(absr(vsu_mv)/4.0)) : 1.0;
        izmax_p = 1e-6*izmax_p_ua; izmax_n = 1e-6*izmax_n_ua;
        iob_p = 1e-6*iob_p_ua; iob_n = 1e-6*iob_n_ua;
        t_hold = bias_delay_ns + bias_tau_ns*$ln(100.0);
        if (rx_ohm <= 0.0 || rout_ohm <= 0.0)
            $fatal(1, "texor_model: R_X and Rout must be positive");
    end
    endtask

    string fname, line, name;
    real   value;
    integer fd, code, k, idx, lineno;

    initial begin
        pname = '{
            "vdd", "vos_mv", "yx_a0", "rx_ohm", "lx_nh",
            "alpha0", "izmax_p_ua", "izmax_n_ua", "cz_pf", "rz_kohm",
            "ob_gain", "rout_ohm", "lout_nh", "iob_p_ua", "iob_n_ua",
            "rf_ohm", "rg1_ohm", "rg2_ohm", "cx2_ff", "cx4_ff",
            "cl_pf", "rl_kohm", "idd_en_ma", "idd_pd_ua", "bias_delay_ns",
            "bias_tau_ns", "vsu_mv", "loop_ns", "idd_tau_ns", "yx_p1_re",
            "yx_p1_im", "yx_r1_re", "yx_r1_im", "yx_p2_re", "yx_p2_im",
            "yx_r2_re", "yx_r2_im", "yx_p3_re", "yx_p3_im", "yx_r3_re",
            "yx_r3_im", "al_p1_re", "al_p1_im", "al_r1_re", "al_r1_im",
            "al_p2_re", "al_p2_im", "al_r2_re", "al_r2_im", "ob_p1_re",
            "ob_p1_im", "ob_r1_re", "ob_r1_im", "ob_p2_re", "ob_p2_im",
            "ob_r2_re", "ob_r2_im"
        };
        seen = '0;
        if (!$value$plusargs("params=%s", fname))
            $fatal(1, "texor_model: no +params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0)
            $fatal(1, "texor_model: cannot open %s", fname);
        lineno = 0;
        while (!$feof(fd)) begin
            code = $fgets(line, fd);
            lineno = lineno + 1;
            // a line is `name value`; blank lines and lines opening with # are comments
            if (code > 0) begin
                code = $sscanf(line, "%s %f", name, value);
                if (code >= 1 && name.substr(0, 0) != "#") begin
                    if (code != 2)
                        $fatal(1, "texor_model: %s line %0d unread: %s", fname, lineno, line);
                    idx = -1;
                    for (k = 0; k < NPAR; k = k + 1)
                        if (name == pname[k]) idx = k;
                    if (idx < 0)
                        $fatal(1, "texor_model: %s line %0d: unknown parameter %s", fname, lineno, name);
                    if (seen[idx])
                        $fatal(1, "texor_model: %s line %0d: %s given twice", fname, lineno, name);
                    seen[idx] = 1'b1;
                    pv[idx] = value;
                end
            end
        end
        $fclose(fd);
        for (k = 0; k < NPAR; k = k + 1)
            if (!seen[k])
                $fatal(1, "texor_model: %s: parameter %s missing", fname, pname[k]);
        vdd = pv[0];
        vos_mv = pv[1];
        yx_a0 = pv[2];
        rx_ohm = pv[3];
        lx_nh = pv[4];
        alpha0 = pv[5];
        izmax_p_ua = pv[6];
        izmax_n_ua = pv[7];
        cz_pf = pv[8];
        rz_kohm = pv[9];
        ob_gain = pv[10];
        rout_ohm = pv[11];
        lout_nh = pv[12];
        iob_p_ua = pv[13];
        iob_n_ua = pv[14];
        rf_ohm = pv[15];
        rg1_ohm = pv[16];
        rg2_ohm = pv[17];
        cx2_ff = pv[18];
        cx4_ff = pv[19];
        cl_pf = pv[20];
        rl_kohm = pv[21];
        idd_en_ma = pv[22];
        idd_pd_ua = pv[23];
        bias_delay_ns = pv[24];
        bias_tau_ns = pv[25];
        vsu_mv = pv[26];
        loop_ns = pv[27];
        idd_tau_ns = pv[28];
        for (k = 0; k < 3; k = k + 1) begin
            yx_pre[k] = pv[29+4*k]; yx_pim[k] = pv[30+4*k]; yx_rre[k] = pv[31+4*k]; yx_rim[k] = pv[32+4*k];
        end
        for (k = 0; k < 2; k = k + 1) begin
            al_pre[k] = pv[41+4*k]; al_pim[k] = pv[42+4*k]; al_rre[k] = pv[43+4*k]; al_rim[k] = pv[44+4*k];
            ob_pre[k] = pv[49+4*k]; ob_pim[k] = pv[50+4*k]; ob_rre[k] = pv[51+4*k]; ob_rim[k] = pv[52+4*k];
        end
        if (lx_nh <= 0.0 || cz_pf <= 0.0 || cl_pf <= 0.0 || rf_ohm <= 0.0 || rg1_ohm <= 0.0)
            $fatal(1, "texor_model: L_X, Cz, Cl, Rf and Rg1 must be positive");
        for (k = 0; k < 3; k = k + 1)
            if (yx_pre[k] >= 0.0 || (k < 2 && (al_pre[k] >= 0.0 || ob_pre[k] >= 0.0)))
                $fatal(1, "texor_model: a fitted pole is not in the left half-plane");
        if (absr(dc3(yx_pre[0], yx_pim[0], yx_rre[0], yx_rim[0], yx_pre[1], yx_pim[1], yx_rre[1], yx_rim[1],
                     yx_pre[2], yx_pim[2], yx_rre[2], yx_rim[2])/yx_a0 - 1.0) > 1e-4
            || absr(dc3(al_pre[0], al_pim[0], al_rre[0], al_rim[0], al_pre[1], al_pim[1], al_rre[1], al_rim[1],
                        0.0, 0.0, 0.0, 0.0)/alpha0 - 1.0) > 1e-4
            || absr(dc3(ob_pre[0], ob_pim[0], ob_rre[0], ob_rim[0], ob_pre[1], ob_pim[1], ob_rre[1], ob_rim[1],
                        0.0, 0.0, 0.0, 0.0)/ob_gain - 1.0) > 1e-4)
            $fatal(1, "texor_model: a fitted response's DC gain differs from yx_a0, alpha0 or ob_gain");
        pole_factors(yx_pre[0], yx_pim[0], yx_rre[0], yx_rim[0], yx1_er, yx1_ei, yx1_gr, yx1_gi);
        pole_factors(yx_pre[1], yx_pim[1], yx_rre[1], yx_rim[1], yx2_er, yx2_ei, yx2_gr, yx2_gi);
        pole_factors(yx_pre[2], yx_pim[2], yx_rre[2], yx_rim[2], yx3_er, yx3_ei, yx3_gr, yx3_gi);
        pole_factors(al_pre[0], al_pim[0], al_rre[0], al_rim[0], al1_er, al1_ei, al1_gr, al1_gi);
        pole_factors(al_pre[1], al_pim[1], al_rre[1], al_rim[1], al2_er, al2_ei, al2_gr, al2_gi);
        pole_factors(ob_pre[0], ob_pim[0], ob_rre[0], ob_rim[0], ob1_er, ob1_ei, ob1_gr, ob1_gi);
        pole_factors(ob_pre[1], ob_pim[1], ob_rre[1], ob_rim[1], ob2_er, ob2_ei, ob2_gr, ob2_gi);
        set_factors;
        // start at rest; enabled and settled if PD is low at time 0 (an operating point)
        `TEXOR_POLE_REST(yx1) `TEXOR_POLE_REST(yx2) `TEXOR_POLE_REST(yx3)
        `TEXOR_POLE_REST(al1) `TEXOR_POLE_REST(al2) `TEXOR_POLE_REST(ob1) `TEXOR_POLE_REST(ob2)
        ix = 0.0; vn = 0.0; iz = 0.0; vz = 0.0; vobt = 0.0; io = 0.0; vo = 0.0; vxt = 0.0;
        vn_1 = 0.0; vo_1 = 0.0;
        on = (pd !== 1'b1);
        t_en = -1.0e9;
        supply = on ? 1.0 : 0.0;
        vsu = 0.0;
        vout = vref;
        idd = on ? idd_en_ma*1e-3 : idd_pd_ua*1e-6;
    end

    real acc, tre, u, t, rf, m, ix_m, vn_m, vo_m;
    integer g;

    always #(STEP) begin
        t  = $realtime;
        rf = rf_ohm;
        g  = (gain4 === 1'b1) ? 1 : 0;

        // ---------------- power-down and wake-up ----------------
        // PD high: every stage off, its states at rest; the load holds VOUT at VREF
        // (Z parks at OUT in the transistors: here the Z node is simply at rest).
        if (pd === 1'b1) begin
            on = 1'b0;
        end else if (!on) begin
            on = 1'b1;
            t_en = t;
        end
        if (!on) begin
            `TEXOR_POLE_REST(yx1) `TEXOR_POLE_REST(yx2) `TEXOR_POLE_REST(yx3)
            `TEXOR_POLE_REST(al1) `TEXOR_POLE_REST(al2) `TEXOR_POLE_REST(ob1) `TEXOR_POLE_REST(ob2)
            ix = 0.0; iz = 0.0; vz = 0.0; vobt = 0.0; io = 0.0; vxt = 0.0;
            // the load and the feedback network alone
            vn = g ? vo*rg4x/(rg4x + rf) : vo*rg2x/(rg2x + rf);
            vo = vo - (g ? k_pd4 : k_pd2)*vo;
            vn_1 = vn; vo_1 = vo;
            supply = 0.0; vsu = 0.0;
        end else begin
            // Bias start-up (m_wake, bias line NB): nothing for bias_delay_ns after PD
            // falls, then first order with bias_tau_ns, within 1 % at t_hold. The
            // supply current (m_wake, IDD): the same delay, then first order with
            // idd_tau_ns. Simplification: the stages work at full gain from the
            // enable on, and the transistors' disturbance during start-up is replayed
            // as one error at VOUT: vsu_mv (VOUT's largest excursion in m_wake) until
            // the bias is within 1 %, then decaying so that VOUT is within 4 mV
            // loop_ns after that (the loop's settling).
            if (t - t_en >= bias_delay_ns)
                supply = supply + k_idd*(1.0 - supply);
            if (t - t_en < t_hold) vsu = vsu_mv*1e-3;
            else                   vsu = vsu - k_vsu*vsu;

            // Each state below is driven by its inputs' mid-step values (the midpoint
            // rule; second-order in STEP): an input already advanced this step enters as
            // the mean of its old and new values (m_ below), one not yet advanced (vn,
            // vo) as its old value extrapolated half a step. VINP is already mid-step:
            // a bench drives it half a step after the model's updates.
            vn_m = vn + 0.5*(vn - vn_1);
            vo_m = vo + 0.5*(vo - vo_1);
            vn_1 = vn;
            vo_1 = vo;

            // ---------------- ccii_yx: Y-X gain a(s) (m_yx) ----------------
            // Simplification: the offset is one input-referred voltage, vos_mv.
            u = vinp - vref + vos_mv*1e-3;
            acc = 0.0;
            `TEXOR_POLE(yx1, u) `TEXOR_POLE(yx2, u) `TEXOR_POLE(yx3, u)
            m = 0.5*(vxt + acc); vxt = acc;

            // ---------------- ccii_yx: X port, Zx = R_X + s L_X (m_yx) ----------------
            // L_X dix/dt = vxt - vn - R_X ix: the error current out of X into fbnet
            acc = ix + k_ix*((m - vn_m)/rx_ohm - ix);
            ix_m = 0.5*(ix + acc); ix = acc;

            // ---------------- fbnet: X node (m_fb) ----------------
            // C_X dvn/dt = ix - vn/Rg - (vn - vo)/Rf
            acc = g ? vn + k_vn4*(rth4*(ix_m + vo_m/rf) - vn) : vn + k_vn2*(rth2*(ix_m + vo_m/rf) - vn);
            vn_m = 0.5*(vn + acc); vn = acc;

            // ---------------- ccii_z: Z mirrors alpha(s) (m_z; limits: m_yx sweep) ----------------
            acc = 0.0;
            `TEXOR_POLE(al1, ix_m) `TEXOR_POLE(al2, ix_m)
            // slew: the mirrors deliver at most izmax_p_ua into Z and sink izmax_n_ua
            acc = (acc > izmax_p) ? izmax_p : ((acc < -izmax_n) ? -izmax_n : acc);
            m = 0.5*(iz + acc); iz = acc;

            // ---------------- ccii_z: Z node, Cz || Rz (m_z) ----------------
            // Cz dvz/dt = iz - vz/Rz. Simplification: outbuf's input conductance,
            // negative above 30 MHz, is left out.
            acc = vz + k_vz*(m*rz_kohm*1e3 - vz);
            m = 0.5*(vz + acc); vz = acc;

            // ---------------- outbuf: unloaded gain g(s) (m_ob) ----------------
            acc = 0.0;
            `TEXOR_POLE(ob1, m) `TEXOR_POLE(ob2, m)
            m = 0.5*(vobt + acc); vobt = acc;

            // ---------------- outbuf: output current, Zout = Rout + s Lout (m_ob) ----------------
            // Lout dio/dt = vobt - vo - Rout io; slew: io within its measured limits
            acc = io + k_io*((m - vo_m)/rout_ohm - io);
            acc = (acc > iob_p) ? iob_p : ((acc < -iob_n) ? -iob_n : acc);
            m = 0.5*(io + acc); io = acc;

            // ---------------- load and Rf (Texor specification, section 2) ----------------
            // Cl dvo/dt = io - vo/Rl - (vo - vn)/Rf
            vo = vo + k_vo*((m + vn_m/rf)/g_out - vo);
        end

        vout = vref + vo + vsu;
        vout = (vout > vdd) ? vdd : ((vout < 0.0) ? 0.0 : vout);
        // Supply current (m_wake): quiescent, with its start-up, plus the output
        // current that the output follower sources from VDD (the load returns to VREF).
        // Simplification: the conveyor's and mirrors' signal currents are left out.
        idd = on ? (idd_pd_ua*1e-6 + (idd_en_ma*1e-3 - idd_pd_ua*1e-6)*supply + ((io > 0.0) ? io : 0.0))
                 : idd_pd_ua*1e-6;
    end
endmodule

`default_nettype wire
