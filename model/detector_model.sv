`timescale 1ns / 1ps

// det - det_ref at the strobe, from the two tone amplitudes at the end of det_rst.
// the reading keeps memory times the level step (dB) from the previous reset, which is
// what the hold and filter nodes carry over from one trial code to the next, and
// common_gain times the step of the if common mode since then.
module detector_model (
    input  real  if_amplitude,
    input  real  ref_amplitude,
    input  real  common_mode,
    input  logic rst,
    input  real  slope,
    input  real  balance,
    input  real  memory,
    input  real  common_gain,
    output real  difference
);

    real level_db;
    real previous_db;
    real previous_common_mode;
    logic started;

    initial begin
        started = 1'b0;
        previous_db = 0.0;
        previous_common_mode = 0.0;
        level_db = 0.0;
        difference = 0.0;
    end

    always @(negedge rst) begin
        level_db = 20.0 * $log10(if_amplitude / ref_amplitude);
        if (!started) begin
            previous_db = level_db;
            previous_common_mode = common_mode;
            started = 1'b1;
        end
        difference = slope * level_db + balance + memory * (previous_db - level_db)
                   + common_gain * (common_mode - previous_common_mode);
        previous_db = level_db;
        previous_common_mode = common_mode;
    end

endmodule
