// -----------------------------------------------------------------------------
// xnor_pair.v
// Structural netlist with a cell outside the sample libraries
// -----------------------------------------------------------------------------

// sg13g2_xnor2_1 is a kit cell, but the sample build characterises only
// sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1 and sg13g2_buf_8.
module xnor_pair (a, b, y);

    // -- Ports ----------------------------------------------------------------
    input  a;
    input  b;
    output y;

    // -- Cells ----------------------------------------------------------------
    wire same;

    sg13g2_xnor2_1 u_xnor (.A(a),    .B(b), .Y(same));
    sg13g2_inv_1   u_inv  (.A(same), .Y(y));

endmodule
