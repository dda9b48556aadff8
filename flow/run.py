#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
BUILD = ROOT / "build" / "flow"

# Threads for each stage. To global routing, one thread gave the same design as four at 80 % of the CPU
# (16.5 against 20.8 minutes), and sign-off runs the flow beside other benches; detailed routing keeps four.
THREADS = {"grt": 1, "route": 4}
CORNERS = ("slow", "fast")
STAGES = ("route", "grt")
SITE_UM = (0.48, 3.78)              # site width, row height
MARGIN_UM = 20.0                    # core to die edge, room for the power ring
MIN_CORE_UM = 100.0
# Core area over the synthesised area without ABC's buffers. Repair, the clock tree and the
# placement padding take part of what is left.
UTILISATION = 0.45

BUFFER = re.compile(r"^sg13g2_buf_\d+$")
STAT_CELL = re.compile(r"^\s*(\d+)\s+\S+\s+(sg13g2_\w+)\s*$")
STAT_TOTAL = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$")
STAT_AREA = re.compile(r"^\s*Chip area for module '\\?(\S+)': ([0-9.]+)\s*$")
SLACK_LINE = re.compile(r"^(\S+) (setup|hold) (-?[0-9]+\.[0-9]+)$")
VIOLATIONS_LOG = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"^antenna_nets (\d+)$")

# The cell count takes every instance of LEF class CORE, CORE TIEHIGH, CORE TIELOW or CORE FEEDTHRU:
# logic, flops, buffers, clock buffers, hold delay cells and ties. Fill and decap (CORE SPACER),
# antenna diodes, taps and end caps are left out, and any other class stops the count.
PHYSICAL_TYPES = {"CORE_SPACER", "CORE_ANTENNACELL", "CORE_WELLTAP", "ENDCAP", "ENDCAP_PRE", "ENDCAP_POST",
                  "ENDCAP_TOPLEFT", "ENDCAP_TOPRIGHT", "ENDCAP_BOTTOMLEFT", "ENDCAP_BOTTOMRIGHT"}
LOGIC_TYPES = {"CORE", "CORE_TIEHIGH", "CORE_TIELOW", "CORE_FEEDTHRU"}
PHYSICAL_NAMES = re.compile(r"^sg13g2_(fill|decap|antenna)")


class FlowError(RuntimeError):
    pass


# SYNTHESIS AREA

def parse_synth_stat(text, design="noonecho_logic"):
    """Chip area and cell counts of Yosys's stat of the flat netlist."""
    counts = {}
    totals, areas = [], []
    for line in text.splitlines():
        if match := STAT_CELL.match(line):
            name = match.group(2)
            if name in counts:
                raise FlowError(f"synthesis statistics list {name} twice")
            counts[name] = int(match.group(1))
        elif match := STAT_TOTAL.match(line):
            totals.append(int(match.group(1)))
        elif match := STAT_AREA.match(line):
            if match.group(1) == design:
                areas.append(float(match.group(2)))
    if len(areas) != 1 or len(totals) != 1:
        raise FlowError(f"synthesis statistics: {len(areas)} chip areas of {design} and {len(totals)} cell "
                        "totals, expected one each")
    if not counts or sum(counts.values()) != totals[0]:
        raise FlowError(f"synthesis statistics: cells listed add up to {sum(counts.values())}, "
                        f"against {totals[0]} in all")
    return areas[0], counts


def liberty_areas(text):
    """Area of each cell in a Liberty file."""
    areas = {}
    cell = None
    for line in text.splitlines():
        if match := re.match(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line):
            cell = match.group(1)
        elif cell and (match := re.match(r"^\s*area\s*:\s*([0-9.]+)\s*;", line)):
            areas[cell] = float(match.group(1))
            cell = None
    return areas


def unbuffered_area(area, counts, cell_areas):
    """Synthesised area less the buffers that ABC inserted."""
    buffers = 0.0
    for name, count in counts.items():
        if BUFFER.match(name):
            if name not in cell_areas:
                raise FlowError(f"no Liberty area for {name}")
            buffers += count * cell_areas[name]
    if buffers >= area:
        raise FlowError(f"buffers of {buffers:.1f} um2 fill the whole area of {area:.1f} um2")
    return area - buffers


def floorplan(area, utilisation=UTILISATION):
    """Square core (CORE_AREA) and die (DIE_AREA) on the site grid for this cell area, in um."""
    side = max(math.sqrt(area / utilisation), MIN_CORE_UM)
    width = math.ceil(side / SITE_UM[0]) * SITE_UM[0]
    height = math.ceil(side / SITE_UM[1]) * SITE_UM[1]
    core = (MARGIN_UM, MARGIN_UM, MARGIN_UM + width, MARGIN_UM + height)
    die = (0.0, 0.0, width + 2 * MARGIN_UM, height + 2 * MARGIN_UM)
    return " ".join(f"{value:.2f}" for value in core), " ".join(f"{value:.2f}" for value in die)


# ROUTED DESIGN

def count_route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its report, checked against its last count in the log."""
    reported = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    logged = VIOLATIONS_LOG.findall(route_log)
    if not logged:
        raise FlowError("the detailed route log gives no count of violations")
    if int(logged[-1]) != reported:
        raise FlowError(f"the detailed route report lists {reported} violations, its log {logged[-1]}")
    return reported


def count_antenna_nets(text):
    found = [ANTENNA_LINE.match(line) for line in text.splitlines() if line.strip()]
    if len(found) != 1 or not found[0]:
        raise FlowError("antenna report: expected one line 'antenna_nets N'")
    return int(found[0].group(1))


def worst_slacks(text):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"slack report: unreadable line '{line}'")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or (corner, check) in values:
            raise FlowError(f"slack report: unexpected or repeated line '{line}'")
        # OpenSTA gives a slack of about 1e30 where no path is constrained.
        if abs(value) > 1e6:
            raise FlowError(f"slack report: no constrained {check} path at {corner}")
        values[(corner, check)] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in values]
    if missing:
        raise FlowError(f"slack report: missing {', '.join(missing)}")
    setup = min(values[(corner, "setup")] for corner in CORNERS)
    hold = min(values[(corner, "hold")] for corner in CORNERS)
    return setup, hold


def count_cells(text):
    """Standard cells among the lines 'MASTER CLASS COUNT' of the routed design."""
    cells = 0
    lines = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or not fields[2].isdigit():
            raise FlowError(f"cell report: unreadable line '{line}'")
        name, kind, count = fields[0], fields[1], int(fields[2])
        lines += 1
        if kind in PHYSICAL_TYPES or PHYSICAL_NAMES.match(name):
            continue
        if kind not in LOGIC_TYPES:
            raise FlowError(f"cell report: {name} is of class {kind}, not a standard cell")
        cells += count
    if not lines:
        raise FlowError("cell report is empty")
    return cells


# RUNNING

def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


class Flow:
    def __init__(self, lanes, stage="route"):
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        if stage not in STAGES:
            raise FlowError(f"unknown stage {stage}")
        self.lanes = lanes
        self.stage = stage
        self.threads = THREADS[stage]
        self.work = BUILD / f"lanes_{lanes}_{stage}"
        self.measure_dir = self.work / "measure"
        self.env = dict(os.environ, WORK_HOME=str(self.work), LANES=str(lanes), NUM_CORES=str(self.threads),
                        TMPDIR="/tmp")
        self.makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"

    def make(self, target, log_name, extra=None):
        env = dict(self.env, **(extra or {}))
        command = ["make", "-f", str(self.makefile), f"DESIGN_CONFIG={CONFIG}", target]
        log = self.work / log_name
        with open(log, "w") as stream:
            result = subprocess.run(command, env=env, stdout=stream, stderr=subprocess.STDOUT, cwd=self.work)
        if result.returncode:
            raise FlowError(f"make {target} failed (exit {result.returncode}), see {log}")
        return log

    def variable(self, name):
        result = subprocess.run(["make", "-s", "-f", str(self.makefile), f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
                                env=self.env, capture_output=True, text=True, cwd=self.work)
        match = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
        if result.returncode or not match or not match.group(1).strip():
            raise FlowError(f"the flow gives no value of {name}")
        return match.group(1).strip()

    def run(self):
        if self.work.exists():
            shutil.rmtree(self.work)
        self.measure_dir.mkdir(parents=True)
        results = Path(self.variable("RESULTS_DIR"))
        reports = Path(self.variable("REPORTS_DIR"))
        logs = Path(self.variable("LOG_DIR"))

        # SYNTHESIS AND FLOORPLAN SIZE
        self.make("synth", "synth.log")
        area, counts = parse_synth_stat(read(reports / "synth_stat.txt"))
        cell_areas = {}
        for library in self.variable("LIB_FILES").split():
            cell_areas.update(liberty_areas(read(Path(library))))
        logic_area = unbuffered_area(area, counts, cell_areas)
        core, die = floorplan(logic_area)
        lanes = f"{self.lanes} lane" + ("s" if self.lanes > 1 else "")
        print(f"flow: {lanes}, {area:.0f} um2 synthesised, {logic_area:.0f} um2 without buffers, core {core}, "
              f"die {die}", flush=True)

        # PLACE AND ROUTE
        self.make(self.stage, f"{self.stage}.log", {"CORE_AREA": core, "DIE_AREA": die})

        # MEASUREMENT
        odb = results / ("5_route.odb" if self.stage == "route" else "5_1_grt.odb")
        measure_env = dict(self.env, ROUTED_ODB=str(odb), MEASURE_DIR=str(self.measure_dir),
                           MEASURE_STAGE=self.stage, LOGIC_SDC_FILE=str(FLOW / "constraint.sdc"),
                           SLOW_LIB_FILES=self.variable("SLOW_LIB_FILES"),
                           FAST_LIB_FILES=self.variable("FAST_LIB_FILES"), RCX_RULES=self.variable("RCX_RULES"),
                           PLATFORM_DIR=self.variable("PLATFORM_DIR"))
        log = self.work / "measure.log"
        with open(log, "w") as stream:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(self.threads),
                                     str(FLOW / "measure.tcl")],
                                    env=measure_env, stdout=stream, stderr=subprocess.STDOUT, cwd=self.measure_dir)
        if result.returncode:
            raise FlowError(f"the measurement of the routed design failed (exit {result.returncode}), see {log}")

        # After global routing alone there are no wires, so no violation is counted.
        violations = None
        if self.stage == "route":
            violations = count_route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
            violations += count_antenna_nets(read(self.measure_dir / "antennas.rpt"))
        setup, hold = worst_slacks(read(self.measure_dir / "slack.rpt"))
        cells = count_cells(read(self.measure_dir / "cells.rpt"))
        return violations, setup, hold, cells


def main():
    parser = argparse.ArgumentParser(description="The logic through the kit's stock OpenROAD flow to detailed routing")
    parser.add_argument("--lanes", type=int, default=8)
    parser.add_argument("--stage", choices=STAGES, default="route",
                        help="route runs to detailed routing; grt stops after global routing and its repairs")
    args = parser.parse_args()

    start = os.times()
    try:
        violations, setup, hold, cells = Flow(args.lanes, args.stage).run()
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    end = os.times()
    # The children's CPU covers every process of the flow that has ended, make's own children included.
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)

    if violations is None:
        print("flow: stopped after global routing, so no routing violations are counted; "
              "slack is taken with global-route parasitics")
    else:
        print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"cells = {cells}")
    print(f"cpu_minutes = {cpu / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
