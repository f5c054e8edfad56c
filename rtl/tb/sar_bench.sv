`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD = 125.0;
    localparam real STEP_DB = 0.4;
    localparam real CODE0_AMPLITUDE = 40e-3;
    localparam real SEARCH_LIMIT = 2200.0;
    localparam real HOLD_TIME = 5000.0;
    localparam real TOLERANCE = 0.001;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp;
    logic [3:0] trim;
    logic       det_rst;
    logic       strobe;
    logic       done;

    real if_amplitude = CODE0_AMPLITUDE;
    real ref_amplitude = CODE0_AMPLITUDE;
    real slope = 2.4;
    real balance = 0.0;
    real memory = 0.0;

    // the bench's gain path holds the if common mode, so the detector's common-mode term is zero
    real common_mode = 1.4;
    real common_gain = 0.0;
    real offset = 0.0;
    real difference;

    int checks = 0;
    int failures = 0;
    int moved_codes = 0;
    int cases = 0;
    bit watching = 1'b0;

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

    detector_model detector (
        .if_amplitude (if_amplitude),
        .ref_amplitude(ref_amplitude),
        .common_mode  (common_mode),
        .rst          (det_rst),
        .slope        (slope),
        .balance      (balance),
        .memory       (memory),
        .common_gain  (common_gain),
        .difference   (difference)
    );

    comparator_model comparator (
        .difference(difference),
        .offset    (offset),
        .strobe    (strobe),
        .cmp       (cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // gain path
    function automatic real amplitude_at(input int code);
        return CODE0_AMPLITUDE * 10.0 ** (STEP_DB * code / 20.0);
    endfunction

    // an unknown code before the reset reads as code 0, because log10 of zero would reach
    // every later reading through the detector's memory
    always @(trim) if_amplitude = $isunknown(trim) ? CODE0_AMPLITUDE : amplitude_at(trim);

    // amplitude between two codes, in steps from code 0
    function automatic real amplitude_between(input real position);
        return CODE0_AMPLITUDE * 10.0 ** (STEP_DB * position / 20.0);
    endfunction

    // expected codes
    function automatic int ideal_code(input real reference);
        int code;
        code = 0;
        for (int candidate = 0; candidate < 16; candidate++)
            if (amplitude_at(candidate) < reference) code = candidate;
        return code;
    endfunction

    // the detector's and comparator's equations, from the state that the detector holds now
    function automatic int loop_code(input real reference);
        int code;
        int trial;
        bit started;
        real previous_db;
        real level_db;
        real reading;
        code = 0;
        started = detector.started;
        previous_db = detector.previous_db;
        for (int position = 3; position >= 0; position--) begin
            trial = code | (1 << position);
            level_db = 20.0 * $log10(amplitude_at(trial) / reference);
            if (!started) begin
                previous_db = level_db;
                started = 1'b1;
            end
            reading = slope * level_db + balance + memory * (previous_db - level_db);
            previous_db = level_db;
            if (!((reading + offset) > 0.0)) code = trial;
        end
        return code;
    endfunction

    function automatic logic [3:0] trial_code(input int final_code, input int position);
        return (final_code & (4'b1111 << (position + 1))) | (1 << position);
    endfunction

    // failure count
    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    function automatic bit near(input real time_ns, input real expected_ns);
        return (time_ns - expected_ns) < TOLERANCE && (expected_ns - time_ns) < TOLERANCE;
    endfunction

    // edge records
    real        det_rises[$];
    real        det_falls[$];
    real        strobe_rises[$];
    real        strobe_falls[$];
    real        done_rises[$];
    real        done_falls[$];
    real        trim_times[$];
    logic [3:0] trim_values[$];
    logic [3:0] codes_at_reset[$];

    always @(posedge det_rst) begin
        det_rises.push_back($realtime);
        codes_at_reset.push_back(trim);
    end
    always @(negedge det_rst) det_falls.push_back($realtime);
    always @(posedge strobe) strobe_rises.push_back($realtime);
    always @(negedge strobe) strobe_falls.push_back($realtime);
    always @(posedge done) done_rises.push_back($realtime);
    always @(negedge done) done_falls.push_back($realtime);
    always @(trim) begin
        trim_times.push_back($realtime);
        trim_values.push_back(trim);
    end

    task automatic clear_records();
        det_rises.delete();
        det_falls.delete();
        strobe_rises.delete();
        strobe_falls.delete();
        done_rises.delete();
        done_falls.delete();
        trim_times.delete();
        trim_values.delete();
        codes_at_reset.delete();
    endtask

    // outputs known at every clock edge after the reset. The reduction stands in for
    // $isunknown, which Icarus gets wrong on a concatenation.
    always @(clk) begin
        if (watching && (^{trim, det_rst, strobe, done}) === 1'bx)
            check(1'b0, $sformatf("unknown output: trim %b det_rst %b strobe %b done %b",
                                  trim, det_rst, strobe, done));
    end

    // Icarus crashes on a queue passed to a task, so the records are picked by number
    localparam int DET_RST_RISING = 0;
    localparam int DET_RST_FALLING = 1;
    localparam int STROBE_RISING = 2;
    localparam int STROBE_FALLING = 3;

    function automatic string edge_name(input int signal);
        case (signal)
            DET_RST_RISING:  return "det_rst rising";
            DET_RST_FALLING: return "det_rst falling";
            STROBE_RISING:   return "strobe rising";
            default:         return "strobe falling";
        endcase
    endfunction

    function automatic int edge_count(input int signal);
        case (signal)
            DET_RST_RISING:  return det_rises.size();
            DET_RST_FALLING: return det_falls.size();
            STROBE_RISING:   return strobe_rises.size();
            default:         return strobe_falls.size();
        endcase
    endfunction

    function automatic real edge_time(input int signal, input int index);
        case (signal)
            DET_RST_RISING:  return det_rises[index];
            DET_RST_FALLING: return det_falls[index];
            STROBE_RISING:   return strobe_rises[index];
            default:         return strobe_falls[index];
        endcase
    endfunction

    // one edge a bit, offset clocks from the bit's first edge and at most late clocks after it
    task automatic check_edges(input string name, input int signal, input real first_edge,
                               input real offset_clocks, input real late_clocks);
        real earliest;
        real latest;
        real actual;
        int count;
        count = edge_count(signal);
        check(count == 4, $sformatf("%s: %s has %0d edges, expected 4", name, edge_name(signal),
                                    count));
        for (int index = 0; index < count && index < 4; index++) begin
            earliest = first_edge + (4 * index + offset_clocks) * PERIOD;
            latest = earliest + late_clocks * PERIOD;
            actual = edge_time(signal, index);
            if (late_clocks == 0.0)
                check(near(actual, earliest),
                      $sformatf("%s: %s edge %0d at %0.3f ns, expected %0.3f ns", name,
                                edge_name(signal), index, actual, earliest));
            else
                check(actual > earliest - TOLERANCE && actual < latest + TOLERANCE,
                      $sformatf("%s: %s edge %0d at %0.3f ns, expected %0.3f ns to %0.3f ns",
                                name, edge_name(signal), index, actual, earliest, latest));
        end
    endtask

    // one search, held with start high and then low
    task automatic run_search(input string name, input real reference, input int expected,
                              input real start_phase);
        real start_time;
        real first_edge;
        real decision_edge;
        bit was_done;
        logic [3:0] after_edge [0:4];
        int edge_index;
        bit on_edge;

        cases++;
        ref_amplitude = reference;
        was_done = done;
        @(posedge clk);
        #(start_phase * PERIOD);
        clear_records();
        start = 1'b1;
        start_time = $realtime;
        @(posedge clk);
        first_edge = $realtime;
        decision_edge = first_edge + 16 * PERIOD;

        #(16 * PERIOD + HOLD_TIME);
        check(trim === 4'(expected) && done === 1'b1,
              $sformatf("%s: after %0.0f ns with start high, trim %0d done %b, expected trim %0d done 1",
                        name, HOLD_TIME, trim, done, expected));
        start = 1'b0;
        #(8 * PERIOD);
        check(trim === 4'(expected) && done === 1'b1,
              $sformatf("%s: with start low after done, trim %0d done %b, expected trim %0d done 1",
                        name, trim, done, expected));

        // timing of the four bits
        check_edges(name, DET_RST_RISING, first_edge, 0.5, 0.0);
        check_edges(name, DET_RST_FALLING, first_edge, 1.0, 0.0);
        check_edges(name, STROBE_RISING, first_edge, 3.5, 0.0);
        check_edges(name, STROBE_FALLING, first_edge, 4.0, 0.5);

        // trial codes from the first edge of each bit, the result from the last decision
        after_edge[0] = 4'b1000;
        for (int position = 2; position >= 0; position--)
            after_edge[3 - position] = trial_code(expected, position);
        after_edge[4] = 4'(expected);
        for (int index = 0; index < codes_at_reset.size() && index < 4; index++)
            check(codes_at_reset[index] === after_edge[index],
                  $sformatf("%s: trim %b when det_rst rose in bit %0d, expected trial %b", name,
                            codes_at_reset[index], 3 - index, after_edge[index]));
        for (int index = 0; index < trim_times.size(); index++) begin
            on_edge = 1'b0;
            for (int boundary = 0; boundary <= 4; boundary++) begin
                if (near(trim_times[index], first_edge + 4 * boundary * PERIOD)) begin
                    on_edge = 1'b1;
                    edge_index = boundary;
                end
            end
            if (on_edge)
                check(trim_values[index] === after_edge[edge_index],
                      $sformatf("%s: trim became %b at bit boundary %0d, expected %b", name,
                                trim_values[index], edge_index, after_edge[edge_index]));
            else
                check(1'b0, $sformatf("%s: trim changed to %b at %0.3f ns, off the bit boundaries",
                                      name, trim_values[index], trim_times[index]));
        end

        // done
        check(done_rises.size() == 1, $sformatf("%s: done rose %0d times, expected once", name,
                                                done_rises.size()));
        if (done_rises.size() > 0) begin
            check(near(done_rises[0], decision_edge),
                  $sformatf("%s: done rose at %0.3f ns, expected at the last decision %0.3f ns",
                            name, done_rises[0], decision_edge));
            check(done_rises[0] - start_time <= SEARCH_LIMIT,
                  $sformatf("%s: search took %0.3f ns from start, more than %0.0f ns", name,
                            done_rises[0] - start_time, SEARCH_LIMIT));
        end
        if (done_rises.size() > 0)
            $display("%s: code %0d, expected %0d, done %0.3f ns after start", name, trim,
                     expected, done_rises[0] - start_time);
        check(done_falls.size() == (was_done ? 1 : 0),
              $sformatf("%s: done fell %0d times", name, done_falls.size()));
        if (was_done && done_falls.size() > 0)
            check(near(done_falls[0], first_edge),
                  $sformatf("%s: done fell at %0.3f ns, expected at the start edge %0.3f ns",
                            name, done_falls[0], first_edge));
    endtask

    task automatic ideal_case(input string name, input real position);
        real reference;
        int expected;
        reference = amplitude_between(position);
        expected = ideal_code(reference);
        run_search(name, reference, expected, 0.1 + 0.25 * (cases % 4));
    endtask

    task automatic loop_case(input string name, input real position);
        real reference;
        int expected;
        reference = amplitude_between(position);
        expected = loop_code(reference);
        if (expected != ideal_code(reference)) moved_codes++;
        $display("%s: reference %0.3f mV, code %0d from the model's equations, %0d ideal",
                 name, reference * 1e3, expected, ideal_code(reference));
        run_search(name, reference, expected, 0.1 + 0.25 * (cases % 4));
    endtask

    task automatic set_loop(input real new_slope, input real new_balance, input real new_memory,
                            input real new_offset);
        slope = new_slope;
        balance = new_balance;
        memory = new_memory;
        offset = new_offset;
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
        watching = 1'b1;
        #(2 * PERIOD);
        check(trim === 4'b1000 && det_rst === 1'b0 && strobe === 1'b0 && done === 1'b0,
              $sformatf("after reset: trim %b det_rst %b strobe %b done %b, expected 1000 0 0 0",
                        trim, det_rst, strobe, done));

        // ideal loop, every target and both ends
        set_loop(2.4, 0.0, 0.0, 0.0);
        ideal_case("below code 0", -0.5);
        for (int code = 0; code < 15; code++)
            ideal_case($sformatf("between codes %0d and %0d", code, code + 1), code + 0.5);
        ideal_case("above code 15", 15.5);
        ideal_case("far below code 0", -20.0);
        ideal_case("far above code 15", 40.0);

        // offset, balance and memory, near the codes
        set_loop(2.4, -0.3, 0.15, 0.6);
        for (int code = 0; code < 16; code += 3)
            loop_case($sformatf("offset up, 0.1 step above code %0d", code), code + 0.1);
        set_loop(2.4, 0.25, 0.8, -0.75);
        for (int code = 0; code < 15; code += 2)
            loop_case($sformatf("offset down, 0.1 step below code %0d", code + 1), code + 0.9);
        set_loop(2.4, 0.0, 1.2, 0.1);
        for (int code = 1; code < 15; code += 4)
            loop_case($sformatf("large memory, 0.05 step above code %0d", code), code + 0.05);
        check(moved_codes > 0, "no case with offset, balance or memory moved the code from the ideal one");

        // start raised during a reset and held high after it
        #(PERIOD / 3) rst_n = 1'b0;
        #(PERIOD / 3) start = 1'b1;
        #(2 * PERIOD) rst_n = 1'b1;
        clear_records();
        #(24 * PERIOD);
        check(det_rises.size() == 0 && done === 1'b0 && trim === 4'b1000,
              $sformatf("start raised during reset: %0d det_rst pulses, done %b, trim %b",
                        det_rises.size(), done, trim));
        start = 1'b0;
        #(2 * PERIOD);
        set_loop(2.4, 0.0, 0.0, 0.0);
        ideal_case("first search after start raised during reset", 6.5);

        // reset in the middle of a search
        ref_amplitude = amplitude_between(9.5);
        @(posedge clk);
        #(PERIOD / 5) start = 1'b1;
        #(7 * PERIOD) rst_n = 1'b0;
        #1;
        check(trim === 4'b1000 && det_rst === 1'b0 && strobe === 1'b0 && done === 1'b0,
              $sformatf("reset during a search: trim %b det_rst %b strobe %b done %b, expected 1000 0 0 0",
                        trim, det_rst, strobe, done));
        start = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        #(2 * PERIOD);
        ideal_case("search after a reset during a search", 9.5);

        $display("sar_bench checks %0d failures %0d", checks, failures);
        $finish;
    end

    // watchdog, so that a stuck bench prints no summary
    initial begin
        #1e6;
        $display("FAIL: bench still running at 1 ms");
        $finish;
    end

endmodule
