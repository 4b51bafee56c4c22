* ls_dls_inv_1, written for the hand check tests in the form of signoff's extraction
.subckt ls_dls_inv_1 A Y VDDH VSS
X0 VDDH Y va va sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 va Y VDDH va sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 Y A VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
X3 va A Y VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
Cw0 A VSS 3e-15
Cw1 VDDH Y 1e-15
Cw2 Y va 1.5e-15
Cw3 VDDH net_0_6_56_m3 1e-15
Cw4 net_0_6_56_m3 Y 2e-15
Cw5 VSS net_0_6_56_m3 5e-15
Rfloat0 net_0_6_56_m3 0 1e15
.ends ls_dls_inv_1
