* The pad subcircuits are converted from the kit's CDL at build time (make ring), into build/cdl.
.INCLUDE ../build/cdl/sg13g2_io_ring.cdl
.INCLUDE ls_dls_inv_1.cdl
.INCLUDE ls_dls_buf_1.cdl

* vss and iovss are one net through every pad's substrate ties.
.SUBCKT pad_ring pad0_pad pad1_pad pad2_pad pad3_pad pad4_pad pad5_pad pad6_pad pad7_pad pad8_pad
+ pad9_pad pad10_pad pad11_pad pad12_pad VDDH vdd vss iovdd iovss

* PAD ROW
Xpad0 iovdd iovss from_pad pad0_pad vdd vss sg13g2_IOPadIn
Xpad1 drive1 iovdd iovss pad1_pad vdd vss sg13g2_IOPadOut4mA
Xpad2 drive2 iovdd iovss pad2_pad vdd vss sg13g2_IOPadOut4mA
Xpad3 drive3 iovdd iovss pad3_pad vdd vss sg13g2_IOPadOut4mA
Xpad4 drive4 iovdd iovss pad4_pad vdd vss sg13g2_IOPadOut4mA
Xpad5 drive5 iovdd iovss pad5_pad vdd vss sg13g2_IOPadOut4mA
Xpad6 drive6 iovdd iovss pad6_pad vdd vss sg13g2_IOPadOut4mA
Xpad7 iovdd iovss pad7_pad high1 vdd vss sg13g2_IOPadAnalog
Xpad8 iovdd iovss pad8_pad high2 vdd vss sg13g2_IOPadAnalog
Xpad9 iovdd iovss pad9_pad high3 vdd vss sg13g2_IOPadAnalog
Xpad10 iovdd iovss pad10_pad high4 vdd vss sg13g2_IOPadAnalog
Xpad11 iovdd iovss pad11_pad high5 vdd vss sg13g2_IOPadAnalog
Xpad12 iovdd iovss pad12_pad high6 vdd vss sg13g2_IOPadAnalog

* SLICES
Xslice1 drive1 high1 VDDH vss ls_dls_inv_1
Xslice2 drive2 high2 VDDH vss ls_dls_inv_1
Xslice3 drive3 high3 VDDH vss ls_dls_inv_1
Xslice4 drive4 high4 VDDH vss ls_dls_inv_1
Xslice5 drive5 high5 VDDH vss ls_dls_buf_1
Xslice6 drive6 high6 VDDH vss ls_dls_buf_1

* CORE
Xdriver1 drive1 from_pad vdd vss sg13g2_buf_1
Xdriver2 drive2 from_pad vdd vss sg13g2_inv_1
Xdriver3 drive3 from_pad vdd vss sg13g2_buf_1
Xdriver4 drive4 from_pad vdd vss sg13g2_inv_1
Xdriver5 drive5 from_pad vdd vss sg13g2_buf_1
Xdriver6 drive6 from_pad vdd vss sg13g2_inv_1
.ENDS
