# Real-number model tests

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import core_deck  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
OMEGA = 2 * math.pi * 900e6
UNITS = model.SEGMENT_UNITS

# A made-up array side: 31 units of 70 fF behind 250 ohm each with the PMOS
# switches on and 190 ohm with the NMOS switches on, 150 fF of stray capacitance at
# the top plate, and segment 5 drawn 10% large
UNIT_HIGH = 1 / (250 + 1 / (1j * OMEGA * 70e-15))
UNIT_LOW = 1 / (190 + 1 / (1j * OMEGA * 70e-15))
STRAY = 1j * OMEGA * 150e-15
SEGMENTS = [units * UNIT_HIGH * (1.1 if segment == 5 else 1.0) for segment, units in enumerate(UNITS)]
HIGH = sum(SEGMENTS)
LOW = HIGH / UNIT_HIGH * UNIT_LOW

# A made-up network: each top plate sees 30 + 40j ohm, main_p couples to peak_m and
# main_m to peak_p, and the output takes 12 ohm of transfer from each port, m sides
# reversed
NETWORK = np.array([
    [30 + 40j, 5 + 2j, 0, 8 - 3j],
    [5 + 2j, 30 + 40j, 8 - 3j, 0],
    [0, 8 - 3j, 31 + 38j, 4 + 1j],
    [8 - 3j, 0, 4 + 1j, 31 + 38j],
    [12 + 3j, -12 - 3j, 11 + 4j, -11 - 4j],
])


def main_units(code):
    return min(min(code, 62), 31)


def peak_units(code):
    return max(min(code, 62) - 31, 0)


def enables(units):
    bits = [units % 2, (units // 2) % 2] + [int(units // 4 >= segment - 1) for segment in range(2, 9)]
    return bits


def side(units):
    """Thevenin voltage and impedance of one side, worked out here from the
    model's equations."""
    share = sum(segment for segment, bit in zip(SEGMENTS, enables(units)) if bit) / HIGH
    switched = 1 / ((1 / HIGH + 1 / LOW) / 2)
    total = share * switched + (1 - share) * LOW + STRAY
    impedance = 1 / total
    return 2 * VDD / math.pi * share * switched * impedance, impedance


def linear(code):
    voltages, impedances = [], []
    for port in range(4):
        voltage, impedance = side(main_units(code) if port < 2 else peak_units(code))
        voltages.append(voltage if port % 2 == 0 else -voltage)
        impedances.append(impedance)
    matrix = NETWORK[:4] + np.diag(impedances)
    outputs = []
    for ports in ((0, 1), (2, 3)):
        drive = np.array([voltages[port] if port in ports else 0 for port in range(4)])
        outputs.append(NETWORK[4] @ np.linalg.solve(matrix, drive))
    return outputs


def parts():
    result = {"network": NETWORK}
    for name in model.SIDES:
        result[name] = {"segments": SEGMENTS, "high": HIGH, "low": LOW, "stray": STRAY}
    return result


def run(tmp_path, blocks=()):
    parameters = tmp_path / "model.params"
    model.write_parameters(str(parameters), VDD, parts(), blocks)
    rows = model.run_model(str(tmp_path), str(ROOT), str(parameters), str(tmp_path / "table.txt"))
    return {code: amplitude * cmath.exp(1j * math.radians(phase)) for code, amplitude, phase in rows}


def test_model_solves_the_network_as_written(tmp_path):
    print("running the model without switching factors against its equations")
    table = run(tmp_path)
    assert table[0] == 0
    for code in (1, 2, 5, 17, 31, 32, 40, 62):
        main, peak = linear(code)
        expected = main + (peak if peak_units(code) else 0)
        assert abs(table[code] - expected) < 1e-6 * abs(expected), f"code {code}"


def test_model_carries_the_factors_of_its_block_runs(tmp_path):
    print("running the model with switching factors from made-up block runs")
    main_factors = {2: 0.95 * cmath.exp(1j * math.radians(-20)), 31: 0.80 * cmath.exp(1j * math.radians(10))}
    peak_factors = {9: 0.70 * cmath.exp(1j * math.radians(-30)), 31: 0.60 * cmath.exp(1j * math.radians(-10))}
    blocks = []
    for code in (2, 31, 40, 62):
        main, peak = linear(code)
        value = main * main_factors[main_units(code)] if code <= 31 else (
            main * main_factors[31] + peak * peak_factors[peak_units(code)])
        blocks.append((code, abs(value), math.degrees(cmath.phase(value))))
    table = run(tmp_path, blocks)

    # Block codes come back as measured
    for code, amplitude, phase in blocks:
        assert abs(table[code]) == pytest.approx(amplitude, rel=1e-6)
        assert math.degrees(cmath.phase(table[code])) == pytest.approx(phase, abs=1e-4)

    # Code 16 lies half way from 2 to 31 in gain and phase; code 35 takes the peaking
    # factor of its nearest block code, held below it
    main, _ = linear(16)
    halfway = (16 - 2) / (31 - 2)
    factor = (0.95 + halfway * (0.80 - 0.95)) * cmath.exp(1j * math.radians(-20 + halfway * 30))
    assert table[16] == pytest.approx(main * factor, rel=1e-6)
    main, peak = linear(35)
    assert table[35] == pytest.approx(main * main_factors[31] + peak * peak_factors[9], rel=1e-6)


def test_model_refuses_block_codes_without_code_31(tmp_path):
    print("giving the model block runs that lack code 31")
    with pytest.raises(MeasureError):
        run(tmp_path, [(2, 0.1, 10.0), (40, 1.2, 15.0)])


def test_model_refuses_a_broken_parameter_file(tmp_path):
    print("giving the model an unknown key")
    parameters = tmp_path / "model.params"
    model.write_parameters(str(parameters), VDD, parts())
    parameters.write_text(parameters.read_text() + "nonsense 1 2\n")
    with pytest.raises(MeasureError):
        model.run_model(str(tmp_path), str(ROOT), str(parameters), str(tmp_path / "table.txt"))


def printed_values(coupling=0.0):
    """Printed values of a characterisation run of the made-up array, where
    the AC source on vdd adds coupling per idle unit."""
    values = {}

    def put(name, value):
        values[f"{name}_re"] = value.real
        values[f"{name}_im"] = value.imag

    for row in range(5):
        for column in range(4):
            put(f"network_{row}_{column}", NETWORK[row, column])
    for name in model.SIDES:
        for segment, (admittance, units) in enumerate(zip(SEGMENTS, UNITS)):
            put(f"segment{segment}_{name}", admittance + (31 - units) * coupling)
        put(f"every_{name}", HIGH)
        put(f"none_{name}", 31 * coupling)
        put(f"top_{name}_high_{name}", HIGH + STRAY)
        put(f"top_{name}_low_{name}", LOW + STRAY)
    return values


@pytest.mark.parametrize("coupling", [0.0, 2e-6 + 5e-6j])
def test_characterisation_takes_out_the_idle_coupling(coupling):
    print(f"reading a characterisation with {coupling} S of coupling per idle unit")
    result = model.characterisation(printed_values(coupling))
    for name in model.SIDES:
        for measured, admittance in zip(result[name]["segments"], SEGMENTS):
            assert measured == pytest.approx(admittance, rel=1e-9)
        assert result[name]["stray"] == pytest.approx(STRAY, rel=1e-9)
        assert result[name]["low"] == pytest.approx(LOW, rel=1e-9)
    figures = model.characterisation_figures(result)
    assert figures["weight_p5_pct"] == pytest.approx(100 * (1.1 * 31 / (31 + 0.4) - 1), rel=1e-6)
    assert figures["weight_error_pct"] == pytest.approx(abs(figures["weight_p5_pct"]), rel=1e-9)
    assert figures["ron_high_p_ohm"] == pytest.approx((1 / HIGH).real, rel=1e-9)
    assert figures["stray_m_ff"] == pytest.approx(150, rel=1e-9)


def test_characterisation_needs_every_value():
    print("dropping one printed value")
    values = printed_values()
    del values["none_m_im"]
    with pytest.raises(MeasureError):
        model.characterisation(values)
    values = printed_values()
    values["every_p_re"] = float("nan")
    with pytest.raises(MeasureError):
        model.characterisation(values)


def test_printed_values_are_read_once(tmp_path):
    print("reading an ngspice log")
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\nevery_p_re = 1.5e-03\nnote = text\nevery_p_im = -2e-2\n")
    assert measure.read_figures(str(log)) == {"every_p_re": 1.5e-3, "every_p_im": -2e-2}
    log.write_text("every_p_re = 1.5e-03\nevery_p_re = 1.6e-03\n")
    with pytest.raises(MeasureError):
        measure.read_figures(str(log))
    with pytest.raises(MeasureError):
        measure.read_figures(str(tmp_path / "none.log"))


def table_rows(error_code=None, error_db=0.0, error_deg=0.0):
    rows = []
    for code in range(63):
        amplitude = 0.03 * code
        phase = 100.0 + 0.1 * code
        if code == error_code:
            amplitude *= 10 ** (error_db / 20)
            phase += error_deg
        rows.append((code, amplitude, phase))
    return rows


def test_comparison_reads_the_worst_code_from_8_up():
    print("comparing a model with known errors")
    codes = (2, 8, 16, 31, 62)
    amplitudes = [0.03 * code for code in codes]
    phases = [100.0 + 0.1 * code for code in codes]

    # An error at code 2 is outside the comparison, one at code 16 is inside
    result = model.compare(table_rows(2, 3.0, 9.0), codes, amplitudes, phases)
    assert result["amplitude_error_db"] == pytest.approx(0, abs=1e-9)
    assert result["phase_error_deg"] == pytest.approx(0, abs=1e-9)
    for sign in (1, -1):
        result = model.compare(table_rows(16, sign * 0.25, sign * 1.5), codes, amplitudes, phases)
        assert result["amplitude_error_db"] == pytest.approx(0.25, rel=1e-6)
        assert result["phase_error_deg"] == pytest.approx(1.5, rel=1e-6)


def test_comparison_wraps_phase_across_180():
    print("comparing phases either side of 180 deg")
    rows = [(code, 0.03 * code, 179.0) for code in range(63)]
    result = model.compare(rows, (8, 62), [0.24, 1.86], [-179.5, -179.5])
    assert result["phase_error_deg"] == pytest.approx(1.5, rel=1e-9)


def test_comparison_needs_output_and_codes():
    print("comparing with a missing code and a dead output")
    with pytest.raises(MeasureError):
        model.compare(table_rows()[:40], (8, 62), [0.24, 1.86], [100.8, 106.2])
    with pytest.raises(MeasureError):
        model.compare(table_rows(), (8, 62), [0.0, 1.86], [100.8, 106.2])
    with pytest.raises(MeasureError):
        model.compare(table_rows(), (2, 4), [0.06, 0.12], [100.2, 100.4])


def test_model_inl_of_a_known_bow():
    print("reading the INL of a table bowed by 1.5 LSB at code 20")
    rows = [(code, 0.03 * code + (0.045 if code == 20 else 0.0), 0.0) for code in range(63)]
    figures = model.model_figures(rows)
    assert figures["model_inl_lsb"] == pytest.approx(1.5, rel=1e-9)
    assert figures["model_pout62_dbm"] == pytest.approx(10 * math.log10(1.86 ** 2 / 100 / 1e-3), rel=1e-9)


def test_block_deck_takes_the_array_testbench(tmp_path):
    print("writing the block runs from the array testbench")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt foudra_main_array a b\n.ends\n")
    deck = tmp_path / "blocks.sp"
    model.write_block_deck(str(deck), str(ROOT), "header.spice", str(cells), (3, 31, 62))
    text = deck.read_text()
    assert f".include {ROOT}/spice/foudra_output_network.spice" in text
    assert f".include {ROOT}/params/trim.spice" in text
    assert [line for line in text.splitlines() if line.startswith(".save")] == [".save v(out) v(lo_src) i(vvdd)"]
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("alterparam")] == ["3", "31", "62"]
    assert text.count("wrdata ") == 3 and "foreach" not in text


def test_decks_with_the_decoder_hold_the_truncation_tolerance(tmp_path):
    print("checking that the sweep deck and the whole testbench set xtrtol ahead of their runs")
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "benches" / "whole.sp").write_text("* Whole circuit\n.include spice/foudra_core.spice\n")
    (root / "spice" / "foudra_core.spice").write_text(".subckt foudra_core a b\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt foudra_main_array a b\n.ends\n")
    deck = tmp_path / "sweep.sp"
    model.write_sweep_deck(str(deck), str(root), "header.spice", str(cells), 1.8, (8, 31, 62), 0, 8, "sweep.dat")
    lines = deck.read_text().splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    assert core_deck.TRUNCATION_LINE in lines[:first]
    whole = (ROOT / "benches" / "whole.sp").read_text().splitlines()
    assert core_deck.TRUNCATION_LINE in whole[:whole.index("run")]
