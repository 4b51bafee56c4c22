* ls_dls_buf_1, extracted by Magic
.subckt ls_dls_buf_1 A Y VDDH VSS
X0 VDDH y1 va1 va1 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 va1 y1 VDDH va1 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 VDDH y1 va1 va1 sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X3 VDDH Y va2 va2 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X4 y1 A va1 VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X5 va2 Y VDDH va2 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X6 VDDH Y va2 va2 sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X7 Y y1 VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
X8 va2 y1 Y VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X9 VSS A y1 VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
Cw0 A VDDH 1.37395e-15
Cw1 A VSS 6.25436e-15
Cw2 A Y 4.875e-17
Cw3 A net_0_6_56_m3 2.6166e-16
Cw4 A va1 1.464e-17
Cw5 A y1 1.60937e-15
Cw6 VDDH VSS 7.66943e-15
Cw7 VDDH Y 1.08113e-15
Cw8 VDDH net_0_6_56_m3 1.92543e-15
Cw9 VDDH va1 1.80022e-15
Cw10 VDDH va2 1.80021e-15
Cw11 VDDH y1 2.27382e-15
Cw12 VSS Y 6.6525e-16
Cw13 VSS net_0_6_56_m3 4.2582e-15
Cw14 VSS va1 6.869e-17
Cw15 VSS va2 6.784e-17
Cw16 VSS y1 6.59316e-15
Cw17 Y net_0_6_56_m3 6.0807e-16
Cw18 Y va2 1.26711e-15
Cw19 Y y1 2.8718e-16
Cw20 net_0_6_56_m3 va1 4.992e-16
Cw21 net_0_6_56_m3 va2 4.992e-16
Cw22 net_0_6_56_m3 y1 9.4995e-16
Cw23 va1 y1 1.2678e-15
Cw24 va2 y1 1.464e-17
Rfloat0 net_0_6_56_m3 0 1e15
.ends ls_dls_buf_1
