`timescale 1ns/1ps

module fall_delay #(
    parameter real HOLD = 3.0
) (
    input  wire in,
    output reg  out
);
    reg     last;
    integer serial;
    integer expire;

    initial begin
        last = 1'b0;
        serial = 0;
        expire = 0;
        out = 1'b0;
        if (!(HOLD > 0.0))
            $fatal(1, "fall_delay: HOLD must be above 0 ns, got %f", HOLD);
    end

    // every edge takes a new serial number and only the expiry of the latest fall clears out,
    // so a rise inside the hold restarts the ramp as in the current-starved cell
    always @(in or expire) begin
        if (in !== last) begin
            last = in;
            serial = serial + 1;
            if (!in)
                expire <= #(HOLD) serial;
        end
        out = in | (expire != serial);
    end
endmodule
