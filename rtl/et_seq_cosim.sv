`timescale 1ns / 1ps

// one input and one output vector, in the order that the d_cosim instance lists its nodes
module et_seq_cosim (
    input  logic [6:0]  inputs,
    output logic [24:0] outputs
);

    logic rst, chop, pd, busy, done, err;
    logic signed [18:0] s;

    et_seq sequencer (
        .clk(inputs[6]),
        .por_n(inputs[5]),
        .start(inputs[4]),
        .awake(inputs[3]),
        .osr_sel(inputs[2:1]),
        .d(inputs[0]),
        .rst(rst),
        .chop(chop),
        .pd(pd),
        .busy(busy),
        .done(done),
        .err(err),
        .s(s)
    );

    assign outputs = {rst, chop, pd, busy, done, err, s};

endmodule
