* ls_dls_buf_1 rise and fall t50 into 5 fF, from the operating point and after three cycles of 1 ms holds
.option gmin=1e-18
.option reltol=1e-4
.csparam supply={vdd}
.csparam input_high={vddl}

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
* The control block sets these between runs. A starts at before x vddl and toggles every hold from
* first on, and the first edge is the measured one. A first of 100 s holds A for every run here,
* and a hold of 1000 s leaves the measured edge alone.
.param before=0 first=100 hold=1000 edge=100p
.param ic_y1=0 ic_va1=0 ic_y=0 ic_va2=0

* SUPPLY AND INPUT
Vhigh VDDH 0 {vdd}
Vin A 0 pwl(0 {before*vddl}
+ {first} {before*vddl} {first+edge} {(1-before)*vddl}
+ {first+(edge+hold)} {(1-before)*vddl} {first+(edge+hold)+edge} {before*vddl}
+ {first+2*(edge+hold)} {before*vddl} {first+2*(edge+hold)+edge} {(1-before)*vddl}
+ {first+3*(edge+hold)} {(1-before)*vddl} {first+3*(edge+hold)+edge} {before*vddl}
+ {first+4*(edge+hold)} {before*vddl} {first+4*(edge+hold)+edge} {(1-before)*vddl}
+ {first+5*(edge+hold)} {(1-before)*vddl} {first+5*(edge+hold)+edge} {before*vddl})

* BUFFER
Xdut A Y VDDH 0 ls_dls_buf_1
Cload Y 0 5f

* WELL JUNCTIONS
* Each stage carries its whole isolbox on its own VA and its MP NWell diode, because the charge
* that VA's junction holds is shared onto the stage output within nanoseconds of the edge. The
* cell has no VA port, so each isolbox reaches its VA through the flattened net name.
Xiso1 xdut.va1 VDDH 0 isolbox l={iso1_length} w={iso1_width}
+ aw={island1_area} pw={island1_perimeter} ab={buried1_area} pb={buried1_perimeter}
Xnwell1 VDDH 0 ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xiso2 xdut.va2 VDDH 0 isolbox l={iso2_length} w={iso2_width}
+ aw={island2_area} pw={island2_perimeter} ab={buried2_area} pb={buried2_perimeter}
Xnwell2 VDDH 0 ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}

* START STATE
* Every transient starts with these nodes forced to a state that an operating point or an input
* history left. Without hints the operating point can land VA far below VSS with the isolbox's
* inner diode in breakdown, so each VA starts near the level that its stage's input sets.
.ic v(xdut.y1)={ic_y1} v(xdut.va1)={ic_va1} v(y)={ic_y} v(xdut.va2)={ic_va2}
.nodeset v(xdut.va1)={before*(vddl+0.5)+(1-before)*(vdd-0.2)}
+ v(xdut.va2)={before*(vdd-0.2)+(1-before)*(vdd-0.5)}

.control
* A failed operating point ends the run, and so does a transient at 200000 points, ten times what
* the step cap of the longest run asks for. ngspice has no other step limit, and a broken netlist
* can crawl at tiny steps without end. A stopped run keeps the points it has, so it is voided.
optran 1 1 1 0 0 0
set point_limit = 200000
stop after $point_limit

let half = supply / 2
let input_half = input_high / 2
let top = supply + 0.05
let bottom = -0.05
let history_end = 1n + 6 * (100p + 1m)

* Level 0 is the rise (A low before the edge), level 1 the fall.
foreach level 0 1
  alterparam before = $level
  alterparam first = 100
  alterparam hold = 1000
  reset

  * OPERATING POINT
  * Solved at ngspice's default reltol, because at 1e-4 the solver can accept a false state in
  * which every current is femtoamperes. The transients then start from it through .ic.
  option reltol=1e-3
  op
  let inside = v(xdut.y1) gt bottom and v(xdut.y1) lt top and v(xdut.va1) gt bottom and v(xdut.va1) lt top
  let inside = inside and v(y) gt bottom and v(y) lt top and v(xdut.va2) gt bottom and v(xdut.va2) lt top
  let logic = ((v(y) gt half) eq $level) and ((v(xdut.y1) gt half) ne $level)
  let false_state = 1 - (inside and logic)
  if false_state
    echo "Error: false operating point with A at level $level: Y1 $&v(xdut.y1), VA1 $&v(xdut.va1), Y $&v(y), VA2 $&v(xdut.va2) V"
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

  * SETTLE CHECK
  * A held for 20 s from the operating point. A node that moves more than 20 mV shows a state
  * that is no DC solution.
  option reltol=1e-4
  tran 1m 20 0 1m
  if length(time) ge $point_limit
    echo "Error: the settle run stopped at the $point_limit point limit"
  end
  let drift = vecmax(abs(v(xdut.y1) - ($start_y1)))
  let drift = max(drift, vecmax(abs(v(xdut.va1) - ($start_va1))))
  let drift = max(drift, vecmax(abs(v(y) - ($start_y))))
  let drift = max(drift, vecmax(abs(v(xdut.va2) - ($start_va2))))
  if drift gt 0.02
    echo "Error: the operating point with A at level $level moves $&drift V in 20 s with A held"
  end
  let drift_mv = 1000 * drift
  set drift_$level = $&drift_mv

  * Periodic 0 starts from the operating point, periodic 1 from the end of the history.
  foreach periodic 0 1

    * INPUT HISTORY
    * Three full cycles of 1 ms holds from the operating point, ending where the measured edge
    * begins. The step cap is a thousandth of a hold.
    if $periodic = 1
      alterparam first = 1n
      alterparam hold = 1m
      reset
      option reltol=1e-4
      tran 1u $&history_end 0 1u
      if length(time) ge $point_limit
        echo "Error: the history run stopped at the $point_limit point limit"
      end
      let last = length(time) - 1
      let end_y1 = v(xdut.y1)[last]
      let end_va1 = v(xdut.va1)[last]
      let end_y = v(y)[last]
      let end_va2 = v(xdut.va2)[last]
      alterparam ic_y1 = $&end_y1
      alterparam ic_va1 = $&end_va1
      alterparam ic_y = $&end_y
      alterparam ic_va2 = $&end_va2
    end

    * MEASURED EDGE
    * A short run at a 0.5 ns step cap resolves the share from VA, and longer runs the header's
    * rise. Each run's maximum step is a 20,000th of its length, and each starts from the same
    * state. An output that has not crossed VDDH/2 at the end of the longest run reports that run's
    * length, a lower bound. An output that already lies past VDDH/2 when its edge begins has no
    * edge to time, so that figure is not printed and its row fails. That happens after 1 ms holds
    * when the edge before has not reached VDDH/2 within its hold.
    alterparam first = 1n
    alterparam hold = 1000
    reset
    set found = 0
    set past = 0
    set t50 = 20
    foreach run_length 10u 20m 20
      if $found = 0
        let step_cap = $run_length / 20000
        option reltol=1e-4
        tran $&step_cap $run_length 0 $&step_cap
        if length(time) ge $point_limit
          echo "Error: the $run_length run stopped at the $point_limit point limit"
        end
        let y_before = v(y)[0]
        set y_before = $&y_before
        let va_before = v(xdut.va2)[0] * (1 - $level) + v(xdut.va1)[0] * $level
        set va_before = $&va_before
        let on_time = (v(y)[0] gt half) eq $level
        if on_time
          if $level = 0
            let crossed = vecmax(v(y)) ge half
          else
            let crossed = vecmin(v(y)) le half
          end
          if crossed
            meas tran input_mid when v(A)=$&input_half cross=1
            meas tran output_mid when v(y)=$&half cross=1
            let t50 = output_mid - input_mid
            set t50 = $&t50
            set found = 1
          end
        else
          set t50 = 0
          set past = 1
          set found = 1
        end
      end
    end
    let t50_ms = 1000 * $t50
    set t50_$level$periodic = $&t50_ms
    set va_before_$level$periodic = $va_before
    set y_before_$level$periodic = $y_before
    set past_$level$periodic = $past
    if $past = 1
      echo "already_past: A at level $level, periodic $periodic, Y at $y_before V before the edge"
    end
  end
end

* FIGURES
if $past_00 = 0
  echo "t50_rise_op_ms = $t50_00"
end
if $past_01 = 0
  echo "t50_rise_periodic_ms = $t50_01"
end
if $past_10 = 0
  echo "t50_fall_op_ms = $t50_10"
end
if $past_11 = 0
  echo "t50_fall_periodic_ms = $t50_11"
end
echo "va2_before_rise_op_v = $va_before_00"
echo "va2_before_rise_periodic_v = $va_before_01"
echo "va1_before_fall_op_v = $va_before_10"
echo "va1_before_fall_periodic_v = $va_before_11"
echo "y_before_rise_periodic_v = $y_before_01"
echo "y_before_fall_periodic_v = $y_before_11"
echo "op_drift_a_low_mv = $drift_0"
echo "op_drift_a_high_mv = $drift_1"
.endc
.end
