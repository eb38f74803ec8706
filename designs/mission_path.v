// -----------------------------------------------------------------------------
// mission_path.v
// One path through every mission cell
// -----------------------------------------------------------------------------

// Structural netlist on the sg13g2 cells. Every path from an input of the
// a221oi_1 runs through a221oi_1, nor3_1, mux2_1, xnor2_1, nand4_1 and buf_8
// in turn, so the longest path of the design holds every mission cell.
module mission_path (a1, a2, b1, b2, c1, n1, n2, m0, sel, x1, d1, d2, d3, out);

    // -- Ports ----------------------------------------------------------------
    input  a1;
    input  a2;
    input  b1;
    input  b2;
    input  c1;
    input  n1;
    input  n2;
    input  m0;
    input  sel;
    input  x1;
    input  d1;
    input  d2;
    input  d3;
    output out;

    // -- Path nets ------------------------------------------------------------
    wire aoi_y;
    wire nor_y;
    wire mux_x;
    wire xnor_y;
    wire nand_y;

    // -- Path cells -----------------------------------------------------------
    sg13g2_a221oi_1 u_aoi  (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .C1(c1), .Y(aoi_y));
    sg13g2_nor3_1   u_nor  (.A(aoi_y), .B(n1), .C(n2), .Y(nor_y));
    sg13g2_mux2_1   u_mux  (.A0(m0), .A1(nor_y), .S(sel), .X(mux_x));
    sg13g2_xnor2_1  u_xnor (.A(x1), .B(mux_x), .Y(xnor_y));
    sg13g2_nand4_1  u_nand (.A(xnor_y), .B(d1), .C(d2), .D(d3), .Y(nand_y));
    sg13g2_buf_8    u_buf  (.A(nand_y), .X(out));

endmodule
