"""Self-checking bench of quad_ctrl, run in Icarus through d_cosim around the Verilog-A model."""

import dataclasses
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from morrow_quad import measure
from morrow_quad.search import BITS, CODES, FREQUENCY, ROOT, TARGET_DEG, Setup, SimulationError, read_table, simulate

RTL = ROOT / "rtl" / "quad_ctrl.sv"
RESET_TEST = ROOT / "tb" / "quad_ctrl_reset.sv"
MODEL = ROOT / "build" / "morrow_quad.osdi"
MODEL_SOURCE = ROOT / "model" / "morrow_quad.va"

VDD = 1.2
CLOCK_PERIOD = 50e-9
WAKE = 2e-6
SIGNAL_PERIOD = 1 / FREQUENCY

# limits
PD_FALL_CYCLES = (2, 4)
WAKE_TOLERANCE = CLOCK_PERIOD / 4
CLEAR_DELAY = 5e-9
PHASE_DEG = (-93.0, -87.0)
GAIN = (0.89, 1.12)
# Trim pins and rails are read with a fifth of the supply as margin, so a bridge's unknown level
# (half the supply) reads as neither 0 nor 1.
MARGIN = 0.2
STEADY = 0.1

# Bridge edges and delays are set here, because XSPICE's defaults are 1 ns each.
EDGE = 1e-9
INPUT_DELAY = 10e-12
LOGIC_DELAY = 100e-12

TIMESTEP = 1e-9
WAVES = ["v(burst)", "v(pd)", "v(ready)", *(f"v(trim{bit})" for bit in range(BITS)), "i(viin)", "i(viout)"]


@dataclass(frozen=True)
class Burst:
    rise: float
    fall: float
    full: bool


@dataclass(frozen=True)
class Plan:
    reset: tuple
    bursts: tuple
    codes: tuple
    stop: float

    def code_at(self, time):
        return [code for start, code in self.codes if start <= time][-1]


def control_plan(code):
    """Two bursts at the trimmed code with an aborted one between them, at all trim bits flipped.

    The flipped code is applied inside the first burst and must wait for PD to rise, and the
    trimmed code comes back while asleep and must be taken by the third burst. Requests sit 13 ns
    after a clock edge to keep them apart from the clock in the bridges.
    """
    other = code ^ (2**BITS - 1)
    return Plan(reset=(20e-9, 200e-9),
                bursts=(Burst(0.513e-6, 3.613e-6, True), Burst(4.013e-6, 5.013e-6, False),
                        Burst(6.013e-6, 9.213e-6, True)),
                codes=((0.0, code), (2.013e-6, other), (5.513e-6, code)),
                stop=9.5e-6)


# deck pieces shared with the function bench

def compile_logic(folder, rtl=RTL):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "quad_ctrl.vvp"
    _run(["iverilog", "-g2012", "-o", str(vvp), str(rtl)], folder, "iverilog")
    return vvp


def icarus_library():
    """ngspice's Icarus co-simulation library, where the ngspice on PATH keeps its code models."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    library = Path(binary).resolve().parent.parent / "lib" / "ngspice" / "ivlng.so"
    if not library.is_file():
        raise SimulationError(f"{library} is missing: ngspice was built without Icarus co-simulation")
    return library


def logic_lines(vdd, vvp):
    """quad_ctrl from the nodes clk, rst_n, burst and code4..code0 to pd_drive, trim4_drive..trim0_drive and ready.

    ngspice folds the d_cosim model's strings to lower case, and a vvp file that it then can't find
    can hang the co-simulation instead of failing it. So vvp, which must lie in the run folder where
    ngspice runs, is named without its folder, and a name with capitals is refused.
    """
    library = icarus_library()
    vvp_name = Path(vvp).name
    for name in (str(library), vvp_name):
        if name != name.lower():
            raise SimulationError(f"{name} has capital letters, which ngspice folds in a d_cosim model")
    bits = list(reversed(range(BITS)))
    inputs = ["clk", "rst_n", "burst", *(f"code{bit}" for bit in bits)]
    outputs = ["pd", *(f"trim{bit}" for bit in bits), "ready"]
    analog_outputs = ["pd_drive", *(f"trim{bit}_drive" for bit in bits), "ready"]
    half = vdd / 2

    # Port vectors follow quad_ctrl's port order, buses MSB first.
    return [
        f"Alogic_in [{' '.join(inputs)}] [{' '.join(f'd_{name}' for name in inputs)}] logic_in",
        f".model logic_in adc_bridge in_low={half:g} in_high={half:g} rise_delay={INPUT_DELAY:g} "
        f"fall_delay={INPUT_DELAY:g}",
        f"Alogic [{' '.join(f'd_{name}' for name in inputs)}] [{' '.join(f'd_{name}' for name in outputs)}] logic",
        f'.model logic d_cosim simulation="{library}" sim_args=["{vvp_name}"] delay={LOGIC_DELAY:g}',
        f"Alogic_out [{' '.join(f'd_{name}' for name in outputs)}] [{' '.join(analog_outputs)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g} t_rise={EDGE:g} "
        f"t_fall={EDGE:g}",
    ]


def clock_line(vdd):
    return f"VCLK clk 0 PULSE(0 {vdd:g} 0 {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})"


def pwl_line(name, node, vdd, first, changes):
    """A rail-to-rail PWL source from level first (0 or 1), switching to each (time, level) with 1 ns edges."""
    points = [(0.0, first)]
    for time, level in changes:
        if level != points[-1][1]:
            if time <= points[-1][0]:
                raise ValueError(f"{name}: change at {time:g} s is not after {points[-1][0]:g} s")
            points += [(time, points[-1][1]), (time + EDGE, level)]
    if len(points) == 1:
        return f"{name} {node} 0 {vdd * first:g}"
    return f"{name} {node} 0 PWL({' '.join(f'{time:g} {vdd * level:g}' for time, level in points)})"


def stimulus_lines(vdd, plan):
    # rst_n and the request start high and fall at reset, because Icarus can miss a change from X at time 0.
    reset_start, reset_end = plan.reset
    lines = [clock_line(vdd),
             pwl_line("VRST", "rst_n", vdd, 1, [(reset_start, 0), (reset_end, 1)]),
             pwl_line("VBURST", "burst", vdd, 1, [(reset_start, 0)] + [
                 change for burst in plan.bursts for change in ((burst.rise, 1), (burst.fall, 0))])]
    for bit in range(BITS):
        lines.append(pwl_line(f"VCODE{bit}", f"code{bit}", vdd, plan.codes[0][1] >> bit & 1,
                              [(time, code >> bit & 1) for time, code in plan.codes[1:]]))
    return lines


# model bench

def model_lines(vdd):
    return [
        f"VVDD vdd 0 {vdd:g}",
        "VVSS vss 0 0",
        # 10 uA reference that runs out of headroom near VDD, as the surroundings' mirror does, so that
        # the node stays at the rail while the model opens IREF
        "BREF vdd iref I = 10u * min(1, max(0, (v(vdd) - v(iref)) / 0.1))",
        "CREF iref 0 1p",
        f"IEXC 0 exc SIN(0 20u {FREQUENCY:g}) AC 1",
        "REXC exc 0 1meg",
        "CEXC exc 0 1p",
        "VIIN exc iin 0",
        "VIOUT load iout 0",
        "RLOAD load mid 1k",
        f"VMID mid 0 {vdd / 2:g}",
        "CLOAD load 0 0.5p",
        "RPD pd_drive pd 500",
        *(f"RTRIM{bit} trim{bit}_drive trim{bit} 500" for bit in range(BITS)),
        "Nmacro vdd vss iref pd trim0 trim1 trim2 trim3 trim4 iin iout quad_model",
        ".model quad_model morrow_quad",
    ]


def model_deck(title, circuit, control):
    if not MODEL.is_file():
        raise SimulationError(f"{MODEL.relative_to(ROOT)} is missing: run make model")
    if MODEL_SOURCE.is_file() and MODEL_SOURCE.stat().st_mtime > MODEL.stat().st_mtime:
        raise SimulationError(f"{MODEL.relative_to(ROOT)} is older than its source: run make model")
    lines = [f"* {title}", *model_lines(VDD), *circuit, "", ".control", f"pre_osdi {MODEL}", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_code(setup):
    """The code nearest -90 degrees at 5 MHz on the model, from an AC run at every code."""
    control = ["set wr_singlescale", "set wr_vecnames", "save i(viin) i(viout)", f"let phases = vector({len(CODES)})"]
    for code in CODES:
        control += [f"alter vtrim{bit} dc = {VDD * (code >> bit & 1):g}" for bit in range(BITS)]
        control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let const.phases[{code}] = 180/pi*ph(i(viout)/i(viin))"]
    control += ["setplot new", f"let code = vector({len(CODES)})", "let phase = const.phases", "setscale code",
                "wrdata model_phases.txt phase"]
    circuit = ["VPD pd_drive 0 0", *(f"VTRIM{bit} trim{bit}_drive 0 0" for bit in range(BITS))]
    (setup.folder / "model_phases.txt").unlink(missing_ok=True)
    simulate(setup, "model_code", model_deck("morrow_quad model at every code", circuit, control))

    table = read_table(setup.folder / "model_phases.txt", ["code", "phase"])
    phases = {round(code): phase for code, phase in zip(table["code"], table["phase"])}
    if sorted(phases) != list(CODES):
        raise measure.MeasurementError(f"model_phases.txt holds codes {sorted(phases)}")
    return measure.nearest_code(phases, TARGET_DEG)


def control_run(setup, plan, rtl=RTL):
    vvp = compile_logic(setup.folder, rtl)
    circuit = [*logic_lines(VDD, vvp), *stimulus_lines(VDD, plan)]
    control = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(WAVES)}",
               f"tran {TIMESTEP:g} {plan.stop:g} 0 {TIMESTEP:g}", f"wrdata control.txt {' '.join(WAVES)}"]
    (setup.folder / "control.txt").unlink(missing_ok=True)
    simulate(setup, "control", model_deck("morrow_quad control bench", circuit, control), ["control.txt"])
    data = measure.read_wrdata(setup.folder / "control.txt", WAVES)
    if abs(data["time"][-1] - plan.stop) > TIMESTEP:
        raise SimulationError(f"the control bench stopped at {data['time'][-1]:g} s, not {plan.stop:g} s")
    return data


# Icarus reset test

def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "quad_ctrl_reset.vvp"
    _run(["iverilog", "-g2012", "-o", str(vvp), str(RESET_TEST), str(RTL)], folder, "reset_build")
    return unknown_outputs(_run(["vvp", "-n", str(vvp)], folder, "reset_test"))


def unknown_outputs(text):
    found = re.findall(r"(?m)^unknown_outputs = (\d+)\s*$", text)
    if len(found) != 1 or "$finish called" not in text:
        raise measure.MeasurementError("the reset test did not finish with one unknown_outputs line")
    return int(found[0])


def _run(command, folder, name):
    log = folder / f"{name}.log"
    done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SimulationError(f"{command[0]} failed in {name} (see {log})")
    return done.stdout


# checks

class Waves:
    def __init__(self, data, vdd):
        self.data = data
        self.time = data["time"]
        self.vdd = vdd

    def edges(self, name, rising, start, end):
        return measure.zero_crossings(self.time, self.data[f"v({name})"], start, end, rising, self.vdd / 2)

    def first_edge(self, name, rising, start, end):
        found = self.edges(name, rising, start, end)
        return found[0] if len(found) else None

    def span(self, name, start, end):
        """Lowest and highest value from start to end, as shares of the supply."""
        inside = (self.time >= start) & (self.time <= end)
        values = np.concatenate([self.data[f"v({name})"][inside],
                                 np.interp([start, end], self.time, self.data[f"v({name})"])])
        return values.min() / self.vdd, values.max() / self.vdd

    def level(self, name, start, end=None):
        """0 or 1 if the pin stays near that rail from start to end, else None."""
        low, high = self.span(name, start, start if end is None else end)
        if high < MARGIN:
            return 0
        if low > 1 - MARGIN:
            return 1
        return None

    def code(self, start, end=None):
        levels = [self.level(f"trim{bit}", start, end) for bit in range(BITS)]
        return None if None in levels else sum(level << bit for bit, level in enumerate(levels))


def request_edges(waves, plan):
    """The measured rise and fall of each request, which must be the planned ones."""
    rises = waves.edges("burst", True, plan.reset[1], plan.stop)
    falls = waves.edges("burst", False, plan.reset[1], plan.stop)
    planned = [(burst.rise, burst.fall) for burst in plan.bursts]
    if len(rises) != len(planned) or len(falls) != len(planned):
        raise measure.MeasurementError(f"the request rises {len(rises)} and falls {len(falls)} times, "
                                       f"the plan has {len(planned)} bursts")
    measured = list(zip(rises, falls))
    for (rise, fall), (plan_rise, plan_fall) in zip(measured, planned):
        if abs(rise - plan_rise - EDGE / 2) > EDGE or abs(fall - plan_fall - EDGE / 2) > EDGE:
            raise measure.MeasurementError(f"the request runs from {rise:g} to {fall:g} s, "
                                           f"the plan from {plan_rise:g} to {plan_fall:g} s")
    return measured


def check(data, plan, vdd=VDD):
    """Names of the failed checks of one control run, given its waveforms."""
    waves = Waves(data, vdd)
    failures = []
    edges = request_edges(waves, plan)
    reset_start, reset_end = plan.reset

    # reset and idle
    held = (reset_start + CLEAR_DELAY, reset_end)
    if waves.level("pd", *held) != 1 or waves.level("ready", *held) != 0:
        failures.append("reset: PD not high or READY not low throughout reset")
    if waves.code(*held) != 0:
        failures.append("reset: trim pins not all low in reset")
    idle = (reset_end + 3 * CLOCK_PERIOD, edges[0][0])
    if waves.level("pd", *idle) != 1 or waves.level("ready", *idle) != 0:
        failures.append("idle: PD not high or READY not low between reset and the first burst")
    if waves.code(*idle) != plan.code_at(reset_end):
        failures.append(f"idle: trim pins read {waves.code(*idle)} after reset, trim_code is {plan.code_at(reset_end)}")

    # bursts
    for index, ((rise, fall), burst) in enumerate(zip(edges, plan.bursts), 1):
        after = edges[index][0] if index < len(edges) else plan.stop
        failures += [f"burst {index}: {failure}" for failure in check_burst(waves, rise, fall, after, burst,
                                                                             plan.code_at(burst.rise))]

    # trim never moves while PD is low
    falls = waves.edges("pd", False, reset_end, plan.stop)
    for fall in falls:
        rise = waves.first_edge("pd", True, fall, plan.stop)
        end = plan.stop if rise is None else rise
        for bit in range(BITS):
            low, high = waves.span(f"trim{bit}", fall + EDGE, end)
            if high - low > STEADY:
                failures.append(f"trim{bit} moved while PD was low from {fall * 1e6:.3f} to {end * 1e6:.3f} us")
    return failures


def check_burst(waves, rise, fall, after, burst, code):
    failures = []
    if waves.level("ready", rise - 2 * EDGE) != 0:
        failures.append("READY was not low when the request rose")

    # PD falls through the synchroniser
    pd_fall = waves.first_edge("pd", False, rise, fall)
    if pd_fall is None:
        failures.append("PD did not fall")
    else:
        cycles = (pd_fall - rise) / CLOCK_PERIOD
        if not PD_FALL_CYCLES[0] <= cycles <= PD_FALL_CYCLES[1]:
            failures.append(f"PD fell {cycles:.2f} cycles after the request rose, "
                            f"limits {PD_FALL_CYCLES[0]} to {PD_FALL_CYCLES[1]}")
        if waves.first_edge("pd", True, pd_fall, fall) is not None:
            failures.append("PD rose while the request was high")
        if waves.code(pd_fall + EDGE) != code:
            failures.append(f"trim pins read {waves.code(pd_fall + EDGE)} when PD fell, trim_code was {code}")

    # READY after the wake-up count
    ready = waves.first_edge("ready", True, rise, fall)
    if burst.full:
        if ready is None:
            failures.append("READY did not rise")
        elif pd_fall is not None and abs(ready - pd_fall - WAKE) > WAKE_TOLERANCE:
            failures.append(f"READY rose {(ready - pd_fall) * 1e6:.4f} us after PD fell, "
                            f"limits {(WAKE - WAKE_TOLERANCE) * 1e6:g} to {(WAKE + WAKE_TOLERANCE) * 1e6:g} us")
    elif ready is not None:
        failures.append("READY rose in an aborted wake-up")

    # PD and READY at once after the request falls
    pd_rise = waves.first_edge("pd", True, fall, after)
    if pd_rise is None or pd_rise - fall > CLEAR_DELAY:
        failures.append("PD did not rise within 5 ns of the request falling")
    if burst.full and ready is not None:
        ready_fall = waves.first_edge("ready", False, fall, after)
        if ready_fall is None or ready_fall - fall > CLEAR_DELAY:
            failures.append("READY did not fall within 5 ns of the request falling")
    if waves.level("ready", fall + CLEAR_DELAY, after - 2 * EDGE) != 0:
        failures.append("READY was not low from the request's fall to the next request")

    # phase and amplitude once READY is high
    if burst.full:
        if ready is None:
            failures.append("no phase or amplitude, READY never rose")
        else:
            failures += check_output(waves, ready, fall - 2 * EDGE)
    return failures


def check_output(waves, start, end):
    periods = math.floor((end - start) / SIGNAL_PERIOD)
    if periods < 3:
        return [f"only {periods} signal periods between READY and the request's fall"]
    time, iin, iout = waves.time, waves.data["i(viin)"], waves.data["i(viout)"]
    try:
        phase = measure.phase_deg(time, iout, iin, FREQUENCY, periods, end=end)
        gain = (measure.amplitude(time, iout, FREQUENCY, periods, end=end)
                / measure.amplitude(time, iin, FREQUENCY, periods, end=end))
    except measure.MeasurementError as problem:
        return [f"no phase or amplitude: {problem}"]
    failures = []
    if not PHASE_DEG[0] <= phase <= PHASE_DEG[1]:
        failures.append(f"Iout phase {phase:.2f} deg, limits {PHASE_DEG[0]:g} to {PHASE_DEG[1]:g}")
    if not GAIN[0] <= gain <= GAIN[1]:
        failures.append(f"|Iout/Iin| {gain:.3f}, limits {GAIN[0]:g} to {GAIN[1]:g}")
    return failures


def main():
    try:
        setup = dataclasses.replace(Setup.from_environment(), vdd=VDD)
        unknown = reset_test(setup.folder)
        plan = control_plan(model_code(setup))
        failures = check(control_run(setup, plan), plan)
    except (SimulationError, measure.MeasurementError) as problem:
        print(f"bench control failed: {problem}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"FAIL {failure}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
