* ls_dls_buf_1 transfer curves, A swept up from 0 and down from vddl
.option gmin=1e-18

* Corner levels as control vectors, named apart from every node so no plot shadows them
.csparam supply={vdd}
.csparam input_high={vddl}

* SUPPLY AND INPUT
Vhigh VDDH 0 {vdd}
Vin A 0 0

Xdut A Y VDDH 0 ls_dls_buf_1

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0

let half = supply / 2
let step = 1e-3

* UPWARD SWEEP
* At A = 0 the only state has Y1 high and Y low, so the sweep starts on the Y-low branch.
dc Vin 0 $&input_high $&step
meas dc trip_up when v(Y)=$&half rise=1
let rise_mv = trip_up * 1000
let start_level = v(Y)[0]
let low_mv = 1000 * abs(start_level)

* DOWNWARD SWEEP
dc Vin $&input_high 0 -$&step
meas dc trip_down when v(Y)=$&half fall=1
let fall_mv = trip_down * 1000
let start_level = v(Y)[0]
let high_pct = 100 * start_level / supply

* FIGURES
* Each sweep's figures live in its own plot, dc1 and dc2.
let hysteresis = dc1.rise_mv - fall_mv
echo "vtrip_rise_mv = $&dc1.rise_mv"
echo "vtrip_fall_mv = $&fall_mv"
echo "hysteresis_mv = $&hysteresis"
echo "high_level_pct = $&high_pct"
echo "low_level_mv = $&dc1.low_mv"
.endc
.end
