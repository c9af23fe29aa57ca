# OFDM EVM tests

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "evm.py"
_spec = importlib.util.spec_from_file_location("evm", SCRIPT)
evm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(evm)

CODES = np.array(evm.CODES)
ALL_CODES = np.arange(63)
LSB = 0.02
LINEAR = (LSB * CODES, np.zeros(len(CODES)))
LINEAR_MODEL = (LSB * ALL_CODES, np.zeros(len(ALL_CODES)))

# AM-PM of 8 deg peak to peak, falling from code 2 to code 62
AMPM = 4.0 - 8.0 * (CODES - 2) / 60


def write_table(path, codes, amplitudes, phases, header="code amplitude_v phase_deg"):
    rows = [header] + [f"{code} {amplitude:.6f} {phase:.4f}"
                       for code, amplitude, phase in zip(codes, amplitudes, phases)]
    Path(path).write_text("\n".join(rows) + "\n")
    return path


def model_of(phases):
    """Model table that follows the transistor table at the integer codes."""
    held = np.concatenate(([phases[0]], phases))
    return LSB * ALL_CODES, np.interp(ALL_CODES, np.concatenate(([0], CODES)), held)


def expected_evm_db(offset_deg):
    """EVM of the linear table through a model whose phase is offset_deg
    above code 31, worked out on the samples: the amplitude rounded to whole
    LSBs, the phase turned where the code is above 31, and each symbol's
    data subcarriers compared with the sent ones after the best gain."""
    samples, sent = evm.signal(LSB * 62)
    codes = np.floor(np.abs(samples) / LSB + 0.5)
    turned = np.where(codes > 31, math.radians(offset_deg), 0.0)
    output = LSB * codes * np.exp(1j * (np.angle(samples) + turned))
    half = evm.DATA_SUBCARRIERS // 2
    bins = [index % evm.POINTS for index in range(-half, half + 1) if index != 0]
    received = np.fft.fft(output, axis=1)[:, bins]
    best = np.sum(received * np.conj(sent)) / np.sum(np.abs(sent) ** 2)
    error = np.sum(np.abs(received - best * sent) ** 2) / abs(best) ** 2
    return 10 * math.log10(error / np.sum(np.abs(sent) ** 2))


def run_command(transistor, model, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--transistor", str(transistor),
                           "--model", str(model), *extra],
                          capture_output=True, text=True, check=False)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture
def linear_files(tmp_path):
    transistor = write_table(tmp_path / "transistor.txt", CODES, *LINEAR)
    model = write_table(tmp_path / "model.txt", ALL_CODES, *LINEAR_MODEL)
    return transistor, model


# Known constellation error

@pytest.mark.parametrize("rms", [0.01, 0.05, 0.2])
def test_known_error_vectors(rms):
    print(f"adding error vectors of {rms} rms to 64-QAM symbols")
    rng = np.random.default_rng(7)
    sent = evm.qam(rng, (40, 300))
    error = rng.normal(size=sent.shape) + 1j * rng.normal(size=sent.shape)

    # Make the error orthogonal to the symbols, so that the best gain stays 1
    error -= np.sum(np.conj(sent) * error) / np.sum(np.abs(sent) ** 2) * sent
    error *= rms / np.sqrt(np.mean(np.abs(error) ** 2))

    expected = 10 * math.log10(rms**2 / np.mean(np.abs(sent) ** 2))
    assert np.mean(np.abs(sent) ** 2) == pytest.approx(1.0, abs=0.05)
    assert evm.evm_db(sent + error, sent) == pytest.approx(expected, abs=0.01)

    # Turn and scale the received symbols
    print("turning and scaling the received symbols")
    received = 0.3 * np.exp(1j * 2.1) * (sent + error)
    assert evm.evm_db(received, sent) == pytest.approx(expected, abs=0.01)


def test_gain_fit_of_a_scaled_copy():
    print("fitting the gain of a scaled, turned copy")
    sent = evm.qam(np.random.default_rng(3), (4, 300))
    assert evm.gain(-0.4j * sent, sent) == pytest.approx(-0.4j)
    with pytest.raises(evm.MeasureError):
        evm.gain(np.zeros_like(sent), sent)


# Signal

def test_signal_peak_and_papr():
    print("checking the clipped OFDM")
    samples, sent = evm.signal(1.3)
    assert samples.shape == (evm.SYMBOLS, evm.POINTS)
    assert sent.shape == (evm.SYMBOLS, evm.DATA_SUBCARRIERS)
    assert evm.SAMPLE_RATE == pytest.approx(30.72e6)
    assert np.abs(samples).max() == pytest.approx(1.3)
    assert evm.papr_db(samples) == pytest.approx(8.0, abs=0.05)


def test_signal_is_seeded():
    print("drawing the symbols twice with a seed and once with another")
    first = evm.signal(1.0, seed=5)[1]
    assert np.array_equal(first, evm.signal(1.0, seed=5)[1])
    assert not np.array_equal(first, evm.signal(1.0, seed=6)[1])


def test_clip_keeps_phase():
    print("clipping a ramp of growing amplitude")
    samples = np.linspace(0.01, 1.0, 1000) * np.exp(1j * np.linspace(-3, 3, 1000))
    clipped = evm.clip(samples, 2.0)
    assert evm.papr_db(clipped) == pytest.approx(2.0, abs=1e-6)
    assert np.allclose(np.angle(clipped), np.angle(samples))
    with pytest.raises(evm.MeasureError):
        evm.clip(np.ones(10, dtype=complex), 2.0)


# Lookup table and predistortion

def test_predistortion_inverts_the_table():
    print("predistorting amplitudes that sit on whole codes of a bent table")
    amplitudes = 0.6 * np.sqrt(CODES / 62)
    lookup = evm.table(amplitudes, AMPM)
    wanted = np.array([0, 1, 2, 5, 31, 33, 61, 62])
    levels, phases = evm.table_at(lookup, wanted)
    samples = levels * np.exp(1j * 0.5)
    codes, commanded = evm.predistort(samples, lookup)
    assert list(codes) == list(wanted)

    # Skip code 0, whose zero sample has no phase
    assert np.allclose(commanded[1:], 0.5 - np.radians(phases[1:]))
    assert phases[0] == phases[2] == pytest.approx(AMPM[0])


def test_table_unwraps_phases_across_180():
    print("interpolating phases that wrap across 180 deg")
    phases = np.array([178.0, 179.0, 179.5, -179.8, -179.0] + [-178.0] * 11)
    lookup = evm.table(LSB * CODES, phases)
    _, between = evm.table_at(lookup, [10, 14])
    assert between == pytest.approx([179.25, 179.85])


# Chain through the model

def test_matched_linear_model_reads_the_floor():
    print("running a linear model equal to its table")
    result = evm.measure(LINEAR, LINEAR_MODEL)
    print(f"evm_db = {result['evm_db']:.3f}, evm_floor_db = {result['evm_floor_db']:.3f}")
    assert result["evm_db"] == pytest.approx(result["evm_floor_db"], abs=1e-9)
    assert result["evm_floor_db"] == pytest.approx(expected_evm_db(0.0), abs=0.01)
    assert -42 < result["evm_floor_db"] < -37
    assert result["papr_db"] == pytest.approx(8.0, abs=0.05)


@pytest.mark.parametrize("offset", [5.0, -5.0, 15.0])
def test_phase_offset_above_code_31(offset):
    print(f"turning the model's phase by {offset} deg above code 31")
    phases = np.where(ALL_CODES > 31, offset, 0.0)
    result = evm.measure(LINEAR, (LINEAR_MODEL[0], phases))
    expected = expected_evm_db(offset)
    print(f"evm_db = {result['evm_db']:.3f}, worked out {expected:.3f}")
    assert result["evm_db"] == pytest.approx(expected, abs=0.01)
    assert result["evm_db"] > result["evm_floor_db"] + 5


@pytest.mark.parametrize("factor", [0.5, 1.7])
def test_model_gain_error_is_removed(factor):
    print(f"scaling the model by {factor}")
    result = evm.measure(LINEAR, (factor * LINEAR_MODEL[0], LINEAR_MODEL[1] + 30.0))
    assert result["evm_db"] == pytest.approx(result["evm_floor_db"], abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_swapped_phase_reads_worse(sign):
    print(f"table AM-PM of sign {sign} against a model of either sign")
    amplitudes = LSB * CODES
    matched = evm.measure((amplitudes, sign * AMPM), model_of(sign * AMPM))
    swapped = evm.measure((amplitudes, sign * AMPM), model_of(-sign * AMPM))
    print(f"matched {matched['evm_db']:.2f} dB, swapped {swapped['evm_db']:.2f} dB")
    assert matched["evm_db"] == pytest.approx(matched["evm_floor_db"], abs=1e-6)
    assert swapped["evm_db"] > matched["evm_db"] + 5


def test_wrapped_model_phases_match_the_table():
    print("matching a table and a model whose phases wrap across 180 deg")
    phases = 175.0 + 0.2 * CODES
    wrapped = (phases + 180) % 360 - 180
    model_amplitudes, model_phases = model_of(phases)
    result = evm.measure((LSB * CODES, wrapped), (model_amplitudes, (model_phases + 180) % 360 - 180))
    assert result["evm_db"] == pytest.approx(result["evm_floor_db"], abs=1e-6)


def test_constellation_reads_the_evm():
    print("taking the equalised constellation of a 5 deg offset")
    model = (LINEAR_MODEL[0], np.where(ALL_CODES > 31, 5.0, 0.0))
    received, sent = evm.constellation(LINEAR, model)
    assert received.shape == sent.shape == (evm.SYMBOLS * evm.DATA_SUBCARRIERS,)
    by_hand = 10 * math.log10(np.mean(np.abs(received - sent) ** 2) / np.mean(np.abs(sent) ** 2))
    assert by_hand == pytest.approx(evm.measure(LINEAR, model)["evm_db"], abs=1e-9)


# Files and command line

def test_command_line_figures(linear_files):
    print("running the command on a linear table and model")
    run = run_command(*linear_files)
    assert run.returncode == 0, run.stderr
    assert "evm.py:" in run.stderr
    printed = parse_figures(run.stdout)
    assert list(printed) == ["evm_db", "papr_db", "evm_floor_db"]
    assert printed["evm_db"] == pytest.approx(printed["evm_floor_db"], abs=1e-4)
    assert printed["papr_db"] == pytest.approx(8.0, abs=0.05)


def test_command_line_seed(linear_files, tmp_path):
    print("running the command with two seeds")
    model = write_table(tmp_path / "offset.txt", ALL_CODES, LINEAR_MODEL[0],
                        np.where(ALL_CODES > 31, 5.0, 0.0))
    first = parse_figures(run_command(linear_files[0], model, "--seed", "2").stdout)
    second = parse_figures(run_command(linear_files[0], model, "--seed", "3").stdout)
    assert first["evm_db"] != second["evm_db"]


def test_reading_tables(linear_files, tmp_path):
    print("reading both tables back")
    amplitudes, _ = evm.read_transistor(linear_files[0])
    assert amplitudes == pytest.approx(LINEAR[0])
    amplitudes, _ = evm.read_model(linear_files[1])
    assert amplitudes[0] == 0.0 and len(amplitudes) == 63

    # Write the rows in exponent form
    print("measuring tables written in exponent form")
    rows = ["code amplitude_v phase_deg"] + [f"{code} {LSB * code:.9e} {phase:.9e}"
                                             for code, phase in zip(CODES, AMPM)]
    transistor = tmp_path / "exponent.txt"
    transistor.write_text("\n".join(rows) + "\n")
    result = evm.measure_files(transistor, write_table(tmp_path / "matched.txt", ALL_CODES, *model_of(AMPM)))
    assert result["evm_db"] == pytest.approx(result["evm_floor_db"], abs=0.01)


def rows(codes, amplitudes, phases):
    return [f"{code} {amplitude} {phase}" for code, amplitude, phase in zip(codes, amplitudes, phases)]


TRANSISTOR_ROWS = rows(CODES, LSB * CODES, AMPM)
MODEL_ROWS = rows(ALL_CODES, LSB * ALL_CODES, np.zeros(63))

BAD_TRANSISTOR = {
    "bad header": ["code amplitude phase"] + TRANSISTOR_ROWS,
    "missing code": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:5] + TRANSISTOR_ROWS[6:],
    "repeated code": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:6] + TRANSISTOR_ROWS[5:],
    "extra code": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS + ["63 1.3 0"],
    "out of order": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:4] + [TRANSISTOR_ROWS[5],
                                                                          TRANSISTOR_ROWS[4]]
                    + TRANSISTOR_ROWS[6:],
    "NaN": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:3] + ["16 nan 1.0"] + TRANSISTOR_ROWS[4:],
    "infinite phase": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:3] + ["16 0.32 inf"]
                      + TRANSISTOR_ROWS[4:],
    "text field": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:3] + ["16 0.32 deg"]
                  + TRANSISTOR_ROWS[4:],
    "fractional code": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:3] + ["16.0 0.32 1.0"]
                       + TRANSISTOR_ROWS[4:],
    "short row": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:3] + ["16 0.32"] + TRANSISTOR_ROWS[4:],
    "blank line": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:3] + [""] + TRANSISTOR_ROWS[3:],
    "not rising": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:3] + ["16 0.23 1.0"]
                  + TRANSISTOR_ROWS[4:],
    "flat": ["code amplitude_v phase_deg"] + TRANSISTOR_ROWS[:3] + ["16 0.24 1.0"] + TRANSISTOR_ROWS[4:],
    "zero at code 2": ["code amplitude_v phase_deg", "2 0 0"] + TRANSISTOR_ROWS[1:],
    "empty": [],
}

BAD_MODEL = {
    "bad header": ["code amplitude_v"] + MODEL_ROWS,
    "missing code": ["code amplitude_v phase_deg"] + MODEL_ROWS[:-1],
    "repeated code": ["code amplitude_v phase_deg"] + MODEL_ROWS[:10] + MODEL_ROWS[9:],
    "NaN": ["code amplitude_v phase_deg"] + MODEL_ROWS[:9] + ["9 0.18 nan"] + MODEL_ROWS[10:],
    "negative amplitude": ["code amplitude_v phase_deg"] + MODEL_ROWS[:9] + ["9 -0.18 0"] + MODEL_ROWS[10:],
}


@pytest.mark.parametrize("case", BAD_TRANSISTOR)
def test_bad_transistor_table_fails(case, linear_files, tmp_path):
    print(f"reading a transistor table with {case}")
    path = tmp_path / "bad.txt"
    path.write_text("".join(line + "\n" for line in BAD_TRANSISTOR[case]))
    with pytest.raises(evm.MeasureError):
        evm.read_transistor(path)
    run = run_command(path, linear_files[1])
    assert run.returncode != 0
    assert run.stdout == ""
    assert "evm.py: error:" in run.stderr


@pytest.mark.parametrize("case", BAD_MODEL)
def test_bad_model_table_fails(case, linear_files, tmp_path):
    print(f"reading a model table with {case}")
    path = tmp_path / "bad.txt"
    path.write_text("".join(line + "\n" for line in BAD_MODEL[case]))
    with pytest.raises(evm.MeasureError):
        evm.read_model(path)
    run = run_command(linear_files[0], path)
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_files_fail(linear_files, tmp_path):
    print("reading tables that are not there")
    missing = tmp_path / "missing.txt"
    with pytest.raises(evm.MeasureError):
        evm.read_transistor(missing)
    with pytest.raises(evm.MeasureError):
        evm.read_model(missing)
    assert run_command(missing, linear_files[1]).returncode != 0
    assert run_command(linear_files[0], missing).returncode != 0


def test_missing_option_fails(linear_files):
    print("running the command without --model")
    run = subprocess.run([sys.executable, str(SCRIPT), "--transistor", str(linear_files[0])],
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0
