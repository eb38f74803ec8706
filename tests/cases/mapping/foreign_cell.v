// -----------------------------------------------------------------------------
// foreign_cell.v
// Design holding a cell that no written library has
// -----------------------------------------------------------------------------

(* blackbox *)
module sg13g2_nokit_1 (
    input  wire A,
    output wire Y
);
endmodule

module foreign_cell (
    input  wire a,
    input  wire b,
    output wire y
);

    wire product = ~(a & b);

    sg13g2_nokit_1 odd (.A(product), .Y(y));

endmodule
