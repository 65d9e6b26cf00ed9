// Hand cells for the flow report tests.
module cells (input logic a, b, c, output logic y);
  sg13g2_and2_1 clock_pin_gate (.X(y), .A(a), .B(b));
  for (genvar i = 0; i < 2; i++) begin : done_group
    sg13g2_nand3_1 gate (.Y(), .A(a), .B(b), .C(c));
  end
  for (genvar i = 0; i < 2; i++) begin : row
    sg13g2_nand2_1 wordline_gate (.Y(), .A(a), .B(b));
  end
endmodule
