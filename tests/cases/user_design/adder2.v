// -----------------------------------------------------------------------------
// adder2.v
// Two-bit ripple adder with its middle carry out
// -----------------------------------------------------------------------------

module adder2 (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       carry_in,
    output wire [1:0] sum,
    output wire       carry_mid,
    output wire       carry_out
);

    // -- Low bit --------------------------------------------------------------
    assign sum[0]    = a[0] ^ b[0] ^ carry_in;
    assign carry_mid = (a[0] & b[0]) | (carry_in & (a[0] ^ b[0]));

    // -- High bit -------------------------------------------------------------
    assign sum[1]    = a[1] ^ b[1] ^ carry_mid;
    assign carry_out = (a[1] & b[1]) | (carry_mid & (a[1] ^ b[1]));

endmodule
