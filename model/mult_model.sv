// ----------------------------------------------------------------------------------------------------
// mult_model.sv: multiplier, cubic template gain, input pole and delay
// ----------------------------------------------------------------------------------------------------
`timescale 1ps / 1ps

module mult_model #(
    parameter int SAMPLES = 8192
) (
    input  real g1_s_per_v,
    input  real g3_s_per_v3,
    input  real pole_hz,
    input  real delay_s,
    input  real sample_s,
    input  int  span_samples,
    input  real x [SAMPLES],
    input  real v [SAMPLES],
    output real i_f [SAMPLES]
);

    localparam real PI = 3.14159265358979323846;

    // The received pulse reaches the triodes delay_s late and through one pole,
    // v_f += (v(t - delay_s) - v_f) (1 - exp(-2 pi pole sample)), and meets the template there:
    // i = G(x) v_f with G(x) = g1 x + g3 x^3. Called once a bit, after the template.

    function automatic void evaluate();
        real alpha, lag, fraction, delayed, filtered, gain;
        int  whole, index;
        alpha    = 1.0 - $exp(-2.0 * PI * pole_hz * sample_s);
        lag      = delay_s / sample_s;
        whole    = int'($floor(lag));
        fraction = lag - whole;
        filtered = 0.0;
        for (int k = 0; k < span_samples; k++) begin
            index    = k - whole;
            delayed  = (index >= 0 && index < span_samples ? v[index] : 0.0) * (1.0 - fraction)
                     + (index - 1 >= 0 && index - 1 < span_samples ? v[index - 1] : 0.0) * fraction;
            filtered += (delayed - filtered) * alpha;
            gain     = g1_s_per_v * x[k] + g3_s_per_v3 * x[k] * x[k] * x[k];
            i_f[k]   = gain * filtered;
        end
    endfunction

endmodule
