"""Own check of two SG13G2 rules on a drawn block's GDS: latch-up tie distance (LU.b) and wide-metal spacing."""

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_DISTANCE = 20.0

# layer, wider than, parallel run above, least space (um)
WIDE_METAL = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(f"Metal{number}", 0.39, 1.0, 0.24) for number in range(2, 6)],
    *[(f"Metal{number}", 10.0, 10.0, 0.6) for number in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def kit_layers():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"cannot read the kit's layer properties {path}: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and name.endswith(".drawing") and source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name.removesuffix(".drawing")] = (int(layer), int(datatype))
    return layers


class Block:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path}: not a readable layout: {error}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.layers = kit_layers()

    def check_ports(self, netlist):
        """The top cell must be a subcircuit of the netlist, with every port labelled."""
        try:
            text = Path(netlist).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LayoutError(f"cannot read {netlist}: {error}") from None
        text = re.sub(r"\n\+", " ", text)
        name = self.top.name
        found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\b(.*)$", text)
        if not found:
            raise LayoutError(f"{netlist} has no subcircuit {name}")
        labels = {shape.text_string for index in self.layout.layer_indexes()
                  for shape in self.top.shapes(index).each(db.Shapes.STexts)}
        missing = [port for port in found[1].split() if "=" not in port and port not in labels]
        if missing:
            raise LayoutError(f"{name} has no label for port {' '.join(missing)} in its top cell")

    def region(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def where(self, box):
        center = box.center()
        return f"({center.x * self.layout.dbu:.2f}, {center.y * self.layout.dbu:.2f}) um"


def far_from_ties(block):
    # N+ is every active area without pSD, as in the kit's own deck, because nSD is seldom drawn.
    outside_wells = block.region("Activ") - block.region("NWell")
    implant = block.region("pSD")
    ties = outside_wells & implant
    reach = block.dbu(TIE_DISTANCE)
    # A polygon inside the circle keeps the reach on the safe side at the corners.
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 64)
    near = ties.minkowski_sum(circle).merged()
    return list((outside_wells - implant - near).merged().each())


def wide_metal_spacing(block):
    found = []
    for name in dict.fromkeys(rule[0] for rule in WIDE_METAL):
        metal = block.region(name)
        marks = db.Region()
        for layer, width, run, space in WIDE_METAL:
            if layer != name:
                continue
            half = block.dbu(width / 2)
            wide = metal.sized(-half).sized(half)
            # Turn shielding off, because the wide part's edges lie on the metal's own and would hide it.
            pairs = metal.separation_check(wide, block.dbu(space), False, db.Metrics.Euclidian,
                                           None, block.dbu(run) + 1, None, False)
            marks += pairs.polygons(1)
        found += [(name, polygon) for polygon in marks.merged().each()]
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m morrow_quad.layout_rules")
    parser.add_argument("gds", help="build/layout/CELL.gds")
    parser.add_argument("--netlist", help="a netlist whose subcircuit CELL the GDS must be")
    arguments = parser.parse_args(argv)
    try:
        block = Block(arguments.gds)
        if arguments.netlist:
            block.check_ports(arguments.netlist)
        latchup = far_from_ties(block)
        spacing = wide_metal_spacing(block)
    except LayoutError as error:
        sys.exit(f"layout_rules: {error}")

    for polygon in latchup:
        print(f"LU.b: N+ area farther than {TIE_DISTANCE:g} um from a tie at {block.where(polygon.bbox())}")
    for name, polygon in spacing:
        print(f"wide metal: {name} space at {block.where(polygon.bbox())}")
    print(f"lub_violations = {len(latchup)}")
    print(f"wide_metal_violations = {len(spacing)}")


if __name__ == "__main__":
    main(sys.argv[1:])
