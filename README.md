# Isoslice

Isoslice is a library of pad-ring slices for IHP SG13G2. A slice is a hard block as wide as a kit I/O cell (80.00 um, read from the kit's sg13g2_io.lef) and 15.12 um deep. It sits on the core side of an sg13g2_io cell and carries a level shifter or an isolation clamp between the 1.2 V core and the 3.3 V I/O domain. The circuit at the centre is the single-supply six-transistor dynamic-leakage-suppression (DLS) level converter from the letter on leakage-suppressed level conversion (Truesdell and Calhoun, IEEE Solid-State Circuits Letters, 2020).

Every slice is drawn by Ruby PCells in KLayout and checked with the kit's DRC, Magic and netgen through `signoff`.

## Commands

```
make          # builds every slice and its views at tt_027 (GDS and LEF in build/)
make test     # rebuilds, runs pytest, then signoff run signoff/isoslice.toml
```

`make` creates a Python venv in .venv from requirements.txt on its first run. `make views` copies rebuilt LEF files over the committed ones, and `make review` reruns the simulations behind the second design review (doc/design_review.rst), which `make test` also runs. `bash .ci/run` is what CI runs on a clean clone: it installs what is missing, runs `make test` and prints signoff/pending.

## Tools

| tool | used for |
|---|---|
| KLayout 0.30 (Ruby and the Python module) | PCells, GDS, LEF |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, logic and the rebuilt views |
| Magic, netgen, ngspice 45 | run by `signoff` |
| IHP SG13G2 PDK under PDK_ROOT | rules, layers, models and the pad LEF |

Sign-off is the command `signoff`, which the project needs installed. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and that list also holds every cell, view, bench and fault of the specification that is not built yet. No release is cut while it holds a row.

The specification names klayout-pex and liberty-parser, which are not used yet.

## Cells

| cell | function | supplies | schematic | layout | LEF | Verilog | Liberty | datasheet |
|---|---|---|---|---|---|---|---|---|
| ls_dls_inv_1 | Y = !A, A at 1.2 V, Y at 3.3 V | VDDH, VSS | cells/ls_dls_inv_1.cdl | PCell `ls_dls_inv` | lef/ls_dls_inv_1.lef | verilog/ls_dls_inv_1.v | not yet | not yet |

The other cells of the specification are listed in signoff/pending until they are built.

### ls_dls_inv_1

| device | model | W/L (um) | D | G | S | B |
|---|---|---|---|---|---|---|
| MH | sg13_hv_nmos | 6.00/0.45 | VDDH | Y | VA | VA (isolated PWell) |
| MP | sg13_hv_pmos | 0.30/0.40 | Y | A | VA | VDDH |
| MN | sg13_hv_nmos | 0.30/2.00 | Y | A | VSS | VSS |

The sizes are provisional until the V_TRIP study picks r = W(MH)/W(MN) and L(MN). MH sits in a PWell island over nBuLay, ringed by NWell at VDDH, with the island tied to VA. The schematic carries no isolbox device, because signoff's schematic reader refuses it and Magic extracts no well junctions. The junctions (VA to the VDDH NWell and nBuLay to the substrate) are therefore missing from the netlist that signoff simulates.

| pin | edge | slot x (um) | layer |
|---|---|---|---|
| A | core (y = 15.12) | 66.0 | Metal2 |
| Y | pad (y = 0) | 66.0 | Metal2 |
| VSS | rail y 1.00 to 3.00 | full width | Metal3 |
| VDDH | rail y 12.12 to 14.12 | full width | Metal3 |

The VDDL rail (y 6.56 to 8.56) runs through as plain metal so a row of slices stays continuous.

## Layout

| path | contents |
|---|---|
| tech/frame.json | frame numbers: height, rails, pin slots, keep-out bands |
| tech/layout.json | drawing choices of the PCells (tap width, ring clearance, signal lines) |
| tech/slices.json | each slice's PCell, parameters and pin directions |
| pcells/isoslice.rb | the Ruby PCell library `Isoslice` |
| pcells/build.rb | batch build of one slice through `klayout -zz -r` |
| isoslice/frame.py | reads sg13g2_io.lef for the width and the pin keep-away |
| isoslice/build.py, isoslice/lef.py | the Python drivers and the LEF writer |

Rule values come from the kit's DRC table (sg13g2_tech_default.json) and layer numbers from the kit's sg13g2.lyp, both read when the library loads. The frame width is the SIZE of sg13g2_IOPadIn, and the build fails if the file is missing or garbled or any other pad cell has another width. Pins sit in slots at x = 66, 68, 70 and 72 um. The build also fails if a slot comes within 2.00 um of kit Metal2 or Metal3 pin metal that reaches a pad cell's core edge, in R0 or MY.

To use the PCells in the KLayout GUI, run `make` once (it writes build/frame.json) and start KLayout with `klayout -rm pcells/isoslice.rb`. The library appears as `Isoslice`.

LEF files in lef/ are generated from the GDS by isoslice/lef.py and are committed. `make views` copies the rebuilt ones over them, and signoff's rebuilt check compares the two.
