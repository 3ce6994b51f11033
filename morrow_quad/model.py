"""Model bench: block runs at the corner give the Verilog-A model's small-signal parameters and the
transistors' wake-up its release and time constant, then the model is compared with the transistors at
the code that the trim search chooses."""

import cmath
import dataclasses
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from morrow_quad import measure
from morrow_quad.search import (BITS, CODES, CONFIRM_PERIODS, CONFIRM_STOP, FREQUENCY, OPTIONS, ROOT,
                                SURROUNDINGS, TIMESTEP, SimulationError, Setup, alter_code, deck, read_table,
                                search, simulate, wrap_deg)

OSDI = ROOT / "build" / "morrow_quad.osdi"
OMEGA = 2 * math.pi * FREQUENCY

# Block runs at these frequencies: node A's conductance at the lowest, the section's gain and pole at
# 5 MHz, its lag and the copies' peaking at the highest. The model is held to the transistors at all three.
FREQUENCIES = (0.5e6, FREQUENCY, 20e6)
LOWEST, MIDDLE, HIGHEST = range(3)

# The copies' peaking is second order, and the block figures fix only its size below 20 MHz, where a
# quality factor of 1 to 5 gives the same fit within 0.001. 2 keeps its phase at 5 MHz under 2 degrees.
PEAK_Q = 2.0
LAG_RANGE = (0.0, 5e-9)
PEAK_RANGE = (30e6, 10e9)

# wake-up transient
WAKE_FALL = 0.2e-6
WAKE_SETTLED = 2e-6
WAKE_STEP = 10e-9
WAKE_TIMES = (0.5e-6, 1e-6)


@dataclass(frozen=True)
class Parameters:
    gain: float
    f_peak: float
    q_peak: float
    t_lag: float
    r_code0: float
    r_bit0: float
    r_bit1: float
    r_bit2: float
    r_bit3: float
    r_bit4: float
    rx: float
    c: float
    cz: float
    g_node: float
    c_lead: float
    t_release: float = None
    t_wake: float = None

    def resistance(self, code):
        steps = (self.r_bit0, self.r_bit1, self.r_bit2, self.r_bit3, self.r_bit4)
        return self.r_code0 + sum(step for bit, step in enumerate(steps) if code >> bit & 1)

    def tau(self, code):
        return (self.resistance(code) + self.rx) * (self.c + self.cz + self.c_lead)

    def response(self, code, frequency):
        return section(frequency, self.resistance(code) + self.rx, self.c + self.cz, self.g_node, self.t_lag,
                       self.f_peak, self.q_peak, self.gain, self.c_lead)

    def model_line(self):
        """The .model line's parameters; those not derived keep the model's defaults."""
        return " ".join(f"{name}={value:.6g}" for name, value in asdict(self).items() if value is not None)


def section(frequency, r_total, c_total, g_node, t_lag, f_peak, q_peak=PEAK_Q, gain=1.0, c_lead=0.0):
    """Iout/Iin of the model, as model/morrow_quad.va writes it."""
    s = 2j * math.pi * frequency
    node_a = (1 + s * r_total * c_lead) / (1 + g_node * r_total + s * r_total * (c_total + c_lead))
    lag = (1 - s * t_lag / 2) / (1 + s * t_lag / 2)
    peak = 1 / (1 + s / (2 * math.pi * f_peak * q_peak) + (s / (2 * math.pi * f_peak)) ** 2)
    return -gain * peak * (1 - 2 * node_a * lag)


# block deck

def block_circuit(vdd):
    """quad_bias awake and loaded as in the macro, with each block at its bias."""
    lines = [
        "* supplies and reference, as in the bench surroundings",
        "VVDD vdd 0 {vdd}", "VVSS vss 0 0", "VREFSUP refsup 0 {vdd}", "IREFGEN refdiode 0 {iref}",
        "XMREFD refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ng=1",
        "XMREFO iref refdiode vdd vdd sg13_lv_pmos w=4u l=2u ng=1", "",
        "* bias, with the power-down ties on X and on C as in the macro",
        "VPD pd 0 0",
        "XBIAS iref pd vbn vbp vbpc vbpl vcm vcm vdd vss x cap en quad_bias",
        "EVCM vcmcopy 0 vcm 0 1", "",
        "* conveyor fed at X by the excitation's impedance, Z outputs held at VCM",
        "IX 0 xexc dc 0 ac 1", "RXEXC xexc 0 1meg", "CXEXC xexc 0 1p", "VIX xexc x 0",
        "XCONVEYOR vcm x x z1 z2 vbn vbp vbpc vbpl vdd vss ccii_do",
        "VZ1 z1 vcmcopy 0", "VZ2 z2 vcmcopy 0", "",
        "* second conveyor, driven at Z2 alone for its output admittance",
        "RYEXC yexc 0 1meg", "CYEXC yexc 0 1p", "VIY yexc y 0",
        "XLOADED vcm y y w1 w2 vbn vbp vbpc vbpl vdd vss ccii_do",
        "VW1 w1 vcmcopy 0", "VW2 w2 vcmcopy dc 0 ac 1", "",
        "* output mirror fed at S, IOUT into the load's mid-supply",
        "IS 0 s dc 0 ac 1", "XMIRROR s iout vcm s vbn vbp vbpc vbpl vdd vss en out_mirror",
        "VMID mid 0 {0.5*vdd}", "VIOUT iout mid 0", "",
        "* C, and the lead capacitor with its X2 end held at VCM", "XCAP cap 0 lead quad_cap",
        "VCAP cap vcmcopy dc 0 ac 1", "VLEAD lead vcmcopy 0",
    ]
    return lines


BLOCK_FIGURES = {"conveyor": ["zx", "copy1", "copy2"], "zout": ["yz"], "mirror": ["mirror"], "cap": ["ycap", "ylead"]}


def block_control():
    """One AC run for each excitation and frequency, the others at zero, because a common bias line
    would carry them all from one block to another."""
    excitations = ["IX", "VW2", "IS", "VCAP"]
    runs = [("IX", "conveyor", ["let zx = v(x)/i(vix)", "let copy1 = i(vz1)/i(vix)", "let copy2 = i(vz2)/i(vix)"]),
            ("VW2", "zout", ["let yz = -i(vw2)"]),
            ("IS", "mirror", ["let mirror = -i(viout)"]),
            ("VCAP", "cap", ["let ylead = i(vlead)", "let ycap = -i(vcap) - ylead"])]
    currents = ["i(vix)", "i(vz1)", "i(vz2)", "i(vw2)", "i(viout)", "i(vcap)", "i(vlead)"]
    lines = ["set wr_singlescale", "set wr_vecnames", "save v(x) v(vcm) " + " ".join(currents)]

    # wrdata writes a complex vector as its real and imaginary columns
    for index, frequency in enumerate(FREQUENCIES):
        for active, name, measures in runs:
            lines += [f"alter @{source.lower()}[acmag] = {1 if source == active else 0}" for source in excitations]
            lines += [f"ac lin 1 {frequency:g} {frequency:g}", *measures,
                      f"wrdata {name}_{index}.txt {' '.join(BLOCK_FIGURES[name])}", ""]

    lines += ["op", "let vcm_dc = v(vcm)", "wrdata vcm.txt vcm_dc"]
    return lines


def block_outputs():
    return [f"{name}_{index}.txt" for index in range(len(FREQUENCIES)) for name in BLOCK_FIGURES] + ["vcm.txt"]


def trim_circuit(vcm):
    """trim_bank with node A driven at VCM's level and B held there, its TRIM pins through 500 Ohm."""
    lines = ["VVDD vdd 0 {vdd}", f"VA a 0 dc {vcm:.6g} ac 1", f"VB b 0 dc {vcm:.6g}",
             "XTRIM a b trim0 trim1 trim2 trim3 trim4 vdd 0 trim_bank"]
    for bit in range(BITS):
        lines += [f"VTRIM{bit} trim{bit}_drive 0 0", f"RTRIM{bit} trim{bit}_drive trim{bit} 500"]
    return lines


TRIM_COLUMNS = ("series_re", "series_im", "shunt_re", "shunt_im")


def trim_control(vdd, frequencies):
    """The code is stepped by alter, so the netlist is read once: one bank at 32 codes runs far faster
    than 32 banks at once, whose operating point took minutes."""
    lines = ["set wr_singlescale", "set wr_vecnames", "save i(va) i(vb)"]
    lines += [f"let {column}_{index}_all = vector({len(CODES)})" for index in frequencies for column in TRIM_COLUMNS]

    # series impedance A to B with B held, and the admittance that stays at node A
    for code in CODES:
        lines += alter_code(code, vdd)
        for index in frequencies:
            frequency = FREQUENCIES[index]
            lines += [f"ac lin 1 {frequency:g} {frequency:g}", "let series = 1/i(vb)", "let shunt = -i(va) - i(vb)"]
            lines += [f"let const.{column}_{index}_all[{code}] = {part}({quantity})"
                      for column, part, quantity in zip(TRIM_COLUMNS, ("real", "imag", "real", "imag"),
                                                         ("series", "series", "shunt", "shunt"))]
    for index in frequencies:
        lines += ["setplot new", f"let code = vector({len(CODES)})",
                  *(f"let {column} = const.{column}_{index}_all" for column in TRIM_COLUMNS),
                  "setscale code", f"wrdata trim_codes_{index}.txt " + " ".join(TRIM_COLUMNS)]
    return lines


def read_complex(path, names, frequency):
    """First row of a one-point AC wrdata file, as complex numbers by name."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from None
    if len(rows) != 2 or len(rows[1]) != 1 + 2 * len(names):
        raise measure.MeasurementError(f"{path} is not one AC point of {len(names)} complex vectors")
    try:
        values = [float(field) for field in rows[1]]
    except ValueError:
        raise measure.MeasurementError(f"{path} holds something that is not a number") from None
    if not math.isclose(values[0], frequency, rel_tol=1e-6):
        raise measure.MeasurementError(f"{path} is at {values[0]:g} Hz, not {frequency:g} Hz")
    return {name: complex(values[1 + 2 * index], values[2 + 2 * index]) for index, name in enumerate(names)}


def read_trim(path):
    table = read_table(path, ["code", *TRIM_COLUMNS])
    if [round(code) for code in table["code"]] != list(CODES):
        raise measure.MeasurementError(f"{path} holds codes {table['code']}")
    return ([complex(re, im) for re, im in zip(table["series_re"], table["series_im"])],
            [complex(re, im) for re, im in zip(table["shunt_re"], table["shunt_im"])])


def block_section(blocks, series, shunt):
    """Iout/Iin of the section from block figures at one frequency and code.

    Node A holds C, Cz12 and Gz12, trim_bank's own share of its capacitance (shunt) and the bank's
    series impedance into X2. X2's impedance rises with frequency and the bank's distributed
    capacitance makes its series part look inductive, so the low-pass branch lags the direct path.
    The section then adds the Z copies and the output mirror, each a complex ratio."""
    branch = 1 / (series / (1 + blocks["ylead"] * series) + blocks["zx"])
    lowpass = branch / (blocks["yz"] + blocks["ycap"] + shunt + branch)
    first, second = -blocks["copy1"], -blocks["copy2"]
    return blocks["mirror"] * (-first + second * (first + second) * lowpass)


def bisect(function, low, high, what, steps=80):
    """Root of an increasing or decreasing function on [low, high]."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise measure.MeasurementError(f"no {what} from {low:g} to {high:g} fits the block figures")
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) > 0) == (at_low > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def derive(setup):
    text = "\n".join(["* morrow_quad model parameters from block runs",
                      *(f'.include "{path}"' for path in (setup.header, setup.netlist)),
                      *block_circuit(setup.vdd), OPTIONS, "", ".control", *block_control(), ".endc", ".end"]) + "\n"
    simulate(setup, "blocks", text, block_outputs())
    vcm = read_table(setup.folder / "vcm.txt", ["vcm_dc"])["vcm_dc"]
    if len(vcm) != 1 or not 0.2 < vcm[0] < 0.7:
        raise measure.MeasurementError(f"VCM reads {vcm} V")
    blocks = []
    for index, frequency in enumerate(FREQUENCIES):
        figures = {}
        for name, columns in BLOCK_FIGURES.items():
            figures.update(read_complex(setup.folder / f"{name}_{index}.txt", columns, frequency))
        blocks.append(figures)

    fitted = (MIDDLE, HIGHEST)
    text = "\n".join(["* trim_bank at every code", *(f'.include "{path}"' for path in (setup.header, setup.netlist)),
                      *trim_circuit(vcm[0]), OPTIONS, "", ".control", *trim_control(setup.vdd, fitted), ".endc",
                      ".end"]) + "\n"
    simulate(setup, "trim_codes", text, [f"trim_codes_{index}.txt" for index in fitted])
    trims = {index: read_trim(setup.folder / f"trim_codes_{index}.txt") for index in fitted}
    sections = {index: [block_section(blocks[index], series, shunt) for series, shunt in zip(*trims[index])]
                for index in fitted}
    return fit(blocks, sections)


def fit(blocks, sections):
    """Model parameters from the block figures and the block sections at 5 and 20 MHz for every code."""
    middle, highest = blocks[MIDDLE], blocks[HIGHEST]
    c = middle["ycap"].imag / OMEGA
    cz = middle["yz"].imag / OMEGA
    c_total = c + cz
    c_lead = middle["ylead"].imag / OMEGA
    rx = middle["zx"].real
    g_node = (blocks[LOWEST]["yz"] + blocks[LOWEST]["ycap"]).real
    if min(c, rx, g_node) <= 0:
        raise measure.MeasurementError(f"C {c:g} F, Rx2 {rx:g} Ohm or node A's conductance {g_node:g} S "
                                       "is not positive")

    # peaking from the direct path alone, the first conveyor's copy into the output mirror
    direct = [abs(figures["mirror"] * figures["copy1"]) for figures in (middle, highest)]
    peaking = direct[1] / direct[0]

    def peak_excess(f_peak):
        shape = [abs(section(frequency, 0, 0, 0, 0, f_peak)) for frequency in FREQUENCIES[1:]]
        return shape[1] / shape[0] - peaking
    f_peak = bisect(peak_excess, *PEAK_RANGE, "copy peaking")

    # For each code, the pole that gives the section's phase at 5 MHz, and the lag that then gives its
    # rise from 5 to 20 MHz. The lag is nearly the same for every code, so its median serves.
    def total_resistance(code, t_lag):
        target = cmath.phase(sections[MIDDLE][code])
        def pole(r_total):
            response = section(FREQUENCY, r_total, c_total, g_node, t_lag, f_peak, c_lead=c_lead)
            return cmath.phase(response * cmath.exp(-1j * target))
        return bisect(pole, 0.1 / (OMEGA * c_total), 10 / (OMEGA * c_total), f"pole at code {code}")

    def rise_excess(code, t_lag):
        r_total = total_resistance(code, t_lag)
        shape = [abs(section(frequency, r_total, c_total, g_node, t_lag, f_peak, c_lead=c_lead))
                 for frequency in FREQUENCIES[1:]]
        return shape[1] / shape[0] - abs(sections[HIGHEST][code]) / abs(sections[MIDDLE][code])

    lags = sorted(bisect(lambda t_lag: rise_excess(code, t_lag), *LAG_RANGE, f"lag at code {code}", 40)
                  for code in CODES)
    t_lag = (lags[len(lags) // 2 - 1] + lags[len(lags) // 2]) / 2
    totals = [total_resistance(code, t_lag) for code in CODES]
    resistances = [total - rx for total in totals]

    # gain from the section at 5 MHz
    gains = sorted(abs(sections[MIDDLE][code])
                   / abs(section(FREQUENCY, total, c_total, g_node, t_lag, f_peak, c_lead=c_lead))
                   for code, total in zip(CODES, totals))
    gain = (gains[len(gains) // 2 - 1] + gains[len(gains) // 2]) / 2

    steps = [resistances[1 << bit] - resistances[0] for bit in range(BITS)]
    parameters = Parameters(gain=gain, f_peak=f_peak, q_peak=PEAK_Q, t_lag=t_lag, r_code0=resistances[0],
                            r_bit0=steps[0], r_bit1=steps[1], r_bit2=steps[2], r_bit3=steps[3], r_bit4=steps[4],
                            rx=rx, c=c, cz=cz, g_node=g_node, c_lead=c_lead)
    if min(parameters.r_code0, *steps) <= 0:
        raise measure.MeasurementError(f"a resistance from the block figures is not positive: {parameters}")

    # Each bit's segment adds on its own, so the sum of the bit steps must give every code.
    fit_error = max(abs(parameters.resistance(code) / resistances[code] - 1) for code in CODES)
    return parameters, resistances, fit_error


# model run

def model_deck(setup, parameters, title, circuit, control):
    lines = [f"* {title}", f'.include "{setup.header}"',
             ".subckt morrow_quad VDD VSS IREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IIN IOUT",
             "NMODEL VDD VSS IREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IIN IOUT quad_model",
             ".ends morrow_quad", f".model quad_model morrow_quad {parameters.model_line()}",
             f'.include "{SURROUNDINGS}"', *circuit, OPTIONS, "", ".control", f"pre_osdi {OSDI}", *control,
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_phase(setup, parameters, code):
    control = ["set wr_singlescale", "set wr_vecnames", "save i(viin) i(viout)", *alter_code(code, setup.vdd),
               f"tran {TIMESTEP} {CONFIRM_STOP:g} 0 {TIMESTEP}", "wrdata model.txt i(viin) i(viout)"]
    simulate(setup, "model", model_deck(setup, parameters, f"morrow_quad model at code {code}",
                                        ["VPD pd_drive 0 0"], control), ["model.txt"])
    data = measure.read_wrdata(setup.folder / "model.txt", ["i(viin)", "i(viout)"])
    return measure.phase_deg(data["time"], data["i(viout)"], data["i(viin)"], FREQUENCY, CONFIRM_PERIODS,
                             end=CONFIRM_STOP)


# gain against frequency, transistors and model

def gain_control(code, vdd, name):
    lines = ["set wr_singlescale", "set wr_vecnames", "save i(viin) i(viout)", *alter_code(code, vdd)]
    for index, frequency in enumerate(FREQUENCIES):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", "let ratio = i(viout)/i(viin)",
                  f"wrdata {name}_{index}.txt ratio"]
    return lines


def read_gains(folder, name):
    return [abs(read_complex(folder / f"{name}_{index}.txt", ["ratio"], frequency)["ratio"])
            for index, frequency in enumerate(FREQUENCIES)]


def gains(setup, parameters, code):
    """|Iout/Iin| at FREQUENCIES on the transistors and on the model, at one code."""
    outputs = {name: [f"{name}_{index}.txt" for index in range(len(FREQUENCIES))] for name in ("gain", "model_gain")}
    simulate(setup, "gain", deck(setup, f"morrow_quad gain at code {code}", ["VPD pd_drive 0 0"],
                                 gain_control(code, setup.vdd, "gain")), outputs["gain"])
    simulate(setup, "model_gain", model_deck(setup, parameters, f"morrow_quad model gain at code {code}",
                                             ["VPD pd_drive 0 0"], gain_control(code, setup.vdd, "model_gain")),
             outputs["model_gain"])
    return read_gains(setup.folder, "gain"), read_gains(setup.folder, "model_gain")


# wake-up, transistors and model

def waking():
    return [f"VPD pd_drive 0 PWL(0 {{vdd}} {WAKE_FALL:g} {{vdd}} {WAKE_FALL + 1e-9:g} 0)"]


def wake_control(code, vdd, name):
    return ["set wr_singlescale", "set wr_vecnames", "save i(viin) i(viout)", *alter_code(code, vdd),
            f"tran {TIMESTEP} {WAKE_FALL + WAKE_SETTLED:g} 0 {TIMESTEP}", f"wrdata {name}.txt i(viin) i(viout)"]


def envelope(time, values):
    """Amplitude over one signal period, for windows ending WAKE_STEP apart, as a share of the last one
    (WAKE_SETTLED after PD falls). The window ends are given in seconds after PD falls."""
    period = 1 / FREQUENCY
    stop = WAKE_FALL + WAKE_SETTLED
    count = round((WAKE_SETTLED - period) / WAKE_STEP)
    ends = period + WAKE_STEP * np.arange(count + 1)
    amplitudes = np.array([measure.amplitude(time, values, FREQUENCY, 1, end=WAKE_FALL + end) for end in ends])
    settled = amplitudes[-1]
    before = measure.amplitude(time, values, FREQUENCY, 1, end=stop - period)
    if settled <= 0 or abs(before / settled - 1) > 0.05:
        raise measure.MeasurementError(f"the output has not settled {WAKE_SETTLED * 1e6:g} us after PD fell")
    return ends, amplitudes / settled


def release_fit(ends, shares):
    """Release delay and time constant of a first-order rise, seen through the same one-period window,
    that fit the measured envelope best in least squares."""
    period = 1 / FREQUENCY
    releases = np.arange(0.0, WAKE_SETTLED - 2 * period, 5e-9)
    constants = np.geomspace(2e-9, 1e-6, 120)

    # window mean of 1 - exp(-t/tau) from its integral, t - tau (1 - exp(-t/tau)) after the release
    def integral(t, tau):
        t = np.maximum(t, 0.0)
        return t - tau * (1 - np.exp(-t / tau))

    least = math.inf
    for release in releases:
        after = (ends - release)[None, :]
        tau = constants[:, None]
        model = (integral(after, tau) - integral(after - period, tau)) / period
        errors = np.sum((model - shares[None, :]) ** 2, axis=1)
        best = int(np.argmin(errors))
        if errors[best] < least:
            least, found = errors[best], (float(release), float(constants[best]))
    return found


def wake(setup, parameters, code):
    """The transistors' wake-up gives the model's release delay and time constant; the model then wakes
    in the same surroundings, and the two envelopes are compared at WAKE_TIMES after PD falls."""
    text = deck(setup, f"morrow_quad wake-up at code {code}", waking(), wake_control(code, setup.vdd, "wake"))
    simulate(setup, "wake", text, ["wake.txt"])
    data = measure.read_wrdata(setup.folder / "wake.txt", ["i(viin)", "i(viout)"])
    ends, transistors = envelope(data["time"], data["i(viout)"])
    t_release, t_wake = release_fit(ends, transistors)
    parameters = dataclasses.replace(parameters, t_release=t_release, t_wake=t_wake)

    text = model_deck(setup, parameters, f"morrow_quad model wake-up at code {code}", waking(),
                      wake_control(code, setup.vdd, "model_wake"))
    simulate(setup, "model_wake", text, ["model_wake.txt"])
    data = measure.read_wrdata(setup.folder / "model_wake.txt", ["i(viin)", "i(viout)"])
    _, model_shares = envelope(data["time"], data["i(viout)"])

    differences = [100 * abs(np.interp(time, ends, model_shares) - np.interp(time, ends, transistors))
                   for time in WAKE_TIMES]
    return parameters, differences


def check_osdi():
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: run make model")


def model(setup):
    check_osdi()
    parameters, _, fit_error = derive(setup)
    result = search(setup)
    parameters, wake_differences = wake(setup, parameters, result.code)
    (setup.folder / "parameters.txt").write_text(parameters.model_line().replace(" ", "\n") + "\n")

    phase = model_phase(setup, parameters, result.code)
    transistor_gains, model_gains = gains(setup, parameters, result.code)
    figures = {"phase_difference_deg": abs(wrap_deg(phase - result.phase_deg)), "model_phase_deg": phase,
               "transistor_phase_deg": result.phase_deg,
               "gain_difference": max(abs(model - transistors) for model, transistors in zip(model_gains,
                                                                                            transistor_gains)),
               "model_gain_min": min(model_gains)}
    for frequency, transistors, model_gain in zip(FREQUENCIES, transistor_gains, model_gains):
        label = f"{frequency / 1e6:g}".replace(".", "p")
        figures[f"gain_{label}mhz"] = transistors
        figures[f"model_gain_{label}mhz"] = model_gain
    for time, difference in zip(WAKE_TIMES, wake_differences):
        figures[f"wake_difference_{time * 1e6:g}us_pct".replace(".", "p")] = difference
    figures.update({"code": result.code, "resistance_fit_pct": 100 * fit_error, "gain": parameters.gain,
                    "tau_ns": parameters.tau(result.code) * 1e9, "t_lag_ns": parameters.t_lag * 1e9,
                    "f_peak_mhz": parameters.f_peak / 1e6, "t_release_ns": parameters.t_release * 1e9,
                    "t_wake_ns": parameters.t_wake * 1e9})
    return figures
