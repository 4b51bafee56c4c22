// Two-stage DLS level shifter, A in the 1.2 V domain, Y in the 3.3 V domain.
`timescale 1ns / 1ps
module ls_dls_buf_1 (
  input  A,
  output Y,
  inout  VDDH,
  inout  VSS
);

  assign Y = A;

  specify
    // A to Y at a 20 ns input slew into 5 fF, min:typ:max over the
    // Liberty files. Written by isoslice.characterise.
    (A => Y) = (1.84383e+06:4.13618e+08:4.13618e+08, 2.46662e+06:6.16034e+08:6.16034e+08);
  endspecify

endmodule
