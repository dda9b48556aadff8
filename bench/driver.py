#!/usr/bin/env python3

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import common as lane  # noqa: E402

CODES = 32
ZQ_OHM = 200
# The pad is held 25 mV either side of vdd/2, well inside the driver's linear range.
PROBE_V = 0.025
WORD_PERIOD = 8e-9
RAMP_STEPS = 10
RAMP_STEP_V = 1e-3
# With KLU and a 100 ps maximum step the ramp gave the same 40 decisions as the 20 ps step at tt, ss and
# ff, at 40 % of the CPU. The decision 0.5 mV above the reference on the falling ramp sits at the
# comparator's threshold and flips with the step (200 ps at tt, 50 ps at ff), so a change of step must be
# checked against every decision.
RAMP_MAX_STEP = 100e-12


@dataclass
class CalTables:
    up: np.ndarray
    down: object       # pull-down node against the pull-down code, indexed by the pull-up code
    reference: float


@dataclass
class Search:
    code: int
    compare: int
    neighbour: int
    neighbour_compare: int
    failed: bool


@dataclass
class Calibration:
    pull_up: Search
    pull_down: Search

    @property
    def failures(self):
        return int(self.pull_up.failed) + int(self.pull_down.failed)


# CALIBRATION LEGS

def code_decoder(pin, control, vdd):
    """Bits of a code that a swept source sets, so one DC sweep steps through every code."""
    lines = []
    for bit in range(5):
        code = f"floor(v({control})+0.5)"
        lines.append(f"b_{pin}{bit} {pin}{bit} 0 v={vdd:g}*(floor({code}/{2 ** bit})-2*floor({code}/{2 ** (bit + 1)}))")
    return lines


def cal_deck_head(corner, title, pull_up_code):
    vdd = corner.vdd
    lines = lane.deck_head(corner, title, klu=False)
    lines += [f"v_pu_code pu_code 0 {pull_up_code}", "v_pd_code pd_code 0 0"]
    lines += code_decoder("pu", "pu_code", vdd) + code_decoder("pd", "pd_code", vdd)
    lines += ["v_select select_pd 0 0", "v_ck ck_word 0 0", f"r_zq zq 0 {ZQ_OHM}",
              f"xcal {lane.pins('pu', 5)} {lane.pins('pd', 5)} select_pd ck_word compare zq vdd vss impedance_cal"]
    return lines


def cal_up_deck(corner):
    return cal_deck_head(corner, "impedance_cal node against the pull-up code", 0) + [
        ".control",
        "dc v_pu_code 0 31 1",
        "let up = v(zq)",
        "let reference = v(xcal.reference)",
        "echo cal_up = $&up",
        "echo cal_reference = $&reference",
        ".endc"]


def cal_down_deck(corner, pull_up_code):
    """The pull-down node at every pull-down code, with the pull-up copy at the code that calibration picked."""
    return cal_deck_head(corner, "impedance_cal node against the pull-down code", pull_up_code) + [
        ".control",
        f"alter v_select dc = {corner.vdd:g}",
        "dc v_pd_code 0 31 1",
        "let down = v(xcal.pd_node)",
        "echo cal_down = $&down",
        ".endc"]


def finite_values(log, name):
    values = np.array(lane.echoed(log, name))
    if values.size != CODES:
        raise lane.BenchError(f"{name} holds {values.size} values, not {CODES}")
    if not np.all(np.isfinite(values)):
        raise lane.BenchError(f"{name} holds a value that is not finite")
    return values


def cal_up_from_log(log):
    up = finite_values(log, "cal_up")
    reference = finite_values(log, "cal_reference")
    if np.ptp(reference) > 1e-3:
        raise lane.BenchError(f"the reference moves by {np.ptp(reference) * 1e3:.2g} mV with the code")
    return up, float(np.mean(reference))


def cal_tables(corner):
    """The pull-up table, then the pull-down table at the pull-up code that the search picks on it.

    The pull-down step only ever reads that one row, so the other 31 rows are not simulated, and
    tables.down holds the row under its pull-up code."""
    up_run = lane.run_ngspice(corner, "cal_up", cal_up_deck(corner))
    up, reference = cal_up_from_log(up_run.log)
    pull_up = pull_up_search(up, reference)
    down_run = lane.run_ngspice(corner, "cal_down", cal_down_deck(corner, pull_up.code))
    tables = CalTables(up, {pull_up.code: finite_values(down_run.log, "cal_down")}, reference)
    return tables, lane.Run(down_run.folder, up_run.log + down_run.log, up_run.cpu_seconds + down_run.cpu_seconds)


# SEARCH

def search(compares, keep):
    """Successive approximation from the MSB: a trial bit stays when the comparator gives `keep`.

    The result is accepted only if the comparator flips between the final code and its neighbour,
    the code above, or the code below at the top of the range."""
    if len(compares) != CODES:
        raise lane.BenchError(f"a search needs {CODES} decisions, not {len(compares)}")
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if compares[trial] == keep:
            code = trial
    neighbour = code + 1 if code < CODES - 1 else code - 1
    failed = compares[code] == compares[neighbour]
    return Search(code, int(compares[code]), neighbour, int(compares[neighbour]), bool(failed))


def pull_up_search(up, reference):
    return search([int(value > reference) for value in up], keep=0)


def calibrate(tables):
    """The logic's two steps on the tables: compare is 1 when the node is above the reference.

    A stronger pull-up raises the node, so its code grows while compare stays 0. A stronger pull-down
    lowers it, so its code grows while compare stays 1, with the pull-up copy at the calibrated code."""
    pull_up = pull_up_search(tables.up, tables.reference)
    down = [int(value > tables.reference) for value in tables.down[pull_up.code]]
    pull_down = search(down, keep=1)
    return Calibration(pull_up, pull_down)


# COMPARATOR ON TRANSISTORS

def ramp_deck(corner, reference):
    """zq forced up and then down through the reference, 1 mV a word-clock cycle, in the pull-up step."""
    vdd = corner.vdd
    half_span = RAMP_STEPS * RAMP_STEP_V
    stop = 4 * RAMP_STEPS * WORD_PERIOD
    points = [(0.0, reference - half_span), (stop / 2, reference + half_span), (stop, reference - half_span)]
    text = " ".join(f"{time:.5e} {value:.6g}" for time, value in points)
    lines = lane.deck_head(corner, "impedance_cal comparator threshold")
    lines += lane.code_sources("pu", 16, 5, vdd) + lane.code_sources("pd", 16, 5, vdd)
    lines += lane.level_source("select_pd", 0, vdd)
    lines += lane.clock("ck", "ck_word", vdd, WORD_PERIOD, WORD_PERIOD / 2, lane.CLOCK_SOURCE_OHM)
    lines += [f"v_zq zq 0 pwl({text})",
              f"xcal {lane.pins('pu', 5)} {lane.pins('pd', 5)} select_pd ck_word compare zq vdd vss impedance_cal",
              "c_compare compare 0 5f", ".control", f"tran 20p {stop + WORD_PERIOD:.5e} 0 {RAMP_MAX_STEP:g}",
              "setplot const",
              f"let decided = unitvec({4 * RAMP_STEPS})",
              f"let level = unitvec({4 * RAMP_STEPS})",
              "let k = 0",
              "setplot tran1",
              f"while k < {4 * RAMP_STEPS}",
              f"  let edge = {WORD_PERIOD / 2:.5e} + k*{WORD_PERIOD:.5e}",
              f"  let after = edge + {WORD_PERIOD * 0.9:.5e}",
              "  meas tran level_k find v(zq) at=$&edge",
              "  meas tran decided_k find v(compare) at=$&after",
              "  let level[k] = level_k",
              "  let decided[k] = decided_k",
              "  let k = k + 1",
              "end",
              "echo ramp_level_v = $&level",
              "echo ramp_compare_v = $&decided",
              ".endc"]
    return lines


def compare_bits(voltages, vdd):
    """Logic levels of the comparator output; a level between 20 and 80 % of vdd is no decision."""
    bits = []
    for value in voltages:
        if not np.isfinite(value) or 0.2 * vdd < value < 0.8 * vdd:
            raise lane.BenchError(f"compare sits at {value:.3g} V, neither low nor high")
        bits.append(int(value > vdd / 2))
    return bits


def ramp_thresholds(levels, bits):
    """Input levels where compare turns on while the input rises and off while it falls.

    Each threshold is the middle of the two decisions around the flip. The input must rise to its
    top and then fall, and the output must flip exactly once each way."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if levels.size != bits.size or levels.size < 4 or not np.all(np.isfinite(levels)):
        raise lane.BenchError("the ramp's levels and decisions do not pair up")
    # The top may be two equal samples either side of the ramp's turn.
    top = int(np.argmax(levels))
    turn = top + 1 if top + 1 < levels.size and levels[top + 1] == levels[top] else top
    if not (np.all(np.diff(levels[:top + 1]) > 0) and np.all(np.diff(levels[turn:]) < 0)):
        raise lane.BenchError("the ramp does not rise and then fall")
    thresholds = []
    for part, before, after in ((slice(0, top + 1), 0, 1), (slice(turn, None), 1, 0)):
        level, bit = levels[part], bits[part]
        flips = np.flatnonzero(np.diff(bit) != 0)
        if len(flips) != 1 or bit[0] != before or bit[-1] != after:
            raise lane.BenchError(f"compare does not flip once from {before} to {after} on the ramp: {bit.tolist()}")
        thresholds.append((level[flips[0]] + level[flips[0] + 1]) / 2)
    return thresholds[0], thresholds[1]


# DRIVER IMPEDANCE

def driver_deck(corner, pull_up, pull_down):
    """Pad current with the pad held at vdd/2 - PROBE_V, vdd/2 and vdd/2 + PROBE_V, data high and then low."""
    vdd = corner.vdd
    half = vdd / 2
    levels = [half - PROBE_V, half, half + PROBE_V]
    lines = lane.deck_head(corner, "tx_driver output impedance at the calibrated codes", klu=False)
    lines += lane.code_sources("pu", pull_up, 5, vdd) + lane.code_sources("pd", pull_down, 5, vdd)
    lines += ["v_data data 0 0", "v_idle idle 0 0", f"v_pad pad 0 {half:g}",
              f"xdriver data {lane.pins('pu', 5)} {lane.pins('pd', 5)} idle pad vdd vss tx_driver",
              ".control"]
    # Vectors made in the constants plot outlive each operating point's own plot.
    lines += ["setplot const", "let data_high = unitvec(3)", "let data_low = unitvec(3)"]
    for data, name in ((vdd, "data_high"), (0, "data_low")):
        lines.append(f"alter v_data dc = {data:g}")
        for index, level in enumerate(levels):
            lines += [f"alter v_pad dc = {level:.6g}", "op", f"let {name}[{index}] = i(v_pad)"]
    lines += ["echo pad_levels_v = " + " ".join(f"{level:.6g}" for level in levels),
              "echo data_high_current = $&data_high", "echo data_low_current = $&data_low", ".endc"]
    return lines


def output_impedance(v_low, i_low, v_high, i_high):
    """Incremental impedance from two points, with the current taken out of the driver into the pad."""
    values = np.array([v_low, i_low, v_high, i_high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise lane.BenchError("an impedance point is not finite")
    if v_high <= v_low:
        raise lane.BenchError(f"the pad levels {v_low:g} and {v_high:g} V are not in rising order")
    if i_low <= i_high:
        raise lane.BenchError("the driver's current does not fall as the pad rises, so it has no positive impedance")
    return (v_high - v_low) / (i_low - i_high)


def chord_impedance(rail_v, pad_v, current):
    if not np.all(np.isfinite([rail_v, pad_v, current])) or current == 0:
        raise lane.BenchError("no current at the pad's middle level")
    value = (rail_v - pad_v) / current
    if value <= 0:
        raise lane.BenchError("the driver's current flows against its rail")
    return value


@dataclass
class Impedance:
    pull_up: float
    pull_down: float
    pull_up_chord: float
    pull_down_chord: float


def impedance_from_log(log, vdd):
    levels = lane.echoed(log, "pad_levels_v")
    high = lane.echoed(log, "data_high_current")
    low = lane.echoed(log, "data_low_current")
    if len(levels) != 3 or len(high) != 3 or len(low) != 3:
        raise lane.BenchError("the driver deck printed the wrong number of points")
    return Impedance(output_impedance(levels[0], high[0], levels[2], high[2]),
                     output_impedance(levels[0], low[0], levels[2], low[2]),
                     chord_impedance(vdd, levels[1], high[1]), chord_impedance(0.0, levels[1], low[1]))


# MAIN

def main(corner, arguments):
    tables, table_run = cal_tables(corner)
    calibration = calibrate(tables)
    runs = lane.run_all(corner, {
        "ramp": ramp_deck(corner, tables.reference),
        "driver": driver_deck(corner, calibration.pull_up.code, calibration.pull_down.code)})
    ramp_log = runs["ramp"].log
    rising, falling = ramp_thresholds(lane.echoed(ramp_log, "ramp_level_v"),
                                      compare_bits(lane.echoed(ramp_log, "ramp_compare_v"), corner.vdd))
    impedance = impedance_from_log(runs["driver"].log, corner.vdd)

    lane.say("pu_code", calibration.pull_up.code)
    lane.say("pd_code", calibration.pull_down.code)
    lane.say("cal_failures", calibration.failures)
    lane.say("cal_offset_mv", ((rising + falling) / 2 - tables.reference) * 1e3)
    lane.say("cal_hysteresis_mv", (rising - falling) * 1e3)
    lane.say("cal_reference_v", tables.reference)
    lane.say("cal_up_node_v", tables.up[calibration.pull_up.code])
    lane.say("cal_down_node_v", tables.down[calibration.pull_up.code][calibration.pull_down.code])
    lane.say("rpu_ohm", impedance.pull_up)
    lane.say("rpd_ohm", impedance.pull_down)
    lane.say("rpu_chord_ohm", impedance.pull_up_chord)
    lane.say("rpd_chord_ohm", impedance.pull_down_chord)
    lane.say("cpu_s", table_run.cpu_seconds + sum(run.cpu_seconds for run in runs.values()))


def arguments_parser():
    return argparse.ArgumentParser(description="calibration on the calibration legs, then the driver's impedance "
                                               "at the chosen codes")


if __name__ == "__main__":
    try:
        main(lane.corner_from_environment(2e9), arguments_parser().parse_args())
    except (lane.BenchError, ValueError) as error:
        print(f"driver bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
