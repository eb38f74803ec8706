/* Hand netlist in the form of Yosys write_verilog -noattr */

module loaded(a, b, y, z);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output z;
  wire z;
  wire n1;
  wire m1;
  wire m2;
  sg13g2_inv_1 u1 (
    .A(a),
    .Y(n1)
  );
  sg13g2_inv_1 u2 (
    .A(n1),
    .Y(y)
  );
  sg13g2_nand2_1 r1 (
    .A(n1),
    .B(b),
    .Y(m1)
  );
  sg13g2_inv_1 r2 (
    .A(m1),
    .Y(z)
  );
  sg13g2_nand2_1 r3 (
    .A(1'b0),
    .B(m1),
    .Y(m2)
  );
  sg13g2_inv_1 r4 (
    .A(n1),
    .Y()
  );
endmodule
