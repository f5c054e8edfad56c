`timescale 1ns / 1ps

// one input and one output vector, as d_cosim maps them
module sar_trim_cosim (
    input  logic [3:0] inputs,
    output logic [6:0] outputs
);

    logic [3:0] trim;
    logic       det_rst;
    logic       strobe;
    logic       done;

    sar_trim search (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .start  (inputs[1]),
        .cmp    (inputs[0]),
        .trim   (trim),
        .det_rst(det_rst),
        .strobe (strobe),
        .done   (done)
    );

    assign outputs = {trim, det_rst, strobe, done};

endmodule
