#!/usr/bin/env python3
# Whole-circuit decks for command benches

import os
import re
import subprocess
import time

import measure
from measure import MeasureError

EDGE = 50e-12
ACW_BITS = 6
TRIM_BITS = 3

PARAM_FILE = os.path.join("params", "trim.spice")
WHOLE_DECK = os.path.join("benches", "whole.sp")
DECODER_NETLIST = os.path.join("build", "decoder", "foudra_decoder_cosim.spice")
CORE_NETLIST = os.path.join("spice", "foudra_core.spice")

INCLUDE_PATTERN = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
SUBCKT_PATTERN = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# The decoder's XSPICE devices make ngspice lower its truncation tolerance
# trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A'
# devices"). Every deck that holds the decoder sets it back to 7, the value of
# the decks without it, so that a sweep and the block runs that the model is
# fitted from take their time steps alike (Design failures, "Whole circuit at
# another truncation tolerance").
TRUNCATION_LINE = "set xtrtol=7"

# ngspice prints these on a run that ended early or a deck it could not read
FAILURE_PATTERN = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small)",
                             re.IGNORECASE)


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


def bb_period(cycles_per_code=measure.CYCLES_PER_CODE):
    return cycles_per_code / measure.F_LO


def sweep_start(index, cycles_per_code=measure.CYCLES_PER_CODE):
    return (measure.RESET_PERIODS + index) * bb_period(cycles_per_code)


def sweep_stop(count, cycles_per_code=measure.CYCLES_PER_CODE):
    return sweep_start(count, cycles_per_code)


def sweep_clock(vdd, count, cycles_per_code=measure.CYCLES_PER_CODE):
    """The baseband clock of a code sweep: rising at each code boundary
    from time 0, high for half a period."""
    period = bb_period(cycles_per_code)
    points = []
    for index in range(measure.RESET_PERIODS + count + 1):
        start = index * period
        points += [(start, 0.0), (start + EDGE, vdd),
                   (start + period / 2, vdd), (start + period / 2 + EDGE, 0.0)]
    return points


def sweep_sources(vdd, codes, trim, cycles_per_code=measure.CYCLES_PER_CODE):
    """PWL points of a code sweep timed as in the whole testbench: reset
    for 1.5 baseband periods, each code set half a period ahead of the edge
    that registers it, the trim pins held."""
    period = bb_period(cycles_per_code)
    release = (measure.RESET_PERIODS - 0.5) * period
    sources = {"vrst": [(0.0, 0.0), (release, 0.0), (release + EDGE, vdd)],
               "vbb": sweep_clock(vdd, len(codes), cycles_per_code)}
    values = [0] + list(codes)
    times = [0.0] + [sweep_start(index, cycles_per_code) - period / 2 for index in range(len(codes))]
    for bit in range(ACW_BITS):
        sources[f"vacw{bit}"] = steps_pwl(bit_levels(values, bit), times, vdd)
    for bit in range(TRIM_BITS):
        sources[f"vtrim{bit}"] = [(0.0, vdd * ((trim >> bit) & 1))]
    return sources


def number(value):
    return f"{value:.6e}"


def pwl_text(points):
    # A source needs two points; a constant holds to the end of any run
    if len(points) == 1:
        points = points + [(1.0, points[0][1])]
    return " ".join(f"{number(time)} {number(level)}" for time, level in points)


def alter_lines(sources):
    return [f"alter @{name}[pwl] = [ {pwl_text(points)} ]" for name, points in sorted(sources.items())]


# Circuit files

def subcircuits(path):
    with open(path, encoding="ascii", errors="replace") as handle:
        return set(SUBCKT_PATTERN.findall(handle.read()))


def circuit_files(root, netlist=None, deck=WHOLE_DECK, leave_out=(PARAM_FILE,), progress=None):
    """Files that a bench deck includes, less those left out, so that a
    command bench's deck holds the same circuit."""
    path = os.path.join(root, deck)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        names = [match.group(1) for match in map(INCLUDE_PATTERN.match, handle) if match]
    left_out = {os.path.normpath(name) for name in leave_out}
    names = [name for name in names if os.path.normpath(name) not in left_out]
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
                if progress:
                    progress(f"taking {', '.join(sorted(defined))} from the signoff netlist, not {name}")
                continue
            kept.append(name)
        names = kept
    return names


def check_cells(netlist, *sources):
    """Name the kit cells of the sources (the core and its decoder) that the
    netlist lacks, ahead of ngspice, which would only say that a subcircuit
    is unknown."""
    defined = subcircuits(netlist)
    for source in sources:
        with open(source, encoding="ascii", errors="replace") as handle:
            used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", handle.read(), re.MULTILINE))
        missing = sorted(used - defined)
        if missing:
            raise MeasureError(f"the bench's cell list lacks {', '.join(missing)}, used by {source}")


def signoff_paths():
    """Run folder, header and netlist that signoff gives a command bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return folder, header, netlist


# Whole-circuit deck

def core_lines(first, root, header, netlist, progress=None):
    """Head of a whole-circuit deck: the circuit of the whole testbench with
    every driven source a PWL, starting from the points in first."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        *[f".include {os.path.join(root, name)}" for name in circuit_files(root, netlist, progress=progress)],
        "",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        f"vlo lo_src 0 pulse(0 {{vdd}} 0 {number(EDGE)} {number(EDGE)} "
        f"{number(0.5 / measure.F_LO - EDGE)} {number(1 / measure.F_LO)})",
        "rlo lo_src lo_in 50",
        f"vbb bb_src 0 pwl({pwl_text(first['vbb'])})",
        "rbb bb_src bb_clk 50",
        f"vrst rst_src 0 pwl({pwl_text(first['vrst'])})",
        "rrst rst_src rst_n 50",
    ]
    for bit in reversed(range(ACW_BITS)):
        lines.append(f"vacw{bit} acw{bit}_src 0 pwl({pwl_text(first[f'vacw{bit}'])})")
        lines.append(f"racw{bit} acw{bit}_src acw[{bit}] 50")
    for bit in reversed(range(TRIM_BITS)):
        lines.append(f"vtrim{bit} trim{bit}_src 0 pwl({pwl_text(first[f'vtrim{bit}'])})")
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
    ]
    return lines


def run_lines(sources, stop, max_step, data):
    """One transient from a fresh operating point with every source set
    afresh, written to data as out, idd and lo."""
    return alter_lines(sources) + [
        f"tran 5p {number(stop + EDGE)} 0 {number(max_step)}",
        "let out = v(out)", "let idd = -i(vvdd)", "let lo = v(lo_src)",
        f"wrdata {data} out idd lo",
        "destroy all",
        "rusage time"]


# Simulation

def simulate(folder, decks, parallel=None):
    """Run each (deck, outputs) in an ngspice of its own, at most parallel at
    once (all at once when None), in the order given, and fail on any error
    line, exit status or missing output."""
    # Take signoff's start-up file, as its deck benches do, so that ngspice
    # reads the kit in the same compatibility mode as the whole testbench
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if not os.path.isfile(init):
        raise MeasureError("no .spiceinit in SPICE_USERINIT_DIR, which signoff sets")
    local = os.path.join(folder, ".spiceinit")
    if os.path.exists(local):
        os.remove(local)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    if parallel is not None and parallel < 1:
        raise MeasureError(f"{parallel} ngspice runs at once: at least one is needed")
    waiting = list(decks)
    running = []
    finished = []
    while waiting or running:
        # Start the next decks while there is room
        while waiting and (parallel is None or len(running) < parallel):
            deck, outputs = waiting.pop(0)
            for name in outputs:
                if os.path.exists(os.path.join(folder, name)):
                    os.remove(os.path.join(folder, name))
            log = os.path.splitext(deck)[0] + ".log"
            handle = open(log, "w", encoding="ascii", errors="replace")
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=environment)
            running.append((process, handle, log, outputs))

        # Wait for one to end
        done = [entry for entry in running if entry[0].poll() is not None]
        if not done:
            time.sleep(1)
            continue
        for entry in done:
            running.remove(entry)
            entry[1].close()
            finished.append(entry)

    problems = []
    for process, handle, log, outputs in finished:
        status = process.returncode
        with open(log, encoding="ascii", errors="replace") as text:
            failures = [line.strip() for line in text if FAILURE_PATTERN.match(line)]
        missing = [name for name in outputs if not os.path.isfile(os.path.join(folder, name))]
        if status != 0 or failures or missing:
            detail = failures[0] if failures else (f"no {missing[0]}" if missing else f"exit {status}")
            problems.append(f"ngspice failed ({detail}); see {log}")
    if problems:
        raise MeasureError("; ".join(problems))
