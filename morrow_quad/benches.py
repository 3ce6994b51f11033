"""Command benches for signoff: each runs its own trim search, then its own measurement."""

import math
import re
import sys

import numpy as np

from morrow_quad import measure
from morrow_quad.control import CLOCK_PERIOD, Burst, Plan, compile_logic, logic_lines, stimulus_lines
from morrow_quad.model import model
from morrow_quad.search import (BITS, FREQUENCY, SURROUNDINGS, TARGET_DEG, TIMESTEP, Setup, SimulationError,
                                alter_code, deck, load_override, parameter_override, read_table, search,
                                simulate, wrap_deg)

AWAKE = ["VPD pd_drive 0 0"]
PD_FALL = 0.5e-6
PERIOD = 1 / FREQUENCY
# The request rises 12 ns after a clock edge, so PD falls three edges later, near PD_FALL.
REQUEST_RISE = PD_FALL - 2.75 * CLOCK_PERIOD


def waking():
    """PD held high from vdd through the 500 Ohm, falling at PD_FALL with a 1 ns edge."""
    return [f"VPD pd_drive 0 PWL(0 {{vdd}} {PD_FALL:g} {{vdd}} {PD_FALL + 1e-9:g} 0)"]


def whole_periods(start, end):
    return math.floor((end - start) / PERIOD + 1e-6)


def prelude(code, vdd):
    """Control lines every bench run starts with: wrdata layout, saved currents and the trim code."""
    return ["set wr_singlescale", "set wr_vecnames", "save i(viin) i(viout)", *alter_code(code, vdd)]


def transient(setup, name, code, stop, circuit):
    control = [*prelude(code, setup.vdd),
               f"tran {TIMESTEP} {stop:g} 0 {TIMESTEP}", f"wrdata {name}.txt i(viin) i(viout)"]
    simulate(setup, name, deck(setup, f"morrow_quad {name} bench at code {code}", circuit, control), [f"{name}.txt"])
    data = measure.read_wrdata(setup.folder / f"{name}.txt", ["i(viin)", "i(viout)"])
    if abs(data["time"][-1] - stop) > 1e-3 * PERIOD:
        raise SimulationError(f"{name} stopped at {data['time'][-1]:g} s, not {stop:g} s")
    return data["time"], data["i(viin)"], data["i(viout)"]


# benches

def trim(setup):
    result = search(setup)
    return {"phase_deg": result.phase_deg, "step_max_deg": result.step_max_deg,
            "step_min_deg": result.step_min_deg, "rising_steps": result.rising_steps,
            "code_margin": result.code_margin, "code": result.code}


def function(setup):
    code = search(setup).code
    stop = 6.5e-6
    time, iin, iout, ready = logic_transient(setup, "function", code, stop)
    rises = measure.zero_crossings(time, ready, rising=True, offset=setup.vdd / 2)
    if not len(rises):
        raise measure.MeasurementError("READY never rose in the function bench")
    periods = whole_periods(rises[0], stop)
    if periods < 5:
        raise measure.MeasurementError(f"READY rose at {rises[0]:g} s, {periods} periods before the end")
    return {"phase_deg": measure.phase_deg(time, iout, iin, FREQUENCY, periods, end=stop)}


def logic_transient(setup, name, code, stop):
    """A transient with quad_ctrl driving PD and the trim pins: reset, then a request that stays high."""
    plan = Plan(reset=(20e-9, 200e-9), bursts=(Burst(REQUEST_RISE, stop, True),), codes=((0.0, code),), stop=stop)
    vvp = compile_logic(setup.folder)
    circuit = [*logic_lines(setup.vdd, vvp), *stimulus_lines(setup.vdd, plan)]
    waves = ["i(viin)", "i(viout)", "v(pd)", "v(ready)"]
    commands = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(waves)}",
                f"tran {TIMESTEP} {stop:g} 0 {TIMESTEP}", f"wrdata {name}.txt {' '.join(waves)}"]

    text = deck(setup, f"morrow_quad {name} bench at code {code}, driven by quad_ctrl", circuit, commands,
                logic_surroundings(setup.folder))
    simulate(setup, name, text, [f"{name}.txt"])

    data = measure.read_wrdata(setup.folder / f"{name}.txt", waves)
    if abs(data["time"][-1] - stop) > 1e-3 * PERIOD:
        raise SimulationError(f"{name} stopped at {data['time'][-1]:g} s, not {stop:g} s")
    return data["time"], data["i(viin)"], data["i(viout)"], data["v(ready)"]


def logic_surroundings(folder):
    """The bench surroundings without their VTRIM sources, which the logic's bridges replace."""
    lines = SURROUNDINGS.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"(?i)vtrim\d\s", line)]
    if len(lines) - len(kept) != BITS:
        raise SimulationError(f"{SURROUNDINGS} has {len(lines) - len(kept)} VTRIM sources, not {BITS}")
    path = folder / "logic_surroundings.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def gain(setup):
    code = search(setup).code
    control = [*prelude(code, setup.vdd),
               "ac dec 40 0.5meg 20meg", "let gain = mag(i(viout)/i(viin))", "wrdata gain.txt gain"]
    circuit = [*AWAKE, *load_override()]
    simulate(setup, "gain", deck(setup, f"morrow_quad gain bench at code {code}", circuit, control), ["gain.txt"])
    table = read_table(setup.folder / "gain.txt", ["frequency", "gain"])
    if not (math.isclose(table["frequency"][0], 0.5e6) and math.isclose(table["frequency"][-1], 20e6)):
        raise measure.MeasurementError("the gain sweep does not run from 0.5 to 20 MHz")
    return {"gain_min": min(table["gain"]), "gain_max": max(table["gain"])}


def thd(setup):
    code = search(setup).code
    stop = 2e-6

    # The search keeps the rated amplitude, as a part is trimmed.
    circuit = [*AWAKE, *load_override(), *parameter_override("iamp")]
    time, iin, iout = transient(setup, "thd", code, stop, circuit)
    return {"thd_dbc": measure.thd_dbc(time, iout, FREQUENCY, 5, end=stop), "code": code,
            "iin_peak_ua": 1e6 * measure.amplitude(time, iin, FREQUENCY, 5, end=stop),
            "iout_peak_ua": 1e6 * measure.amplitude(time, iout, FREQUENCY, 5, end=stop)}


def wake(setup):
    code = search(setup).code
    stop = 8.5e-6
    early_end = PD_FALL + 2e-6 + 2 * PERIOD
    time, _, iout = transient(setup, "wake", code, stop, waking())

    early = window(time, iout, early_end)
    settled = window(time, iout, stop)

    # The settled window must agree with the two periods before it, or the run was too short.
    before = window(time, iout, stop - 2 * PERIOD)
    if abs(before[0] / settled[0] - 1) > 0.002 or crossing_error(before[1], settled[1]) > 0.1e-9:
        raise measure.MeasurementError(f"Iout has not settled by {stop:g} s")

    return {"amplitude_error_pct": 100 * abs(early[0] - settled[0]) / settled[0],
            "crossing_error_ns": crossing_error(early[1], settled[1]) * 1e9}


def window(time, iout, end):
    """Amplitude and zero crossings (rising, falling) of Iout over the two periods that end at end."""
    start = end - 2 * PERIOD
    crossings = [measure.zero_crossings(time, iout, start, end, rising) for rising in (True, False)]
    if any(len(found) < 2 for found in crossings):
        raise measure.MeasurementError(f"Iout crosses zero fewer than twice each way from {start:g} to {end:g} s")
    return measure.amplitude(time, iout, FREQUENCY, 2, end=end), crossings


def crossing_error(crossings, reference):
    """Largest distance of a crossing from its reference crossing, moved by whole periods."""
    worst = 0.0
    for found, settled in zip(crossings, reference):
        shift = np.asarray(found) - settled[0]
        worst = max(worst, float(np.max(np.abs(shift - np.round(shift / PERIOD) * PERIOD))))
    return worst


def tempco(setup):
    code = search(setup, temperature=27).code
    temperatures = (-40, 27, 85)

    # option temp changes the temperature of the analyses that follow, as .temp does.
    control = [*prelude(code, setup.vdd),
               f"let phases = vector({len(temperatures)})"]
    for index, temperature in enumerate(temperatures):
        control += [f"option temp={temperature}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let const.phases[{index}] = 180/pi*ph(i(viout)/i(viin))"]
    control += ["setplot new", f"let temperature = vector({len(temperatures)})"]
    control += [f"let temperature[{index}] = {temperature}" for index, temperature in enumerate(temperatures)]
    control += ["let phase = const.phases", "setscale temperature", "wrdata tempco.txt phase"]
    simulate(setup, "tempco", deck(setup, f"morrow_quad tempco bench at code {code}", AWAKE, control), ["tempco.txt"])

    table = read_table(setup.folder / "tempco.txt", ["temperature", "phase"])
    if [round(value) for value in table["temperature"]] != list(temperatures):
        raise measure.MeasurementError(f"tempco.txt holds temperatures {table['temperature']}")
    return {"phase_deviation_deg": max(abs(wrap_deg(phase - TARGET_DEG)) for phase in table["phase"])}


BENCHES = {"trim": trim, "function": function, "gain": gain, "thd": thd, "wake": wake, "tempco": tempco,
           "model": model}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m morrow_quad.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = arguments[0]

    # Figures are printed only once all of them are measured.
    try:
        figures = BENCHES[name](Setup.from_environment())
    except (SimulationError, measure.MeasurementError) as problem:
        print(f"bench {name} failed: {problem}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"bench {name} failed: {figure} is {value}", file=sys.stderr)
            return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
