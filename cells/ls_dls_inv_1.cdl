* MH sits in an isolated PWell (nBuLay under a PWell island ringed by NWell at VDDH) with its
* body on VA. The well's junctions are not in this schematic because no extractor sees them.
.SUBCKT ls_dls_inv_1 A Y VDDH VSS
MH VDDH Y VA VA sg13_hv_nmos w=6.0u l=0.45u ng=1 m=1
MP Y A VA VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN Y A VSS VSS sg13_hv_nmos w=0.3u l=10.0u ng=1 m=1
.ENDS
