`timescale 1ns / 1ps

// det - det_ref at the strobe, from the two tone amplitudes at the end of det_rst.
// the reading keeps memory times the level step (dB) from the previous reset, which is
// what the hold and filter nodes carry over from one trial code to the next.
module detector_model (
    input  real  if_amplitude,
    input  real  ref_amplitude,
    input  logic rst,
    input  real  slope,
    input  real  balance,
    input  real  memory,
    output real  difference
);

    real level_db;
    real previous_db;
    logic started;

    function automatic real ratio_db(input real numerator, input real denominator);
        return 20.0 * $log10(numerator / denominator);
    endfunction

    initial begin
        started = 1'b0;
        previous_db = 0.0;
        level_db = 0.0;
        difference = 0.0;
    end

    always @(negedge rst) begin
        level_db = ratio_db(if_amplitude, ref_amplitude);
        if (!started) begin
            previous_db = level_db;
            started = 1'b1;
        end
        difference = slope * level_db + balance + memory * (previous_db - level_db);
        previous_db = level_db;
    end

endmodule
