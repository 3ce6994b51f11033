#!/usr/bin/env python3
"""Writes the datasheet plots in doc/ from the run folders of `signoff run signoff/morrow_quad.toml`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from morrow_quad import measure
from morrow_quad.search import read_table

RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/morrow_quad/spec")
CORNERS = ("slow", "tt", "fast")
NOTE = "core extracted, signoff run signoff/morrow_quad.toml"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(Path("doc") / name, dpi=90)
    plt.close(figure)


def main():
    # phase against code
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = read_table(RUNS / "trim" / corner / "ac_phases.txt", ["code", "phase"])
        axes.plot(table["code"], table["phase"], marker=".", label=corner)
    axes.axhspan(-93, -87, color="0.9")
    axes.set_xlabel("trim code")
    axes.set_ylabel("phase of Iout/Iin at 5 MHz (deg)")
    axes.set_title(f"Trim range ({NOTE})", fontsize=8)
    axes.legend()
    axes.grid(True)
    save(figure, "phase_vs_code.png")

    # gain against frequency
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = read_table(RUNS / "gain" / corner / "gain.txt", ["frequency", "gain"])
        axes.semilogx(np.array(table["frequency"]) / 1e6, table["gain"], label=corner)
    axes.axhline(0.89, color="k", linestyle=":")
    axes.axhline(1.12, color="k", linestyle=":")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|Iout/Iin| at the chosen code")
    axes.set_title(f"Gain ({NOTE})", fontsize=8)
    axes.legend()
    axes.grid(True, which="both")
    save(figure, "gain.png")

    # burst at tt
    data = measure.read_wrdata(RUNS / "function" / "tt" / "function.txt", ["i(viin)", "i(viout)"])
    time = data["time"] * 1e6
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(time, data["i(viin)"] * 1e6, label="Iin")
    axes.plot(time, data["i(viout)"] * 1e6, label="Iout")
    axes.axvline(0.5, color="k", linestyle=":")
    axes.set_xlim(0, 3)
    axes.set_xlabel("time (us), PD falls at 0.5 us")
    axes.set_ylabel("current into the pin (uA)")
    axes.set_title(f"Wake-up and quadrature output at tt ({NOTE})", fontsize=8)
    axes.legend(loc="upper right")
    axes.grid(True)
    save(figure, "burst.png")


if __name__ == "__main__":
    main()
