// -----------------------------------------------------------------------------
// xnor_chain8.v
// Eight sg13g2_xnor2_1 in a chain
// -----------------------------------------------------------------------------

// Each stage takes the previous output on B and a side input on A, so with
// every side input low the edges alternate along the chain.
module xnor_chain8 (start, side, finish);

    // -- Ports ----------------------------------------------------------------
    input        start;
    input  [7:0] side;
    output       finish;

    // -- Chain nets -----------------------------------------------------------
    wire [7:0] y;

    // -- Chain ----------------------------------------------------------------
    sg13g2_xnor2_1 x0 (.A(side[0]), .B(start), .Y(y[0]));
    sg13g2_xnor2_1 x1 (.A(side[1]), .B(y[0]),  .Y(y[1]));
    sg13g2_xnor2_1 x2 (.A(side[2]), .B(y[1]),  .Y(y[2]));
    sg13g2_xnor2_1 x3 (.A(side[3]), .B(y[2]),  .Y(y[3]));
    sg13g2_xnor2_1 x4 (.A(side[4]), .B(y[3]),  .Y(y[4]));
    sg13g2_xnor2_1 x5 (.A(side[5]), .B(y[4]),  .Y(y[5]));
    sg13g2_xnor2_1 x6 (.A(side[6]), .B(y[5]),  .Y(y[6]));
    sg13g2_xnor2_1 x7 (.A(side[7]), .B(y[6]),  .Y(y[7]));

    assign finish = y[7];

endmodule
