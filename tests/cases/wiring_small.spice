* small_cell, written for the wiring tests
.subckt small_cell A Y VDDH VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=2u pre_layout=0
X1 va Y VDDH va sg13_hv_nmos w=3u l=0.45u
Cw0 A Y 1.0e-15
Cw1 Y VDDH 2.5e-16
Cw2 VDDH Y 2.5e-16
Cw3 va Y 4e-16
Cw4 net_0_6_56_m3 Y 1.25e-16
Rfloat0 net_0_6_56_m3 0 1e15
.ends small_cell
