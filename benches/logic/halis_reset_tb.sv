// HALIS controller reset test
`timescale 1ns / 1ps

// One controller with its converter, checked for unknown outputs after reset
module reset_case #(parameter logic MODE = 1'b0, parameter int RESET_CLOCKS = 4, parameter int KNOWN_AFTER = 0) (
    input logic clk,
    input logic finish
);

    logic        rst_n;
    logic        clka, rst, swap, half, ref_en, sel, pre, smp, done, step, d;
    logic [2:0]  inv;
    logic [7:0]  b;
    logic [12:0] code;
    real         vin = 0.31 * 0.5;
    real         vr  = 0.5;

    halis_ctrl dut (
        .clk (clk), .rst_n (rst_n), .mode (MODE), .step (step), .d (d),
        .clka (clka), .rst (rst), .inv (inv), .swap (swap), .half (half), .ref_en (ref_en),
        .sel (sel), .pre (pre), .smp (smp), .b (b), .code (code), .done (done)
    );

    halis_model converter (
        .clka (clka), .rst (rst), .inv (inv), .swap (swap), .half (half), .ref_en (ref_en),
        .sel (sel), .pre (pre), .smp (smp), .b (b), .vin (vin), .vr (vr), .step (step), .d (d)
    );

    // Every output in one vector, clka first and done last
    wire [32:0] outputs = {clka, rst, inv, swap, half, ref_en, sel, pre, smp, b, code, done};

    int unknown = 0;
    int failures = 0;
    int checks = 0;
    int clocks_after_release = -1;
    int conversions = 0;

    // Reset from power-up, with every register unknown
    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        #250 rst_n = 1'b1;
        clocks_after_release = 0;
        #1 check(3);
        $display("MODE %b: RST_N released at %0.1f us after %0d CLK cycles", MODE, $realtime / 1000.0, RESET_CLOCKS);
    end

    always @(posedge clk)
        if (clocks_after_release >= 0)
            clocks_after_release++;

    // Check on both CLK edges and just after each STEP edge
    task automatic check(input int edge_kind);
        if (rst_n !== 1'b1 || clocks_after_release < KNOWN_AFTER)
            return;
        checks++;
        for (int bit_index = 0; bit_index < 33; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                if (unknown <= 20)
                    $display("UNKNOWN MODE %b, reset %0d cycles, CLK cycle %0d after release, %0s: outputs %b", MODE,
                             RESET_CLOCKS, clocks_after_release, edge_kind == 0 ? "CLK rising" : edge_kind == 1 ?
                             "CLK falling" : edge_kind == 2 ? "STEP edge" : "release", outputs);
            end
    endtask

    always @(posedge clk) #1 check(0);
    always @(negedge clk) #1 check(1);
    always @(step) #1 check(2);

    // Time from which every output stayed known, for the report
    realtime known_from = -1.0;

    always @(outputs)
        if ($isunknown(outputs))
            known_from = -1.0;
        else if (known_from < 0.0)
            known_from = $realtime;

    always @(posedge done)
        conversions++;

    // The converter must leave reset and convert
    always @(posedge finish) begin
        $display("MODE %b, reset %0d cycles: %0d checks, outputs known from %0.1f us, conversions %0d", MODE,
                 RESET_CLOCKS, checks, known_from / 1000.0, conversions);
        if (conversions == 0) begin
            failures++;
            $display("FAIL MODE %b, reset %0d cycles: no conversion finished after reset (rst %b, clka %b)", MODE,
                     RESET_CLOCKS, rst, clka);
        end
    end

endmodule

module halis_reset_tb;

    // Outputs are checked on every edge from the release of RST_N.
    localparam int KNOWN_AFTER = 0;

    logic clk = 1'b0;
    logic finish = 1'b0;

    always #500 clk = ~clk;

    // MODE low and high, each with a reset of two and of four CLK cycles
    reset_case #(.MODE (1'b0), .RESET_CLOCKS (2), .KNOWN_AFTER (KNOWN_AFTER)) fast_short (.clk (clk), .finish (finish));
    reset_case #(.MODE (1'b0), .RESET_CLOCKS (4), .KNOWN_AFTER (KNOWN_AFTER)) fast_long  (.clk (clk), .finish (finish));
    reset_case #(.MODE (1'b1), .RESET_CLOCKS (2), .KNOWN_AFTER (KNOWN_AFTER)) slow_short (.clk (clk), .finish (finish));
    reset_case #(.MODE (1'b1), .RESET_CLOCKS (4), .KNOWN_AFTER (KNOWN_AFTER)) slow_long  (.clk (clk), .finish (finish));

    // One slow conversion ends 2 + 32 + 47 cycles of 8 us after release.
    initial begin
        $display("reset test: outputs checked from CLK cycle %0d after release", KNOWN_AFTER);
        repeat (800) @(posedge clk);
        #100 finish = 1'b1;
        #1;
        $display("unknown_outputs = %0d", fast_short.unknown + fast_long.unknown + slow_short.unknown + slow_long.unknown);
        $display("failures = %0d", fast_short.failures + fast_long.failures + slow_short.failures + slow_long.failures);
        $finish;
    end

endmodule
