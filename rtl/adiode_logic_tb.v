`timescale 1ns/1ps

module adiode_logic_tb;
    parameter real T_BLOCK = 30.0;
    parameter real T_GAP = 3.0;
    parameter real DUT_BLOCK = T_BLOCK;
    parameter real DUT_GAP = T_GAP;
    parameter real DRIVER = 2.0;

    localparam real PERIOD = 73.75;
    localparam real RISE_AT = 13.0;
    localparam real BLOCK_MIN = 15.0;
    localparam real BLOCK_MAX = 50.0;
    localparam real STEP = 0.001;

    reg cmp = 1'b0;
    reg gate = 1'b0;
    reg armed = 1'b0;
    wire gate_in;
    wire s_block;
    wire s_hold;
    wire s_off_sample;
    wire s_on_sample;
    wire s_off;
    wire s_on;

    integer pulses = 0;
    integer holds = 0;
    integer cases = 0;
    real case_start = 0.0;
    real fall_at = 0.0;
    real gate_rise_at = -1.0e6;
    real gate_fall_at = -1.0e6;
    real hold_fall_at = -1.0e6;
    real on_fall_at = -1.0e6;
    real block_rise_at = -1.0e6;

    adiode_logic #(.T_BLOCK(DUT_BLOCK), .T_GAP(DUT_GAP)) dut (
        .cmp(cmp),
        .gate(gate),
        .gate_in(gate_in),
        .s_block(s_block),
        .s_hold(s_hold),
        .s_off_sample(s_off_sample),
        .s_on_sample(s_on_sample),
        .s_off(s_off),
        .s_on(s_on)
    );

    // gate driver as a transport delay
    always @(gate_in)
        gate <= #(DRIVER) gate_in;

    // edge times
    always @(posedge gate) begin
        gate_rise_at = $realtime;
        pulses = pulses + 1;
    end

    always @(negedge gate) begin
        gate_fall_at = $realtime;
        holds = 0;
    end

    always @(posedge s_hold)
        holds = holds + 1;

    always @(negedge s_hold)
        hold_fall_at = $realtime;

    always @(negedge s_on_sample)
        on_fall_at = $realtime;

    always @(posedge s_block)
        block_rise_at = $realtime;

    // checks run one step after the edge, when every signal of that instant has settled
    always @(posedge gate) begin
        #(STEP);
        if (armed) begin
            if (s_hold)
                $fatal(1, "%0.3f ns: S_hold is high while V_GN is high", $realtime);
            if (gate_rise_at - hold_fall_at < T_GAP - STEP)
                $fatal(1, "%0.3f ns: V_GN rose %0.3f ns after S_hold ended, less than T_GAP",
                       gate_rise_at, gate_rise_at - hold_fall_at);
            if (gate_rise_at - gate_fall_at < T_BLOCK - STEP)
                $fatal(1, "%0.3f ns: V_GN rose %0.3f ns after it fell, inside S_block",
                       gate_rise_at, gate_rise_at - gate_fall_at);
            if (s_on_sample || on_fall_at - gate_rise_at > STEP || gate_rise_at - on_fall_at > STEP)
                $fatal(1, "%0.3f ns: S_on_sample did not end at the V_GN rise (it ended at %0.3f ns)",
                       gate_rise_at, on_fall_at);
        end
    end

    always @(negedge gate) begin
        #(STEP);
        if (armed && (s_block !== 1'b1 || block_rise_at - gate_fall_at > STEP || gate_fall_at - block_rise_at > STEP))
            $fatal(1, "%0.3f ns: S_block did not start at the V_GN fall", gate_fall_at);
    end

    always @(negedge s_block) begin : block_width
        real width;
        width = $realtime - block_rise_at;
        #(STEP);
        if (armed) begin
            if (width - T_BLOCK > STEP || T_BLOCK - width > STEP)
                $fatal(1, "%0.3f ns: S_block lasted %0.3f ns, not T_BLOCK (%0.3f ns)", block_rise_at, width, T_BLOCK);
            if (width < BLOCK_MIN || width > BLOCK_MAX)
                $fatal(1, "%0.3f ns: S_block lasted %0.3f ns, outside %0.1f ns to %0.1f ns",
                       block_rise_at, width, BLOCK_MIN, BLOCK_MAX);
        end
    end

    always @(posedge s_hold) begin : hold_start
        real start;
        start = $realtime;
        #(STEP);
        if (armed) begin
            if (gate || s_on_sample)
                $fatal(1, "%0.3f ns: S_hold overlaps S_off_sample or S_on_sample", start);
            if (start - gate_fall_at < T_GAP - STEP)
                $fatal(1, "%0.3f ns: S_hold started %0.3f ns after V_GN fell, less than T_GAP", start, start - gate_fall_at);
            if (holds != 1)
                $fatal(1, "%0.3f ns: S_hold pulse %0d after one V_GN fall", start, holds);
        end
    end

    always @(posedge s_on_sample) begin : on_start
        real start;
        start = $realtime;
        #(STEP);
        if (armed) begin
            if (s_hold || gate)
                $fatal(1, "%0.3f ns: S_on_sample overlaps S_hold or S_off_sample", start);
            if (start - hold_fall_at < T_GAP - STEP)
                $fatal(1, "%0.3f ns: S_on_sample started %0.3f ns after S_hold ended, less than T_GAP",
                       start, start - hold_fall_at);
            if (holds != 1)
                $fatal(1, "%0.3f ns: S_on_sample started after %0d S_hold pulses, not one", start, holds);
        end
    end

    always @(gate or s_off_sample or s_off or s_on_sample or s_on) begin
        #(STEP);
        if (armed && (s_off_sample !== gate || s_off !== ~s_off_sample || s_on !== ~s_on_sample))
            $fatal(1, "%0.3f ns: S_off_sample is not V_GN, or S_off and S_on are not the complements", $realtime);
    end

    // cases
    task start_case;
        begin
            case_start = $realtime;
            pulses = 0;
        end
    endtask

    task end_case(input integer cycles, input integer expected, input [8*48:1] name);
        begin
            #(case_start + cycles * PERIOD - $realtime);
            if (pulses != expected)
                $fatal(1, "%0s: %0d V_GN pulses, expected %0d", name, pulses, expected);
            cases = cases + 1;
            $display("case %0d, %0s: %0d V_GN pulse(s)", cases, name, pulses);
        end
    endtask

    task conduct(input real width);
        begin
            #(RISE_AT) cmp = 1'b1;
            #(width) cmp = 1'b0;
        end
    endtask

    task second_pulse(input real start, input real width);
        begin
            @(negedge gate) fall_at = $realtime;
            #(start) cmp = 1'b1;
            #(width) cmp = 1'b0;
        end
    endtask

    task expect_rise(input real expected, input [8*48:1] name);
        begin
            if (gate_rise_at - expected > STEP || expected - gate_rise_at > STEP)
                $fatal(1, "%0s: V_GN rose at %0.3f ns, expected %0.3f ns", name, gate_rise_at, expected);
        end
    endtask

    task single(input real width, input [8*48:1] name);
        begin
            start_case;
            conduct(width);
            end_case(2, 1, name);
        end
    endtask

    initial begin
        if (T_BLOCK < 10.0 || !(T_GAP > 0.5))
            $fatal(1, "the cases need T_BLOCK of at least 10 ns and T_GAP above 0.5 ns");
        #1 armed = 1'b1;
        #(PERIOD - 1.0);

        start_case;
        conduct(10.0);
        #(case_start + PERIOD - $realtime) conduct(13.5);
        #(case_start + 2.0 * PERIOD - $realtime) conduct(17.0);
        end_case(3, 3, "conduction 10, 13.5 and 17 ns");

        // comparator trips back 1 ns after V_GN falls, as when the off-offset current is removed
        start_case;
        #(RISE_AT) cmp = 1'b1;
        #6.0 cmp = 1'b0;
        @(negedge gate);
        #1.0 cmp = 1'b1;
        #8.0 cmp = 1'b0;
        end_case(2, 1, "early turn-off, comparator trips back");

        start_case;
        conduct(12.0);
        second_pulse(T_BLOCK - 5.5, 5.0);
        end_case(2, 1, "second pulse ends 0.5 ns inside S_block");

        start_case;
        conduct(12.0);
        second_pulse(T_BLOCK + 0.5, 5.0);
        end_case(2, 2, "second pulse starts 0.5 ns after S_block");
        expect_rise(fall_at + T_BLOCK + 0.5 + DRIVER, "second pulse after S_block");

        start_case;
        conduct(12.0);
        second_pulse(T_BLOCK - 0.5, 5.0);
        end_case(2, 2, "second pulse across the end of S_block");
        expect_rise(fall_at + T_BLOCK + DRIVER, "second pulse across S_block");

        single(T_GAP - 0.5, "V_GN pulse 0.5 ns shorter than T_GAP");
        single(T_GAP + 0.5, "V_GN pulse 0.5 ns longer than T_GAP");
        single(T_BLOCK - 0.5, "V_GN pulse 0.5 ns shorter than T_BLOCK");
        single(T_BLOCK + 0.5, "V_GN pulse 0.5 ns longer than T_BLOCK");

        $display("adiode_logic_tb: %0d cases passed", cases);
        $finish;
    end
endmodule
