// -----------------------------------------------------------------------------
// inverter_pair.v
// Two sg13g2_inv_1 in series between two ports
// -----------------------------------------------------------------------------

module inverter_pair (
    input  wire in,
    output wire out
);

    wire middle;

    sg13g2_inv_1 first  (.A(in),     .Y(middle));
    sg13g2_inv_1 second (.A(middle), .Y(out));

endmodule
