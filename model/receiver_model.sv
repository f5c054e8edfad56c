`timescale 1ns / 1ps

// gain path of the receiver at one characterisation: lna, mixer and if stage, each
// y = g x (1 - a x^2). g is measured at gain_code and carried to another code by the ratio of
// the stage's small-signal gains at the two codes, from operating points at every code.
// the cubics a are the ones measured at gain_code and are held at every code.
// the file comes from the plusarg named by SOURCE.
module receiver_model #(parameter string SOURCE = "search");

    real temperature, emf;
    integer gain_code;
    real lna_gain, mixer_gain, if_gain;
    real lna_cubic, mixer_cubic, if_cubic;
    real common_mode_measured;
    real band_low_db, band_high_db;
    real mixer_ac[0:15];
    real if_ac[0:15];
    real op_common_mode[0:15];
    real detector_slope, detector_balance, detector_memory, detector_common_gain;
    real comparator_offset;
    integer index;

    function automatic real stage(input real gain, input real a, input real x);
        return gain * x * (1.0 - a * x * x);
    endfunction

    // small-signal gains against code
    function automatic real lna_small(input integer code);
        return lna_gain;
    endfunction

    function automatic real mixer_small(input integer code);
        return mixer_gain * mixer_ac[code] / mixer_ac[gain_code];
    endfunction

    function automatic real if_small(input integer code);
        return if_gain * if_ac[code] / if_ac[gain_code];
    endfunction

    // differential if amplitude for a source emf amplitude at 2.442 GHz
    function automatic real if_amplitude(input integer code, input real amplitude);
        real at_mixer, at_if;
        at_mixer = stage(lna_small(code), lna_cubic, amplitude);
        at_if = stage(mixer_small(code), mixer_cubic, at_mixer);
        return stage(if_small(code), if_cubic, at_if);
    endfunction

    function automatic real gain_db(input integer code, input real amplitude);
        return 20.0 * $log10(if_amplitude(code, amplitude) / amplitude);
    endfunction

    // if common mode in the gain transient, moved by the operating point's step to the code
    function automatic real common_mode(input integer code);
        return common_mode_measured + op_common_mode[code] - op_common_mode[gain_code];
    endfunction

    // input third-order intercept as source emf amplitude, from the cascaded cubics
    function automatic real iip3_emf(input integer code);
        real lna, mixer, sum;
        lna = lna_small(code);
        mixer = mixer_small(code);
        sum = lna_cubic + mixer_cubic * lna * lna + if_cubic * lna * lna * mixer * mixer;
        return 1.0 / $sqrt(sum < 0.0 ? -sum : sum);
    endfunction

    // characterisation file
    localparam integer ENTRIES = 128;
    integer file, entries;
    string path, key, line;
    real value;
    string names[0:ENTRIES-1];
    real values[0:ENTRIES-1];

    function automatic real need(input string name);
        for (int entry = 0; entry < entries; entry++) begin
            if (names[entry] == name) begin
                return values[entry];
            end
        end
        $display("model: %s holds no %s", path, name);
        $fatal(1);
        return 0.0;
    endfunction

    initial begin
        if (!$value$plusargs({SOURCE, "=%s"}, path)) begin
            $display("model: no +%s=FILE given", SOURCE);
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model: cannot open %s", path);
            $fatal(1);
        end
        entries = 0;
        while ($fgets(line, file)) begin
            if (line.len() > 0 && line.substr(0, 0) != "#" && line != "\n") begin
                if ($sscanf(line, "%s %f", key, value) != 2 || entries == ENTRIES) begin
                    $display("model: %s holds a line that is not a name and a number: %s", path, line);
                    $fatal(1);
                end
                names[entries] = key;
                values[entries] = value;
                entries = entries + 1;
            end
        end
        $fclose(file);

        temperature = need("temperature");
        emf = need("emf");
        gain_code = $rtoi(need("gain_code"));
        lna_cubic = need("lna_cubic");
        mixer_cubic = need("mixer_cubic");
        if_cubic = need("if_cubic");
        for (index = 0; index < 16; index = index + 1) begin
            mixer_ac[index] = need($sformatf("ac_mixer_%0d", index));
            if_ac[index] = need($sformatf("ac_if_%0d", index));
            op_common_mode[index] = need($sformatf("op_common_mode_%0d", index));
        end

        // small-signal gains at gain_code: the gains measured at emf, each stage driven by the
        // stage before it, with the compression taken out
        lna_gain = need("lna_gain") / (1.0 - lna_cubic * emf ** 2);
        mixer_gain = need("mixer_gain") / (1.0 - mixer_cubic * (need("lna_gain") * emf) ** 2);
        if_gain = need("if_gain") / (1.0 - if_cubic * (need("mixer_gain") * need("lna_gain") * emf) ** 2);

        common_mode_measured = need("common_mode");
        band_low_db = need("band_low_db");
        band_high_db = need("band_high_db");

        // an evaluation away from 27 C is characterised without the detector
        if (SOURCE == "search") begin
            detector_slope = need("detector_slope");
            detector_balance = need("detector_balance");
            detector_memory = need("detector_memory");
            detector_common_gain = need("detector_common_gain");
            comparator_offset = need("comparator_offset");
        end
    end

endmodule
