* ls_dls_inv_1 high level with A low at max_capacitance and the stated DC load current
.option gmin=1e-18
.csparam supply={vdd}

* SUPPLY AND INPUT
Vhigh VDDH 0 {vdd}
Vin A 0 0

* LOAD
* max_capacitance (20 fF) and 10 fA to VSS. The level is a DC one, so the capacitor draws no
* current here and sets only how long Y takes to get there (inv_power_up carries the same load).
Xdut A Y VDDH 0 ls_dls_inv_1
Cload Y 0 20f
Iload Y 0 10f

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0
op
let level_pct = 100 * v(Y) / supply
echo "load_high_level_pct = $&level_pct"
.endc
.end
