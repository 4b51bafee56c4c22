// DLS level shifter stage, A in the 1.2 V domain, Y in the 3.3 V domain.
`timescale 1ns / 1ps
module ls_dls_inv_1 (
  input  A,
  output Y,
  inout  VDDH,
  inout  VSS
);

  assign Y = ~A;

endmodule
