#!/usr/bin/env python3
# Whole-circuit measurements

import argparse
import math
import os
import re
import sys

import numpy as np

F_LO = 900e6
CYCLES_PER_CODE = 8
BB_CLK = F_LO / CYCLES_PER_CODE
RESET_PERIODS = 2
SETTLE_CYCLES = 5
MEASURE_CYCLES = 3
CODES = (2, 8, 12, 16, 20, 24, 28, 31, 35, 39, 43, 47, 51, 55, 59, 62)
FULL_CODE = 62
BACKOFF_CODE = 31
LOAD_OHM = 50.0
COLUMNS = ("time", "out", "idd", "lo")

# Array testbench: static codes, each its own transient of ARRAY_CYCLES
ARRAY_CODES = (3, 17, 31, 62)
ARRAY_CYCLES = 9
ARRAY_MEASURE_CYCLES = 4
ARRAY_COLUMNS = ("time", "out", "idd", "lo", "plate", "pgate", "ngate", "top")

# The simulator prints 9 significant digits, so the last time point can miss
# the end of the last window by a rounding step. Accept that much.
TIME_TOLERANCE = 1e-6 / F_LO

SERIES_LIMIT = 1.0
SERIES_TERMS = 18


class MeasureError(Exception):
    pass


def read_waveforms(path, names=COLUMNS):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into
    a dict of arrays, one per column name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error

    # Find the header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    header_line, header = numbered[0]
    if tuple(header) != tuple(names):
        raise MeasureError(f"{path}:{header_line}: header reads '{' '.join(header)}', "
                           f"expected '{' '.join(names)}'")

    # Parse the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: non-numeric value") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data after the header")

    # Check the time axis
    data = np.array(rows)
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        number = numbered[backwards[0] + 2][0]
        raise MeasureError(f"{path}:{number}: time goes backwards")

    return {name: data[:, index] for index, name in enumerate(names)}


def windows(codes=CODES, cycles_per_code=CYCLES_PER_CODE, settle_cycles=SETTLE_CYCLES,
            measure_cycles=MEASURE_CYCLES):
    """Return (code, t0, t1) of each measured window in seconds."""
    if settle_cycles + measure_cycles > cycles_per_code:
        raise MeasureError(f"{settle_cycles} + {measure_cycles} cycles do not fit in a code of "
                           f"{cycles_per_code}")
    result = []
    for index, code in enumerate(codes):
        start = (RESET_PERIODS + index) * cycles_per_code / F_LO
        t0 = start + settle_cycles / F_LO
        t1 = start + (settle_cycles + measure_cycles) / F_LO
        result.append((code, t0, t1))
    return result


def _clip(t, v, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:.6g} s to {t1:.6g} s")
    if t[0] > t0 + TIME_TOLERANCE or t[-1] < t1 - TIME_TOLERANCE:
        raise MeasureError(f"data from {t[0]:.6g} s to {t[-1]:.6g} s does not cover "
                           f"the window {t0:.6g} s to {t1:.6g} s")

    # Keep repeated breakpoints inside the window and add the window edges
    inside = (t >= t0) & (t <= t1)
    times = t[inside]
    values = v[inside]
    if times.size == 0 or times[0] > t0:
        times = np.concatenate(([t0], times))
        values = np.concatenate(([np.interp(t0, t, v)], values))
    if times[-1] < t1:
        times = np.concatenate((times, [t1]))
        values = np.concatenate((values, [np.interp(t1, t, v)]))
    return times, values


def _ramp_weights(z):
    # Weights of the start and end values of one linear segment, the
    # integrals of (1 - x) exp(z x) and x exp(z x) over 0 to 1. Short
    # segments use the series because the closed form cancels there.
    start = np.zeros_like(z)
    end = np.zeros_like(z)
    small = np.abs(z) < SERIES_LIMIT
    term = np.ones_like(z[small])
    for n in range(SERIES_TERMS):
        start[small] += term / ((n + 1) * (n + 2))
        end[small] += term / (n + 2)
        term = term * z[small] / (n + 1)
    large = ~small
    zl = z[large]
    ez = np.exp(zl)
    start[large] = (ez - 1 - zl) / zl**2
    end[large] = (zl * ez - ez + 1) / zl**2
    return start, end


def fundamental(t, v, f, t0, t1):
    """Complex peak phasor of v at frequency f over [t0, t1], which must
    span whole cycles. v is taken as linear between its points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    cycles = (t1 - t0) * f
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"window of {cycles:.6g} cycles is not a whole number of cycles")
    times, values = _clip(t, v, t0, t1)

    # Integrate each linear segment exactly
    omega = 2 * math.pi * f
    step = np.diff(times)
    start, end = _ramp_weights(-1j * omega * step)
    rotation = np.exp(-1j * omega * times[:-1])
    integral = np.sum(step * rotation * (values[:-1] * start + values[1:] * end))
    return 2 * integral / (t1 - t0)


def average(t, v, t0, t1):
    """Time average of v over [t0, t1], v linear between its points."""
    times, values = _clip(np.asarray(t, dtype=float), np.asarray(v, dtype=float), t0, t1)
    return float(np.sum(np.diff(times) * (values[:-1] + values[1:]) / 2) / (t1 - t0))


def wrap_degrees(angle):
    """Wrap an angle in degrees into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def output_phasor(waves, t0, t1):
    """Amplitude (V) of out and its phase against lo (degrees, wrapped)
    over [t0, t1]."""
    t = waves["time"]
    out = fundamental(t, waves["out"], F_LO, t0, t1)
    lo = fundamental(t, waves["lo"], F_LO, t0, t1)
    if abs(lo) == 0:
        raise MeasureError(f"no LO fundamental from {t0:.6g} s to {t1:.6g} s")
    return abs(out), wrap_degrees(math.degrees(np.angle(out) - np.angle(lo)))


def measure_codes(waves, vdd, codes=CODES, **timing):
    """Amplitude (V), phase against lo (degrees) and supply power (W) of
    each code window. timing takes the keywords of windows."""
    amplitudes, phases, supply_powers = [], [], []
    for code, t0, t1 in windows(codes, **timing):
        amplitude, phase = output_phasor(waves, t0, t1)
        amplitudes.append(amplitude)
        phases.append(phase)
        supply_powers.append(vdd * average(waves["time"], waves["idd"], t0, t1))
    return amplitudes, phases, supply_powers


def figures(amplitudes, phases, supply_powers, codes=CODES):
    """Figures of the code sweep as an ordered dict of name to value.
    Amplitudes in V, phases in degrees, supply powers in W."""
    if not len(amplitudes) == len(phases) == len(supply_powers) == len(codes):
        raise MeasureError(f"expected {len(codes)} values for each of amplitude, phase and supply power")
    for value in (*amplitudes, *phases, *supply_powers):
        if not math.isfinite(value):
            raise MeasureError("a measured value is NaN or infinite")
    amplitude = dict(zip(codes, amplitudes))
    phase = dict(zip(codes, phases))
    supply = dict(zip(codes, supply_powers))
    for code in (FULL_CODE, BACKOFF_CODE):
        if code not in amplitude:
            raise MeasureError(f"code {code} is not in the sweep")
    if amplitude[FULL_CODE] <= 0:
        raise MeasureError(f"no output at code {FULL_CODE}")
    for code in (FULL_CODE, BACKOFF_CODE):
        if supply[code] <= 0:
            raise MeasureError(f"supply power at code {code} is not positive")

    result = {}

    # List the per-code figures
    for code in codes:
        result[f"amp_c{code:02d}_v"] = amplitude[code]
        result[f"phase_c{code:02d}_deg"] = wrap_degrees(phase[code])
        result[f"pdc_c{code:02d}_mw"] = supply[code] * 1e3

    # Compute power and efficiency
    def load_power(code):
        return amplitude[code] ** 2 / (2 * LOAD_OHM)

    result["pout62_dbm"] = 10 * math.log10(load_power(FULL_CODE) / 1e-3)
    result["eff62_pct"] = 100 * load_power(FULL_CODE) / supply[FULL_CODE]
    result["eff31_pct"] = 100 * load_power(BACKOFF_CODE) / supply[BACKOFF_CODE]
    result["pdc62_mw"] = supply[FULL_CODE] * 1e3

    # Compare with the line through the origin and full code
    lsb = amplitude[FULL_CODE] / FULL_CODE
    result["inl_lsb"] = max(abs(amplitude[code] - code * lsb) for code in codes) / lsb

    # Take phases against full code so a spread across +-180 stays small
    relative = [wrap_degrees(phase[code] - phase[FULL_CODE]) for code in codes]
    result["ampm_pp_deg"] = max(relative) - min(relative)

    # Count steps of at least half the ideal step
    rising = 0
    for low, high in zip(codes, codes[1:]):
        if amplitude[high] - amplitude[low] >= 0.5 * (high - low) * lsb:
            rising += 1
    result["rising_steps"] = rising

    return result


def crossing(t, v, level, t0, t1, rising):
    """Time of the first crossing of level by v in [t0, t1], v linear
    between its points, rising or falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = np.flatnonzero((t >= t0) & (t <= t1))
    if inside.size < 2:
        raise MeasureError(f"no data from {t0:.6g} s to {t1:.6g} s")
    times = t[inside]
    values = v[inside] - level
    if rising:
        found = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    else:
        found = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.4g} V from {t0:.6g} s to {t1:.6g} s")
    k = found[0]
    return float(times[k] + (times[k + 1] - times[k]) * (0 - values[k]) / (values[k + 1] - values[k]))


def measure_array(folder, vdd, codes=ARRAY_CODES):
    """Figures of the array testbench: one wrdata file for each static code,
    amplitude and phase over the last cycles, and the plate and gate timing
    of main unit 30, side p, in the last cycle."""
    period = 1 / F_LO
    t1 = ARRAY_CYCLES * period
    t0 = t1 - ARRAY_MEASURE_CYCLES * period
    last = t1 - period
    result = {}
    amplitude, phase, supply, plate_rise, plate_fall, dead_rise, dead_fall = {}, {}, {}, {}, {}, {}, {}
    for code in codes:
        waves = read_waveforms(os.path.join(folder, f"array_c{code}.dat"), ARRAY_COLUMNS)
        t = waves["time"]
        out = fundamental(t, waves["out"], F_LO, t0, t1)
        lo = fundamental(t, waves["lo"], F_LO, t0, t1)
        if abs(lo) == 0:
            raise MeasureError(f"no LO fundamental at code {code}")
        amplitude[code] = abs(out)
        phase[code] = math.degrees(np.angle(out) - np.angle(lo))
        supply[code] = vdd * average(t, waves["idd"], t0, t1)

        # Side p: the plate rises while the LO is low
        half = vdd / 2
        plate_rise[code] = crossing(t, waves["plate"], half, last, t1, True) - last
        plate_fall[code] = crossing(t, waves["plate"], half, last, t1, False) - last

        # Dead time at the gate midpoints, ahead of each plate edge. The first edge of
        # each pair is taken a cycle early, so that its partner lies inside the data.
        ngate_fall = crossing(t, waves["ngate"], half, last - period, last, False)
        pgate_fall = crossing(t, waves["pgate"], half, ngate_fall - period / 2, t1, False)
        pgate_rise = crossing(t, waves["pgate"], half, last - period, last, True)
        ngate_rise = crossing(t, waves["ngate"], half, pgate_rise - period / 2, t1, True)
        dead_rise[code] = pgate_fall - ngate_fall
        dead_fall[code] = ngate_rise - pgate_rise

    for code in codes:
        result[f"array_amp_c{code:02d}_v"] = amplitude[code]
        result[f"array_phase_c{code:02d}_deg"] = wrap_degrees(phase[code] - phase[codes[-1]])
        result[f"array_pdc_c{code:02d}_mw"] = supply[code] * 1e3
        result[f"plate_rise_c{code:02d}_ps"] = plate_rise[code] * 1e12
        result[f"plate_fall_c{code:02d}_ps"] = plate_fall[code] * 1e12
        result[f"dead_rise_c{code:02d}_ps"] = dead_rise[code] * 1e12
        result[f"dead_fall_c{code:02d}_ps"] = dead_fall[code] * 1e12

    # Spread over the main half, and over every code
    main = [code for code in codes if code <= BACKOFF_CODE]
    relative = {code: wrap_degrees(phase[code] - phase[codes[-1]]) for code in codes}
    result["array_ampm_main_deg"] = max(relative[c] for c in main) - min(relative[c] for c in main)
    result["array_ampm_pp_deg"] = max(relative.values()) - min(relative.values())
    result["plate_spread_ps"] = 1e12 * max(
        max(plate_rise[c] for c in main) - min(plate_rise[c] for c in main),
        max(plate_fall[c] for c in main) - min(plate_fall[c] for c in main))
    load = {code: amplitude[code] ** 2 / (2 * LOAD_OHM) for code in codes}
    if BACKOFF_CODE in codes:
        result["array_eff31_pct"] = 100 * load[BACKOFF_CODE] / supply[BACKOFF_CODE]
    if FULL_CODE in codes:
        result["array_eff62_pct"] = 100 * load[FULL_CODE] / supply[FULL_CODE]
        result["array_pout62_dbm"] = 10 * math.log10(load[FULL_CODE] / 1e-3)
    return result


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


FIGURE_PATTERN = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every 'name = number' line of a log, each name once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            match = FIGURE_PATTERN.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if match.group(1) in figures:
                raise MeasureError(f"{path}: {match.group(1)} is printed twice")
            figures[match.group(1)] = value
    return figures


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {format_value(value)}")


def _supply_voltage(option):
    text = option if option is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no supply voltage: set SIGNOFF_VDD or give --vdd")
    try:
        vdd = float(text)
    except ValueError as error:
        raise MeasureError(f"supply voltage '{text}' is not a number") from error
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply voltage '{text}' is not positive")
    return vdd


def main(argv=None):
    parser = Parser(prog="measure.py", description="Figures of the Foudra benches.")
    benches = parser.add_subparsers(dest="bench", required=True)
    whole = benches.add_parser("whole", help="figures of the whole-circuit code sweep")
    whole.add_argument("--vdd", help="supply voltage in V (default: $SIGNOFF_VDD)")
    whole.add_argument("file", help="wrdata file with time, out, idd and lo")
    array = benches.add_parser("array", help="figures of the array testbench")
    array.add_argument("--vdd", help="supply voltage in V (default: $SIGNOFF_VDD)")
    array.add_argument("folder", help="folder with array_cNN.dat for each code")
    args = parser.parse_args(argv)

    try:
        vdd = _supply_voltage(args.vdd)
        if args.bench == "array":
            result = measure_array(args.folder, vdd)
        else:
            waves = read_waveforms(args.file)
            amplitudes, phases, supply_powers = measure_codes(waves, vdd)
            result = figures(amplitudes, phases, supply_powers)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1

    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
