Design review
=============

The findings R1 to R10 come from a review of the plan made before any design work, from the specification and the plan alone. Each comes with a failing case, the plan was fixed as written here, and no requirement was eased. A second review of the plan added the cases C1 to C4. Each case whose part exists was run in the shortest simulation that could show it.

A row whose test is not built yet says so, and the missing test stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - Moving the header gate from Y to VA leaves the function unchanged. With A low MH sits at Vgs = 0 either way, and with A high MN holds Y at VSS, so a fault entry judged by the logic check would be missed.
     - serious
     - The fault is caught by lvs and by an A-high VDDH leakage row whose limit lies between the clean and the patched figure. The logic check cannot see it.
     - Five fault entries for ls_dls_inv_1. tests/faults/header_gate_to_va.patch moves the gate in the layout only and fails lvs and both A-high leakage rows. tests/faults/header_gate_to_va_schematic_and_layout.patch moves it in both, so lvs matches, and fails both rows. The A-high leakage spans three decades from 27 to 125 C, so each corner has its own row whose max lies between the clean and the patched figure: inv_leak_a_high_027 (0.05 pA against 0.0082 and 0.318 pA) and inv_leak_a_high_125 (10 pA against 3.02 and 29.8 pA). The patch raises the current 39 and 9.9 times, not 100 to 1000 times, because MP's junction carries most of the clean current at 125 C. The logic check passes on both patched copies, as expected. tests/test_fault_patches.py checks that each patch applies cleanly and says that it is a deliberate test bug. The entries for ls_dls_buf_1 wait for that cell. On ls_dls_buf_1 the same fault is planted on stage 2, whose output is Y: with A low Y is low, so MH2 sits at Vgs = 0 instead of below it and the A-low leakage rises. tests/faults/buf_header_gate_to_va.patch (layout only) fails lvs and both A-low rows, and tests/faults/buf_header_gate_to_va_schematic_and_layout.patch fails both rows: buf_leak_a_low_027 (0.05 pA against 0.025 and 0.092 pA on the extraction) and buf_leak_a_low_125 (4.5 pA against 2.32 and 8.27 pA). The patches act on the stage named 'stage 2' of the shared stage block only.
   * - R2
     - Pin slots at x = 46, 48 and 50 um land on the bare pad Metal2 that sg13g2_IOPadAnalog brings to its core edge (x 26.105 to 50.875 um), and mirrored all four do.
     - serious
     - Slots moved to x = 66, 68, 70 and 72 um. The keep-away is derived from sg13g2_io.lef at build time in R0 and MY, and the build fails on a violation. Derived from the kit today, kit pin metal at the core edge spans x 18.225 to 61.775 um over both orientations, and the nearest slot pin clears it by 3.975 um.
     - tests/test_frame.py (a slot 1.9 um from a kit pin fails, 2.1 um passes, in R0 and MY, and the real kit LEF). The tiling array (17 pads of the five kinds IOPadIn, IOPadOut4mA, IOPadTriOut4mA, IOPadInOut4mA and IOPadAnalog, each with an ls_dls_inv_1 or an ls_dls_buf_1 so that every ordered pair of slice and orientation abuts once, and a Metal2 wire from every core-edge pad pin to the array's edge) passes signoff drc and lvs in make test. It cannot see an open in vss, iovss or a slice's VSS, which are one net through the substrate.
   * - R3
     - A DLS output cannot hold the analog pad high, because its ESD diodes and 20 x 4.4/0.6 um clamp out-sink any header.
     - serious
     - DLS outputs drive gate loads only, within a Liberty max_capacitance and a stated DC load current. Pads are driven by ls_xc_1.
     - The signoff bench inv_load holds Y of ls_dls_inv_1 with A low at 20 fF (Liberty's max_capacitance) and a stated DC load current of 10 fA, a tenth of the header's Vgs = 0 current at sf 27 C. The row inv_load_high_level asks for 95% of VDDH and gets 99.91% at tt_027 and 99.99% at ss_125. isoslice/handcheck.py holds the drop below VDDH at tt_027 against the header's single-device current (2.93 against 2.94 mV). buf_load does the same for ls_dls_buf_1 with A high (buf_load_high_level, 99.91% at tt_027 and 99.98% at ss_125). These rows hold the level once Y is high, not its rise under that load, which R29 covers.
   * - R4
     - V_TRIP from a transient ramp measures the ramp. Each trip moves by 50 to 150 mV, and a trip below about 90 mV is never crossed.
     - serious
     - Transfer curves come from DC sweeps in both directions, each started in its own state, with .op spot checks. Ramps are kept for delay and one slow ramp at tt and 27 C.
     - make study (isoslice/study/dc.py): every transfer curve is two DC sweeps of A in 2 mV steps, upward from A = 0 and downward from A = VDDH, with an .op from each state as a spot check. tests/test_study_dc.py holds the trip-point extractor on a curve with a fold and on one with no crossing (none, not zero). One 100 s ramp at tt 27 C is kept as a cross-check, and doc/study_vtrip.rst states its lag.
   * - R5
     - ngspice's default gmin (1e-12 S) across every diode gives 13 pA of false VDDH leakage per isolbox and a gmin-driven rise, and it hides R1's leakage change.
     - serious
     - gmin = 1e-18 in signoff's [spice] options and in every deck of ours.
     - tests/test_decks.py checks every committed deck, the deck writer and the signoff configuration, and the study's runner refuses a deck without the option. The study's hand check (isoslice/study/hand.py) holds the A-low leakage at tt 125 C against the sum of its single-device leakages, with and without the junctions (doc/study_vtrip.rst). The signoff bench inv_leakage states the VDDH leakage of the extracted slice in each input state with and without the junctions at tt_027 and ss_125 (README, leakage bench).
   * - R6
     - The PSP model's fixed 1 fS drain-source conductance sets the output level at -40 C, where the header carries 0.1 to 4 fA.
     - serious
     - A floor bench reports the header's Vgs = 0 current over 1 fS x VDDH at each corner, with a minimum of 10. Below it the corner is not resolved.
     - make study prints the floor ratio for every r, corner and temperature, and marks a trip, level or leakage under it as not resolved (doc/study_tables.rst). At -40 C no header up to r = 200 reaches 10 at tt, ss or sf. The signoff bench inv_floor gives the ratio of MH's drawn size at Vds = VDDH/2 with a minimum of 10 (104 at tt_027, 9716 at ss_125), held against a hand calculation in isoslice/handcheck.py. make corners is not built yet.
   * - R7
     - After VDDH power-up or ISO_EN release a static input is read wrong for one rise delay, and nothing bounded that time.
     - serious
     - Power-up and ISO_EN-release benches with a time-to-valid row at every corner.
     - make study measures time-to-valid of the stage and the 6T buffer from every node at 0 V at every corner and temperature (23 ms at tt 27 C, 141 ms at ss 27 C, 1.77 s at sf 0 C, not resolved at -40 C; doc/study_vtrip.rst). The signoff bench inv_power_up ramps VDDH in 1 us from every node at 0 V on ls_dls_inv_1 with 20 fF and 10 fA, without the junctions: Y is valid after 598 ms at tt_027 and 3.14 ms at ss_125 with A at 0 V (row inv_time_to_valid_a_low, at most 2 s) and at once with A at VDDL. isoslice/handcheck.py holds the 598 ms against C dV / I from the header's single-device current and the extracted capacitance (595 ms). The ISO_EN-release benches wait for the iso cells. For ls_dls_buf_1 the bench buf_power_up carries each stage's whole isolbox: A high is the slow level, because stage 2's header raises Y, and Y is valid after 254.6 ms at tt_027 and 1.95 ms at ss_125 (row buf_time_to_valid_a_high, at most 2 s). With A low Y stays within 10% of VSS from the start, peaking at 9.2% of VDDH (buf_time_to_valid_a_low).
   * - R8
     - A DLS edge into a conventional hv CMOS input draws 0.4 to 1.2 uJ of crossover charge per edge, which Liberty cannot see.
     - serious
     - Every library input that a DLS output may feed is a DLS-style stage. The crossover charge into a minimum hv inverter is measured and printed.
     - The signoff bench inv_receiver drives a minimum hv inverter on VDDH from ls_dls_inv_1's Y and prints the receiver's VDDH charge per edge, less its leakage: 6.87e5 pC (0.69 uC) while Y rises, without the island's junction (the cell with it draws more), and 0.36 pC while it falls at tt_027, 3.27e3 pC and 0.17 pC at ss_125. The rows inv_receiver_charge_rise and inv_receiver_charge_fall bound them, and isoslice/handcheck.py holds the rising figure at tt_027 against the receiver's single-device crossover current over the time Y spends between its thresholds (6.57e5 pC). The buffer's bench buf_receiver gives 6.88e5 pC while Y rises and 1.66e6 pC while it falls at tt_027. Its fall is header-limited too, because Y falls only as fast as stage 1's header raises Y1 to stage 2's trip, so buf_receiver_charge_fall misses its 2 pC and stands in signoff/pending.
   * - R9
     - A 1.00 um side keep-out lets nBuLay end 2.00 um from a neighbour's VDDL NWell or nBuLay, under NBL.d (2.20 um) and NBL.c (3.20 um).
     - minor
     - nBuLay stays 1.60 um from the side edges and 2.20 um from any NWell of another supply. VDDL ties carry no nBuLay. Across an abutment this gives 2.60 um to a neighbour's NWell and 3.20 um to its nBuLay.
     - The PCell build fails when nBuLay enters its 1.60 um side band (Frame.check in pcells/isoslice.rb), and the kit's NBL.d runs inside each cell through signoff drc. Across abutments the tiling array runs NBL.c and NBL.d between DLS slices, with both isolated wells of ls_dls_buf_1 (one at each side edge) beside itself and ls_dls_inv_1 in R0 and MY, clean. The tiling array with ls_xc_1 beside a DLS slice is not built yet.
   * - R10
     - The kit's junction and isolbox models state -40 to 125 C, so 150 C figures are extrapolation.
     - minor
     - Every 150 C row is a stretch row with that reason.
     - The study's 150 C column is marked as a stretch in every table. ngspice 45 runs DC sweeps and transients with the kit's isolbox or ddnwpsub up to 132 C and aborts them from 133 C, where the ddnwpsub's area capacitance reads NaN, so the study's 150 C trips and delays are taken without the junctions and marked, and the item stands in signoff/pending. make corners is not built yet.

Second review
-------------

The runs named here are the make review target (benches/review/run_cases.py), which runs one DLS stage from cells/ls_dls_inv_1.cdl into 5 fF. The isolated well is added as the kit's isolbox at the size that isoslice/well.py measures on the built ls_dls_inv_1. The figures below were made on the relaid slice (island 33.8 um2, nBuLay 61.3 um2). On the first layout (island 41.8 um2, nBuLay 73.9 um2) the same runs gave t50 = 45 ms at 27 C and t90 = 4.54 s at 0 C with the well.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - outcome
     - fix, or reason for none
     - test or run that covers it
   * - C1
     - Holding ISO_EN for the time-to-valid does not cover the rise that starts at its release. iso_and_hv_1 with A = 1 reads 0 for one rise delay after release, and iso_or_hv_1 clamps high only one rise delay after assertion.
     - holds by reasoning, not built yet
     - The rule is two waits. ISO_EN is held until the upstream nodes settle, and Y is ignored for one worst-case rise delay after release. For iso_or_hv_1 the clamp is relied on only one rise delay after assertion.
     - Not built yet (iso cells and their ISO_EN benches). The rule stands in signoff/pending.
   * - C2
     - ls_xc_1 is never run with low VDDL and high VDDH together. The worst case for a cross-coupled shifter is sf at -40 C with VDDH = 3.6 V and VDDL = 1.08 V, and no planned corner has it.
     - holds by reasoning, not built yet
     - A corner at sf, -40 C, VDDH 3.6 V and VDDL 1.08 V, with the logic check and the minimum-VDDL row of ls_xc_1 run there.
     - Not built yet (ls_xc_1). The corner stands in signoff/pending.
   * - C3
     - The isolated well's junction capacitance is missing from delay and time-to-valid figures, and the case expected the rise to take about twice as long with it.
     - partly holds, still open
     - At tt the well lengthens t90 at 0 C from 2.38 s to 3.92 s (1.65 times), as the case says. It shortens t50 at 27 C from 631 ms to 46 ms, because the charge it holds on VA shares onto Y when A falls. Either way the signoff netlist is wrong by a large factor, so every DLS delay, time-to-valid and V_TRIP bench must add the isolbox at the drawn size, and Liberty must state its delay error.
     - make review (runs c3_*). inv_leakage adds the isolbox at the drawn size. The other benches of ls_dls_inv_1 run without VA's junction, and the item stands in signoff/pending (library:review:isowell_in_benches). Liberty's header says which junctions it carries, and make periodic lists where its rise falls short of toggling (R23).
   * - C4
     - The slow Liberty file made at 125 C holds nearly the shortest DLS delays, so maximum-delay timing with it is optimistic by orders of magnitude at 27 C and 0 C.
     - holds
     - At ss without the well, t50 is 2.0 ms at 125 C, 35.8 ms at 85 C, 820 ms at 27 C and 2.58 s at 0 C. A maximum-delay Liberty at ss and the coldest resolved temperature is to be committed with the DLS cells, and colder temperatures listed as unmet.
     - make review (runs c4_*). The maximum-delay Liberty is not built yet and stands in signoff/pending.

Review of the frame and study change
------------------------------------

After the first slice landed, its Metal2 was found over the pad pins' columns and its 3.3 V output on the pad edge, where it abutted nothing. The plan moved every signal pin to the core edge, dropped stacking, added the feed-through channel and widened the DLS study. A review of the changed plan, from the specification and the plan alone, gave R11 to R17. The slice was then relaid as the plan now states.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R11
     - Liberty must come from signoff's extracted netlist, which has no well junctions. At tt and 27 C the junctions move t50 from 0.62 s to 65 ms, so Liberty that carried them would fail its arcs, and a datasheet held against signoff would differ by construction.
     - serious
     - Liberty's rise delays and the Verilog delays taken from them carry no charge shared from VA, and the Liberty header says so. The well's two substrate junctions (nBuLay and MP's NWell, VDDH to VSS) enter through the cell's fixture, and so does the island's for ls_dls_inv_1 (R23, R30). A 'tool:' pending row says what signoff cannot extract, the datasheet prints both figures, and every cross-check compares like with like.
     - lib/isoslice_tt_027.lib and lib/isoslice_ss_125.lib come from python -m isoslice.characterise on signoff's extraction with the fixture, and their header says which junctions they carry. signoff's logic and arcs checks run with the same fixture and re-simulate them within 5%, apart from the inverter's rise delays and the buffer's figures taken from the run with VA's junction, which the island_arcs benches hold instead (R30). The 'tool:' row library:review:magic_no_junctions quotes what signoff extract and lvs say about the well. The rise at tt 27 C into 5 fF is 617 ms without VA's junction and 42.6 ms with it (make study on the extracted slice), and make review measures it too (631 ms against 46 ms). inv_leakage states leakage both ways. The benches other than inv_leakage and the island_arcs benches still lack VA's junction (library:review:isowell_in_benches). The datasheet is not built yet.
   * - R12
     - MP's body on VA puts an NWell-to-substrate junction on VA that no kit model names. Modelled with ddnwpsub at a 3.2 x 1.6 um well, the high level at 150 C falls to 1.45 V and the A-high leakage at 125 C grows from 0.23 pA to 43 pA.
     - serious
     - The study models that junction at the drawn well size and drops the variant unless it wins at every corner.
     - make study runs MP's body on VA with ddnwpsub at MP's drawn well (4.92 x 4.28 um) at every point. At tt 125 C, r = 20 and L(MN) = 10 um, VA with A high collapses to 0.06 V and the high level falls to 2.21 V (3.30 V with the body on VDDH), so the screen drops every MP-on-VA variant.
   * - R13
     - A second slice placed beside its pad's slice, over a filler and the next pad, puts that pad's p2c at slice x 69.83 to 70.12, under slot 70.
     - serious
     - A slice sits only over a pad cell with its origin on the pad's origin, in R0 or MY. The README says so.
     - tests/test_frame.py reports sg13g2_IOPadInOut4mA placed 10 um right of the slice origin as a conflict at slots 66, 68 and 70. tests/test_array.py keeps that offset arrangement as a case the array's placement check refuses. It was not run through drc or lvs. The tiling array's pad-aligned slices are R2's run.
   * - R14
     - Inside MP's own well on VA, an ntap ring at VDDH would short VA to VDDH and bypass the header.
     - minor
     - A well on another net carries its own tie on that net, and any VDDH ring keeps NW.b1 and NBL.d from it.
     - Not needed. The study dropped MP's body on VA (R12), so MP's well stays at VDDH with its VDDH ring.
   * - R15
     - OBS only over drawn metal leaves the Metal3 between the rails and the Metal1 over the stage open to the router. A wire 0.21 um beside Y for 10 um adds about 0.85 fF that no extraction sees.
     - minor
     - OBS on Metal1 to Metal3 over the circuit's whole footprint outside the channel.
     - tests/test_lef.py (footprint covered on each metal, the channel left open, pins not under OBS). signoff lef passes on the written LEF.
   * - R16
     - A channel widened by the Metal2 spacing plus one track leaves no spacing for a wire in that track, and no Mn.f beside the 24.77 um analog pad wire.
     - minor
     - One band from the leftmost to the rightmost kit shape over R0 and MY, widened by Mn.f + Mn.a + Mn.b (1.01 um) on each side, with no slice Metal2 in it. Today this is x 17.215 to 62.785 um.
     - tests/test_frame.py (a Metal2 shape 0.01 um inside the band fails and 0.01 um outside passes, on each side, with band edges set by R0 and by MY shapes). The build fails on a violation.
   * - R17
     - The plan's delay figures disagreed (44 us and 1.7 ms at 125 C into 5 fF) because they came from different netlists, loads and start states of VA.
     - minor
     - Each figure names its netlist, load, edge and start state, and every delay bench starts from the operating point of the previous input level.
     - make review names all four for its runs (schematic, 5 fF, A falling, operating point with A high). Every transient row of make study carries its netlist (schematic or signoff's extraction), load, edge and start state, and its run folder is named after them (doc/study_tables.rst).

The relayout also moved Y's and VA's wiring. In signoff's extracted netlist Y went from 5.26 fF to 3.52 fF and VA from 4.18 fF to 3.32 fF. The README gives the runs.

Review of the charge-sharing change
-----------------------------------

A first look showed the 6T buffer's 50% delay falling to about 20 ns at 27 C when each VA carries capacitance. A review of that change gave R18 to R22. The plan keeps the share as a property to measure and state, and a drawn VA capacitor as a study variant only. The figures named here come from make study at commit 32d7a4d (doc/study_vtrip.rst), at r = 20 and L(MN) = 10 um, with the well junctions, into 5 fF.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R18
     - The nanosecond rise holds only from the operating point. In toggling VA2 refills through femtoamperes, so the next share lands under VDDH/2, and a delay from the operating point is 10^5 to 10^6 too small in use. A 20 ns low pulse on A left Y at 1.57 V for 13.5 ms.
     - serious
     - Delays are measured in the periodic steady state as well as from the operating point, and the datasheet states the hold each delay needs and the glitch response.
     - make study: at tt 27 C the buffer's rise is 210 ns from the operating point, 83.7 ms with 1 ms holds and 56.1 ms with 1 s holds. With L(MN) = 10 um the 20 ns pulse leaves Y above 3.27 V from 0 to 125 C at tt. The datasheet is not built yet. On signoff's extraction of ls_dls_buf_1 with the junctions (bench buf_delay), the share lands Y under VDDH/2, so the rise from the operating point takes 4.87 ms at tt_027, and 68.2 ms with 1 ms holds. At ss_125 the fall takes 2.31 ms, so with 1 ms holds Y never falls, the periodic rise has no figure and the row buf_rise_periodic stands in signoff/pending. buf_glitch keeps Y above 99.6% of VDDH after the 20 ns pulse at both corners.
   * - R19
     - An empty VA after power-up makes every header-limited figure slower.
     - serious
     - Power-up with every node at 0 V is a bench at every corner.
     - make study's power-up rows at every corner and temperature (R7).
   * - R20
     - The share's landing level falls off a cliff with load, so a Liberty load axis across the cliff cannot re-simulate within 5%.
     - serious
     - max_capacitance sits below the cliff at the worst corner on the extracted netlist, or the share stays out of Liberty's rise delays, which come from the run without VA's junction (R23).
     - make study's load sweep: from the operating point at tt 27 C Y lands at 1.72 V with 5 fF and 1.53 V with 10 fF, under VDDH/2. The Liberty max_capacitance row comes with characterisation. For ls_dls_buf_1 on signoff's extraction (bench buf_share) the share with VA's junction lands Y under VDDH/2 from 5 fF at tt_027 and from 10 fF at ss_125, below max_capacitance. Liberty's rise delays come from the run without that junction, where the share reaches 7.4% of VDDH at 1 fF (8.5% at ss_125), so no delay table straddles the cliff. The row buf_share_liberty_cliff holds that, and the characteriser stops at a corner where a table would straddle VDDH/2.
   * - R21
     - At -40 C the share lands Y under VDDH/2 and gives nothing, and no table had a -40 C or ff row.
     - serious
     - The study states the temperature below which the share gives nothing, per corner.
     - make study: with 5 fF from the operating point it lands under VDDH/2 at 0 C and below at tt and fs, at -40 C at ss, at 125 C and below at sf, and at every temperature at ff (doc/study_tables.rst).
   * - R22
     - The share's 20 to 40 ns delay moves by 17 to 25% with the simulator's maximum step, while the same run must reach a t90 of 0.26 to 0.4 s.
     - moderate
     - Delay is measured in a short run with a step of 0.5 ns or less, and the 90% point in a separate long run bounded by step count. Each figure names its run.
     - make study: one case of each kind at tt 27 C run again with the step halved and at reltol 1e-5 moves no figure by more than 2%. ngspice's default reltol of 1e-3 put the share's landing 0.13 V low and t90 10% short, so every transient runs at 1e-4.

Review of the third-review change
---------------------------------

A third review found that signoff's fixture can put the well's junctions into its own simulations, that the slice LEF misleads a router about its wide obstructions, and that the slow corner is not the slowest. The plan changed the characterisation, the corners and the LEF, and a review of the changed plan gave R23 to R27.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R23
     - With the whole isolbox on VA in the fixture, Liberty's rise from the operating point becomes the shared rise, 42.6 ms for the inverter and 210 ns for the buffer at tt 27 C into 5 fF, against 679 ms and 83.7 ms in toggling with 1 ms holds.
     - serious
     - The characteriser takes each figure from the slower of its runs with and without VA's junction, so Liberty's rise delays carry no share, and a project check holds Liberty's rise against the periodic rise with 1 ms holds. The fixture carries the junctions that signoff can run (R30).
     - The fixture of ls_dls_inv_1 in signoff/isoslice.toml, which the characteriser reads too, held to the built GDS by isoslice/junctions.py (tests/test_junctions.py). Liberty's leakage at ss_125 went from 0.681 to 692 pW with A low, and signoff's arcs re-simulate it. make periodic (isoslice/characterise/periodic.py): Liberty's rise is shorter than the rise after three cycles of 1 ms holds at every slew, without VA's junction (527 against 650 ms at 20 ns) and with it (527 against 624 ms), and both gaps stand in signoff/pending. The same script holds its figure against the study's periodic bench at the study's edge within a factor of 1.05. For ls_dls_buf_1, make periodic finds Liberty's rise never the shorter: 413.5 against 409.6 ms at 100 ns without the island junctions, and 68 to 96 ms in toggling with the island's junctions, so no gap is listed.
   * - R24
     - The slowest resolved rise corner is not ss. ss 0 C is not resolved, and sf 0 C is resolved and slower (one-stage rise 1.17 s against 251 ms at ss 27 C).
     - serious
     - make corners runs every process at -40, 0 and 27 C, and the maximum-delay corner is picked from data by the largest resolved rise.
     - Not built yet (make corners). The items library:corners:make_corners and library:liberty:max_delay stand in signoff/pending.
   * - R25
     - The falling trip at ff 85 C is 44 mV on the extracted slice, while a core block signed off at 5% static drop may hold A's low level 60 mV above the slice's VSS. Y would then never return high, and no row held A anywhere but at 0 V.
     - serious
     - Liberty carries an input low limit on every DLS input, the README and the datasheet state it with a placement rule for A's driver, and a bench holds Y's high level with A at that limit at every corner.
     - Liberty's input_voltage on A of ls_dls_inv_1 (vil 20 mV, vih 500 mV), read by the characteriser from benches/ls_dls_inv_1/inv_input_limits.sp. That bench sweeps A down from VDDL to vil and up from 0 V to vih. Its rows inv_vil_high_level (99.97% at tt_027, 99.98% at ss_125) and inv_vih_low_level stand in signoff/isoslice.toml. A run of signoff sim with the deck's vil and vih set to 200 mV, between the trips, failed both rows at tt_027. The README's Placement section gives the rule for A's driver. The datasheet is not built yet.
   * - R26
     - At 150 C every deck that carries the junctions aborts, so make corners would give the 150 C stretch target no figure at all.
     - moderate
     - Above 132 C decks run without the junctions and take leakage from .op, as stretch rows with that reason.
     - ngspice 45 runs DC sweeps and transients with the junctions up to 132 C and aborts them from 133 C (library:study:junctions_150c). make corners is not built yet.
   * - R27
     - A third Liberty file under lib/ has no rebuilt twin in CI, and out of lib/ it is a committed view that nothing re-simulates.
     - moderate
     - The maximum-delay corner is a corner of our own configuration if CI's hour allows, else its Liberty lives in build/ only with a pending row.
     - Not built yet (library:liberty:max_delay).

Routed pad ring
---------------

A pad ring routed by OpenROAD over the slices, as a library user would route it, passed the router's own check and failed the kit's DRC once.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R28
     - The slice LEF wrote the 2 um VDDL band and the stage's footprint as OBS without a width. LEF takes such a shape at minimum width, so the detailed router ran a c2p net on Metal3 0.22 um under the band for 13.9 um. M3.e asks 0.24 um beside a line wider than 0.39 um with more than 1 um of parallel run, and signoff's drc of the streamed ring found it while detailed_route reported no violation.
     - serious
     - isoslice/lef.py states the width of the merged obstruction at every OBS piece wider than the layer's minimum as DESIGNRULEWIDTH, and cuts the obstruction at every edge coordinate so that no piece of a wide shape takes the width of a narrow arm. OpenROAD 26Q2 honours it: the same run moves the wire one track lower, 0.70 um under the band. USEMINSPACING OBS OFF was not needed.
     - make ring, with the pad_ring case handed to signoff's drc and lvs in CI: 1 M3.e with the LEF of 50dfe61, none with DESIGNRULEWIDTH (README, Pad ring). tests/test_lef.py holds the widths, a line at and just over Mn.a, and a flat and an upright arm on a square, each in both mirror images.

ls_dls_buf_1
------------

The buffer places the shared stage block twice. Stage 1 is mirrored left of the channel and stage 2 sits where the inverter's stage does, so A and Y1 cross the channel on Metal1 under the VDDH rail. Its benches found one case that holds for the inverter as well, and R30 holds for both cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R29
     - The stated DC load current (10 fA, R3) holds Y's level once it is high but not its rise. After an input edge into 20 fF and 10 fA, Y reaches VDDH/2 after 7.38 s (ls_dls_inv_1) and 6.47 s (ls_dls_buf_1) at tt_027 on signoff's extraction, against 1.55 s and 1.37 s with no load current. At 12 fA Y stalls near 0.3 V for 20 s, and on the schematic it stalls at 10 fA already, with VA one threshold above Y and the header cut off. At 0 C the rise stalls at 10 fA with Y low after toggling, inside the specified -40 to 125 C, so the cell fails there under its own stated load.
     - serious
     - Not fixed. The stated current is part of the locked row inv_load_high_level. The rise stays within the 2 s time-to-valid limit only up to 3 fA (inverter) and 4 fA (buffer) at tt_027, which the datasheet must state.
     - The rows inv_load_rise_time and buf_load_rise_time (benches inv_load_rise and buf_load_rise, at most 2000 ms) fail at tt_027 and stand in signoff/pending. Both pass at ss_125 (6.28 and 5.73 ms).
   * - R30
     - Liberty omitted each island's junction; the inverter's fall and several slews and energies were up to 4.3 times faster or cheaper than the cell.
     - serious
     - Liberty takes the slower run, with or without it.
     - inv_island_arcs and buf_island_arcs rows.
