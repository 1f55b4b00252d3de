// Clock gate
`timescale 1ns / 1ps

// The enable passes while the clock is low and is held while it is high, so the gated clock has no glitch. The flow
// replaces this model with the library's integrated clock gate.
module halis_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gated = clk & enable_held;

endmodule
