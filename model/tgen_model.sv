// ----------------------------------------------------------------------------------------------------
// tgen_model.sv: template generator, sampled template shifted by the code
// ----------------------------------------------------------------------------------------------------
`timescale 1ps / 1ps

module tgen_model #(
    parameter int SAMPLES = 8192,
    parameter int TABLE   = 8192
) (
    input  logic [2:0] code,
    input  int         reference_code,
    input  real        step_s,
    input  real        sample_s,
    input  real        span_start_s,
    input  int         span_samples,
    input  real        template_start_s,
    input  int         template_samples,
    input  real        template_v [TABLE],
    output real        x [SAMPLES]
);

    int shaped_code = -1;

    // x(t) = T_ref(t - (c - reference_code) * step_s), linear between the table's samples, which lie
    // sample_s apart from template_start_s, and 0 outside the table. Called once a bit, at the rising
    // clock edge; x is redrawn only when the code changes.

    function automatic void evaluate();
        real shift_s, position, fraction;
        int  index;
        if (32'(code) == shaped_code) return;
        shaped_code = 32'(code);
        shift_s = (real'(code) - reference_code) * step_s;
        for (int k = 0; k < span_samples; k++) begin
            // a rounding margin keeps the table's own end samples inside
            position = (span_start_s + k * sample_s - shift_s - template_start_s) / sample_s;
            x[k] = 0.0;
            if (position > -1e-6 && position < template_samples - 1 + 1e-6) begin
                index = int'($floor(position));
                if (index < 0) index = 0;
                if (index > template_samples - 2) index = template_samples - 2;
                fraction = position - index;
                x[k] = template_v[index] + fraction * (template_v[index + 1] - template_v[index]);
            end
        end
    endfunction

endmodule
