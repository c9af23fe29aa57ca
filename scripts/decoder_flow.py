#!/usr/bin/env python3
# Decoder OpenROAD flow

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "decoder" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "foudra_decoder"
CORNERS = ("slow", "fast")
THREADS = 2

ROUTE_PATTERN = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
SLACK_PATTERN = re.compile(r"^worst slack (max|min) (\S+)$")

# Load one corner's Liberty at a time, because with both in one session a
# clock's latency can mix them. Apply the derate again after the SDC, so that
# the figures keep it whatever the SDC holds.
STA_SCRIPT = """\
# Decoder corner timing

foreach library $::env([string toupper $::env(DECODER_CORNER)]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def progress(message):
    print(f"decoder_flow: {message}", file=sys.stderr, flush=True)


# Report parsers

def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = [line.strip() for line in text.splitlines() if "DRT-0199" in line]
    if not counts:
        raise FlowError("the routing log has no violation count (DRT-0199)")
    match = ROUTE_PATTERN.match(counts[-1])
    if not match:
        raise FlowError(f"unreadable violation count: {counts[-1]}")
    return int(match.group(1))


def corner_slacks(text):
    """Worst setup and hold slack in ns of one corner's timing log."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_PATTERN.match(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        check, number = match.groups()
        if check in slacks:
            raise FlowError(f"two worst {check} slack lines")
        try:
            value = float(number)
        except ValueError:
            raise FlowError(f"unreadable slack: {line.strip()}") from None
        if not math.isfinite(value):
            raise FlowError(f"no constrained path for the {check} check: {line.strip()}")
        slacks[check] = value
    for check in ("max", "min"):
        if check not in slacks:
            raise FlowError(f"the timing log has no worst {check} slack")
    return slacks["max"], slacks["min"]


def worst_slacks(by_corner):
    """Worst setup and hold slack over the corners."""
    if not by_corner:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in by_corner.values())
    hold = min(slacks[1] for slacks in by_corner.values())
    return setup, hold


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# Flow runs

def flow_command(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), "--no-print-directory", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]


def run_logged(step, command, log, **settings):
    env = dict(os.environ, TMPDIR="/tmp", **settings)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        for line in tail:
            print(f"  {line}", file=sys.stderr)
        raise FlowError(f"{step} failed with exit status {result.returncode} (see {log})")


def run_flow(flow_home, work):
    # Start afresh, because the flow's make would reuse stale stages
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run synthesis to the final report
    progress(f"running the flow through routing and final reports in {work}")
    start = time.monotonic()
    run_logged("the flow", flow_command(flow_home, work, "finish"), work / "flow.log")
    progress(f"flow done in {time.monotonic() - start:.0f} s")


def time_corners(flow_home, work):
    script = work / "corner_timing.tcl"
    script.write_text(STA_SCRIPT)
    by_corner = {}
    for corner in CORNERS:
        progress(f"timing the {corner} corner alone")
        stem = f"sta_{corner}"
        command = flow_command(flow_home, work, "run", f"RUN_SCRIPT={script}", f"RUN_LOG_NAME_STEM={stem}")
        run_logged(f"timing at the {corner} corner", command, work / f"{stem}.make.log", DECODER_CORNER=corner)
        by_corner[corner] = corner_slacks(read_report(log_dir(work) / f"{stem}.log"))
        progress(f"{corner}: setup slack {by_corner[corner][0]:.4f} ns, hold slack {by_corner[corner][1]:.4f} ns")
    return by_corner


def log_dir(work):
    return work / "logs" / PLATFORM / DESIGN / "base"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        progress("FLOW_HOME does not point to the OpenROAD flow scripts")
        return 1
    if not os.environ.get("PDK_ROOT"):
        progress("PDK_ROOT is not set")
        return 1
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder_flow").resolve()
    work = base / "orfs"

    try:
        run_flow(flow_home, work)
        violations = route_violations(read_report(log_dir(work) / "5_2_route.log"))
        progress(f"detailed routing left {violations} violations")
        setup, hold = worst_slacks(time_corners(flow_home, work))
    except FlowError as error:
        progress(f"error: {error}")
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
