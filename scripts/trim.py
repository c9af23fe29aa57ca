#!/usr/bin/env python3
# Peaking delay line trim search

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LOW_CODE = 31
HIGH_CODE = 35
SWEEP_CODES = measure.CODES
MID_TRIM = 4
TRIM_CODES = tuple(range(8))
TRIM_BITS = 3
ACW_BITS = 6
EDGE = 50e-12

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
SWEEP_MAX_STEP = 20e-12

PARAM_FILE = os.path.join("params", "trim.spice")
WHOLE_DECK = os.path.join("benches", "whole.sp")
SWEEP_DATA = "sweep.dat"

PARAM_PATTERN = re.compile(r"^\s*\.param\s+trim_code\s*=\s*(\S+)\s*$", re.IGNORECASE)
INCLUDE_PATTERN = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
SUBCKT_PATTERN = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE_PATTERN = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice prints these on a run that ended early or a deck it could not read
FAILURE_PATTERN = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small)",
                             re.IGNORECASE)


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
    return measure.CYCLES_PER_CODE / measure.F_LO


def sweep_start(index):
    return (measure.RESET_PERIODS + index) * bb_period()


def sweep_stop():
    return sweep_start(len(SWEEP_CODES))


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

def steps_pwl(levels, change_times, vdd):
    """Points of a logic signal that takes levels[i] (0 or 1) from
    change_times[i] on, with EDGE ramps. levels[0] holds from time 0."""
    points = [(0.0, vdd * levels[0])]
    for previous, bit, time in zip(levels, levels[1:], change_times[1:]):
        if bit != previous:
            points += [(time, vdd * previous), (time + EDGE, vdd * bit)]
    return points


def bit_levels(values, bit):
    return [(value >> bit) & 1 for value in values]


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
    whole testbench: reset for 1.5 baseband periods, each code set half a
    period ahead of the edge that registers it."""
    period = bb_period()
    release = (measure.RESET_PERIODS - 0.5) * period
    sources = {"vrst": [(0.0, 0.0), (release, 0.0), (release + EDGE, vdd)], "vbb": sweep_clock(vdd)}
    values = [0] + list(SWEEP_CODES)
    times = [0.0] + [sweep_start(index) - period / 2 for index in range(len(SWEEP_CODES))]
    for bit in range(ACW_BITS):
        sources[f"vacw{bit}"] = steps_pwl(bit_levels(values, bit), times, vdd)
    for bit in range(TRIM_BITS):
        sources[f"vtrim{bit}"] = [(0.0, vdd * ((MID_TRIM >> bit) & 1))]
    return sources


def sweep_clock(vdd):
    """The baseband clock of the whole testbench: rising at each code
    boundary from time 0, high for half a period."""
    period = bb_period()
    points = []
    for index in range(measure.RESET_PERIODS + len(SWEEP_CODES) + 1):
        start = index * period
        points += [(start, 0.0), (start + EDGE, vdd),
                   (start + period / 2, vdd), (start + period / 2 + EDGE, 0.0)]
    return points


def _number(value):
    return f"{value:.6e}"


def _pwl_text(points):
    # A source needs two points; a constant holds to the end of any run
    if len(points) == 1:
        points = points + [(1.0, points[0][1])]
    return " ".join(f"{_number(time)} {_number(level)}" for time, level in points)


def alter_lines(sources):
    return [f"alter @{name}[pwl] = [ {_pwl_text(points)} ]" for name, points in sorted(sources.items())]


# Deck

def subcircuits(path):
    with open(path, encoding="ascii", errors="replace") as handle:
        return set(SUBCKT_PATTERN.findall(handle.read()))


def circuit_files(root, netlist=None):
    """Files that the whole testbench includes, less the trim parameter,
    so that both decks hold the same circuit."""
    path = os.path.join(root, WHOLE_DECK)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        names = [match.group(1) for match in map(INCLUDE_PATTERN.match, handle) if match]
    names = [name for name in names if os.path.normpath(name) != PARAM_FILE]
    if not names:
        raise MeasureError(f"{path}: no .include of the circuit")

    # Drop a file whose cells signoff already gives, as it does for a deck,
    # so that an extracted cell is not defined twice
    if netlist is not None:
        given = subcircuits(netlist)
        kept = []
        for name in names:
            local = os.path.join(root, name)
            if not os.path.isfile(local):
                raise MeasureError(f"{path}: includes {name}, which does not exist")
            defined = subcircuits(local)
            if defined and defined <= given:
                progress(f"taking {', '.join(sorted(defined))} from the signoff netlist, not {name}")
                continue
            kept.append(name)
        names = kept
    return names


def sessions_of(runs, count):
    """Split the static runs and the sweep over count ngspice sessions. One
    session holds everything; with more, the sweep takes a session of its
    own and the static runs are dealt over the others in turn."""
    if count < 1:
        raise MeasureError(f"{count} sessions: at least one is needed")
    if count == 1:
        return [(list(runs), True)]
    static = [list(runs[index::count - 1]) for index in range(count - 1)]
    return [(part, False) for part in static if part] + [([], True)]


def session_outputs(runs, sweep):
    return [data_name(code, trim) for code, trim in runs] + ([SWEEP_DATA] if sweep else [])


def write_deck(path, runs, sweep, vdd, root, header, netlist):
    """One deck that expands the circuit once and runs each static run, then
    the sweep if asked, as a transient of its own from a fresh operating
    point."""
    first = static_sources(*runs[0], vdd) if runs else sweep_sources(vdd)

    lines = [
        "* Foudra trim search, whole circuit",
        "",
        f".include {header}",
        f".include {netlist}",
        *[f".include {os.path.join(root, name)}" for name in circuit_files(root, netlist)],
        "",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        f"vlo lo_src 0 pulse(0 {{vdd}} 0 {_number(EDGE)} {_number(EDGE)} "
        f"{_number(0.5 / measure.F_LO - EDGE)} {_number(1 / measure.F_LO)})",
        "rlo lo_src lo_in 50",
        f"vbb bb_src 0 pwl({_pwl_text(first['vbb'])})",
        "rbb bb_src bb_clk 50",
        f"vrst rst_src 0 pwl({_pwl_text(first['vrst'])})",
        "rrst rst_src rst_n 50",
    ]
    for bit in reversed(range(ACW_BITS)):
        lines.append(f"vacw{bit} acw{bit}_src 0 pwl({_pwl_text(first[f'vacw{bit}'])})")
        lines.append(f"racw{bit} acw{bit}_src acw[{bit}] 50")
    for bit in reversed(range(TRIM_BITS)):
        lines.append(f"vtrim{bit} trim{bit}_src 0 pwl({_pwl_text(first[f'vtrim{bit}'])})")
        lines.append(f"rtrim{bit} trim{bit}_src trim[{bit}] 1k")
    lines += [
        "",
        "xcore lo_in bb_clk rst_n acw[5] acw[4] acw[3] acw[2] acw[1] acw[0] trim[2] trim[1] trim[0]",
        "+ main_p main_m peak_p peak_m vdd vddd 0 foudra_core",
        "xnetwork main_p main_m peak_p peak_m out 0 foudra_output_network",
        "rload out 0 50",
        "",
        ".option klu",
        ".save v(out) v(lo_src) i(vvdd)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    # Static runs, then the sweep, each with every source set afresh
    stop = static_stop()
    for code, trim in runs:
        lines += [f"echo static run: code {code}, trim code {trim}"]
        lines += alter_lines(static_sources(code, trim, vdd))
        lines += [f"tran 5p {_number(stop + EDGE)} 0 {_number(STATIC_MAX_STEP)}",
                  "let out = v(out)", "let idd = -i(vvdd)", "let lo = v(lo_src)",
                  f"wrdata {data_name(code, trim)} out idd lo",
                  "destroy all",
                  "rusage time"]
    if sweep:
        lines += ["echo sweep: 16 codes at the mid trim code"]
        lines += alter_lines(sweep_sources(vdd))
        lines += [f"tran 5p {_number(sweep_stop() + EDGE)} 0 {_number(SWEEP_MAX_STEP)}",
                  "let out = v(out)", "let idd = -i(vvdd)", "let lo = v(lo_src)",
                  f"wrdata {SWEEP_DATA} out idd lo",
                  "destroy all",
                  "rusage time"]
    lines += [".endc", ".end"]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def check_cells(netlist, decoder):
    """Name the kit cells of the decoder that the netlist lacks, ahead
    of ngspice, which would only say that a subcircuit is unknown."""
    defined = subcircuits(netlist)
    with open(decoder, encoding="ascii", errors="replace") as handle:
        used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", handle.read(), re.MULTILINE))
    missing = sorted(used - defined)
    if missing:
        raise MeasureError(f"the bench's cell list lacks {', '.join(missing)}, used by {decoder}")


def simulate(folder, decks):
    """Run each (deck, outputs) in an ngspice of its own, all at once, and
    fail on any error line, exit status or missing output."""
    # Take signoff's start-up file, as its deck benches do, so that ngspice
    # reads the kit in the same compatibility mode as the whole testbench
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if not os.path.isfile(init):
        raise MeasureError("no .spiceinit in SPICE_USERINIT_DIR, which signoff sets")
    local = os.path.join(folder, ".spiceinit")
    if os.path.exists(local):
        os.remove(local)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    running = []
    for deck, outputs in decks:
        for name in outputs:
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        log = os.path.splitext(deck)[0] + ".log"
        handle = open(log, "w", encoding="ascii", errors="replace")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=environment)
        running.append((process, handle, log, outputs))

    problems = []
    for process, handle, log, outputs in running:
        status = process.wait()
        handle.close()
        with open(log, encoding="ascii", errors="replace") as text:
            failures = [line.strip() for line in text if FAILURE_PATTERN.match(line)]
        missing = [name for name in outputs if not os.path.isfile(os.path.join(folder, name))]
        if status != 0 or failures or missing:
            detail = failures[0] if failures else (f"no {missing[0]}" if missing else f"exit {status}")
            problems.append(f"ngspice failed ({detail}); see {log}")
    if problems:
        raise MeasureError("; ".join(problems))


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

def read_figures(path):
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


def record(log, path=PARAM_FILE):
    """Write the best code of a full search log into the parameter file.
    A search whose static runs had not settled is refused."""
    figures = read_figures(log)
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

    check_cells(netlist, os.path.join(root, "build", "decoder", "foudra_decoder.spice"))
    decks = []
    for index, (part, sweep) in enumerate(sessions_of(runs, sessions)):
        deck = os.path.join(folder, f"trim_{index}.sp")
        write_deck(deck, part, sweep, vdd, root, header, netlist)
        decks.append((deck, session_outputs(part, sweep)))
    progress(f"running ngspice on {', '.join(deck for deck, _ in decks)}")
    simulate(folder, decks)

    progress(f"measuring the runs in {folder}")
    return measure_folder(folder, runs, vdd, recorded)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = _Parser(prog="trim.py", description="Trim search of the peaking LO delay line.")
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

    for name, value in result.items():
        print(f"{name} = {measure.format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
