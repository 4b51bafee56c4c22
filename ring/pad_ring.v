// Routed pad-ring case: kit pads on one die edge, a slice on each output pad's core edge.
module pad_ring ();
  wire from_pad;
  wire drive1, drive2, drive3, drive4, drive5, drive6;
  wire high1, high2, high3, high4, high5, high6;
  wire pad0_pad, pad1_pad, pad2_pad, pad3_pad, pad4_pad, pad5_pad, pad6_pad;
  wire pad7_pad, pad8_pad, pad9_pad, pad10_pad, pad11_pad, pad12_pad;

  // PAD ROW
  sg13g2_IOPadIn pad0 (.pad(pad0_pad), .p2c(from_pad));
  sg13g2_IOPadOut4mA pad1 (.pad(pad1_pad), .c2p(drive1));
  sg13g2_IOPadOut4mA pad2 (.pad(pad2_pad), .c2p(drive2));
  sg13g2_IOPadOut4mA pad3 (.pad(pad3_pad), .c2p(drive3));
  sg13g2_IOPadOut4mA pad4 (.pad(pad4_pad), .c2p(drive4));
  sg13g2_IOPadOut4mA pad5 (.pad(pad5_pad), .c2p(drive5));
  sg13g2_IOPadOut4mA pad6 (.pad(pad6_pad), .c2p(drive6));
  sg13g2_IOPadAnalog pad7 (.pad(pad7_pad), .padres(high1));
  sg13g2_IOPadAnalog pad8 (.pad(pad8_pad), .padres(high2));
  sg13g2_IOPadAnalog pad9 (.pad(pad9_pad), .padres(high3));
  sg13g2_IOPadAnalog pad10 (.pad(pad10_pad), .padres(high4));
  sg13g2_IOPadAnalog pad11 (.pad(pad11_pad), .padres(high5));
  sg13g2_IOPadAnalog pad12 (.pad(pad12_pad), .padres(high6));

  // SLICES
  ls_dls_inv_1 slice1 (.A(drive1), .Y(high1));
  ls_dls_inv_1 slice2 (.A(drive2), .Y(high2));
  ls_dls_inv_1 slice3 (.A(drive3), .Y(high3));
  ls_dls_inv_1 slice4 (.A(drive4), .Y(high4));
  ls_dls_buf_1 slice5 (.A(drive5), .Y(high5));
  ls_dls_buf_1 slice6 (.A(drive6), .Y(high6));

  // CORE
  sg13g2_buf_1 driver1 (.A(from_pad), .X(drive1));
  sg13g2_inv_1 driver2 (.A(from_pad), .Y(drive2));
  sg13g2_buf_1 driver3 (.A(from_pad), .X(drive3));
  sg13g2_inv_1 driver4 (.A(from_pad), .Y(drive4));
  sg13g2_buf_1 driver5 (.A(from_pad), .X(drive5));
  sg13g2_inv_1 driver6 (.A(from_pad), .Y(drive6));
endmodule
