`timescale 1ns / 1ps

// gain path of the receiver at one characterisation: lna, mixer and if stage, each
// y = g x (1 - a x^2), with g following the stage's trimmed current as a power law.
// the file comes from the plusarg named by SOURCE.
module receiver_model #(parameter string SOURCE = "search");

    real temperature;
    real lna_gain, lna_cubic;
    real mixer_gain, mixer_exponent, mixer_cubic_low, mixer_cubic_high;
    real if_gain, if_exponent, if_cubic_low, if_cubic_high;
    real common_mode_low, common_mode_high;
    real band_low_db, band_high_db;
    real mixer_current[0:15];
    real if_current[0:15];
    real detector_slope, detector_balance, detector_memory, detector_common_gain;
    real comparator_offset;
    integer low_code, high_code;

    // cubic and small-signal gain from two tone levels
    function automatic real cubic(input real x1, input real g1, input real x2, input real g2);
        return (g1 - g2) / (g1 * x2 * x2 - g2 * x1 * x1);
    endfunction

    function automatic real stage(input real gain, input real a, input real x);
        return gain * x * (1.0 - a * x * x);
    endfunction

    function automatic real lna_small(input integer code);
        return lna_gain;
    endfunction

    function automatic real mixer_small(input integer code);
        return mixer_gain * ((mixer_current[code] / mixer_current[high_code]) ** mixer_exponent);
    endfunction

    function automatic real if_small(input integer code);
        return if_gain * ((if_current[code] / if_current[high_code]) ** if_exponent);
    endfunction

    // cubics between the two characterised codes, linear in the log of the stage current
    function automatic real between(input real at_low, input real at_high, input real current,
                                    input real current_low, input real current_high);
        return at_low + (at_high - at_low) * $ln(current / current_low) / $ln(current_high / current_low);
    endfunction

    function automatic real mixer_cubic(input integer code);
        return between(mixer_cubic_low, mixer_cubic_high, mixer_current[code],
                       mixer_current[low_code], mixer_current[high_code]);
    endfunction

    function automatic real if_cubic(input integer code);
        return between(if_cubic_low, if_cubic_high, if_current[code],
                       if_current[low_code], if_current[high_code]);
    endfunction

    // differential if amplitude for a source emf amplitude at 2.442 GHz
    function automatic real if_amplitude(input integer code, input real emf);
        real at_mixer, at_if;
        at_mixer = stage(lna_small(code), lna_cubic, emf);
        at_if = stage(mixer_small(code), mixer_cubic(code), at_mixer);
        return stage(if_small(code), if_cubic(code), at_if);
    endfunction

    function automatic real gain_db(input integer code, input real emf);
        return 20.0 * $log10(if_amplitude(code, emf) / emf);
    endfunction

    function automatic real common_mode(input integer code);
        return common_mode_low + (common_mode_high - common_mode_low) * (code - low_code) / (high_code - low_code);
    endfunction

    // input third-order intercept as source emf amplitude, from the cascaded cubics
    function automatic real iip3_emf(input integer code);
        real lna, mixer, sum;
        lna = lna_small(code);
        mixer = mixer_small(code);
        sum = lna_cubic + mixer_cubic(code) * lna * lna + if_cubic(code) * lna * lna * mixer * mixer;
        return 1.0 / $sqrt(sum < 0.0 ? -sum : sum);
    endfunction

    // characterisation file
    localparam integer ENTRIES = 128;
    integer file, count, entries, index;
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
        low_code = $rtoi(need("low_code"));
        high_code = $rtoi(need("high_code"));
        for (index = 0; index < 16; index = index + 1) begin
            mixer_current[index] = need($sformatf("mixer_current_%0d", index));
            if_current[index] = need($sformatf("if_current_%0d", index));
        end

        lna_cubic = cubic(need("emf_low"), need("lna_mid"), need("emf_high"), need("lna_high"));
        lna_gain = need("lna_mid") / (1.0 - lna_cubic * need("emf_low") ** 2);
        mixer_cubic_low = cubic(need("input_low"), need("mixer_low"), need("input_low_high"), need("mixer_low_high"));
        mixer_cubic_high = cubic(need("input_mid"), need("mixer_mid"), need("input_high"), need("mixer_high"));
        mixer_gain = need("mixer_mid") / (1.0 - mixer_cubic_high * need("input_mid") ** 2);
        if_cubic_low = cubic(need("mix_low"), need("if_low"), need("mix_low_high"), need("if_low_high"));
        if_cubic_high = cubic(need("mix_mid"), need("if_mid"), need("mix_high"), need("if_high"));
        if_gain = need("if_mid") / (1.0 - if_cubic_high * need("mix_mid") ** 2);

        // exponents from the small-signal gains at the two codes
        mixer_exponent = $ln(mixer_gain / (need("mixer_low") / (1.0 - mixer_cubic_low * need("input_low") ** 2)))
                       / $ln(mixer_current[high_code] / mixer_current[low_code]);
        if_exponent = $ln(if_gain / (need("if_low") / (1.0 - if_cubic_low * need("mix_low") ** 2)))
                    / $ln(if_current[high_code] / if_current[low_code]);

        common_mode_low = need("common_mode_low");
        common_mode_high = need("common_mode_mid");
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
