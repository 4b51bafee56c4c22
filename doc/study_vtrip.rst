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

`make study` runs the study (isoslice/study). Every figure below comes from its run at commit 32d7a4d on 8 workers, one ngspice thread each, which took 1236 s (DC sweeps 12 minutes, transients 8 minutes). doc/study_tables.rst was rewritten from that run's files by `python -m isoslice.study --report` after the report code changed, with no simulation. The run folders are under build/study, named as in the tables (for example ``dc/dc_ff_hva_pvddh_r20_l10_well`` or ``tran/buf_tt_27_hva_pvddh_r20_l10_5fF_well/delay_rise_periodic_hold1``). `make study-ci` runs a fixed subset (tt and ss at 27 and 125 C, r = 1 and 20, L(MN) = 2 and 10 um, and four transient rows) against tests/cases/study_ci_expected.csv and tests/cases/study_ci_tran_expected.csv, which `python -m isoslice.study --ci --write-expected` writes, and `make test` runs it in CI.

* **Points.** r in {1, 2, 3, 5, 7, 10, 14, 20, 50, 100, 200}, L(MN) in {0.45, 1, 2, 5, 10} um, header body on VA and on VSS, MP body on VDDH and on VA, at tt, ss, ff, sf and fs with VDDH at 3.3, 3.0, 3.6, 3.3 and 3.3 V and VDDL at 1.20, 1.08, 1.32, 1.20 and 1.20 V, and at -40, 0, 27, 85, 125 and 150 C. That is 2,200 schematic decks of one stage, each run at six temperatures, with and without the well junctions.
* **Junctions.** The header's isolated PWell is the kit's isolbox at the size of its own drawn block: `python -m isoslice.study.wells` builds the `isolated_header` PCell for every r and measures island and nBuLay on the GDS (README, isolated header wells). MP's NWell is the kit's ddnwpsub at MP's drawn well in ls_dls_inv_1 (4.92 x 4.28 um), on VDDH or on VA as the variant has it. The isolbox and ddnwpsub models read no corner parameter, so dio_tt serves every MOS corner. Every V_TRIP, level and delay figure carries the junctions, and leakage is given with and without them.
* **Transfer curves.** Two DC sweeps of A in 2 mV steps, upward from A = 0 (Y high) and downward from A = VDDH (Y low), each following its own branch, with an .op at A = 0 and at A = VDDL as a spot check. The rising trip is where Y falls through VDDH/2 on the upward sweep, the falling trip where it rises through VDDH/2 on the downward one, interpolated between the two points around the crossing. A sweep that never crosses gives no trip, never a zero. The sweeps span 0 to VDDH, so a trip above VDDL is still found. The DC decks keep ngspice's default abstol and reltol. The deck of ``dc_ff_hva_pvddh_r20_l10_well``, run once outside make study with abstol = 1e-18 A and reltol = 1e-5 added, gave the same trips, high level and leakage to four digits from 0 to 125 C.
* **Floors.** Every deck sets gmin = 1e-18. The floor ratio is the header's current at Vgs = 0 and Vds = VDDH over 1 fS x VDDH. A point whose ratio is under 10 prints its trips and high level as n.r. (not resolved), and a leakage under ten times the sum of the three devices' floors at that operating point prints as n.r. too.
* **Delay.** isoslice/study/tran.py runs one stage (ls_dls_inv_1) and the 6T buffer (two equal stages, ls_dls_buf_1 here) into 5 fF, and into the frame's own wiring (3.52 fF on Y and 3.32 fF on VA of each stage, signoff's extraction of the first relaid slice). Each edge starts from the operating point of the previous input level, from the periodic steady state after three prior cycles with holds of 1 ms and 1 s, or, for time-to-valid, from every node at 0 V with VDDH ramped in 1 us. The 50% and 90% times come from a short run of 20,000 steps of at most 0.5 ns after the edge, or, where Y has not crossed by then, from a long run capped at 4,000 steps. One case of each kind is run again with the step halved and at reltol 1e-5.
* **Pick.** Variants are screened on their DC rows with the junctions, from -40 to 125 C at every resolved point. A variant is dropped when its high level falls under 90% of VDDH, when it does not switch between 0 V and VDDL (no rising trip under VDDL or no falling trip above 0 V), when any of its runs failed, when its header does not fit the slice, or, for MP's body on VA, when it loses high level or leakage to MP's body on VDDH anywhere. The survivors are ranked by their worst-corner switching margin (the falling trip above 0 V, or VDDL above the rising trip), keeping every variant within 10 mV of the best. Then the buffer's 50% rise at tt 27 C in the periodic steady state with 1 s holds keeps those within 10% of the fastest, then leakage at 125 C with the junctions within 10% of the least, then the least nBuLay area.

Results
-------

The generated tables are in doc/study_tables.rst and the plots in build/study/plots. The findings that decide the design are these.

* **The header body must be VA.** With MH's body on VSS the body effect stops Y at 0.83 V at tt 27 C (it reaches only 2.93 V at 125 C), so the reference variant fails, as the plan's first look found.
* **MP's body stays on VDDH.** With MP in its own NWell on VA, ddnwpsub drains VA. At tt 125 C with A high VA collapses to 0.06 V, and the high level falls to 2.21 V at 125 C and 0.05 V at 150 C (3.30 V with the body on VDDH). Every MP-on-VA variant is dropped (R12).
* **L(MN) must be long.** The worst corner of every survivor is ff 85 C, where MN's leakage holds Y low against the header at a negative Vgs. With L(MN) of 2 um or less the falling trip is gone there for every r that fits: the downward sweep keeps Y low down to A = 0, so the stage would never return high. At L(MN) = 5 um the falling trip is 5 to 19 mV over r = 1 to 20, and at 10 um it is 41 to 53 mV.
* **V_TRIP stays far below VDDL/2.** Both devices are the same kind, so equation (2) of the letter gives V_TRIP = n vT ln(r L(MN)/L(MH)) plus a small threshold difference, and r L(MN)/L(MH) would have to be about 10^7 for 0.6 V. At r = 20 and L(MN) = 10 um the rising trip lies between 0.21 and 0.30 V and the falling trip between 0.05 and 0.19 V over every resolved point from -40 to 125 C, with hysteresis of 31 to 227 mV. The input's high level has more than 0.9 V of margin, but its low level must stay under the falling trip (53 mV at ff 85 C) for Y to return high.
* **Levels.** At r = 20 and L(MN) = 10 um the high level stays above 96.6% of VDDH at every resolved point (lowest at sf 0 C), and the low level stays under 3.1 uV.
* **Floors.** No header up to r = 200 reaches a floor ratio of 10 at -40 C at tt, ss or sf, so nothing at -40 C is resolved there. At r = 20 the unresolved points are every corner at -40 C and ss at 0 C (ratio 5.5). At 27 C every leakage is within ten times the devices' floors, so 27 C leakage is printed as not resolved.
* **Spot checks.** The .op at A = 0 and at A = VDDL agrees with its sweep within 10 mV at 11,917 of the 12,287 points whose sweeps ran. 367 of the 370 that disagree have MP's body on VA, where .op lands on a state with Y below VSS, and the sweep's own branch is kept. A state past a rail by more than 50 mV is a false solution and fails its row: 71 rows failed, all at 85 C and above, 53 of them at 150 C with the junctions, where only .op could run.
* **Leakage.** At r = 20, L(MN) = 10 um and tt 125 C the stage draws 0.44 pA (A low) and 3.56 pA (A high) without the junctions, and 231 pA and 235 pA with them. The junctions are the isolbox's nBuLay and MP's NWell, both from VDDH to the substrate. At 150 C with the junctions it is 2.1 nA.

Choice
------

After the screen, 16 of 220 variants survive, all with MP's body on VDDH and L(MN) of 5 or 10 um. r = 20 with L(MN) = 10 um has the best margin that fits the slice (53 mV at ff 85 C), and r = 5 to 14 at 10 um lie within 10 mV of it. In the periodic steady state with 1 s holds at tt 27 C the buffer's 50% rise is 56 ms at r = 20 against 65 ms at r = 14, 69 ms at r = 10 and 134 ms at r = 5, so r = 20 stays alone. Larger headers would switch with more margin (101 mV at r = 200) but do not fit the slice beside the channel. The pick is therefore r = 20, L(MN) = 10 um, MP's body on VDDH, which ls_dls_inv_1 carries (README). The study reruns the chosen point's DC rows and single-stage delays on signoff's extraction of that slice. Its rising trips lie 10 to 18 mV above the schematic's, its falling trips within 24 mV of them except at sf 27 C (77 against 145 mV), its worst-corner margin is 51 mV at ff 85 C (53 mV on the schematic), and its rise at tt 27 C is 22% faster (42.6 ms against 54.5 ms). MH is drawn as three fingers of 2 um, and the three narrower devices carry more Vgs = 0 current than one 6 um device.

Delay and charge sharing
------------------------

Figures here are at the chosen point, with the junctions, into 5 fF, timed from A crossing VDDL/2 (run folders under build/study/tran, one per row of doc/study_tables.rst). The stage's fall is MN's, with t90 under 0.28 us from -40 to 125 C. The buffer's output falls when its first stage rises, and from the operating point the first stage's share makes that fall take under 0.64 us from -40 to 125 C, but 0.22 to 0.26 ms at 150 C, where the runs carry no junctions. The buffer's fall was not run in the periodic steady state. The rise is the header's, apart from the share from VA.

.. list-table:: Rise at tt 27 C, t50 / t90
   :header-rows: 1

   * - netlist
     - operating point
     - 1 ms holds
     - 1 s holds
   * - one stage
     - 54.5 ms / 397 ms
     - 679 ms / 1.02 s
     - 54.6 ms / 397 ms
   * - one stage, no junctions
     - 689 ms / 771 ms
     - not run
     - not run
   * - 6T buffer
     - 210 ns / 331 ms
     - 83.7 ms / 426 ms
     - 56.1 ms / 398 ms
   * - one stage, signoff's extracted slice
     - 42.6 ms / 291 ms
     - not run
     - 42.7 ms / 291 ms

* **Start state.** From the operating point the buffer's VA2 holds 2.65 V, and the share puts Y over VDDH/2 in 210 ns. In toggling VA2 does not refill: with 1 ms holds it sits near 1.0 V before each rise, and with 1 s holds at 1.65 V, so the buffer's t50 is 84 ms and 56 ms, the header's own time. The single stage shares too (Y lands at 1.27 V 1 us after the edge), but never reaches VDDH/2 that way. A delay from the operating point is therefore not a delay in use, and the datasheet must state the hold each figure needs (R18).
* **Temperature.** The one-stage rise from the operating point is 442 ms at tt 0 C, 54.5 ms at 27 C, 1.23 ms at 85 C and 134 us at 125 C, and at ss 250 ms at 27 C and 376 us at 125 C. Nothing at -40 C is resolved. Ten times the header (r = 20 to 200) buys 2.9 times the speed at tt 27 C (54.5 ms to 19.1 ms), and r = 2 to 20 buys 6 times.
* **Power-up.** From every node at 0 V with VDDH ramped in 1 us, Y of the stage with A low (and of the buffer with A high) is valid after 23 ms at tt 27 C, 141 ms at ss 27 C, 311 ms at tt 0 C and 1.77 s at sf 0 C, and after 26 to 78 us at 125 C. The other input level is valid at once, because MN holds Y low from the start (R7, R19).
* **Frame load.** With the frame's own wiring on Y and VA (no external load) the stage rises in 45.3 ms / 403 ms and the buffer with 1 s holds in 49.1 ms / 407 ms at tt 27 C.
* **Landing against load.** From the operating point at tt 27 C the share lands the buffer's Y at 1.72, 1.53, 1.38, 1.25 and 0.98 V 1 us after the edge for 5, 10, 15, 20 and 30 fF, so it falls under VDDH/2 already at 10 fF (R20). With 5 fF it lands under VDDH/2 at 0 C and below at tt and fs, at -40 C at ss, at 125 C and below at sf, and at every temperature at ff, where VDDH/2 is 1.8 V (R21). In the periodic steady state with 1 ms holds it lands under VDDH/2 at every load and temperature at tt except 85 C with 5 and 10 fF.
* **Glitch.** A 20 ns low pulse on A leaves the buffer's Y above 3.27 V at tt from 0 to 125 C and within 5 mV of its level at every corner at 27 C, because the second stage's 10 um MN cannot pull Y down in 20 ns. At -40 C Y sits at its unresolved floor level (1.93 V) before and after the pulse.
* **VA capacitor.** A drawn sg13_hv_nmos on each VA of 10, 30 and 100 fF (1.44, 2.555 and 4.74 um square, sized from the model's own gate capacitance at 2 V) raises the landing from the operating point but slows t90 (378, 464 and 722 ms at tt 27 C), and with 1 ms holds the buffer's t50 is 72.5, 124 and 88.6 ms against 83.7 ms without. No size makes the share dependable in toggling, so the variant stays a study variant.
* **Checks.** The step halved and reltol at 1e-5 move no checked figure by more than 2% (one case of each kind at tt 27 C), and a periodic run restarted from its saved node voltages matches the continuous run (R22).
* **Slow ramp.** A 100 s ramp of A each way at tt 27 C crosses at 242 mV rising and 97 mV falling, against 238 and 123 mV from the DC sweeps. The rising crossing lags by 4.3 mV and the falling one by 26 mV, because Y's rise waits for the header (R4).

Hand checks
-----------

isoslice/study/hand.py holds three kinds of figure against hand calculations, in the same run.

* **Equation (2).** Id against Vgs at Vds = VDDH/2 for MH and MN at tt 27 C gives n = 1.46 for MH and 1.39 for MN (least squares of ln Id over Vgs = 0 to 0.3 V, threshold on the fitted line at 100 nA x W/L). With I0 proportional to W/L, equation (2) becomes V_TRIP = Vth(MN) - Vth(MH) + m vT ln(r L(MN)/L(MH)). At L(MN) = 2 um and r = 5, 10, 20 and 50 the simulated rising trips (no junctions) are 149, 174, 185 and 212 mV. Equation (2) with one m, the mean of the two, gives 119, 147, 159 and 187 mV, 26 to 30 mV low, which is about a factor of 2 in r and outside the 12 mV tolerance. This is a listed miss: the letter takes one slope factor for both devices, and the 5% difference, carried from the thresholds six decades down to the operating currents, is what it costs. The same balance with each device's own n gives 145, 170, 181 and 209 mV, within 4 mV. r halved and the falling trip in place of the rising one both fail the comparison, as they must.
* **Leakage sum.** At tt 125 C with A low (r = 20, L(MN) = 10 um) the stage draws 0.4427 pA without the junctions and 231.0 pA with them. MN alone at Vgs = 0 and Vds = Y, plus the isolbox and ddnwpsub alone at the stage's node voltages, add up to the same figures within 0.01%.
* **Two-phase rise.** At tt 125 C into 5 fF without the junctions, from the operating point with A high, C dV / I in two phases gives t50 = 1.40 ms against 1.61 ms simulated (ratio 0.87, tolerance a factor of 1.5). In the first phase (Y from 0 to 1 V) VA sits about 0.8 V above Y, where the header's current into VA equals MP's current out of it, and MP carries a reverse body bias of about 2.5 V, so only a few picoamperes reach Y. The second phase (the header at Vgs = 0 charging Y and VA together to VDDH/2) takes 55 us. The one-phase estimate (the header at Vgs = 0 from Y = 0) gives 0.11 ms, 14 times short, because it ignores the first phase. Capacitance comes from a small AC run of the stage at each bias point, with the Y-to-VA capacitance left out because its charge stays between the two nodes.

Second stage of ls_dls_buf_1
----------------------------

The 6T buffer drives its second stage from Y1, the output of the first. That input swings from stage 1's low level (nanovolts to microvolts) to its high level near VDDH, and it rises slowly, on stage 1's header, apart from the share from VA1. Stage 1 stays at the study's pick for a 1.2 V input (r = 20, L(MN) = 10 um). For stage 2 we keep W(MH2) = 6 um (r = 20, the largest header that fits beside the channel, which sets the buffer's header-limited rise), MP2 at 0.30/0.40 um and W(MN2) = 0.30 um, and choose L(MN2) from 0.45, 1, 2, 5 and 10 um.

Rule
^^^^

The rule was fixed before the runs. A candidate is dropped, in this order:

a. when stage 2 does not switch between stage 1's own low and high levels at a resolved point (floor ratio of 10 or more), that is, when its rising trip is missing or not under stage 1's high level, or its falling trip is missing or not above stage 1's low level, at the same corner and temperature;
b. when the buffer's output, after a 20 ns low pulse on A, moves more than 5% of VDDH from its level before the pulse at tt 27 C, tt 125 C or ss 125 C (the largest move either way, in the short run and in the long one);
c. when its fall t50 at tt 27 C in the periodic steady state lies more than 10% above the fastest survivor's;
d. when its leakage at tt 125 C with the junctions, the larger of the two input states, lies more than 10% above the least;
e. and of the rest the shortest L(MN2) is taken.

A figure that a candidate still in play needs and lacks (a failed run, a missing row, a t50 that is no number) stops the pick. A fall that does not reach its level by the end of its run counts as slower than every other. isoslice/study/second.py holds the rule and its tests.

For (c) the periodic state has 1 s holds, the study's own hold for its pick. With 1 ms holds at tt 27 C the output never reaches VDDH/2 before A turns (it stands at 1.22 V at L(MN2) = 10 um), so that fall has no t50. This showed on the first run, and the 1 s rows at tt 27 C were added to the benches before the pick was made.

Runs
^^^^

`python -m isoslice.study.second --workers 3` ran every figure below in 199 s on the working tree over commit 8883273, three ngspice processes at a time with one thread each. Its files are under build/study/second: ``dc.csv`` and the DC folders under ``dc``, ``tran.json`` and the transient folders under ``tran`` (for example ``tran/buf_tt_27_hva_pvddh_r20_l10_s2r20_l5_5fF_well/glitch``), ``tables.rst`` with every table in full, and ``pick.json`` with each step's kept and dropped candidates. `python -m isoslice.study.second --report` writes the tables and the pick again from those files with no simulation.

* **Netlists.** Schematic stages as in the study, each with its own isolbox at the drawn size of the header well for r = 20 (8.84 x 8.91 um, 60.76 um2 of nBuLay, drawn and measured again by isoslice/study/wells.py into ``wells``) and its own ddnwpsub for MP's NWell (4.92 x 4.28 um, measured on the built ls_dls_inv_1).
* **DC.** Stage 2 alone, its input swept from 0 to VDDH and back at tt, ss, ff, sf and fs and at -40, 0, 27, 85 and 125 C. The study's sweeps already spanned 0 to VDDH. What changes for stage 2 is its input's high level: the low level, the .op spot check and the switch test are taken at an input of VDDH instead of VDDL. Stage 1 (L(MN) = 10 um, input to VDDL) runs beside it for its own levels.
* **Transients.** The buffer into 5 fF, with both stages' sizes given separately to the study's transient bench: rise and fall from the operating point, in the periodic steady state with 1 ms holds at tt 27 C and ss 125 C, and with 1 s holds at tt 27 C. The glitch bench (a 20 ns low pulse on A from the operating point with A high) at tt 27 C, tt 125 C and ss 125 C. Every bench is the study's, from isoslice/study/tran.py.
* **Leakage.** VDDH's current at the buffer's .op with A at 0 and at VDDL, tt 125 C, with the junctions.
* **Checks.** The glitch runs of L(MN2) = 5 and 10 um at tt 27 C and tt 125 C were repeated with the step halved and at reltol 1e-5. The largest move changed by 4.7 mV at most (L(MN2) = 5 um, tt 27 C, tighter reltol), against a tolerance of 2% of VDDH.

Results
^^^^^^^

* **Pick.** L(MN2) = 10 um. The buffer therefore stays at two equal stages, as its schematic already draws it.
* **(a) Switching.** 0.45, 1 and 2 um are dropped. As in the study's stage, MN's leakage holds Y low against the header at ff 85 C when MN is short. At L(MN2) = 1 and 2 um the falling trip is gone at ff 85 C only, and at 0.45 um at 11 resolved points. At 0.45 um and tt 125 C the buffer's output with A high sits at 96 mV. 5 and 10 um keep a falling trip of at least 19 mV and 53 mV (both at ff 85 C), well above stage 1's low level.
* **(b) Glitch.** The share from VA1 lifts Y1 to 0.87 V (10 um) and 1.16 V (5 um) within the 20 ns pulse at tt 27 C, far past V_TRIP2, so the pulse reaches stage 2 and only MN2's length keeps Y up. At 1 um and below Y falls to the rail, and at 2 um to 1.2 V at tt 27 C and tt 125 C. At 5 um Y dips by 167 mV at tt 27 C and by 237 mV at tt 125 C, against a limit of 165 mV, so 5 um is dropped. At tt 27 C alone that drop would rest on the solver, because the run at reltol 1e-5 gives 163 mV, but the tt 125 C figure lies at least 66 mV past the limit at either tolerance. At 10 um the largest move is a 43 mV overshoot above VDDH at A's return edge, and the dip at tt 27 C is 11 mV.
* **(c, d) Fall and leakage.** Only 10 um reached these steps. Its fall with 1 s holds at tt 27 C is 330 ns to t50. Leakage is 466 to 471 pA in either input state for every candidate, because the two isolboxes' nBuLay and the two MP NWells carry nearly all of it.
* **V_TRIP2.** At L(MN2) = 10 um stage 2's rising trip is 238.0 mV at tt 27 C (VDDH 3.3 V) and 250.1 mV at ss 125 C (VDDH 3.0 V), and lies between 213.8 and 298.1 mV over every resolved point. The buffer's output starts to fall when Y1 crosses it. The falling trips are 123.1 mV and 163.1 mV at those two corners. At this length stage 2 is the same circuit as stage 1, so its trips equal stage 1's rows of the same run to six digits, and only its low level, read at an input of VDDH, differs.
* **Consistency.** The buffer rows at 10 um match the study's equal-stage buffer: rise t50 / t90 of 210 ns / 331 ms from the operating point, 83.7 ms / 426 ms with 1 ms holds and 56.1 ms / 398 ms with 1 s holds at tt 27 C.

No reason came up to vary another size. L(MN2) between 5 and 10 um was not run. A shorter MN2 buys fall time only (330 ns against 68 ns at 5 um, tt 27 C with 1 s holds), which the header-limited rise makes irrelevant.

.. list-table:: Stage 2 transfer at L(MN2) = 10 um, input 0 to VDDH, with the junctions
   :header-rows: 1

   * - corner
     - rising trip at 0, 27, 85, 125 C (mV)
     - falling trip at 0, 27, 85, 125 C (mV)
     - hysteresis at 0, 27, 85, 125 C (mV)
     - high level, least from 0 to 125 C
   * - tt
     - 232.9, 238.0, 255.7, 273.0
     - 171.2, 123.1, 91.0, 127.2
     - 61.7, 114.9, 164.7, 145.8
     - 3.288 V
   * - ss
     - n.r., 213.8, 230.2, 250.1
     - n.r., 157.2, 125.1, 163.1
     - n.r., 56.7, 105.1, 86.9
     - 2.992 V (27 C)
   * - ff
     - 255.9, 262.2, 280.5, 298.1
     - 133.2, 83.1, 53.1, 91.1
     - 122.7, 179.1, 227.4, 207.0
     - 3.599 V
   * - sf
     - 223.7, 226.7, 244.0, 262.2
     - 193.0, 145.2, 113.1, 149.2
     - 30.8, 81.5, 131.0, 113.1
     - 3.189 V
   * - fs
     - 242.8, 248.7, 266.8, 283.9
     - 147.3, 99.1, 67.1, 105.1
     - 95.6, 149.7, 199.7, 178.8
     - 3.299 V

Every corner at -40 C and ss at 0 C lie under the floor ratio of 10 (1.6 to 6.9) and are not resolved. The low level is at most 1.25 uV at every resolved point, and the floor ratio is 10.4 (sf 0 C) or more.

.. list-table:: Stage 2 switching, every candidate, resolved points from 0 to 125 C
   :header-rows: 1

   * - L(MN2)
     - rising trip
     - least falling trip
     - points without a falling trip
     - rule (a)
   * - 0.45 um
     - 89.2 to 139.9 mV
     - 11.2 mV
     - 11
     - dropped
   * - 1 um
     - 165.3 to 219.1 mV
     - 1.1 mV
     - 1 (ff 85 C)
     - dropped
   * - 2 um
     - 162.1 to 231.1 mV
     - 7.1 mV
     - 1 (ff 85 C)
     - dropped
   * - 5 um
     - 182.2 to 261.0 mV
     - 19.0 mV
     - 0
     - kept
   * - 10 um
     - 213.8 to 298.1 mV
     - 53.1 mV
     - 0
     - kept

.. list-table:: Buffer delay into 5 fF, t50 / t90 (n.t.: the output stood past VDDH/2 before the edge, so there is no t50)
   :header-rows: 1

   * - L(MN2)
     - corner
     - start
     - rise
     - fall
   * - 0.45 um
     - tt 27 C
     - operating point / 1 ms / 1 s holds
     - 4.35 ms / 437 ms, 89.9 ms / 522 ms, 18.9 ms / 451 ms
     - 12.4 / 14.1 ns, n.t. / 61 ms, 12.4 / 14.2 ns
   * - 0.45 um
     - ss 125 C
     - operating point / 1 ms holds
     - 227 ns / 2.89 ms, 507 us / 3.48 ms
     - 16.8 / 19.1 ns, 12.7 / 17.2 ns
   * - 1 um
     - tt 27 C
     - operating point / 1 ms / 1 s holds
     - 144 ns / 344 ms, 82.1 ms / 428 ms, 16.2 ms / 362 ms
     - 17.1 / 19.7 ns, n.t. / 71.1 ms, 17.1 / 19.8 ns
   * - 1 um
     - ss 125 C
     - operating point / 1 ms holds
     - 232 ns / 2.51 ms, 443 us / 3.05 ms
     - 22.4 / 26 ns, 16.9 / 23.8 ns
   * - 2 um
     - tt 27 C
     - operating point / 1 ms / 1 s holds
     - 150 ns / 340 ms, 81.4 ms / 426 ms, 18.6 ms / 364 ms
     - 24.9 / 29.8 ns, n.t. / 77.8 ms, 25 / 29.9 ns
   * - 2 um
     - ss 125 C
     - operating point / 1 ms holds
     - 243 ns / 2.46 ms, 452 us / 3.04 ms
     - 32.4 / 39.2 ns, 28.7 / 43.6 ns
   * - 5 um
     - tt 27 C
     - operating point / 1 ms / 1 s holds
     - 172 ns / 333 ms, 80.6 ms / 424 ms, 33.3 ms / 377 ms
     - 67.4 / 84 ns, n.t. / 162 ms, 67.9 / 84.7 ns
   * - 5 um
     - ss 125 C
     - operating point / 1 ms holds
     - 276 ns / 2.38 ms, 570 us / 3.12 ms
     - 80.4 / 101 ns, 267 / 451 ns
   * - 10 um
     - tt 27 C
     - operating point / 1 ms / 1 s holds
     - 210 ns / 331 ms, 83.7 ms / 426 ms, 56.1 ms / 398 ms
     - 325 / 415 ns, n.t. / 424 ms, 330 / 421 ns
   * - 10 um
     - ss 125 C
     - operating point / 1 ms holds
     - 334 ns / 2.34 ms, 1.24 ms / 3.76 ms
     - 289 / 362 ns, n.t. / 1.21 ms

With 1 ms holds the fall's t90 is long because VA1 holds only 0.85 to 0.97 V before the edge at tt 27 C (1.71 V from the operating point), so the share lifts Y1 less and the rest waits for stage 1's header. A longer MN2 has a higher V_TRIP2 and a weaker pull-down, so it waits longer.

.. list-table:: Output after a 20 ns low pulse on A (largest move either way, limit 5% of VDDH)
   :header-rows: 1

   * - L(MN2)
     - tt 27 C
     - tt 125 C
     - ss 125 C
     - rule (b)
   * - 0.45 um
     - 3.281 V
     - 105 mV (Y at 96 mV before the pulse)
     - 2.988 V
     - dropped
   * - 1 um
     - 3.300 V
     - 3.300 V
     - 2.992 V
     - dropped
   * - 2 um
     - 2.109 V
     - 2.150 V
     - 782 mV
     - dropped
   * - 5 um
     - 167.4 mV
     - 236.5 mV
     - 102.1 mV
     - dropped
   * - 10 um
     - 43.1 mV
     - 43.3 mV
     - 35.3 mV
     - kept

.. list-table:: Buffer leakage at tt 125 C with the junctions
   :header-rows: 1

   * - L(MN2)
     - A low
     - A high
   * - 0.45 um
     - 466 pA
     - 471 pA
   * - 1 um
     - 466 pA
     - 468 pA
   * - 2 um
     - 466 pA
     - 468 pA
   * - 5 um
     - 466 pA
     - 467 pA
   * - 10 um
     - 466 pA
     - 466 pA

Not run here: signoff's extracted ls_dls_buf_1, which did not exist during this work (the bench takes it, tested on a hand-written stand-in), transients at -40, 0, 85 and 150 C and at ss, ff, sf and fs outside ss 125 C, and the periodic fall with 1 s holds at ss 125 C.

Not resolved and not run
------------------------

* Every point at -40 C at tt, ss and sf, and at ss 0 C for r up to 20, lies under the floor ratio of 10. Its trips, levels and delays are those of the PSP model's 1 fS floor, not of the devices.
* At 150 C with the well junctions ngspice 45 does not start a DC transfer sweep or a transient. The capacitance model inside ddnwpsub and the isolbox (doutcaparea_mod, vj = 0.3357 V) reaches a junction potential of zero near 132 C, and a single ddnwpsub in a DC sweep fails at 135 C and runs at 130 C, although .op converges. The 150 C rows with the junctions therefore give levels and leakage from .op only, and their trips and delays are taken without the junctions and marked b. Every 150 C figure lies outside the junction models' stated range of -40 to 125 C (R10).
* Equation (2) of the letter with one slope factor misses the simulated rising trip by 26 to 30 mV (listed miss, below).
* The 6T buffer's second stage was sized on schematics only (Second stage of ls_dls_buf_1), where L(MN2) = 10 um keeps the two stages equal.
* Only the chosen point has the full set of delay benches. The other candidates have the one-stage rise from the operating point at every corner and temperature and the buffer's rise with 1 s holds at tt 27 C, which decided the pick.
* On signoff's extracted slice only the single stage runs (DC rows, delay from the operating point and with 1 s holds, power-up), at every corner at 27 and 125 C.
