* ls_dls_buf_1 driving a minimum hv CMOS inverter, crossover charge per edge of Y
.option gmin=1e-18

* Gear integration, because trapezoidal integration rings in the supply currents once the step
* grows long, by tens of nanoamperes at tt 27 C, which would swamp the leakage read at the end.
.option method=gear
.csparam supply={vdd}

* SUPPLIES AND INPUTS
* Each edge starts from the operating point of the input level before it. The buffer does not
* invert, so A rises from 0 for the rising Y and falls from vddl for the falling Y.
Vhigh VDDH 0 {vdd}
Vrises Ar 0 pwl(0 0 1n 0 1.1n {vddl})
Vfalls Af 0 pwl(0 {vddl} 1n {vddl} 1.1n 0)
Vhold Ah 0 {vddl}
Vlow Al 0 0

* CELLS
* The first two switch, and the last two hold each settled state for the receivers' leakage.
Xrise Ar Yr VDDH 0 ls_dls_buf_1
Xfall Af Yf VDDH 0 ls_dls_buf_1
Xhigh Ah Yh VDDH 0 ls_dls_buf_1
Xlow Al Yl VDDH 0 ls_dls_buf_1

* RECEIVERS
* Minimum sg13_hv_pmos and sg13_hv_nmos, each inverter on its own VDDH source.
Vrx_rise Sr 0 {vdd}
XPr Zr Yr Sr Sr sg13_hv_pmos w=0.3u l=0.4u ng=1
XNr Zr Yr 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
Vrx_fall Sf 0 {vdd}
XPf Zf Yf Sf Sf sg13_hv_pmos w=0.3u l=0.4u ng=1
XNf Zf Yf 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
Vrx_high Sh 0 {vdd}
XPh Zh Yh Sh Sh sg13_hv_pmos w=0.3u l=0.4u ng=1
XNh Zh Yh 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
Vrx_low Sl 0 {vdd}
XPl Zl Yl Sl Sl sg13_hv_pmos w=0.3u l=0.4u ng=1
XNl Zl Yl 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1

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
* 20,000th of its length. The window is the whole run, and both outputs must be valid at its end.
set finished = 0
foreach run_length 20m 20
  if $finished = 0
    let step_cap = $run_length / 20000
    tran 1n $run_length 0 $&step_cap
    if length(time) ge $point_limit
      echo "Error: the $run_length run stopped at the $point_limit point limit"
    end
    let last = length(time) - 1
    if v(Yr)[$&last] ge good
      if v(Yf)[$&last] le band
        set finished = 1
      end
    end
  end
end
if $finished = 0
  echo "Error: an output is not valid at the end of the longest run"
end

* CHARGE
* Charge drawn from each receiver's supply over the window, less the leakage of a receiver held
* in the settled state over the same window
let window = time[$&last]
let drawn_rise = -integ(i(Vrx_rise))
let drawn_fall = -integ(i(Vrx_fall))
let rise_pc = 1e12 * (drawn_rise[$&last] + i(Vrx_high)[$&last] * window)
let fall_pc = 1e12 * (drawn_fall[$&last] + i(Vrx_low)[$&last] * window)
echo "receiver_charge_rise_pc = $&rise_pc"
echo "receiver_charge_fall_pc = $&fall_pc"
.endc
.end
