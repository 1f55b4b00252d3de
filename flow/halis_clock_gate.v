// Clock gate on the library's integrated cell
module halis_clock_gate (
    input  clk,
    input  enable,
    output gated
);

    sky130_fd_sc_hd__dlclkp_1 latch (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
