#!/usr/bin/env python3
"""Writes the datasheet plots in doc/ from a run of `signoff run signoff/morrow_quad.toml` and the THD sweep's table."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from morrow_quad import measure
from morrow_quad.search import read_table

CORNERS = ("slow", "tt", "fast")
VIEW = "core extracted, quad_bias and out_mirror as schematics"
NOTE = f"signoff run signoff/morrow_quad.toml, {VIEW}"
FUNCTION_RUN = "signoff sim signoff/morrow_quad.toml function --corner tt"
THD_TABLE = Path("doc/records/thd_amplitude.txt")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(Path("doc") / name, dpi=90)
    plt.close(figure)


def arguments():
    parser = argparse.ArgumentParser(description="Writes the datasheet plots in doc/.")
    parser.add_argument("runs", nargs="?", type=Path, default=Path("build/signoff/morrow_quad/spec"),
                        help="spec folder of a signoff run of signoff/morrow_quad.toml")
    parser.add_argument("--function", type=Path,
                        help=f"run folder of `{FUNCTION_RUN} --out DIR` (DIR/spec/function/tt), "
                             "in place of the signoff run's own")
    return parser.parse_args()


def main():
    options = arguments()
    runs = options.runs

    # phase against code
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = read_table(runs / "trim" / corner / "ac_phases.txt", ["code", "phase"])
        axes.plot(table["code"], table["phase"], marker=".", label=corner)
    axes.axhspan(-93, -87, color="0.9")
    axes.set_xlabel("trim code")
    axes.set_ylabel("phase of Iout/Iin at 5 MHz (deg)")
    axes.set_title(f"Trim range\n{NOTE}", fontsize=8)
    axes.legend()
    axes.grid(True)
    save(figure, "phase_vs_code.png")

    # gain against frequency
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = read_table(runs / "gain" / corner / "gain.txt", ["frequency", "gain"])
        axes.semilogx(np.array(table["frequency"]) / 1e6, table["gain"], label=corner)
    axes.axhline(0.89, color="k", linestyle=":")
    axes.axhline(1.12, color="k", linestyle=":")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|Iout/Iin| at the chosen code")
    axes.set_title(f"Gain\n{NOTE}", fontsize=8)
    axes.legend()
    axes.grid(True, which="both")
    save(figure, "gain.png")

    # burst at tt, PD to READY
    if options.function:
        folder, run = options.function, FUNCTION_RUN
    else:
        folder, run = runs / "function" / "tt", "signoff run signoff/morrow_quad.toml, function at tt"
    waves = ["i(viin)", "i(viout)", "v(pd)", "v(ready)"]
    data = measure.read_wrdata(folder / "function.txt", waves)
    time = data["time"] * 1e6
    figure, (currents, levels) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2),
                                             gridspec_kw={"height_ratios": [2, 1]})
    currents.plot(time, data["i(viin)"] * 1e6, label="Iin")
    currents.plot(time, data["i(viout)"] * 1e6, label="Iout")
    currents.set_ylabel("current into the pin (uA)")
    currents.legend(loc="upper right")
    currents.grid(True)
    levels.plot(time, data["v(pd)"], label="PD")
    levels.plot(time, data["v(ready)"], label="READY")
    pd_fall = measure.zero_crossings(data["time"], data["v(pd)"], rising=False, offset=0.5 * np.max(data["v(pd)"]))
    ready_rise = measure.zero_crossings(data["time"], data["v(ready)"], offset=0.5 * np.max(data["v(ready)"]))
    for axes in (currents, levels):
        for edge in (*pd_fall[:1], *ready_rise[:1]):
            axes.axvline(edge * 1e6, color="k", linestyle=":")
    levels.set_ylabel("level (V)")
    levels.set_xlabel("time (us)")
    levels.set_xlim(0, 3.5)
    levels.legend(loc="center right")
    levels.grid(True)
    currents.set_title(f"Burst at tt, quad_ctrl driving PD\n{run}\n{VIEW}", fontsize=8)
    save(figure, "burst.png")

    # THD against excitation amplitude
    rows = [line.split() for line in THD_TABLE.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header, rows = rows[0], rows[1:]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        points = sorted((float(row[header.index("iamp_ua")]), float(row[header.index("thd_dbc")]))
                        for row in rows if row[header.index("corner")] == corner)
        if points:
            axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(-40, color="k", linestyle=":")
    axes.axvline(20, color="0.6", linestyle="--")
    axes.set_xlabel("excitation amplitude (uA peak), rated 20 uA")
    axes.set_ylabel("THD of Iout at 5 MHz (dBc)")
    axes.set_title(f"THD against amplitude\nmake thd_sweep, {VIEW}", fontsize=8)
    axes.legend()
    axes.grid(True)
    save(figure, "thd_amplitude.png")


if __name__ == "__main__":
    main()
