* The pad subcircuits are converted from the kit's CDL at build time (make), into build/cdl.
.INCLUDE ../build/cdl/sg13g2_io_array.cdl

* vss and iovss are one net through every pad's substrate ties, so the two ports name the same net.
* Each slice's VSS joins it through the slice's own ties.
.SUBCKT tiling_array pad0_p2c pad1_c2p pad2_c2p pad2_c2p_en pad3_c2p pad3_c2p_en pad3_p2c
+ pad4_pad pad4_padres pad0_pad pad1_pad pad2_pad pad3_pad
+ slice0_A slice0_Y slice1_A slice1_Y slice2_A slice2_Y slice3_A slice3_Y slice4_A slice4_Y
+ VDDH vdd vss iovdd iovss

* PAD ROW
Xpad0 iovdd iovss pad0_p2c pad0_pad vdd vss sg13g2_IOPadIn
Xpad1 pad1_c2p iovdd iovss pad1_pad vdd vss sg13g2_IOPadOut4mA
Xpad2 pad2_c2p pad2_c2p_en iovdd iovss pad2_pad vdd vss sg13g2_IOPadTriOut4mA
Xpad3 pad3_c2p pad3_c2p_en iovdd iovss pad3_p2c pad3_pad vdd vss sg13g2_IOPadInOut4mA
Xpad4 iovdd iovss pad4_pad pad4_padres vdd vss sg13g2_IOPadAnalog
Xfiller iovdd iovss vdd vss sg13g2_Filler2000

* SLICES
Xslice0 slice0_A slice0_Y VDDH vss ls_dls_inv_1
Xslice1 slice1_A slice1_Y VDDH vss ls_dls_inv_1
Xslice2 slice2_A slice2_Y VDDH vss ls_dls_inv_1
Xslice3 slice3_A slice3_Y VDDH vss ls_dls_inv_1
Xslice4 slice4_A slice4_Y VDDH vss ls_dls_inv_1
.ENDS
