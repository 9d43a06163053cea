// Texor READY sequencer (Texor architecture, section 2; design review, R10).
// Counts cycles of the 50 MHz bench clock after PD falls and raises READY.
//
// pd = 1 or rst_n = 0 presets both synchroniser flops to "powered down" and
// clears the counter and READY at once (asynchronously), so a PD pulse of any
// width restarts the count; release is synchronous, through the two flops.
// READY then rises N+1 to N+2 clocks after PD falls (the spread is PD's phase
// against the clock): with N = 6 and 20 ns clocks, 140 to 160 ns.
//
// N: the slowest wake-up over the 30 fixed-seed mismatch samples at ss_3v0_m40,
// the slowest corner, is 106.1 ns (wake bench, row wakeup_z_high_mc: Z held at
// VDD through power-down; 76.0 ns after a full power-down; `signoff sim
// signoff/texor.toml wake --corner ss_3v0_m40 --samples 30`, 2026-12-25). One
// clock on top gives 126.1 ns; the earliest READY, (N+1) clocks, must not come
// before it: N + 1 = 7 clocks = 140 ns. N stands on the present design: the
// same row reads 85.1 ns, and with VINP 0.1 V below VREF the slowest sample
// wakes in 90.4 ns (row wakeup_vin_low_mc; `signoff run signoff/texor.toml`,
// 2026-12-25), so the ready bench's margin stays 55.3 ns or more over the 30
// samples with its off-mid-rail cases and its burst end clipped high.
`default_nettype none
`timescale 1ns / 1ps

module seq #(
    parameter int N = 6               // clocks counted after the synchroniser
) (
    input  wire  clk,                 // 50 MHz, from the bench
    input  wire  rst_n,               // power-on reset of the supply domain
    input  wire  pd,                  // power-down, asynchronous to clk
    output logic ready
);
    localparam int W = $clog2(N + 1);

    wire  clear = pd | ~rst_n;         // asynchronous preset and clear
    logic pd_s1, pd_s2;                // synchroniser: 1 = powered down
    logic [W-1:0] count;

    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            pd_s1 <= 1'b1;
            pd_s2 <= 1'b1;
        end else begin
            pd_s1 <= 1'b0;
            pd_s2 <= pd_s1;
        end
    end

    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!pd_s2 && !ready) begin
            count <= count + 1'b1;
            ready <= (count == W'(N - 1));
        end
    end
endmodule

`default_nettype wire
