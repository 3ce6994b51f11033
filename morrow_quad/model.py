"""Model bench: block runs at the corner give the Verilog-A model's parameters, then the model is
compared with the transistors at the code that the trim search chooses."""

import cmath
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from morrow_quad import measure
from morrow_quad.search import (BITS, CODES, CONFIRM_PERIODS, CONFIRM_STOP, FREQUENCY, OPTIONS, ROOT,
                                SURROUNDINGS, TIMESTEP, SimulationError, Setup, alter_code, read_table,
                                search, simulate, wrap_deg)

OSDI = ROOT / "build" / "morrow_quad.osdi"
PD_FALL = 0.2e-6
WAKE_STOP = 2.2e-6
BIAS_LINES = ("vbn", "vbp", "vbpc", "vbpl", "vcm")
OMEGA = 2 * math.pi * FREQUENCY


@dataclass(frozen=True)
class Parameters:
    gain: float
    r_code0: float
    r_bit0: float
    r_bit1: float
    r_bit2: float
    r_bit3: float
    r_bit4: float
    rx: float
    c: float
    cz: float
    t_wake: float

    def resistance(self, code):
        steps = (self.r_bit0, self.r_bit1, self.r_bit2, self.r_bit3, self.r_bit4)
        return self.r_code0 + sum(step for bit, step in enumerate(steps) if code >> bit & 1)

    def tau(self, code):
        return (self.resistance(code) + self.rx) * (self.c + self.cz)

    def model_line(self):
        return " ".join(f"{name}={value:.6g}" for name, value in asdict(self).items())


# block deck

def block_circuit(vdd):
    """quad_bias waking from PD and loaded as in the macro, with each block at its bias."""
    lines = [
        "* supplies and reference, as in the bench surroundings",
        "VVDD vdd 0 {vdd}", "VVSS vss 0 0", "VREFSUP refsup 0 {vdd}", "IREFGEN refdiode 0 {iref}",
        "XMREFD refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ng=1",
        "XMREFO iref refdiode vdd vdd sg13_lv_pmos w=4u l=2u ng=1", "",
        "* bias, awake for the AC analysis, waking for the transient",
        f"VPD pd 0 dc 0 PWL(0 {vdd:g} {PD_FALL:g} {vdd:g} {PD_FALL + 1e-9:g} 0)",
        "XBIAS iref pd vbn vbp vbpc vbpl vcm vcm vdd vss x atie en quad_bias", "XCAPTIE atie 0 quad_cap",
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
        "* C", "XCAP cap 0 quad_cap", "VCAP cap vcmcopy dc 0 ac 1",
    ]
    return lines


def block_control():
    """One AC run for each excitation, the others at zero, because a common bias line would carry them
    all from one block to another."""
    excitations = ["IX", "VW2", "IS", "VCAP"]
    runs = [("IX", ["let zx = v(x)/i(vix)", "let copy1 = i(vz1)/i(vix)", "let copy2 = i(vz2)/i(vix)",
                    "wrdata conveyor_ac.txt zx copy1 copy2"]),
            ("VW2", ["let yz = -i(vw2)", "wrdata zout_ac.txt yz"]),
            ("IS", ["let mirror = -i(viout)", "wrdata mirror_ac.txt mirror"]),
            ("VCAP", ["let ycap = -i(vcap)", "wrdata cap_ac.txt ycap"])]
    currents = ["i(vix)", "i(vz1)", "i(vz2)", "i(vw2)", "i(viout)", "i(vcap)"]
    lines = ["set wr_singlescale", "set wr_vecnames",
             "save v(x) " + " ".join(currents) + " " + " ".join(f"v({line})" for line in BIAS_LINES)]

    # wrdata writes a complex vector as its real and imaginary columns
    for active, measures in runs:
        lines += [f"alter @{source.lower()}[acmag] = {1 if source == active else 0}" for source in excitations]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *measures, ""]

    lines += ["op", "let vcm_dc = v(vcm)", "wrdata vcm.txt vcm_dc", ""]
    lines += [f"tran 2n {WAKE_STOP:g} 0 2n", "wrdata wake.txt " + " ".join(f"v({line})" for line in BIAS_LINES)]
    return lines


def trim_circuit(vcm):
    """trim_bank with node A driven at VCM's level and B held there, its TRIM pins through 500 Ohm."""
    lines = ["VVDD vdd 0 {vdd}", f"VA a 0 dc {vcm:.6g} ac 1", f"VB b 0 dc {vcm:.6g}",
             "XTRIM a b trim0 trim1 trim2 trim3 trim4 vdd 0 trim_bank"]
    for bit in range(BITS):
        lines += [f"VTRIM{bit} trim{bit}_drive 0 0", f"RTRIM{bit} trim{bit}_drive trim{bit} 500"]
    return lines


def trim_control(vdd):
    """The code is stepped by alter, so the netlist is read once: one bank at 32 codes runs far faster
    than 32 banks at once, whose operating point took minutes."""
    columns = ("series_re", "series_im", "shunt_re", "shunt_im")
    lines = ["set wr_singlescale", "set wr_vecnames", "save i(va) i(vb)",
             *(f"let {column}_all = vector({len(CODES)})" for column in columns)]

    # series impedance A to B with B held, and the admittance that stays at node A
    for code in CODES:
        lines += alter_code(code, vdd)
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let series = 1/i(vb)", "let shunt = -i(va) - i(vb)",
                  f"let const.series_re_all[{code}] = real(series)", f"let const.series_im_all[{code}] = imag(series)",
                  f"let const.shunt_re_all[{code}] = real(shunt)", f"let const.shunt_im_all[{code}] = imag(shunt)"]
    lines += ["setplot new", f"let code = vector({len(CODES)})",
              *(f"let {column} = const.{column}_all" for column in columns),
              "setscale code", "wrdata trim_codes.txt " + " ".join(columns)]
    return lines


def read_complex(path, names):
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
    if not math.isclose(values[0], FREQUENCY, rel_tol=1e-6):
        raise measure.MeasurementError(f"{path} is at {values[0]:g} Hz, not {FREQUENCY:g} Hz")
    return {name: complex(values[1 + 2 * index], values[2 + 2 * index]) for index, name in enumerate(names)}


def wake_time_constant(time, lines, fall):
    """Longest time from PD falling until a bias line has made 1 - 1/e of its move."""
    worst = 0.0
    for name, values in lines.items():
        before = values[max(i for i, t in enumerate(time) if t <= fall)]
        final = values[-1]
        if abs(final - before) < 1e-3:
            continue
        mark = before + (1 - math.exp(-1)) * (final - before)
        reached = [t for t, v in zip(time, values) if t > fall and (v - mark) * (final - before) >= 0]
        if not reached:
            raise measure.MeasurementError(f"{name} never reaches 63 % of its move")
        worst = max(worst, reached[0] - fall)
    if worst <= 0:
        raise measure.MeasurementError("no bias line moves when PD falls")

    # The lines must have settled by the end, or the time constant is too short.
    for name, values in lines.items():
        last = [v for t, v in zip(time, values) if t >= time[-1] - 0.2e-6]
        if max(last) - min(last) > 2e-3:
            raise measure.MeasurementError(f"{name} has not settled by {time[-1]:g} s")
    return worst


def derive(setup):
    name = "blocks"
    text = "\n".join([f"* morrow_quad model parameters from block runs",
                      *(f'.include "{path}"' for path in (setup.header, setup.netlist)),
                      *block_circuit(setup.vdd), OPTIONS, "", ".control", *block_control(), ".endc", ".end"]) + "\n"
    outputs = ["conveyor_ac.txt", "zout_ac.txt", "mirror_ac.txt", "cap_ac.txt", "vcm.txt", "wake.txt"]
    simulate(setup, name, text, outputs)
    vcm = read_table(setup.folder / "vcm.txt", ["vcm_dc"])["vcm_dc"]
    if len(vcm) != 1 or not 0.2 < vcm[0] < 0.7:
        raise measure.MeasurementError(f"VCM reads {vcm} V")

    text = "\n".join([f"* trim_bank at every code", *(f'.include "{path}"' for path in (setup.header, setup.netlist)),
                      *trim_circuit(vcm[0]), OPTIONS, "", ".control", *trim_control(setup.vdd), ".endc",
                      ".end"]) + "\n"
    simulate(setup, "trim_codes", text, ["trim_codes.txt"])
    table = read_table(setup.folder / "trim_codes.txt", ["code", "series_re", "series_im", "shunt_re", "shunt_im"])
    if [round(code) for code in table["code"]] != list(CODES):
        raise measure.MeasurementError(f"trim_codes.txt holds codes {table['code']}")
    series = [complex(re, im) for re, im in zip(table["series_re"], table["series_im"])]
    shunt = [complex(re, im) for re, im in zip(table["shunt_re"], table["shunt_im"])]

    blocks = {}
    for output, names in zip(outputs, (["zx", "copy1", "copy2"], ["yz"], ["mirror"], ["ycap"])):
        blocks.update(read_complex(setup.folder / output, names))

    wake = measure.read_wrdata(setup.folder / "wake.txt", [f"v({line})" for line in BIAS_LINES])
    t_wake = wake_time_constant(list(wake["time"]), {line: list(wake[f"v({line})"]) for line in BIAS_LINES},
                                PD_FALL)

    c = blocks["ycap"].imag / OMEGA
    cz = blocks["yz"].imag / OMEGA
    zx = blocks["zx"]
    resistances = [pole_resistance(blocks, series[code], shunt[code]) for code in CODES]

    copy = (abs(blocks["copy1"]) + abs(blocks["copy2"])) / 2
    steps = [resistances[1 << bit] - resistances[0] for bit in range(BITS)]
    parameters = Parameters(gain=abs(blocks["mirror"]) * copy, r_code0=resistances[0],
                            r_bit0=steps[0], r_bit1=steps[1], r_bit2=steps[2], r_bit3=steps[3], r_bit4=steps[4],
                            rx=zx.real, c=c, cz=cz, t_wake=t_wake)
    if min(parameters.c, parameters.r_code0, parameters.gain, *steps) <= 0:
        raise measure.MeasurementError(f"a block figure is not positive: {parameters}")

    # Each bit's segment adds on its own, so the sum of the bit steps must give every code.
    fit_error = max(abs(parameters.resistance(code) / resistances[code] - 1) for code in CODES)
    return parameters, resistances, fit_error


def pole_resistance(blocks, series, shunt):
    """R(code) that puts the model's phase at 5 MHz where the block figures put the section's.

    Node A holds C, Cz12 and Gz12, trim_bank's own share of its capacitance (shunt) and the bank's
    series impedance into X2. X2's impedance rises with frequency and the bank's distributed
    capacitance makes its series part look inductive, so the low-pass branch lags a little more than
    the bank's resistance plus Rx2 would give. The section then adds the Z copies and the output
    mirror, each a complex ratio at 5 MHz, and the model's single pole takes up the whole phase."""
    branch = 1 / (series + blocks["zx"])
    lowpass = branch / (blocks["yz"] + blocks["ycap"] + shunt + branch)
    first, second = -blocks["copy1"], -blocks["copy2"]
    section = blocks["mirror"] * (-first + second * (first + second) * lowpass)
    tau = math.tan(-cmath.phase(section) / 2) / OMEGA
    return tau / ((blocks["ycap"].imag + blocks["yz"].imag) / OMEGA) - blocks["zx"].real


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


def check_osdi():
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: run make model")


def model(setup):
    check_osdi()
    parameters, _, fit_error = derive(setup)
    (setup.folder / "parameters.txt").write_text(parameters.model_line().replace(" ", "\n") + "\n")
    result = search(setup)
    phase = model_phase(setup, parameters, result.code)
    return {"phase_difference_deg": abs(wrap_deg(phase - result.phase_deg)), "model_phase_deg": phase,
            "transistor_phase_deg": result.phase_deg, "code": result.code, "resistance_fit_pct": 100 * fit_error,
            "gain": parameters.gain, "tau_ns": parameters.tau(result.code) * 1e9,
            "t_wake_ns": parameters.t_wake * 1e9}
