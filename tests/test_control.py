import math

import numpy as np
import pytest

from morrow_quad import benches, control
from morrow_quad.control import CLOCK_PERIOD, EDGE, VDD, Burst, Plan, check, control_plan, unknown_outputs
from morrow_quad.measure import MeasurementError, read_wrdata
from morrow_quad.search import Setup, SimulationError

CODE = 13
PEAK = 20e-6
OMEGA = 2 * math.pi * 5e6


def steps(time, first, changes):
    """A rail-to-rail trace with 1 ns edges starting at each (time, level)."""
    points = [(0.0, first)]
    for start, level in sorted(changes):
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return VDD * np.interp(time, [point[0] for point in points], [point[1] for point in points])


def waveforms(plan=None, wake=2e-6, pd_cycles=2.5, clear=1e-9, gain=1.0, phase_deg=-90.0, ready_cleared=True,
              pd_inverted=False, code_taken_awake=False, trim_glitch=None, ready_level=None):
    """Waveforms of a correct control run, or of one with a single fault."""
    plan = plan or control_plan(CODE)
    time = np.arange(0.0, plan.stop + 0.25e-9, 0.5e-9)
    reset_start, reset_end = plan.reset

    burst_changes, pd_changes, ready_changes, updates, awake = [(reset_start, 0)], [], [], [reset_end + 1e-9], []
    for burst in plan.bursts:
        burst_changes += [(burst.rise, 1), (burst.fall, 0)]
        pd_fall = burst.rise + pd_cycles * CLOCK_PERIOD
        pd_changes += [(pd_fall, 0), (burst.fall + clear, 1)]
        awake.append((pd_fall, burst.fall + clear))
        if burst.full:
            ready_changes.append((pd_fall + wake, 1))
            if ready_cleared:
                ready_changes.append((burst.fall + clear, 0))
        updates.append(burst.fall + clear + CLOCK_PERIOD)
    for start, _ in plan.codes[1:]:
        inside = any(low <= start <= high for low, high in awake)
        if code_taken_awake or not inside:
            updates.append(start + CLOCK_PERIOD)

    data = {"time": time,
            "v(burst)": steps(time, 1, burst_changes),
            "v(pd)": steps(time, 1, pd_changes),
            "v(ready)": steps(time, 0, ready_changes)}
    if pd_inverted:
        data["v(pd)"] = VDD - data["v(pd)"]
    if ready_level is not None:
        data["v(ready)"] = np.full_like(time, ready_level)

    # trim register
    for bit in range(5):
        changes = [(update, plan.code_at(update) >> bit & 1) for update in sorted(updates)]
        data[f"v(trim{bit})"] = steps(time, 0, changes)
    if trim_glitch is not None:
        bit, start = trim_glitch
        data[f"v(trim{bit})"] = np.where((time > start) & (time < start + 20e-9), VDD - data[f"v(trim{bit})"],
                                         data[f"v(trim{bit})"])

    # output only while awake
    on = np.zeros_like(time)
    for low, high in awake:
        on[(time > low + 100e-9) & (time < high)] = 1.0
    data["i(viin)"] = PEAK * np.cos(OMEGA * time)
    data["i(viout)"] = on * gain * PEAK * np.cos(OMEGA * time + math.radians(phase_deg))
    return plan, data


def failures(**fault):
    plan, data = waveforms(**fault)
    return check(data, plan)


# known answer

def test_correct_run_passes():
    assert failures() == []


def test_limits_are_tight_enough():
    assert failures(phase_deg=-92.5) == []
    assert failures(gain=1.1) == []
    assert failures(pd_cycles=3.5) == []
    assert failures(wake=2e-6 + 0.2 * CLOCK_PERIOD) == []
    assert failures(wake=2e-6 - 0.2 * CLOCK_PERIOD) == []


# single faults

@pytest.mark.parametrize("fault, expected", [
    ({"gain": 2.0}, "|Iout/Iin| 2.000"),
    ({"gain": 0.5}, "|Iout/Iin| 0.500"),
    ({"phase_deg": 90.0}, "Iout phase 90.00"),
    ({"phase_deg": -93.5}, "Iout phase -93.50"),
    ({"wake": 4e-6}, "READY did not rise"),
    ({"wake": 2e-6 + 2 * CLOCK_PERIOD}, "READY rose 2.1000 us"),
    ({"wake": 2e-6 + 0.3 * CLOCK_PERIOD}, "READY rose 2.0150 us"),
    ({"wake": 2e-6 - 0.3 * CLOCK_PERIOD}, "READY rose 1.9850 us"),
    ({"pd_cycles": 1.5}, "PD fell 1.50 cycles"),
    ({"pd_cycles": 4.5}, "PD fell 4.50 cycles"),
    ({"clear": 10e-9}, "PD did not rise within 5 ns"),
    ({"ready_cleared": False}, "READY did not fall within 5 ns"),
    ({"code_taken_awake": True}, "moved while PD was low"),
    ({"trim_glitch": (2, 7e-6)}, "trim2 moved while PD was low"),
    ({"pd_inverted": True}, "reset: PD not high"),
    ({"ready_level": VDD / 2}, "reset: PD not high or READY not low"),
])
def test_fault_is_named(fault, expected):
    found = failures(**fault)
    assert any(expected in failure for failure in found), found


def test_held_ready_fails_every_later_burst():
    found = failures(ready_cleared=False)
    assert "burst 2: READY was not low when the request rose" in found
    assert "burst 3: READY was not low when the request rose" in found


def test_code_taken_inside_burst_is_caught():
    found = failures(code_taken_awake=True)
    assert found == [f"trim{bit} moved while PD was low from 0.638 to 3.615 us" for bit in range(5)]


def test_ready_in_aborted_wake_up_fails():
    plan = control_plan(CODE)
    first, aborted, last = plan.bursts
    shifted = control.Burst(last.rise + 1e-6, last.fall + 1e-6, True)
    held = control.Burst(aborted.rise, aborted.fall + 1.7e-6, True)
    _, data = waveforms(plan=Plan(plan.reset, (first, held, shifted), plan.codes, plan.stop + 1e-6))

    found = check(data, Plan(plan.reset, (first, control.Burst(held.rise, held.fall, False), shifted), plan.codes,
                             plan.stop + 1e-6))
    assert found == ["burst 2: READY rose in an aborted wake-up"]


# missing and garbled input

def test_request_unlike_plan_cannot_be_checked():
    plan, data = waveforms()
    data["v(burst)"] = np.where(data["time"] > 5.5e-6, 0.0, data["v(burst)"])
    with pytest.raises(MeasurementError, match="request rises 2"):
        check(data, plan)


def test_missing_vector_cannot_be_checked():
    plan, data = waveforms()
    del data["v(ready)"]
    with pytest.raises(KeyError):
        check(data, plan)


def test_garbled_and_missing_files_raise(tmp_path):
    header = "time " + " ".join(control.WAVES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(f"{header}\n0 {' '.join(['0'] * 10)}\n1e-9 {' '.join(['0'] * 9)} x\n")
    short = tmp_path / "short.txt"
    short.write_text(f"{header}\n0 {' '.join(['0'] * 10)}\n1e-9 {' '.join(['0'] * 9)}\n")
    partial = tmp_path / "partial.txt"
    partial.write_text("time v(burst)\n0 0\n1e-9 0\n")

    for path in (garbled, short, partial, tmp_path / "absent.txt"):
        with pytest.raises(MeasurementError):
            read_wrdata(path, control.WAVES)


def test_reset_figure_needs_a_finished_run():
    assert unknown_outputs("checks = 9\nunknown_outputs = 2\ntb.sv:67: $finish called at 4010000 (1ps)\n") == 2
    with pytest.raises(MeasurementError):
        unknown_outputs("checks = 9\n")
    with pytest.raises(MeasurementError):
        unknown_outputs("unknown_outputs = 0\n")
    with pytest.raises(MeasurementError):
        unknown_outputs("unknown_outputs = x\n$finish called\n")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert control.main() == 1
    assert "failures" not in capsys.readouterr().out


# the bench around patched copies of quad_ctrl

WAKE_COMPARE = "ready <= (count == COUNT_BITS'(WAKE_CYCLES - 1));"
# one full burst, long enough for three signal periods after READY
SHORT_PLAN = Plan(reset=(20e-9, 200e-9), bursts=(Burst(0.513e-6, 3.413e-6, True),), codes=((0.0, CODE),), stop=3.6e-6)


def bench_failures(folder, cycles):
    """The control bench's failures with READY moved by cycles clock periods in a copy of quad_ctrl."""
    text = control.RTL.read_text()
    assert text.count(WAKE_COMPARE) == 1
    rtl = folder / "quad_ctrl.sv"
    rtl.write_text(text.replace(WAKE_COMPARE, f"ready <= (count == COUNT_BITS'(WAKE_CYCLES - 1 + ({cycles})));"))
    setup = Setup(folder / "run", folder / "unused", folder / "unused", VDD)
    plan = Plan(SHORT_PLAN.reset, SHORT_PLAN.bursts, ((0.0, control.model_code(setup)),), SHORT_PLAN.stop)
    return check(control.control_run(setup, plan, rtl), plan)


def test_bench_passes_the_counter_as_written(tmp_path):
    assert bench_failures(tmp_path, 0) == []


@pytest.mark.parametrize("cycles, expected", [(-1, "READY rose 1.95"), (1, "READY rose 2.05")])
def test_bench_fails_a_counter_one_cycle_off(tmp_path, cycles, expected):
    found = bench_failures(tmp_path, cycles)
    assert any(failure.startswith("burst 1: " + expected) for failure in found), found


def test_icarus_library_found_beside_ngspice(tmp_path, monkeypatch):
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text("#!/bin/sh\n")
    binary.chmod(0o755)
    monkeypatch.setenv("PATH", str(binary.parent))
    with pytest.raises(SimulationError, match="ivlng.so is missing"):
        control.icarus_library()

    library = tmp_path / "lib" / "ngspice" / "ivlng.so"
    library.parent.mkdir(parents=True)
    library.write_bytes(b"")
    assert control.icarus_library() == library

    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(SimulationError, match="not on PATH"):
        control.icarus_library()


# deck text

def test_logic_ports_follow_module_order():
    lines = control.logic_lines(1.08, "/run/quad_ctrl.vvp")
    assert lines[2] == ("Alogic [d_clk d_rst_n d_burst d_code4 d_code3 d_code2 d_code1 d_code0] "
                        "[d_pd d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ready] logic")
    assert lines[4].endswith("[pd_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive ready] logic_out")
    assert "out_high=1.08" in lines[5] and "t_rise=1e-09" in lines[5] and "t_fall=1e-09" in lines[5]
    assert "in_low=0.54 in_high=0.54" in lines[1]


def test_logic_names_the_vvp_file_without_its_folder():
    lines = control.logic_lines(1.2, "/tmp/Run/Corner/quad_ctrl.vvp")
    assert 'sim_args=["quad_ctrl.vvp"]' in lines[3]
    assert "Run" not in lines[3]
    with pytest.raises(SimulationError, match="capital letters"):
        control.logic_lines(1.2, "/tmp/run/Quad_ctrl.vvp")


def test_pwl_line_has_one_ns_edges():
    assert (control.pwl_line("VB", "burst", 1.2, 0, [(1e-6, 1), (2e-6, 1), (3e-6, 0)])
            == "VB burst 0 PWL(0 0 1e-06 0 1.001e-06 1.2 3e-06 1.2 3.001e-06 0)")
    assert control.pwl_line("VC", "code4", 1.08, 1, [(1e-6, 1)]) == "VC code4 0 1.08"
    with pytest.raises(ValueError):
        control.pwl_line("VB", "burst", 1.2, 0, [(1e-6, 1), (1e-6, 0)])


def test_function_bench_drops_only_the_trim_sources(tmp_path):
    text = benches.logic_surroundings(tmp_path).read_text()
    assert not any(line.lower().startswith("vtrim") for line in text.splitlines())
    assert all(f"RTRIM{bit} trim{bit}_drive trim{bit} 500" in text for bit in range(5))
    assert "RPD pd_drive pd 500" in text and "XDUT vdd vss iref pd" in text


def test_function_request_puts_pd_fall_near_half_a_microsecond():
    edges = [0.5e-9 + CLOCK_PERIOD * index for index in range(20)]
    after = [edge for edge in edges if edge > benches.REQUEST_RISE + EDGE / 2]
    assert after[2] == pytest.approx(benches.PD_FALL, abs=1e-9)
