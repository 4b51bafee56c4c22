* ls_dls_inv_1 VDDH leakage in each input state, without and with the well junctions
.option gmin=1e-18

* DRAWN WELLS
* Sizes measured on build/gds/ls_dls_inv_1.gds by isoslice/well.py (the isolated PWell) and
* isoslice/study/wells.py (MP's own NWell)
.param iso_length=8.84u iso_width=8.91u
.param island_area=33.5808p island_perimeter=23.18u
.param buried_area=60.7608p buried_perimeter=31.18u
.param mp_length=4.92u mp_width=4.28u mp_area=21.0576p mp_perimeter=18.4u

* INPUTS
Vlow a_low 0 0
Vhigh a_high 0 {vddl}

* STAGES
* Each stage has its own VDDH source, so one operating point gives all four supply currents.
Vlow_bare vddh_low_bare 0 {vdd}
Xlow_bare a_low y_low_bare vddh_low_bare 0 ls_dls_inv_1
Vhigh_bare vddh_high_bare 0 {vdd}
Xhigh_bare a_high y_high_bare vddh_high_bare 0 ls_dls_inv_1
Vlow_well vddh_low_well 0 {vdd}
Xlow_well a_low y_low_well vddh_low_well 0 ls_dls_inv_1
Vhigh_well vddh_high_well 0 {vdd}
Xhigh_well a_high y_high_well vddh_high_well 0 ls_dls_inv_1

* WELL JUNCTIONS
* The cell has no VA port, so the isolbox reaches the header's source and body through the
* flattened name of the cell's va net.
Xlow_iso xlow_well.va vddh_low_well 0 isolbox l={iso_length} w={iso_width}
+ aw={island_area} pw={island_perimeter} ab={buried_area} pb={buried_perimeter}
Xlow_nwell vddh_low_well 0 ddnwpsub l={mp_length} w={mp_width} ab={mp_area} pb={mp_perimeter}
Xhigh_iso xhigh_well.va vddh_high_well 0 isolbox l={iso_length} w={iso_width}
+ aw={island_area} pw={island_perimeter} ab={buried_area} pb={buried_perimeter}
Xhigh_nwell vddh_high_well 0 ddnwpsub l={mp_length} w={mp_width} ab={mp_area} pb={mp_perimeter}

* JUNCTION REACH
* This stage's VA is held at VSS through the same flattened name, and its Y falls only if the
* source lands on the cell's own va net. Under a layout fault the extracted VA net can lose its
* name, and then the figures with junctions are not printed.
Vtie_supply vddh_tie 0 {vdd}
Xtie a_low y_tie vddh_tie 0 ls_dls_inv_1
Vtie xtie.va 0 0

* Without a hint the operating point can land on a false solution with VA far below VSS and
* the isolbox's inner diode in breakdown.
.nodeset v(xlow_well.va)=1.5 v(xhigh_well.va)=1.5

.control
* ngspice falls back on a 10 us transient when .op fails, and the currents it leaves behind
* are charging currents, not leakage. The fallback is switched off, so a failed .op is an error.
optran 1 1 1 0 0 0
op

* STATE CHECKS
* A state with Y on the wrong side of VDDH/2, or with Y or VA more than 50 mV past a rail, is a
* false operating point and prints no figure. The stages without junctions are checked on VA
* only once its name is known to reach the cell, so a layout fault still gets their figures.
let vddh = v(vddh_low_bare)
let top = vddh + 0.05
let bottom = -0.05
let half = vddh / 2
let reached = v(y_tie) lt half
let good_low_bare = v(y_low_bare) gt half and v(y_low_bare) lt top
let good_high_bare = v(y_high_bare) gt bottom and v(y_high_bare) lt half
let good_low_well = v(y_low_well) gt half and v(y_low_well) lt top
let good_low_well = good_low_well and v(xlow_well.va) gt bottom and v(xlow_well.va) lt top
let good_high_well = v(y_high_well) gt bottom and v(y_high_well) lt half
let good_high_well = good_high_well and v(xhigh_well.va) gt bottom and v(xhigh_well.va) lt top
if reached
  let good_low_bare = good_low_bare and v(xlow_bare.va) gt bottom and v(xlow_bare.va) lt top
  let good_high_bare = good_high_bare and v(xhigh_bare.va) gt bottom and v(xhigh_bare.va) lt top
  echo "va_without_junctions: $&v(xlow_bare.va) V with A low, $&v(xhigh_bare.va) V with A high"
else
  let good_low_well = 0
  let good_high_well = 0
  echo "junctions_unreached: Y of the tied stage at $&v(y_tie) V, so xdut.va is not the cell's va net"
end

* LEAKAGE
if good_low_bare
  let leak = -i(vlow_bare) * 1e12
  echo "leak_a_low_pa = $&leak"
else
  echo "false_state: A low without junctions, Y at $&v(y_low_bare) V"
end
if good_high_bare
  let leak = -i(vhigh_bare) * 1e12
  echo "leak_a_high_pa = $&leak"
else
  echo "false_state: A high without junctions, Y at $&v(y_high_bare) V"
end
if good_low_well
  let leak = -i(vlow_well) * 1e12
  echo "leak_a_low_well_pa = $&leak"
else
  echo "false_state: A low with junctions, Y at $&v(y_low_well) V, VA at $&v(xlow_well.va) V"
end
if good_high_well
  let leak = -i(vhigh_well) * 1e12
  echo "leak_a_high_well_pa = $&leak"
else
  echo "false_state: A high with junctions, Y at $&v(y_high_well) V, VA at $&v(xhigh_well.va) V"
end
.endc
.end
