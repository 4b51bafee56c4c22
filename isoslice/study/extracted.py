import subprocess
from pathlib import Path

from isoslice.study.dc import Point, simulate
from isoslice.study.points import CORNERS, TEMPERATURES

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "ls_dls_inv_1.spice"
CONFIG = ROOT / "signoff" / "isoslice.toml"


class ExtractError(Exception):
    pass


def extract():
    """signoff's own extraction of the built slice, the netlist its checks simulate."""
    try:
        done = subprocess.run(["signoff", "extract", str(CONFIG), "ls_dls_inv_1"], cwd=ROOT, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError:
        raise ExtractError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError("signoff extract ran past 600 s") from None
    if done.returncode != 0 or not NETLIST.is_file():
        raise ExtractError(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    return NETLIST


def points(variant, netlist):
    return [Point(corner, variant.header_body, variant.mp_body, variant.l_mn, variant.r, junctions, TEMPERATURES,
                  str(netlist))
            for corner in CORNERS for junctions in (True, False)]


def dc_rows(variant, netlist, out, header_well, mp_well):
    rows = []
    for point in points(variant, netlist):
        for row in simulate(point, out, header_well, mp_well):
            rows.append(row | {"netlist": "extracted"})
    return rows
