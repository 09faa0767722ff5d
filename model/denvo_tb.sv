// Self-checking bench that sends the 101100 frame through the receiver model.
`timescale 1ns / 1ps

module denvo_tb;

    // FRAME
    // Times count 10 ns steps from each frame's own start, as in bench/rx_chain.inc.
    localparam real step_s = 10e-9;
    localparam int frame_steps = 6700;
    localparam int reset_steps = 100;
    localparam int frame_start = 200;
    localparam int bit_steps = 800;
    localparam int pattern_bits = 6;
    localparam bit [pattern_bits - 1:0] pattern = 6'b101100;

    // PARAMETERS
    localparam int parameter_count = 15;
    string names[parameter_count];
    real values[parameter_count];
    bit found[parameter_count];

    real detector_power_dbm;
    real detector_step_v;
    real detector_exponent;
    real detector_pole_hz;
    real amplifier_gain;
    real amplifier_low_hz;
    real amplifier_high_hz;
    real amplifier_rest_v;
    real amplifier_top_v;
    real amplifier_bottom_v;
    real comparator_rise_v;
    real comparator_fall_v;
    real comparator_rise_delay_s;
    real comparator_fall_delay_s;
    real noise_density_v_rthz;

    // RUN OPTIONS
    string parameter_file;
    real power_dbm = -50.0;
    int frames = 1;
    longint unsigned seed = 1;
    bit noise_on = 1'b0;

    // RECEIVER
    logic clk = 1'b0;
    logic rst = 1'b1;
    real power_w = 0.0;
    real noise_v = 0.0;
    logic data;
    real out_v;

    always #(step_s * 0.5e9) clk = ~clk;

    denvo_rx #(.step_s(step_s)) receiver (
        .clk(clk),
        .rst(rst),
        .power_w(power_w),
        .noise_v(noise_v),
        .detector_power_dbm(detector_power_dbm),
        .detector_step_v(detector_step_v),
        .detector_exponent(detector_exponent),
        .detector_pole_hz(detector_pole_hz),
        .amplifier_gain(amplifier_gain),
        .amplifier_low_hz(amplifier_low_hz),
        .amplifier_high_hz(amplifier_high_hz),
        .amplifier_rest_v(amplifier_rest_v),
        .amplifier_top_v(amplifier_top_v),
        .amplifier_bottom_v(amplifier_bottom_v),
        .comparator_rise_v(comparator_rise_v),
        .comparator_fall_v(comparator_fall_v),
        .comparator_rise_delay_s(comparator_rise_delay_s),
        .comparator_fall_delay_s(comparator_fall_delay_s),
        .data(data),
        .out_v(out_v)
    );

    // INPUT CHECKS

    task automatic fail(input string message);
        $display("error: %s", message);
        $fatal(1);
    endtask

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Codes rather than escapes, since Icarus reads "\r" as the letter r
    function automatic bit is_blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
    endfunction

    // A decimal number in C's form, such as -0.7e-3; no inf, nan or unit suffix.
    function automatic bit is_number(input string text);
        int i;
        int digits;
        i = 0;
        digits = 0;
        if (text.len() == 0)
            return 0;
        if (text[0] == "+" || text[0] == "-")
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_count(input string text);
        if (text.len() == 0 || text.len() > 18)
            return 0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i]))
                return 0;
        return 1;
    endfunction

    function automatic longint unsigned count_of(input string text);
        longint unsigned value;
        byte digit;
        value = 0;
        for (int i = 0; i < text.len(); i++) begin
            digit = text[i] - "0";
            value = value * 10 + longint'(digit);
        end
        return value;
    endfunction

    // PARAMETER FILE

    task automatic name_parameters();
        names[0] = "detector_power_dbm";
        names[1] = "detector_step_v";
        names[2] = "detector_exponent";
        names[3] = "detector_pole_hz";
        names[4] = "amplifier_gain";
        names[5] = "amplifier_low_hz";
        names[6] = "amplifier_high_hz";
        names[7] = "amplifier_rest_v";
        names[8] = "amplifier_top_v";
        names[9] = "amplifier_bottom_v";
        names[10] = "comparator_rise_v";
        names[11] = "comparator_fall_v";
        names[12] = "comparator_rise_delay_s";
        names[13] = "comparator_fall_delay_s";
        names[14] = "noise_density_v_rthz";
    endtask

    task automatic read_parameters(input string path);
        int file;
        int number;
        int count;
        int first;
        int i;
        int index;
        string line;
        string word;
        string name;
        string value;

        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open the parameter file '", path, "'"});
        number = 0;
        line = "";
        while ($fgets(line, file) != 0) begin
            number++;

            // WORDS
            count = 0;
            i = 0;
            while (i < line.len()) begin
                while (i < line.len() && is_blank(line[i]))
                    i++;
                if (i < line.len()) begin
                    first = i;
                    while (i < line.len() && !is_blank(line[i]))
                        i++;
                    word = line.substr(first, i - 1);
                    if (count == 0)
                        name = word;
                    else if (count == 1)
                        value = word;
                    count++;
                end
            end
            if (count == 0 || name[0] == "#")
                continue;
            if (count != 2)
                fail($sformatf("%s line %0d: expected a name and a value, found %0d words", path, number, count));

            // NAME AND VALUE
            index = -1;
            for (int k = 0; k < parameter_count; k++)
                if (names[k] == name)
                    index = k;
            if (index < 0)
                fail($sformatf("%s line %0d: unknown parameter '%s'", path, number, name));
            if (found[index])
                fail($sformatf("%s line %0d: '%s' is given twice", path, number, name));
            if (!is_number(value))
                fail($sformatf("%s line %0d: '%s' of %s is not a number", path, number, value, name));
            values[index] = value.atoreal();
            found[index] = 1'b1;
        end
        $fclose(file);

        for (int k = 0; k < parameter_count; k++)
            if (!found[k])
                fail($sformatf("%s gives no %s", path, names[k]));
    endtask

    task automatic apply_parameters();
        detector_power_dbm = values[0];
        detector_step_v = values[1];
        detector_exponent = values[2];
        detector_pole_hz = values[3];
        amplifier_gain = values[4];
        amplifier_low_hz = values[5];
        amplifier_high_hz = values[6];
        amplifier_rest_v = values[7];
        amplifier_top_v = values[8];
        amplifier_bottom_v = values[9];
        comparator_rise_v = values[10];
        comparator_fall_v = values[11];
        comparator_rise_delay_s = values[12];
        comparator_fall_delay_s = values[13];
        noise_density_v_rthz = values[14];

        // RANGES
        if (detector_exponent <= 0.0)
            fail("detector_exponent must be positive");
        if (detector_pole_hz <= 0.0 || amplifier_low_hz <= 0.0 || amplifier_high_hz <= 0.0)
            fail("detector_pole_hz, amplifier_low_hz and amplifier_high_hz must be positive");
        if (amplifier_low_hz >= amplifier_high_hz)
            fail("amplifier_low_hz must lie below amplifier_high_hz");
        if (!(amplifier_bottom_v <= amplifier_rest_v && amplifier_rest_v <= amplifier_top_v))
            fail("amplifier_rest_v must lie within amplifier_bottom_v and amplifier_top_v");
        if (comparator_fall_v >= comparator_rise_v)
            fail("comparator_fall_v must lie below comparator_rise_v");
        if (comparator_rise_delay_s < 0.0 || comparator_fall_delay_s < 0.0)
            fail("the comparator's delays must not be negative");
        if (noise_density_v_rthz < 0.0)
            fail("noise_density_v_rthz must not be negative");
    endtask

    task automatic read_options();
        string text;
        if (!$value$plusargs("params=%s", text))
            fail("no parameter file, give +params=FILE");
        parameter_file = text;
        if ($value$plusargs("power_dbm=%s", text)) begin
            if (!is_number(text))
                fail({"+power_dbm='", text, "' is not a number"});
            power_dbm = text.atoreal();
        end
        if ($value$plusargs("frames=%s", text)) begin
            if (!is_count(text) || text.len() > 9 || count_of(text) == 0)
                fail({"+frames='", text, "' is not a positive count"});
            frames = int'(count_of(text));
        end
        if ($value$plusargs("seed=%s", text)) begin
            if (!is_count(text))
                fail({"+seed='", text, "' is not a whole number"});
            seed = count_of(text);
        end
        if ($value$plusargs("noise=%s", text)) begin
            if (text != "0" && text != "1")
                fail({"+noise='", text, "' is neither 0 nor 1"});
            noise_on = text == "1";
        end
    endtask

    // NOISE
    // xorshift64* seeded through splitmix64, and Box-Muller, so that every
    // simulator draws the same samples for a seed.
    longint unsigned state;
    bit has_spare = 1'b0;
    real spare;

    task automatic seed_noise(input longint unsigned value);
        longint unsigned mixed;
        mixed = value + 64'h9E3779B97F4A7C15;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        state = mixed == 0 ? 64'h9E3779B97F4A7C15 : mixed;
        has_spare = 1'b0;
    endtask

    function automatic real uniform();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return real'((state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
    endfunction

    // One sample, leaving the second of the pair in spare
    function automatic real gaussian();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(1.0 - uniform()));
        angle = 2.0 * 3.14159265358979323846 * uniform();
        spare = radius * $sin(angle);
        has_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    // FRAME INPUTS

    // Bit k of the pattern, counted from 1 as in the transistor benches
    function automatic bit sent(input int k);
        return pattern[pattern_bits - k];
    endfunction

    // MAIN
    // Icarus reads every real through VPI, so the step loop touches reals and
    // calls functions only where it must.
    initial begin : main
        real carrier_w;
        real sigma_v;
        int first_one;
        int bit_errors;
        int rising_edges;
        real first_amplitude;
        real amplitude_sum;
        int boundary;
        int index;
        bit level;

        // Reading, as measure::read_bits does it
        bit idle_error;
        bit closing_error;
        bit edge_found;
        bit previous;
        int start;
        int sample;
        int read_count;
        int wrong;
        int errors;
        int edges;

        // Swing, as measure::swing does it
        int high_from;
        int high_to;
        int rest_from;
        int rest_to;
        real high_sum;
        real rest_sum;
        real amplitude;

        name_parameters();
        read_options();
        read_parameters(parameter_file);
        apply_parameters();
        seed_noise(seed);

        carrier_w = 1e-3 * $pow(10.0, power_dbm / 10.0);
        sigma_v = noise_density_v_rthz * $sqrt(1.0 / (2.0 * step_s));
        for (int k = pattern_bits; k >= 1; k--)
            if (sent(k))
                first_one = k;
        rest_from = frame_start;
        rest_to = frame_start + bit_steps;
        high_from = frame_start + first_one * bit_steps + bit_steps / 4;
        high_to = frame_start + first_one * bit_steps + 3 * bit_steps / 4;
        bit_errors = 0;
        rising_edges = 0;
        first_amplitude = 0.0;
        amplitude_sum = 0.0;

        for (int frame = 0; frame < frames; frame++) begin
            idle_error = 1'b0;
            closing_error = 1'b0;
            edge_found = 1'b0;
            previous = 1'b0;
            start = 0;
            sample = 0;
            read_count = 0;
            wrong = 0;
            edges = 0;
            high_sum = 0.0;
            rest_sum = 0.0;
            boundary = frame_start;
            index = 0;

            rst = 1'b1;
            power_w = 0.0;
            for (int n = 0; n < frame_steps; n++) begin
                // INPUTS
                if (n == reset_steps)
                    rst = 1'b0;
                if (n == boundary) begin
                    power_w = index >= 1 && index <= pattern_bits && sent(index) ? carrier_w : 0.0;
                    boundary += bit_steps;
                    index++;
                end
                // Noise starts with the release of rst. A sample caught by the reset
                // would stay on the high-pass state as an offset for the whole
                // frame, which the steady-state part never carries.
                if (noise_on && !rst) begin
                    if (has_spare) begin
                        noise_v = sigma_v * spare;
                        has_spare = 1'b0;
                    end else begin
                        noise_v = sigma_v * gaussian();
                    end
                end else if (rst) begin
                    noise_v = 0.0;
                end

                @(negedge clk);
                level = data;

                // BITS
                // Data is a step at the sample where it changes, so an edge is the
                // first sample at 1 after one at 0.
                if (n >= frame_start && n <= frame_start + bit_steps && level)
                    idle_error = 1'b1;
                // Counted a frame at a time and added up after the frame. A count
                // kept across frames here read 0 in a -O2 build of Verilator 5.046.
                if (level && !previous)
                    edges++;
                if (!edge_found) begin
                    if (n > frame_start && level && !previous) begin
                        edge_found = 1'b1;
                        start = n;
                        sample = n + bit_steps / 2;
                    end
                end else if (n == sample && read_count < pattern_bits) begin
                    if (level != sent(read_count + 1))
                        wrong++;
                    read_count++;
                    sample += bit_steps;
                end else if (level && n >= start + pattern_bits * bit_steps
                        && n <= start + (pattern_bits + 1) * bit_steps) begin
                    closing_error = 1'b1;
                end
                previous = level;

                // SWING
                // Trapezoidal means, as for the piecewise-linear transistor records
                if (n >= rest_from && n <= rest_to)
                    rest_sum += n == rest_from || n == rest_to ? 0.5 * out_v : out_v;
                if (n >= high_from && n <= high_to)
                    high_sum += n == high_from || n == high_to ? 0.5 * out_v : out_v;
            end

            // A bit whose sample falls after the record counts as read wrongly.
            if (edge_found)
                errors = idle_error + wrong + (pattern_bits - read_count) + closing_error;
            else
                errors = idle_error + pattern_bits;
            bit_errors += errors;
            rising_edges += edges;

            amplitude = high_sum / (high_to - high_from) - rest_sum / (rest_to - rest_from);
            if (frame == 0)
                first_amplitude = amplitude;
            amplitude_sum += amplitude;
        end

        // FIGURES
        $display("frames = %0d", frames);
        $display("bits = %0d", (pattern_bits + 2) * frames);
        $display("bit_errors = %0d", bit_errors);
        $display("rising_edges = %0d", rising_edges);
        $display("listen_s = %.9e", real'(frames) * (frame_steps - reset_steps) * step_s);
        $display("amplitude_v = %.9e", first_amplitude);
        $display("amplitude_mean_v = %.9e", amplitude_sum / frames);
        $display("result = %s", bit_errors == 0 ? "PASS" : "FAIL");
        $finish(0);
    end

endmodule
