`timescale 1ns/1ps

module rectifier_logic #(
    parameter real T_BLOCK = 30.0,
    parameter real T_GAP = 3.0
) (
    input  wire cmp1,
    input  wire gate1,
    input  wire cmp2,
    input  wire gate2,
    output wire gate_in1,
    output wire s_block1,
    output wire s_hold1,
    output wire s_off_sample1,
    output wire s_on_sample1,
    output wire gate_in2,
    output wire s_block2,
    output wire s_hold2,
    output wire s_off_sample2,
    output wire s_on_sample2
);
    adiode_logic #(.T_BLOCK(T_BLOCK), .T_GAP(T_GAP)) side1 (
        .cmp(cmp1), .gate(gate1), .gate_in(gate_in1), .s_block(s_block1), .s_hold(s_hold1),
        .s_off_sample(s_off_sample1), .s_on_sample(s_on_sample1), .s_off(), .s_on()
    );

    adiode_logic #(.T_BLOCK(T_BLOCK), .T_GAP(T_GAP)) side2 (
        .cmp(cmp2), .gate(gate2), .gate_in(gate_in2), .s_block(s_block2), .s_hold(s_hold2),
        .s_off_sample(s_off_sample2), .s_on_sample(s_on_sample2), .s_off(), .s_on()
    );
endmodule
