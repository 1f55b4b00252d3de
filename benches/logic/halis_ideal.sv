// Ideal converter for the controller testbenches
`timescale 1ns / 1ps

module halis_ideal (
    input  logic       clka,
    input  logic       rst,
    input  logic [2:0] inv,
    input  logic       swap,
    input  logic       half,
    input  logic       ref_en,
    input  logic       sel,
    input  logic       pre,
    input  logic       smp,
    input  logic [7:0] b,
    input  real        vin,
    input  real        vr,
    output logic       step,
    output logic       d
);

    // Integrator output at g = 1, and the residue held on the SAR bottom plates
    real vo;
    real residue;

    initial begin
        vo      = 0.0;
        residue = 0.0;
        d       = 1'b0;
    end

    // STEP rises in the gap before PH1 and falls with CLKA
    assign #(30, 0) step = clka;

    // End of PH2: apply the cycle's charge transfer
    always @(posedge clka) begin
        if (rst)
            vo = 0.0;
        else if (inv[2])
            vo = -vo;
        else if (ref_en)
            vo = vo + (half ? 0.0 : swap ? -vin : vin) - (d ? vr : -vr);
        if (smp)
            residue = vo;
    end

    // Incremental stage: strobe at PH1 rising on the held output
    always @(posedge step) begin
        #10;
        if (!sel)
            d = vo > 0.0;
    end

    // SAR: strobe at PH2 rising, high when the trial code lies above the residue
    always @(negedge clka)
        if (sel && !smp)
            d = b > 128.0 + 128.0 * residue / vr;

endmodule
