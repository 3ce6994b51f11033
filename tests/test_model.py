import cmath
import dataclasses
import math
import os

import numpy as np
import pytest

from morrow_quad import model
from morrow_quad.measure import MeasurementError
from morrow_quad.model import FREQUENCIES, Parameters, section
from morrow_quad.search import CODES, Setup, simulate

RC = 31.8e-9
OMEGA = 2 * math.pi * 5e6
KNOWN = Parameters(gain=1.01, f_peak=90e6, q_peak=model.PEAK_Q, t_lag=0.7e-9, r_code0=4200.0, r_bit0=140.0,
                   r_bit1=270.0, r_bit2=530.0, r_bit3=1040.0, r_bit4=2050.0, rx=100.0, c=5.1e-12, cz=0.04e-12,
                   g_node=1.8e-6, c_lead=0.26e-12)


# section: known answers

def test_section_is_the_all_pass():
    r_total = 6.4e3
    c_total = RC / r_total
    flat = dict(r_total=r_total, c_total=c_total, g_node=0, t_lag=0, f_peak=1e15)
    assert section(1.0, **flat) == pytest.approx(1.0, abs=1e-6)
    at_pole = section(1 / (2 * math.pi * RC), **flat)
    assert abs(at_pole) == pytest.approx(1.0)
    assert math.degrees(cmath.phase(at_pole)) == pytest.approx(-90.0)
    assert abs(section(20e6, **flat)) == pytest.approx(1.0)


def test_lag_raises_the_gain_at_20_mhz():
    # a lag of 0.4 ns in the R path gives +2.35 % at 20 MHz, and nearly nothing at 0.5 MHz
    r_total = 6.4e3
    lagged = dict(r_total=r_total, c_total=RC / r_total, g_node=0, t_lag=0.4e-9, f_peak=1e15)
    assert abs(section(20e6, **lagged)) == pytest.approx(1.0235, abs=5e-4)
    assert abs(section(0.5e6, **lagged)) == pytest.approx(1.0, abs=5e-4)


def test_node_a_conductance_lowers_the_low_frequency_gain():
    # H(0) = (1 - g)/(1 + g) with g = R Gnode
    r_total = 6.4e3
    loaded = section(1.0, r_total, RC / r_total, 0.1 / r_total, 0, 1e15)
    assert loaded.real == pytest.approx(0.9 / 1.1)


# fit from block figures

def synthetic_blocks(parameters, peaking=True):
    """Block figures whose section is exactly the model's with the given parameters."""
    blocks = []
    for frequency in FREQUENCIES:
        s = 2j * math.pi * frequency
        peak = section(frequency, 1.0, 0.0, 0.0, 0.0, parameters.f_peak, parameters.q_peak)
        copy = -peak if peaking else -1 / peak
        blocks.append({"zx": complex(parameters.rx, 1e-6 * abs(s)), "copy1": copy, "copy2": copy,
                       "mirror": 1.0 + 0j, "yz": parameters.g_node + s * parameters.cz, "ycap": s * parameters.c,
                       "ylead": s * parameters.c_lead})
    sections = {index: [parameters.response(code, FREQUENCIES[index]) for code in CODES]
                for index in (model.MIDDLE, model.HIGHEST)}
    return blocks, sections


def test_fit_recovers_known_parameters():
    found, resistances, fit_error = model.fit(*synthetic_blocks(KNOWN))
    assert found.gain == pytest.approx(KNOWN.gain, rel=1e-4)
    assert found.t_lag == pytest.approx(KNOWN.t_lag, rel=1e-3)
    assert found.f_peak == pytest.approx(KNOWN.f_peak, rel=1e-3)
    assert found.g_node == pytest.approx(KNOWN.g_node)
    assert found.c == pytest.approx(KNOWN.c) and found.cz == pytest.approx(KNOWN.cz)
    assert found.c_lead == pytest.approx(KNOWN.c_lead)
    for code in (0, 13, 31):
        assert resistances[code] == pytest.approx(KNOWN.resistance(code), rel=1e-4)
    assert fit_error < 1e-4


def test_fit_takes_a_larger_gain_and_lag_each_way():
    for scale in (0.9, 1.1):
        changed = dataclasses.replace(KNOWN, gain=KNOWN.gain * scale, t_lag=KNOWN.t_lag * scale)
        found, _, _ = model.fit(*synthetic_blocks(changed))
        assert found.gain == pytest.approx(KNOWN.gain * scale, rel=1e-4)
        assert found.t_lag == pytest.approx(KNOWN.t_lag * scale, rel=1e-3)


def test_fit_refuses_copies_that_droop():
    blocks, sections = synthetic_blocks(KNOWN, peaking=False)
    with pytest.raises(MeasurementError, match="copy peaking"):
        model.fit(blocks, sections)


def test_fit_refuses_a_negative_capacitance():
    blocks, sections = synthetic_blocks(KNOWN)
    blocks[model.MIDDLE]["ycap"] = -blocks[model.MIDDLE]["ycap"]
    with pytest.raises(MeasurementError, match="not positive"):
        model.fit(blocks, sections)


def test_read_complex_checks_frequency_and_shape(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency ratio ratio\n5e6 1.5 -0.5\n")
    assert model.read_complex(good, ["ratio"], 5e6) == {"ratio": complex(1.5, -0.5)}
    with pytest.raises(MeasurementError, match="not 2e"):
        model.read_complex(good, ["ratio"], 20e6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency ratio ratio\n5e6 1.5 x\n")
    short = tmp_path / "short.txt"
    short.write_text("frequency ratio ratio\n5e6 1.5\n")
    for path in (garbled, short, tmp_path / "absent.txt"):
        with pytest.raises(MeasurementError):
            model.read_complex(path, ["ratio"], 5e6)


# wake-up

def waking_output(release, constant, step=1e-9):
    time = np.arange(0.0, model.WAKE_FALL + model.WAKE_SETTLED + step / 2, step)
    after = np.maximum(time - model.WAKE_FALL - release, 0.0)
    return time, 20e-6 * (1 - np.exp(-after / constant)) * np.sin(2 * math.pi * 5e6 * time)


@pytest.mark.parametrize("release, constant", [(0.0, 150e-9), (300e-9, 80e-9), (80e-9, 300e-9)])
def test_release_fit_recovers_delay_and_time_constant(release, constant):
    ends, shares = model.envelope(*waking_output(release, constant))
    assert shares[-1] == pytest.approx(1.0)
    found_release, found_constant = model.release_fit(ends, shares)
    assert found_release == pytest.approx(release, abs=10e-9)
    assert found_constant == pytest.approx(constant, rel=0.1)


def test_envelope_refuses_an_output_still_rising():
    with pytest.raises(MeasurementError, match="not settled"):
        model.envelope(*waking_output(1.0e-6, 1e-6))


def test_envelope_refuses_a_short_record():
    time, values = waking_output(0.0, 100e-9)
    with pytest.raises(MeasurementError):
        model.envelope(time[: len(time) // 2], values[: len(values) // 2])


# the compiled model against the formula the fit uses

# the model's output resistance and the surroundings' load, 1 kOhm with 0.5 pF
R_OUT = 478e3
LOAD = (1e3, 0.5e-12)


def test_compiled_model_follows_the_fitted_formula(tmp_path):
    code = 13
    header = tmp_path / "header.spice"
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.param vdd=1.2 iref=10e-6\n")
    setup = Setup(tmp_path, header, tmp_path / "unused", 1.2)
    control = model.gain_control(code, 1.2, "check")
    simulate(setup, "check", model.model_deck(setup, KNOWN, "compiled model check", ["VPD pd_drive 0 0"], control),
             [f"check_{index}.txt" for index in range(len(FREQUENCIES))])
    for gain, frequency in zip(model.read_gains(tmp_path, "check"), FREQUENCIES):
        load = 1 / LOAD[0] + 2j * math.pi * frequency * LOAD[1]
        expected = KNOWN.response(code, frequency) / (1 + 1 / (R_OUT * load))
        assert gain == pytest.approx(abs(expected), rel=1e-4)
