* ls_dls_buf_1 energy per transition into 5 fF, from the operating point of the previous input level
.option gmin=1e-18
.option reltol=1e-4

* Gear integration, because trapezoidal integration rings in the supply currents once the step
* grows long, and the energy is integrated from them.
.option method=gear
.csparam supply={vdd}

* DRAWN WELLS
* Each stage's isolated PWell and MP NWell, as isoslice/well.py measures them on
* build/gds/ls_dls_buf_1.gds, stage 1 on the left. Both stages are drawn alike.
.param iso1_length=8.84u iso1_width=8.91u
.param island1_area=33.5808p island1_perimeter=23.18u
.param buried1_area=60.7608p buried1_perimeter=31.18u
.param mp1_length=4.92u mp1_width=4.28u mp1_area=21.0576p mp1_perimeter=18.4u
.param iso2_length=8.84u iso2_width=8.91u
.param island2_area=33.5808p island2_perimeter=23.18u
.param buried2_area=60.7608p buried2_perimeter=31.18u
.param mp2_length=4.92u mp2_width=4.28u mp2_area=21.0576p mp2_perimeter=18.4u

* START STATES
* The control block sets these to the operating point of each input level, so every buffer
* starts in its own state.
.param low_y1=0 low_va1=0 low_y=0 low_va2=0 high_y1=0 high_va1=0 high_y=0 high_va2=0

* INPUTS
* Each edge starts from the operating point of the input level before it: A rises from 0 for the
* rising Y, and falls from vddl for the falling Y.
Vrises Ar 0 pwl(0 0 1n 0 1.1n {vddl})
Vfalls Af 0 pwl(0 {vddl} 1n {vddl} 1.1n 0)
Vheld_high Ah 0 {vddl}
Vheld_low Al 0 0

* BUFFERS
* Each buffer has its own VDDH source. The first two switch, and the last two hold the state that
* each edge ends in, for the leakage drawn over the same window.
Vsup_rise vddh_rise 0 {vdd}
Xrise Ar Yr vddh_rise 0 ls_dls_buf_1
Crise Yr 0 5f
Vsup_fall vddh_fall 0 {vdd}
Xfall Af Yf vddh_fall 0 ls_dls_buf_1
Cfall Yf 0 5f
Vsup_high vddh_high 0 {vdd}
Xhigh Ah Yh vddh_high 0 ls_dls_buf_1
Chigh Yh 0 5f
Vsup_low vddh_low 0 {vdd}
Xlow Al Yl vddh_low 0 ls_dls_buf_1
Clow Yl 0 5f

* WELL JUNCTIONS
* Every stage carries its whole isolbox on its own VA and its MP NWell diode. The charge that VA's
* junction shares onto the stage output at the edge is drawn from VDDH again as the header refills
* it. The cell has no VA port, so each isolbox reaches its VA through the flattened net name.
.subckt wells va1 va2 vddh vss
Xiso1 va1 vddh vss isolbox l={iso1_length} w={iso1_width}
+ aw={island1_area} pw={island1_perimeter} ab={buried1_area} pb={buried1_perimeter}
Xnwell1 vddh vss ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xiso2 va2 vddh vss isolbox l={iso2_length} w={iso2_width}
+ aw={island2_area} pw={island2_perimeter} ab={buried2_area} pb={buried2_perimeter}
Xnwell2 vddh vss ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}
.ends
Xwells_rise xrise.va1 xrise.va2 vddh_rise 0 wells
Xwells_fall xfall.va1 xfall.va2 vddh_fall 0 wells
Xwells_high xhigh.va1 xhigh.va2 vddh_high 0 wells
Xwells_low xlow.va1 xlow.va2 vddh_low 0 wells

* Every transient starts with these nodes forced to the operating point. Without hints the
* operating point can land VA far below VSS with the isolbox's inner diode in breakdown, so each
* VA starts near the level that its stage's input sets.
.ic v(xrise.y1)={low_y1} v(xrise.va1)={low_va1} v(Yr)={low_y} v(xrise.va2)={low_va2}
+ v(xlow.y1)={low_y1} v(xlow.va1)={low_va1} v(Yl)={low_y} v(xlow.va2)={low_va2}
+ v(xfall.y1)={high_y1} v(xfall.va1)={high_va1} v(Yf)={high_y} v(xfall.va2)={high_va2}
+ v(xhigh.y1)={high_y1} v(xhigh.va1)={high_va1} v(Yh)={high_y} v(xhigh.va2)={high_va2}
.nodeset v(xrise.va1)={vdd-0.2} v(xrise.va2)={vdd-0.5} v(xlow.va1)={vdd-0.2} v(xlow.va2)={vdd-0.5}
+ v(xfall.va1)={vddl+0.5} v(xfall.va2)={vdd-0.2} v(xhigh.va1)={vddl+0.5} v(xhigh.va2)={vdd-0.2}

.control
* A failed operating point ends the run, and so does a transient at 200000 points, ten times what
* the step cap asks for. ngspice has no other step limit, and a broken netlist can crawl at tiny
* steps without end. A stopped run keeps the points it has, so it is voided.
optran 1 1 1 0 0 0
set point_limit = 200000
stop after $point_limit

let half = supply / 2
let top = supply + 0.05
let bottom = -0.05
let band = 0.01 * supply

* OPERATING POINT
* Solved at ngspice's default reltol, because at 1e-4 the solver can accept a false state in
* which every current is femtoamperes. The held buffers stand for both states, and each must
* have Y and Y1 on their own sides of VDDH/2 with every node inside the rails.
option reltol=1e-3
op
let inside = v(xlow.y1) lt top and v(xlow.va1) gt bottom and v(xlow.va1) lt top
let inside = inside and v(Yl) gt bottom and v(xlow.va2) gt bottom and v(xlow.va2) lt top
let inside = inside and v(xhigh.y1) gt bottom and v(xhigh.va1) gt bottom and v(xhigh.va1) lt top
let inside = inside and v(Yh) lt top and v(xhigh.va2) gt bottom and v(xhigh.va2) lt top
let logic = v(Yl) lt half and v(xlow.y1) gt half and v(Yh) gt half and v(xhigh.y1) lt half
let false_state = 1 - (inside and logic)
if false_state
  echo "Error: false operating point: Y1 $&v(xlow.y1) and $&v(xhigh.y1), Y $&v(Yl) and $&v(Yh) V with A low and high"
end
alterparam low_y1 = $&v(xlow.y1)
alterparam low_va1 = $&v(xlow.va1)
alterparam low_y = $&v(Yl)
alterparam low_va2 = $&v(xlow.va2)
alterparam high_y1 = $&v(xhigh.y1)
alterparam high_va1 = $&v(xhigh.va1)
alterparam high_y = $&v(Yh)
alterparam high_va2 = $&v(xhigh.va2)
reset

* RUNS
* A short run serves hot corners and a long one the slow ones. Each run's maximum step is a
* 20,000th of its length. The window is the whole run, and it ends only once Y and Y1 of each
* switching buffer lie within 1 % of VDDH of its held twin. VA, refilled through femtoamperes,
* need not have settled by then.
set finished = 0
foreach run_length 20m 20
  if $finished = 0
    let step_cap = $run_length / 20000
    option reltol=1e-4
    tran $&step_cap $run_length 0 $&step_cap
    if length(time) ge $point_limit
      echo "Error: the $run_length run stopped at the $point_limit point limit"
    end
    set window = $run_length
    let last = length(time) - 1
    let apart = abs(v(Yr)[last] - v(Yh)[last])
    let apart = max(apart, abs(v(xrise.y1)[last] - v(xhigh.y1)[last]))
    let apart = max(apart, abs(v(Yf)[last] - v(Yl)[last]))
    let apart = max(apart, abs(v(xfall.y1)[last] - v(xlow.y1)[last]))
    if apart lt band
      set finished = 1
    end
  end
end
if $finished = 0
  echo "Error: a switching buffer has not settled at the end of the longest run"
end

* ENERGY
* Charge drawn from each switching buffer's supply over the window, less that of its held twin,
* times VDDH. The raw file carries the same currents for the second integral in energy.py.
meas tran charge_rise integ i(vsup_rise) from=0 to=$window
meas tran charge_fall integ i(vsup_fall) from=0 to=$window
meas tran charge_high integ i(vsup_high) from=0 to=$window
meas tran charge_low integ i(vsup_low) from=0 to=$window
let rise_fj = 1e15 * supply * (charge_high - charge_rise)
let fall_fj = 1e15 * supply * (charge_low - charge_fall)
echo "energy_rise_fj = $&rise_fj"
echo "energy_fall_fj = $&fall_fj"
let window_s = $window
echo "energy_window_s = $&window_s"
set filetype = binary
write buf_energy.raw i(vsup_rise) i(vsup_fall) i(vsup_high) i(vsup_low) v(Yr) v(Yf)
.endc
.end
