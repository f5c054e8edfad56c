`timescale 1ns / 1ps

// latch on the rising strobe, held between strobes; cmp high means det above det_ref
module comparator_model (
    input  real  difference,
    input  real  offset,
    input  logic strobe,
    output logic cmp
);

    initial cmp = 1'b0;

    always @(posedge strobe) begin
        cmp <= (difference + offset) > 0.0;
    end

endmodule
