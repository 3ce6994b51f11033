import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
GENERATOR = REPOSITORY / "xschem" / "generate.py"
EXAMPLE = REPOSITORY / "tests" / "cases" / "schematic_example.cir"

CELLS = sorted({path.stem for path in (REPOSITORY / "cells").glob("*.cir")}
               | {path.stem for path in (REPOSITORY / "xschem").glob("*.sch")})

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[afpnumkgt])?[a-z]*$")


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def same_value(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second))


# Reading device lists and netlists

def statements(text):
    lines = []
    for raw in text.splitlines():
        body = raw.split(";", 1)[0].strip()
        if body.startswith("+") and lines:
            lines[-1] += " " + body[1:].strip()
        elif body and not body.startswith("*"):
            lines.append(body)
    return lines


def read_subcircuit(path):
    """Return (name, ports, devices, stray lines) of the one .subckt in a file."""
    name, ports, devices, stray = None, None, {}, []
    for line in statements(Path(path).read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name, ports = tokens[1].lower(), [port.lower() for port in tokens[2:]]
        elif keyword.startswith(".ends"):
            continue
        elif ports is None or keyword[0] not in "xc":
            stray.append(line)
        else:
            positional = [token.lower() for token in tokens[1:] if "=" not in token]
            parameters = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    parameters[key.lower()] = spice_value(value)
            if keyword[0] == "c":
                device = ("capacitor", tuple(positional[:2]), spice_value(positional[2]), parameters)
            else:
                device = (positional[-1], tuple(positional[:-1]), None, parameters)
            devices[keyword] = device
    return name, ports, devices, stray


def compare(device_list, netlist):
    """List every way the netlist differs from the device list."""
    if not Path(netlist).is_file():
        return [f"{netlist} is missing"]
    name, ports, expected, _ = read_subcircuit(device_list)
    got_name, got_ports, got, stray = read_subcircuit(netlist)
    problems = [f"unexpected line {line!r}" for line in stray]
    if got_name != name:
        problems.append(f"subcircuit {got_name}, expected {name}")
    if got_ports != ports:
        problems.append(f"ports {got_ports}, expected {ports}")
    for instance in sorted(set(expected) - set(got)):
        problems.append(f"{instance} missing")
    for instance in sorted(set(got) - set(expected)):
        problems.append(f"{instance} not in the device list")

    for instance in sorted(set(expected) & set(got)):
        model, nets, value, parameters = expected[instance]
        got_model, got_nets, got_value, got_parameters = got[instance]
        if got_model != model:
            problems.append(f"{instance}: model {got_model}, expected {model}")
        if got_nets != nets:
            problems.append(f"{instance}: nets {got_nets}, expected {nets}")
        if value is not None and (got_value is None or not same_value(got_value, value)):
            problems.append(f"{instance}: value {got_value}, expected {value}")
        for key, number in parameters.items():
            if key not in got_parameters or not same_value(got_parameters[key], number):
                problems.append(f"{instance}: {key}={got_parameters.get(key)}, expected {number}")
        for key in set(got_parameters) - set(parameters):
            if key != "m" or got_parameters[key] != 1:
                problems.append(f"{instance}: extra parameter {key}={got_parameters[key]}")
    return problems


# Running the tools

def generate(sources, folder):
    subprocess.run([sys.executable, str(GENERATOR), "-o", str(folder)] + [str(source) for source in sources],
                   check=True, cwd=REPOSITORY)


def make_netlists(schematics, build, home):
    environment = dict(os.environ, HOME=str(home))
    result = subprocess.run(["make", "--no-print-directory", "netlist",
                             f"SCHEMATIC_DIR={schematics}", f"BUILD={build}"],
                            cwd=REPOSITORY, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    schematics = tmp_path_factory.mktemp("schematics")
    build = tmp_path_factory.mktemp("build")
    generate([EXAMPLE], schematics)
    make_netlists(schematics, build, tmp_path_factory.mktemp("home"))
    return schematics / "schematic_example.sch", build / "schematic_example.spice"


@pytest.fixture(scope="module")
def cell_netlists(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    make_netlists(REPOSITORY / "xschem", build, tmp_path_factory.mktemp("home"))
    return build


# Example device list

def test_example_netlist_matches_device_list(example):
    _, netlist = example
    assert compare(EXAMPLE, netlist) == []


def test_example_netlist_is_a_bare_subcircuit(example):
    _, netlist = example
    lines = [line for line in netlist.read_text().splitlines() if line.strip()]
    body = [line for line in lines if not line.startswith("*")]
    assert body[0].startswith(".subckt schematic_example IN OUT BIAS VDD VSS")
    assert body[-1].startswith(".ends")
    assert not any(line.lower() in (".end", ".control") or line[0].lower() in "vie" for line in body)


def test_example_schematic_layout(example):
    schematic, _ = example
    text = schematic.read_text()
    assert text.startswith("v {xschem version=")
    assert "Generated by xschem/generate.py from tests/cases/schematic_example.cir" in text.splitlines()[1]

    ports = re.findall(r"^C \{devices/(\w+)\.sym\} .*\{name=p\d+ lab=(\w+)\}$", text, re.MULTILINE)
    assert ports == [("ipin", "IN"), ("iopin", "OUT"), ("ipin", "BIAS"), ("iopin", "VDD"), ("iopin", "VSS")]

    for heading in ("input pair", "load", "passives", "wire loads"):
        assert f"T {{{heading}}}" in text
    assert "T {weak inversion for gm at 10 uA}" in text
    assert "T {bleed \\{about 2.2 kOhm\\}}" in text

    # every device pin reaches a label through its own wire
    labels = re.findall(r"^C \{devices/lab_pin\.sym\} (\S+) (\S+) .*lab=(\w+)\}$", text, re.MULTILINE)
    wires = re.findall(r"^N \S+ \S+ (\S+) (\S+) \{lab=(\w+)\}$", text, re.MULTILINE)
    assert len(labels) == 2 * 9 + 2 * 5 and sorted(labels) == sorted(wires)


@pytest.mark.parametrize("source", ["device list", "netlist"])
def test_ngspice_reads_example(source, example, tmp_path):
    if not shutil.which("ngspice"):
        pytest.skip("ngspice not installed")
    included = EXAMPLE if source == "device list" else example[1]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    deck = tmp_path / "example.sp"
    deck.write_text(f"""* example {source} in ngspice
.lib {kit}/models/cornerMOSlv.lib mos_tt
.lib {kit}/models/cornerRES.lib res_typ
.lib {kit}/models/cornerCAP.lib cap_typ
.include {included}
VDD vdd 0 1.2
VBIAS bias 0 0.6
VIN in 0 0.6
X1 in out bias vdd 0 schematic_example
.control
op
print v(out)
.endc
.end
""")
    environment = dict(os.environ, PDK="ihp-sg13g2", HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert re.search(r"^v\(out\) = ", output, re.MULTILINE), output
    assert "error" not in output.lower(), output


# Comparison and generator checks

def test_compare_reads_values_not_text(tmp_path):
    netlist = tmp_path / "schematic_example.spice"
    netlist.write_text(EXAMPLE.read_text().replace("w=2u l=0.5u", "w=2e-6 l=500e-9 m=1"))
    assert compare(EXAMPLE, netlist) == []


@pytest.mark.parametrize("old, new", [
    ("XM1 D1 IN TAIL", "XM1 IN D1 TAIL"),
    ("w=4u l=1u ng=4", "w=4u l=1u ng=2"),
    ("b=0", "b=1"),
    ("C1 D1 VSS 3f", "C1 D1 VSS 30f"),
    ("XC1 OUT VSS cap_cmim", "XC1 OUT VSS cap_rfcmim"),
    ("IN OUT BIAS VDD VSS", "OUT IN BIAS VDD VSS"),
    ("XM3 ", "XM4 "),
    ("C2 OUT VSS 2.5f\n", ""),
    (".ends", "VX OUT 0 1\n.end"),
    ("ng=4", "ng=4 m=2"),
])
def test_compare_finds_mismatch(tmp_path, old, new):
    netlist = tmp_path / "schematic_example.spice"
    text = EXAMPLE.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))
    assert compare(EXAMPLE, netlist) != []


def test_compare_finds_missing_netlist(tmp_path):
    assert compare(EXAMPLE, tmp_path / "schematic_example.spice") != []


@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_nmos w=4u", "sg13_hv_nmos w=4u", "not one of"),
    ("w=4u l=1u ng=4", "w=4u l=1u", "needs ng="),
    ("l=1u ng=4", "l=1u ng=4 nf=2", "no parameter nf"),
    ("w=4u l=1u", "w={wn} l=1u", "not a plain number"),
    ("C2 OUT VSS", "C2 out VSS", "differ only in case"),
    ("XMP2 OUT", "XMP1 OUT", "already used"),
    (".ends schematic_example", "", "needs a .subckt"),
])
def test_generator_rejects_bad_device_list(tmp_path, old, new, message):
    text = EXAMPLE.read_text()
    assert old in text
    source = tmp_path / "schematic_example.cir"
    source.write_text(text.replace(old, new, 1))
    result = subprocess.run([sys.executable, str(GENERATOR), "-o", str(tmp_path), str(source)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr


# Leaf cells

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_current(cell, tmp_path):
    source = REPOSITORY / "cells" / f"{cell}.cir"
    committed = REPOSITORY / "xschem" / f"{cell}.sch"
    assert source.is_file(), f"{source} is missing"
    assert committed.is_file(), f"{committed} is missing, run make schematics"
    generate([Path("cells") / source.name], tmp_path)
    assert (tmp_path / committed.name).read_bytes() == committed.read_bytes(), \
        f"{committed} is out of date, run make schematics"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_device_list(cell, cell_netlists):
    source = REPOSITORY / "cells" / f"{cell}.cir"
    assert source.is_file(), f"{source} is missing"
    problems = compare(source, cell_netlists / f"{cell}.spice")
    assert problems == [], "\n".join(problems)
