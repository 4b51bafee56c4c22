* ls_dls_inv_1 rise after A falls, into max_capacitance and the stated DC load current
.option gmin=1e-18
* Set as in buf_load_rise, whose rise comes out 4.5 % short at the default of 1e-3. Here the two
* settings agree within 0.01 % at tt 27 C.
.option reltol=1e-4
.csparam supply={vdd}
.csparam input_high={vddl}

* SUPPLY AND INPUT
* A falls from vddl in 100 ps at 1 ns, so every run starts from the operating point with Y low.
Vhigh VDDH 0 {vdd}
Vin A 0 pwl(0 {vddl} 1n {vddl} 1.1n 0)

* LOAD
* max_capacitance (20 fF) and 10 fA to VSS, as in inv_load. Here the header must also charge the
* capacitor against that current, from Y low.
Xdut A Y VDDH 0 ls_dls_inv_1
Cload Y 0 20f
Iload Y 0 10f

.control
* A failed operating point ends the run, and so does a transient at 200000 points, ten times what
* the step cap asks for. ngspice has no other step limit, and a broken netlist can crawl at tiny
* steps without end. A stopped run keeps the points it has, so it is voided below.
optran 1 1 1 0 0 0
set point_limit = 200000
stop after $point_limit

let half = supply / 2
let input_half = input_high / 2
let band = 0.1 * supply

* RUNS
* A short run resolves hot corners and a long one the slow ones. Each run's maximum step is a
* 20,000th of its length, and each starts from the operating point.
set crossed = 0
foreach run_length 20m 20
  if $crossed = 0
    let step_cap = $run_length / 20000
    tran 1n $run_length 0 $&step_cap
    if length(time) ge $point_limit
      echo "Error: the $run_length run stopped at the $point_limit point limit"
    end
    let start_level = v(Y)[0]
    if start_level gt band
      echo "Error: Y starts at $&start_level V, not low"
    end
    if vecmax(v(Y)) ge half
      set crossed = 1
    end
  end
end

* FIGURES
* Y that never reaches VDDH/2 within the long run prints no rise, so the row fails as unmeasured.
if $crossed = 1
  meas tran input_mid when v(A)=$&input_half fall=1
  meas tran output_mid when v(Y)=$&half rise=1
  let rise_ms = 1000 * (output_mid - input_mid)
  echo "load_rise_ms = $&rise_ms"
else
  let last = length(time) - 1
  let end_level = v(Y)[last]
  let end_va = v(xdut.va)[last]
  echo "no_rise: Y at $&end_level V and VA at $&end_va V at the end of the 20 s run"
end
.endc
.end
