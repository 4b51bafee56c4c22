* ls_dls_buf_1 where the share from VA2 lands Y 1 us after A rises, against load, with and without VA's junction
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

* SUPPLY AND INPUT
* A rises at 1 ns in 100 ps, from the operating point with A low.
Vhigh VDDH 0 {vdd}
Vin A 0 pwl(0 0 1n 0 1.1n {vddl})

* RUN SETTINGS
* The control block sets the load and the start state between runs. The sweep starts at 1 fF, the
* smallest load of Liberty's axis.
.param load_ff=5
.param well_y1=0 well_va1=0 well_y=0 well_va2=0 bare_y1=0 bare_va1=0 bare_y=0 bare_va2=0

* BUFFER WITH THE WELLS
* Each stage carries its whole isolbox on its own VA and its MP NWell diode, as the layout has
* them. The cell has no VA port, so each isolbox reaches its VA through the flattened net name.
Xwell A ywell VDDH 0 ls_dls_buf_1
Cwell ywell 0 {load_ff*1e-15}
Xiso1 xwell.va1 VDDH 0 isolbox l={iso1_length} w={iso1_width}
+ aw={island1_area} pw={island1_perimeter} ab={buried1_area} pb={buried1_perimeter}
Xnwell1 VDDH 0 ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xiso2 xwell.va2 VDDH 0 isolbox l={iso2_length} w={iso2_width}
+ aw={island2_area} pw={island2_perimeter} ab={buried2_area} pb={buried2_perimeter}
Xnwell2 VDDH 0 ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}

* BUFFER WITHOUT VA'S JUNCTION
* The netlist that Liberty is made on. Its fixture adds only the substrate diodes of the nBuLay and
* of MP's NWell, which lie across VDDH and VSS and move neither Y nor VA, so this copy carries none.
Xbare A ybare VDDH 0 ls_dls_buf_1
Cbare ybare 0 {load_ff*1e-15}

* START STATE
* The transient starts with these nodes forced to the operating point. Without hints the
* operating point can land VA far below VSS with the isolbox's inner diode in breakdown. With A
* low, VA1 follows Y1 up and VA2 sits under VDDH behind MP2.
.ic v(xwell.y1)={well_y1} v(xwell.va1)={well_va1} v(ywell)={well_y} v(xwell.va2)={well_va2}
+ v(xbare.y1)={bare_y1} v(xbare.va1)={bare_va1} v(ybare)={bare_y} v(xbare.va2)={bare_va2}
.nodeset v(xwell.va1)={vdd-0.2} v(xwell.va2)={vdd-0.5} v(xbare.va1)={vdd-0.2} v(xbare.va2)={vdd-0.5}

.control
* A failed operating point ends the run, and so does a transient at 24000 points, ten times what
* the step cap asks for. ngspice has no other step limit, and a broken netlist can crawl at tiny
* steps without end. A stopped run keeps the points it has, so it is voided.
optran 1 1 1 0 0 0
set point_limit = 24000
stop after $point_limit

let half = supply / 2
let input_half = input_high / 2
let top = supply + 0.05
let bottom = -0.05

* The loads go up, so the first landing under VDDH/2 names the cliff of each netlist. A netlist
* that lands above VDDH/2 at every load has no cliff figure.
set found_well = 0
set found_bare = 0
set highest_bare = -100
foreach load 1 5 10 15 20 30
  alterparam load_ff = $load
  reset

  * OPERATING POINT
  * Solved at ngspice's default reltol, because at 1e-4 the solver can accept a false state in
  * which every current is femtoamperes. Each copy must hold Y1 high and Y low with every node
  * inside the rails.
  option reltol=1e-3
  op
  let inside = v(xwell.y1) lt top and v(xwell.va1) gt bottom and v(xwell.va1) lt top
  let inside = inside and v(ywell) gt bottom and v(xwell.va2) gt bottom and v(xwell.va2) lt top
  let inside = inside and v(xbare.y1) lt top and v(xbare.va1) gt bottom and v(xbare.va1) lt top
  let inside = inside and v(ybare) gt bottom and v(xbare.va2) gt bottom and v(xbare.va2) lt top
  let logic = v(ywell) lt half and v(xwell.y1) gt half and v(ybare) lt half and v(xbare.y1) gt half
  let false_state = 1 - (inside and logic)
  if false_state
    echo "Error: false operating point at $load fF: Y1 $&v(xwell.y1) and $&v(xbare.y1), Y $&v(ywell) and $&v(ybare) V"
  end
  alterparam well_y1 = $&v(xwell.y1)
  alterparam well_va1 = $&v(xwell.va1)
  alterparam well_y = $&v(ywell)
  alterparam well_va2 = $&v(xwell.va2)
  alterparam bare_y1 = $&v(xbare.y1)
  alterparam bare_va1 = $&v(xbare.va1)
  alterparam bare_y = $&v(ybare)
  alterparam bare_va2 = $&v(xbare.va2)
  reset

  * EDGE
  * The step cap is 0.5 ns, because the share's landing moves with a longer step.
  option reltol=1e-4
  tran 0.5n 1.2u 0 0.5n
  if length(time) ge $point_limit
    echo "Error: the $load fF run stopped at the $point_limit point limit"
  end
  meas tran input_mid when v(A)=$&input_half cross=1
  let landing_time = input_mid + 1u

  * LANDING
  * Y 1 us after A crosses VDDL/2, in % of VDDH
  meas tran landing_well find v(ywell) at=$&landing_time
  meas tran landing_bare find v(ybare) at=$&landing_time
  let well_pct = 100 * landing_well / supply
  let bare_pct = 100 * landing_bare / supply
  set well_$load = $&well_pct
  set bare_$load = $&bare_pct
  let highest = max(bare_pct, $highest_bare)
  set highest_bare = $&highest
  if $found_well = 0
    if well_pct lt 50
      set cliff_well = $load
      set found_well = 1
    end
  end
  if $found_bare = 0
    if bare_pct lt 50
      set cliff_bare = $load
      set found_bare = 1
    end
  end
end

* FIGURES
echo "landing_well_1ff_pct = $well_1"
echo "landing_well_5ff_pct = $well_5"
echo "landing_well_10ff_pct = $well_10"
echo "landing_well_15ff_pct = $well_15"
echo "landing_well_20ff_pct = $well_20"
echo "landing_well_30ff_pct = $well_30"
echo "landing_bare_1ff_pct = $bare_1"
echo "landing_bare_5ff_pct = $bare_5"
echo "landing_bare_10ff_pct = $bare_10"
echo "landing_bare_15ff_pct = $bare_15"
echo "landing_bare_20ff_pct = $bare_20"
echo "landing_bare_30ff_pct = $bare_30"
echo "landing_bare_highest_pct = $highest_bare"
if $found_well = 1
  echo "cliff_well_ff = $cliff_well"
else
  echo "cliff_well: Y lands above VDDH/2 at every load up to 30 fF"
end
if $found_bare = 1
  echo "cliff_bare_ff = $cliff_bare"
else
  echo "cliff_bare: Y lands above VDDH/2 at every load up to 30 fF"
end
.endc
.end
