* pad_ring paths through the routed wiring at DC, with the input pad high and then low
.option gmin=1e-18

* SUPPLIES
Vio iovdd 0 {vdd}
Vcore vdd 0 {vddl}
Vhigh VDDH 0 {vdd}

* INPUT PAD
Vpad0 pad0_pad 0 {vdd}

* RING
* vss and iovss are one net in the ring, so both ports take ground. Drivers 1, 3 and 5 are buffers
* and 2, 4 and 6 inverters. Slices 1 to 4 are inverters and 5 and 6 buffers. Each analog pad reads
* its slice's Y through the pad's series resistor.
Xring pad0_pad pad1_pad pad2_pad pad3_pad pad4_pad pad5_pad pad6_pad pad7_pad pad8_pad pad9_pad
+ pad10_pad pad11_pad pad12_pad VDDH vdd 0 iovdd 0 pad_ring

* BOARD PULL-UPS
* A DLS output holds a pad only low. With Y high the pad's own leakage outweighs the header's
* current, and without a pull-up no operating point is found (gmin and source stepping fail at
* 2.4% of the supplies, also at gmin = 1e-12).
Rpull7 pad7_pad iovdd 1g
Rpull8 pad8_pad iovdd 1g
Rpull9 pad9_pad iovdd 1g
Rpull10 pad10_pad iovdd 1g
Rpull11 pad11_pad iovdd 1g
Rpull12 pad12_pad iovdd 1g

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0

* pad0 high: pads 1, 3 and 5 high and their slices' A high, pads 2, 4 and 6 low
op
let error = abs(v(pad1_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad2_pad))
echo "path_error_v = $&error"
let error = abs(v(pad3_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad4_pad))
echo "path_error_v = $&error"
let error = abs(v(pad5_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad6_pad))
echo "path_error_v = $&error"
let error = abs(v(pad7_pad))
echo "slice_low_v = $&error"
let error = abs(v(pad9_pad))
echo "slice_low_v = $&error"
let error = abs(v(pad12_pad))
echo "slice_low_v = $&error"
let level = v(pad8_pad)
echo "pulled_pad_v = $&level"
let level = v(pad10_pad)
echo "pulled_pad_v = $&level"
let level = v(pad11_pad)
echo "pulled_pad_v = $&level"

* pad0 low: every path the other way
alter vpad0 dc = 0
op
let error = abs(v(pad1_pad))
echo "path_error_v = $&error"
let error = abs(v(pad2_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad3_pad))
echo "path_error_v = $&error"
let error = abs(v(pad4_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad5_pad))
echo "path_error_v = $&error"
let error = abs(v(pad6_pad) - v(iovdd))
echo "path_error_v = $&error"
let error = abs(v(pad8_pad))
echo "slice_low_v = $&error"
let error = abs(v(pad10_pad))
echo "slice_low_v = $&error"
let error = abs(v(pad11_pad))
echo "slice_low_v = $&error"
let level = v(pad7_pad)
echo "pulled_pad_v = $&level"
let level = v(pad9_pad)
echo "pulled_pad_v = $&level"
let level = v(pad12_pad)
echo "pulled_pad_v = $&level"
.endc
.end
