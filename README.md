# Isoslice

Isoslice is a library of pad-ring slices for IHP SG13G2. A slice is a hard block as wide as a kit I/O cell (80.00 um, read from the kit's sg13g2_io.lef) and 15.12 um deep. It sits on the core side of an sg13g2_io cell and carries a level shifter or an isolation clamp between the 1.2 V core and the 3.3 V I/O domain. The circuit at the centre is the single-supply six-transistor dynamic-leakage-suppression (DLS) level converter from the letter on leakage-suppressed level conversion (Truesdell and Calhoun, IEEE Solid-State Circuits Letters, 2020).

Every slice is drawn by Ruby PCells in KLayout and checked with the kit's DRC, Magic and netgen through `signoff`.

## Commands

```
make          # builds every slice and its views (GDS, LEF, Liberty at tt_027 and ss_125, Verilog in build/)
make ring     # routes the pad-ring case with OpenROAD and streams it into build/gds/pad_ring.gds
make test     # rebuilds, routes the ring, runs signoff run signoff/isoslice.toml with pytest, the review cases, the study's CI subset and the periodic-rise check beside it, then the hand checks
make study    # the whole DLS study on every core, 21 minutes on 8 (1236 s at 32d7a4d)
```

`make` creates a Python venv in .venv from requirements.txt on its first run. `make views` copies the rebuilt LEF, Liberty and Verilog files over the committed ones, and `make review` reruns the simulations behind the second design review (doc/design_review.rst), which `make test` also runs. `bash .ci/run` is what CI runs on a clean clone: it installs what is missing, runs `make test` and prints signoff/pending.

## Tools

| tool | used for |
|---|---|
| KLayout 0.30 (Ruby and the Python module) | PCells, GDS, LEF |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, logic and the rebuilt views |
| Magic, netgen, ngspice 45 | run by `signoff` |
| OpenROAD 26Q2, with the ihp-sg13g2 platform of OpenROAD-flow-scripts under FLOW_HOME | placing and routing the pad-ring case, with the platform's tracks |
| IHP SG13G2 PDK under PDK_ROOT | rules, layers, models, the pad and standard-cell LEF and GDS |
| liberty-parser 0.0.29 (GPL-3.0-or-later) | reading our Liberty files for the Verilog writer and the periodic check |
| matplotlib | the DLS study's plots |

Sign-off is the command `signoff`, which the project needs installed. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and that list also holds every cell, view, bench and fault of the specification that is not built yet. No release is cut while it holds a row.

The specification names klayout-pex, which is not used yet. The Liberty files are read through liberty-parser, and isoslice/characterise/liberty.py adds what that package does not check: exactly one library group, numbers that parse, and tables of the template's shape. A garbled file fails with its name and an approximate line (tests/cases/liberty_garbled.lib).

## Cells

| cell | function | supplies | schematic | layout | LEF | Verilog | Liberty | datasheet |
|---|---|---|---|---|---|---|---|---|
| ls_dls_inv_1 | Y = !A, A at 1.2 V, Y at 3.3 V | VDDH, VSS | cells/ls_dls_inv_1.cdl | PCell `ls_dls_inv` | lef/ls_dls_inv_1.lef | verilog/ls_dls_inv_1.v | lib/isoslice_tt_027.lib, lib/isoslice_ss_125.lib | not yet |
| ls_dls_buf_1 | Y = A, A at 1.2 V, Y at 3.3 V | VDDH, VSS | cells/ls_dls_buf_1.cdl | PCell `ls_dls_buf` | lef/ls_dls_buf_1.lef | verilog/ls_dls_buf_1.v | lib/isoslice_tt_027.lib, lib/isoslice_ss_125.lib | not yet |
| tiling_array | test structure, no logic | vdd, vss, iovdd, iovss, VDDH | cells/tiling_array.cdl | built by isoslice/array.py | none | none | none | none |
| pad_ring | routed test case, no logic of its own | vdd, vss, iovdd, iovss, VDDH | cells/pad_ring.cdl | routed by `make ring` | none | none | none | none |

The other cells of the specification are listed in signoff/pending until they are built.

### ls_dls_inv_1

| device | model | W/L (um) | D | G | S | B |
|---|---|---|---|---|---|---|
| MH | sg13_hv_nmos | 6.00/0.45, drawn as three fingers of 2.00 | VDDH | Y | VA | VA (isolated PWell) |
| MP | sg13_hv_pmos | 0.30/0.40 | Y | A | VA | VDDH |
| MN | sg13_hv_nmos | 0.30/10.00 | Y | A | VSS | VSS |

The sizes are the DLS study's pick (doc/study_vtrip.rst): r = W(MH)/W(MN) = 20, L(MN) = 10 um and MP's body on VDDH. With L(MN) of 2 um or less the falling trip is gone at ff 85 C, so Y would never return high, and r = 20 is the largest header that fits the slice. MH sits in a PWell island over nBuLay, ringed by NWell at VDDH, with the island tied to VA. The schematic carries no isolbox device, because signoff's schematic reader refuses it and Magic extracts no well junctions (signoff/pending, library:review:magic_no_junctions). signoff's extraction therefore has none of the well's junctions. The cell's `fixture` in signoff/isoslice.toml adds the two substrate junctions and the island's junction around the cell in every logic and arcs run. The characteriser takes the same lines, and runs each point once with the island's junction and once without it:

| junction | between | model | drawn size | in Liberty |
|---|---|---|---|---|
| nBuLay to substrate | VDDH, VSS | ddnwpsub | 60.76 um2, 31.18 um | yes, from the fixture |
| MP's NWell to substrate | VDDH, VSS | ddnwpsub | 21.06 um2, 18.40 um | yes, from the fixture |
| island to NWell ring | VA, VDDH | dpwdnw (the isolbox's inner diode) | 33.58 um2, 23.18 um | yes, from the fixture, beside runs without it |

The two substrate junctions carry about 99% of the well's leakage at 125 C. The island's junction ties VA to VDDH, so every edge in which VA moves is slower and costs more with it, while from the operating point the charge it holds on VA shares onto Y and shortens the rise. Liberty therefore takes each figure from the slower of two runs, with and without it (Characterisation). The fixture reaches VA as xdut.va, the cell's instance in signoff's decks, because the cell has no VA port, and sets a .nodeset of 1.5 V on VA, which keeps the operating point off a false state with VA far under VSS and the diode in breakdown. The characteriser measures the island on the built slice (isoslice/characterise/islands.py) and refuses a fixture whose island lines differ from it. ls_dls_buf_1's fixture carries no island junction, because with them signoff's arcs runs at reltol 1e-3 stopped at 'Timestep too small' at tt_027 and one deck ran for over 17 minutes (signoff/pending, the tool: rows under arcs); the characteriser adds them itself. `python -m isoslice.junctions`, run by tests/test_junctions.py, holds the fixture's sizes and nodes to the built GDS within 5e-5 um and um2, and fails on a junction that is not on VDDH and VSS.

| pin | edge | slot | x (um) | layer |
|---|---|---|---|---|
| A | core (y = 15.12) | 0 | 66.0 | Metal2 |
| Y | core (y = 15.12) | 1 | 68.0 | Metal2 |
| VSS | rail y 1.00 to 3.00 | | full width | Metal3 |
| VDDH | rail y 12.12 to 14.12 | | full width | Metal3 |

The VDDL rail (y 6.56 to 8.56) runs through as plain metal so a row of slices stays continuous. The stage sits next to its slots at the right edge of the feed-through channel. MP is at the top of a column from x 62.785 um, and MH lies in its isolated PWell from x 68.325 to 77.165 um. MN lies under MP with its gate along the slice, so its length runs left under the channel (its ptap ring spans x 53.425 to 65.905 um and y 4.40 to 7.22 um). Under the channel MN carries Metal1 only. Its drain sits right below MP's drain, and one Metal2 riser joins the two. Its gate runs out on Metal1 to the A line just right of the channel edge, and its ring drops to VSS from its right side. A and Y come straight down from their pins on Metal2. VA crosses the Y trunk on Metal3 between the VDDL and VDDH rails.

Wiring capacitance in signoff's extracted netlist, each capacitor counted at both of its nets:

| net | first layout (a8e6c62) | relaid (f28b4af) | long MN, three fingers (30007c9) |
|---|---|---|---|
| Y | 5.26 fF | 3.52 fF | 3.96 fF |
| VA | 4.18 fF | 3.32 fF | 3.65 fF |
| A | 3.60 fF | 2.66 fF | 4.53 fF |

Each column was made by building that commit, running `signoff extract signoff/isoslice.toml ls_dls_inv_1` and then `python -m isoslice.wiring build/extracted/ls_dls_inv_1.spice ls_dls_inv_1 Y va A`. Most of the first layout's Y wiring was the run from the devices to its pin on the pad edge. We also built 30007c9 at the old sizes (L(MN) = 2 um, two fingers), which gives 3.62, 3.29 and 2.47 fF. The new place of MN therefore costs 0.10 fF on Y, the third finger adds 0.34 fF on Y and 0.36 fF on VA, and the 10 um gate adds 2.06 fF on A, almost all of it to VSS. tests/test_wiring.py holds the Y-to-VDDL part of today's figure (0.61 fF) against a hand calculation from the drawn overlap and the Metal3-over-Metal2 coefficients of the kit's Magic rules (0.64 fF).

### ls_dls_inv_1 benches

The specification rows of ls_dls_inv_1 are [[bench]] decks in benches/ls_dls_inv_1, judged by `signoff run` at tt_027 and ss_125 on signoff's own extraction. The rows stand in signoff/isoslice.limits.toml, our copy of the specification's locked limits, apart from the input limit rows, which are our own and stand in signoff/isoslice.toml. inv_leakage adds the well's junctions, and so does inv_island_arcs, which holds Liberty against the cell (Characterisation); every other figure here is without them. At 27 C the junctions charge VA and speed the rise, so time-to-valid without them is the slower case. The benches with the island's junction are still open (signoff/pending, library:review:isowell_in_benches).

The output is specified for gate loads within max_capacitance (20 fF, the Liberty value) and a DC load current of 10 fA from Y to VSS. Under 10 fA the rise misses 2 s at tt_027 and, at 0 C, Y can stay low after toggling, which fails (R29 of the design review). That current is a tenth of the header's Vgs = 0 current at sf 27 C (137 fA at Vds = VDDH/2), the weakest corner of the plan that the PSP floor resolves.

| row | what is measured | limit | tt_027 | ss_125 |
|---|---|---|---|---|
| inv_vtrip_rise | A swept up from 0 V, Y through VDDH/2 | at most 400 mV | 251.8 mV | 258.4 mV |
| inv_vtrip_fall | A swept down from vddl | at least 30 mV | 131.6 mV | 146.6 mV |
| inv_hysteresis | rising less falling trip | at least 20 mV | 120.2 mV | 111.8 mV |
| inv_high_level | Y with A at 0 V | at least 95 % of VDDH | 99.97 % | 99.99 % |
| inv_low_level | Y with A at vddl | at most 10 mV | 3.6 nV | 2.2 uV |
| inv_floor_ratio | MH alone at Vgs = 0 and Vds = VDDH/2, over 1 fS x VDDH | at least 10 | 104 | 9716 |
| inv_load_high_level | Y with A at 0 V, 20 fF and 10 fA | at least 95 % of VDDH | 99.91 % | 99.99 % |
| inv_time_to_valid_a_low | VDDH ramped in 1 us from every node at 0 V, A at 0 V, 20 fF and 10 fA | at most 2000 ms | 598 ms | 3.14 ms |
| inv_time_to_valid_a_high | the same with A at vddl | at most 1 ms | 0 ms | 0 ms |
| inv_receiver_charge_rise | charge a minimum hv inverter on Y draws from VDDH, less its leakage | at most 5e6 pC | 6.87e5 pC | 3.27e3 pC |
| inv_receiver_charge_fall | the same on the falling Y | at most 2 pC | 0.36 pC | 0.17 pC |
| inv_vil_high_level | Y with A swept down from vddl to vil (20 mV) | at least 95 % of VDDH | 99.97 % | 99.98 % |
| inv_vih_low_level | Y with A swept up from 0 V to vih (500 mV) | at most 10 mV | 0.70 uV | 42 uV |

Time-to-valid counts from VDDH reaching 90 % of its level, and Y is valid once it stays within 10 % of its rail. ISO_EN must stay asserted that long after power-up. An output that is still wrong at the end of the 20 s run prints 20000 ms, which fails the row, and a receiver run whose Y never settles is voided. A rising DLS edge costs a conventional hv input 0.69 uC at tt 27 C without the island's junction, and the cell with that junction draws more, which is why DLS outputs drive header-limited inputs only.

Each limit holds with margin at every resolved point of the study's rows on the extracted slice and of our own runs of the same decks outside signoff at the plan's other corners (VDDH at the study's values):

| corner | trips (mV) | hysteresis (mV) | floor ratio | level under load | time-to-valid, A low | receiver charge, rise |
|---|---|---|---|---|---|---|
| sf_027 | 240 / 154 | 87 | 41.6 | 99.75 % | 901 ms | 1.56e6 pC |
| fs_027 | 263 / 109 | 154 | 269 | 99.97 % | 537 ms | 4.08e5 pC |
| tt_150 | 298 / 141 | 157 | 1.2e5 | 99.99 % | 0.27 ms | 549 pC |
| ff_m40 | 274 / 253 | 20 | 3.5 | -4.3 % | 20000 ms | 3.0e7 pC |
| tt_m40 | 286 / 286 | 0 | 0.84 | -5.9 % | 20000 ms | void |
| ss_m40 | 320 / 320 | 0 | 0.61 | -7.7 % | 20000 ms | void |

At -40 C the header sits under the PSP floor, so the rows fail there as not resolved, and the figures in those lines are the floor's. The 10 fA load pulls Y under VSS. The lowest resolved falling trip is 44 mV at ff 85 C, and the lowest resolved hysteresis is 27 mV at sf 0 C. Away from the plan's corners time-to-valid grows fast as the header weakens. It is 6.9 s at ss 27 C and over 20 s at tt 0 C, where the floor ratio is still 12.8, and under the stated 10 fA load Y can stay low there after toggling, not only late.

`make hand` holds four of these figures at tt_027 against hand calculations from our own single-device runs (gmin = 1e-18) and signoff's extracted wiring. It reads build/signoff/isoslice/spec/values.csv, so it runs after `make signoff`, and fails on a missing or garbled file or row. Each check also compares a wrong figure that must fail (one header finger, twice the load current, the A-high time, the falling edge's charge).

| figure | hand calculation | hand | bench | tolerance |
|---|---|---|---|---|
| floor ratio | MH's three extracted fingers, ln Id fitted over Vgs 0.05 to 0.30 V and taken at 0 V, plus 1 fS a finger | 92.2 | 104.3 | factor 1.25 |
| high level under load | Y where MH at Vgs = 0 supplies the load and MN's and MP's own currents, as VDDH less Y | 2.93 mV | 2.94 mV | factor 1.25 |
| time-to-valid, A low | charges of Y and VA stepped by backward Euler, with MH, MP and MN currents from their DC tables and capacitance from the extracted wiring and each device's AC runs along the trajectory | 595 ms | 598 ms | factor 1.5 |
| receiver charge, rising Y | the same model from the A-high state, with the receiver's DC crossover current at each Y | 6.57e5 pC | 6.87e5 pC | factor 1.5 |

The floating VDDL rail in the extraction couples VDDH onto Y and VA, and the time-to-valid check only agrees once that rail is folded in as a series capacitance. With the rail held at VSS the same model gave 800 ms. In signoff the DC benches take about a second at each corner, inv_power_up 5 s and inv_receiver 8 to 15 s. `make hand` takes about 45 s on one core.

Every deck ends by count on a broken design. ngspice 45 falls back on a transient with no step limit when an operating point fails, and with A and Y swapped in the PCell the pad_paths bench at ss_125 ran for over ten minutes that way. Each deck therefore switches the fallback off (`optran 1 1 1 0 0 0`) before its first analysis, and each transient stops at ten times the points that a normal run of it takes (`stop after`) and then prints an error, so a stopped run fails instead of giving figures. tests/test_decks.py holds every bench and every deck that our Python writes to these limits, and runs all ls_dls_inv_1 decks on a netlist with A and Y swapped. The study's DC sweeps keep ngspice's default fallback, because some of their sweep steps converge only through it. In a sample of the full study 23 decks used it, and switching it off changed 135 of their 322 tables. These decks are a listed miss of that test.

### Isolated header wells

The V_TRIP study models MH's isolated PWell with the kit's isolbox at its drawn size, so every header width of the study needs its own well. The PCell `isolated_header` draws MH in its well with the same code as ls_dls_inv_1, and `python -m isoslice.study.wells OUT.json` builds it for every r of the study, with W(MN) = 0.30 um and L(MH) = 0.45 um from tech/slices.json. Every finger count whose finger width lies on the 0.005 um grid and at or above 0.30 um is drawn in one KLayout run and measured by isoslice/well.py. For each r we keep the count with the least nBuLay area among those whose outer NWell fits the 9.12 um front-end band, and fewer fingers win a tie. The kept blocks are written to build/study/wells/wells.gds, one cell per r, and every candidate is listed in build/study/wells/candidates.json. Each candidate is also built in the ls_dls_inv PCell with the slice's other parameters, and "fits the slice" says whether that build succeeded. A build that succeeds has not been through drc or lvs, so we ran signoff's drc and lvs on the slice with L(MN) = 10 um at r = 3, 5, 7, 10, 14 and 20, each at the finger count of the table, and every one passed.

| r | W(MH) (um) | nf | outer NWell (um) | island area (um2) | island perimeter (um) | nBuLay area (um2) | nBuLay perimeter (um) | fits the slice |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.30 | 1 | 7.14 x 7.25 | 16.93 | 16.46 | 37.39 | 24.46 | yes |
| 2 | 0.60 | 1 | 7.44 x 7.25 | 18.18 | 17.06 | 39.24 | 25.06 | yes |
| 3 | 0.90 | 1 | 7.74 x 7.25 | 19.43 | 17.66 | 41.09 | 25.66 | yes |
| 5 | 1.50 | 1 | 8.34 x 7.25 | 21.93 | 18.86 | 44.79 | 26.86 | yes |
| 7 | 2.10 | 2 | 7.89 x 8.08 | 24.05 | 19.62 | 47.67 | 27.62 | yes |
| 10 | 3.00 | 2 | 8.34 x 8.08 | 26.30 | 20.52 | 50.82 | 28.52 | yes |
| 14 | 4.20 | 2 | 8.94 x 8.08 | 29.30 | 21.72 | 55.02 | 29.72 | yes |
| 20 | 6.00 | 3 | 8.84 x 8.91 | 33.58 | 23.18 | 60.76 | 31.18 | yes |
| 50 | 15.00 | 3 | 11.84 x 8.91 | 51.07 | 29.18 | 84.25 | 37.18 | no |
| 100 | 30.00 | 3 | 16.84 x 8.91 | 80.22 | 39.18 | 123.40 | 47.18 | no |
| 200 | 60.00 | 3 | 26.84 x 8.91 | 138.52 | 59.18 | 201.70 | 67.18 | no |

The outer NWell is given along the slice by across it. Each added finger makes the well 0.83 um taller, so no block of four or more fingers fits the band. At r = 20 three fingers take 60.76 um2 of nBuLay against 61.32 um2 for two, and the slice draws three. From r = 50 up the well passes the 1.00 um side keep-out at every finger count that fits the band, so those headers cannot be built in this slice.

MP's own NWell in ls_dls_inv_1 is 4.92 x 4.28 um (21.06 um2, 18.40 um perimeter). The study models an NWell on VA at that size with the kit's ddnwpsub diode.

Drawn alone, the block carries ThickGateOx over its whole outer NWell, as it has in the slice. The header's own oxide would end 0.26 um from the island's ptap ring, under the 0.27 um of TGO.b.

### Leakage bench

benches/ls_dls_inv_1/leakage.sp measures the VDDH supply current of signoff's extracted ls_dls_inv_1 with A low and with A high, each without and with the well junctions. Four stages, each on its own VDDH source, share one operating point. Two carry no junctions, so the header gate fault stands out in them. The other two carry the kit's isolbox on the header's VA at the drawn island and nBuLay, and a ddnwpsub for MP's NWell on VDDH, which is what the datasheet states. The cell has no VA port, so the isolbox reaches it as xdut.va. The sizes come from isoslice/well.py and isoslice/study/wells.py on build/gds/ls_dls_inv_1.gds, and `python -m isoslice.junctions` (tests/test_junctions.py) holds the deck to the built slice within 5e-5 um and um2, and fails on an isolbox that misses its stage's VA, VDDH or VSS and on an NWell diode that is not on the VDDH of a stage with an isolbox.

A fifth stage has its VA tied to VSS through the same flattened name. Its Y falls only when that element lands on the cell's own va net, so every run shows that the junctions are connected and not merely probed. Without a hint the operating point at tt_027 lands with VA at -2.1 V and the isolbox's inner diode in breakdown, so VA starts from a .nodeset at 1.5 V. The deck prints no figure for a state with Y on the wrong side of VDDH/2 or with Y or VA more than 50 mV past a rail. ngspice's transient fallback for a failed .op is switched off, because its 10 us leaves charging current in the supply, and a failed .op is then an error.

| row | figure | tt_027 (pA) | ss_125 (pA) | max (pA) |
|---|---|---|---|---|
| inv_leak_a_low | A low, no junctions | 0.0056 | 0.227 | 1 |
| inv_leak_a_high_027, inv_leak_a_high_125 | A high, no junctions | 0.0082 | 3.02 | 0.05 at tt_027, 10 at ss_125 |
| inv_leak_a_low_well | A low, with junctions | 0.0099 | 231 | 500 |
| inv_leak_a_high_well | A high, with junctions | 0.0128 | 235 | 500 |

At 27 C every figure lies within ten times the PSP floor of its three devices (1 fS each), so these figures bound the leakage from above and do not resolve it. At ss_125 with A high, 2.87 pA of the 3.02 pA flows through MP's body into its NWell on VDDH, and 0.15 pA through the header. The nBuLay junction sets the figures with junctions, and the A-high one agrees with the study's extracted row (235 pA). Liberty at ss_125 carries the fixture's two substrate junctions and no island junction, and its A-low leakage (692.1 pW, 230.7 pA at 3 V) lies within 0.01 pA of this bench's figure with the whole isolbox.

### Header gate fault

tests/faults/header_gate_to_va.patch moves MH's gate from Y to VA in the PCell only. The gate bar is strapped to the island's ptap ring on Metal1, and the Metal2 wire from Y is dropped. tests/faults/header_gate_to_va_schematic_and_layout.patch makes the same change in the schematic as well, so that lvs matches. Each [[fault]] build redraws the slice with KLayout alone, because a copy may not carry .venv.

| fault | lvs | inv_leak_a_high_027 | inv_leak_a_high_125 |
|---|---|---|---|
| none | match | 0.0082 pA | 3.02 pA |
| layout only | fails (Y lacks a gate, VA is extracted as well_69_865_4_75) | 0.318 pA | 29.8 pA |
| schematic and layout | match | 0.318 pA | 29.8 pA |

The function does not change, so signoff's logic check passes on both patched copies at both corners, and so does drc on the patched slice. The A-high leakage spans three decades between 27 and 125 C, and the patched figure at tt_027 lies below the clean one at ss_125, so no single max separates the two at both corners. Each corner therefore has its own row, and each max lies between the clean and the patched figure: 0.05 pA at tt_027 (6 times above the clean figure and 6 times below the patched one) and 10 pA at ss_125 (3.3 and 3.0 times). Both patches fail both rows, and the layout-only patch also fails lvs. The patch raises the A-high current 39 times at tt_027 and 9.9 times at ss_125, not the 100 to 1000 times the plan expected, because MP's junction carries most of the clean current at 125 C.

Under the layout-only patch the VA net carries no label, so xdut.va reaches nothing and the bench prints no figure with junctions. The rows without junctions do not need that name, and they still catch the fault.

### ls_dls_buf_1

The buffer is two DLS stages in cascade, as the letter on leakage-suppressed level conversion draws its converter. Stage 1 takes the 1.2 V input and stage 2 takes stage 1's output Y1, which swings from VSS to VDDH.

| device | model | W/L (um) | D | G | S | B |
|---|---|---|---|---|---|---|
| MH1 | sg13_hv_nmos | 6.00/0.45, three fingers of 2.00 | VDDH | Y1 | VA1 | VA1 (isolated PWell) |
| MP1 | sg13_hv_pmos | 0.30/0.40 | Y1 | A | VA1 | VDDH |
| MN1 | sg13_hv_nmos | 0.30/10.00 | Y1 | A | VSS | VSS |
| MH2 | sg13_hv_nmos | 6.00/0.45, three fingers of 2.00 | VDDH | Y | VA2 | VA2 (isolated PWell) |
| MP2 | sg13_hv_pmos | 0.30/0.40 | Y | Y1 | VA2 | VDDH |
| MN2 | sg13_hv_nmos | 0.30/10.00 | Y | Y1 | VSS | VSS |

Stage 1 is the study's pick for a 1.2 V input. Stage 2 was sized with the study's own benches for an input that comes from stage 1's slow edge (doc/study_vtrip.rst, "Second stage of ls_dls_buf_1", `make study-second`). Its header stays at r = 20, the largest that fits beside the channel, and of the MN lengths 0.45 to 10 um only 10 um keeps a falling trip at every resolved point and holds Y within 5% of VDDH after a 20 ns glitch on A. Both stages therefore come out equal. Stage 2's rising trip is 238 mV at tt 27 C and 250 mV at ss 125 C (schematic, with the junctions), and the buffer's output starts to fall when Y1 crosses it.

Both stages are drawn by the same stage block in pcells/isoslice.rb (`DlsStage`), which ls_dls_inv_1 places once. When the block was split out, the inverter's layout came out with the same geometry on every layer (an XOR of the two GDS files was empty) and the same LEF. Stage 2 sits where the inverter's stage sits, right of the feed-through channel and next to the pins. Stage 1 is the same block mirrored about the slice's centre line, left of the channel (its isolated well from x 2.835 um, its MN ring reaching into the channel to x 26.555 um). Each header has its own isolated PWell on its own VA. The channel carries no slice Metal2, so A and Y1 cross it on Metal1 just under the VDDH rail (A at y 13.62 um, Y1 at y 12.37 um, apart by more than M1.b to halve their coupling), and the LEF puts both wires under Metal1 OBS. The PCell refuses MN lengths at which the two MN rings would meet in the channel (tests/test_pcells.py).

| pin | edge | slot | x (um) | layer |
|---|---|---|---|---|
| A | core (y = 15.12) | 0 | 66.0 | Metal2 |
| Y | core (y = 15.12) | 1 | 68.0 | Metal2 |
| VSS, VDDH | rails as ls_dls_inv_1 | | full width | Metal3 |

Wiring capacitance in signoff's extracted netlist at 812808a (`python -m isoslice.wiring build/extracted/ls_dls_buf_1.spice ls_dls_buf_1 Y y1 va1 va2 A`) is 3.96 fF on Y, 3.65 fF on each VA, 13.0 fF on Y1 and 9.56 fF on A. Y1 pays for the crossing (6.6 fF of it to VSS and 1.6 fF to A), which slows the buffer's fall, because Y falls only when Y1 has risen on stage 1's header to stage 2's trip.

The fixture of ls_dls_buf_1 in signoff/isoslice.toml carries the nBuLay and MP NWell diodes of each stage, four ddnwpsub lines, and `python -m isoslice.junctions --cell ls_dls_buf_1` holds them to the built GDS.

### ls_dls_buf_1 benches

The buffer's rows stand in signoff/isoslice.toml with the limits of the locked ls_dls_inv_1 rows of the same kind, and run at tt_027 and ss_125 on signoff's extraction. Y follows A, so the buffer's A-high rows answer the inverter's A-low rows. The DC benches run without VA's junction, as the inverter's do. The dynamic benches (power-up, delay, glitch, share and energy) carry each stage's whole isolbox on its own VA and its MP NWell diode, because the charge that VA's junction shares onto a stage output is what they measure. Figures from `signoff run signoff/isoslice.toml` at 812808a:

| row | what is measured | limit | tt_027 | ss_125 |
|---|---|---|---|---|
| buf_vtrip_rise, buf_vtrip_fall | A swept up from 0 V and down from vddl, Y through VDDH/2 | at most 400 mV, at least 30 mV | 258.5 / 132.5 mV | 261.5 / 149.5 mV |
| buf_hysteresis | rising less falling trip | at least 20 mV | 126 mV | 112 mV |
| buf_high_level, buf_low_level | Y with A at vddl, and at 0 V | at least 95 %, at most 10 mV | 99.97 %, 2.1 nV | 99.98 %, 0.38 uV |
| buf_floor_ratio | the lesser header at Vgs = 0 and Vds = VDDH/2, over 1 fS x VDDH | at least 10 | 104 | 9716 |
| buf_load_high_level | Y with A at vddl, 20 fF and 10 fA | at least 95 % | 99.91 % | 99.98 % |
| buf_vil_low_level, buf_vih_high_level | Y with A at vil (20 mV) and vih (500 mV) | at most 10 mV, at least 95 % | 2.1 nV, 99.97 % | 0.38 uV, 99.98 % |
| buf_receiver_charge_rise | a minimum hv inverter on Y, VDDH charge while Y rises | at most 5e6 pC | 6.88e5 pC | 3.28e3 pC |
| buf_receiver_charge_fall | the same while Y falls | at most 2 pC | 1.66e6 pC, missed | 2.77e3 pC, missed |
| buf_leak_a_low_027, _125 | VDDH current with A low, no junctions | 0.05 pA, 4.5 pA | 0.025 pA | 2.32 pA |
| buf_leak_a_high_027, _125 | the same with A high | 0.05 pA, 10 pA | 0.0138 pA | 3.25 pA |
| buf_leak_a_low_well, _a_high_well | with each stage's isolbox and MP NWell diode | at most 500 pA | 0.0337, 0.0227 pA | 464, 465 pA |
| buf_time_to_valid_a_high | VDDH ramped in 1 us from every node at 0 V, A at vddl, 20 fF and 10 fA | at most 2000 ms | 254.6 ms | 1.95 ms |
| buf_time_to_valid_a_low | the same with A at 0 V | at most 1 ms | 0 ms | 0 ms |
| buf_rise_periodic | 50 % rise into 5 fF after three cycles of 1 ms holds | at most 2000 ms | 68.2 ms | no figure, missed |
| buf_glitch_level | least Y during and after a 20 ns low pulse on A | at least 95 % | 99.61 % | 99.61 % |
| buf_share_liberty_cliff | least load at which the share without VA's junction lands Y under VDDH/2 | at most 1 fF | 1 fF | 1 fF |
| buf_energy_agreement | energy per transition, ngspice's measure against our own integral | at most 1 % | 0.0032 % | 0.0011 % |
| buf_load_rise_time | 50 % rise after an input edge into 20 fF and 10 fA | at most 2000 ms | 6474 ms, missed | 5.73 ms |

The buffer's fall is header-limited too: Y falls only when stage 1's header has raised Y1 to stage 2's trip, so a conventional receiver conducts through the whole slow edge and buf_receiver_charge_fall misses by six decades. Time-to-valid is slow with A high, where stage 2's header raises Y, and immediate with A low, where Y peaks at 9.2% of VDDH before MN2 holds it. buf_delay also prints the rise and fall from the operating point (4.87 ms and 6.99 us at tt_027) beside the periodic ones. At ss_125 the fall takes 2.31 ms, so after 1 ms holds Y has not fallen when A rises, the rise has no figure and the row fails there. buf_share gives the landing 1 us after A rises from the operating point with A low: with VA's junction 53.6, 48.8, 43.8, 39.8, 36.4 and 27.8 % of VDDH into 1, 5, 10, 15, 20 and 30 fF at tt_027, so the share falls under VDDH/2 from 5 fF (from 10 fF at ss_125). Without the junction, the run that Liberty's rise delays come from, it never passes 7.4 % (8.5 % at ss_125). buf_energy integrates the whole VDDH charge of each edge over a 20 s run at 27 C (20 ms at 125 C) and subtracts a held copy's, so it includes the load's C V^2 (388 fJ rising and 531 fJ falling at tt_027 into 5 fF) and differs from Liberty's internal energy. The misses stand in signoff/pending.

R29 of the design review applies to both cells: the stated 10 fA load holds Y's level but stretches its rise past 2 s at tt_027 (inv_load_rise_time and buf_load_rise_time, 7378 and 6474 ms). Up to 3 fA (inverter) and 4 fA (buffer) the rise stays within 2 s.

`python -m isoslice.crosscheck`, part of `make hand`, holds the kinds that the inverter's hand checks do not cover against second simulations at tt_027, each with controls that must fail:

| figure | second simulation | tolerance |
|---|---|---|
| glitch dip and Y1's peak | the study's glitch bench (isoslice/study/tran.py) on the extracted buffer | factor 1.05 |
| share landing with VA's junction, 5 fF | the study's landing bench on the extracted buffer | factor 1.03 |
| share landing without it, 1 fF | the characteriser's share run | factor 1.03 |
| rise under 10 fA, both cells | the characteriser's arc deck with the load current in its fixture | factor 1.05 |

### ls_dls_buf_1 header gate fault

tests/faults/buf_header_gate_to_va.patch moves stage 2's header gate from Y to VA2 in the layout only, through the stage block's lines for the stage named 'stage 2', and tests/faults/buf_header_gate_to_va_schematic_and_layout.patch moves MH2's gate in the schematic as well. With A low the buffer's Y is low, so the fault raises the A-low leakage, and each corner's A-low row has its max between the clean and the patched figure (signoff sim on a patched copy of the extraction):

| fault | lvs | buf_leak_a_low_027 (max 0.05 pA) | buf_leak_a_low_125 (max 4.5 pA) |
|---|---|---|---|
| none | match | 0.025 pA | 2.32 pA |
| layout only | fails (port Y lacks a gate, VA2 is extracted as a well net) | 0.092 pA | 8.27 pA |
| schematic and layout | match | 0.092 pA | 8.27 pA |

On the schematic the clean A-low figure at tt_027 is 0.061 pA, over the row's max, so the row holds on the extraction only.

## Characterisation

`make characterise`, part of `make`, runs `signoff extract` on ls_dls_inv_1 and ls_dls_buf_1 and then `python -m isoslice.characterise`. The characteriser drives ngspice 45 on build/extracted/CELL.spice with the cell's fixture, at tt_027 and ss_125, with the model sections, temperature, parameters and [spice] options that signoff uses. Resistors and capacitors take the corner's res and cap (worst case at ss_125), as signoff's decks do. Each run has its own folder under build/characterise/ and one ngspice thread, and as many runs go at once as there are cores (ISOSLICE_WORKERS sets fewer). It writes build/lib/isoslice_CORNER.lib with both cells and build/verilog/CELL.v, and `make views` copies them to lib/ and verilog/, which are committed and compared by signoff's rebuilt check.

Every table point and both held input states run twice: on the cell as built, the extraction with the fixture and each stage's island junction, and on the same netlist without the island junctions, where VA holds only the charge of its wiring and devices. Each delay, transition, energy and leakage in Liberty is the greater of the two, so no table is faster or cheaper than either, and build/characterise/summary.json names the run that each figure came from. The island's junction ties VA to VDDH. When A rises, MP stays on while VA sits a threshold above A, so MN must drain VA's charge as well as Y's, and VDDH recharges the junction through MP and MN; the buffer's stage 1 pays the same when Y rises. From the operating point the charge that the junction holds on VA shares onto the output instead, which shortens the inverter's and the buffer's rise delay and the buffer's fall delay. After toggling VA has drained and that advantage is gone (Liberty's rise against toggling, below), so those delays come from the run without the junction.

Every edge starts from the operating point of the previous input level, with a straight input ramp. The transient window grows by four, up to seven times, until Y settles to 99% of its swing within the first half of the window, and each window holds at least 4,000 steps. In ls_dls_buf_1 Y1 must settle to 99% of its own swing as well, and the later of the two settling times counts. The runs use gear integration at reltol 1e-4. The tables are indexed by input slew (1, 5, 20, 100, 500 and 2000 ns, 20 to 80%) and load (1, 5, 10 and 20 fF), and max_capacitance on Y is 20 fF. The slew axis starts at 1 ns because a core cell drives A with an edge of a nanosecond or less, and a 0.1 ns run at each load is reported beside the tables (build/characterise/summary.json). At 5 fF it lies 0.8% above the 1 ns entry at tt_027 (617 against 613 ms) and 0.5% at ss_125. Delays are taken at 50% of each pin's swing (A swings to VDDL, Y to VDDH).

Energy per edge is the VDDH energy from the start of the input ramp to 1.25 settling times (of Y, or of Y1 where it settles later), less the leakage of the state the edge ends in over that window and, for a rising output, the load's C V^2. It is computed twice, by ngspice's `meas integ` on the saved run and by our own trapezoidal integral of i(vvddh) read from the binary raw file (isoslice/characterise/rawfile.py), and the characteriser fails if the two differ by more than 1% at any table point. Leakage in each state is the mean VDDH current over the second half of a hold that starts from the operating point, again by `meas avg` and by our own integral, within 1%. Pin capacitance is the input source's charge over the edge divided by VDDL. The Liberty files carry is_level_shifter, level_shifter_type LH, input_signal_level VDDL, input and output voltage ranges (the corner's VDDL and VDDH within 10%), pg_pin groups for VDDH and VSS, and an input_voltage group on A with vil = 20 mV and vih = 500 mV. The characteriser reads both limits from the .param line of each cell's input-limit bench (benches/ls_dls_inv_1/inv_input_limits.sp, benches/ls_dls_buf_1/buf_input_limits.sp), whose rows hold Y's levels there at every corner. The buffer's arc is positive_unate.

In the buffer Y1 finishes its swing long after Y has crossed. At tt_027 Y falls by about 0.8 s, while Y1 reaches VDDH only after about 2 s, and the supply charge of that tail is nearly half of the fall's energy. A window ended by Y alone gave 98 fJ and 260 fJ for the rise and fall at 1 ns and 1 fF, and signoff's arcs check measured 533 fJ for the pair (0.67 times, outside its factor of 1.35). With the window ended by Y1 the pair is 98 fJ and 453 fJ, and the check passes.

The Verilog specify delays are read back from the Liberty files at 20 ns and 5 fF, with min and max over the two corners and typ from tt_027.

For ls_dls_inv_1, from `make characterise` on the tree committed as 320c5e7:

| figure (20 ns, 5 fF) | tt_027 | ss_125 |
|---|---|---|
| Y rise delay / slew | 527 ms / 204 ms | 2.28 ms / 1.85 ms |
| Y fall delay / slew | 135 ns / 89.3 ns | 215 ns / 144 ns |
| energy, Y rising / falling | 31.5 fJ / 214 fJ | 27.6 fJ / 184 fJ |
| leakage, A low / A high | 0.0328 pW / 0.0421 pW | 692 pW / 704 pW |
| A capacitance | 16.0 fF | 15.8 fF |

At this point the rise delay is the run's without the island's junction and every other figure the run's with it. Over the whole tables every rise delay comes from the run without it and every fall delay from the run with it, while some transitions and, at ss_125, 11 of the 28 rise energies come from the run without it. The characteriser printed that the two energy and leakage figures of every point agree within 0.31% at tt_027 and 0.13% at ss_125. With the junction the rise from the operating point takes 40.6 ms at tt_027 (the run beside the table's 527 ms), and the fall, which must drain VA, takes 135 against 57.4 ns without it. The rise shortens with a slower input (at tt_027 into 5 fF, 590 ms at 5 ns and 400 ms at 500 ns), because a fast fall of A kicks VA and Y down through MP's and MN's gate capacitance. At 125 C the substrate junctions set the leakage (692 pW with A low at ss_125).

For ls_dls_buf_1, from the same run:

| figure (20 ns, 5 fF) | tt_027 | ss_125 |
|---|---|---|
| Y rise delay / slew | 414 ms / 168 ms | 1.84 ms / 1.49 ms |
| Y fall delay / slew | 616 ms / 147 ms | 2.47 ms / 0.529 ms |
| energy, Y rising / falling | 335 fJ / 499 fJ | 328 fJ / 425 fJ |
| leakage, A low / A high | 0.111 pW / 0.0750 pW | 1393 pW / 1396 pW |
| A capacitance, rising / falling | 24.3 fF / 24.3 fF | 24.1 fF / 24.1 fF |

Both edges of the buffer are header-limited. The rise waits for MH2, and the fall for MH1 to raise Y1 to stage 2's trip. Both delays come from the run without the island junctions at every point of the tables, and so does the fall's slew. At this point the rise's slew and both energies come from the run with them. VA2 holds 2.83 V with A low, but without its junction that charge lands Y at only 0.245 V (7.4% of VDDH) 1 us after a 100 ps edge into 1 fF, so no rise delay table meets the cliff of R20 (`python -m isoslice.characterise.share`, which the characteriser repeats at each corner). With the junction the share lands Y at 48.8% into 5 fF (bench buf_share), and the rise from the operating point takes 4.59 ms at tt_027 (the characteriser's run with the junctions) against Liberty's 414 ms.

### Liberty against the cell with its island junctions

The benches inv_island_arcs and buf_island_arcs (benches/ls_dls_inv_1/inv_island_arcs.sp, benches/ls_dls_buf_1/buf_island_arcs.sp) hold Liberty's delay, transition and internal energy of each arc at 20 ns and 5 fF against the cell, in runs of their own that share no code with the characteriser. Each deck runs signoff's extraction with the well's junctions written out (each stage's isolbox in its two halves and its MP NWell diode, which are the fixture's and the characteriser's lines) and every edge from the operating point of the level before it, solved at reltol 1e-3 and carried into the transient by .ic, with a straight 20 ns ramp on A, 5 fF on Y and gear at reltol 1e-4. Runs grow tenfold until Y, and Y1 in the buffer, settles within 1% in the first half of the run, with a step cap of a 20,000th of the run. Energy is defined as above, and the final state's leakage is the VDDH current at the other level's operating point. Each deck then runs the same edges with the island junctions left out by a `.if` on the parameter island. The post script benches/liberty_against_island.py reads the corner's committed Liberty file and prints three kinds of figure:

| rows | figure | limit |
|---|---|---|
| inv_island_*, buf_island_* (delay, transition) | Liberty / the cell with its island junctions | at least 0.95 |
| inv_island_*, buf_island_* (energy) | the cell with its island junctions / Liberty | at most 1.35 |
| inv_slower_*, buf_slower_* (delay, transition) | Liberty / the slower of the two runs | 0.95 to 1.05 |

From `signoff sim` of both benches at 320c5e7, the first kind lies between 0.998 and 1.001 wherever Liberty takes the run with the junctions and far above 1 where it takes the delay without them (12.9 for the inverter's rise at tt_027, 1.25e5 for the buffer's fall). The energies lie between 0.992 and 1.003, and every Liberty time lies within 0.4% of the slower run.

signoff's arcs check re-simulates Liberty once from the operating point on signoff's extraction with the fixture. For ls_dls_inv_1 that is the cell as built, so it cannot give the rise delay, which Liberty takes from the run without the island's junction. For ls_dls_buf_1 the fixture carries no island junction (above), so it cannot give the figures that Liberty takes from the run with them. Those items stand in signoff/pending as 'tool:' rows, and the island and *_slower rows stand in for them.

### Liberty's rise against toggling

`make periodic` (isoslice/characterise/periodic.py) holds Liberty's rise at tt_027 into 5 fF, at every slew of the axis, against the rise after three cycles of 1 ms holds. Each run starts from the operating point with A high, toggles A with Liberty's own ramp, and times the fourth fall of A to Y at 50%. It runs on both of the characteriser's netlists: without the island's junction, the run that Liberty's rise delays come from, and with it. A slew where Liberty's rise is the shorter is a gap, and each netlist's gap must stand in signoff/pending, so the check fails on an unlisted gap and on a listed one that has closed.

| slew | Liberty | periodic, without the island's junction | periodic, with it |
|---|---|---|---|
| 1 ns | 613 ms | 635 ms | 642 ms |
| 5 ns | 590 ms | 639 ms | 638 ms |
| 20 ns | 527 ms | 650 ms | 624 ms |
| 100 ns | 437 ms | 660 ms | 583 ms |
| 500 ns | 399 ms | 642 ms | 560 ms |
| 2000 ns | 402 ms | 625 ms | 536 ms |

The figures come from `make periodic` at 320c5e7. Liberty's rise is the shorter at every slew, by up to 38%, and both gaps are listed misses. From the operating point a slower fall of A kicks VA and Y down less, so Liberty's rise shortens with slew. In toggling VA has already drained to 0.75 to 0.97 V before the edge, and that advantage is gone. VA still drifts down after three cycles: with the island's junction at 20 ns the rise is 624 ms after 3 cycles, 667 ms after 10 and 688 ms after 20 (`python -m isoslice.characterise.periodic --cycles 10`, and 20), so the periodic figures are lower bounds.

For ls_dls_buf_1 the same runs find no gap. Without the island junctions the periodic rise is never longer than Liberty's (the closest pair is 409.6 against 413.5 ms at 100 ns), and with each stage's island junction it is 68 to 96 ms, because VA2's share then lands Y well up. `make periodic` runs the two cells as two jobs, each into build/periodic/CELL. The buffer's figures come from the same script on the tree committed as 812808a.

The same script runs the study's own periodic bench (isoslice/study/tran.py, which restarts its runs from saved node voltages) on the same extraction with the study's 100 ps edge, and fails unless the two agree within a factor of 1.05. They gave 634.2 against 635.2 ms without the island's junction and 642.6 against 643.3 ms with it.

`python -m isoslice.characterise.hand`, the first step of `make hand` (which `make test` runs), holds the rise energy at tt_027, 20 ns and 5 fF of the run without the island's junction against the charge that VDDH delivers to the extracted wiring and the load as Y and VA switch (C dV from the extracted capacitors, the node swings from that run's holds). It gives 58.4 fJ against 78.4 fJ simulated. The run with the junction, whose energy Liberty takes, is held by the island_arcs benches instead. The hand figure leaves out the devices' own charge, so it must lie below the simulation, and the check passes for a ratio of 0.95 to 1.5. A factor of 2 either way, or the fall energy in place of the rise's, lies outside.

## DLS study

`make study` sweeps one DLS stage over r, L(MN), the header's and MP's bodies, five corners and six temperatures on the schematic, with the well junctions at their drawn sizes, then runs the delay, power-up, charge-sharing and glitch benches for the chosen point and reruns its DC rows on signoff's extracted slice. It writes doc/study_tables.rst (generated, committed) and plots under build/study/plots. doc/study_vtrip.rst gives the method, the findings and the choice. `make study-ci`, part of `make test`, runs a fixed subset against tests/cases/study_ci_expected.csv and tests/cases/study_ci_tran_expected.csv, which `python -m isoslice.study --ci --write-expected` writes.

| module | does |
|---|---|
| isoslice/study/dc.py | transfer curves from DC sweeps in both directions, levels, leakage, floor ratio |
| isoslice/study/tran.py | delay from three start states, time-to-valid, share landing, glitch, VA capacitor variant |
| isoslice/study/pick.py | the screen and the pick |
| isoslice/study/hand.py | equation (2), the leakage sum and the two-phase rise against hand calculations |
| isoslice/study/wells.py | the isolated well of every header width, built and measured |
| isoslice/study/report.py, plots.py | the generated tables and plots |

## Placement

A slice sits only over a pad cell, in R0 or MY, with its origin on the pad cell's origin. It never sits over a filler or across two pads, and a second slice for the same pad goes over another pad position. The feed-through channel below is derived for exactly that alignment. A slice shifted by 10 um (a filler between two pads) puts the next pad's p2c under slot 70, and the channel check reports it.

The channel runs from the leftmost to the rightmost kit Metal2 or Metal3 pin shape that reaches a pad cell's core edge, over R0 and MY together, widened on each side by Mn.f + Mn.a + Mn.b from the kit's rule table (x 17.215 to 62.785 um today). A slice draws no Metal2 in it from y = 0 to 15.12, so a router reaches c2p, c2p_en, p2c, pad and padres straight down through the slice on Metal2. Signal pins sit on the core edge only, because the pad edge abuts the pad cell with nothing to land on, and the kit's c2p pins take 1.2 V.

What a router may use over a slice, and what OpenROAD used in the pad-ring case (`make ring` at 812808a, below), in slice coordinates:

| layer | the slice LEF | used by the router in the ring case |
|---|---|---|
| Metal1 | OBS over the stage, MN's wiring and ls_dls_buf_1's A and Y1 crossings | nothing |
| Metal2 | pins A and Y, OBS over the stages, free in the channel | risers from c2p up the channel (over the buffer's crossings too), and landings on A and Y |
| Metal3 | pins VSS and VDDH, OBS with DESIGNRULEWIDTH over the VDDL band and the stages | wires below the VSS rail, and in the channel at y 5.76 (0.70 um under the VDDL band), 9.12 and 14.88 |
| Metal4 | free | vertical wires anywhere over the slice, over the stage of every slice (x 67.2 to 68.3, above Y's Metal2 trunk), and across the channel over the buffer's crossings |
| Metal5 | free | horizontal wires across the slice at y 0.48 to 2.40 |
| TopMetal1, TopMetal2 | free | the core ring's vdd side and the supply drops to the pads |

Every wide OBS shape states its real width as DESIGNRULEWIDTH, so the router keeps M3.e's 0.24 um from the VDDL band. A Metal4 wire over the stage couples onto Y and VA, which Liberty does not carry, and it stands in signoff/pending (library:ring:metal4_over_stage).

A DLS input must see a low level of at most vil (20 mV, Liberty's input_voltage on A) against the slice's own VSS, or Y never returns high. The falling trip is 131.6 mV at tt_027, and the lowest resolved one is 44 mV (ff 85 C), while a core block signed off at 5% static drop may hold its ground 60 mV above the ring's vss. A DLS input draws only leakage, so the driver's own low level is microvolts, and the limit falls on the static drop between the driver's ground and the slice's VSS. A's driver must therefore sit in the core row next to the slice, on a ground strap that joins the slice's VSS with at most 20 mV of static drop at the block's full current. It must never sit in the interior of a block whose drop budget is larger. The high level must reach vih (500 mV), which every 1.2 V driver does with margin.

## Tiling array

tiling_array is a row of 17 kit pad cells at 80 um pitch, each with a slice on its core edge, and an sg13g2_Filler2000 at the end with no slice over it. The pads take the five kinds in turn (sg13g2_IOPadIn, IOPadOut4mA, IOPadTriOut4mA, IOPadInOut4mA and IOPadAnalog), three times over and then IOPadIn and IOPadOut4mA once more. The array places every slice of tech/slices.json, today ls_dls_inv_1 and ls_dls_buf_1, in an order that takes each ordered neighbour pair of slice and orientation exactly once. With two slices in R0 and MY that is 16 pairs, so 17 slices. Each slice therefore abuts itself and the other slice in R0|R0, R0|MY, MY|R0 and MY|MY, with either one on the left.

| pad | pad cell | slice | orientation |
|---|---|---|---|
| 0 | sg13g2_IOPadIn | ls_dls_inv_1 | R0 |
| 1 | sg13g2_IOPadOut4mA | ls_dls_inv_1 | MY |
| 2 | sg13g2_IOPadTriOut4mA | ls_dls_inv_1 | R0 |
| 3 | sg13g2_IOPadInOut4mA | ls_dls_inv_1 | R0 |
| 4 | sg13g2_IOPadAnalog | ls_dls_buf_1 | R0 |
| 5 | sg13g2_IOPadIn | ls_dls_inv_1 | MY |
| 6 | sg13g2_IOPadOut4mA | ls_dls_buf_1 | R0 |
| 7 | sg13g2_IOPadTriOut4mA | ls_dls_buf_1 | R0 |
| 8 | sg13g2_IOPadInOut4mA | ls_dls_buf_1 | MY |
| 9 | sg13g2_IOPadAnalog | ls_dls_inv_1 | R0 |
| 10 | sg13g2_IOPadIn | ls_dls_buf_1 | MY |
| 11 | sg13g2_IOPadOut4mA | ls_dls_buf_1 | MY |
| 12 | sg13g2_IOPadTriOut4mA | ls_dls_inv_1 | MY |
| 13 | sg13g2_IOPadInOut4mA | ls_dls_inv_1 | MY |
| 14 | sg13g2_IOPadAnalog | ls_dls_buf_1 | MY |
| 15 | sg13g2_IOPadIn | ls_dls_buf_1 | R0 |
| 16 | sg13g2_IOPadOut4mA | ls_dls_inv_1 | R0 |

Of the orders that take every pair once with the pad kinds in turn, this one never puts a slice in one orientation over the same pad kind twice. sg13g2_IOPadIn and IOPadOut4mA carry both slices in both orientations, while IOPadTriOut4mA never carries ls_dls_buf_1 in MY, IOPadInOut4mA never carries it in R0, and IOPadAnalog never carries ls_dls_inv_1 in MY.

A straight Metal2 wire runs from every pad pin at the core edge (c2p, c2p_en, p2c, pad and padres, 29 wires in all) up through its slice to the array's core edge, where it is labelled as a port. The array passes signoff's drc and lvs, which shows that a router reaches every pad pin through both slices in both orientations. Note that A and Y1 of ls_dls_buf_1 cross the channel on Metal1 under the VDDH rail, so each wire over a buffer passes over them on Metal2.

isoslice/array.py builds the array from the kit's sg13g2_io.gds and each slice's built GDS, and reads the pin positions from sg13g2_io.lef. It fails if the order leaves out a slice of tech/slices.json or places one that the file does not list. On the written GDS it checks the placement, that every ordered pair of slice and orientation occurs, and every wire and label, and it refuses a slice off its pad's origin. The top level of the schematic (cells/tiling_array.cdl) is written by hand and includes the slices' own schematics. The pad subcircuits it includes are converted at build time from the kit's sg13g2_io.cdl into build/cdl/ by isoslice/padcdl.py, which writes the Calibre-style poly resistor lines as the kit's rppd device and fails on any line it does not know. vss and iovss are one net through the pads' substrate ties, and every slice's VSS joins it, so lvs cannot see an open in any of these rails.

The array has no LEF, because no router takes it as a macro. A DC bench (benches/tiling_array/pad_paths.sp) stands in for a logic check. It drives each pad path through its core-edge wire, half of the output pads high and half low, and solves two operating points, one with every slice's A high and one with every A low. ls_dls_inv_1 is low with A high and ls_dls_buf_1 with A low.

| figure | what is measured | row | limit | tt_027 | ss_125 |
|---|---|---|---|---|---|
| path_error_v | each of the 20 pad paths against the level that drives it, with A high | array_pad_paths | at most 0.05 V | 0.37 uV | 2.7 uV |
| slice_low_v | Y of each inverter with A high and of each buffer with A low | array_slice_low | at most 0.05 V | 3.6 nV | 2.2 uV |
| slice_high_v | VDDH less Y of each inverter with A low and of each buffer with A high | array_slice_high | at most 0.05 V | 1.03 mV | 0.46 mV |

The figures come from `signoff sim` of pad_paths at each corner on signoff's extraction of the array, on the tree that was committed as 812808a. The row array_slice_high is our own. The locked row array_slice_low still describes each slice's Y "with A high", which was written for the inverter alone (signoff/pending, library:lock:array_slice_low_about).

## Pad ring

pad_ring is a routed case of the slices in a pad row, as a library user would build it. Thirteen kit pads sit on one die edge at 80 um pitch: sg13g2_IOPadIn, six sg13g2_IOPadOut4mA and six sg13g2_IOPadAnalog. Each output pad carries a slice on its core edge at the pad's origin.

| output pad | slice | orientation | driver | analog pad on Y |
|---|---|---|---|---|
| pad1 | ls_dls_inv_1 | R0 | sg13g2_buf_1 | pad7 |
| pad2 | ls_dls_inv_1 | MY | sg13g2_inv_1 | pad8 |
| pad3 | ls_dls_inv_1 | MY | sg13g2_buf_1 | pad9 |
| pad4 | ls_dls_inv_1 | R0 | sg13g2_inv_1 | pad10 |
| pad5 | ls_dls_buf_1 | R0 | sg13g2_buf_1 | pad11 |
| pad6 | ls_dls_buf_1 | MY | sg13g2_inv_1 | pad12 |

The six core cells sit in the first core row over the input pad, read its p2c and drive each output pad's c2p and its slice's A. Each slice's Y goes to the padres pin of an analog pad, a 3.3 V net, because the pads' c2p and c2p_en take 1.2 V. isoslice/ring.py refuses a netlist that leaves out a slice of tech/slices.json, or in which a slice output reaches c2p or c2p_en or reaches no padres. It also refuses a routed DEF in which a slice sits off an output pad's origin or in another orientation than R0 or MY, or does not take that pad's c2p net on its A.

ring/pad_ring.tcl places the pads and slices, legalises the core cells, fills the rows, builds a TopMetal1 and TopMetal2 core ring with Metal1 follow-pins, and drops vdd and vss from the ring to the pads' rails (vdd on TopMetal2 over the pads' vss, vss on TopMetal1 under the ring's vdd side). The vss drop also takes the slices' VSS rail through a via stack. Global and detailed routing use Metal2 to Metal5 with the platform's tracks, on one thread, with a fixed seed and at most 64 detailed-routing iterations. isoslice/ring.py streams the DEF with KLayout, taking every cell from the kit's GDS or the built slices, labels the ports, and fails if the detailed router's own report lists a violation.

The OpenROAD script takes 2.0 to 2.5 minutes on one thread, most of it in the detailed router's pin access. The detailed router clears its violations in four iterations (49, 4, 2 and 0). Over the slices it runs Metal4 over the stage beside the pins of every slice (x 67.2 to 68.3 in slice coordinates), Metal5 across the slices at y 0.48 to 2.40, Metal3 below the VSS rail and in the channel at y 5.76, 9.12 and 14.88, and Metal2 and Metal4 up the channel. Over ls_dls_buf_1 in R0 a Metal4 wire of its own A net crosses the channel at x 38.48, and over ls_dls_buf_1 in MY a Metal2 wire of its A net rises at x 62.30 (slice coordinates), both over the buffer's A and Y1 crossings. The schematic (cells/pad_ring.cdl) is written by hand.

A DC bench (benches/pad_ring/ring_paths.sp) stands in for a logic check. It drives the input pad high and then low. Its rows hold each output pad within 0.05 V of its rail (ring_pad_paths) and each analog pad on a low Y within 0.05 V of VSS (ring_slice_low). Each analog pad has a 1 GOhm pull-up to iovdd, as on a board, because a DLS output holds a pad only low. With Y high the pad's own leakage outweighs the header's current, and without the pull-up ngspice finds no operating point. With it, the pad on a high Y sits at 2.53 V at tt_027 and 1.97 V at ss_125 for both slices (pulled_pad_v), so a pad that must be driven high at 3.3 V needs ls_xc_1 (signoff/pending, library:ring:dls_high_on_pad).

| figure | row | limit | tt_027 | ss_125 |
|---|---|---|---|---|
| path_error_v, 12 figures | ring_pad_paths | at most 0.05 V | 0.25 uV | 1.8 uV |
| slice_low_v, 6 figures | ring_slice_low | at most 0.05 V | 1.46 mV (inverters), 0.36 mV (buffers) | 4.87 mV (inverters), 1.19 mV (buffers) |
| pulled_pad_v, 6 figures | none | | 2.53 V | 1.97 V |

The figures come from `make ring` and `signoff sim` of ring_paths at each corner, on the tree that was committed as 812808a. The two operating points of ring_paths take 8.4 minutes of ngspice at tt_027 and 5.3 minutes at ss_125, against 39 s at tt_027 with the four inverters alone, because the first point takes 1837 Newton iterations against 262, on 5207 circuit equations against 3454.

| run | slice LEF | M3.e in signoff's drc | other rules |
|---|---|---|---|
| `make ring` at 6df90c2 with the slice LEF of 50dfe61 | OBS at minimum width | 1, at (271.675, 186.45) | clean |
| `make ring` at 6df90c2 | each wide OBS at its real width (DESIGNRULEWIDTH) | 0 | clean |
| `make ring` at 812808a, with ls_dls_buf_1 on pads 5 and 6 | each wide OBS at its real width | 0 | clean |

The violation is a Metal3 wire of a c2p net at y 186.24, 0.22 um under slice 3's VDDL band over 13.9 um, which the router took because it read the band's OBS at minimum width. With DESIGNRULEWIDTH the same run puts the wire one track lower.

## Layout

| path | contents |
|---|---|
| tech/frame.json | frame numbers: height, rails, pin slots, keep-out bands, the kit tables and the channel rules |
| tech/layout.json | the drawing choices of the PCells that no kit rule sets, each with its reason |
| tech/slices.json | each slice's PCell, parameters and pin directions |
| pcells/isoslice.rb | the Ruby PCell library `Isoslice` |
| pcells/build.rb | batch build of one slice through `klayout -zz -r` |
| isoslice/frame.py | reads sg13g2_io.lef for the width, the pin keep-away and the channel, and checks a built slice against the channel |
| isoslice/build.py, isoslice/lef.py | the Python drivers and the LEF writer |
| isoslice/kit.py | reads the kit's layer table (sg13g2.lyp) and rule table |
| isoslice/well.py | measures the isolated PWell of a built slice for the isolbox model |
| isoslice/study/wells.py, pcells/wells.rb | the isolated header wells of the DLS study, built and measured for every r |
| isoslice/wiring.py | sums wiring capacitance per net in signoff's extracted netlist |
| isoslice/junctions.py | holds the well sizes and nodes of the leakage bench and of the cell's fixture to the built slice |
| isoslice/array.py, isoslice/padcdl.py | the tiling array and the pad netlist it includes |
| ring/pad_ring.v, ring/pad_ring.tcl, isoslice/ring.py | the pad-ring case: netlist, OpenROAD script, stream and checks |

Rule values come from the kit's DRC table (sg13g2_tech_default.json) and layer numbers from the kit's sg13g2.lyp, both read when the library loads. The PCells derive their pad, strip, tap and wire sizes from kit rules. tech/layout.json holds only the two values that are choices, each with its reason, and the library refuses an entry without one. A W, L or finger width off the 0.005 um grid and a slot index outside the frame's list are refused with a message.

The frame width is the SIZE of sg13g2_IOPadIn, and the build fails if the file is missing or garbled or any other pad cell has another width. Pins sit in slots at x = 66, 68, 70 and 72 um. The build also fails if a slot comes within 2.00 um of kit Metal2 or Metal3 pin metal that reaches a pad cell's core edge, in R0 or MY, and if any Metal2 of a built slice lies in the channel.

To use the PCells in the KLayout GUI, run `make` once (it writes build/frame.json) and start KLayout with `klayout -rm pcells/isoslice.rb`. The library appears as `Isoslice`.

LEF files in lef/ are generated from the GDS by isoslice/lef.py and are committed. Pins come from the pin shapes. OBS covers Metal1 to Metal3 over all other drawn metal and over the circuit's whole footprint outside the channel, so no router wire runs beside Y or VA on those layers. There is no OBS on Metal2 in the channel and none on Metal4 and above. An OBS piece wider than the layer's minimum width (M1.a, Mn.a) states the width of the merged obstruction at that piece as DESIGNRULEWIDTH, because a router otherwise takes an OBS shape at minimum width and its spacing with it. Each piece is cut at every x and y where an edge of the obstruction starts or ends, and cells of one width are joined again, so a piece never carries the width of a narrower arm that it runs along. `make views` copies the rebuilt LEF files over the committed ones, and signoff's rebuilt check compares the two.
