// Single-vector wrapper of sar_logic for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim maps its port lists onto the vectors most significant bit first.
module sar_logic_cosim (
    input  logic [2:0]  inputs,   // clk, rst_n, dec
    output logic [17:0] outputs   // win1, win2, track, rstw, en, d0..d5, code0..code5, valid
);

    logic       win1, win2, track, rstw, en, valid;
    logic [5:0] d, code;

    sar_logic logic_core (
        .clk(inputs[2]), .rst_n(inputs[1]), .dec(inputs[0]),
        .win1, .win2, .track, .rstw, .en, .d, .code, .valid,
        .clk_cmp()  // spice/sar_logic_cosim.sp passes the clock on itself
    );

    assign outputs = {win1, win2, track, rstw, en, d[0], d[1], d[2], d[3], d[4], d[5],
                      code[0], code[1], code[2], code[3], code[4], code[5], valid};

endmodule
