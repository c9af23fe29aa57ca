#!/usr/bin/env python3
# Real-number model: characterisation, model run and comparison

import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_deck  # noqa: E402
import evm  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

ARRAY_UNITS = 31
TOP_CODE = 62
SEGMENT_UNITS = (1, 2, 4, 4, 4, 4, 4, 4, 4)
SIDES = ("p", "m")
PORTS = ("main_p", "main_m", "peak_p", "peak_m")

# Static runs of the array testbench that set the switching factors: the main
# array's codes up to 31, where the peaking array is idle, then the peaking
# array's above it. The comparison sweep holds 8 codes from 8 up, with codes
# between the block codes, so that the model's interpolation is in view.
BLOCK_CODES = (2, 10, 20, 31, 35, 43, 52, 62)
COMPARE_CODES = (8, 16, 24, 31, 39, 47, 55, 62)
COMPARE_FROM = 8

# Block runs and the comparison sweep hold the whole testbench's timing and
# largest time step, because the output phase moves with the step (about
# 1.4 deg between 10 and 20 ps at tt)
BLOCK_CYCLES = 8
BLOCK_SETTLE_CYCLES = 5
MAX_STEP = 10e-12

# The EVM sweep takes 7 LO cycles a code and drops 5, as the whole testbench
# does, but measures 2. With 6 cycles and 4 dropped it read code 8 at ss_cold
# 0.71 deg and 0.09 dB away from the whole testbench, more than the table's
# need of about 0.5 deg and 0.05 dB.
EVM_CYCLES = 7
EVM_SETTLE_CYCLES = 5
EVM_MEASURE_CYCLES = 2

NETWORK_FILE = os.path.join("spice", "foudra_output_network.spice")
ARRAY_DECK = os.path.join("benches", "array.sp")
MODEL_SOURCES = (os.path.join("model", "foudra_model.sv"), os.path.join("model", "foudra_model_table.sv"))


def progress(message):
    print(f"model.py: {message}", file=sys.stderr, flush=True)


# Characterisation deck
# The network is measured as the impedance matrix of its four top plates with the
# 50 ohm load in place, one copy driven by 1 A at each plate. The drawn array is
# measured at 900 MHz with its switches held by static rails: the admittance from vdd
# into the shorted top plates with one segment enabled, with every segment and with
# none, and from each top plate with every unit enabled, once with the PMOS switches on
# (rails low) and once with the NMOS switches on (rails high).
#
# An AC source on vdd also moves the gates of the idle units' NMOS switches, which
# vdd holds on, and they couple into the top plates: with one unit enabled the
# admittance read 40% high. The run with no segment enabled measures that coupling,
# and each segment's run loses it in proportion to its idle units.

def characterisation_runs():
    """(name, rails, enables, source) of each AC run of the array. rails is
    "high" (PMOS switches on) or "low" (NMOS switches on), enables a list of
    segment indices, source the node driven with 1 V AC."""
    every = list(range(len(SEGMENT_UNITS)))
    runs = [(f"segment{segment}", "high", [segment], "vdd") for segment in every]
    runs.append(("every", "high", every, "vdd"))
    runs.append(("none", "high", [], "vdd"))
    for side in SIDES:
        runs.append((f"top_{side}_high", "high", every, f"top_{side}"))
        runs.append((f"top_{side}_low", "low", every, f"top_{side}"))
    return runs


def write_characterisation_deck(path, root, header, netlist):
    lines = ["* Foudra model characterisation, array and output network at the LO frequency", "",
             f".include {header}", f".include {netlist}",
             f".include {os.path.join(root, NETWORK_FILE)}", ""]

    # Network, one copy a driven port
    for index in range(len(PORTS)):
        nodes = " ".join(f"n{index}_{port}" for port in PORTS)
        lines += [f"xnetwork{index} {nodes} n{index}_out 0 foudra_output_network",
                  f"rload{index} n{index}_out 0 50",
                  f"idrive{index} 0 n{index}_{PORTS[index]} dc 0 ac 1"]

    # Array with static rails and enables
    # The sources are instruments of an AC measurement: the rails and enables sit at the
    # levels that the LO buffer and the enable drivers hold between edges.
    enables = " ".join(f"en{segment}" for segment in reversed(range(len(SEGMENT_UNITS))))
    lines += ["",
              f"xarray p_drv m_drv {enables} top_p top_m avdd 0 foudra_main_array",
              "vavdd avdd 0 dc {vdd} ac 0",
              "vtop_p top_p 0 dc 0 ac 0",
              "vtop_m top_m 0 dc 0 ac 0"]
    for rail in ("p_drv", "m_drv"):
        lines.append(f"v{rail} {rail} 0 dc 0")
    for segment in range(len(SEGMENT_UNITS)):
        lines.append(f"ven{segment} en{segment} 0 dc 0")

    frequency = core_deck.number(measure.F_LO)
    lines += ["", ".control", "set num_threads=1",
              f"ac lin 1 {frequency} {frequency}"]
    for index in range(len(PORTS)):
        for row, port in enumerate(PORTS + ("out",)):
            lines += [f"let network_{row}_{index}_re = real(v(n{index}_{port}))",
                      f"let network_{row}_{index}_im = imag(v(n{index}_{port}))",
                      f"print network_{row}_{index}_re", f"print network_{row}_{index}_im"]
    lines.append("destroy all")

    for name, rails, enabled, source in characterisation_runs():
        level = "{vdd}" if rails == "high" else "0"
        lines.append(f"echo array run {name}")
        for rail in ("p_drv", "m_drv"):
            lines.append(f"alter v{rail} dc = {level}")
        for segment in range(len(SEGMENT_UNITS)):
            lines.append(f"alter ven{segment} dc = {'{vdd}' if segment in enabled else '0'}")
        for node in ("avdd", "top_p", "top_m"):
            driven = (node == "avdd" and source == "vdd") or node == source
            lines.append(f"alter @v{node}[acmag] = {1 if driven else 0}")
        lines.append(f"ac lin 1 {frequency} {frequency}")

        # Current into the top plates from vdd, or drawn from a driven top plate
        for side in SIDES:
            sign = "-" if source == f"top_{side}" else ""
            lines += [f"let {name}_{side}_re = {sign}real(i(vtop_{side}))",
                      f"let {name}_{side}_im = {sign}imag(i(vtop_{side}))",
                      f"print {name}_{side}_re", f"print {name}_{side}_im"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def _replace_vdd(lines, vdd):
    # alter takes a number, not a parameter expression
    return [line.replace("{vdd}", core_deck.number(vdd)) if line.startswith("alter ") else line
            for line in lines]


def characterisation(values):
    """Network matrix and array admittances from the printed values of the
    characterisation deck, as complex numbers."""
    def pick(name):
        for part in ("re", "im"):
            key = f"{name}_{part}"
            if key not in values:
                raise MeasureError(f"the characterisation printed no {key}")
            if not math.isfinite(values[key]):
                raise MeasureError(f"{key} is NaN or infinite")
        return complex(values[f"{name}_re"], values[f"{name}_im"])

    result = {"network": np.array([[pick(f"network_{row}_{column}") for column in range(len(PORTS))]
                                   for row in range(len(PORTS) + 1)])}
    for index, side in enumerate(SIDES):
        every = pick(f"every_{side}")
        idle = pick(f"none_{side}") / ARRAY_UNITS
        high = pick(f"top_{side}_high_{side}")
        low = pick(f"top_{side}_low_{side}")
        stray = high - every
        result[side] = {
            "segments": [pick(f"segment{segment}_{side}") - (ARRAY_UNITS - units) * idle
                         for segment, units in enumerate(SEGMENT_UNITS)],
            "high": every,
            "low": low - stray,
            "stray": stray,
        }
        if abs(every) == 0 or abs(result[side]["low"]) == 0:
            raise MeasureError(f"side {side}: no admittance through the switches")
    return result


def characterisation_figures(parts):
    omega = 2 * math.pi * measure.F_LO
    result = {}
    worst = 0.0
    for side in SIDES:
        part = parts[side]
        high = 1 / part["high"]
        low = 1 / part["low"]
        result[f"ron_high_{side}_ohm"] = high.real
        result[f"ron_low_{side}_ohm"] = low.real
        result[f"c_side_{side}_pf"] = -1 / (omega * high.imag) * 1e12
        result[f"stray_{side}_ff"] = part["stray"].imag / omega * 1e15
        weights = [segment / part["high"] for segment in part["segments"]]
        result[f"weight_sum_{side}"] = sum(weights).real
        for segment, (weight, units) in enumerate(zip(weights, SEGMENT_UNITS)):
            error = 100 * (weight.real / (units / ARRAY_UNITS) - 1)
            result[f"weight_{side}{segment}_pct"] = error
            worst = max(worst, abs(error))
    result["weight_error_pct"] = worst
    return result


# Model parameters and run

def write_parameters(path, vdd, parts, blocks=()):
    """Parameter file of the SystemVerilog model. blocks holds (code,
    amplitude, phase in degrees) of the array testbench's static runs."""
    def pair(value):
        return f"{value.real:.9e} {value.imag:.9e}"

    lines = [f"vdd {vdd:.6f}"]
    network = parts["network"]
    for row in range(network.shape[0]):
        for column in range(network.shape[1]):
            lines.append(f"network {row} {column} {pair(network[row, column])}")
    for index, side in enumerate(SIDES):
        part = parts[side]
        lines += [f"high {index} {pair(part['high'])}", f"low {index} {pair(part['low'])}",
                  f"stray {index} {pair(part['stray'])}"]
        for segment, value in enumerate(part["segments"]):
            lines.append(f"segment {index} {segment} {pair(value)}")
    for code, amplitude, phase in blocks:
        lines.append(f"block {code} {amplitude:.9e} {phase:.9e}")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, root, parameters, table):
    """Compile the model with Icarus and write its output at every code."""
    sources = [os.path.join(root, name) for name in MODEL_SOURCES]
    for source in sources:
        if not os.path.isfile(source):
            raise MeasureError(f"{source}: no such file")
    binary = os.path.join(folder, "foudra_model.vvp")
    compile_command = ["iverilog", "-g2012", "-o", binary,
                       f'-Pfoudra_model_table.PARAMETERS="{parameters}"',
                       f'-Pfoudra_model_table.TABLE="{table}"', "-s", "foudra_model_table", *sources]
    for command in (compile_command, ["vvp", "-n", binary]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or "error" in done.stdout.lower() or "fatal" in done.stdout.lower():
            raise MeasureError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()}")
    amplitudes, phases = evm.read_model(table)
    return list(zip(evm.MODEL_CODES, amplitudes, phases))


def write_table(path, rows):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(evm.HEADER) + "\n")
        for code, amplitude, phase in rows:
            handle.write(f"{code} {amplitude:.9e} {phase:.9e}\n")


def model_figures(rows, prefix="model"):
    """INL and full-code power of the model's table over every code."""
    amplitude = {code: value for code, value, _ in rows}
    if amplitude[TOP_CODE] <= 0:
        raise MeasureError("the model gives no output at code 62")
    lsb = amplitude[TOP_CODE] / TOP_CODE
    return {
        f"{prefix}_inl_lsb": max(abs(amplitude[code] - code * lsb) for code in amplitude) / lsb,
        f"{prefix}_pout62_dbm": 10 * math.log10(amplitude[TOP_CODE] ** 2 / (2 * measure.LOAD_OHM) / 1e-3),
    }


# Array block runs

def write_block_deck(path, root, header, netlist, codes):
    """Static runs of the array testbench at the given codes, its circuit
    taken as written, each run from its own operating point."""
    source = os.path.join(root, ARRAY_DECK)
    if not os.path.isfile(source):
        raise MeasureError(f"{source}: no such file")
    with open(source, encoding="ascii", errors="replace") as handle:
        text = handle.read().splitlines()
    if ".control" not in [line.strip() for line in text]:
        raise MeasureError(f"{source}: no .control block")
    body = text[1:[line.strip() for line in text].index(".control")]

    given = core_deck.subcircuits(netlist)
    lines = ["* Foudra model block runs, array testbench", "", f".include {header}", f".include {netlist}"]
    for line in body:
        match = core_deck.INCLUDE_PATTERN.match(line)
        if match:
            local = os.path.join(root, match.group(1))
            if not os.path.isfile(local):
                raise MeasureError(f"{source}: includes {match.group(1)}, which does not exist")
            defined = core_deck.subcircuits(local)
            if not (defined and defined <= given):
                lines.append(f".include {local}")
        elif line.strip().lower().startswith(".save"):
            continue
        else:
            lines.append(line)
    stop = BLOCK_CYCLES / measure.F_LO
    lines += [".save v(out) v(lo_src) i(vvdd)", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [f"echo block run: code {code}", f"alterparam code = {code}", "reset",
                  f"tran 5p {core_deck.number(stop)} 0 {core_deck.number(MAX_STEP)}",
                  "let out = v(out)", "let idd = -i(vvdd)", "let lo = v(lo_src)",
                  f"wrdata {block_name(code)} out idd lo", "destroy all", "rusage time"]
    lines += [".endc", ".end"]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def block_name(code):
    return f"block_c{code}.dat"


def read_blocks(folder, codes):
    period = 1 / measure.F_LO
    blocks = []
    for code in codes:
        waves = measure.read_waveforms(os.path.join(folder, block_name(code)))
        amplitude, phase = measure.output_phasor(waves, BLOCK_SETTLE_CYCLES * period, BLOCK_CYCLES * period)
        blocks.append((code, amplitude, phase))
    return blocks


# Whole-circuit sweep

def write_sweep_deck(path, root, header, netlist, vdd, codes, trim, cycles_per_code, data):
    sources = core_deck.sweep_sources(vdd, codes, trim, cycles_per_code)
    lines = ["* Foudra model comparison sweep, whole circuit", ""]
    lines += core_deck.core_lines(sources, root, header, netlist, progress=progress)
    lines += ["", ".control", "set num_threads=1", core_deck.TRUNCATION_LINE, "set wr_singlescale",
              "set wr_vecnames", f"echo sweep: codes {' '.join(str(code) for code in codes)} at trim code {trim}"]
    lines += core_deck.run_lines(sources, core_deck.sweep_stop(len(codes), cycles_per_code), MAX_STEP, data)
    lines += [".endc", ".end"]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


# Comparison

def compare(model_rows, codes, amplitudes, phases):
    """Largest amplitude (dB) and phase (deg) difference between the model
    and the transistors over the codes from COMPARE_FROM up."""
    model = {code: (amplitude, phase) for code, amplitude, phase in model_rows}
    result = {}
    worst_db = 0.0
    worst_deg = 0.0
    for code, amplitude, phase in zip(codes, amplitudes, phases):
        if code not in model:
            raise MeasureError(f"the model table has no code {code}")
        if not (amplitude > 0 and model[code][0] > 0):
            raise MeasureError(f"no output at code {code}")
        error_db = 20 * math.log10(model[code][0] / amplitude)
        error_deg = measure.wrap_degrees(model[code][1] - phase)
        result[f"amp_c{code:02d}_v"] = amplitude
        result[f"model_amp_c{code:02d}_v"] = model[code][0]
        result[f"phase_c{code:02d}_deg"] = measure.wrap_degrees(phase)
        result[f"model_phase_c{code:02d}_deg"] = measure.wrap_degrees(model[code][1])
        if code >= COMPARE_FROM:
            worst_db = max(worst_db, abs(error_db))
            worst_deg = max(worst_deg, abs(error_deg))
    if not any(code >= COMPARE_FROM for code in codes):
        raise MeasureError(f"no code from {COMPARE_FROM} up to compare")
    result["amplitude_error_db"] = worst_db
    result["phase_error_deg"] = worst_deg
    return result


# Benches

def characterise(folder, root, header, netlist, vdd):
    deck = os.path.join(folder, "characterisation.sp")
    write_characterisation_deck(deck, root, header, netlist)
    with open(deck, encoding="ascii") as handle:
        text = handle.read().splitlines()
    with open(deck, "w", encoding="ascii") as handle:
        handle.write("\n".join(_replace_vdd(text, vdd)) + "\n")
    progress(f"characterising the drawn array and the output network ({deck})")
    core_deck.simulate(folder, [(deck, [])])
    return characterisation(measure.read_figures(os.path.splitext(deck)[0] + ".log"))


def bench_blocks():
    """Characterisation and the model alone: the model's static curve with
    no switching factor."""
    folder, header, netlist = core_deck.signoff_paths()
    root = os.getcwd()
    vdd = measure._supply_voltage(None)
    parts = characterise(folder, root, header, netlist, vdd)
    result = characterisation_figures(parts)

    parameters = os.path.join(folder, "model.params")
    write_parameters(parameters, vdd, parts)
    progress("running the model without switching factors")
    rows = run_model(folder, root, parameters, os.path.join(folder, "model_table.txt"))
    result.update(model_figures(rows))
    return result


def model_with_blocks(folder, root, header, netlist, vdd, sweep):
    """Characterise, run the array testbench at the block codes and then the
    whole-circuit sweep, and run the model with its switching factors. The
    two ngspice sessions take turns, because each holds about 2.9 GB and
    sign-off runs several benches at once."""
    parts = characterise(folder, root, header, netlist, vdd)
    block_deck = os.path.join(folder, "blocks.sp")
    write_block_deck(block_deck, root, header, netlist, BLOCK_CODES)
    for deck, outputs in ((block_deck, [block_name(code) for code in BLOCK_CODES]), sweep):
        progress(f"running ngspice on {deck}")
        core_deck.simulate(folder, [(deck, outputs)])
    blocks = read_blocks(folder, BLOCK_CODES)
    for code, amplitude, phase in blocks:
        progress(f"block code {code}: {amplitude:.4f} V, {phase:+.2f} deg")

    parameters = os.path.join(folder, "model.params")
    write_parameters(parameters, vdd, parts, blocks)
    progress("running the model")
    rows = run_model(folder, root, parameters, os.path.join(folder, "model_table.txt"))
    result = characterisation_figures(parts)
    for code, amplitude, phase in blocks:
        result[f"block_amp_c{code:02d}_v"] = amplitude
        result[f"block_phase_c{code:02d}_deg"] = phase
    return rows, result


def model_and_sweep(codes, cycles_per_code):
    """The model with its switching factors, and a whole-circuit sweep of
    the given codes at the recorded trim code, in the signoff run folder."""
    folder, header, netlist = core_deck.signoff_paths()
    root = os.getcwd()
    vdd = measure._supply_voltage(None)
    core_deck.check_cells(netlist, os.path.join(root, core_deck.CORE_NETLIST),
                          os.path.join(root, core_deck.DECODER_NETLIST))
    trim_code = trim.read_recorded(os.path.join(root, core_deck.PARAM_FILE))

    sweep_deck = os.path.join(folder, "sweep.sp")
    write_sweep_deck(sweep_deck, root, header, netlist, vdd, codes, trim_code, cycles_per_code, "sweep.dat")
    rows, result = model_with_blocks(folder, root, header, netlist, vdd, (sweep_deck, ["sweep.dat"]))
    return folder, vdd, rows, result


def bench_compare():
    folder, vdd, rows, result = model_and_sweep(COMPARE_CODES, measure.CYCLES_PER_CODE)

    waves = measure.read_waveforms(os.path.join(folder, "sweep.dat"))
    amplitudes, phases, _ = measure.measure_codes(waves, vdd, codes=COMPARE_CODES)
    result.update(model_figures(rows))
    result.update(compare(rows, COMPARE_CODES, amplitudes, phases))
    return result


def bench_evm(seed):
    folder, vdd, rows, result = model_and_sweep(measure.CODES, EVM_CYCLES)

    waves = measure.read_waveforms(os.path.join(folder, "sweep.dat"))
    amplitudes, phases, _ = measure.measure_codes(waves, vdd, codes=measure.CODES, cycles_per_code=EVM_CYCLES,
                                                  settle_cycles=EVM_SETTLE_CYCLES,
                                                  measure_cycles=EVM_MEASURE_CYCLES)
    transistor = os.path.join(folder, "transistor_table.txt")
    write_table(transistor, list(zip(measure.CODES, amplitudes, phases)))
    progress(f"measuring the EVM with the table of {transistor}")
    result.update(evm.measure_files(transistor, os.path.join(folder, "model_table.txt"), seed))
    return result


def main(argv=None):
    parser = measure.Parser(prog="model.py", description="Benches of the Foudra real-number model.")
    benches = parser.add_subparsers(dest="bench", required=True)
    benches.add_parser("blocks", help="characterisation and the model alone")
    benches.add_parser("compare", help="model against the whole-circuit sweep")
    evm_parser = benches.add_parser("evm", help="EVM through the model with a table from the transistors")
    evm_parser.add_argument("--seed", type=int, default=1, help="seed of the OFDM signal")
    args = parser.parse_args(argv)

    try:
        if args.bench == "blocks":
            result = bench_blocks()
        elif args.bench == "compare":
            result = bench_compare()
        else:
            result = bench_evm(args.seed)
    except (MeasureError, OSError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
