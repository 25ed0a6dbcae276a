// ----------------------------------------------------------------------------------------------------
// integ_model.sv: integrator over the window, with growth and residue
// ----------------------------------------------------------------------------------------------------
`timescale 1ps / 1ps

module integ_model #(
    parameter int SAMPLES = 8192
) (
    input  logic       strobe,
    input  logic [2:0] code,
    input  int         reference_code,
    input  real        step_s,
    input  real        sample_s,
    input  real        span_start_s,
    input  int         span_samples,
    input  real        window_open_s,
    input  real        strobe_s,
    input  real        growth_per_s,
    input  real        capacitance_f,
    input  real        az_residue,
    input  real        offset_v,
    input  real        i_f [SAMPLES],
    output real        corr
);

    real v_strobe;
    real corr_previous_bit;

    initial begin
        v_strobe          = 0.0;
        corr_previous_bit = 0.0;
        corr              = 0.0;
    end

    // dv/dt = growth v + i_f / C from 0 at the opening. Each sample's current is held for sample_s,
    // so the update is exact; samples cut by the window's edges count for their share only. Called
    // once a bit, just before the strobe.

    function automatic void evaluate();
        real shift_s, open_s, close_s, start_s, held_s, growth, full_growth;
        shift_s     = (real'(code) - reference_code) * step_s;
        open_s      = window_open_s + shift_s;
        close_s     = strobe_s + shift_s;
        full_growth = $exp(growth_per_s * sample_s);
        v_strobe    = 0.0;
        for (int k = 0; k < span_samples; k++) begin
            start_s = span_start_s + k * sample_s;
            if (start_s >= open_s && start_s + sample_s <= close_s) begin
                held_s = sample_s;
                growth = full_growth;
            end else begin
                held_s = (start_s + sample_s < close_s ? start_s + sample_s : close_s) - (start_s > open_s ? start_s : open_s);
                growth = held_s > 0.0 ? $exp(growth_per_s * held_s) : 1.0;
            end
            if (held_s > 0.0) begin
                if (growth_per_s == 0.0)
                    v_strobe += i_f[k] * held_s / capacitance_f;
                else
                    v_strobe = v_strobe * growth + i_f[k] / capacitance_f * (growth - 1.0) / growth_per_s;
            end
        end
        corr = v_strobe + offset_v + az_residue * corr_previous_bit;
    endfunction

    always @(posedge strobe) corr_previous_bit <= corr;

endmodule
