// Controller wrapper for ngspice co-simulation
`timescale 1ns / 1ps

module halis_cosim (
    input  logic [4:0]  in,
    output logic [19:0] out,
    output logic [12:0] code
);

    halis_ctrl control (
        .clk    (in[4]),
        .rst_n  (in[3]),
        .mode   (in[2]),
        .step   (in[1]),
        .d      (in[0]),
        .clka   (out[19]),
        .rst    (out[18]),
        .inv    (out[17:15]),
        .swap   (out[14]),
        .half   (out[13]),
        .ref_en (out[12]),
        .sel    (out[11]),
        .pre    (out[10]),
        .smp    (out[9]),
        .b      (out[8:1]),
        .code   (code),
        .done   (out[0])
    );

endmodule
