DLS stage study
===============

The DLS stage is an inverter whose pull-up is an nMOS header MH in series with the pMOS MP. MH's gate is fed back from the output Y, so it sits at Vgs = 0 while Y is high and at a negative Vgs while Y is low. MN pulls Y down. SG13G2 has one thick-oxide nMOS, so the split between header and pull-down that the letter on leakage-suppressed level conversion gets from two threshold flavours (section II-A) has to come from W and L here. MH is drawn at L = 0.45 um and W = r x W(MN), and MN at W = 0.30 um and a long L.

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
     - VA in an isolated PWell, or VSS as the reference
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

The study sets r, L(MN) and MP's body. We chose r = 20, L(MN) = 10 um and MP's body on VDDH, with the header in its isolated PWell, and ls_dls_inv_1 is drawn at that point.

Method
------

`make study` runs the study (isoslice/study). Every figure below comes from its run at commit 987ae7e on 7 workers, one ngspice thread each, unless a line names another run. The run folders are under build/study, named as in the tables (for example ``dc/dc_ff_hva_pvddh_r20_l10_well`` or ``tran/buf_tt_27_hva_pvddh_r20_l10_5fF_well/delay_rise_periodic_hold1``). `make study-ci` runs a fixed subset (tt and ss at 27 and 125 C, r = 1 and 20, L(MN) = 2 and 10 um, and four transient rows) against tests/cases/study_ci_expected.csv and tests/cases/study_ci_tran_expected.csv, which `python -m isoslice.study --ci --write-expected` writes, and `make test` runs it in CI.

* **Points.** r in {1, 2, 3, 5, 7, 10, 14, 20, 50, 100, 200}, L(MN) in {0.45, 1, 2, 5, 10} um, header body on VA and on VSS, MP body on VDDH and on VA, at tt, ss, ff, sf and fs with VDDH at 3.3, 3.0, 3.6, 3.3 and 3.3 V and VDDL at 1.20, 1.08, 1.32, 1.20 and 1.20 V, and at -40, 0, 27, 85, 125 and 150 C. That is 2,200 schematic decks of one stage, each run at six temperatures, with and without the well junctions.
* **Junctions.** The header's isolated PWell is the kit's isolbox at the size of its own drawn block: `python -m isoslice.study.wells` builds the `isolated_header` PCell for every r and measures island and nBuLay on the GDS (README, isolated header wells). MP's NWell is the kit's ddnwpsub at MP's drawn well in ls_dls_inv_1 (4.92 x 4.28 um), on VDDH or on VA as the variant has it. The isolbox and ddnwpsub models read no corner parameter, so dio_tt serves every MOS corner. Every V_TRIP, level and delay figure carries the junctions, and leakage is given with and without them.
* **Transfer curves.** Two DC sweeps of A in 2 mV steps, upward from A = 0 (Y high) and downward from A = VDDH (Y low), each following its own branch, with an .op at A = 0 and at A = VDDL as a spot check. The rising trip is where Y falls through VDDH/2 on the upward sweep, the falling trip where it rises through VDDH/2 on the downward one, interpolated between the two points around the crossing. A sweep that never crosses gives no trip, never a zero. The sweeps span 0 to VDDH, so a trip above VDDL is still found.
* **Floors.** Every deck sets gmin = 1e-18. The floor ratio is the header's current at Vgs = 0 and Vds = VDDH over 1 fS x VDDH. A point whose ratio is under 10 prints its trips and high level as n.r. (not resolved), and a leakage under ten times the sum of the three devices' floors at that operating point prints as n.r. too.
* **Delay.** isoslice/study/tran.py runs one stage (ls_dls_inv_1) and the 6T buffer (two equal stages, ls_dls_buf_1 here) into 5 fF, and into the frame's own wiring (3.52 fF on Y and 3.32 fF on VA of each stage, signoff's extraction of the first relaid slice). Each edge starts from the operating point of the previous input level, from the periodic steady state after three prior cycles with holds of 1 ms and 1 s, or, for time-to-valid, from every node at 0 V with VDDH ramped in 1 us. The 50% and 90% times come from a short run of 20,000 steps of at most 0.5 ns after the edge, or, where Y has not crossed by then, from a long run capped at 4,000 steps. One case of each kind is run again with the step halved and at reltol 1e-5.
* **Pick.** Variants are screened on their DC rows with the junctions, from -40 to 125 C at every resolved point. A variant is dropped when its high level falls under 90% of VDDH, when it does not switch between 0 V and VDDL (no rising trip under VDDL or no falling trip above 0 V), when any of its runs failed, when its header does not fit the slice, or, for MP's body on VA, when it loses high level or leakage to MP's body on VDDH anywhere. The survivors are ranked by their worst-corner switching margin (the falling trip above 0 V, or VDDL above the rising trip), keeping every variant within 10 mV of the best. Then the buffer's 50% rise at tt 27 C in the periodic steady state with 1 s holds keeps those within 10% of the fastest, then leakage at 125 C with the junctions within 10% of the least, then the least nBuLay area.

Results
-------

The generated tables are in doc/study_tables.rst and the plots in build/study/plots. The findings that decide the design are these.

* **The header body must be VA.** With MH's body on VSS the body effect stops Y at 0.83 V at tt 27 C (it reaches only 2.93 V at 125 C), so the reference variant fails, as the plan's first look found.
* **MP's body stays on VDDH.** With MP in its own NWell on VA, ddnwpsub drains VA. At tt 125 C with A high VA collapses to 0.06 V, and the high level falls to 2.21 V at 125 C and 0.05 V at 150 C (3.30 V with the body on VDDH). Every MP-on-VA variant is dropped (R12).
* **L(MN) must be long.** The worst corner of every survivor is ff 85 C, where MN's leakage holds Y low against the header at a negative Vgs. With L(MN) of 2 um or less the falling trip is gone there for every r that fits: the downward sweep keeps Y low down to A = 0, so the stage would never return high. At L(MN) = 5 um the falling trip is 5 to 19 mV over r = 1 to 20, and at 10 um it is 41 to 53 mV.
* **V_TRIP stays far below VDDL/2.** Both devices are the same kind, so equation (2) of the letter gives V_TRIP = n vT ln(r L(MN)/L(MH)) plus a small threshold difference, and r L(MN)/L(MH) would have to be about 10^7 for 0.6 V. At r = 20 and L(MN) = 10 um the rising trip lies between 0.21 and 0.30 V and the falling trip between 0.05 and 0.23 V over every resolved point from -40 to 125 C, with hysteresis of 31 to 227 mV. The input's high level has more than 0.9 V of margin, but its low level must stay under the falling trip (53 mV at ff 85 C) for Y to return high.
* **Levels.** At r = 20 and L(MN) = 10 um the high level stays above 96.6% of VDDH at every resolved point (lowest at sf 0 C), and the low level stays under 3.1 uV.
* **Floors.** No header up to r = 200 reaches a floor ratio of 10 at -40 C at tt, ss or sf, so nothing at -40 C is resolved there. At r = 20 the unresolved points are every corner at -40 C and ss at 0 C (ratio 5.5). At 27 C every leakage is within ten times the devices' floors, so 27 C leakage is printed as not resolved.
* **Leakage.** At r = 20, L(MN) = 10 um and tt 125 C the stage draws 0.44 pA (A low) and 3.56 pA (A high) without the junctions, and 231 pA and 235 pA with them. The junctions are the isolbox's nBuLay and MP's NWell, both from VDDH to the substrate. At 150 C with the junctions it is 2.1 nA.

Choice
------

After the screen, 16 of 220 variants survive, all with MP's body on VDDH and L(MN) of 5 or 10 um. r = 20 with L(MN) = 10 um has the best margin that fits the slice (53 mV at ff 85 C), and r = 5 to 14 at 10 um lie within 10 mV of it. In the periodic steady state with 1 s holds at tt 27 C the buffer's 50% rise is 56 ms at r = 20 against 65 ms at r = 14, 69 ms at r = 10 and 134 ms at r = 5, so r = 20 stays alone. Larger headers would switch with more margin (101 mV at r = 200) but do not fit the slice beside the channel. The pick is therefore r = 20, L(MN) = 10 um, MP's body on VDDH, which ls_dls_inv_1 carries (README). signoff's extraction of that layout has been rerun through the study's DC rows, below.

.. include:: study_delay.rst

Not resolved and not run
------------------------

* Every point at -40 C at tt, ss and sf, and at ss 0 C for r up to 20, lies under the floor ratio of 10. Its trips, levels and delays are those of the PSP model's 1 fS floor, not of the devices.
* At 150 C with the well junctions ngspice 45 does not start a DC transfer sweep or a transient: a single ddnwpsub in a DC sweep fails at 135 C and runs at 130 C, although .op converges. The 150 C rows with the junctions therefore give levels and leakage from .op only, and their trips and delays are taken without the junctions and marked b. Every 150 C figure lies outside the junction models' stated range of -40 to 125 C (R10).
* Equation (2) of the letter with one slope factor misses the simulated rising trip by 26 to 30 mV (listed miss, below).
* The 6T buffer here is two equal stages. Its second stage is sized on its own with ls_dls_buf_1.
