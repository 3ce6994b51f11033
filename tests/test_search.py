from pathlib import Path

import pytest

from morrow_quad import benches, measure, search
from morrow_quad.search import SearchResult, Setup


def make_setup(folder="/tmp/run"):
    return Setup(Path(folder), Path("/tmp/run/header.spice"), Path("/tmp/run/cells.spice"), 1.2)


def linear_phases(slope=-1.3, at_zero=-70.0):
    return {code: at_zero + slope * code for code in search.CODES}


# neighbours

@pytest.mark.parametrize("code, expected", [(0, (0, 1, 2)), (1, (0, 1, 2)), (15, (14, 15, 16)),
                                            (30, (29, 30, 31)), (31, (29, 30, 31))])
def test_neighbours_stay_inside_range(code, expected):
    assert search.neighbours(code) == expected


# trim pins

def test_trim_levels_put_msb_on_trim4():
    assert search.trim_levels(1, 1.2) == [1.2, 0, 0, 0, 0]
    assert search.trim_levels(16, 1.2) == [0, 0, 0, 0, 1.2]
    assert search.trim_levels(31, 1.08) == [1.08] * 5
    assert search.trim_levels(0, 1.32) == [0] * 5


def test_trim_levels_refuse_codes_outside_range():
    with pytest.raises(ValueError):
        search.trim_levels(32, 1.2)
    with pytest.raises(ValueError):
        search.trim_levels(-1, 1.2)


def test_alter_code_drives_every_trim_source():
    assert search.alter_code(5, 1.2) == ["alter vtrim0 dc = 1.2", "alter vtrim1 dc = 0", "alter vtrim2 dc = 1.2",
                                         "alter vtrim3 dc = 0", "alter vtrim4 dc = 0"]


# deck text

def test_deck_includes_in_order_and_ends():
    text = search.deck(make_setup(), "morrow_quad test", ["VPD pd_drive 0 0"], ["op"])
    lines = text.splitlines()
    assert lines[0] == "* morrow_quad test"
    assert lines[1:5] == ['.include "/tmp/run/header.spice"', '.include "/tmp/run/cells.spice"',
                          f'.include "{search.MACRO}"', f'.include "{search.SURROUNDINGS}"']
    assert search.MACRO == search.ROOT / "spice" / "morrow_quad.spice"
    assert "VPD pd_drive 0 0" in lines
    assert search.OPTIONS in lines
    assert lines.index(".control") < lines.index("op") < lines.index(".endc")
    assert lines[-1] == ".end"


def test_search_control_steps_every_code_without_reset():
    lines = search.search_control(1.2)
    assert sum(line.startswith("ac lin 1 5e+06 5e+06") for line in lines) == 32
    assert sum(line.startswith("tran ") for line in lines) == 3
    assert sum(line.startswith("wrdata confirm_") for line in lines) == 3
    assert "wrdata ac_phases.txt phase" in lines
    assert not any(line.split()[0] in ("reset", "alterparam") for line in lines if line.split())
    assert not any(line.startswith("option temp") for line in lines)


def test_search_control_sets_codes_in_order():
    lines = search.search_control(1.08)
    first_ac = lines.index("ac lin 1 5e+06 5e+06")
    assert lines[first_ac - 5:first_ac] == search.alter_code(0, 1.08)
    last_ac = len(lines) - 1 - lines[::-1].index("ac lin 1 5e+06 5e+06")
    assert lines[last_ac - 5:last_ac] == search.alter_code(31, 1.08)


def test_search_control_sets_temperature_before_any_analysis():
    lines = search.search_control(1.2, temperature=27)
    assert lines.index("option temp=27") < lines.index("ac lin 1 5e+06 5e+06")


# result

def test_result_takes_code_from_transient_phases():
    ac = linear_phases()
    confirm = {14: -88.9, 15: -90.4, 16: -91.6}
    result = SearchResult.from_phases(ac, confirm)
    assert result.code == 15
    assert result.phase_deg == -90.4
    assert result.code_margin == 15
    assert result.step_max_deg == pytest.approx(1.3)


def test_result_prefers_lower_code_on_a_tie():
    result = SearchResult.from_phases(linear_phases(), {20: -89.5, 21: -90.5, 22: -91.5})
    assert result.code == 20
    assert result.code_margin == 11


def test_result_finds_largest_step_either_way():
    ac = linear_phases()
    ac[7] += 2.2
    result = SearchResult.from_phases(ac, {0: -70.0, 1: -71.3, 2: -72.6})
    assert result.step_max_deg == pytest.approx(3.5)
    assert result.code == 2
    assert result.code_margin == 2


def test_result_wraps_steps_across_180():
    ac = {code: search.wrap_deg(-150.0 - 1.3 * code) for code in search.CODES}
    assert ac[23] < -179 and ac[24] > 178
    result = SearchResult.from_phases(ac, {29: 172.3, 30: 171.0, 31: 169.7})
    assert result.step_max_deg == pytest.approx(1.3)
    assert result.code == 29
    assert result.code_margin == 2


def test_result_needs_every_code():
    ac = linear_phases()
    del ac[31]
    with pytest.raises(measure.MeasurementError):
        SearchResult.from_phases(ac, {14: -88.9, 15: -90.2, 16: -91.5})


# files and logs

def test_read_table(tmp_path):
    path = tmp_path / "ac_phases.txt"
    path.write_text(" code            phase          \n 0.00000000e+00 -6.93058423e+01 \n"
                    " 1.00000000e+00 -7.10167229e+01 \n")
    assert search.read_table(path, ["code", "phase"]) == {"code": [0.0, 1.0], "phase": [-69.3058423, -71.0167229]}
    with pytest.raises(measure.MeasurementError):
        search.read_table(path, ["gain"])


def test_read_table_refuses_short_rows(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" frequency gain\n 5e5 1.0\n 6e5\n")
    with pytest.raises(measure.MeasurementError):
        search.read_table(path, ["gain"])


def test_log_problems_catch_errors_and_fallback_operating_point():
    text = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
            "Warning: singular matrix:  check node xdut.a\nNo. of Data Rows : 1\n")
    assert search.log_problems(text) == []
    assert search.log_problems(text + "Note: Transient op started\n") == ["Note: Transient op started"]
    assert search.log_problems("Error: unknown subckt: xdut\n") == ["Error: unknown subckt: xdut"]
    assert search.log_problems("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n")


def test_setup_needs_signoff_environment():
    with pytest.raises(search.SimulationError):
        Setup.from_environment({"SIGNOFF_DIR": "/tmp/run"})
    setup = Setup.from_environment({"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
                                    "SIGNOFF_NETLIST": "/tmp/run/cells.spice", "SIGNOFF_VDD": "1.08"})
    assert setup.vdd == 1.08


# wake crossings

def test_crossing_error_ignores_whole_periods():
    period = benches.PERIOD
    settled = [[8.1e-6 + 10e-9, 8.1e-6 + 10e-9 + period], [8.2e-6 + 10e-9, 8.2e-6 + 10e-9 + period]]
    early = [[2.5e-6 + 12e-9, 2.5e-6 + 11e-9 + period], [2.6e-6 + 7e-9, 2.6e-6 + 9e-9 + period]]
    assert benches.crossing_error(early, settled) == pytest.approx(3e-9)


def test_crossing_error_handles_crossings_just_before_reference():
    period = benches.PERIOD
    settled = [[8.1e-6], [8.2e-6]]
    early = [[2.5e-6 - 1e-9], [2.6e-6 + 0.5e-9]]
    assert benches.crossing_error(early, settled) == pytest.approx(1e-9)


def test_whole_periods():
    assert benches.whole_periods(2.5e-6, 6.5e-6) == 20
    assert benches.whole_periods(0.0, 0.99e-6) == 4


def test_main_refuses_unknown_bench(capsys):
    assert benches.main(["noise"]) == 2
    assert capsys.readouterr().out == ""


def test_main_fails_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert benches.main(["trim"]) == 1
    assert capsys.readouterr().out == ""


def test_result_counts_steps_that_do_not_fall():
    ac = linear_phases()
    ac[16], ac[17] = ac[17], ac[16]
    result = SearchResult.from_phases(ac, {14: -88.9, 15: -90.4, 16: -91.6})
    assert result.rising_steps == 1
    assert result.step_min_deg == pytest.approx(1.3)
    assert SearchResult.from_phases(linear_phases(), {14: -88.9, 15: -90.4, 16: -91.6}).rising_steps == 0
