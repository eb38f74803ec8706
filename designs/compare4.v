// -----------------------------------------------------------------------------
// compare4.v
// Four-bit magnitude comparator with equal and select outputs
// -----------------------------------------------------------------------------

module compare4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       enable,
    output wire       equal,
    output wire       greater,
    output wire       less,
    output wire [3:0] larger
);

    // -- Bitwise equality and greater-than ------------------------------------
    wire [3:0] same = ~(a ^ b);
    wire [3:0] above = a & ~b;

    // -- Ripple from the most significant bit ---------------------------------
    wire g3 = above[3];
    wire g2 = same[3] & above[2];
    wire g1 = same[3] & same[2] & above[1];
    wire g0 = same[3] & same[2] & same[1] & above[0];

    wire all_same = &same;
    wire a_above  = g3 | g2 | g1 | g0;

    assign equal   = enable & all_same;
    assign greater = enable & a_above;
    assign less    = enable & ~all_same & ~a_above;

    // -- Larger operand -------------------------------------------------------
    assign larger = a_above ? a : b;

endmodule
