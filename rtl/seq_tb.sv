// Texor: self-checking bench of the READY sequencer around the amplifier model
// (Texor specification, section 3, rows seq_bench and seq_reset; design
// review, R10). Icarus 13:
//   iverilog -g2012 -s seq_tb -o seq_tb.vvp rtl/seq.sv model/texor.sv rtl/seq_tb.sv
//   vvp seq_tb.vvp +params=FILE
// FILE is the model's parameter file (benches/seq.tcl passes
// tests/cases/seq_model.params, an amplifier at the specification's bounds).
//
// Checks, each counted in `failures` when it fails:
//  reset   ready is 0, never x or z, from the first rst_n assertion on, at every
//          clock edge and every ready event to the end (figure unknown_outputs:
//          the outputs found unknown, 0 or 1);
//  phase   PD falls from a full power-down at 22 phases against the clock,
//          0.1 ns after to 0.1 ns before a rising edge (1 ns steps between):
//          READY rises N+1 to N+2 clocks after PD falls (N: the sequencer's
//          count), within 300 ns, and not before the model's output is
//          settled (VOUT within 4 mV and supply current within 2 % of their
//          values 2.5 us after the release);
//  pulse   PD pulses of 5 and 25 ns from the enabled state, starting 0.2 ns
//          after and before a rising edge and ending 0.2 ns before and after
//          one: READY is 0 1 ns after PD rises, then rises as above, timed
//          from the pulse's end;
//  reset   rst_n pulled low in the middle of a count and while READY is high:
//          READY is 0 at once and rises N+1 to N+2 clocks after rst_n's release.
// The bench prints `failures = N` and `unknown_outputs = N` and ends with
// $fatal when either is not 0.
`default_nettype none
`timescale 1ns / 1ps

module seq_tb;
    localparam real T      = 20.0;     // 50 MHz clock (Texor specification, section 2)
    localparam real DT     = 0.1;      // settle sampling step
    localparam int  NS     = 25000;    // samples of one window: 2.5 us, finals at its end
    localparam real LAT_MAX = 300.0;   // ready_latency bound
    localparam real VBAND  = 4e-3;     // VOUT band (wake row)
    localparam real IBAND  = 0.02;     // supply current band (ready_after_wake)

    logic clk = 1'b0, rst_n = 1'bx, pd = 1'bx, gain4 = 1'b0;  // unknown until the power-on reset
    wire  ready;
    real  vref = 1.65, vinp = 1.65, vout, idd;

    seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .ready(ready));
    texor_model amp (.vinp(vinp), .vref(vref), .pd(pd), .gain4(gain4),
                     .vout(vout), .idd(idd));

    int N;                              // the sequencer's own count, read from it
    initial N = dut.N;

    always #(T / 2) clk = ~clk;         // rising edges at 10, 30, 50, ... ns

    int  failures = 0, unknown = 0;
    bit  reset_seen = 0;
    real t_rise = -1.0;

    always @(posedge ready) t_rise = $realtime;

    // reset test: after the first rst_n assertion, ready is never unknown
    task automatic check_known(string where);
        if (reset_seen && (ready === 1'bx || ready === 1'bz)) begin
            if (unknown == 0) $display("seq_tb: FAIL ready unknown at %0.3f ns (%s)", $realtime, where);
            unknown = 1;
        end
    endtask
    always @(posedge clk) check_known("clock edge");
    always @(ready) check_known("ready event");

    task automatic fail(string msg);
        failures++;
        $display("seq_tb: FAIL %s at %0.3f ns", msg, $realtime);
    endtask

    // sample the model from a release for one window; return the last time
    // (from the release) that VOUT or the supply current lies outside its band
    real vs [NS], is [NS];
    task automatic settle_after(input real t_rel, output real t_settle);
        real vfin, ifin;
        int  k;
        for (k = 0; k < NS; k++) begin
            vs[k] = vout;
            is[k] = idd;
            #(DT);
        end
        vfin = vout;
        ifin = idd;
        t_settle = 0.0;
        for (k = 0; k < NS; k++)
            if ((vs[k] - vfin > VBAND) || (vfin - vs[k] > VBAND) ||
                (is[k] - ifin > IBAND * ifin) || (ifin - is[k] > IBAND * ifin))
                t_settle = (k + 1) * DT;
    endtask

    // READY's rise after a release at t_rel: the sequencer's window, the
    // latency row and the model's settling
    task automatic check_rise(string name, input real t_rel);
        real t_settle, lat;
        settle_after(t_rel, t_settle);
        lat = t_rise - t_rel;
        if (t_rise < t_rel)
            fail({name, ": READY never rose"});
        else begin
            if (lat < (N + 1) * T - 0.01 || lat > (N + 2) * T + 0.01)
                fail($sformatf("%s: READY after %0.2f ns, outside %0.0f to %0.0f ns",
                               name, lat, (N + 1) * T, (N + 2) * T));
            if (lat > LAT_MAX)
                fail($sformatf("%s: READY after %0.2f ns, beyond %0.0f ns", name, lat, LAT_MAX));
            if (lat < t_settle)
                fail($sformatf("%s: READY at %0.2f ns, before the model settled at %0.2f ns",
                               name, lat, t_settle));
        end
        if (ready !== 1'b1) fail({name, ": READY not high at the window's end"});
        $display("seq_tb: %-22s READY %7.2f ns, model settled %7.2f ns", name, lat, t_settle);
    endtask

    // wait for a rising edge, then `after` ns (after = T - d: d ns before the next edge)
    task automatic at_phase(input real after);
        @(posedge clk);
        #(after);
    endtask

    real t_rel, ph, w;
    int  i, j;
    initial begin
        // reset test: rst_n and PD unknown at the start, as before the supply
        // domain's power-on reset; rst_n falls and PD rises a few ns in (an edge
        // at t = 0 fires no always block); the flops start unknown
        #3 rst_n = 1'b0;
        pd = 1'b1;
        reset_seen = 1;
        #1;
        if (ready !== 1'b0) fail("ready not 0 right after rst_n fell");
        #500 rst_n = 1'b1;                         // supply domain up, PD still high
        #1000;
        if (ready !== 1'b0) fail("ready not 0 while PD is high");

        // phase: PD falls from a full power-down at 22 phases
        for (i = 0; i < 22; i++) begin
            ph = (i == 0) ? 0.1 : (i == 21) ? T - 0.1 : (i == 20) ? T - 0.5 : i;
            at_phase(ph);
            pd = 1'b0;
            t_rel = $realtime;
            check_rise($sformatf("phase %0.1f ns", ph), t_rel);
            pd = 1'b1;
            #1000;
            if (ready !== 1'b0) fail("ready not 0 while PD is high");
        end

        // pulse: 5 and 25 ns PD pulses from the enabled state; each width
        // starts 0.2 ns after and 0.2 ns before a rising edge, and ends 0.2 ns
        // before and 0.2 ns after one
        at_phase(5.0);
        pd = 1'b0;
        check_rise("enable", $realtime);
        for (j = 0; j < 2; j++) begin
            w = (j == 0) ? 5.0 : 25.0;             // PD pulse widths (R10)
            for (i = 0; i < 4; i++) begin
                ph = (i == 0) ? 0.2 : (i == 1) ? T - 0.2 :
                     (i == 2) ? (T - 0.2 - w) : (0.2 - w);
                while (ph < 0.0) ph = ph + T;
                at_phase(ph);
                pd = 1'b1;
                #1;
                if (ready !== 1'b0)
                    fail($sformatf("READY still high 1 ns into a %0.0f ns pulse", w));
                #(w - 1.0);
                pd = 1'b0;
                check_rise($sformatf("pulse %0.0f ns from %0.1f", w, ph), $realtime);
            end
        end

        // reset in the middle of a count, then while READY is high
        pd = 1'b1;
        #1000;
        at_phase(7.0);
        pd = 1'b0;
        #(6 * T);
        rst_n = 1'b0;
        #1;
        if (ready !== 1'b0) fail("ready not 0 with rst_n low in a count");
        #29;
        if (ready !== 1'b0) fail("ready not 0 with rst_n low in a count");
        rst_n = 1'b1;
        check_rise("rst_n mid-count", $realtime);
        at_phase(3.0);
        rst_n = 1'b0;
        #1;
        if (ready !== 1'b0) fail("ready not 0 1 ns after rst_n fell while READY was high");
        #(T);
        rst_n = 1'b1;
        check_rise("rst_n while ready", $realtime);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        if (failures != 0 || unknown != 0)
            $fatal(1, "seq_tb: %0d failed checks, %0d unknown outputs", failures, unknown);
        $finish;
    end

endmodule

`default_nettype wire
