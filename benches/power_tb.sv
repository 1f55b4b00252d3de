// Routed controller under the power bench's inputs
`timescale 1ns / 1ps

module power_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic mode = 1'b0;
    logic step = 1'b0;
    logic d = 1'b0;
    wire  clka, rst, swap, half, ref_en, sel, pre, smp, done;
    wire  [2:0] inv;
    wire  [7:0] b;
    wire  [12:0] code;

    halis_ctrl dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .step(step), .d(d),
        .clka(clka), .rst(rst), .inv(inv), .swap(swap), .half(half), .ref_en(ref_en),
        .sel(sel), .pre(pre), .smp(smp), .b(b), .code(code), .done(done)
    );

    initial $sdf_annotate(`SDF_FILE, dut);

`include "powerup.vh"

    // Replay the inputs that the converter's own run gave the controller
`include "power_inputs.vh"

    // Record every net of the controller over one window
    real from_ns, to_ns;
    string vcd;
    real opening_done_ns = 1.0e12;
    int inner_dones = 0;

    always @(posedge done)
        if ($realtime > from_ns + 100.0 && $realtime < to_ns - 100.0)
            inner_dones++;
        else if ($realtime > from_ns - 100.0 && $realtime < from_ns + 100.0)
            opening_done_ns = $realtime - from_ns;

    initial begin
        if (!$value$plusargs("from_ns=%f", from_ns) || !$value$plusargs("to_ns=%f", to_ns)
                || !$value$plusargs("vcd=%s", vcd)) begin
            $display("power_tb: +from_ns, +to_ns and +vcd are needed");
            $fatal(1);
        end
        #(from_ns);
        $display("power_tb: recording %s from %0.1f to %0.1f us", vcd, from_ns / 1000.0, to_ns / 1000.0);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(to_ns - from_ns - 1.0);
        if ((^{clka, rst, inv, swap, half, ref_en, sel, pre, smp, b, code, done}) === 1'bx)
            $display("power_tb: an output is unknown at %0.1f us", to_ns / 1000.0);
        #1.0;
        $dumpflush;
        $display("power_tb: DONE %0.3f ns from the window's start, %0d inside, code = %0d", opening_done_ns,
                 inner_dones, $signed(code));
        $finish;
    end

endmodule
