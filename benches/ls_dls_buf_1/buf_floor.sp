* ls_dls_buf_1 header currents at Vgs = 0 against the PSP drain-source floor
.option gmin=1e-18
.csparam supply={vdd}

* HEADERS
* Each stage's MH as drawn, three fingers of 2 um, body on source as in its isolated PWell, at
* Vds = VDDH/2, where the header sits when its stage output crosses VDDH/2. The two stages are
* drawn by the same block, so the two figures agree until one stage is redrawn.
Vds1 drain1 0 {vdd/2}
Xheader1 drain1 0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=3
Vds2 drain2 0 {vdd/2}
Xheader2 drain2 0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=3

* CELL
* The same currents as the cell delivers them. With A high, Y1 is low, MP2 is fully on and Y is
* held at VDDH/2, so stage 2's header works at Vgs = 0. With A low, Y1 is held at VDDH/2 through
* its flattened name and stage 1's header does the same. These figures are printed for
* comparison and no row judges them.
Vhigh VDDH 0 {vdd}
Vin_high A_high 0 {vddl}
Vin_low A_low 0 0
Vout2 Y2 0 {vdd/2}
Xsecond A_high Y2 VDDH 0 ls_dls_buf_1
Xfirst A_low Y_first VDDH 0 ls_dls_buf_1
Vout1 xfirst.y1 0 {vdd/2}

* NAME REACH
* Y1 of this copy is held at VSS through the same flattened name, and its Y rises only if the
* source lands on the cell's own Y1.
Xtie A_low Y_tie VDDH 0 ls_dls_buf_1
Vtie xtie.y1 0 0

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0
op

* The model's fixed 1 fS between drain and source, at the full supply
let floor_current = 1e-15 * supply
let ratio1 = -i(Vds1) / floor_current
let ratio2 = -i(Vds2) / floor_current
let least = ratio1
if ratio2 lt ratio1
  let least = ratio2
end
echo "floor_ratio = $&least"

let cell_ratio2 = i(Vout2) / floor_current
echo "cell_floor_ratio_2 = $&cell_ratio2"
if v(Y_tie) gt supply / 2
  let cell_ratio1 = i(Vout1) / floor_current
  echo "cell_floor_ratio_1 = $&cell_ratio1"
else
  echo "y1_unreached: Y of the tied copy at $&v(Y_tie) V, so xfirst.y1 is not the cell's Y1 net"
end
.endc
.end
