// ----------------------------------------------------------------------------------------------------
// acq_search.sv: preamble acquisition search over the delay code
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module acq_search #(
    parameter logic [31:0] PREAMBLE = 32'b1001_0110_0101_1010_0011_1100_0110_1001
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic [2:0] code,
    output logic       locked
);

    // Preamble bit k is PREAMBLE[31 - k], so the constant reads in time order.

    localparam int CODES = 8;

    logic [4:0] bit_count;
    logic [2:0] score;
    logic [2:0] scores [CODES];
    logic [2:0] best_if_agree, best_if_not;

    wire expected = PREAMBLE[5'd31 - bit_count];
    wire agree    = (dout == expected);
    wire last_bit = (bit_count[1:0] == 2'd3);

    // ------------------------------------------------------------------------------------------------
    // Scoring, one code every four preamble bits
    // ------------------------------------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_count <= '0;
            score     <= '0;
            code      <= '0;
            locked    <= 1'b0;
            for (int index = 0; index < CODES; index++) scores[index] <= '0;
        end else if (!locked) begin
            bit_count <= bit_count + 5'd1;
            if (last_bit) begin
                scores[code] <= score + {2'b00, agree};
                score        <= '0;
                if (code == 3'(CODES - 1)) begin
                    locked <= 1'b1;
                    code   <= agree ? best_if_agree : best_if_not;
                end else begin
                    code <= code + 3'd1;
                end
            end else begin
                score <= score + {2'b00, agree};
            end
        end
    end

    // ------------------------------------------------------------------------------------------------
    // Centre of the longest run of top-scoring codes
    // ------------------------------------------------------------------------------------------------

    // The last code's score is still in flight when the choice is made, so the choice is made ahead
    // for both values of the last bit, from registers only, and dout merely selects one. This keeps
    // the path from dout to code a few gates long. An even run has two middle codes: the one nearer
    // the bank's end is kept where the run touches code 0 or code 7, and the lower one elsewhere.

    function automatic logic [2:0] centre_of_best_run(input logic [2:0] last_score);
        logic [2:0] final_scores [CODES];
        logic [2:0] top;
        logic [3:0] run_start, run_length, best_start, best_length;

        for (int index = 0; index < CODES - 1; index++) final_scores[index] = scores[index];
        final_scores[CODES - 1] = last_score;

        top = '0;
        for (int index = 0; index < CODES; index++)
            if (final_scores[index] > top) top = final_scores[index];

        run_start   = '0;
        run_length  = '0;
        best_start  = '0;
        best_length = '0;
        for (int index = 0; index < CODES; index++) begin
            if (final_scores[index] == top) begin
                if (run_length == 0) run_start = 4'(index);
                run_length = run_length + 4'd1;
                if (run_length > best_length) begin
                    best_start  = run_start;
                    best_length = run_length;
                end
            end else begin
                run_length = '0;
            end
        end

        if (best_start + best_length == 4'(CODES) && best_start != 0)
            return 3'(best_start + best_length / 2);
        return 3'(best_start + (best_length - 4'd1) / 2);
    endfunction

    always_comb begin
        best_if_agree = centre_of_best_run(score + 3'd1);
        best_if_not   = centre_of_best_run(score);
    end

endmodule
