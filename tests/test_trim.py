# Trim search tests

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
_spec = importlib.util.spec_from_file_location("trim", SCRIPTS / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)
measure = trim.measure

F = measure.F_LO
VDD = 1.8
POINTS_PER_CYCLE = 40

# Phase steps from code 31 to code 35 by trim code, deg. Code 3 is the
# smallest in size, and the steps are unequal and change sign.
STEPS = {0: -9.5, 1: -6.2, 2: -3.1, 3: -0.7, 4: 1.9, 5: 4.4, 6: 7.3, 7: 10.1}
LOW_PHASE = 20.0

# AM-PM of the sweep at the mid trim code: 0.25 deg a code below code 62,
# so 15 deg from code 2 to code 62
AMPM_SLOPE = 0.25


def lo_wave(sample):
    return VDD * (sample % POINTS_PER_CYCLE < POINTS_PER_CYCLE // 2)


def static_waves(phase, amplitude, drift=0.0, cycles=None):
    """One static run: a sine at the given phase against a 0 to vdd square
    LO, whose phase still moves by drift (deg) from each window to the next,
    and a flat supply current."""
    if cycles is None:
        cycles = trim.STATIC_LEAD_CYCLES + trim.STATIC_WINDOWS * trim.WINDOW_CYCLES
    sample = np.arange(cycles * POINTS_PER_CYCLE + 1)
    t = sample / (POINTS_PER_CYCLE * F)

    # Hold each window's phase through it, so that the last window reads
    # phase and the one before it phase - drift
    window = (sample - 1 - trim.STATIC_LEAD_CYCLES * POINTS_PER_CYCLE) // (
        trim.WINDOW_CYCLES * POINTS_PER_CYCLE)
    window = np.clip(window, 0, trim.STATIC_WINDOWS - 1)
    held = phase - drift * (trim.STATIC_WINDOWS - 1 - window)
    out = amplitude * np.cos(2 * math.pi * F * t + np.radians(held))
    return {"time": t, "out": out, "idd": np.full_like(t, 0.02), "lo": lo_wave(sample)}


def sweep_phase(code):
    return 30.0 - AMPM_SLOPE * (measure.FULL_CODE - code)


def sweep_waves():
    """The 16-code sweep with one sine per code window."""
    codes = trim.SWEEP_CODES
    cycles = (measure.RESET_PERIODS + len(codes)) * measure.CYCLES_PER_CODE
    sample = np.arange(cycles * POINTS_PER_CYCLE + 1)
    t = sample / (POINTS_PER_CYCLE * F)
    index = (sample - 1) // (POINTS_PER_CYCLE * measure.CYCLES_PER_CODE) - measure.RESET_PERIODS
    index = np.clip(index, 0, len(codes) - 1)
    phase = np.radians([sweep_phase(code) for code in codes])[index]
    amplitude = (0.02 * np.asarray(codes))[index]
    out = amplitude * np.cos(2 * math.pi * F * t + phase)
    return {"time": t, "out": out, "idd": np.full_like(t, 0.02), "lo": lo_wave(sample)}


def write_data(path, waves):
    rows = np.column_stack([waves[name] for name in measure.COLUMNS])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(measure.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_folder(folder, trims, drift=None):
    """Data files of a search whose static runs give STEPS."""
    drift = drift or {}
    runs = trim.static_runs(trims)
    for code, trim_code in runs:
        phase = LOW_PHASE + (STEPS[trim_code] if code == trim.HIGH_CODE else 0.0)
        waves = static_waves(phase, 0.02 * code, drift.get((code, trim_code), 0.0))
        write_data(folder / trim.data_name(code, trim_code), waves)
    write_data(folder / trim.SWEEP_DATA, sweep_waves())
    return runs


def sweep_values():
    codes = trim.SWEEP_CODES
    return ([0.02 * code for code in codes], [sweep_phase(code) for code in codes],
            [0.01] * len(codes))


# Runs and sources

def test_runs_take_code_31_once_then_code_35():
    print("checking the static runs")
    assert trim.static_runs([3, 4, 5]) == [(31, 4), (35, 3), (35, 4), (35, 5)]
    assert trim.static_runs(list(range(8)))[0] == (31, trim.MID_TRIM)
    assert len(trim.static_runs(list(range(8)))) == 9


@pytest.mark.parametrize("recorded, expected", [
    (4, [3, 4, 5]), (0, [0, 1]), (7, [6, 7]), (1, [0, 1, 2]),
])
def test_ci_mode_takes_the_neighbours(recorded, expected):
    print(f"checking the CI codes around {recorded}")
    assert trim.searched_codes("ci", recorded) == expected
    assert trim.searched_codes("full", recorded) == list(range(8))


def test_unknown_mode_fails():
    with pytest.raises(measure.MeasureError):
        trim.searched_codes("half", 4)


def test_windows_follow_the_registering_edge():
    print("checking the static windows")
    windows = trim.static_windows()
    period = 1 / F
    assert len(windows) == trim.STATIC_WINDOWS
    assert windows[0][0] == pytest.approx(trim.STATIC_LEAD_CYCLES * period)
    assert windows[0][0] > trim.CLOCK_EDGE_CYCLES * period > trim.RESET_RELEASE_CYCLES * period
    for (t0, t1), (next0, _) in zip(windows, windows[1:]):
        assert t1 - t0 == pytest.approx(trim.WINDOW_CYCLES * period)
        assert next0 == pytest.approx(t1)
    assert windows[-1][1] == pytest.approx(trim.static_stop())


def level_at(points, time):
    times = [point[0] for point in points]
    levels = [point[1] for point in points]
    if len(points) == 1:
        return levels[0]
    return float(np.interp(time, times, levels))


@pytest.mark.parametrize("code, trim_code", [(35, 6), (31, 4), (35, 1)])
def test_static_sources_hold_the_code(code, trim_code):
    print(f"checking the sources of code {code} at trim code {trim_code}")
    sources = trim.static_sources(code, trim_code, VDD)
    late = trim.static_stop()
    acw = sum(round(level_at(sources[f"vacw{bit}"], late) / VDD) << bit for bit in range(6))
    held = sum(round(level_at(sources[f"vtrim{bit}"], late) / VDD) << bit for bit in range(3))
    assert (acw, held) == (code, trim_code)
    release = trim.RESET_RELEASE_CYCLES / F
    assert level_at(sources["vrst"], release - 1e-12) == 0
    assert level_at(sources["vrst"], release + 2 * trim.EDGE) == VDD

    # One clock edge registers the code, after the reset
    edge = trim.CLOCK_EDGE_CYCLES / F
    assert level_at(sources["vbb"], edge - 1e-12) == 0
    assert level_at(sources["vbb"], edge + 2 * trim.EDGE) == VDD
    assert level_at(sources["vbb"], late) == VDD


def test_sweep_clock_is_that_of_the_whole_testbench():
    print("checking the sweep clock")
    clock = trim.sweep_sources(VDD)["vbb"]
    period = trim.bb_period()
    for index in range(measure.RESET_PERIODS + len(trim.SWEEP_CODES)):
        start = index * period
        assert level_at(clock, start + 2 * trim.EDGE) == VDD
        assert level_at(clock, start + period / 2 - 1e-12) == VDD
        assert level_at(clock, start + period / 2 + 2 * trim.EDGE) == 0
        assert level_at(clock, start + period - 1e-12) == 0
    assert clock[-1][0] > trim.sweep_stop()


def test_sweep_sources_step_through_the_codes():
    print("checking the sweep sources")
    sources = trim.sweep_sources(VDD)
    for index, code in enumerate(trim.SWEEP_CODES):
        middle = trim.sweep_start(index)
        acw = sum(round(level_at(sources[f"vacw{bit}"], middle) / VDD) << bit for bit in range(6))
        held = sum(round(level_at(sources[f"vtrim{bit}"], middle) / VDD) << bit for bit in range(3))
        assert (acw, held) == (code, trim.MID_TRIM), f"window {index}"


WHOLE_DECK = """* Whole circuit
.include spice/foudra_core.spice
.include spice/foudra_array.spice
.include params/trim.spice
"""


def project(root):
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "benches" / "whole.sp").write_text(WHOLE_DECK)
    (root / "spice" / "foudra_core.spice").write_text(".subckt foudra_core a b\n.ends\n")
    (root / "spice" / "foudra_array.spice").write_text(".subckt foudra_array a b\n.ends\n")
    return root


def test_deck_takes_the_circuit_of_the_whole_testbench(tmp_path):
    print("reading the includes of a whole testbench")
    root = project(tmp_path)
    assert trim.circuit_files(str(root)) == ["spice/foudra_core.spice", "spice/foudra_array.spice"]
    (root / "benches" / "whole.sp").write_text("* Whole circuit\n.include params/trim.spice\n")
    with pytest.raises(measure.MeasureError):
        trim.circuit_files(str(root))


def test_deck_leaves_out_cells_that_signoff_gives(tmp_path):
    print("dropping an include whose cells are in the signoff netlist")
    root = project(tmp_path / "project")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt foudra_array a b\n.ends\n")
    assert trim.circuit_files(str(root), str(cells)) == ["spice/foudra_core.spice"]
    (root / "spice" / "foudra_array.spice").unlink()
    with pytest.raises(measure.MeasureError):
        trim.circuit_files(str(root), str(cells))


def test_deck_runs_each_static_run_then_the_sweep(tmp_path):
    print("checking the runs of a written deck")
    runs = trim.static_runs([2, 6])
    deck = tmp_path / "trim.sp"
    root = project(tmp_path / "project")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt foudra_unit a b\n.ends\n")
    trim.write_deck(str(deck), runs, True, VDD, str(root), "header.spice", str(cells))
    text = deck.read_text()
    assert f".include {root}/spice/foudra_core.spice" in text
    assert "trim.spice" not in text
    lines = text.splitlines()
    trans = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    written = [line.split()[1] for line in lines if line.startswith("wrdata ")]
    assert written == [trim.data_name(code, trim_code) for code, trim_code in runs] + [trim.SWEEP_DATA]
    assert len(trans) == len(runs) + 1
    assert trim.core_deck.TRUNCATION_LINE in lines[:trans[0]]

    # Every source is set afresh ahead of each transient
    start = 0
    for number in trans:
        altered = {line.split()[1] for line in lines[start:number] if line.startswith("alter ")}
        assert altered >= {"@vrst[pwl]", "@vbb[pwl]", "@vacw0[pwl]", "@vacw5[pwl]", "@vtrim2[pwl]"}
        start = number
    assert float(lines[trans[0]].split()[2]) == pytest.approx(trim.static_stop() + trim.EDGE, rel=1e-5)
    assert float(lines[trans[0]].split()[4]) == pytest.approx(trim.STATIC_MAX_STEP, rel=1e-5)
    assert float(lines[trans[-1]].split()[2]) == pytest.approx(trim.sweep_stop() + trim.EDGE, rel=1e-5)
    assert float(lines[trans[-1]].split()[4]) == pytest.approx(trim.SWEEP_MAX_STEP, rel=1e-5)

    # A session of the sweep alone
    trim.write_deck(str(deck), [], True, VDD, str(root), "header.spice", str(cells))
    lines = deck.read_text().splitlines()
    assert [line.split()[1] for line in lines if line.startswith("wrdata ")] == [trim.SWEEP_DATA]


def test_sessions_hold_every_run_once():
    print("splitting a full search into sessions of one transient each")
    runs = trim.static_runs(list(range(8)))
    sessions = trim.sessions_of(runs)
    held = [run for part, _ in sessions for run in part]
    assert sorted(held) == sorted(runs)
    assert all(len(part) == 1 for part, sweep in sessions if not sweep)
    assert [sweep for _, sweep in sessions].count(True) == 1
    assert sessions[0] == ([], True)
    assert len(sessions) == len(runs) + 1
    assert trim.session_outputs(*sessions[0])[-1] == trim.SWEEP_DATA


# Measurement on synthetic waves

def test_static_run_reads_phase_and_settling():
    print("measuring a synthetic static run that still moves by 0.013 deg")
    amplitudes, phases = trim.static_phases(static_waves(12.5, 0.7, drift=0.013))
    amplitude, phase, settle = trim.static_result(amplitudes, phases)
    _, earlier, _ = trim.static_result(*trim.static_phases(static_waves(2.5, 0.3)))
    assert amplitude == pytest.approx(0.7, rel=5e-3)
    assert phase - earlier == pytest.approx(10.0, abs=1e-3)
    assert settle == pytest.approx(0.013, abs=1e-3)
    _, _, settle = trim.static_result(*trim.static_phases(static_waves(12.5, 0.7, drift=-0.04)))
    assert settle == pytest.approx(-0.04, abs=1e-3)


def test_steps_match_a_known_signal(tmp_path):
    print("measuring synthetic steps for trim codes 0 to 7")
    runs = run_folder(tmp_path, list(range(8)))
    result = trim.measure_folder(str(tmp_path), runs, VDD, 4)
    for trim_code, step in STEPS.items():
        assert result[f"step_t{trim_code}_deg"] == pytest.approx(step, abs=0.01)
    assert result["best_trim_code"] == 3
    assert result["recorded_trim_code"] == 4
    assert result["trim_offset"] == -1
    assert result["settle_max_deg"] == pytest.approx(0.0, abs=1e-3)


def test_untrimmed_ampm_of_a_known_sweep(tmp_path):
    print("measuring the synthetic sweep at the mid trim code")
    runs = run_folder(tmp_path, [3, 4, 5])
    result = trim.measure_folder(str(tmp_path), runs, VDD, 4)
    assert result["ampm_untrimmed_pp_deg"] == pytest.approx(AMPM_SLOPE * 60, abs=0.01)
    assert set(result) >= {"step_t3_deg", "step_t4_deg", "step_t5_deg"}
    assert "step_t2_deg" not in result


@pytest.mark.parametrize("drift", [
    {(31, 4): 0.03, (35, 4): -0.005},
    {(31, 4): -0.005, (35, 4): 0.03},
    {(35, 5): -0.03, (35, 3): 0.01},
])
def test_settling_takes_the_largest_of_every_run(tmp_path, drift):
    print(f"measuring a search whose runs still move by {drift}")
    runs = run_folder(tmp_path, [3, 4, 5], drift)
    result = trim.measure_folder(str(tmp_path), runs, VDD, 4)
    assert result["settle_max_deg"] == pytest.approx(0.03, abs=2e-3)
    for (code, trim_code), value in drift.items():
        assert result[f"settle_c{code}_t{trim_code}_deg"] == pytest.approx(value, abs=2e-3)


# Choice of the best code

@pytest.mark.parametrize("steps, expected", [
    ({3: 2.0, 4: -0.5, 5: 1.0}, 4),
    ({5: 1.0, 4: -0.5, 3: 2.0}, 4),
    ({3: -0.4, 4: 0.9, 5: 1.5}, 3),
    ({3: 1.5, 4: 0.9, 5: -0.4}, 5),
    ({0: -0.3, 1: 0.6}, 0),
    ({0: 0.6, 1: -0.3}, 1),
])
def test_best_code_takes_the_smallest_step(steps, expected):
    print(f"choosing from {steps}")
    assert trim.best_code(steps, recorded=4) == expected


def test_best_code_tie_keeps_the_recorded_code():
    assert trim.best_code({3: 0.5, 4: -0.5, 5: 0.5}, recorded=4) == 4
    assert trim.best_code({3: -0.5, 4: 0.8, 5: 0.5}, recorded=5) == 5


@pytest.mark.parametrize("steps", [{}, {3: 0.1, 4: float("nan")}, {4: float("inf")}])
def test_best_code_refuses_bad_steps(steps):
    with pytest.raises(measure.MeasureError):
        trim.best_code(steps, recorded=4)


# Missing or garbled input

def test_short_static_run_fails(tmp_path):
    print("cutting a static run short of its last window")
    runs = run_folder(tmp_path, [4])
    cycles = trim.STATIC_LEAD_CYCLES + trim.STATIC_WINDOWS * trim.WINDOW_CYCLES - 2
    write_data(tmp_path / trim.data_name(35, 4), static_waves(LOW_PHASE, 0.7, cycles=cycles))
    with pytest.raises(measure.MeasureError):
        trim.measure_folder(str(tmp_path), runs, VDD, 4)


def test_missing_run_fails(tmp_path):
    runs = run_folder(tmp_path, [3, 4, 5])
    (tmp_path / trim.data_name(35, 5)).unlink()
    with pytest.raises(measure.MeasureError):
        trim.measure_folder(str(tmp_path), runs, VDD, 4)
    run_folder(tmp_path, [3, 4, 5])
    (tmp_path / trim.SWEEP_DATA).unlink()
    with pytest.raises(measure.MeasureError):
        trim.measure_folder(str(tmp_path), runs, VDD, 4)


def test_nan_phase_fails():
    statics = {(31, 4): (0.6, 10.0, 0.0), (35, 4): (0.7, float("nan"), 0.0)}
    with pytest.raises(measure.MeasureError):
        trim.search_figures(statics, sweep_values(), 4)
    with pytest.raises(measure.MeasureError):
        trim.static_result([0.7] * trim.STATIC_WINDOWS, [1.0] * (trim.STATIC_WINDOWS - 1) + [float("nan")])


def test_flat_output_fails():
    statics = {(31, 4): (0.7, 10.0, 0.0), (35, 4): (0.7, 11.0, 0.0)}
    with pytest.raises(measure.MeasureError):
        trim.search_figures(statics, sweep_values(), 4)


def test_search_without_code_31_fails():
    statics = {(35, 3): (0.7, 11.0, 0.0), (35, 4): (0.7, 12.0, 0.0)}
    with pytest.raises(measure.MeasureError):
        trim.search_figures(statics, sweep_values(), 4)


def test_window_count_mismatch_fails():
    count = trim.STATIC_WINDOWS - 1
    with pytest.raises(measure.MeasureError):
        trim.static_result([0.5] * count, [0.0] * count)


@pytest.mark.parametrize("content", [None, "", "time out idd lo\n", "time out idd lo\n1 2 x 4\n"])
def test_missing_or_garbled_data_fails(tmp_path, content):
    runs = run_folder(tmp_path, [4])
    path = tmp_path / trim.data_name(31, 4)
    path.unlink()
    if content is not None:
        path.write_text(content)
    with pytest.raises(measure.MeasureError):
        trim.measure_folder(str(tmp_path), runs, VDD, 4)


# Parameter file

def test_recorded_code_is_read(tmp_path):
    path = tmp_path / "trim.spice"
    path.write_text("* comment\n.param trim_code=5\n")
    assert trim.read_recorded(str(path)) == 5


@pytest.mark.parametrize("content", [
    None, "", "* no code\n", ".param trim_code=x\n", ".param trim_code=9\n",
    ".param trim_code=-1\n", ".param trim_code=3\n.param trim_code=4\n",
])
def test_bad_parameter_file_fails(tmp_path, content):
    path = tmp_path / "trim.spice"
    if content is not None:
        path.write_text(content)
    with pytest.raises(measure.MeasureError):
        trim.read_recorded(str(path))


def full_log(steps, best, recorded=4, settle=0.004):
    lines = ["trim.py: full search at tt"]
    lines += [f"step_t{code}_deg = {step}" for code, step in steps.items()]
    lines += [f"settle_max_deg = {settle}"]
    lines += [f"best_trim_code = {best}", f"recorded_trim_code = {recorded}",
              f"trim_offset = {best - recorded}", "ampm_untrimmed_pp_deg = 12.5"]
    return "\n".join(lines) + "\n"


def test_record_writes_the_best_code(tmp_path):
    print("recording a full search")
    log = tmp_path / "command.log"
    log.write_text(full_log(STEPS, 3))
    param = tmp_path / "trim.spice"
    assert trim.record(str(log), str(param)) == 3
    text = param.read_text().splitlines()
    assert "make trim" in text[1] and "scripts/trim.py" in text[1]
    assert trim.read_recorded(str(param)) == 3


@pytest.mark.parametrize("content", [
    None,
    full_log({3: -0.7, 4: 1.9, 5: 4.4}, 3),
    full_log(STEPS, 4),
    full_log(STEPS, 3).replace("step_t6_deg = 7.3", "step_t6_deg = nan"),
    full_log(STEPS, 3).replace("best_trim_code = 3\n", ""),
    full_log(STEPS, 3, settle=0.03),
    full_log(STEPS, 3, settle="nan"),
    full_log(STEPS, 3).replace("settle_max_deg = 0.004\n", ""),
])
def test_record_refuses_a_partial_or_unsettled_log(tmp_path, content):
    log = tmp_path / "command.log"
    if content is not None:
        log.write_text(content)
    param = tmp_path / "trim.spice"
    param.write_text(".param trim_code=4\n")
    with pytest.raises(measure.MeasureError):
        trim.record(str(log), str(param))
    assert trim.read_recorded(str(param)) == 4


def test_search_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["search", "--codes", "ci"]) == 1
    assert "error" in capsys.readouterr().err


def test_simulation_needs_the_signoff_start_up_file(tmp_path, monkeypatch):
    print("running without signoff's start-up file")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    decks = [(str(tmp_path / "trim_0.sp"), [trim.SWEEP_DATA])]
    with pytest.raises(measure.MeasureError, match="spiceinit"):
        trim.simulate(str(tmp_path), decks)
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(measure.MeasureError, match="spiceinit"):
        trim.simulate(str(tmp_path), decks)


SMALL_DECK = """* Small deck
v1 a 0 1
r1 a 0 1k
.control
op
let va = v(a)
wrdata {name} va
.endc
.end
"""


def test_sessions_run_at_once_and_each_is_checked(tmp_path, monkeypatch):
    print("running two small ngspice sessions, one of which writes nothing")
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    (tmp_path / "trim_0.sp").write_text(SMALL_DECK.format(name="first.dat"))
    (tmp_path / "trim_1.sp").write_text(SMALL_DECK.format(name="second.dat"))
    decks = [(str(tmp_path / "trim_0.sp"), ["first.dat"]), (str(tmp_path / "trim_1.sp"), ["second.dat"])]
    trim.simulate(str(tmp_path), decks)
    assert (tmp_path / "first.dat").is_file() and (tmp_path / "second.dat").is_file()

    # One at a time, and a limit under one fails
    (tmp_path / "first.dat").unlink()
    (tmp_path / "second.dat").unlink()
    trim.simulate(str(tmp_path), decks, parallel=1)
    assert (tmp_path / "first.dat").is_file() and (tmp_path / "second.dat").is_file()
    with pytest.raises(measure.MeasureError, match="at least one"):
        trim.simulate(str(tmp_path), decks, parallel=0)

    (tmp_path / "trim_1.sp").write_text(SMALL_DECK.format(name="other.dat"))
    with pytest.raises(measure.MeasureError, match="second.dat"):
        trim.simulate(str(tmp_path), decks)
