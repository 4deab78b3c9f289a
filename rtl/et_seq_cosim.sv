`timescale 1ns / 1ps

// one input and one output vector, in the order that the d_cosim instance lists its nodes
module et_seq_cosim (
    input  logic [4:0]  inputs,
    output logic [21:0] outputs
);

    logic rst, chop, busy, done;
    logic signed [17:0] s;

    et_seq sequencer (
        .clk(inputs[4]),
        .por_n(inputs[3]),
        .start(inputs[2]),
        .osr_sel(inputs[1]),
        .d(inputs[0]),
        .rst(rst),
        .chop(chop),
        .busy(busy),
        .done(done),
        .s(s)
    );

    assign outputs = {rst, chop, busy, done, s};

endmodule
