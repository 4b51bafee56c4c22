import json
import os
import subprocess
import sys
from pathlib import Path

from isoslice import frame, lef

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def slices():
    return json.loads((ROOT / "tech" / "slices.json").read_text())


def gds(cell, frame_file):
    out = BUILD / "gds" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    environment = os.environ | {"ISOSLICE_FRAME": str(frame_file)}
    run = subprocess.run(["klayout", "-zz", "-rd", f"cell={cell}", "-rd", f"out={out}", "-r", str(ROOT / "pcells" / "build.rb")],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    if run.returncode != 0 or not out.is_file():
        raise RuntimeError(f"{cell}: klayout failed\n{run.stdout}{run.stderr}")
    return out


def abstract(cell, pins, gds_path, resolved):
    table = {}
    for name, words in pins.items():
        direction, use = words.split()
        table[name] = {"direction": direction, "use": use}
    out = BUILD / "lef" / f"{cell}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    lef.write_lef(gds_path, out, resolved["channel"], cell, table, frame.kit_file(resolved, "layer_table"))
    return out


def build(cell, pins, frame_file):
    """GDS, channel check and LEF of one slice; the old LEF goes first so a failed check leaves none."""
    resolved = json.loads(Path(frame_file).read_text())
    (BUILD / "lef" / f"{cell}.lef").unlink(missing_ok=True)
    gds_path = gds(cell, frame_file)
    print(f"build: {shown(gds_path)}")
    frame.check_channel(gds_path, resolved["channel"], resolved["height"], frame.kit_file(resolved, "layer_table"), cell)
    print(f"build: {shown(abstract(cell, pins, gds_path, resolved))}")


def shown(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def main(argv):
    wanted = argv[1:] or list(slices())
    frame_file = BUILD / "frame.json"
    if frame.main(["frame", str(frame_file)]) != 0:
        return 1
    table = slices()
    for cell in wanted:
        if cell not in table:
            print(f"build: {cell} is not in tech/slices.json", file=sys.stderr)
            return 1
        try:
            build(cell, table[cell]["pins"], frame_file)
        except (RuntimeError, lef.LefError, frame.FrameError) as error:
            print(f"build: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main(sys.argv))
