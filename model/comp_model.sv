// ----------------------------------------------------------------------------------------------------
// comp_model.sv: comparator, decision at the strobe
// ----------------------------------------------------------------------------------------------------
`timescale 1ps / 1ps

module comp_model (
    input  logic strobe,
    input  real  corr,
    input  real  comp_offset_v,
    input  real  noise_n,
    output logic dout
);

    initial dout = 1'b0;

    always @(posedge strobe) dout <= corr + comp_offset_v + noise_n > 0.0;

endmodule
