* ls_dls_buf_1 time-to-valid after VDDH power-up, A held low and held high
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

* SUPPLY AND INPUTS
Vhigh VDDH 0 pwl(0 0 1u {vdd})
Vlow Alow 0 0
Vhold Ahigh 0 {vddl}

* BUFFERS
* Each output carries max_capacitance and the stated DC load current.
Xlow Alow Ylow VDDH 0 ls_dls_buf_1
Xhigh Ahigh Yhigh VDDH 0 ls_dls_buf_1
Cload_low Ylow 0 20f
Iload_low Ylow 0 10f
Cload_high Yhigh 0 20f
Iload_high Yhigh 0 10f

* WELL JUNCTIONS
* Every stage carries its whole isolbox on its own VA and its MP NWell diode, because the charge
* that VA's junction takes up during the ramp is later shared onto the stage output. The cell has
* no VA port, so each isolbox reaches its VA through the flattened net name.
Xlow_iso1 xlow.va1 VDDH 0 isolbox l={iso1_length} w={iso1_width}
+ aw={island1_area} pw={island1_perimeter} ab={buried1_area} pb={buried1_perimeter}
Xlow_nwell1 VDDH 0 ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xlow_iso2 xlow.va2 VDDH 0 isolbox l={iso2_length} w={iso2_width}
+ aw={island2_area} pw={island2_perimeter} ab={buried2_area} pb={buried2_perimeter}
Xlow_nwell2 VDDH 0 ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}
Xhigh_iso1 xhigh.va1 VDDH 0 isolbox l={iso1_length} w={iso1_width}
+ aw={island1_area} pw={island1_perimeter} ab={buried1_area} pb={buried1_perimeter}
Xhigh_nwell1 VDDH 0 ddnwpsub l={mp1_length} w={mp1_width} ab={mp1_area} pb={mp1_perimeter}
Xhigh_iso2 xhigh.va2 VDDH 0 isolbox l={iso2_length} w={iso2_width}
+ aw={island2_area} pw={island2_perimeter} ab={buried2_area} pb={buried2_perimeter}
Xhigh_nwell2 VDDH 0 ddnwpsub l={mp2_length} w={mp2_width} ab={mp2_area} pb={mp2_perimeter}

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
* 20,000th of its length. Every node starts at 0 V under uic, both VAs of each buffer included.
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
    let low_wrong = v(Ylow) gt band
    let high_wrong = v(Yhigh) lt good
    let valid_low = $run_length
    let valid_high = $run_length

    * A LOW, Y VALID LOW
    if low_wrong[$&last] = 0
      let valid_low = 0
      if vecmax(low_wrong) = 1
        meas tran last_low when v(Ylow)=$&band cross=last
        let valid_low = (last_low - supply_good) * (last_low gt supply_good)
      end
    end

    * A HIGH, Y VALID HIGH
    if high_wrong[$&last] = 0
      meas tran last_high when v(Yhigh)=$&good cross=last
      let valid_high = (last_high - supply_good) * (last_high gt supply_good)
    end

    if low_wrong[$&last] + high_wrong[$&last] = 0
      set finished = 1
    end
  end
end

* FIGURES
* Times count from VDDH reaching 90 % of its level, and an output that is already valid then
* reports 0. The peak of Y with A low shows how near the band that output comes on the way, and
* each VA is printed at the end of the last run.
let valid_low_ms = 1000 * valid_low
let valid_high_ms = 1000 * valid_high
let peak_low_pct = 100 * vecmax(v(Ylow)) / supply
echo "time_to_valid_a0_ms = $&valid_low_ms"
echo "time_to_valid_a1_ms = $&valid_high_ms"
echo "peak_a0_pct = $&peak_low_pct"
let low_va1 = v(xlow.va1)[last]
let low_va2 = v(xlow.va2)[last]
let high_va1 = v(xhigh.va1)[last]
let high_va2 = v(xhigh.va2)[last]
echo "va_at_end: A low, VA1 $&low_va1 V and VA2 $&low_va2 V"
echo "va_at_end: A high, VA1 $&high_va1 V and VA2 $&high_va2 V"
.endc
.end
