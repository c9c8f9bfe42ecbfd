`timescale 1ns/1ps

module adiode_logic #(
    parameter real T_BLOCK = 30.0,
    parameter real T_GAP = 3.0
) (
    input  wire cmp,
    input  wire gate,
    output reg  gate_in,
    output reg  s_block,
    output reg  s_hold,
    output reg  s_off_sample,
    output reg  s_on_sample,
    output reg  s_off,
    output reg  s_on
);
    wire block_busy;
    wire gap_busy;
    wire hold_busy;

    initial begin
        if (!(T_GAP > 0.0) || !(T_BLOCK > 2.0 * T_GAP))
            $fatal(1, "adiode_logic: T_BLOCK (%f ns) must exceed twice T_GAP (%f ns), and T_GAP must be above 0",
                   T_BLOCK, T_GAP);
    end

    // ramps reset while V_GN is high and run from its fall
    fall_delay #(.HOLD(T_BLOCK)) block (.in(gate), .out(block_busy));
    fall_delay #(.HOLD(T_GAP)) gap (.in(gate), .out(gap_busy));

    // the hold ramp starts when the gap ramp ends, so it can't rise ahead of it and open S_hold for an instant.
    // V_GN may rise again as soon as S_block ends, so S_hold ends T_GAP before it.
    fall_delay #(.HOLD(T_BLOCK - 2.0 * T_GAP)) hold (.in(gap_busy), .out(hold_busy));

    // one process for every output, so none of them sees another half-way through a change of V_GN
    always @(*) begin
        s_block = ~gate & block_busy;
        gate_in = cmp & ~s_block;
        s_off_sample = gate;
        s_hold = hold_busy & ~gap_busy;
        s_on_sample = ~block_busy;
        s_off = ~s_off_sample;
        s_on = ~s_on_sample;
    end
endmodule
