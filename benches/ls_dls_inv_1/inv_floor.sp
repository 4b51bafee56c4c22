* ls_dls_inv_1 header current at Vgs = 0 against the PSP drain-source floor
.option gmin=1e-18
.csparam supply={vdd}

* HEADER
* MH as drawn, three fingers of 2 um, body on source as in its isolated PWell. Vds is VDDH/2
* because VA follows Y during the rise, so the header sits near that bias when Y crosses VDDH/2.
Vds drain 0 {vdd/2}
Xheader drain 0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=3

* CELL
* The same current as the cell delivers it, with A low and Y held at VDDH/2. MP is fully on, so
* VA sits on Y and the header works at Vgs = 0, less MN's leakage. This figure is printed for
* comparison and no row judges it.
Vhigh VDDH 0 {vdd}
Vin A 0 0
Vout Y 0 {vdd/2}
Xdut A Y VDDH 0 ls_dls_inv_1

.control
* A failed operating point ends the run. ngspice would otherwise fall back on a transient with
* no step limit, which can crawl without end on a broken netlist.
optran 1 1 1 0 0 0
op
* The model's fixed 1 fS between drain and source, at the full supply
let floor_current = 1e-15 * supply
let ratio = -i(Vds) / floor_current
let cell_ratio = i(Vout) / floor_current
echo "floor_ratio = $&ratio"
echo "cell_floor_ratio = $&cell_ratio"
.endc
.end
