* ls_dls_buf_1 output after a 20 ns low pulse on A, from a long hold with A high
.option gmin=1e-18
.option reltol=1e-4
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

* RUN SETTINGS
* The control block sets these between runs. The pulse is 20 ns wide between the 50 % points of
* its 100 ps edges and starts at first, so a first of 100 s holds A high for every run here.
.param first=100 pulse=20n edge=100p
.param ic_y1=0 ic_va1=0 ic_y=0 ic_va2=0

* SUPPLY AND INPUT
Vhigh VDDH 0 {vdd}
Vin A 0 pwl(0 {vddl} {first} {vddl} {first+edge} 0 {first+pulse} 0 {first+pulse+edge} {vddl})

* BUFFER
Xdut A Y VDDH 0 ls_dls_buf_1
Cload Y 0 5f

* WELL JUNCTIONS
* Each stage carries its whole isolbox on its own VA and its MP NWell diode, because the charge
* that VA1's junction holds is shared onto Y1 as soon as A falls, and it is what could pull Y
* down. The cell has no VA port, so each isolbox reaches its VA through the flattened net name.
Xiso1 xdut.va1 VDDH 0 isolbox l={iso1_length} w={iso1_width}
+ aw={island1_area} pw={island1_perimeter} ab={buried1_area} pb={buried1_perimeter}
Xnwell1 VDDH 0 ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xiso2 xdut.va2 VDDH 0 isolbox l={iso2_length} w={iso2_width}
+ aw={island2_area} pw={island2_perimeter} ab={buried2_area} pb={buried2_perimeter}
Xnwell2 VDDH 0 ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}

* START STATE
* Every transient starts with these nodes forced to a state that the operating point or the
* hold left. Without hints the operating point can land VA far below VSS with the isolbox's
* inner diode in breakdown, so each VA starts near the level that its stage's input sets.
.ic v(xdut.y1)={ic_y1} v(xdut.va1)={ic_va1} v(y)={ic_y} v(xdut.va2)={ic_va2}
.nodeset v(xdut.va1)={vddl+0.5} v(xdut.va2)={vdd-0.2}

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

* OPERATING POINT
* Solved at ngspice's default reltol, because at 1e-4 the solver can accept a false state in
* which every current is femtoamperes.
option reltol=1e-3
op
let inside = v(xdut.y1) gt bottom and v(xdut.y1) lt top and v(xdut.va1) gt bottom and v(xdut.va1) lt top
let inside = inside and v(y) gt bottom and v(y) lt top and v(xdut.va2) gt bottom and v(xdut.va2) lt top
let logic = v(y) gt half and v(xdut.y1) lt half
let false_state = 1 - (inside and logic)
if false_state
  echo "Error: false operating point with A high: Y1 $&v(xdut.y1), VA1 $&v(xdut.va1), Y $&v(y), VA2 $&v(xdut.va2) V"
end
set start_y1 = $&v(xdut.y1)
set start_va1 = $&v(xdut.va1)
set start_y = $&v(y)
set start_va2 = $&v(xdut.va2)
alterparam ic_y1 = $start_y1
alterparam ic_va1 = $start_va1
alterparam ic_y = $start_y
alterparam ic_va2 = $start_va2
reset

* LONG HOLD
* A held high for 20 s from the operating point. Its end state is where the pulse starts, and a
* node that moves more than 20 mV on the way shows a state that is no DC solution.
option reltol=1e-4
tran 1m 20 0 1m
if length(time) ge $point_limit
  echo "Error: the hold run stopped at the $point_limit point limit"
end
let drift = vecmax(abs(v(xdut.y1) - ($start_y1)))
let drift = max(drift, vecmax(abs(v(xdut.va1) - ($start_va1))))
let drift = max(drift, vecmax(abs(v(y) - ($start_y))))
let drift = max(drift, vecmax(abs(v(xdut.va2) - ($start_va2))))
if drift gt 0.02
  echo "Error: the operating point moves $&drift V in 20 s with A held high"
end
let drift_mv = 1000 * drift
let last = length(time) - 1
let end_y1 = v(xdut.y1)[last]
let end_va1 = v(xdut.va1)[last]
let end_y = v(y)[last]
let end_va2 = v(xdut.va2)[last]
alterparam ic_y1 = $&end_y1
alterparam ic_va1 = $&end_va1
alterparam ic_y = $&end_y
alterparam ic_va2 = $&end_va2
set held_y = $&end_y
set drift = $&drift_mv

* PULSE RUNS
* A short run at a 0.5 ns step cap resolves the pulse and the share from VA1 onto Y1, and longer
* runs what follows. Each run's maximum step is a 20,000th of its length, and each starts from
* the held state. The least Y is taken over all three.
alterparam first = 1n
reset
set least = $held_y
set y1_peak = 0
foreach run_length 10u 20m 20
  let step_cap = $run_length / 20000
  option reltol=1e-4
  tran $&step_cap $run_length 0 $&step_cap
  if length(time) ge $point_limit
    echo "Error: the $run_length run stopped at the $point_limit point limit"
  end
  let least = min(vecmin(v(y)), $least)
  set least = $&least
  let y1_peak = max(vecmax(v(xdut.y1)), $y1_peak)
  set y1_peak = $&y1_peak
end
let last = length(time) - 1
let end_y = v(y)[last]

* FIGURES
let least_pct = 100 * $least / supply
let end_pct = 100 * end_y / supply
let held_pct = 100 * $held_y / supply
echo "glitch_least_pct = $&least_pct"
echo "glitch_end_pct = $&end_pct"
echo "held_high_pct = $&held_pct"
echo "y1_peak_v = $y1_peak"
echo "hold_drift_mv = $drift"
.endc
.end
