// CLKA pulse test of the routed controller
`timescale 1ns / 1ps

module clka_tb;

    localparam real CLK_HALF_NS = 500.0;
    localparam real STEP_DELAY_NS = 20.0;
    localparam real DECISION_NS = 30.0;
    localparam real SHORTEST_NS = 490.0;
    localparam real WATCH_FROM_NS = 20000.0;
    localparam int  SEED = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic mode = 1'b0;
    logic d = 1'b0;
    wire  step;
    wire  clka, rst, swap, half, ref_en, sel, pre, smp, done;
    wire  [2:0] inv;
    wire  [7:0] b;
    wire  [12:0] code;

    halis_ctrl dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .step(step), .d(d),
        .clka(clka), .rst(rst), .inv(inv), .swap(swap), .half(half), .ref_en(ref_en),
        .sel(sel), .pre(pre), .smp(smp), .b(b), .code(code), .done(done)
    );

`ifdef SDF_FILE
    localparam bit annotated = 1'b1;
    initial $sdf_annotate(`SDF_FILE, dut);
`else
    localparam bit annotated = 1'b0;
`endif

`include "powerup.vh"

    // CLK at 1 MHz
    always #(CLK_HALF_NS) clk = ~clk;

    // STEP rises a delay after CLKA rises and falls with it, as in the clock generator
    assign #(STEP_DELAY_NS, 1.0) step = clka;

    // Comparator decisions, a short while after each STEP
    int seed = SEED;
    always @(posedge step) d <= #(DECISION_NS) $random(seed) & 1;

    // Shortest CLKA pulses
    realtime last_edge = 0.0;
    realtime shortest_high = 1.0e9;
    realtime shortest_low = 1.0e9;
    realtime last_high = 0.0;
    realtime last_low = 0.0;
    int unknown = 0;
    int errors = 0;
    int edges = 0;

    always @(clka) begin
        if ($realtime >= WATCH_FROM_NS) begin
            if (clka !== 1'b0 && clka !== 1'b1) begin
                unknown++;
            end else if (edges > 0) begin
                if (clka == 1'b0) begin
                    last_high = $realtime - last_edge;
                    if (last_high < shortest_high) shortest_high = last_high;
                end else begin
                    last_low = $realtime - last_edge;
                    if (last_low < shortest_low) shortest_low = last_low;
                end
            end
            edges++;
        end
        last_edge = $realtime;
    end

    task automatic expect_period(input string where, input real half_ns);
        if (last_high < half_ns - 5.0 || last_high > half_ns + 5.0 || last_low < half_ns - 5.0 || last_low > half_ns + 5.0) begin
            $display("clka_tb: %s, CLKA high %0.3f ns and low %0.3f ns, expected %0.1f ns", where, last_high, last_low, half_ns);
            errors++;
        end else begin
            $display("clka_tb: %s, CLKA high %0.3f ns and low %0.3f ns", where, last_high, last_low);
        end
    endtask

    task automatic set_mode(input logic value, input string where);
        mode = value;
        $display("clka_tb: %0t, MODE to %0d %s", $realtime, value, where);
    endtask

    // CLK to CLKA delay, for the record
    realtime clk_rise = 0.0;
    realtime clka_delay = 0.0;
    always @(posedge clk) clk_rise = $realtime;
    always @(posedge clka) if (mode == 1'b0) clka_delay = $realtime - clk_rise;

    initial begin
        $timeformat(-9, 1, " ns", 12);
        $display("clka_tb: %s", `ifdef SDF_FILE `SDF_FILE `else "no SDF" `endif);

        // In reset, both ways
        #30000 set_mode(1'b1, "in reset");
        #60000 expect_period("in reset, slow", 4000.0);
        set_mode(1'b0, "in reset");
        #20000 expect_period("in reset, fast", 500.0);
        rst_n = 1'b1;
        $display("clka_tb: %0t, reset released", $realtime);

        // Mid-conversion, fast to slow
        @(posedge ref_en);
        #5000 set_mode(1'b1, "mid-conversion");
        @(posedge done);
        @(posedge rst);

        // Between conversions, slow to fast, in the bias wait
        repeat (10) @(posedge step);
        expect_period("bias wait, slow", 4000.0);
        set_mode(1'b0, "between conversions");
        @(posedge done);
        expect_period("after the wait", 500.0);

        // Between conversions, fast to slow, at the end of a conversion
        @(posedge sel);
        set_mode(1'b1, "before the output cycle");
        @(posedge done);
        @(negedge rst);

        // Mid-conversion, slow to fast
        repeat (3) @(posedge step);
        expect_period("converting, slow", 4000.0);
        set_mode(1'b0, "mid-conversion");
        @(posedge done);
        @(posedge done);
        expect_period("converting, fast", 500.0);

        // Verdict
        $display("clka_tb: CLK to CLKA %0.3f ns", clka_delay);
        $display("clka_tb: %0d CLKA edges watched, %0d unknown", edges, unknown);
        $display("clka_min_high_ns = %0.3f", shortest_high);
        $display("clka_min_low_ns = %0.3f", shortest_low);
        if (errors > 0 || unknown > 0 || annotated && clka_delay == 0.0 || shortest_high < SHORTEST_NS || shortest_low < SHORTEST_NS) begin
            $display("clka_tb: FAIL, CLKA unknown, not delayed, off its period, or a pulse under %0.1f ns", SHORTEST_NS);
            $fatal(1);
        end
        $display("clka_tb: PASS");
        $finish;
    end

    // Bound the run
    initial begin
        #5000000;
        $display("clka_tb: FAIL, timed out");
        $fatal(1);
    end

endmodule
