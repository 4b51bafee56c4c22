* ls_dls_inv_1 time-to-valid after VDDH power-up, A held low and held high
.option gmin=1e-18
.csparam supply={vdd}

* SUPPLY AND INPUTS
Vhigh VDDH 0 pwl(0 0 1u {vdd})
Vlow A0 0 0
Vhold A1 0 {vddl}

* CELLS
* Each output carries max_capacitance and the stated DC load current.
Xlow A0 Y0 VDDH 0 ls_dls_inv_1
Xhigh A1 Y1 VDDH 0 ls_dls_inv_1
Cload0 Y0 0 20f
Iload0 Y0 0 10f
Cload1 Y1 0 20f
Iload1 Y1 0 10f

.control
* A failed operating point ends the run, and so does a transient at 200000 points, ten times what
* the step cap asks for. ngspice has no other step limit, and a broken netlist can crawl at tiny
* steps without end. A stopped run keeps the points it has, so it is voided below.
optran 1 1 1 0 0 0
set point_limit = 200000
stop after $point_limit

let good = 0.9 * supply
let band = 0.1 * supply

* RUNS
* A short run resolves hot corners and a long one the slow ones. Each run's maximum step is a
* 20,000th of its length. Every node starts at 0 V under uic, the cells' own VA included.
set finished = 0
foreach run_length 20m 20
  if $finished = 0
    let step_cap = $run_length / 20000
    tran 1n $run_length 0 $&step_cap uic
    if length(time) ge $point_limit
      echo "Error: the $run_length run stopped at the $point_limit point limit"
    end
    meas tran supply_good when v(VDDH)=$&good rise=1
    let last = length(time) - 1

    * An output still wrong at the end of the run reports the run's length, a lower bound that
    * lies past the row's limit.
    let high_wrong = v(Y0) lt good
    let low_wrong = v(Y1) gt band
    let valid_high = $run_length
    let valid_low = $run_length

    * A LOW, Y VALID HIGH
    if high_wrong[$&last] = 0
      meas tran last_low when v(Y0)=$&good cross=last
      let valid_high = (last_low - supply_good) * (last_low gt supply_good)
    end

    * A HIGH, Y VALID LOW
    if low_wrong[$&last] = 0
      let valid_low = 0
      if vecmax(low_wrong) = 1
        meas tran last_high when v(Y1)=$&band cross=last
        let valid_low = (last_high - supply_good) * (last_high gt supply_good)
      end
    end

    if high_wrong[$&last] + low_wrong[$&last] = 0
      set finished = 1
    end
  end
end

* FIGURES
* Times count from VDDH reaching 90 % of its level, and an output that is already valid then
* reports 0.
let valid_high_ms = 1000 * valid_high
let valid_low_ms = 1000 * valid_low
echo "time_to_valid_a0_ms = $&valid_high_ms"
echo "time_to_valid_a1_ms = $&valid_low_ms"
.endc
.end
