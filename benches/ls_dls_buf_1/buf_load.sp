* ls_dls_buf_1 high level with A high at max_capacitance and the stated DC load current
.option gmin=1e-18
.csparam supply={vdd}
.csparam load_fa=10

* SUPPLY AND INPUT
* Y is high with A high, because the buffer does not invert.
Vhigh VDDH 0 {vdd}
Vin A 0 {vddl}

* LOAD
* max_capacitance (20 fF) and a DC current to VSS of 1 fA per volt on setting, swept below.
* ngspice's DC sweep of a current source overshoots a stop value in femtoamperes, so the sweep
* runs on a voltage. The level is a DC one, so the capacitor draws no current here and sets only
* how long Y takes to get there.
Xdut A Y VDDH 0 ls_dls_buf_1
Cload Y 0 20f
Vsetting setting 0 0
Gload Y 0 setting 0 1f

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0

* LOAD SWEEP
* At 10 fA the operating point has a second solution with Y at -10 mV, VA2 near 0.8 V and the
* header cut off, and a bare .op lands on it at tt 27 C. The load is therefore swept up from
* zero, where the operating point has Y high, and Y is read at the end of that branch.
dc Vsetting 0 $&load_fa 0.1
let last = length(v(Y)) - 1
let unloaded = v(Y)[0]
let loaded = v(Y)[last]
let reached = v(setting)[last]
if unloaded lt supply / 2
  echo "Error: Y is at $&unloaded V with no load, so the sweep does not start on the high branch"
end
if abs(reached - load_fa) gt 1e-6
  echo "Error: the sweep ends at $&reached fA, not at the stated load"
end
let level_pct = 100 * loaded / supply
echo "load_high_level_pct = $&level_pct"
.endc
.end
