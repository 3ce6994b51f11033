#!/usr/bin/env python3
"""Draw the xschem schematic of each leaf cell from its device list in cells/."""

import argparse
import functools
import os
import re
import shutil
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
XSCHEM_HEADER = "xschem version=3.4.7 file_version=1.2"

KIT_SYMBOLS = {
    "sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
}
WIRE_LOAD_SYMBOL = "devices/capa.sym"

# Positional fields of a symbol's format that carry a net rather than a value
NET_FIELDS = {"body"}

NET_NAME = re.compile(r"^[A-Za-z0-9_]+$")
NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+))(?:e([+-]?\d+))?(meg|mil|[afpnumkgt])?[a-z]*$", re.IGNORECASE
)
PLAIN_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?$", re.IGNORECASE)
SUFFIXES = {"a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3,
            "k": 3, "meg": 6, "g": 9, "t": 12}

# Layout grid, in xschem units
PORT_X = 80
PORT_PITCH = 40
GROUPS_X = 400
SLOT_WIDTH = 380
SLOT_HEIGHT = 320
SLOTS_PER_ROW = 6
STUB = 40
COMMENT_WIDTH = 44


class CellError(Exception):
    pass


# Kit and xschem symbols

@dataclass
class Symbol:
    reference: str
    pins: list  # (name, x, y) in netlist order
    fields: list  # positional attributes after @pinlist
    parameters: list  # keys written as key=@key
    prefixed: bool
    evaluates: bool
    defaults: dict
    value_expression: str


def library_folders():
    folders = []
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folders.append(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem")
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        binary = shutil.which("xschem") or "/usr/local/bin/xschem"
        share = Path(binary).resolve().parent.parent / "share" / "xschem"
    folders.append(Path(share) / "xschem_library")
    return folders


@functools.cache
def read_symbol(reference):
    for folder in library_folders():
        path = folder / reference
        if path.is_file():
            break
    else:
        raise CellError(f"symbol {reference} not found, check PDK_ROOT and the xschem install")
    text = path.read_text()

    match = re.search(r'(?m)^format="([^"\n]*)"', text)
    if not match:
        raise CellError(f"{path} has no one-line format attribute")
    tokens = match.group(1).split()
    if len(tokens) < 2 or tokens[1] != "@pinlist":
        raise CellError(f"{path}: unexpected format {match.group(1)!r}")
    prefixed = tokens[0] == "@spiceprefix@name"
    fields, parameters = [], []
    for token in tokens[2:]:
        if "=" in token:
            key, value = token.split("=", 1)
            if value != "@" + key:
                raise CellError(f"{path}: unexpected format entry {token!r}")
            parameters.append(key)
        elif parameters or not token.startswith("@"):
            raise CellError(f"{path}: unexpected format entry {token!r}")
        else:
            fields.append(token[1:])

    pins = []
    for line in text.splitlines():
        box = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", line)
        if not box:
            continue
        attributes = dict(re.findall(r"(\w+)=(\S+)", box.group(5)))
        x1, y1, x2, y2 = (float(value) for value in box.group(1, 2, 3, 4))
        order = int(attributes.get("sim_pinnumber", len(pins) + 1))
        pins.append((order, attributes["name"], round((x1 + x2) / 2), round((y1 + y2) / 2)))
    pins.sort(key=lambda pin: pin[0])
    evaluates = "expr_eng(" in text or "tcleval(" in text
    template = re.search(r'(?ms)^template="(.*?)"$', text)
    defaults = dict(re.findall(r"(?m)^(\w+)=(\S+)$", template.group(1))) if template else {}
    expression = re.search(r'value=\\\\"expr_eng\((.*)\)\\\\"', text)
    return Symbol(reference, [pin[1:] for pin in pins], fields, parameters, prefixed, evaluates,
                  defaults, expression.group(1) if expression else "")


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise CellError(f"{text} is not a plain number")
    mantissa, exponent, suffix = match.groups()
    if suffix and suffix.lower() == "mil":
        return float(f"{mantissa}e{exponent or 0}") * 25.4e-6
    exponent = int(exponent or 0) + SUFFIXES.get((suffix or "").lower(), 0)
    return float(f"{mantissa}e{exponent}")


def engineering(number):
    for suffix, exponent in (("G", 9), ("M", 6), ("k", 3), ("", 0), ("m", -3), ("u", -6), ("n", -9)):
        if abs(number) >= 10 ** exponent:
            return f"{number / 10 ** exponent:.4g}{suffix}"
    return f"{number:.4g}"


def evaluate(symbol, parameters):
    """Work out a symbol's expr_eng() value text, which xschem before 3.4.8 shows unevaluated."""
    values = {key: spice_number(value) for key, value in symbol.defaults.items() if NUMBER.match(value)}
    values.update((key, spice_number(value)) for key, value in parameters.items())
    expression = re.sub(r"@(\w+)", lambda match: repr(values[match.group(1)]), symbol.value_expression)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise CellError(f"cannot evaluate the value of {symbol.reference}")
    return engineering(eval(expression, {"__builtins__": {}}))


# Device list parsing

@dataclass
class Device:
    name: str
    symbol: Symbol
    nets: list  # one per symbol pin, in pin order
    fields: dict
    parameters: dict
    comment: str
    line: int

    @property
    def schematic_name(self):
        return self.name[1:] if self.symbol.prefixed else self.name

    @property
    def all_nets(self):
        return self.nets + [self.fields[key] for key in self.symbol.fields if key in NET_FIELDS]


@dataclass
class Group:
    heading: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    source: str
    title: list
    ports: list
    groups: list


def logical_lines(text):
    """Join continuation lines and split off each ';' comment."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.strip().startswith("*"):
            lines.append((number, raw.strip(), ""))
            continue
        body, _, comment = raw.partition(";")
        body, comment = body.strip(), comment.strip()
        if body.startswith("+"):
            if not lines or lines[-1][1].startswith("*") or not lines[-1][1]:
                raise CellError(f"line {number}: continuation without a line to continue")
            previous = lines[-1]
            joined = " ".join(part for part in (previous[2], comment) if part)
            lines[-1] = (previous[0], previous[1] + " " + body[1:].strip(), joined)
        else:
            lines.append((number, body, comment))
    return lines


def heading_text(body):
    return body.lstrip("*").strip()


def parse_device(number, body, comment, symbols):
    tokens = body.split()
    name = tokens[0]
    kind = name[0].upper()
    if kind == "C":
        symbol = symbols[WIRE_LOAD_SYMBOL]
    elif kind == "X":
        model = [token for token in tokens if "=" not in token][-1]
        if model.lower() not in KIT_SYMBOLS:
            raise CellError(f"line {number}: {name} uses {model}, not one of {', '.join(KIT_SYMBOLS)}")
        symbol = symbols[KIT_SYMBOLS[model.lower()]]
    else:
        raise CellError(f"line {number}: {name} is not an X subcircuit device or a C wire load")
    if symbol.prefixed and len(name) < 2:
        raise CellError(f"line {number}: instance name {name} is too short")

    positional = [token for token in tokens[1:] if "=" not in token]
    keyed = [token for token in tokens[1:] if "=" in token]
    if tokens[1:len(positional) + 1] != positional:
        raise CellError(f"line {number}: nets and model must come before the parameters")
    expected = len(symbol.pins) + len(symbol.fields)
    if len(positional) != expected:
        raise CellError(f"line {number}: {name} needs {expected} nets and fields, got {len(positional)}")

    nets = positional[:len(symbol.pins)]
    fields = dict(zip(symbol.fields, positional[len(symbol.pins):]))
    for key, value in fields.items():
        if key == "model" and value.lower() != Path(symbol.reference).stem:
            raise CellError(f"line {number}: model {value} does not match {symbol.reference}")
        if key == "value" and not NUMBER.match(value):
            raise CellError(f"line {number}: {value} is not a plain number")
    for net in nets + [fields[key] for key in fields if key in NET_FIELDS]:
        if not NET_NAME.match(net):
            raise CellError(f"line {number}: net name {net!r} is not letters, digits and underscores")

    parameters = {}
    for token in keyed:
        key, value = token.split("=", 1)
        key = key.lower()
        if key not in symbol.parameters:
            raise CellError(f"line {number}: {symbol.reference} has no parameter {key}")
        if key in parameters:
            raise CellError(f"line {number}: parameter {key} given twice")
        if not NUMBER.match(value):
            raise CellError(f"line {number}: {key}={value} is not a plain number")
        parameters[key] = value
    # The symbol defaults differ from the model defaults, so every size is given.
    missing = [key for key in symbol.parameters if key != "m" and key not in parameters]
    if missing:
        raise CellError(f"line {number}: {name} needs {', '.join(key + '=' for key in missing)}")

    return Device(name, symbol, nets, fields, parameters, comment, number)


def parse_cell(path, label=None):
    symbols = {reference: read_symbol(reference)
               for reference in list(KIT_SYMBOLS.values()) + [WIRE_LOAD_SYMBOL]}
    title, ports, groups = [], None, []
    name = None
    ended = False

    try:
        for number, body, comment in logical_lines(Path(path).read_text()):
            lowered = body.lower()
            if not body:
                continue
            if body.startswith("*"):
                text = heading_text(body)
                if ports is None:
                    if text:
                        title.append(text)
                elif not ended and text:
                    if not groups or groups[-1].devices:
                        groups.append(Group())
                    groups[-1].heading.append(text)
                continue
            if ended:
                raise CellError(f"line {number}: only comments may follow .ends")
            if lowered.startswith(".subckt"):
                if ports is not None:
                    raise CellError(f"line {number}: one .subckt per file")
                tokens = body.split()
                if len(tokens) < 2:
                    raise CellError(f"line {number}: .subckt without a name")
                name, ports = tokens[1], tokens[2:]
                for port in ports:
                    if not NET_NAME.match(port):
                        raise CellError(f"line {number}: port {port!r} is not a plain net name")
                continue
            if ports is None:
                raise CellError(f"line {number}: expected .subckt")
            if lowered.startswith(".ends"):
                tokens = body.split()
                if len(tokens) > 1 and tokens[1] != name:
                    raise CellError(f"line {number}: .ends {tokens[1]} closes .subckt {name}")
                ended = True
                continue
            if body.startswith("."):
                raise CellError(f"line {number}: {body.split()[0]} is not supported in a device list")
            if not groups:
                groups.append(Group())
            groups[-1].devices.append(parse_device(number, body, comment, symbols))
    except CellError as error:
        raise CellError(f"{path}: {error}") from None

    if ports is None or not ended:
        raise CellError(f"{path}: needs a .subckt ... .ends block")
    if name != Path(path).stem:
        raise CellError(f"{path}: .subckt {name} must match the file name")
    cell = Cell(name, label or str(path), title, ports,
                [group for group in groups if group.devices])
    check_cell(cell, path)
    return cell


def check_cell(cell, path):
    lowered_ports = [port.lower() for port in cell.ports]
    duplicates = sorted({port for port in lowered_ports if lowered_ports.count(port) > 1})
    if duplicates:
        raise CellError(f"{path}: port listed twice: {', '.join(duplicates)}")

    devices = [device for group in cell.groups for device in group.devices]
    seen = {}
    for device in devices:
        key = device.name.lower()
        if key in seen:
            raise CellError(f"{path}: line {device.line}: {device.name} already used on line {seen[key]}")
        seen[key] = device.line

    # SPICE ignores case in net names but xschem does not.
    spellings = {}
    for net in cell.ports + [net for device in devices for net in device.all_nets]:
        spellings.setdefault(net.lower(), set()).add(net)
    clashes = [" and ".join(sorted(names)) for names in spellings.values() if len(names) > 1]
    if clashes:
        raise CellError(f"{path}: net names differ only in case: {'; '.join(clashes)}")


# Schematic drawing

def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def port_symbol(port, devices):
    # A port that reaches only gates is drawn as an input and every other port as inout. A
    # drain-only port can be a current input (IREF) as well as an output, so no opin is guessed.
    roles = set()
    for device in devices:
        if device.symbol.reference in (WIRE_LOAD_SYMBOL, KIT_SYMBOLS["cap_cmim"]):
            continue
        for (pin, _, _), net in zip(device.symbol.pins, device.nets):
            if net == port:
                roles.add(pin == "G")
        if port in device.all_nets[len(device.nets):]:
            roles.add(False)
    return "devices/ipin.sym" if roles == {True} else "devices/iopin.sym"


class Sheet:
    def __init__(self):
        self.wires, self.texts, self.components = [], [], []
        self.labels = 0

    def text(self, text, x, y, size, layer=None):
        attributes = f"layer={layer}" if layer is not None else ""
        self.texts.append(f"T {{{escape(text)}}} {x} {y} 0 0 {size} {size} {{{attributes}}}")

    def component(self, reference, x, y, attributes, flip=0):
        self.components.append(f"C {{{reference}}} {x} {y} 0 {flip} {{{attributes}}}")

    def pin_label(self, net, x, y, dx, dy):
        # Right-hand stubs run past the parameter texts the kit draws there.
        length = 2 * STUB if dx > 0 else STUB
        end_x, end_y = x + dx * length, y + dy * length
        self.wires.append(f"N {x} {y} {end_x} {end_y} {{lab={net}}}")
        self.labels += 1
        flip = 0 if dx < 0 else 1
        self.component("devices/lab_pin.sym", end_x, end_y, f"name=l{self.labels} sig_type=std_logic lab={net}", flip)

    def device(self, device, x, y):
        attributes = [f"name={device.schematic_name}"]
        for key, value in device.parameters.items():
            # The resistor and MIM symbols evaluate their value texts in Tcl, which reads no SPICE suffixes.
            if device.symbol.evaluates and not PLAIN_NUMBER.match(value):
                value = repr(spice_number(value))
            attributes.append(f"{key}={value}")
        attributes += [f"{key}={device.fields[key]}" for key in device.symbol.fields]
        if device.symbol.value_expression:
            attributes.append(f"value={evaluate(device.symbol, device.parameters)}")
        if device.symbol.prefixed:
            attributes.append("spiceprefix=X")
        self.component(device.symbol.reference, x, y, "\n".join(attributes))

        for (_, pin_x, pin_y), net in zip(device.symbol.pins, device.nets):
            if abs(pin_x) > abs(pin_y):
                self.pin_label(net, x + pin_x, y + pin_y, 1 if pin_x > 0 else -1, 0)
            else:
                self.pin_label(net, x + pin_x, y + pin_y, 0, 1 if pin_y > 0 else -1)

        if device.comment:
            lines = textwrap.wrap(device.comment, COMMENT_WIDTH)
            self.text("\n".join(lines), x - 60, y + 100, 0.25, layer=8)

    def render(self, header):
        lines = [f"v {{{XSCHEM_HEADER}", f"* {header}", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        return "\n".join(lines + self.texts + self.wires + self.components) + "\n"


def draw(cell):
    sheet = Sheet()
    devices = [device for group in cell.groups for device in group.devices]
    generated = f"Generated by xschem/generate.py from {cell.source}, do not edit."

    top = 0
    if cell.title:
        sheet.text(cell.title[0], 0, top, 0.6)
        top += 50
    sheet.text(generated, 0, top, 0.3, layer=8)
    top += 40
    if cell.title[1:]:
        sheet.text("\n".join(cell.title[1:]), 0, top, 0.3)
        top += 30 * len(cell.title[1:]) + 10
    top += 60

    # ports, in .subckt order
    sheet.text("Ports", 0, top, 0.4)
    for index, port in enumerate(cell.ports):
        y = top + 80 + index * PORT_PITCH
        sheet.component(port_symbol(port, devices), PORT_X, y, f"name=p{index + 1} lab={port}")

    # device groups
    y = top
    for group in cell.groups:
        if group.heading:
            sheet.text("\n".join(group.heading), GROUPS_X, y, 0.4)
            y += 40 * len(group.heading)
        for index, device in enumerate(group.devices):
            column, row = index % SLOTS_PER_ROW, index // SLOTS_PER_ROW
            sheet.device(device, GROUPS_X + 100 + column * SLOT_WIDTH, y + 120 + row * SLOT_HEIGHT)
        rows = (len(group.devices) + SLOTS_PER_ROW - 1) // SLOTS_PER_ROW
        y += rows * SLOT_HEIGHT + 20

    return sheet.render(generated)


def source_label(path):
    resolved = Path(path).resolve()
    try:
        return str(resolved.relative_to(REPOSITORY))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="device lists (default: cells/*.cir)")
    parser.add_argument("-o", "--output-dir", default=str(REPOSITORY / "xschem"))
    arguments = parser.parse_args()

    paths = arguments.cells or sorted(str(path) for path in (REPOSITORY / "cells").glob("*.cir"))
    if not paths:
        print("generate.py: no device lists found", file=sys.stderr)
        return 1
    output = Path(arguments.output_dir)
    output.mkdir(parents=True, exist_ok=True)

    failed = False
    for path in paths:
        try:
            cell = parse_cell(path, source_label(path))
        except CellError as error:
            print(f"generate.py: {error}", file=sys.stderr)
            failed = True
            continue
        (output / f"{cell.name}.sch").write_text(draw(cell))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
