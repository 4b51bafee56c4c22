import re
import sys
from pathlib import Path

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
CAPACITOR = re.compile(rf"(Cw\d+)\s+(\S+)\s+(\S+)\s+({NUMBER})")
DEVICE = re.compile(r"X\w*\s+(?:\S+\s+){4}sg13_\w+(?:\s+\w+=\S+)*")
FLOAT_TIE = re.compile(r"Rfloat\d+\s+\S+\s+0\s+1e15")


class WiringError(Exception):
    pass


def read(path, cell):
    """Wiring capacitors (name, net, net, farads) of one cell in a Magic netlist written by signoff extract."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    capacitors, inside, closed = [], False, False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path.name}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if inside or closed or len(words) < 2:
                raise WiringError(f"{where}: unexpected .subckt")
            if words[1] != cell:
                raise WiringError(f"{where}: the netlist holds {words[1]}, not {cell}")
            inside = True
        elif words[0].lower() == ".ends":
            if not inside:
                raise WiringError(f"{where}: .ends without .subckt")
            inside, closed = False, True
        elif not inside:
            raise WiringError(f"{where}: {line!r} outside the cell")
        elif found := CAPACITOR.fullmatch(line):
            name, first, second, value = found.groups()
            farads = float(value)
            if farads < 0:
                raise WiringError(f"{where}: negative capacitor {name}")
            capacitors.append((name, first, second, farads))
        elif not (DEVICE.fullmatch(line) or FLOAT_TIE.fullmatch(line)):
            raise WiringError(f"{where}: cannot read {line!r}")
    if not closed:
        raise WiringError(f"{path.name}: no complete .subckt {cell}")
    return capacitors


def net_totals(capacitors):
    """Wiring capacitance on each net in farads, each capacitor counted at both of its ends."""
    totals = {}
    for _, first, second, farads in capacitors:
        if first == second:
            raise WiringError(f"capacitor between {first} and itself")
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def between(capacitors, first, second):
    return sum(farads for _, a, b, farads in capacitors if {a, b} == {first, second})


def main(argv):
    if len(argv) < 4:
        print("usage: python -m isoslice.wiring NETLIST CELL NET [NET ...]", file=sys.stderr)
        return 2
    path, cell, nets = argv[1], argv[2], argv[3:]
    try:
        totals = net_totals(read(path, cell))
        missing = [net for net in nets if net not in totals]
        if missing:
            raise WiringError(f"no wiring capacitance on {', '.join(missing)} in {path}")
    except (WiringError, OSError, UnicodeDecodeError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for net in nets:
        print(f"{net} = {totals[net] * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
