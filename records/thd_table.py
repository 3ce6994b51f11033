#!/usr/bin/env python3
"""Writes the THD-against-amplitude table from the run folders of `make thd_sweep`."""

import re
import sys
from pathlib import Path

COLUMNS = ("code", "iin_peak_ua", "iout_peak_ua", "thd_dbc")
COMMAND = "signoff sim signoff/morrow_quad.toml thd --corner {corner} --samples 0 --at iamp={amplitudes}"


def figures(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def point_folder(runs, corner, amplitude):
    """The run folder of one point, found by the first line of its header (for example '* tt iamp=5e-06')."""
    for header in (runs / corner / "spec" / "thd").glob("*/header.spice"):
        first = header.read_text().splitlines()[0].split()
        if first[1:] == [corner, f"iamp={amplitude:g}"]:
            return header.parent
    return None


def view(runs, corner):
    """Cells simulated from their schematics and from their extracted layouts, from the run's netlists."""
    netlists = sorted((runs / corner / "netlists").glob("*.spice"))
    schematic = [path.name.split(".")[0] for path in netlists if path.name.endswith(".schematic.spice")]
    extracted = [path.name.split(".")[0] for path in netlists if not path.name.endswith(".schematic.spice")]
    return extracted, schematic


def main(arguments):
    if len(arguments) != 4:
        print("usage: thd_table.py RUNS 'CORNER ...' AMPLITUDE,... OUTPUT", file=sys.stderr)
        return 2
    runs, corners, amplitude_text, output = Path(arguments[0]), arguments[1].split(), arguments[2], Path(arguments[3])
    amplitudes = [float(value) for value in amplitude_text.split(",")]

    rows, failures, views = [], [], set()
    for corner in corners:
        extracted, schematic = view(runs, corner)
        if extracted or schematic:
            views.add((tuple(extracted), tuple(schematic)))
        for amplitude in amplitudes:
            folder = point_folder(runs, corner, amplitude)
            log = folder / "command.log" if folder else None
            found = figures(log.read_text(errors="replace")) if log and log.is_file() else {}
            if all(name in found for name in COLUMNS):
                rows.append((corner, amplitude, found))
                continue

            # failed or missing point, with the bench's own last line as the reason
            if log and log.is_file() and log.read_text(errors="replace").strip():
                reason = log.read_text(errors="replace").strip().splitlines()[-1]
            else:
                reason = f"no run folder in {runs / corner}, see {runs / corner}.log"
            failures.append(f"{corner} {amplitude * 1e6:g} uA: {reason}")

    if len(views) > 1:
        print(f"thd_table.py: the runs in {runs} differ in their view", file=sys.stderr)
        return 1
    if views:
        extracted, schematic = views.pop()
        described = (f"{', '.join(extracted) or 'no cell'} extracted (capacitance only), "
                     f"{', '.join(schematic) or 'no cell'} as schematics.")
    else:
        described = "no run wrote its netlists, so the view is unknown."

    lines = ["# THD of Iout at 5 MHz against the excitation amplitude, from `make thd_sweep`, one run a corner:",
             f"# {COMMAND.format(corner='C', amplitudes=amplitude_text)}",
             f"# {described}",
             "# The code is the trim search's choice at the rated 20 uA. THD is printed as dBc (negative).",
             "# Written by records/thd_table.py.",
             f"{'corner':<8}{'iamp_ua':>9}{'code':>6}{'iin_peak_ua':>13}{'iout_peak_ua':>14}{'thd_dbc':>10}"]
    for corner, amplitude, found in rows:
        lines.append(f"{corner:<8}{amplitude * 1e6:>9g}{int(found['code']):>6}{float(found['iin_peak_ua']):>13.2f}"
                     f"{float(found['iout_peak_ua']):>14.2f}{float(found['thd_dbc']):>10.1f}")
    lines.append(f"# failed: {len(failures)}" + ("" if failures else " (none)"))
    lines += [f"# failed {failure}" for failure in failures]
    output.write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
