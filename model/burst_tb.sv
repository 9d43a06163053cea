// Texor burst energy on the real-number model (make burst; Texor
// specification, section 3: energy per burst is owed to the datasheet).
//   iverilog -g2012 -s burst_tb -o burst.vvp rtl/seq.sv model/texor.sv model/burst_tb.sv
//   vvp burst.vvp +params=FILE [+bursts=N] [+seed=S]
// FILE: the model's parameters from the model bench at one corner.
//
// A burst-mode PON upstream train: each burst is announced by the receiver's
// control logic, which drops PD one READY latency (300 ns, the ready_latency
// bound) before the burst's first bit; the sequencer's READY marks the output
// valid. During the burst the input carries a 10 MHz sine of 0.1 V amplitude
// (0.4 Vpp at VOUT, gain +2); PD rises as the burst ends. Burst lengths are
// drawn from 1 to 20 us and the gaps from 2 to 40 us (seeded, fixed seed).
// Energy is VDD times the model's supply current, integrated per cycle:
//   wake     PD falls to READY rises (the amplifier waking, no signal yet)
//   enabled  READY rises to PD rises (the burst)
//   off      PD rises to the next PD fall (powered down)
// Prints each burst and the means, and the average power over the train with
// its duty cycle (PD low, waking and enabled, over the whole train).
`default_nettype none
`timescale 1ns / 1ps

module burst_tb;
    localparam real T    = 20.0;       // 50 MHz clock
    localparam real STEP = 0.1;        // energy integration step (ns)
    localparam real LEAD = 300.0;      // PD falls this long before the burst
    localparam real F_IN = 10.0e-3;    // input sine, cycles per ns (10 MHz)
    localparam real A_IN = 0.1;        // input amplitude (V)

    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1, gain4 = 1'b0;
    wire  ready;
    real  vref, vinp, vout, idd, vdd;

    seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .ready(ready));
    texor_model amp (.vinp(vinp), .vref(vref), .pd(pd), .gain4(gain4),
                     .vout(vout), .idd(idd));

    always #(T / 2) clk = ~clk;

    // the supply voltage of this corner: the model's own, read from its
    // parameter file at time 0
    initial begin
        #0.001;
        vdd  = amp.vdd;
        vref = vdd / 2.0;
        vinp = vref;
    end

    // energy integrators, one per phase of the cycle (J)
    real e_wake = 0.0, e_on = 0.0, e_off = 0.0;
    bit  signal_on = 0;
    real t_sig0 = 0.0;
    always #(STEP) begin
        if (pd)          e_off  += vdd * idd * STEP * 1e-9;
        else if (!ready) e_wake += vdd * idd * STEP * 1e-9;
        else             e_on   += vdd * idd * STEP * 1e-9;
        vinp = signal_on ? vref + A_IN * $sin(2.0 * 3.14159265358979 * F_IN * ($realtime - t_sig0))
                         : vref;
    end

    // uniform in [0, 1) from a 32-bit linear congruential generator (fixed seed)
    int unsigned lcg = 1;
    function automatic real uniform();
        lcg = lcg * 32'd1664525 + 32'd1013904223;
        return lcg / 4294967296.0;
    endfunction

    int  nb = 20, seed = 1, k;
    real t_burst, t_gap, t_ready, t_pd_fall, t_start;
    real sw = 0.0, so = 0.0, sf = 0.0, t_low = 0.0, t_wake = 0.0;
    real ew0, eo0, ef0;
    initial begin
        void'($value$plusargs("bursts=%d", nb));
        void'($value$plusargs("seed=%d", seed));
        lcg = seed;
        #5 rst_n = 1'b1;
        #2000;                                       // powered down before the train
        t_start = $realtime;
        e_off = 0.0;
        for (k = 0; k < nb; k++) begin
            t_burst = 1000.0 + 19000.0 * uniform();
            t_gap   = 2000.0 + 38000.0 * uniform();
            ew0 = e_wake; eo0 = e_on; ef0 = e_off;
            pd = 1'b0;
            t_pd_fall = $realtime;
            @(posedge ready);
            t_ready = $realtime - t_pd_fall;
            #(LEAD - t_ready > 0.0 ? LEAD - t_ready : 0.0);
            t_sig0 = $realtime;
            signal_on = 1;
            #(t_burst);
            signal_on = 0;
            pd = 1'b1;
            #(t_gap);
            $display("burst %2d: %6.2f us on, %6.2f us off, READY %6.1f ns; wake %6.3f nJ, enabled %7.3f nJ, off %7.3f pJ",
                     k, t_burst / 1000.0, t_gap / 1000.0, t_ready,
                     (e_wake - ew0) * 1e9, (e_on - eo0) * 1e9, (e_off - ef0) * 1e12);
            sw += e_wake - ew0; so += e_on - eo0; sf += e_off - ef0;
            t_low += t_burst + (t_ready > LEAD ? t_ready : LEAD);
            t_wake += t_ready;
        end
        $display("bursts = %0d", nb);
        $display("energy_per_burst_nj = %0.4f", (sw + so) / nb * 1e9);
        $display("wake_energy_nj = %0.4f", sw / nb * 1e9);
        $display("enabled_energy_nj = %0.4f", so / nb * 1e9);
        $display("off_energy_pj = %0.4f", sf / nb * 1e12);
        $display("duty_cycle_pct = %0.2f", 100.0 * t_low / ($realtime - t_start));
        $display("avg_power_uw = %0.3f", (sw + so + sf) / (($realtime - t_start) * 1e-9) * 1e6);
        $display("enabled_power_mw = %0.4f", so / ((t_low - t_wake) * 1e-9) * 1e3);
        $finish;
    end
endmodule

`default_nettype wire
