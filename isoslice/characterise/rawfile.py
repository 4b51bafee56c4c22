import math
import struct
from pathlib import Path


class RawError(Exception):
    pass


HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII, as a list of
    {"name": plotname, "vectors": {name: [values]}}. Only real plots are read."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = read_plot(data, position, path.name)
        plots.append(plot)
    if not plots:
        raise RawError(f"raw file {path.name} holds no plot")
    return plots


def read_plot(data, position, name):
    header = {}
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{name}: header ends early")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            break
        if key in HEADER_KEYS or key in ("Command", "Option"):
            header[key] = value.strip()
        else:
            raise RawError(f"{name}: unknown header line {line!r}")

    missing = [key for key in ("Plotname", "Flags", "No. Variables", "No. Points") if key not in header]
    if missing:
        raise RawError(f"{name}: header lacks {', '.join(missing)}")
    if header["Flags"].split()[0] != "real":
        raise RawError(f"{name}: plot {header['Plotname']!r} is {header['Flags']}, only real is read")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise RawError(f"{name}: garbled variable or point count") from None
    if count < 1 or points < 1:
        raise RawError(f"{name}: plot {header['Plotname']!r} is empty")

    names = []
    for index in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{name}: variable list ends early")
        fields = data[position:end].decode("ascii", errors="replace").split()
        position = end + 1
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{name}: garbled variable line {index}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawError(f"{name}: repeated variable names")

    end = data.find(b"\n", position)
    marker = data[position:end].decode("ascii", errors="replace").strip() if end >= 0 else ""
    position = end + 1
    if marker == "Binary:":
        size = 8 * count * points
        block = data[position:position + size]
        if len(block) != size:
            raise RawError(f"{name}: binary block holds {len(block)} of {size} bytes")
        values = struct.unpack(f"<{count * points}d", block)
        position += size
        columns = [list(values[index::count]) for index in range(count)]
    elif marker == "Values:":
        columns, position = ascii_values(data, position, count, points, name)
    else:
        raise RawError(f"{name}: expected Binary: or Values:, found {marker!r}")

    for label, column in zip(names, columns):
        if not all(math.isfinite(value) for value in column):
            raise RawError(f"{name}: vector {label} holds a value that is not finite")
    if names[0] == "time" and any(b < a for a, b in zip(columns[0], columns[0][1:])):
        raise RawError(f"{name}: time runs backwards")
    return {"name": header["Plotname"], "vectors": dict(zip(names, columns))}, position


def ascii_values(data, position, count, points, name):
    columns = [[] for _ in range(count)]
    for point in range(points):
        for index in range(count):
            end = data.find(b"\n", position)
            if end < 0:
                raise RawError(f"{name}: values end at point {point}")
            fields = data[position:end].decode("ascii", errors="replace").split()
            position = end + 1
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{name}: garbled value line at point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{name}: garbled value line at point {point}")
                text = fields[0]
            try:
                columns[index].append(float(text))
            except ValueError:
                raise RawError(f"{name}: {text!r} is no number") from None
    return columns, position


def vector(plot, name):
    vectors = plot["vectors"]
    key = name.lower()
    if key not in vectors:
        raise RawError(f"plot {plot['name']!r} has no vector {name}")
    return vectors[key]
