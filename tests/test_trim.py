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

# AM-PM of the sweep at the mid trim code: 0.25 deg a code below code 62,
# so 15 deg from code 2 to code 62
AMPM_SLOPE = 0.25

LEAD = 2 * trim.LEAD_IN_PAIRS


def synthetic_waves(plan, window_phases, window_amplitudes, stop_cycles=None):
    """Waveforms with one sine per code window at the given phase against a
    0 to vdd square LO, and a flat supply current."""
    cycles = (measure.RESET_PERIODS + len(plan)) * measure.CYCLES_PER_CODE
    if stop_cycles is not None:
        cycles = stop_cycles
    # Count samples rather than seconds, so that rounding moves no LO edge
    sample = np.arange(cycles * POINTS_PER_CYCLE + 1)
    t = sample / (POINTS_PER_CYCLE * F)
    # Each window ends on the last sample of its own sine, so the jump to the
    # next window falls in the dropped cycles
    index = (sample - 1) // (POINTS_PER_CYCLE * measure.CYCLES_PER_CODE) - measure.RESET_PERIODS
    index = np.clip(index, 0, len(plan) - 1)
    phase = np.radians(np.asarray(window_phases)[index])
    amplitude = np.asarray(window_amplitudes)[index]
    out = amplitude * np.cos(2 * math.pi * F * t + phase)
    lo = VDD * (sample % POINTS_PER_CYCLE < POINTS_PER_CYCLE // 2)
    return {"time": t, "out": out, "idd": np.full_like(t, 0.02), "lo": lo}


def sweep_phase(code):
    return 30.0 - AMPM_SLOPE * (measure.FULL_CODE - code)


def search_waves(trims, stop_cycles=None):
    plan = trim.schedule(trims)
    phases, amplitudes = [], []

    # Give the lead-in a step far from any searched one, so that a lead-in
    # window taken for a pair shows
    for code, _ in plan[:LEAD]:
        phases.append(20.0 + (45.0 if code == 35 else 0.0))
        amplitudes.append(0.02 * code)
    for code, trim_code in plan[LEAD:LEAD + 2 * len(trims)]:
        phases.append(20.0 + (STEPS[trim_code] if code == 35 else 0.0))
        amplitudes.append(0.02 * code)
    for code, _ in plan[LEAD + 2 * len(trims):]:
        phases.append(sweep_phase(code))
        amplitudes.append(0.02 * code)
    return plan, synthetic_waves(plan, phases, amplitudes, stop_cycles)


def measured(trims, recorded=4, waves=None):
    plan, synthetic = search_waves(trims)
    waves = synthetic if waves is None else waves
    codes = [code for code, _ in plan]
    amplitudes, phases, supply_powers = measure.measure_codes(waves, VDD, codes=codes)
    return trim.search_figures(plan, amplitudes, phases, supply_powers, recorded)


def write_data(path, waves):
    rows = np.column_stack([waves[name] for name in measure.COLUMNS])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(measure.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# Window plan

def test_schedule_pairs_then_sweep():
    print("checking the window plan")
    plan = trim.schedule([3, 4, 5])
    assert plan[:LEAD] == [(31, 3), (35, 3)] * trim.LEAD_IN_PAIRS
    assert plan[LEAD:LEAD + 6] == [(31, 3), (35, 3), (31, 4), (35, 4), (31, 5), (35, 5)]
    assert plan[LEAD + 6:] == [(code, 4) for code in trim.SWEEP_CODES]
    assert len(trim.SWEEP_CODES) == 16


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


def pwl_value(text, time):
    fields = text[len("pwl("):-1].split()
    times = [0.0] + [float(field[:-1]) * 1e-9 for field in fields[2::2]]
    levels = [0 if field == "0" else 1 for field in fields[1::2]]
    return float(np.interp(time, times, levels))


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


def test_deck_holds_each_window_code(tmp_path):
    print("checking the ACW and trim sources of a written deck")
    plan = trim.schedule([2, 6])
    deck = tmp_path / "trim.sp"
    root = project(tmp_path / "project")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt foudra_unit a b\n.ends\n")
    trim.write_deck(str(deck), plan, str(root), "header.spice", str(cells))
    text = deck.read_text()
    assert f".include {root}/spice/foudra_core.spice" in text
    assert "trim.spice" not in text
    sources = {}
    for line in text.splitlines():
        if line.startswith(("vacw", "vtrim")):
            name, _, _, text = line.split(" ", 3)
            sources[name] = text
    for index, (code, trim_code) in enumerate(plan):
        middle = trim.window_start(index) + trim.bb_period() / 2
        acw = sum(int(pwl_value(sources[f"vacw{bit}"], middle - trim.bb_period() / 2 + 1e-12)) << bit
                  for bit in range(6))
        held = sum(int(pwl_value(sources[f"vtrim{bit}"], middle)) << bit for bit in range(3))
        assert acw == code, f"window {index}"
        assert held == trim_code, f"window {index}"


# Measurement on synthetic waves

def test_steps_match_a_known_signal():
    print("measuring synthetic steps for trim codes 0 to 7")
    result = measured(list(range(8)))
    for trim_code, step in STEPS.items():
        assert result[f"step_t{trim_code}_deg"] == pytest.approx(step, abs=0.01)
    assert result["best_trim_code"] == 3
    assert result["recorded_trim_code"] == 4
    assert result["trim_offset"] == -1


def test_untrimmed_ampm_of_a_known_sweep():
    print("measuring the synthetic sweep at the mid trim code")
    result = measured([3, 4, 5])
    assert result["ampm_untrimmed_pp_deg"] == pytest.approx(AMPM_SLOPE * 60, abs=0.01)
    assert set(result) >= {"step_t3_deg", "step_t4_deg", "step_t5_deg"}
    assert "step_t2_deg" not in result


def test_search_from_a_data_file(tmp_path):
    print("measuring a synthetic wrdata file")
    plan, waves = search_waves([3, 4, 5])
    path = tmp_path / "trim.dat"
    write_data(path, waves)
    result = trim.measure_file(str(path), plan, VDD, 4)
    assert result["step_t5_deg"] == pytest.approx(STEPS[5], abs=0.01)
    assert result["best_trim_code"] == 3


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

def test_missing_window_fails():
    print("cutting the waves short of the last window")
    plan, waves = search_waves([3, 4, 5])
    short = (measure.RESET_PERIODS + len(plan) - 1) * measure.CYCLES_PER_CODE + 2
    _, cut = search_waves([3, 4, 5], stop_cycles=short)
    with pytest.raises(measure.MeasureError):
        measured([3, 4, 5], waves=cut)


def test_nan_phase_fails():
    plan = trim.schedule([4])
    count = len(plan)
    phases = [0.0] * count
    phases[LEAD + 1] = float("nan")
    with pytest.raises(measure.MeasureError):
        trim.search_figures(plan, [0.02 * c for c, _ in plan], phases, [0.01] * count, 4)


def test_flat_output_fails():
    plan = trim.schedule([4])
    count = len(plan)
    amplitudes = [0.02 * c for c, _ in plan]
    amplitudes[LEAD + 1] = amplitudes[LEAD]
    with pytest.raises(measure.MeasureError):
        trim.search_figures(plan, amplitudes, [0.0] * count, [0.01] * count, 4)


def test_plan_without_pairs_fails():
    plan = trim.schedule([4])
    short = plan[:LEAD] + plan[LEAD + 2:]
    count = len(short)
    with pytest.raises(measure.MeasureError):
        trim.search_figures(short, [0.02 * c for c, _ in short], [0.0] * count, [0.01] * count, 4)


def test_window_count_mismatch_fails():
    plan = trim.schedule([4])
    count = len(plan) - 1
    with pytest.raises(measure.MeasureError):
        trim.search_figures(plan, [0.5] * count, [0.0] * count, [0.01] * count, 4)


@pytest.mark.parametrize("content", [None, "", "time out idd lo\n", "time out idd lo\n1 2 x 4\n"])
def test_missing_or_garbled_data_fails(tmp_path, content):
    path = tmp_path / "trim.dat"
    if content is not None:
        path.write_text(content)
    with pytest.raises(measure.MeasureError):
        trim.measure_file(str(path), trim.schedule([4]), VDD, 4)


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


def full_log(steps, best, recorded=4):
    lines = ["trim.py: full search at tt"]
    lines += [f"step_t{code}_deg = {step}" for code, step in steps.items()]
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
])
def test_record_refuses_a_partial_log(tmp_path, content):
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
