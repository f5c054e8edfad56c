`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD = 125.0;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic [3:0] trim;
    logic       det_rst;
    logic       strobe;
    logic       done;

    bit running = 1'b0;
    int checks = 0;
    int unknown_outputs = 0;

    sar_trim search (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .cmp    (cmp),
        .trim   (trim),
        .det_rst(det_rst),
        .strobe (strobe),
        .done   (done)
    );

    // clock, left unknown until it is started
    always begin
        #(PERIOD / 2);
        if (running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // a comparator that alternates, once its input is known
    always @(posedge strobe) if (cmp !== 1'bx) cmp <= ~cmp;

    task automatic check_outputs(input string scene);
        logic [6:0] outputs;
        int unknown;
        outputs = {trim, det_rst, strobe, done};
        unknown = 0;
        for (int index = 0; index < 7; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
        checks++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("UNKNOWN at %0.3f ns, %s: trim %b det_rst %b strobe %b done %b", $realtime,
                     scene, trim, det_rst, strobe, done);
        end
    endtask

    // a check every eighth of a clock
    task automatic watch(input string scene, input int clocks);
        repeat (8 * clocks) begin
            #(PERIOD / 8);
            check_outputs(scene);
        end
    endtask

    initial begin
        // from time zero, every input unknown and no clock
        #10 rst_n = 1'b0;
        #1 check_outputs("reset from time zero, inputs unknown, no clock");
        watch("reset from time zero, inputs unknown, no clock", 2);
        running = 1'b1;
        watch("reset, clock running, start and cmp unknown", 4);

        // released with start low, then a search
        start = 1'b0;
        cmp = 1'b0;
        watch("reset, start low", 2);
        #(PERIOD / 3) rst_n = 1'b1;
        watch("after reset with start low", 4);
        start = 1'b1;
        watch("search", 7);

        // asserted during a search with start high, released with start high
        #(PERIOD / 5) rst_n = 1'b0;
        #1 check_outputs("reset during a search, start high");
        watch("reset during a search, start high", 3);
        rst_n = 1'b1;
        watch("after reset with start high", 24);

        // asserted during a search with start low
        start = 1'b0;
        watch("start low", 2);
        start = 1'b1;
        watch("search", 9);
        start = 1'b0;
        #(PERIOD / 7) rst_n = 1'b0;
        #1 check_outputs("reset during a search, start low");
        watch("reset during a search, start low", 3);
        rst_n = 1'b1;
        watch("after reset with start low", 4);

        // asserted after done with start high
        start = 1'b1;
        watch("search to done", 20);
        rst_n = 1'b0;
        #1 check_outputs("reset after done, start high");
        watch("reset after done, start high", 3);
        rst_n = 1'b1;
        start = 1'b0;
        watch("after reset", 4);

        // asserted and released on the rising clock edge, start rising with the release
        @(posedge clk) rst_n = 1'b0;
        watch("reset on a clock edge", 2);
        @(posedge clk) begin
            rst_n = 1'b1;
            start = 1'b1;
        end
        watch("released on a clock edge", 20);

        // asserted with the clock stopped high, start unknown during the reset
        @(posedge clk) running = 1'b0;
        #(PERIOD / 4) rst_n = 1'b0;
        start = 1'bx;
        #1 check_outputs("reset, clock stopped high, start unknown");
        watch("reset, clock stopped high, start unknown", 2);
        running = 1'b1;
        watch("reset, clock running, start unknown", 2);
        start = 1'b0;
        watch("reset, start low", 1);
        rst_n = 1'b1;
        watch("after reset", 4);

        $display("sar_reset checks %0d unknown_outputs %0d", checks, unknown_outputs);
        $finish;
    end

    initial begin
        #1e6;
        $display("UNKNOWN: reset test still running at 1 ms");
        $finish;
    end

endmodule
