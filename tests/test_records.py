import math

import pytest

from morrow_quad import records
from morrow_quad.measure import MeasurementError
from morrow_quad.search import CODES

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 10e-6}
"""


def code_phase(code):
    return -72.0 - 1.4 * code


def write_codes(path, codes=CODES):
    lines = [" code            phase           gain"]
    lines += [f" {code:.8e} {code_phase(code):.8e} {1.006:.8e}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(path, start=0.5e6, stop=20e6, points=9):
    ratio = (stop / start) ** (1 / (points - 1))
    frequencies = [start * ratio**index for index in range(points - 1)] + [stop]
    lines = [" frequency       phase           gain"]
    lines += [f" {frequency:.8e} {-2 * math.degrees(math.atan(frequency / 5e6)):.8e} {1.006:.8e}"
              for frequency in frequencies]
    path.write_text("\n".join(lines) + "\n")


def write_figures(path, temperature, code=13):
    figures = {"temp_c": temperature, "code": code, "phase_deg": code_phase(code), "gain": 1.006,
               "step_max_deg": 1.4, "gain_min": 1.006, "gain_max": 1.006, "resistance_fit_pct": 0.07}
    path.write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))


def write_run(runs, corner, temperature, exit_code=0, garble=False):
    name = f"{corner}.{temperature:g}"
    output = "bench records failed: ngspice failed in blocks: timestep too small" if exit_code else "records: code=13"
    log = f"{output}\nexit {exit_code} {corner} {temperature:g}\n"
    (runs / f"{name}.log").write_text(log)
    if exit_code:
        return
    folder = runs / name / "spec" / "records" / f"{corner}_temp_{temperature:.1f}"
    folder.mkdir(parents=True)
    write_codes(folder / records.CODES_TABLE)
    write_sweep(folder / records.SWEEP_TABLE)
    write_figures(folder / records.FIGURES_FILE, temperature)
    if garble:
        (folder / records.CODES_TABLE).write_text(" code phase gain\n 0 nan 1\n")
    netlists = runs / name / "netlists"
    netlists.mkdir()
    (netlists / "ccii_do.spice").write_text("")
    (netlists / "quad_bias.schematic.spice").write_text("")


# tables of one run

def test_code_table_is_read(tmp_path):
    write_codes(tmp_path / "codes.txt")
    codes = records.read_codes(tmp_path / "codes.txt")
    assert sorted(codes) == list(CODES)
    assert codes[13] == pytest.approx((code_phase(13), 1.006))


def test_code_table_with_a_code_missing_fails(tmp_path):
    write_codes(tmp_path / "codes.txt", codes=range(31))
    with pytest.raises(MeasurementError, match="codes"):
        records.read_codes(tmp_path / "codes.txt")


def test_sweep_is_read(tmp_path):
    write_sweep(tmp_path / "sweep.txt")
    sweep = records.read_sweep(tmp_path / "sweep.txt")
    assert sweep[0][0] == pytest.approx(0.5e6) and sweep[-1][0] == pytest.approx(20e6)
    assert sweep[-1][1] == pytest.approx(-2 * math.degrees(math.atan(4)))


def test_sweep_over_another_range_fails(tmp_path):
    write_sweep(tmp_path / "sweep.txt", stop=10e6)
    with pytest.raises(MeasurementError, match="not 500000 to 2e"):
        records.read_sweep(tmp_path / "sweep.txt")


def test_figures_are_read(tmp_path):
    write_figures(tmp_path / "figures.txt", -40)
    figures = records.read_figures(tmp_path / "figures.txt")
    assert figures["code"] == 13 and isinstance(figures["code"], int)
    assert figures["temp_c"] == -40
    assert figures["phase_deg"] == pytest.approx(code_phase(13))


@pytest.mark.parametrize("text, problem", [("code = 13\n", "no figure"), ("code = thirteen\n", "not a figure"),
                                           ("code: 13\n", "not a figure"), ("code = nan\n", "not a figure")])
def test_garbled_figures_fail(tmp_path, text, problem):
    (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(MeasurementError, match=problem):
        records.read_figures(tmp_path / "figures.txt")


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        records.read_figures(tmp_path / "figures.txt")


# logs

def test_log_gives_exit_code_and_reason(tmp_path):
    runs = tmp_path
    write_run(runs, "tt", -40, exit_code=1)
    assert records.read_log(runs / "tt.-40.log", "tt", -40) == (
        1, "bench records failed: ngspice failed in blocks: timestep too small")
    write_run(runs, "tt", 27)
    assert records.read_log(runs / "tt.27.log", "tt", 27) == (0, "")


def test_log_without_exit_line_or_missing_has_no_exit_code(tmp_path):
    (tmp_path / "tt.27.log").write_text("records tt: code=13\n")
    assert records.read_log(tmp_path / "tt.27.log", "tt", 27)[0] is None
    assert records.read_log(tmp_path / "tt.85.log", "tt", 85) == (None, "no log, the run did not start")


# collection

def test_collect_lists_failed_runs(tmp_path):
    runs, output = tmp_path / "runs", tmp_path / "out"
    runs.mkdir()
    (tmp_path / "limits.toml").write_text(LIMITS)
    write_run(runs, "tt", 27)
    write_run(runs, "tt", 85)
    write_run(runs, "tt", -40, exit_code=3)
    write_run(runs, "tt", 0, garble=True)

    collected = records.collect(runs, output, ["tt"], [-40.0, 0.0, 27.0, 85.0], limits=tmp_path / "limits.toml")
    assert [run.status() for run in collected] == ["exit 3", "exit 0, unread", "passed", "passed"]

    table = (output / "runs.txt").read_text().splitlines()
    assert table[0].startswith("# morrow_quad model records")
    assert any(line.startswith("# made by make records") for line in table)
    rows = [line.split(None, 3) for line in table if not line.startswith("#")][1:]
    assert [row[:3] for row in rows] == [["tt", "-40", "3"], ["tt", "0", "0"], ["tt", "27", "0"], ["tt", "85", "0"]]
    assert "timestep too small" in rows[0][3] and "not finite" in rows[1][3]

    temperature = [line.split() for line in (output / "temperature.txt").read_text().splitlines()
                   if not line.startswith("#")]
    assert temperature[1] == ["tt", "-40", "-", "-", "-", "-", "-", "exit", "3"]
    assert temperature[4][:7] == ["tt", "85", "13", "-90.20", "1.0060", "13", "-90.20"]

    summary = [line.split() for line in (output / "summary.txt").read_text().splitlines() if not line.startswith("#")]
    assert summary[1][:4] == ["tt", "27", "13", "-90.20"] and summary[1][-1] == "incomplete"
    assert len([line for line in (output / "codes.txt").read_text().splitlines() if not line.startswith("#")]) == 33
    assert (output / "temperature.png").stat().st_size > 0 and (output / "sweep.png").stat().st_size > 0


def test_collect_command_fails_on_a_failed_run(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_run(runs, "tt", 27, exit_code=1)
    code = records.main(["collect", str(runs), str(tmp_path / "out"), "--corners", "tt", "--temperatures", "27"])
    assert code == 1
    assert "exit" in (tmp_path / "out" / "runs.txt").read_text()


def test_collect_refuses_an_unknown_corner(tmp_path):
    code = records.main(["collect", str(tmp_path), str(tmp_path / "out"), "--corners", "nocorner",
                         "--temperatures", "27"])
    assert code == 2


# trim over mismatch

def write_sample(root, corner, index, text):
    folder = root / corner / "spec" / "trim" / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_mismatch_table_reads_every_sample_in_order(tmp_path):
    for index, code in ((10, 7), (2, 5)):
        write_sample(tmp_path, "slow", index,
                     f"phase_deg = -89.6\nstep_max_deg = 1.69\ncode_margin = {code}\ncode = {code}\n")
    table, failed = records.mismatch_table(tmp_path, "slow")
    assert [row["code"] for row in table] == [5, 7] and not failed


def test_mismatch_table_lists_a_sample_without_its_code(tmp_path):
    write_sample(tmp_path, "fast", 1, "phase_deg = -89.6\nstep_max_deg = 1.69\ncode_margin = 6\n")
    table, failed = records.mismatch_table(tmp_path, "fast")
    assert not table and failed[0][0] == "fast_sample_1" and "no figure code" in failed[0][1]


def test_mismatch_table_refuses_a_corner_with_no_samples(tmp_path):
    with pytest.raises(MeasurementError, match="no mismatch samples"):
        records.mismatch_table(tmp_path, "fast")
