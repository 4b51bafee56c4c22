* tiling_array pad paths through the core-edge wires, and every slice in both input states, at DC
.option gmin=1e-18

* SUPPLIES
Vio iovdd 0 {vdd}
Vcore vdd 0 {vddl}
Vhigh VDDH 0 {vdd}

* CORE-SIDE INPUTS
* Every output pad is enabled. Pads 1, 2, 8, 11 and 12 drive high, pads 3, 6, 7, 13 and 16 low,
* and the bidirectional pads 3, 8 and 13 read their own pad back.
Vhigh_core core_high 0 {vddl}
Vlow_core core_low 0 0
Venable core_en 0 {vddl}

* PAD-SIDE INPUTS
Vpad0 pad0_pad 0 {vdd}
Vpad5 pad5_pad 0 0
Vpad10 pad10_pad 0 {vdd}
Vpad15 pad15_pad 0 0
Vpad4 pad4_pad 0 0.5
Vpad9 pad9_pad 0 1.0
Vpad14 pad14_pad 0 2.0

* SLICES
* Every slice input is on one source, high in the first operating point and low in the second.
Vslices slice_a 0 {vddl}

* ARRAY
* vss and iovss are one net in the array, so both ports take ground.
Xarray pad0_p2c core_high core_high core_en core_low core_en pad3_p2c pad4_pad pad4_padres pad5_p2c
+ core_low core_low core_en core_high core_en pad8_p2c pad9_pad pad9_padres pad10_p2c core_high
+ core_high core_en core_low core_en pad13_p2c pad14_pad pad14_padres pad15_p2c core_low pad0_pad
+ pad1_pad pad2_pad pad3_pad pad5_pad pad6_pad pad7_pad pad8_pad pad10_pad pad11_pad pad12_pad
+ pad13_pad pad15_pad pad16_pad slice_a y0 slice_a y1 slice_a y2 slice_a y3 slice_a y4 slice_a y5
+ slice_a y6 slice_a y7 slice_a y8 slice_a y9 slice_a y10 slice_a y11 slice_a y12 slice_a y13
+ slice_a y14 slice_a y15 slice_a y16 VDDH vdd 0 iovdd 0 tiling_array

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0

* A high: pad paths, inverters low and buffers high
op
let error = abs(v(pad0_p2c) - v(vdd))
echo "path_error_v = $&error"
let error = abs(v(pad1_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad2_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad3_pad))
echo "path_error_v = $&error"
let error = abs(v(pad3_p2c))
echo "path_error_v = $&error"
let error = abs(v(pad4_padres) - v(pad4_pad))
echo "path_error_v = $&error"
let error = abs(v(pad5_p2c))
echo "path_error_v = $&error"
let error = abs(v(pad6_pad))
echo "path_error_v = $&error"
let error = abs(v(pad7_pad))
echo "path_error_v = $&error"
let error = abs(v(pad8_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad8_p2c) - v(vdd))
echo "path_error_v = $&error"
let error = abs(v(pad9_padres) - v(pad9_pad))
echo "path_error_v = $&error"
let error = abs(v(pad10_p2c) - v(vdd))
echo "path_error_v = $&error"
let error = abs(v(pad11_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad12_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad13_pad))
echo "path_error_v = $&error"
let error = abs(v(pad13_p2c))
echo "path_error_v = $&error"
let error = abs(v(pad14_padres) - v(pad14_pad))
echo "path_error_v = $&error"
let error = abs(v(pad15_p2c))
echo "path_error_v = $&error"
let error = abs(v(pad16_pad))
echo "path_error_v = $&error"
let error = abs(v(y0))
echo "slice_low_v = $&error"
let error = abs(v(y1))
echo "slice_low_v = $&error"
let error = abs(v(y2))
echo "slice_low_v = $&error"
let error = abs(v(y3))
echo "slice_low_v = $&error"
let error = abs(v(y5))
echo "slice_low_v = $&error"
let error = abs(v(y9))
echo "slice_low_v = $&error"
let error = abs(v(y12))
echo "slice_low_v = $&error"
let error = abs(v(y13))
echo "slice_low_v = $&error"
let error = abs(v(y16))
echo "slice_low_v = $&error"
let error = abs(v(VDDH) - v(y4))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y6))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y7))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y8))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y10))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y11))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y14))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y15))
echo "slice_high_v = $&error"

* A low: inverters high and buffers low
alter vslices dc = 0
op
let error = abs(v(y4))
echo "slice_low_v = $&error"
let error = abs(v(y6))
echo "slice_low_v = $&error"
let error = abs(v(y7))
echo "slice_low_v = $&error"
let error = abs(v(y8))
echo "slice_low_v = $&error"
let error = abs(v(y10))
echo "slice_low_v = $&error"
let error = abs(v(y11))
echo "slice_low_v = $&error"
let error = abs(v(y14))
echo "slice_low_v = $&error"
let error = abs(v(y15))
echo "slice_low_v = $&error"
let error = abs(v(VDDH) - v(y0))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y1))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y2))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y3))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y5))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y9))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y12))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y13))
echo "slice_high_v = $&error"
let error = abs(v(VDDH) - v(y16))
echo "slice_high_v = $&error"
.endc
.end
