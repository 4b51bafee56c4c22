from isoslice.study.tables import TableError

# absolute for voltages, relative for currents and ratios
TOLERANCES = {
    "vtrip_rise_v": ("abs", 0.002),
    "vtrip_fall_v": ("abs", 0.002),
    "high_v": ("abs", 0.005),
    "low_v": ("abs", 0.005),
    "leak_a_low_a": ("rel", 0.02),
    "leak_a_high_a": ("rel", 0.02),
    "floor_ratio": ("rel", 0.02),
}
KEY = ("corner", "temp_c", "header_body", "mp_body", "r", "l_mn", "junctions")


def key_of(row):
    return tuple(row[column] for column in KEY)


def compare(rows, expected):
    """Differences between a run and the committed expected rows: a missing row, a failed run, a
    figure that appears or vanishes, or a figure outside its tolerance. Returns one line each."""
    if not expected:
        raise TableError("no expected rows")
    found = {key_of(row): row for row in rows}
    problems = []
    for want in expected:
        key = key_of(want)
        got = found.get(key)
        if got is None:
            problems.append(f"{key}: not run")
            continue
        if got["status"] != want["status"]:
            problems.append(f"{key}: status {got['status']!r}, expected {want['status']!r}")
            continue
        for column, (kind, tolerance) in TOLERANCES.items():
            value, reference = got.get(column), want.get(column)
            if (value is None) != (reference is None):
                problems.append(f"{key}: {column} is {value}, expected {reference}")
                continue
            if value is None:
                continue
            limit = tolerance if kind == "abs" else tolerance * abs(reference)
            if abs(value - reference) > limit:
                problems.append(f"{key}: {column} = {value:.6g}, expected {reference:.6g} within {limit:.3g}")
    return problems


TRAN_TOLERANCE = 0.02  # relative, as the step check allows


def compare_tran(rows, expected):
    """Differences of the CI transient rows against the committed ones, by run name."""
    if not expected:
        raise TableError("no expected transient rows")
    found = {row["run"]: row for row in rows}
    problems = []
    for want in expected:
        got = found.get(want["run"])
        if got is None:
            problems.append(f"{want['run']}: not run")
            continue
        if got["status"] != want["status"]:
            problems.append(f"{want['run']}: status {got['status']!r}, expected {want['status']!r}")
            continue
        for column in ("t50_s", "t90_s"):
            value, reference = got.get(column), want.get(column)
            if isinstance(value, float) and isinstance(reference, float):
                if abs(value - reference) > TRAN_TOLERANCE * abs(reference):
                    problems.append(f"{want['run']}: {column} = {value:.6g} s, expected {reference:.6g} s "
                                    f"within {TRAN_TOLERANCE:.0%}")
            elif value != reference:
                problems.append(f"{want['run']}: {column} is {value!r}, expected {reference!r}")
    return problems
