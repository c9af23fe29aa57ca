#!/usr/bin/env python3
# Peaking delay line trim search

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_deck  # noqa: E402
import measure  # noqa: E402
from core_deck import EDGE, ACW_BITS, TRIM_BITS, PARAM_FILE, check_cells, simulate  # noqa: E402
from measure import MeasureError  # noqa: E402

LOW_CODE = 31
HIGH_CODE = 35
SWEEP_CODES = measure.CODES
MID_TRIM = 4
TRIM_CODES = tuple(range(8))

# Static runs: reset released at 1.5 LO cycles, the code registered by one
# baseband clock edge at cycle 2, then windows of 4 LO cycles from cycle 3.
# A run's phase is that of its last window, and its change from the window
# before must stay under SETTLE_LIMIT_DEG. The clock stops after its one
# edge, because each later edge moved the output phase of its cycle by
# about 0.1 deg.
RESET_RELEASE_CYCLES = 1.5
CLOCK_EDGE_CYCLES = 2
STATIC_LEAD_CYCLES = 3
WINDOW_CYCLES = 4
STATIC_WINDOWS = 4
SETTLE_LIMIT_DEG = 0.02

# Largest time steps. The output phase moves with the square of the step,
# and at 20 ps the step from code 31 to code 35 read 0.06 to 0.11 deg away
# from its value at 10 ps, more than two trim codes may differ by. The sweep
# keeps the whole testbench's step, so that its AM-PM compares with that
# bench's.
STATIC_MAX_STEP = 5e-12
SWEEP_MAX_STEP = 10e-12

SWEEP_DATA = "sweep.dat"

PARAM_PATTERN = re.compile(r"^\s*\.param\s+trim_code\s*=\s*(\S+)\s*$", re.IGNORECASE)


def progress(message):
    print(f"trim.py: {message}", file=sys.stderr, flush=True)


# Trim codes and runs

def searched_codes(mode, recorded):
    if mode == "full":
        return list(TRIM_CODES)
    if mode == "ci":
        return [code for code in (recorded - 1, recorded, recorded + 1) if code in TRIM_CODES]
    raise MeasureError(f"unknown search mode '{mode}', expected full or ci")


def static_runs(trims):
    """(acw, trim) of each static run: code 31 once, at the mid trim code,
    because the peaking path is stopped there, then code 35 at each trim
    code. Both searches run the same code-31 run."""
    return [(LOW_CODE, MID_TRIM)] + [(HIGH_CODE, trim) for trim in trims]


def data_name(code, trim):
    return f"static_c{code}_t{trim}.dat"


def static_stop():
    return (STATIC_LEAD_CYCLES + STATIC_WINDOWS * WINDOW_CYCLES) / measure.F_LO


def static_windows():
    """(t0, t1) of each window of a static run in seconds."""
    period = 1 / measure.F_LO
    return [((STATIC_LEAD_CYCLES + index * WINDOW_CYCLES) * period,
             (STATIC_LEAD_CYCLES + (index + 1) * WINDOW_CYCLES) * period)
            for index in range(STATIC_WINDOWS)]


def bb_period():
    return core_deck.bb_period()


def sweep_start(index):
    return core_deck.sweep_start(index)


def sweep_stop():
    return core_deck.sweep_stop(len(SWEEP_CODES))


def read_recorded(path=PARAM_FILE):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        found = [PARAM_PATTERN.match(line) for line in handle]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one '.param trim_code=N' line, found {len(found)}")
    try:
        code = int(found[0])
    except ValueError as error:
        raise MeasureError(f"{path}: trim_code '{found[0]}' is not an integer") from error
    if code not in TRIM_CODES:
        raise MeasureError(f"{path}: trim_code {code} is outside 0 to {TRIM_CODES[-1]}")
    return code


# Source waveforms, as PWL point lists in seconds and volts

def static_sources(code, trim, vdd):
    """PWL points of every driven source of one static run."""
    period = 1 / measure.F_LO
    release = RESET_RELEASE_CYCLES * period
    edge = CLOCK_EDGE_CYCLES * period
    sources = {"vrst": [(0.0, 0.0), (release, 0.0), (release + EDGE, vdd)],
               "vbb": [(0.0, 0.0), (edge, 0.0), (edge + EDGE, vdd)]}
    for bit in range(ACW_BITS):
        sources[f"vacw{bit}"] = [(0.0, vdd * ((code >> bit) & 1))]
    for bit in range(TRIM_BITS):
        sources[f"vtrim{bit}"] = [(0.0, vdd * ((trim >> bit) & 1))]
    return sources


def sweep_sources(vdd):
    """PWL points of the 16-code sweep at the mid trim code, timed as in the
    whole testbench."""
    return core_deck.sweep_sources(vdd, SWEEP_CODES, MID_TRIM)


# Deck

def circuit_files(root, netlist=None):
    """Files that the whole testbench includes, less the trim parameter,
    so that both decks hold the same circuit."""
    return core_deck.circuit_files(root, netlist, progress=progress)


def sessions_of(runs):
    """One ngspice session for the sweep, first because it is the longest,
    and one for each static run. The decoder runs in co-simulation, whose
    state does not return to the start when a session runs a second
    transient (Design failures, "Trim search with the decoder in
    co-simulation")."""
    return [([], True)] + [([run], False) for run in runs]


def session_outputs(runs, sweep):
    return [data_name(code, trim) for code, trim in runs] + ([SWEEP_DATA] if sweep else [])


def write_deck(path, runs, sweep, vdd, root, header, netlist):
    """One deck that expands the circuit once and runs each static run, then
    the sweep if asked, as a transient of its own from a fresh operating
    point."""
    first = static_sources(*runs[0], vdd) if runs else sweep_sources(vdd)
    lines = ["* Foudra trim search, whole circuit", ""]
    lines += core_deck.core_lines(first, root, header, netlist, progress=progress)
    lines += ["", ".control", "set num_threads=1", core_deck.TRUNCATION_LINE, "set wr_singlescale",
              "set wr_vecnames"]

    # Static runs, then the sweep, each with every source set afresh
    stop = static_stop()
    for code, trim in runs:
        lines += [f"echo static run: code {code}, trim code {trim}"]
        lines += core_deck.run_lines(static_sources(code, trim, vdd), stop, STATIC_MAX_STEP,
                                     data_name(code, trim))
    if sweep:
        lines += ["echo sweep: 16 codes at the mid trim code"]
        lines += core_deck.run_lines(sweep_sources(vdd), sweep_stop(), SWEEP_MAX_STEP, SWEEP_DATA)
    lines += [".endc", ".end"]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


# Measurement

def static_phases(waves):
    """Amplitude (V) and phase against lo (degrees) of each window of a
    static run."""
    amplitudes, phases = [], []
    for t0, t1 in static_windows():
        amplitude, phase = measure.output_phasor(waves, t0, t1)
        amplitudes.append(amplitude)
        phases.append(phase)
    return amplitudes, phases


def static_result(amplitudes, phases):
    """Amplitude, phase and settling of a static run: the last window, and
    its phase less that of the window before it."""
    if len(amplitudes) != STATIC_WINDOWS or len(phases) != STATIC_WINDOWS:
        raise MeasureError(f"expected {STATIC_WINDOWS} windows, measured {len(phases)}")
    for value in (*amplitudes, *phases):
        if not math.isfinite(value):
            raise MeasureError("a measured value is NaN or infinite")
    settle = measure.wrap_degrees(phases[-1] - phases[-2])
    return amplitudes[-1], phases[-1], settle


def best_code(steps, recorded):
    """Trim code with the smallest absolute phase step. A tie goes to the
    code nearer the recorded one, then to the lower code."""
    if not steps:
        raise MeasureError("no phase steps to choose from")
    for trim, step in steps.items():
        if not math.isfinite(step):
            raise MeasureError(f"phase step at trim code {trim} is NaN or infinite")
    return min(steps, key=lambda trim: (abs(steps[trim]), abs(trim - recorded), trim))


def search_figures(statics, sweep, recorded):
    """Figures of a search. statics maps each (code, trim) static run to
    its (amplitude, phase, settle); sweep holds the amplitudes, phases and
    supply powers of the 16-code sweep at the mid trim code."""
    if (LOW_CODE, MID_TRIM) not in statics:
        raise MeasureError(f"no static run at code {LOW_CODE}")
    low_amplitude, low_phase, _ = statics[(LOW_CODE, MID_TRIM)]
    steps = {}
    for (code, trim), (amplitude, phase, _) in sorted(statics.items()):
        if code == LOW_CODE:
            continue
        if code != HIGH_CODE:
            raise MeasureError(f"static run at code {code} is neither {LOW_CODE} nor {HIGH_CODE}")
        if not amplitude > low_amplitude > 0:
            raise MeasureError(f"output does not rise from code {LOW_CODE} to {HIGH_CODE} "
                               f"at trim code {trim}")
        steps[trim] = measure.wrap_degrees(phase - low_phase)
    best = best_code(steps, recorded)

    result = {f"step_t{trim}_deg": step for trim, step in sorted(steps.items())}
    for (code, trim), (_, _, settle) in sorted(statics.items()):
        result[f"settle_c{code}_t{trim}_deg"] = settle
    result["settle_max_deg"] = max(abs(settle) for _, _, settle in statics.values())
    result["best_trim_code"] = best
    result["recorded_trim_code"] = recorded
    result["trim_offset"] = best - recorded

    # Take the untrimmed AM-PM as the whole testbench does
    amplitudes, phases, supply_powers = sweep
    sweep_figures = measure.figures(amplitudes, phases, supply_powers, codes=SWEEP_CODES)
    result["ampm_untrimmed_pp_deg"] = sweep_figures["ampm_pp_deg"]
    result["pout62_untrimmed_dbm"] = sweep_figures["pout62_dbm"]
    return result


def measure_folder(folder, runs, vdd, recorded):
    statics = {}
    for code, trim in runs:
        waves = measure.read_waveforms(os.path.join(folder, data_name(code, trim)))
        amplitudes, phases = static_phases(waves)
        progress(f"code {code}, trim code {trim}: window phases "
                 + " ".join(f"{phase:+.4f}" for phase in phases) + " deg")
        statics[(code, trim)] = static_result(amplitudes, phases)
    waves = measure.read_waveforms(os.path.join(folder, SWEEP_DATA))
    sweep = measure.measure_codes(waves, vdd, codes=SWEEP_CODES)
    return search_figures(statics, sweep, recorded)


# Recording the result

def record(log, path=PARAM_FILE):
    """Write the best code of a full search log into the parameter file.
    A search whose static runs had not settled is refused."""
    figures = measure.read_figures(log)
    steps = {}
    for trim in TRIM_CODES:
        name = f"step_t{trim}_deg"
        if name not in figures:
            raise MeasureError(f"{log}: no {name}, so the log is not a full search")
        steps[trim] = figures[name]
    for name in ("best_trim_code", "recorded_trim_code", "settle_max_deg"):
        if name not in figures:
            raise MeasureError(f"{log}: no {name}")
    settle = figures["settle_max_deg"]
    if not (math.isfinite(settle) and settle < SETTLE_LIMIT_DEG):
        raise MeasureError(f"{log}: settle_max_deg {settle:g} is not under {SETTLE_LIMIT_DEG}, "
                           "so the static runs had not settled")
    recorded = int(figures["recorded_trim_code"])
    best = best_code(steps, recorded)
    if figures["best_trim_code"] != best:
        raise MeasureError(f"{log}: best_trim_code {figures['best_trim_code']:g} disagrees "
                           f"with its steps, which give {best}")

    listed = ", ".join(f"{trim} {steps[trim]:+.3f}" for trim in TRIM_CODES)
    text = (
        "* Peaking delay line trim code, read by the whole-circuit testbench\n"
        "* Written by make trim (scripts/trim.py record) from the full search at tt, do not edit\n"
        f"* Phase step from code 31 to code 35 by trim code, deg: {listed}\n"
        f".param trim_code={best}\n"
    )
    temporary = path + ".tmp"
    with open(temporary, "w", encoding="ascii") as handle:
        handle.write(text)
    os.replace(temporary, path)
    return best


# Command line

def search(mode, sessions=1):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = measure._supply_voltage(None)
    root = os.getcwd()

    recorded = read_recorded(os.path.join(root, PARAM_FILE))
    runs = static_runs(searched_codes(mode, recorded))
    progress(f"{mode} search at {os.environ.get('SIGNOFF_CORNER', '?')}: static runs "
             + " ".join(f"{code}/{trim}" for code, trim in runs)
             + f" (code/trim), recorded {recorded}, then the 16-code sweep at trim code {MID_TRIM}")

    check_cells(netlist, os.path.join(root, core_deck.CORE_NETLIST),
                os.path.join(root, core_deck.DECODER_NETLIST))
    decks = []
    for index, (part, sweep) in enumerate(sessions_of(runs)):
        deck = os.path.join(folder, f"trim_{index}.sp")
        write_deck(deck, part, sweep, vdd, root, header, netlist)
        decks.append((deck, session_outputs(part, sweep)))
    progress(f"running ngspice on {', '.join(deck for deck, _ in decks)}")
    simulate(folder, decks, parallel=sessions)

    progress(f"measuring the runs in {folder}")
    return measure_folder(folder, runs, vdd, recorded)


def main(argv=None):
    parser = measure.Parser(prog="trim.py", description="Trim search of the peaking LO delay line.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("search", help="simulate and measure, under signoff")
    run.add_argument("--codes", choices=("full", "ci"), default="ci",
                     help="every trim code, or the recorded code and its neighbours")
    run.add_argument("--sessions", type=int, default=1,
                     help="ngspice sessions at once, of about 2.9 GB each (default 1)")
    keep = commands.add_parser("record", help="write the best code of a full search into params/trim.spice")
    keep.add_argument("log", help="output of a full search")
    args = parser.parse_args(argv)

    try:
        if args.command == "record":
            best = record(args.log)
            progress(f"wrote trim_code={best} into {PARAM_FILE}")
            return 0
        result = search(args.codes, args.sessions)
    except (MeasureError, OSError) as error:
        print(f"trim.py: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
