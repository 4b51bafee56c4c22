import json
import sys
from pathlib import Path

from isoslice import wiring
from isoslice.characterise.setup import ROOT

SUMMARY = ROOT / "build" / "characterise" / "summary.json"
CELL = "ls_dls_inv_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
SUPPLY = "VDDH"
SWITCHED = ("Y", "va")
POINT = {"corner": "tt_027", "edge": "rise", "slew_s": 20e-9, "load_f": 5e-15}
# The run without the island junctions, whose charge is the extracted wiring's and the devices'
# alone. The run with them is held by the island_arcs benches.
NETLIST_KIND = "bare"
# The hand figure leaves out the devices' own charge (MN's channel, MP's gate), so it must come out
# short of the simulation, and by less than a third: a factor of 2 either way, or the fall edge's
# energy in place of the rise's, lies outside.
BAND = (0.95, 1.5)


class HandError(Exception):
    pass


def supply_charge(capacitors, steps):
    """Charge VDDH delivers while the switched nets move by steps {net: volts}: it charges every
    capacitor from a switched net to a net outside them through the header, and the VDDH plate
    of every capacitor on VDDH directly. Nets not in steps hold still."""
    total = 0.0
    for _, first, second, farads in capacitors:
        for near, far in ((first, second), (second, first)):
            if far == SUPPLY and near != SUPPLY:
                total -= farads * steps.get(near, 0.0)
            if near in SWITCHED and far not in SWITCHED and far != SUPPLY:
                total += farads * (steps.get(near, 0.0) - steps.get(far, 0.0))
    return total


def rise_check(summary, capacitors):
    cells = summary.get(POINT["corner"])
    if not cells:
        raise HandError(f"summary has no corner {POINT['corner']}")
    named = [cell for cell in cells if cell.get("name") == CELL]
    if len(named) != 1:
        raise HandError(f"summary has {len(named)} entries for {CELL} at {POINT['corner']}")
    cell = named[0]
    rows = [row for row in cell["rows"] if all(row.get(key) == value for key, value in POINT.items())]
    if len(rows) != 1:
        raise HandError(f"summary has {len(rows)} rows for {POINT}")
    row = rows[0]
    levels = cell["levels"][NETLIST_KIND]
    vdd, vddl = cell["vdd"], cell["vddl"]
    steps = {"Y": levels["!A"]["y"] - levels["A"]["y"], "va": levels["!A"]["va"] - levels["A"]["va"],
             "A": -vddl}
    load = [("load", "Y", "VSS", row["load_f"])]
    hand = vdd * supply_charge(capacitors + load, steps)
    simulated = row[f"{NETLIST_KIND}_energy_j"] + row["load_f"] * vdd ** 2
    ratio = simulated / hand
    return {"simulated_j": simulated, "hand_j": hand, "ratio": ratio,
            "passed": BAND[0] <= ratio <= BAND[1]}


def main():
    if not SUMMARY.is_file():
        print(f"hand: no {SUMMARY}; run make characterise", file=sys.stderr)
        return 1
    try:
        capacitors = wiring.read(NETLIST, CELL)
        found = rise_check(json.loads(SUMMARY.read_text()), capacitors)
    except (HandError, wiring.WiringError, KeyError, ValueError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    verdict = "within" if found["passed"] else "outside"
    print(f"hand: {verdict} {BAND[0]:g} to {BAND[1]:g}: rise energy at {POINT['corner']}, 20 ns, 5 fF: {found['simulated_j'] * 1e15:.4g} fJ simulated,"
          f" {found['hand_j'] * 1e15:.4g} fJ from C dV of the extracted wiring, ratio {found['ratio']:.3f}")
    return 0 if found["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
