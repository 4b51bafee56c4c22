* ls_dls_buf_1, written for the study tests in the form of signoff's extraction
.subckt ls_dls_buf_1 A Y VDDH VSS
X0 VDDH y1 va1 va1 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 va1 y1 VDDH va1 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 VDDH y1 va1 va1 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X3 y1 A VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
X4 va1 A y1 VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X5 VDDH Y va2 va2 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X6 va2 Y VDDH va2 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X7 VDDH Y va2 va2 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X8 Y y1 VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=5u pre_layout=0
X9 va2 y1 Y VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
Cw0 A VSS 3e-15
Cw1 y1 va1 1.5e-15
Cw2 y1 VSS 2e-15
Cw3 Y va2 1.5e-15
Cw4 VDDH Y 1e-15
.ends ls_dls_buf_1
