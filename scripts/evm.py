#!/usr/bin/env python3
# OFDM EVM through the model

import math
import os
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import CODES, FULL_CODE, MeasureError, Parser, print_figures  # noqa: E402

HEADER = ("code", "amplitude_v", "phase_deg")
MODEL_CODES = tuple(range(FULL_CODE + 1))

SUBCARRIER_SPACING = 15e3
BASE_POINTS = 512
OVERSAMPLING = 4
POINTS = BASE_POINTS * OVERSAMPLING
SAMPLE_RATE = POINTS * SUBCARRIER_SPACING
DATA_SUBCARRIERS = 300
SYMBOLS = 40
QAM_LEVELS = 8
PAPR_DB = 8.0
SEED = 1

# Bisection steps on the clip level, each halving its bracket
CLIP_STEPS = 60

Table = namedtuple("Table", "codes amplitudes phases")


def progress(message):
    print(f"evm.py: {message}", file=sys.stderr, flush=True)


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{path}:{number}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: NaN or infinite value")
    return value


def _check_codes(path, found, expected):
    seen = {}
    for number, code in found:
        if code in seen:
            raise MeasureError(f"{path}:{number}: code {code} repeated from line {seen[code]}")
        seen[code] = number
    for number, code in found:
        if code not in expected:
            raise MeasureError(f"{path}:{number}: code {code} does not belong to this table")
    for code in expected:
        if code not in seen:
            raise MeasureError(f"{path}: code {code} missing")
    for (number, code), wanted in zip(found, expected):
        if code != wanted:
            raise MeasureError(f"{path}:{number}: code {code} out of order, expected {wanted}")


def read_table(path, codes):
    """Amplitudes (V) and phases (deg) of a code table, one row for each of
    codes in that order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if tuple(lines[0].split()) != HEADER:
        raise MeasureError(f"{path}:1: header reads '{lines[0].strip()}', expected '{' '.join(HEADER)}'")

    # Parse the rows
    found, amplitudes, phases = [], [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(HEADER)}")
        if not fields[0].isdigit():
            raise MeasureError(f"{path}:{number}: code '{fields[0]}' is not a whole number")
        amplitude = _number(fields[1], path, number)
        if amplitude < 0:
            raise MeasureError(f"{path}:{number}: negative amplitude {fields[1]}")
        found.append((number, int(fields[0])))
        amplitudes.append(amplitude)
        phases.append(_number(fields[2], path, number))

    _check_codes(path, found, codes)
    return np.array(amplitudes), np.array(phases)


def read_transistor(path):
    amplitudes, phases = read_table(path, CODES)
    steps = np.diff(np.concatenate(([0.0], amplitudes)))
    flat = np.flatnonzero(steps <= 0)
    if flat.size:
        index = flat[0]
        low = CODES[index - 1] if index else 0
        raise MeasureError(f"{path}: amplitude does not rise from code {low} to code {CODES[index]}")
    return amplitudes, phases


def read_model(path):
    return read_table(path, MODEL_CODES)


def qam(rng, shape):
    levels = 2 * rng.integers(0, QAM_LEVELS, size=(2, *shape)) - (QAM_LEVELS - 1)
    mean_power = 2 * (QAM_LEVELS**2 - 1) / 3
    return (levels[0] + 1j * levels[1]) / math.sqrt(mean_power)


def data_bins():
    half = DATA_SUBCARRIERS // 2
    offsets = np.concatenate((np.arange(-half, 0), np.arange(1, half + 1)))
    return offsets % POINTS


def papr_db(samples):
    power = np.abs(samples) ** 2
    return 10 * math.log10(power.max() / power.mean())


def clip(samples, target_db=PAPR_DB):
    """Clip the amplitude of samples, keeping their phase, at the level whose
    clipped signal has a PAPR of target_db."""
    magnitude = np.abs(samples)
    if papr_db(samples) <= target_db:
        raise MeasureError(f"the signal's PAPR of {papr_db(samples):.3f} dB is already under {target_db} dB")

    # Bisect on the level, since the PAPR rises with it
    low, high = 0.0, magnitude.max()
    for _ in range(CLIP_STEPS):
        level = (low + high) / 2
        ratio = level**2 / np.mean(np.minimum(magnitude, level) ** 2)
        if 10 * math.log10(ratio) < target_db:
            low = level
        else:
            high = level
    level = (low + high) / 2
    scale = np.minimum(1.0, level / np.maximum(magnitude, np.finfo(float).tiny))
    return samples * scale


def signal(peak, seed=SEED):
    """Clipped OFDM samples, one row of POINTS for each symbol, whose peak
    amplitude is peak, and the QAM symbols sent on the data subcarriers."""
    rng = np.random.default_rng(seed)
    sent = qam(rng, (SYMBOLS, DATA_SUBCARRIERS))
    spectrum = np.zeros((SYMBOLS, POINTS), dtype=complex)
    spectrum[:, data_bins()] = sent
    samples = clip(np.fft.ifft(spectrum, axis=1))
    return samples * (peak / np.abs(samples).max()), sent


def table(amplitudes, phases):
    """Lookup table of the 16 transistor codes with code 0 added at zero
    amplitude. The phases are unwrapped along the codes, and code 0 holds
    the phase of code 2."""
    unwrapped = np.unwrap(np.asarray(phases, dtype=float), period=360.0)
    return Table(codes=np.array((0, *CODES), dtype=float),
                 amplitudes=np.concatenate(([0.0], amplitudes)),
                 phases=np.concatenate(([unwrapped[0]], unwrapped)))


def table_at(lookup, codes):
    """Amplitudes (V) and phases (deg) of the table at the given codes."""
    return (np.interp(codes, lookup.codes, lookup.amplitudes),
            np.interp(codes, lookup.codes, lookup.phases))


def predistort(samples, lookup):
    """Integer code and commanded phase (rad) of each sample."""
    continuous = np.interp(np.abs(samples), lookup.amplitudes, lookup.codes)
    codes = np.clip(np.floor(continuous + 0.5), 0, FULL_CODE).astype(int)
    _, phases = table_at(lookup, codes)
    return codes, np.angle(samples) - np.radians(phases)


def apply_model(codes, commanded, model_amplitudes, model_phases):
    """Output samples of a code table at each integer code, on an ideal
    phase path."""
    amplitudes = np.asarray(model_amplitudes)[codes]
    phases = np.radians(np.asarray(model_phases))[codes]
    return amplitudes * np.exp(1j * (commanded + phases))


def demodulate(samples):
    """Data subcarriers of each symbol."""
    return np.fft.fft(samples, axis=1)[:, data_bins()]


def gain(received, sent):
    """Least-squares complex gain from sent to received."""
    sent_power = np.sum(np.abs(sent) ** 2)
    if sent_power == 0:
        raise MeasureError("no symbols sent")
    value = np.sum(np.conj(sent) * received) / sent_power
    if value == 0:
        raise MeasureError("nothing received")
    return value


def evm_db(received, sent):
    error = received / gain(received, sent) - sent
    return 10 * math.log10(np.mean(np.abs(error) ** 2) / np.mean(np.abs(sent) ** 2))


def floor_model(lookup):
    """The transistor table at each integer code, as a model table."""
    return table_at(lookup, np.arange(FULL_CODE + 1))


def through_model(samples, lookup, model_amplitudes, model_phases):
    """Data subcarriers received through a model table."""
    codes, commanded = predistort(samples, lookup)
    return demodulate(apply_model(codes, commanded, model_amplitudes, model_phases))


def constellation(transistor, model, seed=SEED):
    """Equalised received symbols and the symbols sent, both flat, for the
    transistor and model tables as (amplitudes, phases)."""
    lookup = table(*transistor)
    samples, sent = signal(lookup.amplitudes[-1], seed)
    received = through_model(samples, lookup, *model)
    return (received / gain(received, sent)).ravel(), sent.ravel()


def measure(transistor, model, seed=SEED):
    """EVM figures for the transistor and model tables, each given as
    (amplitudes, phases)."""
    lookup = table(*transistor)
    samples, sent = signal(lookup.amplitudes[-1], seed)
    return {
        "evm_db": evm_db(through_model(samples, lookup, *model), sent),
        "papr_db": papr_db(samples),
        "evm_floor_db": evm_db(through_model(samples, lookup, *floor_model(lookup)), sent),
    }


def measure_files(transistor_path, model_path, seed=SEED):
    """EVM figures for a transistor table file and a model table file."""
    progress(f"reading {transistor_path} and {model_path}")
    transistor = read_transistor(transistor_path)
    model = read_model(model_path)
    progress(f"{SYMBOLS} symbols of {DATA_SUBCARRIERS} subcarriers at {SAMPLE_RATE / 1e6:g} MS/s, "
             f"seed {seed}, clipped to {PAPR_DB:g} dB PAPR")
    return measure(transistor, model, seed)


def main(argv=None):
    parser = Parser(prog="evm.py", description="EVM of a 5 MHz 64-QAM OFDM through the model.")
    parser.add_argument("--transistor", required=True, help="16-code table of the transistor sweep")
    parser.add_argument("--model", required=True, help="table of the model at codes 0 to 62")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the QAM symbols (default {SEED})")
    args = parser.parse_args(argv)

    try:
        result = measure_files(args.transistor, args.model, args.seed)
    except MeasureError as error:
        print(f"evm.py: error: {error}", file=sys.stderr)
        return 1

    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
