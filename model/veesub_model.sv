`timescale 1ns / 1ps

// the trim search of rtl/sar_trim.sv against the modelled receiver, detector and comparator
// at the search characterisation, then the gain at the evaluation characterisation with the
// code found (or with +code=N)
module veesub_model;

    localparam real EMF = 0.01;
    localparam real REFERENCE = 0.0571;
    localparam real TARGET_DB = 21.0;
    localparam real CLOCK_PERIOD = 125.0;

    receiver_model #("search") search ();
    receiver_model #("evaluate") evaluate ();

    logic clk, rst_n, start, cmp, det_rst, strobe, done;
    logic [3:0] trim;
    real if_side, common_mode, difference, offset;
    integer code, forced, index;
    real gain, step, step_min, step_max;

    sar_trim logic_search (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .det_rst(det_rst), .strobe(strobe), .done(done)
    );

    detector_model detector (
        .if_amplitude(if_side), .ref_amplitude(REFERENCE), .common_mode(common_mode),
        .rst(det_rst), .slope(search.detector_slope), .balance(search.detector_balance),
        .memory(search.detector_memory), .common_gain(search.detector_common_gain),
        .difference(difference)
    );

    comparator_model comparator (
        .difference(difference), .offset(search.comparator_offset), .strobe(strobe), .cmp(cmp)
    );

    // each if side carries half the differential amplitude
    always @* begin
        if (!$isunknown(trim)) begin
            if_side = search.if_amplitude(trim, EMF) / 2.0;
            common_mode = search.common_mode(trim);
        end
    end

    initial begin
        clk = 1'b0;
        forever #(CLOCK_PERIOD / 2.0) clk = ~clk;
    end

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        #(2 * CLOCK_PERIOD) rst_n = 1'b1;
        #(2 * CLOCK_PERIOD) start = 1'b1;
        fork
            @(posedge done);
            #(40 * CLOCK_PERIOD) begin
                $display("model: the search never raised done");
                $fatal(1);
            end
        join_any
        disable fork;
        #(CLOCK_PERIOD);

        code = trim;
        $display("search_code = %0d", code);
        if ($value$plusargs("code=%d", forced)) begin
            code = forced;
            $display("code = %0d (given)", code);
        end
        gain = evaluate.gain_db(code, EMF);
        $display("gain_db = %.4f", gain);
        $display("trim_error_db = %.4f", gain - TARGET_DB);
        $display("untrimmed_error_db = %.4f", evaluate.gain_db(8, EMF) - TARGET_DB);
        $display("gain_band_low_db = %.4f", gain + evaluate.band_low_db);
        $display("gain_band_high_db = %.4f", gain + evaluate.band_high_db);
        // a characterisation at one tone level carries no compression, and so no intercept
        if (evaluate.lna_cubic == 0.0 && evaluate.mixer_cubic == 0.0 && evaluate.if_cubic == 0.0)
            $display("iip3: no compression measured");
        else
            $display("iip3_dbm = %.3f", 10.0 * $log10(evaluate.iip3_emf(code) ** 2 / 8.0 / 50.0 / 1e-3));

        step_min = 1e9;
        step_max = -1e9;
        for (index = 0; index < 16; index = index + 1) begin
            $display("table %0d %.4f", index, evaluate.gain_db(index, EMF));
            if (index > 0) begin
                step = evaluate.gain_db(index, EMF) - evaluate.gain_db(index - 1, EMF);
                step_min = step < step_min ? step : step_min;
                step_max = step > step_max ? step : step_max;
            end
        end
        $display("step_min_db = %.4f", step_min);
        $display("step_max_db = %.4f", step_max);
        $finish;
    end

endmodule
