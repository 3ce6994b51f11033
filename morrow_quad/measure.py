"""Waveform measurements on ngspice transient output."""

import math

import numpy as np

SAMPLES_PER_PERIOD = 512


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    if isinstance(names, str):
        names = [names]

    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # header
    header = [name.lower() for name in lines[0][1]]
    if _is_number(header[0]):
        raise MeasurementError(f"{path} has no header line, set wr_vecnames before wrdata")
    if header[0] != "time":
        raise MeasurementError(f"{path} starts with '{header[0]}', not time")
    if header.count("time") > 1:
        raise MeasurementError(f"{path} repeats the time column, set wr_singlescale before wrdata")
    columns = {}
    for name in names:
        count = header.count(name.lower())
        if count == 0:
            raise MeasurementError(f"{path} has no vector {name} (header: {' '.join(header)})")
        if count > 1:
            raise MeasurementError(f"{path} has {name} more than once, complex vectors are not supported")
        columns[name] = header.index(name.lower())

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number}: {len(fields)} columns, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path} line {number}: NaN or infinite value")
        rows.append((number, row))
    if len(rows) < 2:
        raise MeasurementError(f"{path} has fewer than two data rows")

    # ngspice can write a breakpoint time twice, so the repeated row is dropped.
    kept = [rows[0][1]]
    for number, row in rows[1:]:
        if row[0] == kept[-1][0]:
            continue
        if row[0] < kept[-1][0]:
            raise MeasurementError(f"{path} line {number}: time {row[0]:g} goes backwards")
        kept.append(row)
    data = np.array(kept)

    result = {"time": data[:, 0]}
    for name, column in columns.items():
        result[name] = data[:, column]
    return result


def tone(time, values, frequency, periods, end=None):
    grid, samples = _resample(time, values, frequency, periods, end)
    return _project(grid, samples, frequency)


def amplitude(time, values, frequency, periods, end=None):
    return abs(tone(time, values, frequency, periods, end))


def phase_deg(time, signal, reference, frequency, periods, end=None):
    tones = []
    for values in (signal, reference):
        grid, samples = _resample(time, values, frequency, periods, end)
        tones.append(_project(grid, samples, frequency))
        if abs(tones[-1]) <= 1e-9 * np.max(np.abs(samples)):
            raise MeasurementError("fundamental is zero, phase is undefined")
    return _wrap(math.degrees(np.angle(tones[0] / tones[1])))


def zero_crossings(time, values, start=None, end=None, rising=True, offset=0.0):
    time, values = _trace(time, values)
    start = time[0] if start is None else start
    end = time[-1] if end is None else end
    if not start <= end:
        raise MeasurementError(f"window start {start:g} is after end {end:g}")

    # A sample exactly at the offset counts as above it.
    above = values - offset >= 0
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])

    # interpolate
    before = values[edges] - offset
    after = values[edges + 1] - offset
    crossings = time[edges] + (time[edges + 1] - time[edges]) * before / (before - after)
    return crossings[(crossings >= start) & (crossings <= end)]


def thd_dbc(time, values, frequency, periods, harmonics=9, end=None):
    if harmonics < 2 or harmonics >= SAMPLES_PER_PERIOD // 2:
        raise MeasurementError(f"harmonics must be 2 to {SAMPLES_PER_PERIOD // 2 - 1}, not {harmonics}")
    # Linear resampling of a coarse, uneven record adds distortion of its own (near -80 dBc at
    # 40 samples a period), so THD runs need a tight ngspice step limit.
    grid, samples = _resample(time, values, frequency, periods, end)

    # Bin k of the spectrum is k / (periods / frequency), so harmonic h sits in bin h * periods.
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / len(samples)
    bins = int(periods) * np.arange(1, harmonics + 1)
    fundamental = spectrum[bins[0]]
    if fundamental <= 1e-9 * np.max(np.abs(samples)):
        raise MeasurementError("fundamental is zero, THD is undefined")
    return 10.0 * math.log10(np.sum(spectrum[bins[1:]] ** 2) / fundamental**2)


def nearest_code(phases, target=-90.0):
    if not phases:
        raise MeasurementError("no codes to choose from")
    if not math.isfinite(target):
        raise MeasurementError(f"target phase {target} is not finite")
    for code, phase in phases.items():
        if not math.isfinite(phase):
            raise MeasurementError(f"code {code} has phase {phase}")
    return min(phases, key=lambda code: (abs(_wrap(phases[code] - target)), code))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _wrap(degrees):
    wrapped = 180.0 - (180.0 - degrees) % 360.0
    return wrapped + 360.0 if wrapped <= -180.0 else wrapped


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time {time.shape} and values {values.shape} must be matching 1-D arrays")
    if len(time) < 2:
        raise MeasurementError("need at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, values


def _resample(time, values, frequency, periods, end):
    time, values = _trace(time, values)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"frequency must be positive, not {frequency}")
    if not (float(periods).is_integer() and periods >= 1):
        raise MeasurementError(f"periods must be a whole number of at least 1, not {periods}")

    # window
    end = time[-1] if end is None else float(end)
    start = end - periods / frequency
    # Allow a rounding error of a billionth of a period at both ends of the record.
    slack = 1e-9 / frequency
    if not (start >= time[0] - slack and end <= time[-1] + slack):
        raise MeasurementError(
            f"window {start:g} to {end:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    inside = np.count_nonzero((time >= start - slack) & (time <= end + slack))
    if inside < 2 * periods:
        raise MeasurementError(f"{inside} samples in {periods:g} periods, need at least 2 per period")

    # uniform grid
    count = SAMPLES_PER_PERIOD * int(periods)
    grid = start + (end - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def _project(grid, samples, frequency):
    return complex(2.0 / len(samples) * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))
