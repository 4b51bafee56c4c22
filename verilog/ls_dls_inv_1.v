// DLS level shifter stage, A in the 1.2 V domain, Y in the 3.3 V domain.
`timescale 1ns / 1ps
module ls_dls_inv_1 (
  input  A,
  output Y,
  inout  VDDH,
  inout  VSS
);

  assign Y = ~A;

  specify
    // A to Y at a 20 ns input slew into 5 fF, min:typ:max over the
    // Liberty files. Written by isoslice.characterise.
    (A => Y) = (2.27599e+06:5.26614e+08:5.26614e+08, 134.587:134.587:214.623);
  endspecify

endmodule
