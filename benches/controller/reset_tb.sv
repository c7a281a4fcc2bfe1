// Tracker reset test
`timescale 1ns/1ps

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic       early   = 1'b0;
    logic       freeze  = 1'b0;
    logic [7:0] code;
    logic       inj_en;
    logic       hold;
    logic [1:0] tap_sel;
    logic       lock;

    logic [12:0] outputs;
    logic [12:0] unknown_seen = '0;

    freq_tracker dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .early   (early),
        .freeze  (freeze),
        .code    (code),
        .inj_en  (inj_en),
        .hold    (hold),
        .tap_sel (tap_sel),
        .lock    (lock)
    );

    always #20 ref_clk = ~ref_clk;

    assign outputs = {code, inj_en, hold, tap_sel, lock};

    // Record unknown output bits at one moment
    task automatic look(input string moment);
        logic [12:0] unknown;
        for (int index = 0; index < 13; index++)
            unknown[index] = (outputs[index] !== 1'b0) && (outputs[index] !== 1'b1);
        unknown_seen |= unknown;
        $display("reset test: %-34s code %b inj_en %b hold %b tap_sel %b lock %b, %0d unknown bits",
                 moment, code, inj_en, hold, tap_sel, lock, $countones(unknown));
    endtask

    initial begin
        // Assert reset between clock edges, from the unknown power-up state
        #5 rst_n = 1'b0;
        #1 look("1 ns after reset asserts");

        // Hold reset for four cycles
        repeat (4) @(negedge ref_clk);
        #1 look("after four cycles in reset");

        // Release while the clock is high
        @(posedge ref_clk);
        #10 rst_n = 1'b1;
        #1 look("1 ns after release");
        @(negedge ref_clk);
        #1 look("after the first falling edge");
        @(posedge ref_clk);
        #1 look("after the first rising edge");
        repeat (8) @(negedge ref_clk);
        #1 look("eight cycles after release");

        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
