* ls_dls_buf_1 output levels with A held at the input low and high limits
.option gmin=1e-18

* INPUT LIMITS
* The vil and vih of the Liberty files, which the characteriser reads from this line. A driver
* whose low level sits at vil must still pull Y low, and one at vih must still let Y rise.
.param vil=20m vih=500m

.csparam supply={vdd}
.csparam input_high={vddl}
.csparam low_limit={vil}
.csparam high_limit={vih}

* SUPPLY AND INPUT
Vhigh VDDH 0 {vdd}
Vin A 0 0

Xdut A Y VDDH 0 ls_dls_buf_1

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0

let step = 1e-3

* DOWN TO VIL
* The sweep starts on the Y-high branch at A = vddl and follows it, so Y is low at its end only
* if the falling trip lies above vil.
dc Vin $&input_high $&low_limit -$&step
let last = length(v(A)) - 1
let reached = v(A)[last]
if abs(reached - low_limit) gt 1e-6
  echo "Error: the downward sweep ends at $&reached V, not at vil"
end
let low_mv = 1000 * abs(v(Y)[last])

* UP TO VIH
dc Vin 0 $&high_limit $&step
let last = length(v(A)) - 1
let reached = v(A)[last]
if abs(reached - high_limit) gt 1e-6
  echo "Error: the upward sweep ends at $&reached V, not at vih"
end
let high_pct = 100 * v(Y)[last] / supply

* FIGURES
echo "vil_low_level_mv = $&dc1.low_mv"
echo "vih_high_level_pct = $&high_pct"
.endc
.end
