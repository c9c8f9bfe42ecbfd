`timescale 1ns/1ps

// the gate pulses of benches/logic.tcl: 1 ns edges and 13 ns high from 5 ns, so V_GN crosses its
// threshold at 5.5 ns rising and 19.5 ns falling in each 73.746 ns cycle; figures of the third cycle
module adiode_logic_wave_tb;
    localparam real PERIOD = 1.0e3 / 13.56;
    localparam real GATE_FALL = 19.5 + 2.0 * PERIOD;
    localparam real GATE_RISE = 5.5 + 3.0 * PERIOD;

    reg gate = 1'b0;
    wire gate_in, s_block, s_hold, s_off_sample, s_on_sample, s_off, s_on;
    real block_rise, block_fall, hold_rise, hold_fall, sample_rise, sample_fall;
    integer cycle;

    adiode_logic dut (.cmp(gate), .gate(gate), .gate_in(gate_in), .s_block(s_block), .s_hold(s_hold),
                      .s_off_sample(s_off_sample), .s_on_sample(s_on_sample), .s_off(s_off), .s_on(s_on));

    // first edge of each kind at or after the third gate fall, or the fourth gate rise
    function real after(input real time_now, input real from, input real found);
        after = (found < 0.0 && time_now >= from) ? time_now : found;
    endfunction

    initial begin
        block_rise = -1.0; block_fall = -1.0; hold_rise = -1.0; hold_fall = -1.0;
        sample_rise = -1.0; sample_fall = -1.0;
        for (cycle = 0; cycle < 4; cycle = cycle + 1) begin
            #(5.5 + cycle * PERIOD - $realtime) gate = 1'b1;
            #(14.0) gate = 1'b0;
        end
        #(PERIOD) ;
        $display("block_ns = %.4f", block_fall - block_rise);
        $display("block_delay_ns = %.4f", block_rise - GATE_FALL);
        $display("hold_delay_ns = %.4f", hold_rise - GATE_FALL);
        $display("hold_ns = %.4f", hold_fall - hold_rise);
        $display("hold_end_ns = %.4f", block_fall - hold_fall);
        $display("hold_gap_ns = %.4f", sample_rise - hold_fall);
        $display("sample_end_ns = %.4f", sample_fall - GATE_RISE);
        $finish;
    end

    always @(posedge s_block) block_rise = after($realtime, GATE_FALL, block_rise);
    always @(negedge s_block) block_fall = after($realtime, GATE_FALL, block_fall);
    always @(posedge s_hold) hold_rise = after($realtime, GATE_FALL, hold_rise);
    always @(negedge s_hold) hold_fall = after($realtime, GATE_FALL, hold_fall);
    always @(posedge s_on_sample) sample_rise = after($realtime, GATE_FALL, sample_rise);
    always @(negedge s_on_sample) sample_fall = after($realtime, GATE_RISE, sample_fall);
endmodule
