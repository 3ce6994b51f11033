"""The THD-against-amplitude collector of `make thd_sweep`."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("thd_table", ROOT / "records" / "thd_table.py")
thd_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(thd_table)


def point(runs, corner, amplitude, log):
    folder = runs / corner / "spec" / "thd" / f"{corner}_iamp_{amplitude:g}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner} iamp={amplitude:g}\n.param iamp={amplitude:g}\n")
    if log is not None:
        (folder / "command.log").write_text(log)


def figures(thd, code=13, peak=5.0):
    return f"thd_dbc = {thd}\ncode = {code}\niin_peak_ua = {peak}\niout_peak_ua = {peak * 1.02}\n"


def rows(path):
    return [line.split() for line in path.read_text().splitlines() if line and not line.startswith(("#", "corner"))]


def test_points_in_order(tmp_path):
    runs, output = tmp_path / "runs", tmp_path / "table.txt"
    point(runs, "tt", 5e-6, figures(-83.2, peak=5.01))
    point(runs, "tt", 40e-6, figures(-27.7, peak=40.06))
    point(runs, "fast", 5e-6, figures(-64.0, code=23))
    point(runs, "fast", 40e-6, figures(-34.3, code=23))
    assert thd_table.main([str(runs), "tt fast", "5e-6,40e-6", str(output)]) == 0
    assert [(row[0], row[1], row[2], row[5]) for row in rows(output)] == [
        ("tt", "5", "13", "-83.2"), ("tt", "40", "13", "-27.7"), ("fast", "5", "23", "-64.0"),
        ("fast", "40", "23", "-34.3")]
    assert "# failed: 0 (none)" in output.read_text()


def test_failed_and_missing_points_are_listed(tmp_path):
    runs, output = tmp_path / "runs", tmp_path / "table.txt"
    point(runs, "tt", 5e-6, figures(-83.2))
    point(runs, "tt", 40e-6, "bench thd failed: ngspice failed in thd\n")
    assert thd_table.main([str(runs), "tt slow", "5e-6,40e-6", str(output)]) == 1
    text = output.read_text()
    assert len(rows(output)) == 1
    assert "# failed: 3" in text
    assert "tt 40 uA: bench thd failed" in text
    assert text.count("no run folder") == 2


def test_garbled_figure_is_a_failure(tmp_path):
    runs, output = tmp_path / "runs", tmp_path / "table.txt"
    point(runs, "tt", 5e-6, "thd_dbc = -83.2\ncode = 13\n")
    assert thd_table.main([str(runs), "tt", "5e-6", str(output)]) == 1
    assert "# failed: 1" in output.read_text()
