"""Trim search: AC phase at every code, then transients at the best code and its neighbours."""

import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from morrow_quad import measure

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "spice" / "morrow_quad.spice"
SURROUNDINGS = ROOT / "tb" / "surroundings.spice"

FREQUENCY = 5e6
TARGET_DEG = -90.0
BITS = 5
CODES = range(2**BITS)
# Only source stepping is used for the operating point. On the macro it reaches the same solution
# as gmin stepping in about a tenth of the iterations, but a few mismatch samples fall through to
# ngspice's transient fallback. Such a run is repeated once with ngspice's full aids, and a second
# fallback is refused by the log check.
OPTIONS = ".option method=gear reltol=1e-4 noopiter gminsteps=0"
FALLBACK_OPTIONS = ".option method=gear reltol=1e-4"
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# confirming transients
CONFIRM_STOP = 1.5e-6
CONFIRM_PERIODS = 5
# A 1 ns step puts the phase within 0.02 degree of a run with 0.1 ns steps.
TIMESTEP = "1n"

# A log line with any of these makes the run worthless. "Transient op" is how ngspice
# reports an operating point that only converged by its transient fallback.
LOG_PROBLEMS = ("error", "transient op", "timestep too small", "aborted", "no such", "not available",
                "unable to", "cannot", "could not")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        try:
            folder = Path(environment["SIGNOFF_DIR"])
            header = Path(environment["SIGNOFF_HEADER"])
            netlist = Path(environment["SIGNOFF_NETLIST"])
            vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set: run the bench through signoff") from None
        except ValueError:
            raise SimulationError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
        return cls(folder.resolve(), header.resolve(), netlist.resolve(), vdd)


@dataclass(frozen=True)
class SearchResult:
    ac_phases: dict
    confirm_phases: dict
    code: int
    step_max_deg: float
    code_margin: int
    phase_deg: float
    step_min_deg: float
    rising_steps: int

    @classmethod
    def from_phases(cls, ac_phases, confirm_phases):
        if sorted(ac_phases) != list(CODES):
            raise measure.MeasurementError(f"AC phases for codes {sorted(ac_phases)}, not 0 to {CODES[-1]}")
        code = measure.nearest_code(confirm_phases, TARGET_DEG)

        # The phase falls as the code rises; a step that does not fall breaks a binary search on a tester.
        steps = [wrap_deg(ac_phases[low + 1] - ac_phases[low]) for low in CODES[:-1]]
        sizes = [abs(step) for step in steps]
        return cls(dict(ac_phases), dict(confirm_phases), code, max(sizes), min(code, CODES[-1] - code),
                   confirm_phases[code], min(sizes), sum(step >= 0 for step in steps))


def wrap_deg(degrees):
    return 180.0 - (180.0 - degrees) % 360.0


def neighbours(code):
    first = min(max(code - 1, CODES[0]), CODES[-1] - 2)
    return (first, first + 1, first + 2)


def trim_levels(code, vdd):
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES[-1]}")
    return [vdd * (code >> bit & 1) for bit in range(BITS)]


def alter_code(code, vdd):
    return [f"alter vtrim{bit} dc = {level:g}" for bit, level in enumerate(trim_levels(code, vdd))]


def deck(setup, title, circuit, control, surroundings=SURROUNDINGS):
    lines = [f"* {title}"]
    lines += [f'.include "{path}"' for path in (setup.header, setup.netlist, MACRO, surroundings)]
    lines += [*circuit, OPTIONS, "", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set norefvalue", *(f"osdi {folder / name}.osdi" for name in OSDI_MODELS)]
    return "\n".join(lines) + "\n"


def log_problems(text):
    return [line.strip() for line in text.splitlines() if any(word in line.lower() for word in LOG_PROBLEMS)]


def run_ngspice(setup, name, text):
    """One batch run of a deck in the setup's folder; the exit code and the log's path."""
    (setup.folder / ".spiceinit").write_text(spiceinit())
    deck_path = setup.folder / f"{name}.sp"
    log_path = setup.folder / f"{name}.log"
    deck_path.write_text(text)

    # ngspice reads .spiceinit from SPICE_USERINIT_DIR ahead of the working folder,
    # so it is dropped to make the run use the file written above.
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=setup.folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode, log_path


def source_stepping_holds(setup, name, text):
    """A lone operating point of the deck under source stepping alone. Where it fails, every analysis
    of the deck would fail it again and fall back to a transient, which takes minutes in all."""
    probe = text[:text.index(".control")] + ".control\nop\n.endc\n.end\n"
    returncode, log_path = run_ngspice(setup, f"{name}_probe", probe)
    return not returncode and not log_problems(log_path.read_text(errors="replace"))


def simulate(setup, name, text, outputs=()):
    setup.folder.mkdir(parents=True, exist_ok=True)
    if OPTIONS in text and ".control" in text and not source_stepping_holds(setup, name, text):
        text = text.replace(OPTIONS, FALLBACK_OPTIONS)
    for pattern in outputs:
        for stale in setup.folder.glob(pattern):
            stale.unlink()
    returncode, log_path = run_ngspice(setup, name, text)

    # Source stepping alone sometimes misses the operating point, falling back to a transient or
    # failing outright, so any run with problems is repeated once with gmin stepping as well.
    problems = log_problems(log_path.read_text(errors="replace"))
    if problems and OPTIONS in text:
        return simulate(setup, name, text.replace(OPTIONS, FALLBACK_OPTIONS), outputs)
    if returncode or problems:
        reason = problems[0] if problems else f"exit code {returncode}"
        raise SimulationError(f"ngspice failed in {name}: {reason} (see {log_path})")
    return log_path


def read_table(path, names):
    """Columns of a wrdata file whose first column is not time (AC tables, per-code tables)."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise measure.MeasurementError(f"{path} holds no data")
    header = [name.lower() for name in rows[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise measure.MeasurementError(f"{path} has no column {missing[0]} (header: {' '.join(header)})")
    try:
        data = [[float(field) for field in row] for row in rows[1:]]
    except ValueError:
        raise measure.MeasurementError(f"{path} holds something that is not a number") from None
    if any(len(row) != len(header) for row in data) or not all(map(math.isfinite, sum(data, []))):
        raise measure.MeasurementError(f"{path} has a short row or a value that is not finite")
    return {name: [row[header.index(name.lower())] for row in data] for name in names}


# ngspice control script

def search_control(vdd, temperature=None):
    last = CODES[-1]
    lines = ["set wr_singlescale", "set wr_vecnames"]
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")
    lines += ["save i(viin) i(viout)", f"let acphases = vector({len(CODES)})", ""]

    # AC phase at every code
    # Codes are changed with alter alone, which needs no reset, so the netlist is read once and
    # every code and every confirming transient sees the same mismatch sample.
    for code in CODES:
        lines += alter_code(code, vdd)
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let const.acphases[{code}] = 180/pi*ph(i(viout)/i(viin))", ""]

    # phase table
    lines += ["setplot new", f"let code = vector({len(CODES)})", "let phase = const.acphases", "setscale code",
              "wrdata ac_phases.txt phase", ""]

    # nearest code, lowest on a tie
    lines += ["setplot const",
              f"let distance = abs(acphases - ({TARGET_DEG:g}))",
              "let distance = (distance gt 180)*(360 - distance) + (distance le 180)*distance",
              "let chosen = 0",
              "foreach candidate " + " ".join(str(code) for code in CODES[1:]),
              "  if distance[$candidate] < distance[chosen]",
              "    let chosen = $candidate",
              "  end",
              "end",
              "let first = chosen - 1",
              "if first < 0", "  let first = 0", "end",
              f"if first > {last - 2}", f"  let first = {last - 2}", "end", ""]

    # confirming transients
    for offset in range(3):
        lines += ["setplot const", f"let code = first + {offset}", 'set codetext = "$&code"']
        for bit in range(BITS):
            lines += [f"let level = {vdd:g}*(floor(code/{2**bit}) - 2*floor(code/{2**(bit + 1)}))",
                      f"alter vtrim{bit} dc = level"]
        lines += [f"tran {TIMESTEP} {CONFIRM_STOP:g} 0 {TIMESTEP}",
                  "wrdata confirm_{$codetext}.txt i(viin) i(viout)", ""]
    return lines


# search

def parameter_override(name):
    """A surroundings parameter from signoff's --at NAME=..., which lands in the header ahead of the
    surroundings' own default, so it is set again after them."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return []
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
    return [f".param {name}={value:g}"]


def load_override():
    """The next stage's input level, as a fraction of VDD."""
    return parameter_override("load_fraction")


def search(setup, temperature=None):
    circuit = ["VPD pd_drive 0 0", *load_override()]
    title = "morrow_quad trim search" + (f" at {temperature:g} C" if temperature is not None else "")
    simulate(setup, "search", deck(setup, title, circuit, search_control(setup.vdd, temperature)),
             ["ac_phases.txt", "confirm_*.txt"])

    table = read_table(setup.folder / "ac_phases.txt", ["code", "phase"])
    ac_phases = {round(code): phase for code, phase in zip(table["code"], table["phase"])}

    # The codes that ngspice confirmed must be the ones that the AC table gives.
    expected = neighbours(measure.nearest_code(ac_phases, TARGET_DEG))
    found = tuple(sorted(int(path.stem.split("_")[1]) for path in setup.folder.glob("confirm_*.txt")))
    if found != expected:
        raise SimulationError(f"the search confirmed codes {found}, and the AC phases give {expected}")

    confirm_phases = {}
    for code in expected:
        data = measure.read_wrdata(setup.folder / f"confirm_{code}.txt", ["i(viin)", "i(viout)"])
        confirm_phases[code] = measure.phase_deg(data["time"], data["i(viout)"], data["i(viin)"], FREQUENCY,
                                                 CONFIRM_PERIODS, end=CONFIRM_STOP)
    return SearchResult.from_phases(ac_phases, confirm_phases)
