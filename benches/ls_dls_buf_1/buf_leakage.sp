* ls_dls_buf_1 VDDH leakage in each input state, without and with the well junctions
.option gmin=1e-18

* DRAWN WELLS
* Each stage's isolated PWell and MP NWell, stage 1 on the left of the slice, as isoslice/well.py
* measures them on build/gds/ls_dls_buf_1.gds
.param iso1_length=8.84u iso1_width=8.91u
.param island1_area=33.5808p island1_perimeter=23.18u
.param buried1_area=60.7608p buried1_perimeter=31.18u
.param mp1_length=4.92u mp1_width=4.28u mp1_area=21.0576p mp1_perimeter=18.4u
.param iso2_length=8.84u iso2_width=8.91u
.param island2_area=33.5808p island2_perimeter=23.18u
.param buried2_area=60.7608p buried2_perimeter=31.18u
.param mp2_length=4.92u mp2_width=4.28u mp2_area=21.0576p mp2_perimeter=18.4u

* INPUTS
Vlow a_low 0 0
Vhigh a_high 0 {vddl}

* BUFFERS
* Each buffer has its own VDDH source, so one operating point gives all four supply currents.
Vlow_bare vddh_low_bare 0 {vdd}
Xlow_bare a_low y_low_bare vddh_low_bare 0 ls_dls_buf_1
Vhigh_bare vddh_high_bare 0 {vdd}
Xhigh_bare a_high y_high_bare vddh_high_bare 0 ls_dls_buf_1
Vlow_well vddh_low_well 0 {vdd}
Xlow_well a_low y_low_well vddh_low_well 0 ls_dls_buf_1
Vhigh_well vddh_high_well 0 {vdd}
Xhigh_well a_high y_high_well vddh_high_well 0 ls_dls_buf_1

* WELL JUNCTIONS
* The cell has no VA port, so each isolbox reaches its header's source and body through the
* flattened name of the cell's va1 or va2 net.
Xlow_iso1 xlow_well.va1 vddh_low_well 0 isolbox l={iso1_length} w={iso1_width}
+ aw={island1_area} pw={island1_perimeter} ab={buried1_area} pb={buried1_perimeter}
Xlow_nwell1 vddh_low_well 0 ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xlow_iso2 xlow_well.va2 vddh_low_well 0 isolbox l={iso2_length} w={iso2_width}
+ aw={island2_area} pw={island2_perimeter} ab={buried2_area} pb={buried2_perimeter}
Xlow_nwell2 vddh_low_well 0 ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}
Xhigh_iso1 xhigh_well.va1 vddh_high_well 0 isolbox l={iso1_length} w={iso1_width}
+ aw={island1_area} pw={island1_perimeter} ab={buried1_area} pb={buried1_perimeter}
Xhigh_nwell1 vddh_high_well 0 ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xhigh_iso2 xhigh_well.va2 vddh_high_well 0 isolbox l={iso2_length} w={iso2_width}
+ aw={island2_area} pw={island2_perimeter} ab={buried2_area} pb={buried2_perimeter}
Xhigh_nwell2 vddh_high_well 0 ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}

* JUNCTION REACH
* In each tied copy A is high and one VA is held through the same flattened name. VA1 at VDDH
* turns MP1 hard on against MN1, so Y1 rises and Y falls. VA2 at VSS leaves stage 2 no pull-up,
* so Y stays low. Under a layout fault the extracted net can lose its name, and then the figures
* with junctions are not printed.
Vtie1_supply vddh_tie1 0 {vdd}
Xtie1 a_high y_tie1 vddh_tie1 0 ls_dls_buf_1
Vtie1 xtie1.va1 0 {vdd}
Vtie2_supply vddh_tie2 0 {vdd}
Xtie2 a_high y_tie2 vddh_tie2 0 ls_dls_buf_1
Vtie2 xtie2.va2 0 0

* STARTING POINT
* Each buffer's Y, and each VA that an isolbox names, is started near its state. Without these
* hints source stepping gives up on the operating point of all six copies on the extracted slice
* at ss_125, while the four measured copies alone converge. The hints name no net that only the
* cell defines, because a hint on a lost name would void the run.
.nodeset v(y_low_bare)=0 v(y_high_bare)={vdd} v(y_low_well)=0 v(y_high_well)={vdd}
.nodeset v(xlow_well.va1)={vdd} v(xlow_well.va2)={vdd-0.1} v(xhigh_well.va1)=1.6 v(xhigh_well.va2)={vdd}

.control
* ngspice falls back on a 10 us transient when .op fails, and the currents it leaves behind
* are charging currents, not leakage. The fallback is switched off, so a failed .op is an error.
optran 1 1 1 0 0 0
op

* STATE CHECKS
* A state with Y1 or Y on the wrong side of VDDH/2, or with Y1, Y, VA1 or VA2 more than 50 mV
* past a rail, is a false operating point and prints no figure. The buffers without junctions
* are checked on their inner nets only once the VA names are known to reach the cell, so a
* layout fault that loses a name still gets their figures.
let vddh = v(vddh_low_bare)
let top = vddh + 0.05
let bottom = -0.05
let half = vddh / 2
let reached = v(y_tie1) lt half and v(y_tie2) lt half
let good_low_bare = v(y_low_bare) gt bottom and v(y_low_bare) lt half
let good_high_bare = v(y_high_bare) gt half and v(y_high_bare) lt top
let good_low_well = 0
let good_high_well = 0

if reached
  let good_low_bare = good_low_bare and v(xlow_bare.y1) gt half and v(xlow_bare.y1) lt top
  let good_low_bare = good_low_bare and v(xlow_bare.va1) gt bottom and v(xlow_bare.va1) lt top
  let good_low_bare = good_low_bare and v(xlow_bare.va2) gt bottom and v(xlow_bare.va2) lt top
  let good_high_bare = good_high_bare and v(xhigh_bare.y1) gt bottom and v(xhigh_bare.y1) lt half
  let good_high_bare = good_high_bare and v(xhigh_bare.va1) gt bottom and v(xhigh_bare.va1) lt top
  let good_high_bare = good_high_bare and v(xhigh_bare.va2) gt bottom and v(xhigh_bare.va2) lt top

  let good_low_well = v(y_low_well) gt bottom and v(y_low_well) lt half
  let good_low_well = good_low_well and v(xlow_well.y1) gt half and v(xlow_well.y1) lt top
  let good_low_well = good_low_well and v(xlow_well.va1) gt bottom and v(xlow_well.va1) lt top
  let good_low_well = good_low_well and v(xlow_well.va2) gt bottom and v(xlow_well.va2) lt top
  let good_high_well = v(y_high_well) gt half and v(y_high_well) lt top
  let good_high_well = good_high_well and v(xhigh_well.y1) gt bottom and v(xhigh_well.y1) lt half
  let good_high_well = good_high_well and v(xhigh_well.va1) gt bottom and v(xhigh_well.va1) lt top
  let good_high_well = good_high_well and v(xhigh_well.va2) gt bottom and v(xhigh_well.va2) lt top

  echo "va_without_junctions: VA1 $&v(xlow_bare.va1) V and VA2 $&v(xlow_bare.va2) V with A low"
  echo "va_without_junctions: VA1 $&v(xhigh_bare.va1) V and VA2 $&v(xhigh_bare.va2) V with A high"
  echo "va_with_junctions: VA1 $&v(xlow_well.va1) V and VA2 $&v(xlow_well.va2) V with A low"
  echo "va_with_junctions: VA1 $&v(xhigh_well.va1) V and VA2 $&v(xhigh_well.va2) V with A high"
else
  echo "junctions_unreached: Y of the tied copies at $&v(y_tie1) V (VA1) and $&v(y_tie2) V (VA2), so a flattened name is not the cell's net"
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
  echo "false_state: A low with junctions, Y at $&v(y_low_well) V"
end
if good_high_well
  let leak = -i(vhigh_well) * 1e12
  echo "leak_a_high_well_pa = $&leak"
else
  echo "false_state: A high with junctions, Y at $&v(y_high_well) V"
end
.endc
.end
