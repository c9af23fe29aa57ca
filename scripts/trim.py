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

SEARCH_CODES = (31, 35)
LEAD_IN_PAIRS = 2
SWEEP_CODES = measure.CODES
MID_TRIM = 4
TRIM_CODES = tuple(range(8))
TRIM_BITS = 3
ACW_BITS = 6
EDGE = 50e-12

PARAM_FILE = os.path.join("params", "trim.spice")
WHOLE_DECK = os.path.join("benches", "whole.sp")
DECK_FILE = "trim.sp"
DATA_FILE = "trim.dat"
LOG_FILE = "trim.log"

PARAM_PATTERN = re.compile(r"^\s*\.param\s+trim_code\s*=\s*(\S+)\s*$", re.IGNORECASE)
INCLUDE_PATTERN = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
SUBCKT_PATTERN = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE_PATTERN = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice prints these on a run that ended early or a deck it could not read
FAILURE_PATTERN = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small)",
                             re.IGNORECASE)


def progress(message):
    print(f"trim.py: {message}", file=sys.stderr, flush=True)


# Trim codes and window plan

def searched_codes(mode, recorded):
    if mode == "full":
        return list(TRIM_CODES)
    if mode == "ci":
        return [code for code in (recorded - 1, recorded, recorded + 1) if code in TRIM_CODES]
    raise MeasureError(f"unknown search mode '{mode}', expected full or ci")


def schedule(trims):
    """(acw, trim) of each code window: lead-in pairs at the first trim code,
    a pair at codes 31 and 35 for each trim code, then the sweep at the mid
    trim code."""
    # Run the lead-in pairs without measuring them. A pair measured right
    # after reset stepped up to 0.18 deg away from the same pair measured
    # later in a longer search.
    plan = [(code, trims[0]) for _ in range(LEAD_IN_PAIRS) for code in SEARCH_CODES]
    plan += [(code, trim) for trim in trims for code in SEARCH_CODES]
    plan += [(code, MID_TRIM) for code in SWEEP_CODES]
    return plan


def bb_period():
    return measure.CYCLES_PER_CODE / measure.F_LO


def window_start(index):
    return (measure.RESET_PERIODS + index) * bb_period()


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


# Deck

def _seconds(value):
    return f"{value * 1e9:.5f}n"


def pwl(levels, change_times):
    """PWL text of a logic signal that takes levels[i] (0 or 1) from
    change_times[i] on, with EDGE ramps. levels[0] holds from time 0."""
    def level(bit):
        return "{vdd}" if bit else "0"

    points = [f"0 {level(levels[0])}"]
    for previous, bit, time in zip(levels, levels[1:], change_times[1:]):
        if bit != previous:
            points.append(f"{_seconds(time)} {level(previous)} {_seconds(time + EDGE)} {level(bit)}")
    return "pwl(" + " ".join(points) + ")"


def bit_levels(values, bit):
    return [(value >> bit) & 1 for value in values]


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


def write_deck(path, plan, root, header, netlist):
    period = bb_period()
    stop = window_start(len(plan))

    # The ACW moves half a period ahead of the edge that registers it, from
    # code 0 during reset. The trim moves on the register edge itself, so it
    # settles in the dropped cycles and never inside a measured window.
    acw_values = [0] + [code for code, _ in plan]
    acw_times = [0.0] + [window_start(index) - period / 2 for index in range(len(plan))]
    trim_values = [plan[0][1]] + [trim for _, trim in plan]
    trim_times = [0.0] + [window_start(index) for index in range(len(plan))]

    lines = [
        "* Foudra trim search, whole circuit",
        "",
        f".include {header}",
        f".include {netlist}",
        *[f".include {os.path.join(root, name)}" for name in circuit_files(root, netlist)],
        "",
        f".param f_lo={measure.F_LO:.6g}",
        ".param t_lo={1/f_lo}",
        f".param t_bb={{{measure.CYCLES_PER_CODE}/f_lo}}",
        "",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vlo lo_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})",
        "rlo lo_src lo_in 50",
        "vbb bb_src 0 pulse(0 {vdd} 0 50p 50p {t_bb/2-50p} {t_bb})",
        "rbb bb_src bb_clk 50",
        f"vrst rst_src 0 pwl(0 0 {{{measure.RESET_PERIODS - 0.5}*t_bb}} 0 "
        f"{{{measure.RESET_PERIODS - 0.5}*t_bb+50p}} {{vdd}})",
        "rrst rst_src rst_n 50",
        "",
        "* Codes and trim of each window: " + " ".join(f"{code}/{trim}" for code, trim in plan),
    ]
    for bit in reversed(range(ACW_BITS)):
        lines.append(f"vacw{bit} acw{bit}_src 0 {pwl(bit_levels(acw_values, bit), acw_times)}")
        lines.append(f"racw{bit} acw{bit}_src acw[{bit}] 50")
    for bit in reversed(range(TRIM_BITS)):
        lines.append(f"vtrim{bit} trim{bit}_src 0 {pwl(bit_levels(trim_values, bit), trim_times)}")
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
        f".tran 5p {_seconds(stop + EDGE)} 0 20p",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let out = v(out)",
        "let idd = -i(vvdd)",
        "let lo = v(lo_src)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA_FILE} out idd lo",
        ".endc",
        ".end",
    ]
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


def simulate(folder, deck):
    data = os.path.join(folder, DATA_FILE)
    log = os.path.join(folder, LOG_FILE)
    if os.path.exists(data):
        os.remove(data)

    # Keep ngspice on one thread, whatever start-up file it finds
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    with open(log, "w", encoding="ascii", errors="replace") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment, check=False)
    with open(log, encoding="ascii", errors="replace") as handle:
        failures = [line.strip() for line in handle if FAILURE_PATTERN.match(line)]
    if result.returncode != 0 or failures or not os.path.isfile(data):
        detail = failures[0] if failures else f"exit {result.returncode}"
        raise MeasureError(f"ngspice failed ({detail}); see {log}")
    return data


# Measurement

def best_code(steps, recorded):
    """Trim code with the smallest absolute phase step. A tie goes to the
    code nearer the recorded one, then to the lower code."""
    if not steps:
        raise MeasureError("no phase steps to choose from")
    for trim, step in steps.items():
        if not math.isfinite(step):
            raise MeasureError(f"phase step at trim code {trim} is NaN or infinite")
    return min(steps, key=lambda trim: (abs(steps[trim]), abs(trim - recorded), trim))


def search_figures(plan, amplitudes, phases, supply_powers, recorded):
    if not len(plan) == len(amplitudes) == len(phases) == len(supply_powers):
        raise MeasureError(f"expected {len(plan)} windows, measured {len(amplitudes)}")
    for value in (*amplitudes, *phases, *supply_powers):
        if not math.isfinite(value):
            raise MeasureError("a measured value is NaN or infinite")

    # Pair the windows of each searched trim code
    steps = {}
    lead = 2 * LEAD_IN_PAIRS
    pairs = len(plan) - len(SWEEP_CODES)
    if pairs <= lead or (pairs - lead) % 2:
        raise MeasureError(f"{len(plan)} windows do not hold the lead-in, the pairs and the sweep")
    for index in range(lead, pairs, 2):
        (low, trim), (high, same) = plan[index], plan[index + 1]
        if (low, high) != SEARCH_CODES or trim != same:
            raise MeasureError(f"windows {index} and {index + 1} are not a trim pair")
        if not amplitudes[index + 1] > amplitudes[index] > 0:
            raise MeasureError(f"output does not rise from code {low} to {high} at trim code {trim}")
        steps[trim] = measure.wrap_degrees(phases[index + 1] - phases[index])

    # Take the untrimmed AM-PM as the whole testbench does
    sweep = slice(pairs, None)
    if [code for code, _ in plan[sweep]] != list(SWEEP_CODES):
        raise MeasureError("the sweep windows do not hold the 16 codes")
    sweep_figures = measure.figures(amplitudes[sweep], phases[sweep], supply_powers[sweep],
                                    codes=SWEEP_CODES)

    best = best_code(steps, recorded)
    result = {f"step_t{trim}_deg": step for trim, step in steps.items()}
    result["best_trim_code"] = best
    result["recorded_trim_code"] = recorded
    result["trim_offset"] = best - recorded
    result["ampm_untrimmed_pp_deg"] = sweep_figures["ampm_pp_deg"]
    result["pout62_untrimmed_dbm"] = sweep_figures["pout62_dbm"]
    return result


def measure_file(path, plan, vdd, recorded):
    waves = measure.read_waveforms(path)
    codes = [code for code, _ in plan]
    amplitudes, phases, supply_powers = measure.measure_codes(waves, vdd, codes=codes)
    return search_figures(plan, amplitudes, phases, supply_powers, recorded)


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
    """Write the best code of a full search log into the parameter file."""
    figures = read_figures(log)
    steps = {}
    for trim in TRIM_CODES:
        name = f"step_t{trim}_deg"
        if name not in figures:
            raise MeasureError(f"{log}: no {name}, so the log is not a full search")
        steps[trim] = figures[name]
    if "best_trim_code" not in figures or "recorded_trim_code" not in figures:
        raise MeasureError(f"{log}: no best_trim_code or recorded_trim_code")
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

def search(mode):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = measure._supply_voltage(None)
    root = os.getcwd()

    recorded = read_recorded(os.path.join(root, PARAM_FILE))
    trims = searched_codes(mode, recorded)
    plan = schedule(trims)
    progress(f"{mode} search at {os.environ.get('SIGNOFF_CORNER', '?')}: trim codes "
             f"{' '.join(map(str, trims))}, recorded {recorded}, {len(plan)} windows")

    check_cells(netlist, os.path.join(root, "build", "decoder", "foudra_decoder.spice"))
    deck = os.path.join(folder, DECK_FILE)
    write_deck(deck, plan, root, header, netlist)
    progress(f"running ngspice on {deck}")
    data = simulate(folder, deck)

    progress(f"measuring {data}")
    return measure_file(data, plan, vdd, recorded)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = _Parser(prog="trim.py", description="Trim search of the peaking LO delay line.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("search", help="simulate and measure, under signoff")
    run.add_argument("--codes", choices=("full", "ci"), default="ci",
                     help="every trim code, or the recorded code and its neighbours")
    keep = commands.add_parser("record", help="write the best code of a full search into params/trim.spice")
    keep.add_argument("log", help="output of a full search")
    args = parser.parse_args(argv)

    try:
        if args.command == "record":
            best = record(args.log)
            progress(f"wrote trim_code={best} into {PARAM_FILE}")
            return 0
        result = search(args.codes)
    except (MeasureError, OSError) as error:
        print(f"trim.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {measure.format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
