DLS stage study
===============

The DLS stage is an inverter whose pull-up is an nMOS header MH in series with the pMOS MP. MH's gate is fed back from the output Y, so it sits at Vgs = 0 while Y is high and at a negative Vgs while Y is low. MN pulls Y down. SG13G2 has one thick-oxide nMOS, so the split between the header and the pull-down that the letter on leakage-suppressed level conversion gets from two threshold flavours (section II-A) has to come from W and L. MH is drawn at L = 0.45 um and W = r x W(MN), MN at W = 0.30 um and a long L, and MP at 0.30/0.40 um.

.. list-table:: Stage devices
   :header-rows: 1

   * - device
     - kind
     - D
     - G
     - S
     - B
   * - MH
     - sg13_hv_nmos, W = r x 0.30 um, L = 0.45 um
     - VDDH
     - Y
     - VA
     - VA (isolated PWell), or VSS as the reference
   * - MP
     - sg13_hv_pmos, 0.30/0.40 um
     - Y
     - A
     - VA
     - VDDH, or its own NWell on VA
   * - MN
     - sg13_hv_nmos, W = 0.30 um, L = L(MN)
     - Y
     - A
     - VSS
     - VSS

The study sets r and L(MN), and it decides MP's body. Its results are below, and the choice is applied to ls_dls_inv_1.

.. include:: study_results.rst
