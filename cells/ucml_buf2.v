// ucml_buf2, ucml_buf at twice the drive. No specify delays, because the
// char command does not characterise this cell yet.
`timescale 1ps/1ps

module ucml_buf2 (A, AN, Z, ZN, VBN, VBP, VDD, VSS);
  input A, AN;
  output Z, ZN;
  input VBN, VBP;
  inout VDD, VSS;

  assign Z = A;
  assign ZN = ~A;

endmodule
