// Inverted, plain and gated copies of a few inputs, written for brinkliberty's mapping tests
module small_inverters (
    input  wire [3:0] data,
    input  wire       enable,
    output wire [3:0] data_inverted,
    output wire       enable_inverted,
    output wire [3:0] data_copy,
    output wire       enable_copy,
    output wire [3:0] data_gated
);
    assign data_inverted = ~data;
    assign enable_inverted = ~enable;

    assign data_copy = data;
    assign enable_copy = enable;

    assign data_gated = data & {4{~enable}};
endmodule
