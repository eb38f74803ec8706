// -----------------------------------------------------------------------------
// xnor_path.v
// Inverter, sg13g2_xnor2_1 and inverter between ports
// -----------------------------------------------------------------------------

module xnor_path (
    input  wire a,
    input  wire b,
    output wire y
);

    wire a_inverted;
    wire same;

    sg13g2_inv_1   first   (.A(a),          .Y(a_inverted));
    sg13g2_xnor2_1 compare (.A(a_inverted), .B(b), .Y(same));
    sg13g2_inv_1   last    (.A(same),       .Y(y));

endmodule
