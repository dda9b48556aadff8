#!/usr/bin/env python3
"""Bench of the slice: block runs, training on the model, and the transistor lane at one corner."""

import argparse
import concurrent.futures
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from common import (BALANCE_BITS, BALANCE_MID, CLOCK_SOURCE_OHM, CODE_SOURCE_OHM, DRIVE_BITS, EDGE,  # noqa: E402
                    MAX_STEP, NEAR_SEED, PAD_CAP, PARALLEL_RUNS, RX_PHASE_BITS, TAP_BITS, TAP_TIMING_NAMES,
                    TRIM_BITS, TRIM_MID, TX_PHASE_BITS, WORD_SOURCE_OHM, BenchError, Corner, Run, clock, code_count,
                    code_sources, corner_from_environment, cpu_minutes, deck_head, delays, drive_sources, echoed,
                    level_source, nrz, pins, run_all, run_ngspice, say, timing_deck, timing_supplies)
from noonecho import measure, prbs  # noqa: E402
from noonecho.waves import WaveformError, Wave, crossings, read_wrdata  # noqa: E402

FAR_SEED = 0x1ACE
NEIGHBOUR_SEEDS = {"near1": (7, 0x11), "near3": (7, 0x5B), "far1": (15, 0x2D77), "far3": (15, 0x0F0F)}
# the bench launches every neighbour this far into each far UI
NEIGHBOUR_PHASE = 1 / 3

ECHO_PRE = 1
ECHO_POST = 10
FAR_PRE = 2
FAR_POST = 40
START_UP_WORDS = 1
RX_SETTLE = 12e-9
LAG_WINDOW = 48


def run_lane_deck(corner, name, make):
    """A lane deck under each of LANE_SOLVERS in turn while KLU misses its operating point."""
    for solver in range(len(LANE_SOLVERS)):
        try:
            run = run_ngspice(corner, name, make(solver))
        except BenchError:
            log = corner.folder / name / f"{name}.log"
            if solver == len(LANE_SOLVERS) - 1 or not log.is_file() or OP_FAILED not in log.read_text():
                raise
            print(f"lane bench: {name} found no operating point with {solver_name(solver)}, "
                  f"so it runs again with {solver_name(solver + 1)}", file=sys.stderr)
            continue
        say(f"{name}_solver", solver)
        return run


# SOURCES

TAP_MAX = code_count(TAP_BITS) - 1


# Tap code t >= 0 drives tap_sign 0, t < 0 drives tap_sign 1, and the magnitude is |t|. What each setting
# does at the slicer is taken from the simulated tap steps, never from this mapping.
def tap_pins(t):
    if not -TAP_MAX <= t <= TAP_MAX:
        raise BenchError(f"tap code {t} is outside -{TAP_MAX} .. {TAP_MAX}")
    return int(t < 0), abs(t)


# CHANNEL ENDS

def far_end(corner, bits=None, launch=0.0):
    if bits is None:
        lines = [f"v_far src_far 0 {corner.vdd / 2:g}", "r_far src_far far2 50"]
    else:
        lines = nrz("far", "far2", bits, launch, corner.ui, corner.vdd, 50)
    return lines + [f"c_far far2 0 {PAD_CAP}", "xtrace near1 pad near3 far1 far2 far3 0 package_trace"]


def neighbours(corner, count=0, launch=0.0):
    lines = []
    for node, (order, seed) in NEIGHBOUR_SEEDS.items():
        if count:
            lines += nrz(f"n_{node}", node, prbs.prbs_bits(order, count, seed), launch + NEIGHBOUR_PHASE * corner.ui,
                         corner.ui, corner.vdd, 50)
        else:
            lines += [f"v_n_{node} src_n_{node} 0 {corner.vdd / 2:g}", f"r_n_{node} src_n_{node} {node} 50"]
        lines.append(f"c_n_{node} {node} 0 {PAD_CAP}")
    return lines


# BLOCKS AROUND THE HYBRID

def front(corner, trim_even=TRIM_MID, trim_odd=TRIM_MID, tap=0, tap_data=0, idle=0, clocked=False, tap_sources=True):
    vdd = corner.vdd
    sign, magnitude = tap_pins(tap)
    lines = ["xbias iref vtt ibias vdd vss bias", "i_ref iref 0 20u",
             f"xfront pad_rx rep_rx vtt tap_data tap_data_b {pins('tap', TAP_BITS)} idle_rx {pins('trim_even', TRIM_BITS)} "
             f"{pins('trim_odd', TRIM_BITS)} ck ckb ibias q_even q_odd vdd vss rx_front",
             "c_q_even q_even 0 5f", "c_q_odd q_odd 0 5f"]
    lines += code_sources("trim_even", trim_even, TRIM_BITS, vdd) + code_sources("trim_odd", trim_odd, TRIM_BITS, vdd)
    # the TX side applies the sign before the tap mux, so rx_front gets the signed level and its complement
    if tap_sources:
        signed = tap_data ^ sign
        lines += code_sources("tap", magnitude, TAP_BITS, vdd)
        lines += level_source("tap_data", signed, vdd) + level_source("tap_data_b", 1 - signed, vdd)
    lines += level_source("idle_rx", idle, vdd)
    if not clocked:
        lines += ["v_ck ck 0 0", "v_ckb ckb 0 0"]
    return lines


def hybrid(corner, balance, idle=0):
    vdd = corner.vdd
    lines = drive_sources(corner)
    lines += code_sources("balance", balance, BALANCE_BITS, vdd) + level_source("idle", idle, vdd)
    lines += [f"xdriver data {pins('pu', DRIVE_BITS)} {pins('pd', DRIVE_BITS)} idle pad vdd vss tx_driver",
              f"xreplica data_b {pins('pu', DRIVE_BITS)} {pins('pd', DRIVE_BITS)} {pins('balance', BALANCE_BITS)} idle rep "
              "vdd vss tx_replica",
              "xesd pad vdd vss pad_esd",
              "r_pad_wire pad pad_rx 10", "c_pad_wire pad_rx 0 6f", "r_rep_wire rep rep_rx 10", "c_rep_wire rep_rx 0 6f"]
    return lines


# BLOCK RUNS

def echo_deck(corner, balance):
    """Our own one-UI pulse through driver, replica and hybrid, far end idle, at one balance code."""
    vdd, ui = corner.vdd, corner.ui
    start = 1e-9
    lines = deck_head(corner, f"echo cursors at balance {balance}", channel=True)
    lines += hybrid(corner, balance) + front(corner) + far_end(corner) + neighbours(corner)
    lines += nrz("data", "data", [0, 1, 0], start, ui, vdd, 50) + nrz("data_b", "data_b", [1, 0, 1], start, ui, vdd, 50)
    lines += ["c_data data 0 15f", "c_data_b data_b 0 6f"]
    stop = start + (ECHO_POST + 5) * ui
    lines += [f".tran 10p {stop:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale", "save v(xfront.sum_p) v(xfront.sum_n) v(pad)",
              "run", "wrdata echo.txt v(xfront.sum_p) v(xfront.sum_n) v(pad)", ".endc"]
    return lines, start


def tap_sweep_sources(vdd):
    """Tap pins driven from a swept index: index = 2 (t + TAP_MAX) + tap_data, for every tap code t."""
    index = "v(tap_index)"
    code = f"(floor(({index}+0.25)/2)-{TAP_MAX})"
    data = f"({index}-2*floor(({index}+0.25)/2))"
    sign = f"u(-{code}-0.5)"
    magnitude = f"abs({code})"
    signed = f"({data}+{sign}-2*{data}*{sign})"
    lines = ["v_tap_index tap_index 0 0"]
    for bit in range(TAP_BITS):
        level = f"floor(({magnitude}+0.25)/{2 ** bit})-2*floor(({magnitude}+0.25)/{2 ** (bit + 1)})"
        lines += [f"b_tap{bit} src_tap{bit} 0 v = {vdd:g}*({level})", f"r_tap{bit} src_tap{bit} tap{bit} {CODE_SOURCE_OHM}"]
    lines += [f"b_tap_data src_tap_data 0 v = {vdd:g}*{signed}", f"r_tap_data src_tap_data tap_data {CODE_SOURCE_OHM}",
              f"b_tap_data_b src_tap_data_b 0 v = {vdd:g}*(1-{signed})",
              f"r_tap_data_b src_tap_data_b tap_data_b {CODE_SOURCE_OHM}"]
    return lines


def tap_deck(corner):
    """The summing node at every tap code and both tap_data levels, as one DC sweep.

    Each point starts from the last one's solution. Against a separate operating point for each of the
    126 settings, sum_p - sum_n moved by 3 uV at most at tt, at a sixth of the CPU time."""
    vdd = corner.vdd
    settings = 2 * (2 * TAP_MAX + 1)
    lines = deck_head(corner, "tap step", klu=False)
    lines += [f"v_pad src_pad 0 {vdd / 2:g}", "r_pad src_pad pad_rx 25", f"v_rep src_rep 0 {vdd / 2:g}",
              "r_rep src_rep rep_rx 100"]
    lines += front(corner, tap_sources=False) + tap_sweep_sources(vdd)
    lines += [".control", f"dc v_tap_index 0 {settings - 1} 1", "let sum_p = v(xfront.sum_p)",
              "let sum_n = v(xfront.sum_n)", "let level = v(vtt)"]
    for point in range(settings):
        lines += [f"let p = sum_p[{point}]", f"let n = sum_n[{point}]", f"let t = level[{point}]",
                  f"echo tap_{point // 2}_{point % 2} = $&p $&n $&t"]
    return lines + [".endc"]


def tap_steps(log):
    """c[t] = (v(tap_data = 0) - v(tap_data = 1)) / 2, v = sum_p - sum_n, as the model takes it."""
    steps, vtt = [], []
    for index in range(2 * TAP_MAX + 1):
        low, high = echoed(log, f"tap_{index}_0"), echoed(log, f"tap_{index}_1")
        steps.append(((low[0] - low[1]) - (high[0] - high[1])) / 2)
        vtt.append(low[2])
    return np.array(steps), float(np.mean(vtt))


# TAP TRANSIENT
# rx_front's tap DAC switched by the TX side's own tap_data edges, replayed from the timing deck's TX port
# through the slice's tap wire. The time origin is the edge's crossing at the port, where the timing deck
# also places it against our pad edge.
TAP_RISE = 1.5e-9
TAP_FALL = 3.5e-9
TAP_WAVE_START = -200e-12
TAP_WAVE_STOP = 1500e-12
TAP_SHAPE = (-150e-12, 350e-12)


def tap_lag(corner, folder):
    """tap_data's edge after our pad's edge of the same bit, at the TX level's ports."""
    ui, vdd = corner.ui, corner.vdd
    waves = read_wrdata(folder / "tap_timing.txt", TAP_TIMING_NAMES, single_scale=True)
    pad = waves["pad_tx"]
    level = float((pad.value.max() + pad.value.min()) / 2)
    start = 1e-9 + 18 * ui
    return measure.edge_lag(pad, waves["tap_data"], level, vdd / 2, start, pad.stop - 4 * ui, ui, -ui, 3 * ui)


def tap_edge_shapes(corner, folder):
    """tap_data and tap_data_b around one rising and one falling edge of tap_data that stand alone."""
    ui, vdd = corner.ui, corner.vdd
    waves = read_wrdata(folder / "tap_timing.txt", TAP_TIMING_NAMES, single_scale=True)
    every = crossings(waves["tap_data"], vdd / 2, "both")
    shapes = {}
    times = np.arange(TAP_SHAPE[0], TAP_SHAPE[1] + 1e-13, 10e-12)
    for direction in ("rising", "falling"):
        for edge in crossings(waves["tap_data"], vdd / 2, direction):
            others = every[np.abs(every - edge) > 1e-13]
            if edge > 1e-9 + 16 * ui and edge + TAP_SHAPE[1] < waves["tap_data"].stop and \
                    np.min(np.abs(others - edge)) > 1.5 * ui:
                shapes[direction] = (times, waves["tap_data"].at(edge + times), waves["tap_data_b"].at(edge + times))
                break
        else:
            raise BenchError(f"the timing deck's tap_data has no {direction} edge two UI clear of its neighbours")
    return shapes


def tap_wave_deck(corner, magnitude, shapes):
    """The summing node through one rise and one fall of tap_data at one tap magnitude, slicers in reset."""
    vdd = corner.vdd
    lines = deck_head(corner, f"tap transient at magnitude {magnitude}")
    lines += [f"v_pad src_pad 0 {vdd / 2:g}", "r_pad src_pad pad_rx 25", f"v_rep src_rep 0 {vdd / 2:g}",
              "r_rep src_rep rep_rx 100"]
    lines += front(corner, tap_sources=False) + code_sources("tap", magnitude, TAP_BITS, vdd)
    for index, node in ((1, "tap_data"), (2, "tap_data_b")):
        points = [(0.0, shapes["rising"][index][0])]
        for at, direction in ((TAP_RISE, "rising"), (TAP_FALL, "falling")):
            points += [(at + time, value) for time, value in zip(shapes[direction][0], shapes[direction][index])]
        text = " ".join(f"{time:.5e} {value:.5g}" for time, value in points)
        lines += [f"v_{node} port_{node} 0 pwl({text})", f"r_{node}_wire port_{node} {node} 20",
                  f"c_{node}_wire {node} 0 4f"]
    stop = TAP_FALL + TAP_WAVE_STOP + 0.1e-9
    lines += [f".tran 5p {stop:.5e} 0 10p", ".control", "set wr_singlescale",
              "save v(xfront.sum_p) v(xfront.sum_n) v(tap_data)", "run",
              "wrdata tap_wave.txt v(xfront.sum_p) v(xfront.sum_n) v(tap_data)", ".endc"]
    return lines


def tap_waves(folder):
    """The slicer input's move after the rising and the falling edge, from the level before each, in V."""
    waves = read_wrdata(folder / "tap_wave.txt", ["sum_p", "sum_n", "tap_data"], single_scale=True)
    differential = waves["sum_p"] - waves["sum_n"]
    grid = np.arange(TAP_WAVE_START, TAP_WAVE_STOP + GRID / 2, GRID)
    found = {}
    for name, at in (("rising", TAP_RISE), ("falling", TAP_FALL)):
        if at + grid[-1] > differential.stop:
            raise BenchError(f"the tap transient stops before the {name} edge has settled")
        found[name] = differential.at(at + grid) - differential.at([at + grid[0]])[0]
    return found


FAR_VECTORS = ["sum_p", "sum_n", "pad", "far2"]


def far_deck(corner):
    """A one-UI pulse and later a step from the far end, our driver idle, at the slicer input."""
    vdd, ui = corner.vdd, corner.ui
    launch = 1e-9
    step_at = 2 + FAR_POST + 8
    bits = [0, 0, 1] + [0] * (step_at - 3) + [1] * (FAR_POST + 8)
    lines = deck_head(corner, "far pulse", channel=True)
    lines += hybrid(corner, BALANCE_MID, idle=1) + front(corner, idle=1) + far_end(corner, bits, launch) + neighbours(corner)
    lines += [f"v_data data 0 0", f"v_data_b data_b 0 {vdd:g}"]
    stop = launch + len(bits) * ui
    lines += [f".tran 10p {stop:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale", "save v(xfront.sum_p) v(xfront.sum_n) v(pad) v(far2)",
              "run", "wrdata far.txt v(xfront.sum_p) v(xfront.sum_n) v(pad) v(far2)", ".endc"]
    return lines, launch, step_at


def far_cursors(corner, folder, launch, step_at):
    ui = corner.ui
    waves = read_wrdata(folder / "far.txt", FAR_VECTORS, single_scale=True)
    differential = waves["sum_p"] - waves["sum_n"]
    baseline = differential.at([launch + 1.5 * ui])[0]
    pulse_start, step_start = launch + 2 * ui, launch + step_at * ui
    window = (differential.time > pulse_start) & (differential.time < pulse_start + 4 * ui)
    peak = float(differential.time[window][np.argmax(differential.value[window])])
    step_level = float(differential.at([differential.stop - ui])[0] - differential.at([step_start - ui])[0])
    cursors = measure.pulse_cursors(differential, peak, ui, FAR_POST, FAR_PRE, baseline, step_level)
    return cursors, peak - pulse_start


XTALK_POST = 12
XTALK_GAP = 24


def crosstalk_deck(corner):
    """A one-UI pulse from the near neighbour, later one from the far neighbour, both ends of our wire idle."""
    vdd, ui = corner.vdd, corner.ui
    launch = 1e-9
    count = 2 * XTALK_GAP
    pulse = [0, 1] + [0] * (count - 2)
    lines = deck_head(corner, "crosstalk pulses", channel=True)
    lines += hybrid(corner, BALANCE_MID, idle=1) + front(corner, idle=1) + far_end(corner)
    lines += [f"v_data data 0 0", f"v_data_b data_b 0 {vdd:g}"]
    lines += nrz("n_near1", "near1", pulse, launch, ui, vdd, 50)
    lines += nrz("n_far1", "far1", [0] * XTALK_GAP + pulse[:XTALK_GAP], launch, ui, vdd, 50)
    for node in ("near3", "far3"):
        lines += [f"v_n_{node} src_n_{node} 0 {vdd / 2:g}", f"r_n_{node} src_n_{node} {node} 50"]
    lines += [f"c_n_{node} {node} 0 {PAD_CAP}" for node in ("near1", "near3", "far1", "far3")]
    stop = launch + count * ui
    lines += [f".tran 10p {stop:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "save v(xfront.sum_p) v(xfront.sum_n)", "run", "wrdata crosstalk.txt v(xfront.sum_p) v(xfront.sum_n)",
              ".endc"]
    return lines, launch


def crosstalk_pulses(corner, folder, launch):
    """Time from the pulse's edge and the differential response at the slicer input, for each neighbour.

    The pulse swings from 0 V to VDD and back, so it is twice the response to one +-1 symbol.
    """
    ui = corner.ui
    waves = read_wrdata(folder / "crosstalk.txt", ["sum_p", "sum_n"], single_scale=True)
    differential = waves["sum_p"] - waves["sum_n"]
    pulses = {}
    for name, start in (("next", launch + ui), ("fext", launch + (XTALK_GAP + 1) * ui)):
        baseline = differential.at([start - 0.6 * ui])[0]
        grid = start - ui + np.arange(0, (XTALK_POST + 2) * ui, 10e-12)
        pulses[name] = (grid - start, differential.at(grid) - baseline)
    return pulses


def far_centre(corner, folder, launch):
    """Midway between the half-height points of the far one-UI pulse, from the bit's launch."""
    ui = corner.ui
    waves = read_wrdata(folder / "far.txt", FAR_VECTORS, single_scale=True)
    differential = waves["sum_p"] - waves["sum_n"]
    baseline = differential.at([launch + 1.5 * ui])[0]
    start = launch + 2 * ui
    grid = start + np.arange(-0.5 * ui, 3 * ui, 1e-12)
    pulse = differential.at(grid) - baseline
    above = grid[pulse > pulse.max() / 2]
    if not len(above) or pulse.max() <= 0:
        raise BenchError("the far pulse never rises")
    if np.any(np.diff(above) > 1.5e-12):
        raise BenchError("the far pulse crosses half its height more than twice")
    return float((above[0] + above[-1]) / 2 - start)


def far_pad_delay(corner, folder, launch):
    """The far pad's mid crossing after the bench's far source launches the one-UI pulse."""
    ui = corner.ui
    pad = read_wrdata(folder / "far.txt", FAR_VECTORS, single_scale=True)["far2"]
    low = pad.at([launch + 1.5 * ui])[0]
    high = pad.at([launch + 2.5 * ui])[0]
    try:
        return measure.edge_delay(pad, launch + 2 * ui, low, high, 0.25 * ui, 0.5 * ui)
    except measure.MeasurementError as error:
        raise BenchError(f"far pad: {error}") from None


def hybrid_dc_deck(corner, codes):
    """Our data held high, then low, at the trained driver and balance codes, far end idle."""
    vdd = corner.vdd
    lines = deck_head(corner, "hybrid DC balance", channel=True, klu=False)
    lines += hybrid(corner, codes["balance"]) + front(corner) + far_end(corner) + neighbours(corner)
    lines += [f"v_data src_data 0 {vdd:g}", "r_data src_data data 50", "v_data_b src_data_b 0 0", "r_data_b src_data_b data_b 50"]
    lines += [".control", "op", "echo dc_high = $&v(xfront.sum_p) $&v(xfront.sum_n)", "destroy all",
              f"alter v_data dc=0", f"alter v_data_b dc={vdd:g}", "op",
              "echo dc_low = $&v(xfront.sum_p) $&v(xfront.sum_n)", ".endc"]
    return lines


# TRANSISTOR LANE

@dataclass
class Plan:
    far_launch: float
    sample: float
    clock_first_rise: float
    tx_first_rise: float


# The bench launches the forwarded clock and the TX phases at one phase for every corner. The rx line's
# range (400, 512 and 302 ps at tt, ss and ff) is shorter than the eye plus the clock path's spread over
# corners, so no launch centres every corner. The launch was chosen from the model at every corner, with the
# rx clock moved in steps of 15 to 30 ps from the first 6-bit launch (sampling instant at the far pulse's
# centre at tt code 7): 15 ps later trained every lane at every corner with margins of 24.8, 41.7 and
# 31.8 mV at tt, ss and ff, and samples 92 ps late at tt and 45 ps early at ff. The first launch lost two lanes
# at ff, and one 30 ps later than this lost a lane at ff and all the margin at tt.
TT_CLOCK_DELAY = 909.9e-12
TT_TX_DELAY = 36.5e-12
TT_FAR_CENTRE = 347.5e-12


def plan_timing(corner, clock_delay=TT_CLOCK_DELAY, tx_delay=TT_TX_DELAY, far_centre=TT_FAR_CENTRE):
    """The forwarded clock lands on the far pulse's peak, and our pad edges half a UI from it."""
    ui = corner.ui
    far_launch = 4e-9
    sample = far_launch + far_centre
    clock_first_rise = (sample - clock_delay) % (2 * ui) + 2 * ui
    tx_first_rise = (sample + ui / 2 - tx_delay) % (4 * ui) + 4 * ui
    return Plan(far_launch, sample, clock_first_rise, tx_first_rise)


# KLU with reltol=2e-3 kept the first lane's slicer input within 1 mV of the defaults at 1.8 times the speed.
# trtol=20 against the default 7 moved sum_p - sum_n at the sampling instants of the first 25 ns at tt by
# 0.8 mV at most (0.3 mV rms) and took 20 % off the run's CPU time; the whole lane's far eye moved by
# +1.0, -0.4 and -2.4 mV at tt, ss and ff. KLU can miss the transient's operating point (every stepping
# failed at the TX pad's ESD diode, at tt for the silent lane and for the 2.5 Gb/s lane), and which small
# change lets it through differs from deck to deck. A lane deck therefore tries these in turn; a teraohm
# from each node and a gmin of 1e-10 each moved sum_p - sum_n by under 1 uV over the first 12 ns at tt.
# Where gmin and source stepping fail (both decks at tt and the silent lane at ff in the clean-clone CI
# run of commit a4d7651), the point comes from ngspice's transient from zero (optran), whose settings
# ngspice derives from the deck's own .tran unless they are set. At tt with rx code 9 and tx code 34
# that transient failed under all three sets for the lane and the silent lane. The last try therefore
# sets it: 2 us in steps of 1 ns, from which both decks start with vtt at its DC level (602.3 mV at tt,
# as the first set leaves it on the deck of rx code 18); 2 ns in steps of 10 ps left vtt at 440 mV and
# still moving 30 ns later.
LANE_KLU = "klu reltol=2e-3 trtol=20 rshunt=1e12"
LANE_SOLVERS = (LANE_KLU, LANE_KLU + " gmin=1e-10", "reltol=2e-3 trtol=20 rshunt=1e12", LANE_KLU)
LANE_OPTRAN = {3: "optran 1 1 1 1n 2u 0"}
OP_FAILED = "Transient op failed"


def solver_name(solver):
    return f".options {LANE_SOLVERS[solver]}" + (f" and {LANE_OPTRAN[solver]}" if solver in LANE_OPTRAN else "")


def lane_stop(corner, plan, word_count):
    return plan.tx_first_rise + word_count * 16 * corner.ui


def lane_deck(corner, plan, codes, words, far_bits, silent, neighbour_bits, solver=0):
    vdd, ui = corner.vdd, corner.ui
    options = LANE_SOLVERS[solver]
    lines = deck_head(corner, "lane" + (" far end silent" if silent else ""), levels=True, channel=True,
                      klu="klu" in options)
    lines += [f"xslice {pins('word', 16)} ck_word_in ck0_in ck1_in ck2_in ck3_in {pins('pu', DRIVE_BITS)} "
              f"{pins('pd', DRIVE_BITS)} {pins('balance', BALANCE_BITS)} idle tap_sign {pins('tap', TAP_BITS)} "
              f"{pins('trim_even', TRIM_BITS)} {pins('trim_odd', TRIM_BITS)} {pins('rx_phase', RX_PHASE_BITS)} "
              f"{pins('tx_phase', TX_PHASE_BITS)} iref ck_pad pad {pins('rx_word', 16)} rx_word_clock vdd vss slice",
              "i_ref iref 0 20u"]
    lines += [f"c_rx_word{bit} rx_word{bit} 0 5f" for bit in range(16)] + ["c_rx_word_clock rx_word_clock 0 5f"]
    sign, magnitude = tap_pins(codes["tap"])
    lines += code_sources("pu", codes["pu"], DRIVE_BITS, vdd) + code_sources("pd", codes["pd"], DRIVE_BITS, vdd)
    lines += code_sources("balance", codes["balance"], BALANCE_BITS, vdd)
    lines += code_sources("tap", magnitude, TAP_BITS, vdd)
    lines += code_sources("trim_even", codes["trim_even"], TRIM_BITS, vdd)
    lines += code_sources("trim_odd", codes["trim_odd"], TRIM_BITS, vdd)
    lines += level_source("tap_sign", sign, vdd) + level_source("idle", 0, vdd)
    lines += code_sources("rx_phase", codes["rx_phase"], RX_PHASE_BITS, vdd)
    lines += code_sources("tx_phase", codes["tx_phase"], TX_PHASE_BITS, vdd)

    # clocks
    for phase in range(4):
        lines += clock(f"ck{phase}", f"ck{phase}_in", vdd, 4 * ui, plan.tx_first_rise + phase * ui, CLOCK_SOURCE_OHM)
    lines += clock("ck_word", "ck_word_in", vdd, 16 * ui, plan.tx_first_rise, CLOCK_SOURCE_OHM)
    lines += clock("fwd", "ck_far", vdd, 2 * ui, plan.clock_first_rise, 50)
    lines += [f"c_ck_far ck_far 0 {PAD_CAP}", "xwire ck_far ck_pad 0 package_wire"]

    # words from the logic's output register, 1 ns after each rising edge of ck_word; the serialiser loads them
    # 2.5 to 4.5 ns after that edge
    for bit in range(16):
        levels = [int(word >> bit) & 1 for word in words]
        lines += nrz(f"word{bit}", f"word{bit}", levels, plan.tx_first_rise + 1e-9, 16 * ui, vdd, WORD_SOURCE_OHM)

    # channel and bench ends
    lines += far_end(corner, None if silent else far_bits, plan.far_launch)
    lines += neighbours(corner, 0 if silent else neighbour_bits, plan.far_launch)
    stop = lane_stop(corner, plan, len(words))
    probes = ["v(xslice.xrx.xfront.sum_p)", "v(xslice.xrx.xfront.sum_n)", "v(xslice.xrx.ck)", "v(xslice.xrx.ckb)",
              "v(xslice.xrx.vtt)", "i(vdd)", "v(pad)", "v(rx_word_clock)"] + [f"v(rx_word{bit})" for bit in range(16)]
    lines += [f".options {options}", f".tran 10p {stop:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale"]
    lines += [LANE_OPTRAN[solver]] if solver in LANE_OPTRAN else []
    lines += ["save " + " ".join(probes) + " v(xslice.tap_data_rx)", "run", "wrdata lane.txt " + " ".join(probes),
              "wrdata lane_tap.txt v(xslice.tap_data_rx)", ".endc"]
    return lines, stop


LANE_NAMES = ["sum_p", "sum_n", "ck", "ckb", "vtt", "supply", "pad", "rx_word_clock"] + [f"rx_word{bit}" for bit in range(16)]


def lane_waves(folder):
    return read_wrdata(folder / "lane.txt", LANE_NAMES, single_scale=True)


def lane_tap_data(folder):
    """tap_data at rx_front's input, written beside the lane's own waveforms."""
    return read_wrdata(folder / "lane_tap.txt", ["tap_data"], single_scale=True)["tap_data"]


def sampling_instants(corner, waves, start, stop):
    even = measure.clock_instants(waves["ck"], corner.vdd, "rising", start=start, stop=stop)
    odd = measure.clock_instants(waves["ckb"], corner.vdd, "rising", start=start, stop=stop)
    return even, odd


def far_bits_at(plan, corner, instants, far_bits):
    """The far bit that each sampling instant belongs to, from the planned arrival."""
    index = np.round((instants - plan.sample) / corner.ui).astype(int)
    if index.min() < 0 or index.max() >= len(far_bits):
        raise BenchError("a sampling instant falls outside the far end's bits")
    return np.asarray(far_bits)[index]


# BLOCK STAGE

BALANCE_CODES = code_count(BALANCE_BITS)


def echo_codes(count=BALANCE_CODES, simulated=9):
    """Balance codes simulated for the echo: every (count / (simulated - 1))-th and the top one."""
    step = max(1, count // (simulated - 1))
    return tuple(sorted(set(range(0, count, step)) | {count - 1}))


# Nine codes of 32 left every interpolated echo within 0.2 mV of its own run at tt.
ECHO_CODES = echo_codes()
GRID = 10e-12
FAR_START = -1e-9
FAR_STOP_UI = 44
ECHO_START = -1e-9
ECHO_STOP_UI = 12
XTALK_STOP_UI = 12
ECHO_LEVEL_CURSORS = range(-1, 13)


@dataclass
class Blocks:
    params: object
    far: measure.Cursors
    far_peak: float
    far_centre: float
    far_pad: float
    echo_before: np.ndarray
    clock: object
    tx_delay: float
    supplies: dict
    slicers: dict
    slicer_range: dict
    cpu_seconds: float


def block_stage(corner):
    """Every block run of the model: echo, far pulse, tap, crosstalk, timing, clocks, slicers, calibration legs."""
    import clocks
    import driver
    import slicer

    # the driver's codes come first, by the logic's rule on the calibration legs, so every run below drives
    # the pad as the trained lane will
    cal, cal_run = driver.cal_tables(corner)
    calibration = driver.calibrate(cal)
    corner.drive = (calibration.pull_up.code, calibration.pull_down.code)

    far_lines, far_launch, step_at = far_deck(corner)
    crosstalk_lines, crosstalk_launch = crosstalk_deck(corner)
    echo_start = echo_deck(corner, 0)[1]
    decks = {"timing": timing_deck(corner), "far": far_lines, "tap": tap_deck(corner), "crosstalk": crosstalk_lines}
    decks |= {f"echo_{code}": echo_deck(corner, code)[0] for code in ECHO_CODES}
    with concurrent.futures.ThreadPoolExecutor(len(decks) + 4) as pool:
        futures = {name: pool.submit(run_ngspice, corner, name, lines) for name, lines in decks.items()}

        def clock_job():
            tx_delay = delays(corner, futures["timing"].result().folder)[1]
            return clocks.clock_tables(corner, tx_delay)

        def tap_job():
            shapes = tap_edge_shapes(corner, futures["timing"].result().folder)
            return run_all(corner, {f"tap_wave_{magnitude}": tap_wave_deck(corner, magnitude, shapes)
                                    for magnitude in (0, TAP_MAX)})

        slicer_future = pool.submit(slicer.run_range, corner)
        clock_future = pool.submit(clock_job)
        tap_future = pool.submit(tap_job)
        runs = {name: future.result() for name, future in futures.items()}
        slicer_ranges, slicer_cpu = slicer_future.result()
        clock, clock_cpu = clock_future.result()
        runs |= tap_future.result()
    cpu = sum(run.cpu_seconds for run in runs.values()) + slicer_cpu + cal_run.cpu_seconds + clock_cpu

    clock_delay, tx_delay = delays(corner, runs["timing"].folder)
    far, far_peak = far_cursors(corner, runs["far"].folder, far_launch, step_at)
    centre = far_centre(corner, runs["far"].folder, far_launch)
    far_pad = far_pad_delay(corner, runs["far"].folder, far_launch)
    pulses, levels, echo_before = echo_pulses(corner, {code: runs[f"echo_{code}"].folder for code in ECHO_CODES},
                                              echo_start)
    crosstalk = crosstalk_pulses(corner, runs["crosstalk"].folder, crosstalk_launch)
    slicers = slicer.model_terms(slicer_ranges)
    params = model_params(corner, runs, far_launch, step_at, far, pulses, levels, crosstalk, clock, slicers, cal)
    supplies = timing_supplies(corner, runs["timing"].folder)
    return Blocks(params, far, far_peak, centre, far_pad, echo_before, clock, tx_delay, supplies, slicers,
                  slicer.range_figures(slicer_ranges), cpu)


def echo_pulses(corner, folders, start, count=BALANCE_CODES):
    """Our own pulse at every balance code from our pad edge on the model's grid, its level, and cursors r-1 to r10.

    folders holds the run of each simulated code, and the other codes below count are interpolated."""
    ui = corner.ui
    grid = np.arange(ECHO_START, ECHO_STOP_UI * ui + GRID / 2, GRID)
    simulated = sorted(folders)
    if not simulated or simulated[0] != 0 or simulated[-1] != count - 1:
        raise BenchError(f"the echo runs must span balance codes 0 to {count - 1}, not {simulated}")
    pulses, bases = [], []
    for code in simulated:
        waves = read_wrdata(folders[code] / "echo.txt", ["sum_p", "sum_n", "pad"], single_scale=True)
        differential = waves["sum_p"] - waves["sum_n"]
        pad = waves["pad"]
        low, high = pad.at([start - 0.2e-9])[0], pad.value.max()
        edges = crossings(pad, (low + high) / 2, "rising")
        if not len(edges):
            raise BenchError(f"balance {code}: the pad never rose")
        base = differential.at([start - 0.2e-9])[0]
        pulses.append(differential.at(edges[0] + grid) - base)
        bases.append(base)
    filled = measure.interpolate_codes(simulated, pulses, range(count))
    base = measure.interpolate_codes(simulated, np.array(bases)[:, None], range(count))[:, 0]
    offsets = np.arange(-ECHO_PRE, ECHO_POST + 1)
    cursors = np.array([np.interp(ui / 2 + offsets * ui, grid, pulse) for pulse in filled])
    levels = base + np.array([sum(np.interp(ui / 2 + m * ui, grid, pulse) for m in ECHO_LEVEL_CURSORS)
                              for pulse in filled]) / 2
    return filled, levels, cursors


def model_params(corner, runs, far_launch, step_at, far, echo, echo_levels, crosstalk, clock, slicers, cal):
    from noonecho import model

    ui = corner.ui
    log = runs["tap"].log
    tap, tap_mid = [], []
    for index in range(2 * TAP_MAX + 1):
        low, high = echoed(log, f"tap_{index}_0"), echoed(log, f"tap_{index}_1")
        tap.append(((low[0] - low[1]) - (high[0] - high[1])) / 2)
        tap_mid.append(((low[0] - low[1]) + (high[0] - high[1])) / 2)
    idle = tap_mid[TAP_MAX]

    waves = read_wrdata(runs["far"].folder / "far.txt", FAR_VECTORS, single_scale=True)
    differential = waves["sum_p"] - waves["sum_n"]
    far_base = differential.at([far_launch + 1.5 * ui])[0]
    far_grid = np.arange(FAR_START, FAR_STOP_UI * ui + GRID / 2, GRID)
    far_pulse = differential.at(far_launch + 2 * ui + far_grid) - far_base
    step_level = far.dc_level - far.dc_error

    crosstalk_grid = np.arange(FAR_START, XTALK_STOP_UI * ui + GRID / 2, GRID)
    next_pulse = np.interp(crosstalk_grid, *crosstalk["next"], left=0.0)
    fext_pulse = np.interp(crosstalk_grid, *crosstalk["fext"], left=0.0)

    sample, edge = phase_tables(corner, clock)
    pull_up, pull_down = calibration_legs(cal, corner.vdd)
    lag = tap_lag(corner, runs["timing"].folder)
    off, full = tap_waves(runs["tap_wave_0"].folder), tap_waves(runs[f"tap_wave_{TAP_MAX}"].folder)
    notes = [f"noonecho model parameters at {corner.name}, written by bench/lane.py from its block runs "
             f"(echo at balance codes {', '.join(map(str, ECHO_CODES))}, the rest interpolated; far, tap, crosstalk, "
             f"timing, clock tables, slicer trim range, calibration legs, tap transient at magnitudes 0 and {TAP_MAX})",
             f"far main {far.main * 1e3:.2f} mV, signed ISI {far.isi_signed * 1e3:.2f} mV, "
             f"tap_data edge {lag * 1e12:.1f} ps after our pad edge of the same bit"]
    params = model.Params(
        vdd=corner.vdd, ui_ps=ui * 1e12, grid_ps=GRID * 1e12, far_start_ps=FAR_START * 1e12,
        far_pulse_mv=list(far_pulse * 1e3), echo_start_ps=ECHO_START * 1e12,
        echo_pulse_mv=(np.asarray(echo) * 1e3).tolist(), idle_level_mv=idle * 1e3,
        far_mid_mv=(far_base + step_level / 2 - idle) * 1e3, echo_mid_mv=list((echo_levels - idle) * 1e3),
        tap_mv=list(np.array(tap) * 1e3), tap_mid_mv=list((np.array(tap_mid) - idle) * 1e3),
        slicer_raw_mv=[slicers[name]["v_raw"] * 1e3 for name in ("even", "odd")],
        slicer_trim_mv=[slicers[name]["g_trim"] * 1e3 for name in ("even", "odd")],
        cal_pu_ohm=list(pull_up), cal_pd_ohm=list(pull_down), zq_ohm=CAL_ZQ_OHM,
        sample_ps=list(sample * 1e12), edge_ps=list(edge * 1e12), xtalk_start_ps=FAR_START * 1e12,
        next_pulse_mv=list(next_pulse * 1e3), fext_pulse_mv=list(fext_pulse * 1e3), tap_lag_ps=lag * 1e12,
        tap_wave_start_ps=TAP_WAVE_START * 1e12,
        tap_rise_mv=[list(off["rising"] * 1e3), list(full["rising"] * 1e3)],
        tap_fall_mv=[list(off["falling"] * 1e3), list(full["falling"] * 1e3)],
        xtalk_launch_ps=NEIGHBOUR_PHASE * ui * 1e12, notes=notes)
    params.check()
    return params


CAL_ZQ_OHM = 200.0


def calibration_legs(cal, vdd):
    """Leg resistances that the model compares with ZQ, from the simulated calibration node and reference.

    Each is chosen so that the model's comparison of resistances flips where the transistor node crosses
    the comparator's reference: the pull-up against ZQ, the pull-down against the pull-up copy at the code
    that calibration picks on these tables."""
    import driver

    reference = cal.reference
    up = np.asarray(cal.up, dtype=float)
    if np.any(up <= 0) or np.any(up >= vdd):
        raise BenchError("a calibration node lies outside the rails")
    pull_up = CAL_ZQ_OHM * (reference / up) * (vdd - up) / (vdd - reference)
    chosen = driver.calibrate(cal).pull_up.code
    down = np.asarray(cal.down[chosen], dtype=float)
    if np.any(down <= 0) or np.any(down >= vdd):
        raise BenchError("a calibration node lies outside the rails")
    pull_down = pull_up[chosen] * (down / (vdd - down)) * (vdd - reference) / reference
    return pull_up, pull_down


def phase_tables(corner, clock):
    """Sampling instant at each rx phase code and our pad edge at each tx phase code, from the far bit's launch.

    The bench launches every corner at the phases that put the tt clock tables' codes TT_RX_CODE and TT_TX_CODE on
    the far pulse's peak and half a UI from it, so each corner's own tables move them from there."""
    ui = corner.ui
    sample = TT_FAR_CENTRE + np.asarray(clock.t_s.delays) - TT_CLOCK_DELAY
    edge = TT_FAR_CENTRE + ui / 2 + np.asarray(clock.t_e.delays) - TT_TX_DELAY
    # the clock repeats every UI with the slicers swapped, and our edges every UI
    sample -= np.round((sample[len(sample) // 2] - TT_FAR_CENTRE) / ui) * ui
    edge -= np.round((edge[len(edge) // 2] - TT_FAR_CENTRE - ui / 2) / ui) * ui
    return sample, edge


# MODEL STAGE

CODE_FIGURES = {"pu": "pu_code", "pd": "pd_code", "balance": "balance_code", "tap": "tap_code",
                "trim_even": "trim_even_code", "trim_odd": "trim_odd_code", "rx_phase": "rx_phase_code",
                "tx_phase": "tx_phase_code"}


@dataclass
class Trained:
    codes: dict
    params_path: Path
    figures: dict


def model_stage(corner, blocks, clock_sources=False):
    """Both ends' training logic on the model at this corner; prints the model's figures and returns end A's codes.

    clock_sources adds the trainings with each end's clock from its own clock source, which only the model
    bench's rows read."""
    from noonecho import model

    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.txt"
    model.write_params(blocks.params, params_path)
    run = model.run_bench(params_path, folder, trace=folder / "trace.txt", bathtub=folder / "bathtub.txt")
    figures = run.figures
    cpu_seconds = run.build_cpu_seconds + run.cpu_seconds

    # the same training with the forwarded clock moved against the far data before it
    skewed, offsets, params_at = {}, {}, {0.0: params_path}
    for shift in model.SKEW_TRAININGS_PS:
        skew_folder = folder / model.skew_name(shift)
        skew_folder.mkdir(parents=True, exist_ok=True)
        skew_params = model.skewed_params(blocks.params, shift)
        params_at[shift] = skew_folder / "params.txt"
        model.write_params(skew_params, params_at[shift])
        skew_run = model.run_bench(params_at[shift], skew_folder, assertions_fail=False)
        cpu_seconds += skew_run.build_cpu_seconds + skew_run.cpu_seconds
        skewed[shift] = skew_run.figures
        sample = skew_params.sample_ps[int(skew_run.figures["rx_phase_code"])] * 1e-12
        offsets[shift] = measure.sampling_offset(sample, blocks.far_centre, corner.ui) * 1e12

    # each end forwarding its clock from its own clock source, so that a far lane's tx code moves its data,
    # at phases of the two clock sources over one UI, each also with the skew present at training
    sources = {}
    for phase in model.source_phases(blocks.params.ui_ps) if clock_sources else ():
        for shift in (0.0,) + model.SKEW_TRAININGS_PS:
            source_folder = folder / "clock_source" / model.source_name(phase, shift)
            source_folder.mkdir(parents=True, exist_ok=True)
            source_run = model.run_bench(params_at[shift], source_folder, assertions_fail=False, far_clock_source=True,
                                         source_phase_ps=phase, far_pad_ps=blocks.far_pad * 1e12)
            cpu_seconds += source_run.build_cpu_seconds + source_run.cpu_seconds
            sources[(phase, shift)] = source_run.figures
    codes = {name: int(figures[figure]) for name, figure in CODE_FIGURES.items()}
    # the block runs drove the pad at the codes of the same rule on the same tables
    mismatch = abs(codes["pu"] - corner.drive[0]) + abs(codes["pd"] - corner.drive[1])

    say("blocks_cpu_minutes", blocks.cpu_seconds / 60)
    say("model_cpu_minutes", cpu_seconds / 60)
    say("cal_code_mismatch", mismatch)
    for name in ("model_failures", "converge_ui", "margin_noise_mv", "margin_jitter_ps"):
        say(name, figures[name])
    for name, value in model.skew_figures(figures, skewed):
        say(name, value)
    for shift, offset in offsets.items():
        say(f"{model.skew_name(shift)}_sampling_offset_ps", offset)
    say("far_pad_ps", blocks.far_pad * 1e12)
    if clock_sources:
        for name, value in model.source_figures(sources, blocks.params.ui_ps):
            say(name, value)
    for figure in CODE_FIGURES.values():
        say(figure, figures[figure])
    say("main_mv", figures["main_mv"])
    say("isi_signed_mv", figures["isi_signed_mv"])
    say("isi_abs_mv", figures["isi_abs_mv"])
    block_figures(corner, blocks, codes)
    return Trained(codes, params_path, figures)


def block_figures(corner, blocks, codes):
    ui = corner.ui
    far = blocks.far
    for index, value in enumerate(blocks.echo_before[BALANCE_MID]):
        say(f"echo_r{index - ECHO_PRE}_before_mv".replace("r-", "rm"), value * 1e3)
    after = blocks.echo_before[codes["balance"]]
    for index, value in enumerate(after):
        say(f"echo_r{index - ECHO_PRE}_balanced_mv".replace("r-", "rm"), value * 1e3)
    say("far_main_mv", far.main * 1e3)
    say("far_isi_signed_mv", far.isi_signed * 1e3)
    say("far_isi_abs_mv", far.isi_absolute * 1e3)
    say("far_dc_mv", (far.dc_level - far.dc_error) * 1e3)
    say("far_dc_error_mv", abs(far.dc_error) * 1e3)
    say("far_peak_ps", blocks.far_peak * 1e12)
    say("far_centre_ps", blocks.far_centre * 1e12)
    say("tx_delay_ps", blocks.tx_delay * 1e12)
    say("rx_phase_range_ps", blocks.clock.t_s.range * 1e12)
    say("tx_phase_range_ps", blocks.clock.t_e.range * 1e12)
    say("clock_skew_ps", blocks.clock.skew * 1e12)
    for name, terms in blocks.slicers.items():
        say(f"slicer_{name}_raw_mv", terms["v_raw"] * 1e3)
        say(f"slicer_{name}_trim_step_mv", terms["g_trim"] * 1e3)
    for name, value in blocks.slicer_range.items():
        say(name, value)
    # where the trained codes put the sampling instant against the far pulse's centre
    sample = np.asarray(blocks.params.sample_ps)[codes["rx_phase"]] * 1e-12
    say("model_sampling_offset_ps", measure.sampling_offset(sample, blocks.far_centre, ui) * 1e12)
    say("tap_lag_ps", blocks.params.tap_lag_ps)


# LANE STAGE

def lane_stage(corner, blocks, trained, word_count, silent_word_count):
    from noonecho import energy, model

    ui, vdd = corner.ui, corner.vdd
    codes = trained.codes
    plan = plan_timing(corner)
    corner.drive = (codes["pu"], codes["pd"])
    bit_count = int((plan.tx_first_rise + word_count * 16 * ui - plan.far_launch) / ui) + 4
    far_bits = prbs.prbs_bits(15, bit_count, FAR_SEED)
    words = prbs.prbs_words(7, word_count, NEAR_SEED)
    stop = lane_stop(corner, plan, len(words))
    silent_words = words[:silent_word_count]
    silent_stop = lane_stop(corner, plan, len(silent_words))
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {"lane": pool.submit(run_lane_deck, corner, "lane", lambda solver: lane_deck(
            corner, plan, codes, words, far_bits, False, bit_count, solver)[0])}
        if silent_word_count:
            futures["lane_silent"] = pool.submit(run_lane_deck, corner, "lane_silent", lambda solver: lane_deck(
                corner, plan, codes, silent_words, far_bits, True, bit_count, solver)[0])
            futures["hybrid_dc"] = pool.submit(run_ngspice, corner, "hybrid_dc", hybrid_dc_deck(corner, codes))
        else:
            print("lane bench: no silent run, so echo, edge clearance, hybrid DC and the model's replay are not "
                  "measured", file=sys.stderr)
        last = {name: future.result() for name, future in futures.items()}
    say("lane_cpu_minutes", cpu_minutes(last))
    say("lane_cpu_s_per_ns", last["lane"].cpu_seconds / (stop * 1e9))

    # received bits
    waves = lane_waves(last["lane"].folder)
    start = plan.tx_first_rise + START_UP_WORDS * 16 * ui
    # rx_word changes just after rx_word_clock rises, so it is read on the falling edge
    received = measure.stream_from_words([waves[f"rx_word{bit}"] for bit in range(16)], waves["rx_word_clock"], vdd,
                                         edge="falling", start=start)
    # A stream that can't be aligned gives no error count, so its rows fail as not measured.
    # Bits decided before the AC-coupled clock receiver has settled are aligned but not counted.
    try:
        aligned = measure.compare_streams(received, far_bits, -len(far_bits), LAG_WINDOW, min_overlap=64)
        settled = int(np.ceil((RX_SETTLE - plan.sample) / ui))
        comparison = measure.compare_streams(received, far_bits, aligned.lag, aligned.lag,
                                             skip=max(0, aligned.lag + settled), min_overlap=64)
        say("alignment_failures", 0)
    except measure.AlignmentError as error:
        print(f"lane bench: the received stream does not align ({error}); no error count", file=sys.stderr)
        comparison = None
        say("alignment_failures", 1)
    if comparison is not None:
        say("errors", comparison.errors)
        say("bits", comparison.compared)
        say("lag", comparison.lag)

    # eye and where the sampling instants sit in it
    differential = waves["sum_p"] - waves["sum_n"]
    even, odd = sampling_instants(corner, waves, start, stop - ui)
    even_bits, odd_bits = far_bits_at(plan, corner, even, far_bits), far_bits_at(plan, corner, odd, far_bits)
    eye = measure.eye_height(differential, even, even_bits, odd, odd_bits)
    say("eye_mv", eye.worst * 1e3)
    say("eye_even_mv", eye.even * 1e3)
    say("eye_odd_mv", eye.odd * 1e3)
    try:
        scan = measure.eye_scan(differential, even[1:-1], even_bits[1:-1], odd[1:-1], odd_bits[1:-1],
                                np.arange(-0.8, 0.801, 0.025) * ui)
        say("sampling_offset_ps", -scan.centre * 1e12)
    except measure.MeasurementError as error:
        print(f"lane bench: no eye centre ({error})", file=sys.stderr)

    # where the lane samples against where the model samples, from the far bits' launch
    lane_sample = measure.mean_instant(np.concatenate((even, odd)), plan.far_launch, ui)
    model_sample = np.asarray(blocks.params.sample_ps)[codes["rx_phase"]] * 1e-12
    say("lane_sample_offset_ps", measure.sampling_offset(lane_sample, model_sample, ui) * 1e12)

    # the tap's own edges at rx_front against the next sampling instant
    tap_edges = measure.edge_clearance_both(lane_tap_data(last["lane"].folder), vdd / 2, np.concatenate((even, odd)),
                                            start)
    say("tap_rise_to_sample_ps", tap_edges.rising * 1e12)
    say("tap_fall_to_sample_ps", tap_edges.falling * 1e12)
    say("tap_edge_to_sample_ps", tap_edges.worst * 1e12)

    # supply and VTT
    energy_pj = measure.energy_per_bit(waves["supply"], vdd, start, stop - ui, corner.rate)
    say("energy_pj", energy_pj)
    say("power_mw", energy_pj * corner.rate * 1e-9)
    vtt_wave = waves["vtt"]
    vtt_mean = measure.window_mean(vtt_wave, start, stop - ui)
    say("vtt_even_mv", np.max(np.abs(vtt_wave.at(even) - vtt_mean)) * 1e3)
    say("vtt_odd_mv", np.max(np.abs(vtt_wave.at(odd) - vtt_mean)) * 1e3)
    currents = {f"{name} (block run)": power / vdd for name, power in blocks.supplies.items()}
    budget = energy.budget(currents, vdd, corner.rate, energy_pj)
    print(energy.table(budget), file=sys.stderr)
    for name, value in energy.figures(budget).items():
        say(name, value)
    if not silent_word_count:
        return

    # echo and our own edges, far end silent
    quiet = lane_waves(last["lane_silent"].folder)
    quiet_even, quiet_odd = sampling_instants(corner, quiet, start, silent_stop - ui)
    echo = measure.echo_peak(quiet["sum_p"] - quiet["sum_n"], quiet_even, quiet_odd)
    say("echo_mv", echo.worst * 1e3)
    pad = quiet["pad"]
    pad_level = float((pad.value.max() + pad.value.min()) / 2)
    edges = crossings(pad, pad_level, "both")
    edges = edges[edges > start]
    say("edge_to_sample_ps", measure.edge_clearance(edges, np.concatenate((quiet_even, quiet_odd))) * 1e12)

    dc_high, dc_low = echoed(last["hybrid_dc"].log, "dc_high"), echoed(last["hybrid_dc"].log, "dc_low")
    say("hybrid_dc_mv", abs((dc_high[0] - dc_high[1]) - (dc_low[0] - dc_low[1])) * 1e3)

    # the model's eye over exactly these bits and neighbours, and its echo over the silent run's
    replay, silent = replay_of(corner, plan, codes, words, far_bits, quiet, quiet_even, quiet_odd, even, odd)
    run = model.replay_eye(trained.params_path, replay, corner.folder / "replay")
    say("model_eye_mv", run.figures["model_eye_mv"])
    say("eye_error_pct", model.eye_error_pct(run.figures["model_eye_mv"], eye.worst * 1e3))
    run = model.replay_eye(trained.params_path, silent, corner.folder / "replay_silent")
    say("model_echo_mv", run.figures["model_echo_mv"])
    say("silent_echo_error_pct", model.eye_error_pct(run.figures["model_echo_mv"], echo.worst * 1e3, "echo"))


def bench_aggressors(corner):
    """The lane deck's neighbours as the model's replay takes them."""
    from noonecho import model

    return tuple(model.Aggressor("next" if node.startswith("near") else "fext", order, seed,
                                 NEIGHBOUR_PHASE * corner.ui * 1e12)
                 for node, (order, seed) in NEIGHBOUR_SEEDS.items())


def window_of(plan, corner, even, odd):
    """The far bits that the sampling instants take, in order, and 1 when the odd slicer takes the even ones."""
    even_index = np.round((np.asarray(even) - plan.sample) / corner.ui).astype(int)
    odd_index = np.round((np.asarray(odd) - plan.sample) / corner.ui).astype(int)
    indices = np.sort(np.concatenate((even_index, odd_index)))
    if not len(even_index) or not len(odd_index) or np.any(np.diff(indices) != 1):
        raise BenchError("the sampling instants do not take every far bit once")
    return indices, int(odd_index[0] % 2 == 0)


def replay_of(corner, plan, codes, words, far_bits, quiet, quiet_even, quiet_odd, even, odd):
    """What the model needs to replay the lane's compared bits with the bench's neighbours, and the silent run."""
    from noonecho import model

    indices, parity = window_of(plan, corner, even, odd)
    quiet_indices, quiet_parity = window_of(plan, corner, quiet_even, quiet_odd)

    # our own bit at each sampling instant, from the pad of the silent run
    pad = quiet["pad"]
    level = float((pad.value.max() + pad.value.min()) / 2)
    instants = np.sort(np.concatenate((quiet_even, quiet_odd)))
    pad_index = np.round((instants - plan.sample) / corner.ui).astype(int)
    pad_bits = (pad.at(instants) > level).astype(int)
    near_bits = np.array([(int(word) >> bit) & 1 for word in words for bit in range(16)])
    own = measure.compare_streams(pad_bits, near_bits, -len(near_bits), 16, min_overlap=48)
    if own.errors:
        raise BenchError(f"our pad's bits disagree with the sent words in {own.errors} places")
    own_offset = -int(pad_index[0]) - own.lag
    codes_kept = dict(near_seed=NEAR_SEED, far_seed=FAR_SEED, balance=codes["balance"], tap=codes["tap"],
                      trim_even=codes["trim_even"], trim_odd=codes["trim_odd"], rx_phase=codes["rx_phase"],
                      tx_phase=codes["tx_phase"], own_offset=own_offset)
    far_bits = np.asarray(far_bits)
    active = model.Replay(labels=list(far_bits[indices]), first=int(indices[0]), parity=parity,
                          aggressors=bench_aggressors(corner), **codes_kept)
    silent = model.Replay(labels=list(far_bits[quiet_indices]), first=int(quiet_indices[0]), parity=quiet_parity,
                          silent=True, **codes_kept)
    return active, silent


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("lane", "model", "driver", "slicer"), default="lane")
    parser.add_argument("--rate", type=float, default=2e9)
    parser.add_argument("--words", type=int, default=11)
    parser.add_argument("--silent-words", type=int, default=6)
    arguments = parser.parse_args()
    corner = corner_from_environment(arguments.rate)

    import driver
    import slicer

    if arguments.bench == "driver":
        driver.main(corner, arguments)
        return
    if arguments.bench == "slicer":
        slicer.main(corner)
        return
    blocks = block_stage(corner)
    trained = model_stage(corner, blocks, clock_sources=arguments.bench == "model")
    if arguments.bench == "lane":
        lane_stage(corner, blocks, trained, arguments.words, arguments.silent_words)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, WaveformError, ValueError, RuntimeError) as error:
        print(f"lane bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
