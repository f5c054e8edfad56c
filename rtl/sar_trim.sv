`timescale 1ns / 1ps

module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [3:0] trim,
    output logic       det_rst,
    output logic       strobe,
    output logic       done
);

    localparam logic [3:0] MID_CODE = 4'b1000;

    logic       searching;
    logic       start_last;
    logic       reset_armed;
    logic [1:0] bit_index;
    logic [1:0] phase;
    logic [3:0] one_hot;

    assign one_hot = 4'b0001 << bit_index;

    // search sequencer: four clocks a bit, the decision at the end of the fourth
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching  <= 1'b0;
            start_last <= 1'b1;
            bit_index  <= 2'd3;
            phase      <= 2'd0;
            trim       <= MID_CODE;
            done       <= 1'b0;
        end else begin
            start_last <= start;

            // a start held high after done must not search again, so only its rising edge counts
            if (!searching) begin
                if (start && !start_last) begin
                    searching <= 1'b1;
                    bit_index <= 2'd3;
                    phase     <= 2'd0;
                    trim      <= MID_CODE;
                    done      <= 1'b0;
                end
            end else if (phase != 2'd3) begin
                phase <= phase + 2'd1;
            end else begin
                // cmp high: the IF is above the reference, so the trial bit is cleared
                if (bit_index == 2'd0) begin
                    trim      <= cmp ? (trim & ~one_hot) : trim;
                    searching <= 1'b0;
                    done      <= 1'b1;
                end else begin
                    trim      <= (cmp ? (trim & ~one_hot) : trim) | (one_hot >> 1);
                    bit_index <= bit_index - 2'd1;
                    phase     <= 2'd0;
                end
            end
        end
    end

    // det_rst covers the second half of the first clock of a bit, so the common-mode step of
    // the trial code has passed the detector's input coupling before its reset ends, and the
    // rectifiers have 312 ns to settle before the strobe. strobe rises half a clock before the
    // decision edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_armed <= 1'b0;
            strobe      <= 1'b0;
        end else begin
            reset_armed <= searching && (phase == 2'd0);
            strobe      <= searching && (phase == 2'd3);
        end
    end

    assign det_rst = reset_armed && (phase == 2'd0);

endmodule
