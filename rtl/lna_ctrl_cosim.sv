`timescale 1ns / 1ps

// d_cosim maps the leftmost node of each port list to the top bit
module lna_ctrl_cosim (
    input  logic [5:0]  inputs,
    output logic [11:0] outputs
);

    logic [4:0] code;
    logic       half;
    logic       pre_en;
    logic       latch_clk;
    logic [2:0] steer;
    logic       done;

    lna_ctrl control (
        .clk      (inputs[5]),
        .en       (inputs[4]),
        .rst_n    (inputs[3]),
        .cmp      (inputs[2]),
        .gain     (inputs[1:0]),
        .code     (code),
        .half     (half),
        .pre_en   (pre_en),
        .latch_clk(latch_clk),
        .steer    (steer),
        .done     (done)
    );

    assign outputs = {code, half, pre_en, latch_clk, steer, done};

endmodule
