* ls_dls_buf_1 rise and fall at Liberty's 20 ns and 5 fF, with and without each stage's island junction
.option gmin=1e-18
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
* Liberty's own edge: a straight ramp whose 20 to 80 % time is 20 ns, so its full swing takes
* 20 / 0.6 ns, starting 1 ns into the run from the operating point of the level before it. The
* control block sets before (0: A low before the edge, 1: A high) and the start state.
.param before=0 lead=1n ramp={20n/0.6}
.param ic_y1=0 ic_va1=0 ic_y=0 ic_va2=0

* SUPPLY AND INPUT
Vhigh VDDH 0 {vdd}
Vin A 0 pwl(0 {before*vddl} {lead} {before*vddl} {lead+ramp} {(1-before)*vddl})

* BUFFER
Xdut A Y VDDH 0 ls_dls_buf_1
Cload Y 0 5f

* WELL JUNCTIONS
* The fixture's six junctions, each stage's isolbox in its two halves and its MP NWell diode: the
* nBuLay's and MP's NWell's to the substrate, and the island's from VA to its NWell ring. The
* islands' junctions stand only while the parameter island is 1 (the cell as built), and the
* control block runs everything again with it at 0 (the netlist without them). The cell has no
* VA port, so each island reaches its VA through the flattened net name.
.param island=1
Xnbl1 VDDH 0 ddnwpsub l={iso1_length} w={iso1_width} ab={buried1_area} pb={buried1_perimeter}
Xnwell1 VDDH 0 ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xnbl2 VDDH 0 ddnwpsub l={iso2_length} w={iso2_width} ab={buried2_area} pb={buried2_perimeter}
Xnwell2 VDDH 0 ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}
.if (island == 1)
Xisland1 xdut.va1 VDDH dpwdnw l={iso1_length} w={iso1_width} aw={island1_area} pw={island1_perimeter}
Xisland2 xdut.va2 VDDH dpwdnw l={iso2_length} w={iso2_width} aw={island2_area} pw={island2_perimeter}
.endif

* START STATE
* Each edge starts from the operating point of the level before it, forced by .ic. Without a
* hint the operating point can land a VA far below VSS with its island's diode in breakdown, so
* each VA starts near the level that its stage's input sets, as in buf_delay.
.ic v(xdut.y1)={ic_y1} v(xdut.va1)={ic_va1} v(y)={ic_y} v(xdut.va2)={ic_va2}
.nodeset v(xdut.va1)={before*(vddl+0.5)+(1-before)*(vdd-0.2)}
+ v(xdut.va2)={before*(vdd-0.2)+(1-before)*(vdd-0.5)}

.control
* A failed operating point ends the run, and so does a transient at 200000 points, ten times what
* the step cap of a run asks for. A stopped run keeps the points it has, so it is voided below.
optran 1 1 1 0 0 0
set point_limit = 200000
stop after $point_limit

let half = supply / 2
let input_half = input_high / 2
let top = supply + 0.05
let bottom = -0.05
let lower = 0.2 * supply
let upper = 0.8 * supply
let near_high = 0.99 * supply
let near_low = 0.01 * supply
let ramp_start = 1n

* Level 0 is A low before the edge, so Y rises; level 1 is A high, so Y falls.
foreach island 1 0
foreach level 0 1
  alterparam island = $island
  alterparam before = $level
  reset

  * OPERATING POINT
  * Solved at ngspice's default reltol, as in the other dynamic benches, then carried into the
  * transients through .ic. Its VDDH current is the leakage of the state that the other edge
  * ends in.
  option reltol=1e-3
  op
  let inside = v(xdut.y1) gt bottom and v(xdut.y1) lt top and v(xdut.va1) gt bottom and v(xdut.va1) lt top
  let inside = inside and v(y) gt bottom and v(y) lt top and v(xdut.va2) gt bottom and v(xdut.va2) lt top
  let logic = ((v(y) gt half) eq $level) and ((v(xdut.y1) gt half) ne $level)
  if (inside and logic) = 0
    echo "Error: false operating point with A at level $level, island $island: Y1 $&v(xdut.y1), VA1 $&v(xdut.va1), Y $&v(y), VA2 $&v(xdut.va2) V"
  end
  let state_leakage = -i(vhigh) * supply
  set leakage_$island$level = $&state_leakage
  set start_y1 = $&v(xdut.y1)
  set start_va1 = $&v(xdut.va1)
  set start_y = $&v(y)
  set start_va2 = $&v(xdut.va2)
  alterparam ic_y1 = $start_y1
  alterparam ic_va1 = $start_va1
  alterparam ic_y = $start_y
  alterparam ic_va2 = $start_va2
  reset

  * EDGE
  * Runs grow tenfold until Y has come within 1 % of its new rail in the first half of the run,
  * and Y1 within 1 % of the other rail, because Y1 ends its swing long after Y has crossed.
  * Each run's maximum step is a 20,000th of its length. An edge that never settles prints nothing,
  * and its rows fail.
  set found = 0
  foreach run_length 2u 20u 200u 2m 20m 200m 2 20
    if $found = 0
      let step_cap = $run_length / 20000
      option reltol=1e-4
      option method=gear
      tran $&step_cap $run_length 0 $&step_cap
      if length(time) ge $point_limit
        echo "Error: the $run_length run stopped at the $point_limit point limit"
      end
      let last = length(time) - 1
      let limit = ramp_start + $run_length / 2
      if $level = 0
        let settled = v(y)[$&last] gt near_high and v(xdut.y1)[$&last] lt near_low
      else
        let settled = v(y)[$&last] lt near_low and v(xdut.y1)[$&last] gt near_high
      end
      if settled
        if $level = 0
          meas tran y_settle when v(y)=$&near_high rise=last
          meas tran y1_settle when v(xdut.y1)=$&near_low fall=last
        else
          meas tran y_settle when v(y)=$&near_low fall=last
          meas tran y1_settle when v(xdut.y1)=$&near_high rise=last
        end
        let y_settle = max(y_settle, y1_settle)
        if y_settle le limit
          set found = 1
          meas tran input_mid when v(a)=$&input_half cross=1
          meas tran output_mid when v(y)=$&half cross=1
          if $level = 0
            meas tran output_lower when v(y)=$&lower rise=1
            meas tran output_upper when v(y)=$&upper rise=1
          else
            meas tran output_lower when v(y)=$&lower fall=1
            meas tran output_upper when v(y)=$&upper fall=1
          end
          let window_end = ramp_start + 1.25 * (y_settle - ramp_start)
          meas tran supply_charge integ i(vhigh) from=$&ramp_start to=$&window_end
          let delay_ns = 1e9 * (output_mid - input_mid)
          let transition_ns = 1e9 * abs(output_upper - output_lower)
          let window = window_end - ramp_start
          let drawn_fj = -1e15 * supply_charge * supply
          set delay_$island$level = $&delay_ns
          set transition_$island$level = $&transition_ns
          set drawn_$island$level = $&drawn_fj
          set window_$island$level = $&window
        end
      end
    end
  end
  if $found = 0
    echo "Error: Y did not settle after the edge from A at level $level, island $island"
  end
end
end

* FIGURES
* Internal energy as Liberty states it: the VDDH energy of the window, less the leakage of the
* state the edge ends in over the window and, for a rising Y, the load's C V^2, each netlist with
* its own leakage. The cell as built prints plain names, the netlist without the island junctions
* names that start with bare_.
let rise_energy = $drawn_10 - 1e15 * $leakage_11 * $window_10 - 1e15 * 5f * supply * supply
echo "rise_delay_ns = $delay_10"
echo "rise_transition_ns = $transition_10"
echo "rise_energy_fj = $&rise_energy"
let fall_energy = $drawn_11 - 1e15 * $leakage_10 * $window_11
echo "fall_delay_ns = $delay_11"
echo "fall_transition_ns = $transition_11"
echo "fall_energy_fj = $&fall_energy"
let leakage_a_low_pw = 1e12 * $leakage_10
let leakage_a_high_pw = 1e12 * $leakage_11
echo "leakage_a_low_pw = $&leakage_a_low_pw"
echo "leakage_a_high_pw = $&leakage_a_high_pw"
let bare_rise_energy = $drawn_00 - 1e15 * $leakage_01 * $window_00 - 1e15 * 5f * supply * supply
echo "bare_rise_delay_ns = $delay_00"
echo "bare_rise_transition_ns = $transition_00"
echo "bare_rise_energy_fj = $&bare_rise_energy"
let bare_fall_energy = $drawn_01 - 1e15 * $leakage_00 * $window_01
echo "bare_fall_delay_ns = $delay_01"
echo "bare_fall_transition_ns = $transition_01"
echo "bare_fall_energy_fj = $&bare_fall_energy"
let bare_leakage_a_low_pw = 1e12 * $leakage_00
let bare_leakage_a_high_pw = 1e12 * $leakage_01
echo "bare_leakage_a_low_pw = $&bare_leakage_a_low_pw"
echo "bare_leakage_a_high_pw = $&bare_leakage_a_high_pw"
quit
.endc
.end
