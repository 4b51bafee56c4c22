* Two DLS stages in cascade. Each header sits in its own isolated PWell (nBuLay under a PWell
* island ringed by NWell at VDDH) with its body on its own VA. The wells' junctions are not in
* this schematic because no extractor sees them.
.SUBCKT ls_dls_buf_1 A Y VDDH VSS
MH1 VDDH Y1 VA1 VA1 sg13_hv_nmos w=6.0u l=0.45u ng=1 m=1
MP1 Y1 A VA1 VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN1 Y1 A VSS VSS sg13_hv_nmos w=0.3u l=10.0u ng=1 m=1
MH2 VDDH Y VA2 VA2 sg13_hv_nmos w=6.0u l=0.45u ng=1 m=1
MP2 Y Y1 VA2 VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MN2 Y Y1 VSS VSS sg13_hv_nmos w=0.3u l=10.0u ng=1 m=1
.ENDS
