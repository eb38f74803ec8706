/* Hand netlist in the form of Yosys write_verilog -noattr */

module three(a, b, c, y, z);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  input c;
  wire c;
  output y;
  wire y;
  output [2:0] z;
  wire [2:0] z;
  wire n1;
  wire n2;
  wire n3;
  sg13g2_inv_1 u1 (
    .A(a),
    .Y(n1)
  );
  sg13g2_nand2_1 u2 (
    .A(n1),
    .B(b[1]),
    .Y(n2)
  );
  sg13g2_inv_1 u3 (
    .A(n2),
    .Y(n3)
  );
  sg13g2_nand2_1 u4 (
    .A(c),
    .B(n2),
    .Y(z[0])
  );
  sg13g2_xnor2_1 u5 (
    .A(b[0]),
    .B(y),
    .Y(z[2])
  );
  assign y = n3;
  assign z[1] = 1'h0;
endmodule
