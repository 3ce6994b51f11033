import math
from pathlib import Path

import numpy as np
import pytest

from morrow_quad.measure import (
    MeasurementError,
    amplitude,
    nearest_code,
    phase_deg,
    read_wrdata,
    thd_dbc,
    tone,
    zero_crossings,
)

CASES = Path(__file__).parent / "cases"
FREQUENCY = 5e6
PEAK = 20e-6


def uneven_time(stop, seed, shortest=0.2e-9, longest=1e-9):
    # Random steps stand in for the ngspice time points, which are never evenly spaced.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


HEADER = " time            v(in)           v(out)         \n"
ROWS = [
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n",
    " 1.00000000e-09  3.14000000e-02  1.50000000e-03 \n",
    " 2.00000000e-09  6.27000000e-02  5.60000000e-03 \n",
]


# phase and amplitude

def quadrature_pair():
    time = uneven_time(1e-6, seed=1)
    omega = 2 * math.pi * FREQUENCY
    reference = PEAK * np.cos(omega * time + 0.3) + 4e-6
    signal = PEAK * np.cos(omega * time + 0.3 - math.pi / 2) - 7e-6
    return time, signal, reference


def test_known_phase_and_amplitude():
    time, signal, reference = quadrature_pair()

    assert phase_deg(time, signal, reference, FREQUENCY, 5) == pytest.approx(-90.0, abs=0.05)
    assert amplitude(time, signal, FREQUENCY, 5) == pytest.approx(PEAK, rel=1e-3)
    assert amplitude(time, reference, FREQUENCY, 5) == pytest.approx(PEAK, rel=1e-3)
    assert np.angle(tone(time, reference, FREQUENCY, 5)) == pytest.approx(0.3, abs=1e-3)

    # shorter window ending early
    assert phase_deg(time, signal, reference, FREQUENCY, 2, end=0.7e-6) == pytest.approx(-90.0, abs=0.05)
    assert amplitude(time, signal, FREQUENCY, 2, end=0.7e-6) == pytest.approx(PEAK, rel=1e-3)


def test_swapped_inputs_flip_phase():
    time, signal, reference = quadrature_pair()
    delayed = PEAK * np.cos(2 * math.pi * FREQUENCY * (time - 10e-9))

    assert phase_deg(time, reference, signal, FREQUENCY, 5) == pytest.approx(90.0, abs=0.05)
    assert phase_deg(time, delayed, reference, FREQUENCY, 5) == pytest.approx(-18.0 - math.degrees(0.3), abs=0.05)
    assert phase_deg(time, reference, delayed, FREQUENCY, 5) == pytest.approx(18.0 + math.degrees(0.3), abs=0.05)


def test_phase_wraps_to_half_open_range():
    time, signal, reference = quadrature_pair()

    assert phase_deg(time, -reference, reference, FREQUENCY, 5) == pytest.approx(180.0, abs=0.05)
    assert phase_deg(time, -signal, reference, FREQUENCY, 5) == pytest.approx(90.0, abs=0.05)


def test_real_ngspice_rc():
    trace = read_wrdata(CASES / "measure_wrdata_rc.txt", ["v(in)", "v(out)", "i(v1)"])
    time = trace["time"]
    omega_rc = 2 * math.pi * FREQUENCY * 1e3 * 20e-12

    assert len(time) == 508
    assert time[0] == 0.0 and time[-1] == pytest.approx(1e-6, rel=1e-12)
    assert phase_deg(time, trace["v(out)"], trace["v(in)"], FREQUENCY, 2) == pytest.approx(
        -math.degrees(math.atan(omega_rc)), abs=0.05)
    assert amplitude(time, trace["v(out)"], FREQUENCY, 2) == pytest.approx(
        1 / math.sqrt(1 + omega_rc**2), rel=1e-3)

    # i(V1) flows into the source, so it is (v(out) - v(in)) / R
    expected = (trace["v(out)"] - trace["v(in)"]) / 1e3
    assert np.max(np.abs(trace["i(v1)"] - expected)) < 1e-8


# code choice

def test_nearest_code_order_does_not_matter():
    assert nearest_code({3: -80.0, 4: -95.0}) == 4
    assert nearest_code({4: -95.0, 3: -80.0}) == 4
    assert nearest_code({3: -80.0, 4: -95.0}, target=-82.0) == 3


def test_nearest_code_tie_and_wrap():
    assert nearest_code({5: -85.0, 2: -95.0}) == 2
    assert nearest_code({1: 178.0, 2: -179.0}, target=180.0) == 2
    assert nearest_code({2: -179.0, 1: 178.0}, target=-180.0) == 2
    assert nearest_code({7: 179.0, 6: -179.0}, target=180.0) == 6
    assert nearest_code({0: 100.0, 1: -95.0}, target=-90.0) == 1


def test_nearest_code_refusals():
    with pytest.raises(MeasurementError):
        nearest_code({})
    with pytest.raises(MeasurementError):
        nearest_code({1: -90.0, 2: float("nan")})
    with pytest.raises(MeasurementError):
        nearest_code({1: float("inf")})


# refused waveforms

def test_truncated_waveform():
    time = uneven_time(0.3e-6, seed=2)
    values = PEAK * np.cos(2 * math.pi * FREQUENCY * time)

    with pytest.raises(MeasurementError):
        tone(time, values, FREQUENCY, 5)
    with pytest.raises(MeasurementError):
        phase_deg(time, values, values, FREQUENCY, 2)
    with pytest.raises(MeasurementError):
        thd_dbc(time, values, FREQUENCY, 2)
    with pytest.raises(MeasurementError):
        amplitude(time, values, FREQUENCY, 1, end=0.4e-6)
    assert amplitude(time, values, FREQUENCY, 1) == pytest.approx(PEAK, rel=1e-3)


def test_bad_arguments():
    time = uneven_time(1e-6, seed=3)
    values = PEAK * np.cos(2 * math.pi * FREQUENCY * time)

    for frequency, periods in [(FREQUENCY, 0), (FREQUENCY, 1.5), (0.0, 1), (-FREQUENCY, 1), (math.nan, 1)]:
        with pytest.raises(MeasurementError):
            tone(time, values, frequency, periods)
    with pytest.raises(MeasurementError):
        tone(time[::400], values[::400], FREQUENCY, 5)
    with pytest.raises(MeasurementError):
        tone(time[::-1], values[::-1], FREQUENCY, 5)
    with pytest.raises(MeasurementError):
        tone(time, values[:-1], FREQUENCY, 5)
    with pytest.raises(MeasurementError):
        phase_deg(time, np.full_like(time, 1e-3), values, FREQUENCY, 5)
    with pytest.raises(MeasurementError):
        thd_dbc(time, np.zeros_like(time), FREQUENCY, 5)


# wrdata reader

def test_read_wrdata_drops_repeated_time(tmp_path):
    path = write(tmp_path, HEADER + ROWS[0] + ROWS[1] + ROWS[1] + ROWS[2] + "\n")
    trace = read_wrdata(path, ["v(out)", "V(IN)"])

    assert sorted(trace) == ["V(IN)", "time", "v(out)"]
    assert trace["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert trace["V(IN)"].tolist() == [0.0, 3.14e-2, 6.27e-2]
    assert trace["v(out)"].tolist() == [0.0, 1.5e-3, 5.6e-3]


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    HEADER,
    "".join(ROWS),
    HEADER + ROWS[0] + " 1.00000000e-09  3.14000000e-02 \n" + ROWS[2],
    HEADER + ROWS[0] + " 1.00000000e-09  3.14000000e-02  1.50000000e-03  0.0 \n",
    HEADER + ROWS[0] + " 1.00000000e-09  3.14000000e-0x  1.50000000e-03 \n",
    HEADER + ROWS[0] + " 1.00000000e-09  nan  1.50000000e-03 \n",
    HEADER + ROWS[0] + " 1.00000000e-09  3.14000000e-02  -inf \n",
    HEADER + ROWS[0] + ROWS[2] + ROWS[1],
    " time   v(in)   time   v(out) \n 0.0  0.0  0.0  0.0 \n 1e-9  1.0  1e-9  2.0 \n",
], ids=["empty", "blank", "header only", "no header", "missing column", "extra column",
        "text in number", "nan", "inf", "time backwards", "no singlescale"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, text), ["v(in)", "v(out)"])


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, HEADER + "".join(ROWS)), ["v(out)", "v(ref)"])


# zero crossings

def test_zero_crossings_of_sine():
    time = uneven_time(1e-6, seed=4)
    delay = 37e-9
    values = 0.3 + 0.25 * np.sin(2 * math.pi * FREQUENCY * (time - delay))
    period = 1 / FREQUENCY

    rising = zero_crossings(time, values, offset=0.3)
    falling = zero_crossings(time, values, rising=False, offset=0.3)
    assert len(rising) == 5 and len(falling) == 5
    assert np.max(np.abs(rising - (delay + period * np.arange(5)))) < 10e-12
    assert np.max(np.abs(falling - (delay + period * (np.arange(5) + 0.5)))) < 10e-12

    window = zero_crossings(time, values, start=300e-9, end=700e-9, offset=0.3)
    assert np.max(np.abs(window - [437e-9, 637e-9])) < 10e-12
    assert len(zero_crossings(time, values)) == 0


# distortion

def test_thd_of_known_harmonics():
    time = uneven_time(1e-6, seed=5)
    phase = 2 * math.pi * FREQUENCY * time
    values = PEAK * (np.cos(phase) + 0.004 * np.cos(2 * phase + 1.0) + 0.003 * np.sin(3 * phase)) + 5e-6
    expected = 10 * math.log10(0.004**2 + 0.003**2)
    assert expected == pytest.approx(-46.0, abs=0.05)

    assert thd_dbc(time, values, FREQUENCY, 5) == pytest.approx(expected, abs=0.1)
    assert thd_dbc(time, values, FREQUENCY, 5, harmonics=2) == pytest.approx(20 * math.log10(0.004), abs=0.1)
    assert amplitude(time, values, FREQUENCY, 5) == pytest.approx(PEAK, rel=1e-3)


def test_thd_of_pure_sine():
    time = uneven_time(1e-6, seed=6)
    values = PEAK * np.sin(2 * math.pi * FREQUENCY * time)

    assert thd_dbc(time, values, FREQUENCY, 5) < -100.0
