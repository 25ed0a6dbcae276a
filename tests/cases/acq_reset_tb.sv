// ----------------------------------------------------------------------------------------------------
// acq_reset_tb.sv: known outputs of the search from reset on
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module acq_reset_tb;

    localparam logic [31:0] PREAMBLE = 32'b1001_0110_0101_1010_0011_1100_0110_1001;

    // Codes 3 to 5 see the preamble and the rest its inverse, so a whole search keeps code 4.
    localparam logic [7:0] ALIGNED   = 8'b0001_1100;
    localparam int         KEPT_CODE = 4;

    // The design's registers start unknown, and so do rst_n and dout.
    logic       clk = 1'b1;
    logic       rst_n;
    logic       dout;
    logic [2:0] code;
    logic       locked;

    acq_search #(.PREAMBLE(PREAMBLE)) dut (.clk(clk), .rst_n(rst_n), .dout(dout), .code(code), .locked(locked));

    always #10 clk = ~clk;

    // ------------------------------------------------------------------------------------------------
    // Output samples, 1 ns after every clock edge once reset has been asserted
    // ------------------------------------------------------------------------------------------------

    logic watching = 1'b0;
    int   samples = 0;
    int   unknown = 0;
    int   misses = 0;

    always @(clk) begin
        #1;
        if (watching) begin
            samples++;
            // Icarus 13 finds a concatenation unknown even when every bit is known, so each output is
            // tested alone.
            if ($isunknown(code) || $isunknown(locked)) begin
                unknown++;
                if (unknown <= 10) $display("unknown output at %0d ns: code %b locked %b", $time, code, locked);
            end
        end
    end

    always @(negedge rst_n) watching = 1'b1;

    // ------------------------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------------------------

    // dout is set 2 ns after the rising edge, as from the comparator, and sampled on the falling edge.
    task automatic send(input logic value);
        @(posedge clk);
        #2;
        dout = value;
    endtask

    task automatic send_preamble(input int bits);
        for (int bit_index = 0; bit_index < bits; bit_index++)
            send(ALIGNED[7 - bit_index / 4] ? PREAMBLE[31 - bit_index] : ~PREAMBLE[31 - bit_index]);
    endtask

    // Reset is asserted in the high phase and released in the low phase, so the first preamble bit
    // is the next one sent.
    task automatic pulse_reset(input int cycles);
        @(posedge clk);
        #5;
        rst_n = 1'b0;
        release_reset(cycles);
    endtask

    task automatic release_reset(input int cycles);
        repeat (cycles) @(negedge clk);
        #5;
        rst_n = 1'b1;
    endtask

    task automatic expect_state(input string step, input logic [2:0] want_code, input logic want_locked);
        if (code !== want_code || locked !== want_locked) begin
            misses++;
            $display("%s: code %b locked %b, expected %0d and %b", step, code, locked, want_code, want_locked);
        end
    endtask

    initial begin
        // power-up with dout toggling and rst_n unknown
        for (int cycle = 0; cycle < 4; cycle++) send(cycle[0]);
        pulse_reset(3);
        expect_state("after power-up reset", 3'd0, 1'b0);

        send_preamble(32);
        send(1'b0);
        expect_state("whole search after power-up", 3'(KEPT_CODE), 1'b1);

        // one unknown comparator decision after lock
        send(1'bx);
        send(1'b1);
        send(1'b0);
        expect_state("unknown bit after lock", 3'(KEPT_CODE), 1'b1);

        // reset in the middle of a search
        pulse_reset(2);
        send_preamble(13);
        @(posedge clk);
        #5;
        rst_n = 1'b0;
        #1;
        expect_state("reset after 13 bits", 3'd0, 1'b0);
        release_reset(1);

        send_preamble(32);
        expect_state("31 bits after restart", 3'd7, 1'b0);
        send(1'b0);
        expect_state("whole search after restart", 3'(KEPT_CODE), 1'b1);

        repeat (4) send(1'b1);
        $display("x_outputs %0d samples %0d state_misses %0d", unknown, samples, misses);
        $finish;
    end

endmodule
