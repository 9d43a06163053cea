// Texor: the ac bench's figures on the real-number model (Texor specification,
// section 3, rows bw_gain2 and model_bw): a sine sweep of VINP about VREF.
// gain2, gain4: |VOUT - VREF| / |VINP - VREF| at 100 kHz. bw2_mhz, bw4_mhz: the
// first fall of that gain through 1/sqrt(2) of its 100 kHz value above 100 kHz,
// found by a scan of 10 points a decade from 10 MHz, then 12 halvings (in log f)
// of the interval where it fell. Each point: 200 ns to settle from the last
// frequency, then a least-squares fit of offset, sine and cosine to VOUT over
// whole periods, at least 100 ns (one period at 100 kHz). The model's step is
// STEP; the bench drives and samples half a step after the model's updates.
// Prints `name = number` lines and `model_ac_tb: ...` notes; $fatal on a failed
// search.
`timescale 1ns/1ps
`default_nettype none

module model_ac_tb;
    parameter real STEP = 0.02;         // ns, the model's step
    localparam real PI = 3.14159265358979;
    localparam real AMP = 1e-3;         // V at VINP: small signal, far below the slew limits
    localparam real VREF = 1.65;        // any mid-rail value: the model works relative to VREF

    real vinp, vref, vout, idd;
    reg  pd, gain4;

    texor_model #(.STEP(STEP)) dut (
        .vinp(vinp), .vref(vref), .pd(pd), .gain4(gain4), .vout(vout), .idd(idd)
    );

    // |H| at f (MHz): settle, then fit vout = c0 + cs sin(wt) + cc cos(wt)
    task automatic gain_at(input real f_mhz, output real mag);
        real w, t, tend, twin, s, c, v;
        real n, ss, cc, sc, s1, c1, vs, vc, v1, det, a0, as, ac;
        real m[3][4];
        integer i, j, r;
        begin
            w = 2.0*PI*f_mhz*1e-3;                              // rad/ns
            twin = 1e3/f_mhz;                                   // one period, ns
            while (twin < 100.0) twin = twin + 1e3/f_mhz;       // whole periods, at least 100 ns
            // settle
            tend = $realtime + 200.0;
            while ($realtime < tend) begin
                vinp = vref + AMP*$sin(w*$realtime);
                #(STEP);
            end
            n = 0; ss = 0; cc = 0; sc = 0; s1 = 0; c1 = 0; vs = 0; vc = 0; v1 = 0;
            tend = $realtime + twin;
            while ($realtime < tend) begin
                t = $realtime;
                vinp = vref + AMP*$sin(w*t);
                // vout here is the model's state after its update half a step ago,
                // driven by the input held since the step before: sample time t - STEP/2
                v = vout - vref;
                s = $sin(w*(t - 0.5*STEP)); c = $cos(w*(t - 0.5*STEP));
                n = n + 1; ss = ss + s*s; cc = cc + c*c; sc = sc + s*c;
                s1 = s1 + s; c1 = c1 + c; vs = vs + v*s; vc = vc + v*c; v1 = v1 + v;
                #(STEP);
            end
            // normal equations for (c0, cs, cc), Gaussian elimination
            m[0][0] = n;  m[0][1] = s1; m[0][2] = c1; m[0][3] = v1;
            m[1][0] = s1; m[1][1] = ss; m[1][2] = sc; m[1][3] = vs;
            m[2][0] = c1; m[2][1] = sc; m[2][2] = cc; m[2][3] = vc;
            for (i = 0; i < 3; i = i + 1)
                for (r = i + 1; r < 3; r = r + 1) begin
                    det = m[r][i]/m[i][i];
                    for (j = i; j < 4; j = j + 1) m[r][j] = m[r][j] - det*m[i][j];
                end
            ac = m[2][3]/m[2][2];
            as = (m[1][3] - m[1][2]*ac)/m[1][1];
            mag = $sqrt(as*as + ac*ac)/AMP;
        end
    endtask

    // gain at 100 kHz and -3 dB frequency at the present GAIN4
    task automatic sweep(output real g0, output real bw);
        real lev, f, flo, fhi, fm, mag;
        integer i;
        begin
            gain_at(0.1, g0);
            lev = g0/$sqrt(2.0);
            flo = 0.0;
            f = 10.0;
            mag = 0.0;
            while (f < 3000.0 && flo == 0.0) begin
                gain_at(f, mag);
                if (mag < lev) flo = f/$pow(10.0, 0.1);
                else f = f*$pow(10.0, 0.1);
            end
            if (flo == 0.0)
                $fatal(1, "model_ac_tb: no fall through -3 dB below 3 GHz");
            // the point below 10 MHz is not tried: the first fall must lie above it
            fhi = f;
            for (i = 0; i < 12; i = i + 1) begin
                fm = $sqrt(flo*fhi);
                gain_at(fm, mag);
                if (mag < lev) fhi = fm; else flo = fm;
            end
            bw = $sqrt(flo*fhi);
        end
    endtask

    real g2, g4, bw2, bw4;
    initial begin
        vref = VREF; vinp = VREF; pd = 1'b0; gain4 = 1'b0;
        #(0.5*STEP);
        sweep(g2, bw2);
        gain4 = 1'b1;
        sweep(g4, bw4);
        $display("model_gain2 = %.6g", g2);
        $display("model_bw2_mhz = %.6g", bw2);
        $display("model_gain4 = %.6g", g4);
        $display("model_bw4_mhz = %.6g", bw4);
        $finish(0);
    end
endmodule

`default_nettype wire
