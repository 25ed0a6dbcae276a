// ----------------------------------------------------------------------------------------------------
// acq_cosim.sv: acq_search with one input and one output vector
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim can reorder the ports of a module, so the search is seen through one vector each way.

module acq_cosim (
    input  logic [2:0] inputs,   // {dout, rst_n, clk}
    output logic [3:0] outputs   // {locked, code[2:0]}
);

    acq_search search (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .dout  (inputs[2]),
        .code  (outputs[2:0]),
        .locked(outputs[3])
    );

endmodule
