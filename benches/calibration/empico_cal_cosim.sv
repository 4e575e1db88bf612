`timescale 1ns/1ps

// d_cosim takes one input vector and one output vector, each mapped from its left bit
module empico_cal_cosim (
    input  logic [3:0] in,
    output logic [8:0] out
);

    empico_cal cal (
        .clk     (in[3]),
        .rst_n   (in[2]),
        .start   (in[1]),
        .fout    (in[0]),
        .trim    (out[8:3]),
        .busy    (out[2]),
        .done    (out[1]),
        .stalled (out[0])
    );

endmodule
