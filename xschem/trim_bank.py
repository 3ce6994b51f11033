#!/usr/bin/env python3
"""Types out xschem/trim_bank.sch, the regular array of the 5-bit rppd trim bank."""

import sys
from pathlib import Path

# unit segment and fixed part, all 4 um wide
UNIT = {"w": "4u", "l": "1.8u"}
FIXED = {"w": "4u", "l": "28.2u"}

# transmission gate widths in um, LSB first: scaled with bit weight so carries stay exact
NMOS_WIDTH = [192, 96, 48, 24, 12]
PMOS_WIDTH = [32, 16, 8, 4, 2]

PITCH = 240


def microns(text):
    return float(text.rstrip("u"))


def nominal_ohm(size):
    """Typical rppd resistance: 260 Ohm per square plus the contact term, as the kit's symbol computes it."""
    width = microns(size["w"]) + 0.006
    return 70.0 / microns(size["w"]) + 260.0 * microns(size["l"]) / width
CHAIN_Y = 0
GATE_Y = -200
INVERTER_Y = -480
VDD_Y = -620
VSS_Y = -340


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def symbol(self, symbol, x, y, rotation, attributes):
        body = "\n".join(f"{key}={value}" for key, value in attributes.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} 0 {{{body}}}")

    def pin(self, kind, name, x, y, flip=0):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name=p_{name} lab={name}}}")

    def label(self, name, x, y, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={name}}}")

    def resistor(self, name, left, size):
        # Rotation 3 puts the P pin (first in the netlist) on the left.
        self.symbol("sg13g2_pr/rppd.sym", left + 30, CHAIN_Y, 3,
                    {"name": name, **size, "b": 0, "body": "VSS", "model": "rppd",
                     "value": f"{nominal_ohm(size):.0f}", "spiceprefix": "X"})

    def mos(self, kind, name, x, y, rotation, width, length="0.13u"):
        fingers = max(1, width // 4)
        self.symbol(f"sg13g2_pr/sg13_lv_{kind}.sym", x, y, rotation,
                    {"name": name, "w": f"{width}u", "l": length, "ng": fingers,
                     "model": f"sg13_lv_{kind}", "spiceprefix": "X"})


def draw():
    sheet = Sheet()
    segments = [(bit, 2**bit) for bit in range(4, -1, -1)]
    units = 2 + sum(count for _, count in segments)
    right_end = 100 + units * PITCH

    # ports in subcircuit order
    sheet.pin("iopin", "A", 40, CHAIN_Y, 1)
    sheet.pin("iopin", "B", right_end + 60, CHAIN_Y)
    pin_slots = {}
    for bit in range(5):
        pin_slots[bit] = len(sheet.lines)
        sheet.lines.append(None)
    sheet.pin("iopin", "VDD", 40, VDD_Y, 1)
    sheet.pin("iopin", "VSS", 40, VSS_Y, 1)
    sheet.wire(40, VDD_Y, right_end, VDD_Y)
    sheet.wire(40, VSS_Y, right_end, VSS_Y)

    sheet.text("trim_bank: 5-bit binary rppd trim of R, switched segments at the X2 end", 40, -900, 0.5)
    sheet.text("Typed out by xschem/trim_bank.py from its size tables: edit the script, not this file.",
               40, -840, 0.3)

    # fixed part at the node A end
    x = 100
    sheet.wire(40, CHAIN_Y, x, CHAIN_Y)
    for index in (1, 2):
        sheet.resistor(f"RF{index}", x, FIXED)
        sheet.wire(x + 60, CHAIN_Y, x + PITCH, CHAIN_Y)
        x += PITCH
    sheet.text("fixed part in two halves, 3.7 kOhm, a little\nunder the switched units so that the span\nwith the on gates stays near 2:1", 120, 60)

    # switched segments, MSB next to the fixed part so the widest gate sits where the swing is least
    for bit, count in segments:
        left = x
        for index in range(count):
            sheet.resistor(f"R{bit}_{index}", x, UNIT)
            sheet.wire(x + 60, CHAIN_Y, x + PITCH, CHAIN_Y)
            x += PITCH
        right = x
        sheet.text(f"bit {bit}: {count} unit{'s' if count > 1 else ''} of about 134 Ohm", left + 10, 60)

        # transmission gate across the segment, NMOS and PMOS channels side by side
        center = left + 40
        sheet.mos("nmos", f"MN{bit}", center, GATE_Y, 0, NMOS_WIDTH[bit])
        sheet.mos("pmos", f"MP{bit}", center + 200, GATE_Y, 2, PMOS_WIDTH[bit])
        sheet.wire(center + 20, GATE_Y - 30, center + 180, GATE_Y - 30)
        sheet.wire(center + 20, GATE_Y + 30, center + 180, GATE_Y + 30)
        sheet.wire(center + 20, GATE_Y - 30, left, GATE_Y - 30)
        sheet.wire(left, GATE_Y - 30, left, CHAIN_Y)
        sheet.wire(center + 180, GATE_Y + 30, right, GATE_Y + 30)
        sheet.wire(right, GATE_Y + 30, right, CHAIN_Y)
        sheet.wire(center + 20, GATE_Y, center + 70, GATE_Y)
        sheet.wire(center + 180, GATE_Y, center + 130, GATE_Y)
        sheet.label("VSS", center + 70, GATE_Y, 1)
        sheet.label("VDD", center + 130, GATE_Y)
        sheet.label(f"TRIMB{bit}", center - 20, GATE_Y)
        sheet.label(f"TRIM{bit}", center + 220, GATE_Y, 1)
        sheet.text("on near 6% of the segment at tt\nand 16% at the slow corner", center + 250, GATE_Y - 20)

        # bit inverter, a high bit opens the NMOS side
        sheet.mos("pmos", f"MIP{bit}", center, INVERTER_Y - 40, 0, 2)
        sheet.mos("nmos", f"MIN{bit}", center, INVERTER_Y + 40, 0, 1)
        sheet.wire(center + 20, INVERTER_Y - 70, center + 20, VDD_Y)
        sheet.wire(center + 20, INVERTER_Y - 40, center + 20, INVERTER_Y - 70)
        sheet.wire(center + 20, INVERTER_Y + 70, center + 20, VSS_Y)
        sheet.wire(center + 20, INVERTER_Y + 40, center + 20, INVERTER_Y + 70)
        sheet.wire(center + 20, INVERTER_Y - 10, center + 20, INVERTER_Y)
        sheet.wire(center + 20, INVERTER_Y, center + 20, INVERTER_Y + 10)
        sheet.wire(center + 20, INVERTER_Y, center + 70, INVERTER_Y)
        sheet.label(f"TRIMB{bit}", center + 70, INVERTER_Y, 1)
        sheet.wire(center - 20, INVERTER_Y - 40, center - 20, INVERTER_Y)
        sheet.wire(center - 20, INVERTER_Y, center - 20, INVERTER_Y + 40)
        sheet.wire(center - 20, INVERTER_Y, center - 60, INVERTER_Y)
        sheet.lines[pin_slots[bit]] = (f"C {{devices/ipin.sym}} {center - 60} {INVERTER_Y} 0 0 "
                                       f"{{name=p_TRIM{bit} lab=TRIM{bit}}}")
        sheet.text("static logic", center + 40, INVERTER_Y - 110)

    sheet.wire(x, CHAIN_Y, right_end + 60, CHAIN_Y)
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("trim_bank.sch")
    target.write_text(draw())


if __name__ == "__main__":
    main()
