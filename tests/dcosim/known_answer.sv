// d_cosim known-answer design
`timescale 1ns/1ps

module dcosim_known_answer (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       data,
    input  logic [1:0] select,
    output logic [3:0] count,
    output logic [3:0] shift,
    output logic [1:0] echo
);

    // Count rising edges
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;
    end

    // Shift data in on falling edges
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n)
            shift <= 4'd0;
        else
            shift <= {shift[2:0], data};
    end

    assign echo = select;

endmodule
