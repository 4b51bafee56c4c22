* ls_dls_inv_1, written for the crosscheck tests in the form of signoff's extraction
.subckt ls_dls_inv_1 A Y VDDH VSS
X0 VDDH Y va va sg13_hv_nmos w=6u l=0.45u pre_layout=0
X1 Y A va VDDH sg13_hv_pmos w=0.3u l=0.4u pre_layout=0
X2 Y A VSS VSS sg13_hv_nmos w=0.3u l=10u pre_layout=0
Cw0 A VDDH 1e-15
Cw1 Y VSS 4e-15
.ends ls_dls_inv_1
