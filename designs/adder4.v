// A 4-bit adder with carry, written for brinkliberty's mapping tests
module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out
);
    assign {carry_out, sum} = a + b + carry_in;
endmodule
