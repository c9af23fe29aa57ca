# Whole-circuit measurement tests

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"
_spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

F = measure.F_LO
PERIOD = 1 / F
CODES = measure.CODES

# Sweep written into the synthetic whole.dat, one row per code: amplitude
# 0.02 V an LSB with a known deviation, phase 179 degrees plus a known
# offset, and supply power in mW.
SWEEP = [
    (2, 0.046, -177.5, 4.1),
    (8, 0.156, 178.2, 5.3),
    (12, 0.250, -179.4, 6.2),
    (16, 0.322, 176.9, 7.0),
    (20, 0.392, 179.4, 7.9),
    (24, 0.484, -178.1, 8.4),
    (28, 0.572, 177.8, 9.0),
    (31, 0.620, 179.0, 9.61),
    (35, 0.682, -179.9, 12.5),
    (39, 0.788, 178.5, 15.2),
    (43, 0.810, 179.7, 17.8),
    (47, 0.946, -178.8, 20.3),
    (51, 1.010, 177.3, 23.1),
    (55, 1.104, 179.9, 25.6),
    (59, 1.182, 178.7, 28.4),
    (62, 1.240, 179.0, 30.752),
]

# Figures of SWEEP worked out by hand:
# 1.24 V peak in 50 ohm is 15.376 mW, 11.8684 dBm, and 50% of 30.752 mW.
# 0.62 V peak is 3.844 mW, 40% of 9.61 mW.
# Code 43 is 2.5 LSB low, the largest deviation, and its step from 39 is
# 1.1 LSB, under the 2 LSB half step. Phases against code 62 run from
# -2.1 (code 16) to +3.5 degrees (code 2).
SWEEP_FIGURES = {
    "pout62_dbm": 11.868434,
    "eff62_pct": 50.0,
    "eff31_pct": 40.0,
    "pdc62_mw": 30.752,
    "inl_lsb": 2.5,
    "ampm_pp_deg": 5.6,
    "rising_steps": 14,
}

VDD = 1.8
LO_EDGE = 50e-12
LO_WIDTH = PERIOD / 2 - LO_EDGE
# The LO pulse is centred a quarter period plus half an edge into each cycle
LO_PHASE = -2 * math.pi * F * (PERIOD / 4 + LO_EDGE / 2)


def jittered_grid(start, stop, points, rng):
    steps = rng.uniform(0.5, 1.5, points)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / steps.sum()))


def phase_error(measured, expected):
    return abs(measure.wrap_degrees(measured - expected))


def write_wrdata(path, columns, names=measure.COLUMNS):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_whole(path, sweep=SWEEP, vdd=VDD, seed=11):
    rng = np.random.default_rng(seed)
    omega = 2 * math.pi * F
    pieces = []
    total_cycles = (measure.RESET_PERIODS + len(sweep)) * measure.CYCLES_PER_CODE
    for cycle in range(total_cycles):
        start = cycle * PERIOD
        corners = start + np.array([LO_EDGE, LO_EDGE + LO_WIDTH])
        t = np.unique(np.concatenate((jittered_grid(start, start + PERIOD, 400, rng),
                                      corners, corners + LO_EDGE)))

        # Pick the waveform of this cycle
        window, position = divmod(cycle, measure.CYCLES_PER_CODE)
        if window < measure.RESET_PERIODS:
            amplitude, phase, current = 0.3, 0.0, 1e-3
        else:
            _, amplitude, phase_deg, supply_mw = sweep[window - measure.RESET_PERIODS]
            phase = math.radians(phase_deg)
            current = supply_mw * 1e-3 / vdd
            # Make the settling cycles differ so a misplaced window shows
            if position < measure.SETTLE_CYCLES:
                amplitude, phase, current = 1.5 * amplitude, phase + 0.7, 3 * current

        # Add a third harmonic and supply ripple that the figures must reject
        angle = omega * t + LO_PHASE + phase
        out = amplitude * (np.cos(angle) + 0.15 * np.cos(3 * angle + 0.4))
        idd = current * (1 + 0.5 * np.sin(2 * omega * t + 0.3))
        lo = vdd * np.clip(np.minimum(t - start, start + 2 * LO_EDGE + LO_WIDTH - t) / LO_EDGE, 0, 1)
        pieces.append((t, out, idd, lo))

    write_wrdata(path, [np.concatenate(column) for column in zip(*pieces)])


def line_sweep(deviations, lsb=2**-6):
    return [lsb * (code + deviation) for code, deviation in zip(CODES, deviations)]


def sweep_figures(amplitudes=None, phases=None):
    amplitudes = amplitudes if amplitudes is not None else line_sweep([0] * 16)
    phases = phases if phases is not None else [0.0] * 16
    return measure.figures(amplitudes, phases, [0.05] * 16)


def run_cli(*arguments, vdd=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                          capture_output=True, text=True, timeout=120)


def parse_figures(text):
    result = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"unexpected output line '{line}'"
        result[name] = float(value)
    return result


@pytest.fixture(scope="module")
def whole_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("whole") / "whole.dat"
    write_whole(path)
    return path


# Timeline

def test_windows_follow_the_timeline():
    result = measure.windows()
    assert [code for code, _, _ in result] == list(CODES)
    assert result[0][1] == pytest.approx(21 * PERIOD, rel=1e-12)
    assert result[0][2] == pytest.approx(24 * PERIOD, rel=1e-12)
    assert result[-1][1] == pytest.approx(141 * PERIOD, rel=1e-12)
    assert result[-1][2] == pytest.approx(160e-9, rel=1e-12)
    for index, (_, t0, t1) in enumerate(result):
        assert t0 == pytest.approx((16 + 8 * index + 5) * PERIOD, rel=1e-12)
        assert t1 - t0 == pytest.approx(3 * PERIOD, rel=1e-9)


def test_wrap_degrees():
    for angle, expected in [(0, 0), (180, 180), (-180, 180), (190, -170), (-190, 170),
                            (540, 180), (-359, 1), (179.5, 179.5)]:
        assert measure.wrap_degrees(angle) == pytest.approx(expected, abs=1e-9)


# Fundamental and average

@pytest.mark.parametrize("phase_deg", [37.0, -121.0, 179.0])
def test_fundamental_of_a_sine(phase_deg):
    rng = np.random.default_rng(3)
    t = jittered_grid(0, 10 * PERIOD, 4000, rng)
    v = 0.73 * np.cos(2 * math.pi * F * t + math.radians(phase_deg))
    result = measure.fundamental(t, v, F, 3 * PERIOD, 7 * PERIOD)
    assert abs(result) == pytest.approx(0.73, rel=1e-3)
    assert phase_error(math.degrees(np.angle(result)), phase_deg) < 0.05


def test_fundamental_of_a_square_wave():
    # Give every edge two points at the same time, as the simulator does
    rng = np.random.default_rng(5)
    rise = 0.3e-9
    grid = jittered_grid(0, 10 * PERIOD, 3000, rng)
    edges = rise + PERIOD * np.arange(-1, 21) / 2
    edges = edges[(edges > 0) & (edges < 10 * PERIOD)]
    high = lambda t: ((t - rise) % PERIOD) < PERIOD / 2
    before = np.where(high(edges + PERIOD / 4), 0.0, 1.8)
    t = np.concatenate((grid, edges, edges))
    v = np.concatenate((np.where(high(grid), 1.8, 0.0), before, 1.8 - before))
    order = np.lexsort((np.concatenate((np.zeros(grid.size), np.zeros(edges.size), np.ones(edges.size))), t))
    t, v = t[order], v[order]

    result = measure.fundamental(t, v, F, 2 * PERIOD, 6 * PERIOD)

    # 2 Vpeak / pi, centred a quarter period after the rising edge
    assert abs(result) == pytest.approx(2 * 1.8 / math.pi, rel=1e-3)
    expected = -360 * F * (rise + PERIOD / 4)
    assert phase_error(math.degrees(np.angle(result)), expected) < 0.05
    assert phase_error(expected, 172.8) < 1e-6


@pytest.mark.parametrize("ramp", [[0.0, 0.37, 1.0], [0.0, 0.1, 0.22, 0.35, 0.5, 0.61, 0.75, 0.88, 1.0]])
def test_fundamental_of_a_coarse_sawtooth(ramp):
    # Sample a 0 to 1 V sawtooth at its corners and a few inner points, which
    # the straight segments between points represent exactly
    ramp = np.array(ramp)
    t = np.concatenate([(cycle + ramp) * PERIOD for cycle in range(10)])
    v = np.tile(ramp, 10)
    result = measure.fundamental(t, v, F, 2 * PERIOD, 6 * PERIOD)

    # t/T - 1/2 is minus the sum of sin(n w t) / (n pi), so 1/pi at +90 degrees
    assert abs(result) == pytest.approx(1 / math.pi, rel=1e-9)
    assert phase_error(math.degrees(np.angle(result)), 90.0) < 1e-6


def test_fundamental_needs_whole_cycles_and_data():
    t = np.linspace(0, 4 * PERIOD, 801)
    v = np.cos(2 * math.pi * F * t)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(t, v, F, 0, 2.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(t, v, F, 2 * PERIOD, 6 * PERIOD)


def test_average_over_whole_cycles():
    # Step the current at 4 periods with two points at the same time
    rng = np.random.default_rng(7)
    first = jittered_grid(0, 4 * PERIOD, 1500, rng)
    second = jittered_grid(4 * PERIOD, 8 * PERIOD, 1500, rng)
    t = np.concatenate((first, second))
    level = np.concatenate((np.full(first.size, 0.09), np.full(second.size, 0.02)))
    current = level * (1 + 0.5 * np.sin(2 * math.pi * F * t))
    assert measure.average(t, current, 4 * PERIOD, 8 * PERIOD) == pytest.approx(0.02, rel=1e-4)
    assert measure.average(t, current, 0, 4 * PERIOD) == pytest.approx(0.09, rel=1e-4)


# Synthetic whole.dat

def test_whole_file_figures(whole_file):
    waves = measure.read_waveforms(whole_file)
    result = measure.figures(*measure.measure_codes(waves, VDD))
    assert len(result) == 3 * 16 + 7
    for code, amplitude, phase, supply in SWEEP:
        assert result[f"amp_c{code:02d}_v"] == pytest.approx(amplitude, rel=1e-4)
        assert phase_error(result[f"phase_c{code:02d}_deg"], phase) < 0.01
        assert -180 < result[f"phase_c{code:02d}_deg"] <= 180
        assert result[f"pdc_c{code:02d}_mw"] == pytest.approx(supply, rel=1e-4)
    assert result["pout62_dbm"] == pytest.approx(SWEEP_FIGURES["pout62_dbm"], abs=0.001)
    assert result["eff62_pct"] == pytest.approx(SWEEP_FIGURES["eff62_pct"], abs=0.02)
    assert result["eff31_pct"] == pytest.approx(SWEEP_FIGURES["eff31_pct"], abs=0.02)
    assert result["pdc62_mw"] == pytest.approx(SWEEP_FIGURES["pdc62_mw"], rel=1e-4)
    assert result["inl_lsb"] == pytest.approx(SWEEP_FIGURES["inl_lsb"], abs=0.01)
    assert result["ampm_pp_deg"] == pytest.approx(SWEEP_FIGURES["ampm_pp_deg"], abs=0.02)
    assert result["rising_steps"] == SWEEP_FIGURES["rising_steps"]


def test_command_line_figures(whole_file):
    run = run_cli("whole", str(whole_file), vdd="1.8")
    assert run.returncode == 0, run.stderr
    printed = parse_figures(run.stdout)
    assert len(printed) == 3 * 16 + 7
    assert printed["amp_c62_v"] == pytest.approx(1.24, rel=1e-4)
    assert printed["phase_c02_deg"] == pytest.approx(-177.5, abs=0.01)
    assert printed["pdc_c31_mw"] == pytest.approx(9.61, rel=1e-4)
    for name, expected in SWEEP_FIGURES.items():
        assert printed[name] == pytest.approx(expected, rel=1e-3, abs=0.02), name


def test_command_line_vdd_option_wins(whole_file):
    # Doubling vdd doubles the supply power and halves the efficiency
    run = run_cli("whole", "--vdd", "3.6", str(whole_file), vdd="1.8")
    assert run.returncode == 0, run.stderr
    printed = parse_figures(run.stdout)
    assert printed["pdc62_mw"] == pytest.approx(2 * 30.752, rel=1e-4)
    assert printed["eff62_pct"] == pytest.approx(25.0, abs=0.01)


# Worst and peak-to-peak picks

@pytest.mark.parametrize("deviations, expected", [
    ([0, 2.0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1.0, 0, 0, 0], 2.0),
    ([0, 1.0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, -2.0, 0, 0, 0], 2.0),
    ([0, -1.5, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0.5, 0], 1.5),
    ([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0.5, 0], 0.5),
])
def test_inl_takes_the_largest_deviation(deviations, expected):
    result = sweep_figures(amplitudes=line_sweep(deviations))
    assert result["inl_lsb"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("phases, expected", [
    ([0, 3.0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, -1.0, 0, 0, 0], 4.0),
    ([0, -1.0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 3.0, 0, 0, 0], 4.0),
    ([2.0, 1.0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0.5, 1.0], 2.0),
    ([-12.0, 1.0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0.5, -10.0], 13.0),
])
def test_ampm_takes_max_minus_min(phases, expected):
    result = sweep_figures(phases=[phase + 40.0 for phase in phases])
    assert result["ampm_pp_deg"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("deviations, expected", [
    ([0] * 16, 15),
    ([0, -3.5] + [0] * 14, 14),
    ([0] * 8 + [-2.5] + [0] * 7, 14),
    ([0] * 14 + [2.0, 0], 14),
    ([0] * 8 + [-5.0] + [0] * 7, 14),
    ([0, -3.5] + [0] * 6 + [-2.5] + [0] * 7, 13),
    ([0, -3.0] + [0] * 14, 15),
    ([0] * 14 + [1.5, 0], 15),
])
def test_rising_steps_count_half_steps(deviations, expected):
    # An exact half step (3 LSB from 2 to 8, or 1.5 LSB from 59 to 62) still counts
    result = sweep_figures(amplitudes=line_sweep(deviations))
    assert result["rising_steps"] == expected


def test_phases_across_180_degrees():
    phases = [179.5, -179.0, 177.0, -178.5, 178.0, 179.9, -179.9, 179.0,
              178.5, -179.5, 178.8, 179.2, -179.2, 178.1, 179.6, 179.0]
    result = sweep_figures(phases=phases)
    # Against code 62 these run from -2.0 (code 12) to +2.5 (code 16)
    assert result["ampm_pp_deg"] == pytest.approx(4.5, abs=1e-9)
    assert result["phase_c08_deg"] == pytest.approx(-179.0, abs=1e-9)
    assert result["phase_c02_deg"] == pytest.approx(179.5, abs=1e-9)

    # Shift the same spread so the reference sits just past 180
    shifted = sweep_figures(phases=[phase + 2.0 for phase in phases])
    assert shifted["ampm_pp_deg"] == pytest.approx(4.5, abs=1e-9)


def test_figures_refuse_unusable_sweeps():
    amplitudes = line_sweep([0] * 16)
    with pytest.raises(measure.MeasureError):
        measure.figures(amplitudes[:-1] + [0.0], [0.0] * 16, [0.05] * 16)
    with pytest.raises(measure.MeasureError):
        measure.figures(amplitudes, [0.0] * 16, [0.05] * 15 + [0.0])
    with pytest.raises(measure.MeasureError):
        measure.figures(amplitudes, [0.0] * 15 + [float("nan")], [0.05] * 16)
    with pytest.raises(measure.MeasureError):
        measure.figures(amplitudes[:15], [0.0] * 15, [0.05] * 15)


# Bad input

def _rewrite(source, target, edit):
    lines = Path(source).read_text().splitlines()
    Path(target).write_text("\n".join(edit(lines)) + "\n")


def _replace_field(lines, index, field, text):
    fields = lines[index].split()
    fields[field] = text
    return lines[:index] + ["  ".join(fields)] + lines[index + 1:]


def _swap_times(lines, index):
    first, second = lines[index].split(), lines[index + 1].split()
    assert float(first[0]) < float(second[0])
    first[0], second[0] = second[0], first[0]
    return lines[:index] + ["  ".join(first), "  ".join(second)] + lines[index + 2:]


BAD_FILES = {
    "missing": None,
    "empty": lambda lines: [],
    "header_only": lambda lines: lines[:1],
    "wrong_header": lambda lines: [" time  v(out)  idd  lo"] + lines[1:],
    "reordered_header": lambda lines: [" time  out  lo  idd"] + lines[1:],
    "garbled_line": lambda lines: _replace_field(lines, 3000, 1, "0.5x"),
    "cut_line": lambda lines: lines[:3000] + [lines[3000][:24]] + lines[3001:],
    "too_few_columns": lambda lines: lines[:3000] + ["  ".join(lines[3000].split()[:3])] + lines[3001:],
    "extra_column": lambda lines: lines[:3000] + [lines[3000] + " 1.0"] + lines[3001:],
    "nan": lambda lines: _replace_field(lines, 3000, 2, "nan"),
    "infinite": lambda lines: _replace_field(lines, 3000, 1, "-inf"),
    "time_backwards": lambda lines: _swap_times(lines, 3000),
    "short_data": lambda lines: lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 150e-9],
}


@pytest.fixture(params=sorted(BAD_FILES))
def bad_file(request, whole_file, tmp_path):
    target = tmp_path / "whole.dat"
    edit = BAD_FILES[request.param]
    if edit is not None:
        _rewrite(whole_file, target, edit)
    return target


def test_bad_file_raises(bad_file):
    with pytest.raises(measure.MeasureError):
        waves = measure.read_waveforms(bad_file)
        measure.figures(*measure.measure_codes(waves, VDD))


def test_bad_file_fails_on_the_command_line(bad_file):
    run = run_cli("whole", str(bad_file), vdd="1.8")
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1, run.stderr


@pytest.mark.parametrize("vdd, option", [(None, []), ("abc", []), (None, ["--vdd", "0"]),
                                         ("1.8", ["--vdd", "nan"])])
def test_bad_supply_voltage_fails(whole_file, vdd, option):
    run = run_cli("whole", *option, str(whole_file), vdd=vdd)
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1, run.stderr


def test_unknown_bench_fails(whole_file):
    run = run_cli("network", str(whole_file), vdd="1.8")
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1, run.stderr


# Array testbench

def trapezoid(t, rise_mid, fall_mid, edge=20e-12, vdd=VDD):
    # High from rise_mid to fall_mid of every period, with straight edges
    position = t % PERIOD
    up = (position - rise_mid) / edge + 0.5
    down = (fall_mid - position) / edge + 0.5
    return vdd * np.clip(np.minimum(up, down), 0, 1)


ARRAY_TIMING = {
    # code: phase (deg), amplitude (V), plate rise and fall (ps)
    3: (0.0, 0.095, 285, 806),
    17: (5.0, 0.530, 270, 790),
    31: (12.0, 0.990, 245, 776),
    62: (17.0, 1.900, 245, 756),
}


def write_array(folder, timing=ARRAY_TIMING, vdd=VDD, skip=None):
    rng = np.random.default_rng(13)
    omega = 2 * math.pi * F
    t = jittered_grid(0, measure.ARRAY_CYCLES * PERIOD, 9000, rng)
    for code, (phase_deg, amplitude, rise_ps, fall_ps) in timing.items():
        if code == skip:
            continue
        angle = omega * t + LO_PHASE + math.radians(phase_deg)
        out = amplitude * (np.cos(angle) + 0.1 * np.cos(3 * angle))
        supply_mw = 10 + 40 * amplitude
        idd = supply_mw * 1e-3 / vdd * (1 + 0.3 * np.sin(2 * omega * t))
        start = np.floor(t / PERIOD) * PERIOD
        lo = vdd * np.clip(np.minimum(t - start, start + 2 * LO_EDGE + LO_WIDTH - t) / LO_EDGE, 0, 1)
        plate = trapezoid(t, rise_ps * 1e-12, fall_ps * 1e-12, vdd=vdd)
        pgate = vdd - trapezoid(t, 225e-12, 706e-12, vdd=vdd)
        ngate = vdd - trapezoid(t, 165e-12, 746e-12, vdd=vdd)
        top = 0.5 * plate
        write_wrdata(folder / f"array_c{code}.dat", [t, out, idd, lo, plate, pgate, ngate, top],
                     names=measure.ARRAY_COLUMNS)


def test_crossing_of_a_ramp():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossing(t, v, 0.25, 0, 3e-9, True) == pytest.approx(0.25e-9)
    assert measure.crossing(t, v, 0.25, 0, 3e-9, False) == pytest.approx(2.75e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, v, 1.5, 0, 3e-9, True)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, v, 0.25, 0.5e-9, 2.5e-9, False)


def test_array_figures(tmp_path):
    write_array(tmp_path)
    result = measure.measure_array(str(tmp_path), VDD)

    # Phases against code 62: -17, -12, -5 and 0 degrees
    assert result["array_phase_c03_deg"] == pytest.approx(-17.0, abs=0.05)
    assert result["array_phase_c31_deg"] == pytest.approx(-5.0, abs=0.05)
    assert result["array_ampm_main_deg"] == pytest.approx(12.0, abs=0.05)
    assert result["array_ampm_pp_deg"] == pytest.approx(17.0, abs=0.05)
    assert result["array_amp_c31_v"] == pytest.approx(0.990, rel=1e-3)

    # Plate and gate timing of the last cycle
    assert result["plate_rise_c03_ps"] == pytest.approx(285, abs=0.5)
    assert result["plate_fall_c17_ps"] == pytest.approx(790, abs=0.5)
    assert result["dead_rise_c31_ps"] == pytest.approx(60, abs=0.5)
    assert result["dead_fall_c31_ps"] == pytest.approx(40, abs=0.5)
    assert result["plate_spread_ps"] == pytest.approx(40, abs=0.5)

    # 0.99 V peak is 9.80 mW in 50 ohm, from 10 + 39.6 mW
    assert result["array_eff31_pct"] == pytest.approx(100 * 0.99**2 / 100 / 49.6e-3, rel=1e-3)
    assert result["array_pdc_c62_mw"] == pytest.approx(86.0, rel=1e-3)


def test_array_spread_takes_the_worse_edge(tmp_path):
    # Swap which edge spreads more, so the worst is picked in both orders
    timing = {code: (phase, amplitude, 1045 - fall, 1045 - rise)
              for code, (phase, amplitude, rise, fall) in ARRAY_TIMING.items()}
    write_array(tmp_path, timing)
    result = measure.measure_array(str(tmp_path), VDD)
    assert result["plate_spread_ps"] == pytest.approx(40, abs=0.5)
    assert result["plate_rise_c03_ps"] == pytest.approx(239, abs=0.5)


def test_array_refuses_missing_and_garbled_files(tmp_path):
    write_array(tmp_path, skip=17)
    with pytest.raises(measure.MeasureError):
        measure.measure_array(str(tmp_path), VDD)
    write_array(tmp_path)
    path = tmp_path / "array_c31.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_array(str(tmp_path), VDD)
    result = run_cli("array", str(tmp_path), vdd="1.8")
    assert result.returncode == 1
    assert "measure.py: error" in result.stderr
