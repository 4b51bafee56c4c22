* The pad subcircuits are converted from the kit's CDL at build time (make), into build/cdl.
.INCLUDE ../build/cdl/sg13g2_io_array.cdl
.INCLUDE ls_dls_inv_1.cdl
.INCLUDE ls_dls_buf_1.cdl

* vss and iovss are one net through every pad's substrate ties, so the two ports name the same net.
* Each slice's VSS joins it through the slice's own ties.
.SUBCKT tiling_array pad0_p2c pad1_c2p pad2_c2p pad2_c2p_en pad3_c2p pad3_c2p_en pad3_p2c pad4_pad
+ pad4_padres pad5_p2c pad6_c2p pad7_c2p pad7_c2p_en pad8_c2p pad8_c2p_en pad8_p2c pad9_pad
+ pad9_padres pad10_p2c pad11_c2p pad12_c2p pad12_c2p_en pad13_c2p pad13_c2p_en pad13_p2c pad14_pad
+ pad14_padres pad15_p2c pad16_c2p pad0_pad pad1_pad pad2_pad pad3_pad pad5_pad pad6_pad pad7_pad
+ pad8_pad pad10_pad pad11_pad pad12_pad pad13_pad pad15_pad pad16_pad slice0_A slice0_Y slice1_A
+ slice1_Y slice2_A slice2_Y slice3_A slice3_Y slice4_A slice4_Y slice5_A slice5_Y slice6_A slice6_Y
+ slice7_A slice7_Y slice8_A slice8_Y slice9_A slice9_Y slice10_A slice10_Y slice11_A slice11_Y
+ slice12_A slice12_Y slice13_A slice13_Y slice14_A slice14_Y slice15_A slice15_Y slice16_A
+ slice16_Y VDDH vdd vss iovdd iovss

* PAD ROW
Xpad0 iovdd iovss pad0_p2c pad0_pad vdd vss sg13g2_IOPadIn
Xpad1 pad1_c2p iovdd iovss pad1_pad vdd vss sg13g2_IOPadOut4mA
Xpad2 pad2_c2p pad2_c2p_en iovdd iovss pad2_pad vdd vss sg13g2_IOPadTriOut4mA
Xpad3 pad3_c2p pad3_c2p_en iovdd iovss pad3_p2c pad3_pad vdd vss sg13g2_IOPadInOut4mA
Xpad4 iovdd iovss pad4_pad pad4_padres vdd vss sg13g2_IOPadAnalog
Xpad5 iovdd iovss pad5_p2c pad5_pad vdd vss sg13g2_IOPadIn
Xpad6 pad6_c2p iovdd iovss pad6_pad vdd vss sg13g2_IOPadOut4mA
Xpad7 pad7_c2p pad7_c2p_en iovdd iovss pad7_pad vdd vss sg13g2_IOPadTriOut4mA
Xpad8 pad8_c2p pad8_c2p_en iovdd iovss pad8_p2c pad8_pad vdd vss sg13g2_IOPadInOut4mA
Xpad9 iovdd iovss pad9_pad pad9_padres vdd vss sg13g2_IOPadAnalog
Xpad10 iovdd iovss pad10_p2c pad10_pad vdd vss sg13g2_IOPadIn
Xpad11 pad11_c2p iovdd iovss pad11_pad vdd vss sg13g2_IOPadOut4mA
Xpad12 pad12_c2p pad12_c2p_en iovdd iovss pad12_pad vdd vss sg13g2_IOPadTriOut4mA
Xpad13 pad13_c2p pad13_c2p_en iovdd iovss pad13_p2c pad13_pad vdd vss sg13g2_IOPadInOut4mA
Xpad14 iovdd iovss pad14_pad pad14_padres vdd vss sg13g2_IOPadAnalog
Xpad15 iovdd iovss pad15_p2c pad15_pad vdd vss sg13g2_IOPadIn
Xpad16 pad16_c2p iovdd iovss pad16_pad vdd vss sg13g2_IOPadOut4mA
Xfiller iovdd iovss vdd vss sg13g2_Filler2000

* SLICES
Xslice0 slice0_A slice0_Y VDDH vss ls_dls_inv_1
Xslice1 slice1_A slice1_Y VDDH vss ls_dls_inv_1
Xslice2 slice2_A slice2_Y VDDH vss ls_dls_inv_1
Xslice3 slice3_A slice3_Y VDDH vss ls_dls_inv_1
Xslice4 slice4_A slice4_Y VDDH vss ls_dls_buf_1
Xslice5 slice5_A slice5_Y VDDH vss ls_dls_inv_1
Xslice6 slice6_A slice6_Y VDDH vss ls_dls_buf_1
Xslice7 slice7_A slice7_Y VDDH vss ls_dls_buf_1
Xslice8 slice8_A slice8_Y VDDH vss ls_dls_buf_1
Xslice9 slice9_A slice9_Y VDDH vss ls_dls_inv_1
Xslice10 slice10_A slice10_Y VDDH vss ls_dls_buf_1
Xslice11 slice11_A slice11_Y VDDH vss ls_dls_buf_1
Xslice12 slice12_A slice12_Y VDDH vss ls_dls_inv_1
Xslice13 slice13_A slice13_Y VDDH vss ls_dls_inv_1
Xslice14 slice14_A slice14_Y VDDH vss ls_dls_buf_1
Xslice15 slice15_A slice15_Y VDDH vss ls_dls_buf_1
Xslice16 slice16_A slice16_Y VDDH vss ls_dls_inv_1
.ENDS
