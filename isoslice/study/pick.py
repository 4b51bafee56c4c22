from collections import defaultdict
from dataclasses import dataclass

from isoslice.study.points import MODEL_RANGE_C

HIGH_LEVEL_SHARE = 0.90  # of VDDH, at every resolved corner from -40 to 125 C
MARGIN_BAND = 0.010  # V, margins this close to the best one count as equal
RISE_BAND = 0.10  # relative, rise times this close to the fastest count as equal
LEAK_BAND = 0.10  # relative, leakages this close to the least count as equal


class PickError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    header_body: str
    mp_body: str
    r: float
    l_mn: float

    @property
    def label(self):
        return f"r={self.r:g} L(MN)={self.l_mn:g} header body {self.header_body}, MP body {self.mp_body}"


def variant_of(row):
    return Variant(row["header_body"], row["mp_body"], float(row["r"]), float(row["l_mn"]))


def in_range(row):
    low, high = MODEL_RANGE_C
    return low <= float(row["temp_c"]) <= high


def noise_margin(row):
    """The smaller switching margin of the input: a low input must fall under the falling trip
    for Y to return high, and a high one must pass the rising trip for Y to fall."""
    if row["vtrip_rise_v"] is None or row["vtrip_fall_v"] is None:
        return None
    return min(row["vtrip_fall_v"], row["vddl_v"] - row["vtrip_rise_v"])


def screen(rows, fits):
    """DC screen of every variant over its rows with the well junctions, -40 to 125 C. Returns
    {variant: result} with the worst-corner margin, where it occurs, and the reasons it was dropped."""
    grouped = defaultdict(list)
    for row in rows:
        if row["junctions"] == "isolbox" and in_range(row):
            grouped[variant_of(row)].append(row)
    if not grouped:
        raise PickError("no DC rows with the well junctions from -40 to 125 C")

    results = {}
    for variant, group in grouped.items():
        dropped, worst, where = [], None, None
        failed = [row for row in group if row["status"] != "ok"]
        if failed:
            dropped.append(f"{len(failed)} DC runs failed, first {failed[0]['corner']} {failed[0]['temp_c']} C")
        for row in group:
            if row["status"] != "ok" or not row["floor_resolved"]:
                continue
            place = f"{row['corner']} {row['temp_c']:g} C"
            if row["high_v"] < HIGH_LEVEL_SHARE * row["vddh_v"]:
                dropped.append(f"high level {row['high_v']:.3g} V at {place}")
            if not row["switches"]:
                dropped.append(f"does not switch between 0 V and VDDL at {place}")
            margin = noise_margin(row)
            if margin is not None and (worst is None or margin < worst):
                worst, where = margin, place
        if worst is None:
            dropped.append("no resolved corner")
        if not fits.get(variant.r, False):
            dropped.append(f"header of r = {variant.r:g} does not fit the slice")
        results[variant] = {"margin_v": worst, "where": where, "dropped": dropped}
    return results


def mp_body_rule(screened, rows):
    """MP's own NWell on VA stays only where it beats MP's body on VDDH at every corner: no lower
    high level and no more leakage in either state, with the wells, from -40 to 125 C."""
    table = {}
    for row in rows:
        if row["junctions"] == "isolbox" and in_range(row) and row["status"] == "ok":
            table[(variant_of(row), row["corner"], row["temp_c"])] = row
    for variant, result in screened.items():
        if variant.mp_body != "va":
            continue
        reference = Variant(variant.header_body, "vddh", variant.r, variant.l_mn)
        for (other, corner, temp), row in table.items():
            if other != variant or (reference, corner, temp) not in table:
                continue
            base = table[(reference, corner, temp)]
            place = f"{corner} {temp:g} C"
            if row["high_v"] < base["high_v"] - 0.01:
                result["dropped"].append(f"high level {row['high_v']:.3g} V against {base['high_v']:.3g} V "
                                         f"with MP's body on VDDH at {place}")
            for state in ("leak_a_low_a", "leak_a_high_a"):
                if row[state] > (1 + LEAK_BAND) * base[state]:
                    result["dropped"].append(f"{state} {row[state]:.3g} A against {base[state]:.3g} A "
                                             f"with MP's body on VDDH at {place}")
    return screened


def best_within(values, band, relative, lowest):
    """Keys whose value lies within band of the best one (the lowest or the highest)."""
    if not values:
        return []
    best = min(values.values()) if lowest else max(values.values())
    limit = band * abs(best) if relative else band
    return [key for key, value in values.items() if abs(value - best) <= limit]


def pick(screened, rise, leakage, area):
    """The variant chosen in order: worst-corner margin, then the buffer's rise at 27 C in the
    periodic steady state with 1 s holds, then leakage at 125 C with the wells, then area. Each
    step keeps every variant within its band of the best, and the last takes the least area."""
    alive = {variant: result for variant, result in screened.items() if not result["dropped"]}
    if not alive:
        raise PickError("every variant was dropped by the DC screen")
    steps = []

    kept = best_within({variant: alive[variant]["margin_v"] for variant in alive}, MARGIN_BAND, False, False)
    steps.append(("worst-corner margin", kept))
    for name, figures, band in [("buffer rise, 27 C, 1 s holds", rise, RISE_BAND),
                                ("leakage at 125 C with the wells", leakage, LEAK_BAND)]:
        missing = [variant for variant in kept if variant not in figures or figures[variant] is None]
        if missing:
            raise PickError(f"no {name} figure for {missing[0].label}")
        kept = best_within({variant: figures[variant] for variant in kept}, band, True, True)
        steps.append((name, kept))
    chosen = min(kept, key=lambda variant: (area[variant.r], variant.l_mn, variant.r))
    steps.append(("least area", [chosen]))
    return chosen, steps
