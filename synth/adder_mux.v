// 4-bit adder whose sum is muxed against a third operand
module adder_mux (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    input  wire [3:0] c,
    input  wire       sel,
    output wire [4:0] y
);

    wire [4:0] sum = a + b + cin;

    assign y = sel ? sum : {1'b0, c};

endmodule
