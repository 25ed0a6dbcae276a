// ----------------------------------------------------------------------------------------------------
// dolir_model.sv: real-number channel with the acquisition search
// ----------------------------------------------------------------------------------------------------
`timescale 1ps / 1ps

module dolir_model;

    localparam int SAMPLES  = 4096;
    localparam int TABLE    = 4096;
    localparam int CODES    = 8;
    localparam int HALF_PS  = 10000;

    localparam string NAMES [17] = '{
        "sample_s", "g1_s_per_v", "g3_s_per_v3", "pole_hz", "delay_s", "capacitance_f", "growth_per_s",
        "window_open_s", "strobe_s", "az_residue", "offset_v", "comp_offset_v", "noise_v",
        "step_s", "reference_code", "template_start_s", "centre_s"
    };

    // ------------------------------------------------------------------------------------------------
    // Parameters and signals
    // ------------------------------------------------------------------------------------------------

    real values [string];

    real sample_s, g1_s_per_v, g3_s_per_v3, pole_hz, delay_s, capacitance_f, growth_per_s;
    real window_open_s, strobe_s, az_residue, offset_v, comp_offset_v, step_s, template_start_s;
    int  reference_code;

    real template_v [TABLE];
    int  template_samples;
    real span_start_s;
    int  span_samples;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic       strobe = 1'b0;
    logic [2:0] code   = '0;
    logic [2:0] search_code;
    logic       locked;
    logic       dout;
    real        received [SAMPLES];
    logic [63:0] words [SAMPLES];
    real        x [SAMPLES];
    real        i_f [SAMPLES];
    real        corr;
    real        noise_n = 0.0;

    // ------------------------------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------------------------------

    tgen_model #(.SAMPLES(SAMPLES), .TABLE(TABLE)) tgen (
        .code, .reference_code, .step_s, .sample_s, .span_start_s, .span_samples,
        .template_start_s, .template_samples, .template_v, .x
    );

    mult_model #(.SAMPLES(SAMPLES)) mult (
        .g1_s_per_v, .g3_s_per_v3, .pole_hz, .delay_s, .sample_s, .span_samples, .x, .v(received), .i_f
    );

    integ_model #(.SAMPLES(SAMPLES)) integ (
        .strobe, .code, .reference_code, .step_s, .sample_s, .span_start_s, .span_samples,
        .window_open_s, .strobe_s, .growth_per_s, .capacitance_f, .az_residue, .offset_v, .i_f, .corr
    );

    comp_model comp (.strobe, .corr, .comp_offset_v, .noise_n, .dout);

    acq_search search (.clk, .rst_n, .dout, .code(search_code), .locked);

    // ------------------------------------------------------------------------------------------------
    // Text helpers
    // ------------------------------------------------------------------------------------------------

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string trim(string text);
        int first = 0, last = text.len() - 1;
        while (first <= last && is_space(text.getc(first))) first++;
        while (last >= first && is_space(text.getc(last))) last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    // a line without its comment and surrounding blanks
    function automatic string content(string line);
        for (int index = 0; index < line.len(); index++)
            if (line.getc(index) == "#") return trim(index == 0 ? "" : line.substr(0, index - 1));
        return trim(line);
    endfunction

    // [+-]digits[.digits][e[+-]digits], at least one digit before the exponent
    function automatic bit is_number(string text, int first, int last);
        int  position = first, digits = 0;
        byte character;
        if (position <= last && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
        while (position <= last && is_digit(text.getc(position))) begin position++; digits++; end
        if (position <= last && text.getc(position) == ".") begin
            position++;
            while (position <= last && is_digit(text.getc(position))) begin position++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (position <= last) begin
            character = text.getc(position);
            if (character != "e" && character != "E") return 1'b0;
            position++;
            if (position <= last && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
            digits = 0;
            while (position <= last && is_digit(text.getc(position))) begin position++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return position == last + 1;
    endfunction

    function automatic real number(string text, string where);
        if (!is_number(text, 0, text.len() - 1)) $fatal(1, "dolir_model: %s: '%s' is not a number", where, text);
        return text.atoreal();
    endfunction

    function automatic int whole(string text, string what, int largest);
        for (int index = 0; index < text.len(); index++)
            if (!is_digit(text.getc(index))) $fatal(1, "dolir_model: %s=%s is not a whole number", what, text);
        if (text.len() == 0 || text.len() > 9 || text.atoi() > largest) $fatal(1, "dolir_model: %s=%s is out of range", what, text);
        return text.atoi();
    endfunction

    // Received samples of one line into received[]; the count, or -1 for a token that is no number.
    // Most samples are exactly 0, which is taken without a conversion.
    function automatic int split_received(string line);
        int    count = 0, position = 0, first, length = line.len();
        string token;
        while (1) begin
            while (position < length && is_space(line.getc(position))) position++;
            if (position >= length) break;
            first = position;
            while (position < length && !is_space(line.getc(position))) position++;
            if (count < SAMPLES) begin
                if (position == first + 1 && line.getc(first) == "0") begin
                    received[count] = 0.0;
                end else begin
                    token = line.substr(first, position - 1);
                    if (!is_number(token, 0, token.len() - 1)) return -1;
                    received[count] = token.atoreal();
                end
            end
            count++;
        end
        return count;
    endfunction

    // ------------------------------------------------------------------------------------------------
    // Files
    // ------------------------------------------------------------------------------------------------

    // Samples of the next bit into received[]: one text line, or with +binary the bit's first sample
    // that is not 0 and their count (two big-endian 32-bit words) and that many big-endian doubles,
    // the span's other samples being 0. 0 at the end of the file.
    function automatic bit read_bit(int handle, bit binary, string path, int bit_index);
        string       line;
        int          count, first, length;
        logic [63:0] header [1];
        if (binary) begin
            count = $fread(header, handle, 0, 1);
            if (count == 0) return 1'b0;
            first  = int'(header[0][63:32]);
            length = int'(header[0][31:0]);
            if (count != 8 || first < 0 || length < 0 || first + length > span_samples)
                $fatal(1, "dolir_model: %s: bit %0d: its samples lie outside the span of %0d", path, bit_index, span_samples);
            if (length > 0 && $fread(words, handle, first, length) != 8 * length)
                $fatal(1, "dolir_model: %s: bit %0d has fewer samples than its count of %0d", path, bit_index, length);
            for (int index = 0; index < span_samples; index++)
                received[index] = index >= first && index < first + length ? $bitstoreal(words[index]) : 0.0;
            return 1'b1;
        end
        if ($fgets(line, handle) == 0) return 1'b0;
        count = split_received(line);
        if (count < 0) $fatal(1, "dolir_model: %s: bit %0d: a sample is not a number", path, bit_index);
        if (count != span_samples)
            $fatal(1, "dolir_model: %s: bit %0d has %0d samples, the span has %0d", path, bit_index, count, span_samples);
        return 1'b1;
    endfunction


    function automatic int open_file(string path, string mode, string what);
        int handle = $fopen(path, mode);
        if (handle == 0) $fatal(1, "dolir_model: can't open the %s file %s", what, path);
        return handle;
    endfunction

    task automatic read_parameters(string path);
        int    handle = open_file(path, "r", "parameter");
        int    equals, line_number = 0;
        string line, name, text;
        bit    known;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            line = content(line);
            if (line.len() == 0) continue;
            equals = -1;
            for (int index = line.len() - 1; index >= 0; index--) if (line.getc(index) == "=") equals = index;
            if (equals <= 0) $fatal(1, "dolir_model: %s:%0d: not 'name = value'", path, line_number);
            name = trim(line.substr(0, equals - 1));
            text = equals == line.len() - 1 ? "" : trim(line.substr(equals + 1, line.len() - 1));
            if (name == "template" && text == "") break;
            known = 1'b0;
            foreach (NAMES[index]) if (NAMES[index] == name) known = 1'b1;
            if (!known) $fatal(1, "dolir_model: %s:%0d: unknown parameter %s", path, line_number, name);
            if (values.exists(name)) $fatal(1, "dolir_model: %s:%0d: %s given twice", path, line_number, name);
            values[name] = number(text, $sformatf("%s:%0d", path, line_number));
        end
        $fclose(handle);
        foreach (NAMES[index])
            if (!values.exists(NAMES[index])) $fatal(1, "dolir_model: %s: parameter %s is missing", path, NAMES[index]);

        sample_s         = values["sample_s"];
        g1_s_per_v       = values["g1_s_per_v"];
        g3_s_per_v3      = values["g3_s_per_v3"];
        pole_hz          = values["pole_hz"];
        delay_s          = values["delay_s"];
        capacitance_f    = values["capacitance_f"];
        growth_per_s     = values["growth_per_s"];
        window_open_s    = values["window_open_s"];
        strobe_s         = values["strobe_s"];
        az_residue       = values["az_residue"];
        offset_v         = values["offset_v"];
        comp_offset_v    = values["comp_offset_v"];
        step_s           = values["step_s"];
        template_start_s = values["template_start_s"];
        reference_code   = int'(values["reference_code"]);

        if (real'(reference_code) != values["reference_code"] || reference_code < 0 || reference_code >= CODES)
            $fatal(1, "dolir_model: %s: reference_code must be a code from 0 to 7", path);
        if (sample_s <= 0.0 || capacitance_f <= 0.0 || pole_hz <= 0.0)
            $fatal(1, "dolir_model: %s: sample_s, capacitance_f and pole_hz must be positive", path);
        if (strobe_s <= window_open_s)
            $fatal(1, "dolir_model: %s: strobe_s must follow window_open_s", path);
    endtask

    task automatic read_template(string path);
        int    handle = open_file(path, "r", "template");
        int    line_number = 0;
        string line;
        template_samples = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            line = content(line);
            if (line.len() == 0) continue;
            if (template_samples == TABLE) $fatal(1, "dolir_model: %s: more than %0d samples", path, TABLE);
            template_v[template_samples] = number(line, $sformatf("%s:%0d", path, line_number));
            template_samples++;
        end
        $fclose(handle);
        if (template_samples < 2) $fatal(1, "dolir_model: %s: the template needs two samples or more", path);
    endtask

    function automatic int strobe_ps(int bit_code);
        return int'((strobe_s + (bit_code - reference_code) * step_s) * 1e12);
    endfunction

    // Span over the window and the template of every code. dolir/model.py's span() does the same
    // arithmetic in the same order, so both count the same samples.
    task automatic set_span();
        real low_s, high_s, template_end_s, first_s, last_s;
        low_s          = (0 - reference_code) * step_s;
        high_s         = (CODES - 1 - reference_code) * step_s;
        template_end_s = template_start_s + (template_samples - 1) * sample_s;
        first_s        = (window_open_s < template_start_s ? window_open_s : template_start_s) + (low_s < high_s ? low_s : high_s);
        last_s         = (strobe_s > template_end_s ? strobe_s : template_end_s) + (low_s > high_s ? low_s : high_s);
        span_start_s   = first_s;
        span_samples   = int'($ceil((last_s - first_s) / sample_s - 1e-6)) + 1;
        if (span_samples > SAMPLES) $fatal(1, "dolir_model: the span needs %0d samples, more than %0d", span_samples, SAMPLES);
        for (int index = 0; index < CODES; index++)
            if (strobe_ps(index) <= 0 || strobe_ps(index) >= HALF_PS)
                $fatal(1, "dolir_model: the strobe of code %0d is outside the clock's high phase", index);
    endtask

    // ------------------------------------------------------------------------------------------------
    // Bits
    // ------------------------------------------------------------------------------------------------

    initial begin
        string params_path, template_path, received_path, noise_path, output_path, codes_path, line, text;
        int    received_file, noise_file, output_file, codes_file, warmup, fixed_code, delay_ps, bit_index;
        bit    binary;
        logic  bit_locked;
        real   bit_corr;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "dolir_model: +params=FILE is missing");
        if (!$value$plusargs("template=%s", template_path)) $fatal(1, "dolir_model: +template=FILE is missing");
        if (!$value$plusargs("received=%s", received_path)) $fatal(1, "dolir_model: +received=FILE is missing");
        if (!$value$plusargs("noise=%s", noise_path)) $fatal(1, "dolir_model: +noise=FILE is missing");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "dolir_model: +output=FILE is missing");
        warmup     = 2;
        fixed_code = -1;
        if ($value$plusargs("warmup=%s", text)) warmup = whole(text, "+warmup", 1 << 30);
        if ($value$plusargs("code=%s", text)) fixed_code = whole(text, "+code", CODES - 1);
        binary     = $test$plusargs("binary");
        codes_file = 0;
        if ($value$plusargs("codes=%s", codes_path)) begin
            if (fixed_code >= 0) $fatal(1, "dolir_model: give +code or +codes, not both");
            codes_file = open_file(codes_path, "r", "code");
        end
        if (warmup == 0 && fixed_code < 0 && codes_file == 0) $fatal(1, "dolir_model: the search needs a warm-up bit for its reset");

        read_parameters(params_path);
        read_template(template_path);
        set_span();
        received_file = open_file(received_path, binary ? "rb" : "r", "received");
        noise_file    = open_file(noise_path, "r", "noise");
        output_file   = open_file(output_path, "w", "output");

        // The search is held in reset for the warm-up bits and released 5 ns before the next
        // rising edge, as in the link bench. The code of a bit is the one at its rising edge.
        rst_n = warmup == 0;
        for (bit_index = 0; read_bit(received_file, binary, received_path, bit_index); bit_index++) begin
            if ($fgets(line, noise_file) == 0) $fatal(1, "dolir_model: %s: no noise for bit %0d", noise_path, bit_index);
            noise_n    = number(trim(line), $sformatf("%s: bit %0d", noise_path, bit_index));
            code       = fixed_code >= 0 ? 3'(fixed_code) : search_code;
            if (codes_file != 0) begin
                if ($fgets(line, codes_file) == 0) $fatal(1, "dolir_model: %s: no code for bit %0d", codes_path, bit_index);
                code = 3'(whole(trim(line), $sformatf("code of bit %0d", bit_index), CODES - 1));
            end
            bit_locked = locked;
            delay_ps   = strobe_ps(32'(code));

            clk = 1'b1;
            tgen.evaluate();
            mult.evaluate();
            #(delay_ps);
            integ.evaluate();
            bit_corr = corr;
            strobe   = 1'b1;
            #(HALF_PS - delay_ps);
            clk    = 1'b0;
            strobe = 1'b0;
            $fwrite(output_file, "%0d %0d %0d %.9e %0d\n", bit_index, code, dout, bit_corr, bit_locked);
            if (bit_index == warmup - 1) begin
                #(HALF_PS / 2);
                rst_n = 1'b1;
                #(HALF_PS / 2);
            end else begin
                #(HALF_PS);
            end
        end

        if (bit_index == 0) $fatal(1, "dolir_model: %s holds no bits", received_path);
        while ($fgets(line, noise_file) != 0)
            if (trim(line) != "") $fatal(1, "dolir_model: %s has more values than %s has bits", noise_path, received_path);
        if (codes_file != 0) begin
            while ($fgets(line, codes_file) != 0)
                if (trim(line) != "") $fatal(1, "dolir_model: %s has more codes than %s has bits", codes_path, received_path);
            $fclose(codes_file);
        end
        $fclose(received_file);
        $fclose(noise_file);
        $fclose(output_file);
        $finish;
    end

endmodule
