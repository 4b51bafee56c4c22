* ls_dls_inv_1, extracted by Magic
.subckt ls_dls_inv_1 A Y VDDH VSS
X0 VDDH Y va va sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 va Y VDDH va sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 VDDH Y va va sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X3 Y A VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
X4 va A Y VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
Cw0 A VDDH 8.0362e-16
Cw1 A VSS 3.10799e-15
Cw2 A Y 3.3497e-16
Cw3 A net_0_6_56_m3 2.6157e-16
Cw4 A va 1.919e-17
Cw5 VDDH VSS 6.86004e-15
Cw6 VDDH Y 1.0816e-15
Cw7 VDDH net_0_6_56_m3 1.39089e-15
Cw8 VDDH va 1.79998e-15
Cw9 VSS Y 6.6482e-16
Cw10 VSS net_0_6_56_m3 4.70803e-15
Cw11 VSS va 6.361e-17
Cw12 Y net_0_6_56_m3 6.0807e-16
Cw13 Y va 1.26711e-15
Cw14 net_0_6_56_m3 va 4.992e-16
Rfloat0 net_0_6_56_m3 0 1e15
.ends ls_dls_inv_1
