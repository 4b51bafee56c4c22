from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from isoslice.ngspice import read_table  # noqa: E402
from isoslice.study.dc import Point, temp_tag  # noqa: E402
from isoslice.study.points import CORNERS, RATIOS, TEMPERATURES  # noqa: E402


def transfer(dc_folder, point, temp, out):
    folder = Path(dc_folder) / point.name
    tag = temp_tag(temp)
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, label, style in ((f"up_{tag}.txt", "A rising", "-"), (f"down_{tag}.txt", "A falling", "--")):
        table = read_table(folder / name, ["v-sweep", "v(y)"])
        axes.plot(table["v-sweep"], table["v(y)"], style, label=label)
    axes.set_xlim(0, CORNERS[point.corner].vddl)
    axes.set_xlabel("A (V)")
    axes.set_ylabel("Y (V)")
    axes.set_title(f"{point.corner} {temp} C, r = {point.r:g}, L(MN) = {point.l_mn:g} um, well junctions")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def trips_against_r(rows, l_mn, temp, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        chosen = sorted((row for row in rows if row["corner"] == corner and row["temp_c"] == temp
                         and row["l_mn"] == l_mn and row["header_body"] == "va" and row["mp_body"] == "vddh"
                         and row["junctions"] == "isolbox" and row["status"] == "ok" and row["floor_resolved"]),
                        key=lambda row: row["r"])
        rising = [(row["r"], row["vtrip_rise_v"]) for row in chosen if row["vtrip_rise_v"] is not None]
        falling = [(row["r"], row["vtrip_fall_v"]) for row in chosen if row["vtrip_fall_v"] is not None]
        line, = axes.semilogx(*zip(*rising), "o-", label=f"{corner} rising") if rising else (None,)
        if falling and line is not None:
            axes.semilogx(*zip(*falling), "s--", color=line.get_color(), label=f"{corner} falling")
    axes.set_xticks(RATIOS, [f"{r:g}" for r in RATIOS], fontsize=7)
    axes.set_xlabel("r = W(MH) / W(MN)")
    axes.set_ylabel("V_TRIP (V)")
    axes.set_title(f"{temp} C, L(MN) = {l_mn:g} um, well junctions, resolved points only")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def leakage_against_temperature(rows, variant, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for junctions, style in (("isolbox", "-"), ("none", "--")):
        for state, marker in (("low", "o"), ("high", "s")):
            chosen = sorted((row for row in rows if row["corner"] == "tt" and row["r"] == variant.r
                             and row["l_mn"] == variant.l_mn and row["header_body"] == variant.header_body
                             and row["mp_body"] == variant.mp_body and row["junctions"] == junctions
                             and row.get(f"leak_a_{state}_a") is not None and row.get(f"leak_a_{state}_resolved")),
                            key=lambda row: row["temp_c"])
            if chosen:
                axes.semilogy([row["temp_c"] for row in chosen], [row[f"leak_a_{state}_a"] for row in chosen],
                              style + marker, label=f"A {state}, junctions {junctions}")
    axes.set_xticks(TEMPERATURES)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VDDH leakage (A)")
    axes.set_title(f"tt, {variant.label}, resolved points only", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def dc_plots(rows, dc_folder, variant, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    point = Point("tt", variant.header_body, variant.mp_body, variant.l_mn, variant.r, True, TEMPERATURES)
    made = []
    for temp in (27, 125):
        path = out / f"transfer_tt_{temp}.png"
        transfer(dc_folder, point, temp, path)
        made.append(path)
    for temp in (-40, 27, 125):
        path = out / f"vtrip_r_{temp_tag(temp)}.png"
        trips_against_r(rows, variant.l_mn, temp, path)
        made.append(path)
    path = out / "leakage_tt.png"
    leakage_against_temperature(rows, variant, path)
    made.append(path)
    return made
