// -----------------------------------------------------------------------------
// stages.v
// Two structural modules on the sample cells
// -----------------------------------------------------------------------------

// Neither module is named after the file, so each is timed under --top.
module inverter_pair (a, y);

    // -- Ports ----------------------------------------------------------------
    input  a;
    output y;

    // -- Cells ----------------------------------------------------------------
    wire middle;

    sg13g2_inv_1 u_first  (.A(a),      .Y(middle));
    sg13g2_inv_1 u_second (.A(middle), .Y(y));

endmodule

module nand_nor (a, b, c, d, y);

    // -- Ports ----------------------------------------------------------------
    input  a;
    input  b;
    input  c;
    input  d;
    output y;

    // -- Cells ----------------------------------------------------------------
    wire nand_y;
    wire nor_y;

    sg13g2_nand2_1 u_nand (.A(a),      .B(b), .Y(nand_y));
    sg13g2_nor3_1  u_nor  (.A(nand_y), .B(c), .C(d), .Y(nor_y));
    sg13g2_buf_8   u_buf  (.A(nor_y),  .X(y));

endmodule
