// ----------------------------------------------------------------------------------------------------
// acq_search_tb.sv: kept code for given per-code correlation signs
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each code's four preamble decisions are the preamble itself (score 4), its inverse (score 0), or a
// stuck one (score 2), as +CODE_SCORES=<8 digits> gives them, code 0 first.

module acq_search_tb;

    localparam logic [31:0] PREAMBLE = 32'b1001_0110_0101_1010_0011_1100_0110_1001;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       dout = 1'b0;
    logic [2:0] code;
    logic       locked;

    acq_search #(.PREAMBLE(PREAMBLE)) dut (.clk(clk), .rst_n(rst_n), .dout(dout), .code(code), .locked(locked));

    always #10 clk = ~clk;

    string scores;
    int    expected;

    initial begin
        if (!$value$plusargs("CODE_SCORES=%s", scores) || scores.len() != 8 || !$value$plusargs("EXPECTED=%d", expected)) begin
            $display("error: give +CODE_SCORES=<8 digits of 0, 2 or 4> and +EXPECTED=<code>");
            $finish;
        end
        #15 rst_n = 1'b1;
        for (int bit_index = 0; bit_index < 32; bit_index++) begin
            // dout is set in the high phase and sampled on the falling edge
            @(posedge clk);
            #2;
            case (scores[bit_index / 4])
                "4": dout = PREAMBLE[31 - bit_index];
                "0": dout = ~PREAMBLE[31 - bit_index];
                default: dout = 1'b1;
            endcase
        end
        @(posedge clk);
        #2;
        if (locked !== 1'b1 || code !== 3'(expected))
            $display("FAIL scores %s: locked %b code %0d, expected %0d", scores, locked, code, expected);
        else
            $display("PASS scores %s: code %0d", scores, code);
        $finish;
    end

endmodule
