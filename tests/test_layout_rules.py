import subprocess
import sys

import klayout.db as db
import pytest

from morrow_quad.layout_rules import kit_layers

LINE_WIDTH = 0.5
RUN = 2.0


def write_gds(path, shapes):
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for name, left, bottom, right, top in shapes:
        index = layout.layer(*layers[name])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def figures(path, *options):
    result = subprocess.run([sys.executable, "-m", "morrow_quad.layout_rules", str(path), *options],
                            capture_output=True, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: int(value) for name, value in values.items()}


def transistor_and_tie(distance):
    # an N+ area of 2 x 2 um and a P+ tie, facing edges apart by the given distance
    return [
        ("Activ", 0, 0, 2, 2),
        ("Activ", 2 + distance, 0, 3 + distance, 2),
        ("pSD", 2 + distance - 0.2, -0.2, 3.2 + distance, 2.2),
    ]


def metal2_pair(space):
    return [
        ("Metal2", 0, 0, RUN, LINE_WIDTH),
        ("Metal2", 0, LINE_WIDTH + space, RUN, 2 * LINE_WIDTH + space),
    ]


@pytest.mark.parametrize("distance, violations", [(25, 1), (15, 0)])
def test_tie_distance(tmp_path, distance, violations):
    code, found = figures(write_gds(tmp_path / "tie.gds", transistor_and_tie(distance)))
    assert code == 0
    assert found == {"lub_violations": violations, "wide_metal_violations": 0}


@pytest.mark.parametrize("space, violations", [(0.20, 1), (0.30, 0)])
def test_wide_metal2(tmp_path, space, violations):
    code, found = figures(write_gds(tmp_path / "metal.gds", metal2_pair(space)))
    assert code == 0
    assert found == {"lub_violations": 0, "wide_metal_violations": violations}


def test_missing_gds(tmp_path):
    assert figures(tmp_path / "absent.gds") == (1, {})


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    assert figures(path) == (1, {})


def test_unlabelled_port(tmp_path):
    path = write_gds(tmp_path / "block.gds", metal2_pair(0.30))
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt block A VSS\n.ends\n")
    assert figures(path, "--netlist", str(netlist)) == (1, {})
