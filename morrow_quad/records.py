"""Model records bench at one corner and temperature, and the collection of `make records` into doc/records."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from morrow_quad import measure
from morrow_quad.model import check_osdi, derive, model_deck
from morrow_quad.search import (CODES, FREQUENCY, ROOT, TARGET_DEG, Setup, SimulationError, alter_code, read_table,
                                simulate, wrap_deg)

AWAKE = ["VPD pd_drive 0 0"]
SWEEP_START = 0.5e6
SWEEP_STOP = 20e6
POINTS_PER_DECADE = 40

CODES_TABLE = "records_codes.txt"
SWEEP_TABLE = "records_sweep.txt"
FIGURES_FILE = "records_figures.txt"
FIGURES = ("temp_c", "code", "phase_deg", "gain", "step_max_deg", "gain_min", "gain_max", "resistance_fit_pct")


# model runs

def code_control(vdd):
    lines = ["set wr_singlescale", "set wr_vecnames", "save i(viin) i(viout)",
             f"let phases = vector({len(CODES)})", f"let gains = vector({len(CODES)})", ""]
    for code in CODES:
        lines += alter_code(code, vdd)
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let ratio = i(viout)/i(viin)",
                  f"let const.phases[{code}] = 180/pi*ph(ratio)", f"let const.gains[{code}] = mag(ratio)", ""]
    lines += ["setplot new", f"let code = vector({len(CODES)})", "let phase = const.phases", "let gain = const.gains",
              "setscale code", f"wrdata {CODES_TABLE} phase gain"]
    return lines


def sweep_control(code, vdd):
    return ["set wr_singlescale", "set wr_vecnames", "save i(viin) i(viout)", *alter_code(code, vdd),
            f"ac dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}", "let ratio = i(viout)/i(viin)",
            "let phase = 180/pi*ph(ratio)", "let gain = mag(ratio)", f"wrdata {SWEEP_TABLE} phase gain"]


def read_codes(path):
    table = read_table(path, ["code", "phase", "gain"])
    if [round(code) for code in table["code"]] != list(CODES):
        raise measure.MeasurementError(f"{path} holds codes {table['code']}, not 0 to {CODES[-1]}")
    return {code: (wrap_deg(phase), gain) for code, phase, gain in zip(CODES, table["phase"], table["gain"])}


def read_sweep(path):
    table = read_table(path, ["frequency", "phase", "gain"])
    frequencies = table["frequency"]
    if not (math.isclose(frequencies[0], SWEEP_START) and math.isclose(frequencies[-1], SWEEP_STOP)):
        raise measure.MeasurementError(f"{path} runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                                       f"not {SWEEP_START:g} to {SWEEP_STOP:g} Hz")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise measure.MeasurementError(f"{path} has frequencies out of order")
    return [(frequency, wrap_deg(phase), gain) for frequency, phase, gain in zip(frequencies, table["phase"],
                                                                                  table["gain"])]


def records(setup, temperature):
    check_osdi()
    parameters, _, fit_error = derive(setup)
    (setup.folder / "parameters.txt").write_text(parameters.model_line().replace(" ", "\n") + "\n")

    deck = model_deck(setup, parameters, "morrow_quad model at every code", AWAKE, code_control(setup.vdd))
    simulate(setup, "records_codes", deck, [CODES_TABLE])
    codes = read_codes(setup.folder / CODES_TABLE)
    code = measure.nearest_code({code: phase for code, (phase, _) in codes.items()}, TARGET_DEG)

    deck = model_deck(setup, parameters, f"morrow_quad model from {SWEEP_START:g} to {SWEEP_STOP:g} Hz at code {code}",
                      AWAKE, sweep_control(code, setup.vdd))
    simulate(setup, "records_sweep", deck, [SWEEP_TABLE])
    sweep = read_sweep(setup.folder / SWEEP_TABLE)

    steps = [abs(wrap_deg(codes[low + 1][0] - codes[low][0])) for low in CODES[:-1]]
    figures = {"temp_c": temperature, "code": code, "phase_deg": codes[code][0], "gain": codes[code][1],
               "step_max_deg": max(steps), "gain_min": min(gain for _, _, gain in sweep),
               "gain_max": max(gain for _, _, gain in sweep), "resistance_fit_pct": 100 * fit_error}
    if not all(math.isfinite(value) for value in figures.values()):
        raise measure.MeasurementError(f"a figure is not finite: {figures}")
    (setup.folder / FIGURES_FILE).write_text("".join(f"{name} = {format_figure(value)}\n"
                                                     for name, value in figures.items()))
    return figures


def format_figure(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def bench():
    try:
        setup = Setup.from_environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("bench records failed: SIGNOFF_TEMP is missing or not a number", file=sys.stderr)
        return 1
    except SimulationError as problem:
        print(f"bench records failed: {problem}", file=sys.stderr)
        return 1
    try:
        figures = records(setup, temperature)
    except (SimulationError, measure.MeasurementError) as problem:
        print(f"bench records failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name != "temp_c":
            print(f"{name} = {format_figure(value)}")
    return 0


# collection of make records

CONFIG = "records/morrow_quad.toml"
LIMITS = ROOT / "signoff" / "morrow_quad.limits.toml"
REFERENCE_TEMPERATURE = 27.0
EXIT_LINE = re.compile(r"exit (\d+) (\S+) (\S+)")
DPI = 90


class Run:
    def __init__(self, corner, temperature):
        self.corner = corner
        self.temperature = temperature
        self.exit_code = None
        self.problem = ""
        self.figures = {}
        self.codes = {}
        self.sweep = []
        self.view = {}

    @property
    def passed(self):
        return self.exit_code == 0 and not self.problem

    def status(self):
        if self.passed:
            return "passed"
        if self.exit_code is None:
            return "no exit code"
        return f"exit {self.exit_code}" + (", unread" if self.exit_code == 0 else "")


def run_name(corner, temperature):
    return f"{corner}.{temperature:g}"


def read_figures(path, names=FIGURES):
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{path}: '{line}' is not a figure")
        figures[match[1]] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasurementError(f"{path} has no figure {missing[0]}")
    if figures["code"] not in CODES:
        raise measure.MeasurementError(f"{path} gives code {figures['code']:g}")
    figures["code"] = int(figures["code"])
    return figures


def read_log(path, corner, temperature):
    """Exit code from the line that make records appends to each run's log, and why a run failed."""
    try:
        lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return None, "no log, the run did not start"
    match = EXIT_LINE.fullmatch(lines[-1]) if lines else None
    if not match:
        return None, "the log has no exit line, the run did not finish"
    if match[2] != corner or float(match[3]) != temperature:
        return None, f"the log's exit line is for {match[2]} at {match[3]} C"
    exit_code = int(match[1])
    if exit_code == 0:
        return 0, ""
    reasons = [line for line in lines[:-1] if "fail" in line.lower() or "error" in line.lower()]
    return exit_code, (reasons or lines[:-1] or ["no output"])[0][:200]


def read_view(folder):
    netlists = sorted(Path(folder).glob("*.spice"))
    if not netlists:
        raise measure.MeasurementError(f"{folder} holds no netlists")
    return {path.name.split(".")[0]: "schematic" if path.name.endswith(".schematic.spice") else "extracted"
            for path in netlists}


def read_run(runs, corner, temperature):
    run = Run(corner, temperature)
    name = run_name(corner, temperature)
    run.exit_code, run.problem = read_log(runs / f"{name}.log", corner, temperature)
    if run.exit_code != 0:
        return run

    try:
        folders = sorted(path for path in (runs / name / "spec" / "records").glob("*") if path.is_dir())
        if len(folders) != 1:
            raise measure.MeasurementError(f"{runs / name} holds {len(folders)} records folders, not one")
        run.figures = read_figures(folders[0] / FIGURES_FILE)
        run.codes = read_codes(folders[0] / CODES_TABLE)
        run.sweep = read_sweep(folders[0] / SWEEP_TABLE)
        run.view = read_view(runs / name / "netlists")
        if run.figures["temp_c"] != temperature:
            raise measure.MeasurementError(f"{name} ran at {run.figures['temp_c']:g} C")
        chosen = measure.nearest_code({code: phase for code, (phase, _) in run.codes.items()}, TARGET_DEG)
        if chosen != run.figures["code"]:
            raise measure.MeasurementError(f"{name} chose code {run.figures['code']}, its table gives {chosen}")
    except measure.MeasurementError as error:
        run.problem = str(error)
    return run


def read_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasurementError(f"cannot read the corners in {path}: {error}") from None
    return {corner["name"]: corner for corner in data.get("corner", [])}


def describe_corner(corner):
    passives = corner.get("res", "typical")
    iref = corner.get("params", {}).get("iref")
    return (f"{corner['name']} = {corner['process']}, {corner['vdd']:g} V, {passives} passives"
            + (f", iref {iref * 1e6:g} uA" if iref else "") + f", {corner['temp']:g} C")


# tables

def held_phase(runs, corner, temperature):
    """Phase at the code chosen at 27 C, from the table of the run at the other temperature."""
    reference, run = runs.get((corner, REFERENCE_TEMPERATURE)), runs.get((corner, temperature))
    if not (reference and reference.passed and run and run.passed):
        return None, None
    code = reference.figures["code"]
    return code, run.codes[code][0]


def worst(phases):
    """The phase farthest from -90 degrees, with its temperature."""
    return max(phases, key=lambda item: abs(wrap_deg(item[1] - TARGET_DEG)))


def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def write_table(path, title, header, columns, rows, notes=()):
    rows = [[str(field) for field in row] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(columns, *rows)]
    lines = [f"# {title}", *(f"# {line}" for line in header), *(f"# {note}" for note in notes),
             "  ".join(name.ljust(width) for name, width in zip(columns, widths)).rstrip()]
    lines += ["  ".join(field.ljust(width) for field, width in zip(row, widths)).rstrip() for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def view_line(runs):
    cells = {}
    for run in runs:
        for cell, view in run.view.items():
            cells.setdefault(cell, set()).add(view)
    groups = {}
    for cell, views in sorted(cells.items()):
        groups.setdefault(" or ".join(sorted(views)), []).append(cell)
    blocks = "; ".join(f"{view}: {', '.join(names)}" for view, names in groups.items()) or "no run passed"
    return (f"view: Verilog-A model (build/morrow_quad.osdi) in ngspice AC analyses, its parameters from block runs "
            f"at each row's corner and temperature, no mismatch ({blocks})")


def collect(folder, output, corner_names, temperatures, limits=LIMITS):
    folder, output = Path(folder), Path(output)
    corners = read_corners(limits)
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise measure.MeasurementError(f"{limits} has no corner {unknown[0]}")
    runs = {(corner, temperature): read_run(folder, corner, temperature)
            for corner in corner_names for temperature in temperatures}
    passed = [run for run in runs.values() if run.passed]

    output.mkdir(parents=True, exist_ok=True)
    command = (f"made by make records: signoff sim {CONFIG} records --corner CORNER --samples 0 --at temp=TEMP "
               f"for each run, then python3 -m morrow_quad.records collect {folder} {output}")
    header = [command, view_line(passed),
              "corners: " + "; ".join(describe_corner(corners[name]) for name in corner_names)
              + " (the temperature sweep replaces the corner's temperature)"]

    # runs
    write_table(output / "runs.txt", "morrow_quad model records: every run of the records bench", header,
                ["corner", "temp_c", "exit", "result"],
                [[run.corner, f"{run.temperature:g}", "-" if run.exit_code is None else run.exit_code,
                  "passed" if run.passed else run.problem] for run in runs.values()])

    # at each corner's own temperature
    own = [(name, float(corners[name]["temp"])) for name in corner_names]
    own_runs, notes = [], []
    for name, temperature in own:
        run = runs.get((name, temperature))
        if run and run.passed:
            own_runs.append(run)
        else:
            notes.append(f"no table for {name} at {temperature:g} C ({run.status() if run else 'not in the sweep'})")
    write_table(output / "codes.txt", "morrow_quad model records: phase and gain at 5 MHz against trim code", header,
                ["corner", "temp_c", "code", "phase_deg", "gain"],
                [[run.corner, f"{run.temperature:g}", code, f"{phase:.2f}", f"{gain:.4f}"]
                 for run in own_runs for code, (phase, gain) in run.codes.items()], notes)
    write_table(output / "sweep.txt",
                f"morrow_quad model records: phase and gain from {SWEEP_START / 1e6:g} to {SWEEP_STOP / 1e6:g} MHz "
                "at the chosen code", header,
                ["corner", "temp_c", "code", "frequency_mhz", "phase_deg", "gain"],
                [[run.corner, f"{run.temperature:g}", run.figures["code"], f"{frequency / 1e6:.4g}",
                  f"{phase:.2f}", f"{gain:.4f}"] for run in own_runs for frequency, phase, gain in run.sweep], notes)

    # over temperature
    rows = []
    for (corner, temperature), run in runs.items():
        held_code, held = held_phase(runs, corner, temperature)
        figures = run.figures if run.passed else {}
        rows.append([corner, f"{temperature:g}", figures.get("code", "-"), number(figures.get("phase_deg"), 2),
                     number(figures.get("gain"), 4), "-" if held_code is None else held_code, number(held, 2),
                     run.status()])
    write_table(output / "temperature.txt",
                "morrow_quad model records: phase at 5 MHz against temperature, code chosen again and 27 C code held",
                header, ["corner", "temp_c", "code", "phase_deg", "gain", "held_code", "held_phase_deg", "run"], rows)

    # figures at each corner
    rows = []
    for name, temperature in own:
        run = runs.get((name, temperature))
        figures = run.figures if run and run.passed else {}
        chosen = [(t, runs[name, t].figures["phase_deg"]) for t in temperatures if runs[name, t].passed]
        held = [(t, held_phase(runs, name, t)[1]) for t in temperatures]
        complete = len(chosen) == len(temperatures) and all(phase is not None for _, phase in held)
        worst_chosen, worst_held = (worst(chosen), worst(held)) if complete else ((None, None), (None, None))
        rows.append([name, f"{temperature:g}", figures.get("code", "-"), number(figures.get("phase_deg"), 2),
                     number(figures.get("gain_min"), 4), number(figures.get("gain_max"), 4),
                     number(worst_chosen[1], 2), "-" if worst_chosen[0] is None else f"{worst_chosen[0]:g}",
                     number(worst_held[1], 2), "-" if worst_held[0] is None else f"{worst_held[0]:g}",
                     "complete" if complete else "incomplete"])
    write_table(output / "summary.txt", "morrow_quad model records: figures at each corner", header + [
                "code, phase and gain at the corner's own temperature, gain over the sweep; the worst phases are "
                f"the farthest from -90 deg over {', '.join(f'{t:g}' for t in temperatures)} C"],
                ["corner", "temp_c", "code", "phase_deg", "gain_min", "gain_max", "worst_chosen_deg", "at_c",
                 "worst_held_deg", "at_c", "sweep"], rows)

    plot_temperature(output / "temperature.png", runs, corner_names, temperatures)
    plot_sweep(output / "sweep.png", own_runs)
    return list(runs.values())


# pictures

def plot_temperature(path, runs, corner_names, temperatures):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.6, 3.4))
    for index, corner in enumerate(corner_names):
        colour = f"C{index}"
        chosen = [(t, runs[corner, t].figures["phase_deg"]) for t in temperatures if runs[corner, t].passed]
        held = [(t, phase) for t in temperatures for phase in [held_phase(runs, corner, t)[1]] if phase is not None]
        if chosen:
            axes.plot(*zip(*chosen), "o-", color=colour, label=f"{corner}, chosen again")
        if held:
            axes.plot(*zip(*held), "s--", color=colour, label=f"{corner}, 27 C code held")
    axes.axhline(TARGET_DEG, color="grey", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("phase at 5 MHz (deg)")
    axes.set_title("Model, make records", fontsize=10)
    axes.grid(True, alpha=0.3)
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def plot_sweep(path, runs):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, figsize=(5.6, 4.4), sharex=True)
    for run in runs:
        frequency = [point[0] / 1e6 for point in run.sweep]
        label = f"{run.corner}, {run.temperature:g} C, code {run.figures['code']}"
        gain_axes.semilogx(frequency, [point[2] for point in run.sweep], label=label)
        phase_axes.semilogx(frequency, [point[1] for point in run.sweep], label=label)
    gain_axes.set_ylabel("|Iout/Iin|")
    gain_axes.set_title("Model at the chosen code, make records", fontsize=10)
    if runs:
        gain_axes.legend(fontsize=7)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (MHz)")
    phase_axes.set_xticks([0.5, 1, 2, 5, 10, 20], ["0.5", "1", "2", "5", "10", "20"])
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def collect_main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m morrow_quad.records collect")
    parser.add_argument("runs", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    parser.add_argument("--temperatures", required=True, help="temperatures in C, separated by spaces")
    options = parser.parse_args(arguments)
    try:
        temperatures = [float(text) for text in options.temperatures.split()]
        if REFERENCE_TEMPERATURE not in temperatures:
            raise measure.MeasurementError("the temperatures must include 27 C, whose code is held")
        runs = collect(options.runs, options.output, options.corners.split(), temperatures)
    except ValueError as error:
        print(f"records not collected: {error}", file=sys.stderr)
        return 2

    for run in runs:
        if not run.passed:
            print(f"{run.corner} at {run.temperature:g} C failed ({run.status()}): {run.problem}")
    failed = sum(not run.passed for run in runs)
    print(f"{len(runs) - failed} of {len(runs)} runs passed, tables in {options.output}")
    return 1 if failed else 0


# trim over mismatch

MISMATCH_FIGURES = ("code", "code_margin", "phase_deg", "step_max_deg")


def mismatch_table(runs, corner):
    """Per-sample trim figures of one corner's mismatch run in sample order, and the samples that gave
    none, with the reason."""
    folder = Path(runs) / corner / "spec" / "trim"
    samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if not samples:
        raise measure.MeasurementError(f"{folder} holds no mismatch samples")
    table, failed = [], []
    for sample in samples:
        try:
            table.append(read_figures(sample / "command.log", MISMATCH_FIGURES))
        except measure.MeasurementError as problem:
            failed.append((sample.name, str(problem)))
    return table, failed


def mismatch_main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m morrow_quad.records mismatch")
    parser.add_argument("runs", type=Path)
    parser.add_argument("corners", help="corner names, separated by spaces")
    options = parser.parse_args(arguments)
    try:
        results = {corner: mismatch_table(options.runs, corner) for corner in options.corners.split()}
    except measure.MeasurementError as error:
        print(f"mismatch record not collected: {error}", file=sys.stderr)
        return 1
    tables = {corner: table for corner, (table, _) in results.items()}

    print("| corner | samples | code, least to greatest | code mean | code sigma | least margin | "
          "samples at margin 2 or less | phase, least to greatest (deg) | largest step (deg) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, table in tables.items():
        codes = np.array([row["code"] for row in table])
        phases = [row["phase_deg"] for row in table]
        margins = [row["code_margin"] for row in table]
        print(f"| {corner} | {len(table)} | {codes.min():.0f} to {codes.max():.0f} | {codes.mean():.2f} | "
              f"{codes.std(ddof=1) if len(codes) > 1 else 0:.2f} | {min(margins):.0f} | "
              f"{sum(margin <= 2 for margin in margins)} | {min(phases):.2f} to {max(phases):.2f} | "
              f"{max(row['step_max_deg'] for row in table):.2f} |")
    for corner, table in tables.items():
        counts = {}
        for row in table:
            counts[int(row["code"])] = counts.get(int(row["code"]), 0) + 1
        print(f"{corner}: " + ", ".join(f"code {code} in {count}" for code, count in sorted(counts.items())))
    failures = [(corner, name, problem) for corner, (_, failed) in results.items() for name, problem in failed]
    for corner, name, problem in failures:
        print(f"{corner}: {name} gave no figures: {problem}")
    return 1 if failures else 0


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments:
        return bench()
    if arguments[0] == "collect":
        return collect_main(arguments[1:])
    if arguments[0] == "mismatch":
        return mismatch_main(arguments[1:])
    print("usage: python3 -m morrow_quad.records [collect RUNS OUTPUT --corners ... --temperatures ...]"
          " [mismatch RUNS CORNERS]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
