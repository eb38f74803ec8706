/* Eight xnor2_1 in a row, B through the chain, A from the bus */

module xnor8(a, b, y);
  input [7:0] a;
  wire [7:0] a;
  input b;
  wire b;
  output y;
  wire y;
  wire [7:0] w;
  sg13g2_xnor2_1 x0 (.A(a[0]), .B(b), .Y(w[0]));
  sg13g2_xnor2_1 x1 (.A(a[1]), .B(w[0]), .Y(w[1]));
  sg13g2_xnor2_1 x2 (.A(a[2]), .B(w[1]), .Y(w[2]));
  sg13g2_xnor2_1 x3 (.A(a[3]), .B(w[2]), .Y(w[3]));
  sg13g2_xnor2_1 x4 (.A(a[4]), .B(w[3]), .Y(w[4]));
  sg13g2_xnor2_1 x5 (.A(a[5]), .B(w[4]), .Y(w[5]));
  sg13g2_xnor2_1 x6 (.A(a[6]), .B(w[5]), .Y(w[6]));
  sg13g2_xnor2_1 x7 (.A(a[7]), .B(w[6]), .Y(w[7]));
  assign y = w[7];
endmodule
