`timescale 1ns / 1ps

// d_cosim maps its first input and output bits to the most significant bits
// of these vectors.
module rx_cal_cosim (
    input  logic [2:0] inputs,
    output logic [10:0] outputs
);

    logic       dec;
    logic       en;
    logic       clk_logic;
    logic [5:0] trim;
    logic       half;
    logic       sel;
    logic       done;
    logic       det;
    logic       trim_limit;

    assign {dec, en, clk_logic} = inputs;
    assign outputs = {trim_limit, det, done, sel, half, trim};

    rx_cal calibration (
        .clk_logic(clk_logic),
        .en(en),
        .dec(dec),
        .trim(trim),
        .half(half),
        .sel(sel),
        .done(done),
        .det(det),
        .trim_limit(trim_limit)
    );

endmodule
