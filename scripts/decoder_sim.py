#!/usr/bin/env python3
# Decoder simulation in Icarus

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "foudra_model.sv"
RTL = ROOT / "rtl" / "foudra_decoder.sv"
DEFAULT_DIR = ROOT / "build" / "decoder_sim"

# Source, top module and figure of each bench
BENCHES = {
    "bench": (ROOT / "verif" / "foudra_decoder_bench.sv", "foudra_decoder_bench", "failures"),
    "reset": (ROOT / "verif" / "foudra_decoder_reset.sv", "foudra_decoder_reset", "unknown_outputs"),
}

# Gate netlists run on the functional view of the kit's cell models, whose
# flip-flops take UNIT_DELAY as their clock to output delay. 1 ns lies well
# inside the benches' quarter-period checks.
CELL_MODELS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")


def progress(message):
    print(f"decoder_sim.py: {message}", file=sys.stderr, flush=True)


def figure_lines(output, figure):
    """Lines that print the figure, as (line, value or None when garbled)."""
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=")
    value = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(-?\d+)\s*$")
    lines = []
    for line in output.splitlines():
        if pattern.match(line):
            match = value.match(line)
            lines.append((line, int(match.group(1)) if match else None))
    return lines


def simulate(sources, top, figure, out_dir, defines=(), name=None):
    """Compile and run one bench, echo its output, and return the exit status:
    1 when compilation or simulation fails, or the figure line is missing,
    garbled or printed more than once. The files in out_dir take name, or else
    the top module's."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    name = name or top
    image = out_dir / f"{name}.vvp"
    image.unlink(missing_ok=True)

    # Compile
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    progress(f"compiling {top} into {out_dir}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        progress(f"iverilog could not start: {error}")
        return 1
    (out_dir / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        progress(f"compilation of {top} failed (exit {result.returncode})")
        return 1

    # Simulate
    progress(f"running {top}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                cwd=out_dir)
    except OSError as error:
        progress(f"vvp could not start: {error}")
        return 1
    (out_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    sys.stdout.flush()
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        progress(f"simulation of {top} failed (exit {result.returncode})")
        return 1

    # Require one well-formed figure line
    lines = figure_lines(result.stdout, figure)
    if not lines:
        progress(f"{top} printed no '{figure} = N' line")
        return 1
    if len(lines) > 1:
        progress(f"{top} printed '{figure}' {len(lines)} times")
        return 1
    if lines[0][1] is None:
        progress(f"{top} printed a garbled figure line: {lines[0][0].strip()}")
        return 1
    progress(f"{top} finished")
    return 0


def bench_sources(bench, netlist=None, pdk_root=None):
    """Sources, top module, figure and defines of a named bench, on the RTL or
    on a gate netlist with the kit's cell models."""
    source, top, figure = BENCHES[bench]
    if netlist is None:
        return [MODEL, RTL, source], top, figure, ()
    models = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    cells = [models / name for name in CELL_FILES]
    return [*cells, MODEL, Path(netlist), source], top, figure, CELL_DEFINES


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a decoder bench in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--netlist", help="gate netlist to run in place of the RTL, "
                        "with the kit's standard-cell models")
    args = parser.parse_args(argv)

    sources, top, figure, defines = bench_sources(args.bench, args.netlist)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        progress("missing " + ", ".join(missing))
        return 1
    out_dir = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_DIR)
    name = f"{top}_gates" if args.netlist else top
    return simulate(sources, top, figure, out_dir, defines, name)


if __name__ == "__main__":
    sys.exit(main())
