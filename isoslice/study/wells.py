import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from isoslice import frame
from isoslice.kit import KitError, read_rules, rule
from isoslice.well import WellError, mp_well, one_well

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "build" / "study"
FOLDER = STUDY / "wells"
SCRIPT = ROOT / "pcells" / "wells.rb"
SLICE = "ls_dls_inv_1"
SLICE_GDS = ROOT / "build" / "gds" / f"{SLICE}.gds"
RATIOS = [1, 2, 3, 5, 7, 10, 14, 20, 50, 100, 200]
KLAYOUT_SECONDS = 600  # failure guard only
MEASURES = ["length_um", "width_um", "island_area_um2", "island_perimeter_um", "buried_area_um2", "buried_perimeter_um"]


class StudyError(Exception):
    pass


# KIT AND FRAME
def kit_numbers(resolved):
    """Drawing grid, minimum finger width and front-end band height (um) from the frame and the kit."""
    try:
        rules = read_rules(frame.kit_file(resolved, "rule_table"))
        finger = rule(rules, "Cnt_a") + 2 * rule(rules, "Cnt_c")
    except (KitError, frame.FrameError) as error:
        raise StudyError(str(error)) from None
    band = resolved["height"] - 2 * resolved["keep_out"]["front_end_pad_core"]
    return float(resolved["grid"]), round(finger, 6), round(band, 6)


def slice_params():
    table = json.loads((ROOT / "tech" / "slices.json").read_text())
    return table[SLICE]["params"]


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


# FINGER RULE
def finger_counts(width, grid, min_finger):
    """Every finger count whose finger width stays on the grid and at or above the minimum."""
    if not on_grid(width, grid):
        raise StudyError(f"W = {width:g} um is off the {grid:g} um grid")
    if width < min_finger - 1e-9:
        raise StudyError(f"W = {width:g} um is under the {min_finger:g} um minimum finger width")
    counts = [nf for nf in range(1, math.floor(width / min_finger + 1e-9) + 1)
              if on_grid(width / nf, grid) and width / nf >= min_finger - 1e-9]
    if not counts:
        raise StudyError(f"W = {width:g} um has no finger count on the {grid:g} um grid")
    return counts


def smallest(candidates, band):
    """The candidate with the least nBuLay area among those whose outer NWell fits the band height;
    fewer fingers win a tie."""
    fitting = [candidate for candidate in candidates if candidate["width_um"] <= band + 1e-9]
    if not fitting:
        lowest = min((candidate["width_um"] for candidate in candidates), default=None)
        raise StudyError(f"no candidate fits the {band:g} um band (lowest well {lowest} um)")
    return min(fitting, key=lambda candidate: (candidate["buried_area_um2"], candidate["nf_mh"]))


# BUILD
def resolved_frame():
    try:
        return frame.resolve()
    except (frame.FrameError, KeyError, ValueError, OSError) as error:
        raise StudyError(f"frame: {error}") from None


def build(requests, folder, resolved):
    """One klayout run that draws every requested block and tries each in the slice; returns the GDS
    and the slice verdict by cell name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    resolved_file = folder / "frame.json"
    resolved_file.write_text(json.dumps(resolved, indent=2) + "\n")

    request_file = folder / "requests.json"
    request_file.write_text(json.dumps(requests, indent=2) + "\n")
    gds = folder / "candidates.gds"
    report = folder / "candidates_slice.json"
    for stale in (gds, report):
        stale.unlink(missing_ok=True)
    command = ["klayout", "-zz", "-rd", f"requests={request_file}", "-rd", f"out={gds}", "-rd", f"report={report}",
               "-r", str(SCRIPT)]
    environment = os.environ | {"ISOSLICE_FRAME": str(resolved_file)}
    try:
        run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                             timeout=KLAYOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise StudyError(f"klayout did not finish in {KLAYOUT_SECONDS} s") from None
    except OSError as error:
        raise StudyError(f"klayout could not start: {error}") from None
    if run.returncode != 0 or not gds.is_file() or not report.is_file():
        raise StudyError(f"klayout failed\n{run.stdout}{run.stderr}")
    try:
        verdicts = {entry["cell"]: {"fits_slice": entry["fits_slice"], "slice_error": entry["slice_error"]}
                    for entry in json.loads(report.read_text())}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{report.name}: garbled slice verdicts ({type(error).__name__}: {error})") from None
    if any(not isinstance(verdict["fits_slice"], bool) for verdict in verdicts.values()):
        raise StudyError(f"{report.name}: a slice verdict is not true or false")
    missing = [request["cell"] for request in requests if request["cell"] not in verdicts]
    if missing:
        raise StudyError(f"klayout left no slice verdict for {', '.join(missing)}")
    return gds, verdicts


def layer_table(resolved):
    return frame.kit_file(resolved, "layer_table")


def cell_name(ratio, nf=None):
    name = f"r{ratio:g}".replace(".", "p")
    return name if nf is None else f"{name}_nf{nf}"


def candidates(r_list, folder=FOLDER):
    """Every buildable finger count of every ratio, drawn and measured; a list per ratio."""
    resolved = resolved_frame()
    grid, min_finger, band = kit_numbers(resolved)
    params = slice_params()
    width_mn, length = params["w_mn"], params["l_mh"]
    requests, plan = [], {}
    for ratio in dict.fromkeys(r_list):
        if ratio <= 0:
            raise StudyError(f"r = {ratio:g} is not a ratio")
        width = round(ratio * width_mn, 6)
        plan[ratio] = [(nf, cell_name(ratio, nf)) for nf in finger_counts(width, grid, min_finger)]
        requests += [{"cell": name, "w_mh": width, "l_mh": length, "nf_mh": nf} for nf, name in plan[ratio]]

    gds, verdicts = build(requests, folder, resolved)
    table = layer_table(resolved)
    measured = {}
    for ratio, cells in plan.items():
        measured[ratio] = []
        for nf, name in cells:
            try:
                well = one_well(gds, name, table)
            except WellError as error:
                raise StudyError(f"{name}: {error}") from None
            measured[ratio].append({"cell": name, "w_mh": round(ratio * width_mn, 6), "nf_mh": nf, **well,
                                    "fits_slice": verdicts[name]["fits_slice"],
                                    "slice_error": verdicts[name]["slice_error"]})
    return measured, gds, band, table


def chosen_layout(source, names, out):
    """The chosen block of each ratio, copied into a GDS of its own with one cell per ratio."""
    layout = db.Layout()
    layout.read(str(source))
    target = db.Layout()
    target.dbu = layout.dbu
    for ratio_name, candidate_name in names.items():
        target.create_cell(ratio_name).copy_tree(layout.cell(candidate_name))
    target.write(str(out))
    return out


def header_wells(r_list, folder=FOLDER):
    """The chosen isolated header of each ratio, measured from its own GDS cell; keyed by the ratio as text."""
    folder = Path(folder)
    measured, gds, band, table = candidates(r_list, folder)
    picks = {ratio: smallest(found, band) for ratio, found in measured.items()}
    (folder / "candidates.json").write_text(json.dumps({f"{ratio:g}": found for ratio, found in measured.items()},
                                                       indent=2) + "\n")
    wells_gds = chosen_layout(gds, {cell_name(ratio): pick["cell"] for ratio, pick in picks.items()},
                              folder / "wells.gds")

    result = {}
    for ratio, pick in picks.items():
        try:
            well = one_well(wells_gds, cell_name(ratio), table)
        except WellError as error:
            raise StudyError(f"{cell_name(ratio)}: {error}") from None
        result[f"{ratio:g}"] = {"w_mh": pick["w_mh"], "nf_mh": pick["nf_mh"], **{key: well[key] for key in MEASURES},
                                "fits_slice": pick["fits_slice"]}
    return result


# MP WELL
def slice_mp_well(gds):
    """MP's own NWell in the built slice, measured by isoslice/well.py."""
    try:
        return mp_well(gds, SLICE, layer_table(json.loads(frame.FRAME_FILE.read_text())))
    except (WellError, frame.FrameError) as error:
        raise StudyError(str(error)) from None


# STUDY WELLS
def wells_for(ratios, name="wells.json"):
    """The header well of every ratio and MP's well, as the study's benches take them; also
    written to build/study."""
    path = STUDY / name
    wells = {"header": header_wells(sorted(set(ratios))), "mp_well": slice_mp_well(SLICE_GDS)}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(wells, indent=1) + "\n")
    return wells


def main(argv):
    if len(argv) != 2:
        print("usage: python -m isoslice.study.wells OUT.json", file=sys.stderr)
        return 2
    try:
        headers = header_wells(RATIOS, FOLDER)
        mp = slice_mp_well(SLICE_GDS)
    except (StudyError, frame.FrameError, OSError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"header": headers, "mp_well": mp}, indent=2) + "\n")

    print(f"{'r':>4} {'W um':>6} {'nf':>3} {'well um':>13} {'island um2':>10} {'nBuLay um2':>10}  slice")
    for ratio, entry in headers.items():
        print(f"{ratio:>4} {entry['w_mh']:>6g} {entry['nf_mh']:>3} {entry['length_um']:>6g} x {entry['width_um']:<6g}"
              f"{entry['island_area_um2']:>10g} {entry['buried_area_um2']:>10g}  {'fits' if entry['fits_slice'] else 'no'}")
    print(f"MP well {mp['length_um']:g} x {mp['width_um']:g} um, {mp['area_um2']:g} um2, {mp['perimeter_um']:g} um")
    print(f"wells: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
