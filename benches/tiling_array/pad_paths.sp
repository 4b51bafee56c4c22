* tiling_array pad paths through the core-edge wires at DC
.option gmin=1e-18

* SUPPLIES
Vio iovdd 0 {vdd}
Vcore vdd 0 {vddl}
Vhigh VDDH 0 {vdd}

* CORE-SIDE INPUTS
* Output pads 1 and 2 drive high, pad 3 drives low and reads its own pad back.
Vout1 pad1_c2p 0 {vddl}
Vout2 pad2_c2p 0 {vddl}
Ven2 pad2_c2p_en 0 {vddl}
Vout3 pad3_c2p 0 0
Ven3 pad3_c2p_en 0 {vddl}

* PAD-SIDE INPUTS
Vpad0 pad0_pad 0 {vdd}
Vpad4 pad4_pad 0 1.0

* SLICES
* Every slice input is high, so each output is held low by its nMOS.
Vslices slice_a 0 {vddl}

* ARRAY
* vss and iovss are one net in the array, so both ports take ground.
Xarray pad0_p2c pad1_c2p pad2_c2p pad2_c2p_en pad3_c2p pad3_c2p_en pad3_p2c
+ pad4_pad pad4_padres pad0_pad pad1_pad pad2_pad pad3_pad
+ slice_a y0 slice_a y1 slice_a y2 slice_a y3 slice_a y4
+ VDDH vdd 0 iovdd 0 tiling_array

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0
op
let error = abs(v(pad1_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad2_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad3_pad))
echo "path_error_v = $&error"
let error = abs(v(pad3_p2c))
echo "path_error_v = $&error"
let error = abs(v(pad0_p2c) - v(vdd))
echo "path_error_v = $&error"
let error = abs(v(pad4_padres) - v(pad4_pad))
echo "path_error_v = $&error"
let error = abs(v(y0))
echo "slice_low_v = $&error"
let error = abs(v(y1))
echo "slice_low_v = $&error"
let error = abs(v(y2))
echo "slice_low_v = $&error"
let error = abs(v(y3))
echo "slice_low_v = $&error"
let error = abs(v(y4))
echo "slice_low_v = $&error"
.endc
.end
