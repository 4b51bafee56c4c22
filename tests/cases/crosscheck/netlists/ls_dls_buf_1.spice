* ls_dls_buf_1, written for the crosscheck tests in the form of signoff's extraction
.subckt ls_dls_buf_1 A Y VDDH VSS
X0 VDDH y1 va1 va1 sg13_hv_nmos w=6u l=0.45u pre_layout=0
X1 y1 A va1 VDDH sg13_hv_pmos w=0.3u l=0.4u pre_layout=0
X2 y1 A VSS VSS sg13_hv_nmos w=0.3u l=10u pre_layout=0
X3 VDDH Y va2 va2 sg13_hv_nmos w=6u l=0.45u pre_layout=0
X4 Y y1 va2 VDDH sg13_hv_pmos w=0.3u l=0.4u pre_layout=0
X5 Y y1 VSS VSS sg13_hv_nmos w=0.3u l=10u pre_layout=0
Cw0 A VDDH 1e-15
Cw1 y1 VSS 6e-15
Cw2 Y VSS 4e-15
.ends ls_dls_buf_1
