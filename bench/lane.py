#!/usr/bin/env python3
"""Lane bench: block runs, first-cut adaptation, and the transistor lane at one corner."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from noonecho import adapt, measure, prbs  # noqa: E402
from noonecho.waves import WaveformError, Wave, crossings, read_wrdata  # noqa: E402

EDGE = 40e-12
PAD_CAP = "180f"
CLOCK_SOURCE_OHM = 100
WORD_SOURCE_OHM = 200
CODE_SOURCE_OHM = 1000
PARALLEL_RUNS = 4
# every ngspice run of the bench takes a slot, whichever thread starts it
NGSPICE_SLOTS = threading.BoundedSemaphore(PARALLEL_RUNS)
# A 25 ps step limit moved the far cursors by 0.05 mV against 10 ps, at half the run time.
MAX_STEP = "25p"

# Codes for 50 ohm from the driver's DC sweep at tt (bench/blocks/driver_dc.sp).
PULL_UP_CODE = 13
PULL_DOWN_CODE = 12
# Mid-scale phase codes for rx_clock and tx_clock until the logic sets them.
PHASE_CODE = 16

NEAR_SEED = 0x7F
FAR_SEED = 0x1ACE
NEIGHBOUR_SEEDS = {"near1": (7, 0x11), "near3": (7, 0x5B), "far1": (15, 0x2D77), "far3": (15, 0x0F0F)}

ECHO_PRE = 1
ECHO_POST = 10
FAR_PRE = 2
FAR_POST = 40
START_UP_WORDS = 1
LAG_WINDOW = 48


class BenchError(RuntimeError):
    pass


# SETTINGS

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    rate: float

    @property
    def ui(self):
        return 1.0 / self.rate


def corner_from_environment(rate):
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"this bench runs under signoff, and {', '.join(missing)} is not set")
    values = [os.environ[name] for name in names]
    return Corner(values[0], float(values[1]), Path(values[2]), Path(values[3]), Path(values[4]), rate)


# NGSPICE

def deck_head(corner, title, levels=False, channel=False, klu=True):
    lines = [f"* {title} at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    if levels:
        lines += [f'.include "{ROOT / "spice" / name}.spice"' for name in ("tx", "rx", "slice")]
    if channel:
        lines.append(f'.include "{ROOT / "channel" / "package_trace.spice"}"')
    # KLU alone moved an echo pulse by 1.3 uV against the default solver, at two thirds of the CPU time.
    # Operating points stay on the default solver: under KLU the tap deck met a singular matrix at vtt at ff.
    solver = [".options klu"] if klu else []
    return lines + [".option method=gear"] + solver + ["vdd vdd 0 {vdd}", "vss vss 0 0"]


FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|failed!|"
                    r"Unable to open|unknown subckt|Too (few|many) parameters")


@dataclass
class Run:
    folder: Path
    log: str
    cpu_seconds: float


def run_ngspice(corner, name, lines):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines + [".end", ""]))
    # stdout and stderr go to files of their own, so that a warning never lands inside a printed line
    with open(folder / "stdout.txt", "w+") as out, open(folder / "stderr.txt", "w+") as err, NGSPICE_SLOTS:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read() + err.read()
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if code or bad:
        raise BenchError(f"ngspice run {name} failed (exit {code}): {bad[0] if bad else log[-300:]}")
    return Run(folder, log, usage.ru_utime + usage.ru_stime)


def run_all(corner, jobs):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run_ngspice, corner, name, lines) for name, lines in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def cpu_minutes(runs):
    return sum(run.cpu_seconds for run in runs.values()) / 60


def echoed(log, name):
    """Values that a deck printed with `echo NAME = a b ...`."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = ...' in the log, found {len(found)}")
    try:
        return [float(word) for word in found[0].split()]
    except ValueError:
        raise BenchError(f"'{name}' is not numeric: {found[0]}") from None


# SOURCES

def bits_of(code, width):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def code_sources(pin, code, width, vdd):
    lines = []
    for bit, level in enumerate(bits_of(code, width)):
        lines += [f"v_{pin}{bit} src_{pin}{bit} 0 {vdd * level:g}", f"r_{pin}{bit} src_{pin}{bit} {pin}{bit} {CODE_SOURCE_OHM}"]
    return lines


def level_source(pin, level, vdd):
    return [f"v_{pin} src_{pin} 0 {vdd * level:g}", f"r_{pin} src_{pin} {pin} {CODE_SOURCE_OHM}"]


def nrz(name, node, bits, start, ui, vdd, source_ohm, low=0.0):
    """A bench driver whose edges are centred on start + n ui, behind its source resistance."""
    swing = vdd - 2 * low
    points = [(0.0, low + swing * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = start + index * ui
            points += [(time - EDGE / 2, low + swing * bits[index - 1]), (time + EDGE / 2, low + swing * bits[index])]
    text = " ".join(f"{time:.5e} {value:.4g}" for time, value in points)
    return [f"v_{name} src_{name} 0 pwl({text})", f"r_{name} src_{name} {node} {source_ohm}"]


def clock(name, node, vdd, period, first_rise, source_ohm):
    high = period / 2 - EDGE
    delay = first_rise - EDGE / 2
    if delay < 0:
        raise BenchError(f"clock {name} would rise before t = 0")
    return [f"v_{name} src_{name} 0 pulse(0 {vdd:g} {delay:.5e} {EDGE:.3e} {EDGE:.3e} {high:.5e} {period:.5e})",
            f"r_{name} src_{name} {node} {source_ohm}"]


def pins(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width))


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
            lines += nrz(f"n_{node}", node, prbs.prbs_bits(order, count, seed), launch + corner.ui / 3, corner.ui,
                         corner.vdd, 50)
        else:
            lines += [f"v_n_{node} src_n_{node} 0 {corner.vdd / 2:g}", f"r_n_{node} src_n_{node} {node} 50"]
        lines.append(f"c_n_{node} {node} 0 {PAD_CAP}")
    return lines


# BLOCKS AROUND THE HYBRID

def front(corner, trim_even=32, trim_odd=32, tap=0, tap_data=0, idle=0, clocked=False):
    vdd = corner.vdd
    sign, magnitude = adapt.tap_pins(tap)
    lines = ["xbias iref vtt ibias vdd vss bias", "i_ref iref 0 20u",
             f"xfront pad_rx rep_rx vtt tap_data tap_data_b {pins('tap', 5)} idle_rx {pins('trim_even', 6)} "
             f"{pins('trim_odd', 6)} ck ckb ibias q_even q_odd vdd vss rx_front",
             "c_q_even q_even 0 5f", "c_q_odd q_odd 0 5f"]
    lines += code_sources("trim_even", trim_even, 6, vdd) + code_sources("trim_odd", trim_odd, 6, vdd)
    # the TX side applies the sign before the tap mux, so rx_front gets the signed level and its complement
    signed = tap_data ^ sign
    lines += code_sources("tap", magnitude, 5, vdd)
    lines += level_source("tap_data", signed, vdd) + level_source("tap_data_b", 1 - signed, vdd)
    lines += level_source("idle_rx", idle, vdd)
    if not clocked:
        lines += ["v_ck ck 0 0", "v_ckb ckb 0 0"]
    return lines


def hybrid(corner, balance, idle=0):
    vdd = corner.vdd
    lines = code_sources("pu", PULL_UP_CODE, 5, vdd) + code_sources("pd", PULL_DOWN_CODE, 5, vdd)
    lines += code_sources("balance", balance, 5, vdd) + level_source("idle", idle, vdd)
    lines += [f"xdriver data {pins('pu', 5)} {pins('pd', 5)} idle pad vdd vss tx_driver",
              f"xreplica data_b {pins('pu', 5)} {pins('pd', 5)} {pins('balance', 5)} idle rep vdd vss tx_replica",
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


def echo_cursors(corner, folders, start):
    """h_echo[b][m]: the differential pulse at the slicer sampled UI/2 after our pad edge, plus m UI."""
    ui, table, before = corner.ui, [], []
    for code in range(adapt.BALANCE_CODES):
        waves = read_wrdata(folders[code] / "echo.txt", ["sum_p", "sum_n", "pad"], single_scale=True)
        differential = waves["sum_p"] - waves["sum_n"]
        pad = waves["pad"]
        low, high = pad.at([start - 0.2e-9])[0], pad.value.max()
        edges = crossings(pad, (low + high) / 2, "rising")
        if not len(edges):
            raise BenchError(f"balance {code}: the pad never rose")
        baseline = differential.at([start - 0.2e-9])[0]
        cursors = measure.pulse_cursors(differential, edges[0] + ui / 2, ui, ECHO_POST, ECHO_PRE, baseline)
        table.append(cursors.values[ECHO_PRE:])
        before.append(cursors.values)
    return np.array(table), np.array(before)


def tap_deck(corner):
    vdd = corner.vdd
    lines = deck_head(corner, "tap step", klu=False)
    lines += [f"v_pad src_pad 0 {vdd / 2:g}", "r_pad src_pad pad_rx 25", f"v_rep src_rep 0 {vdd / 2:g}",
              "r_rep src_rep rep_rx 100"]
    lines += front(corner)
    lines += [".control"]
    for tap in range(-adapt.TAP_MAX, adapt.TAP_MAX + 1):
        sign, magnitude = adapt.tap_pins(tap)
        lines += [f"alter v_tap{bit} dc={vdd * level:g}" for bit, level in enumerate(bits_of(magnitude, 5))]
        for data in (0, 1):
            lines += [f"alter v_tap_data dc={vdd * (data ^ sign):g}", f"alter v_tap_data_b dc={vdd * (1 - (data ^ sign)):g}", "op",
                      f"echo tap_{tap + adapt.TAP_MAX}_{data} = $&v(xfront.sum_p) $&v(xfront.sum_n) $&v(vtt)",
                      "destroy all"]
    return lines + [".endc"]


def tap_steps(log):
    """c[t] = (v(tap_data = 0) - v(tap_data = 1)) / 2, v = sum_p - sum_n, as the adaptation model takes it."""
    steps, vtt = [], []
    for index in range(2 * adapt.TAP_MAX + 1):
        low, high = echoed(log, f"tap_{index}_0"), echoed(log, f"tap_{index}_1")
        steps.append(((low[0] - low[1]) - (high[0] - high[1])) / 2)
        vtt.append(low[2])
    return np.array(steps), float(np.mean(vtt))


SLICER_CYCLES = 64
SLICER_SPAN = 0.032
# Decision-dependent kickback moves the input at the next sample by a few mV, so decisions may
# change more than once where the ramp crosses the threshold. Up to four samples (4 mV of ramp) of
# that are taken as the threshold's own width; more is a slicer fault.
SLICER_TOGGLE_SAMPLES = 4


def slicer_deck(corner, trim):
    """Both slicers on a slow ramp of sum_p against sum_n, at one trim code for both."""
    vdd, period = corner.vdd, 2 * corner.ui
    ramp_start = 3e-9
    ramp_stop = ramp_start + SLICER_CYCLES * period
    lines = deck_head(corner, f"slicer threshold at trim {trim}")
    low, high = vdd / 2 - SLICER_SPAN, vdd / 2 + SLICER_SPAN
    for node, ohm in (("pad", 25), ("rep", 100)):
        lines += [f"v_{node} src_{node} 0 pwl(0 {low:.5f} {ramp_start:.4e} {low:.5f} {ramp_stop:.4e} {high:.5f})",
                  f"r_{node} src_{node} {node}_rx {ohm}"]
    lines += front(corner, trim, trim, clocked=True)
    lines += clock("ck", "ck", vdd, period, 0.5e-9, 50) + clock("ckb", "ckb", vdd, period, 0.5e-9 + period / 2, 50)
    lines += [f".tran 10p {ramp_stop + period:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale", "run",
              "wrdata slicer.txt v(xfront.sum_p) v(xfront.sum_n) v(ck) v(ckb) v(q_even) v(q_odd)", ".endc"]
    return lines


def slicer_thresholds(corner, folder):
    """The differential input where a rising ramp turns the decisions from zeros to ones, for each slicer."""
    waves = read_wrdata(folder / "slicer.txt", ["sum_p", "sum_n", "ck", "ckb", "q_even", "q_odd"], single_scale=True)
    differential = waves["sum_p"] - waves["sum_n"]
    found = {}
    for slicer, clock_name in (("even", "ck"), ("odd", "ckb")):
        instants = measure.clock_instants(waves[clock_name], corner.vdd, "rising", start=3e-9)
        # read just before the next edge, so a slow decision is still taken in its own cycle
        read = instants + 1.8 * corner.ui
        read = read[read < waves[clock_name].stop]
        decisions = measure.sample_logic(waves[f"q_{slicer}"], read, corner.vdd)
        ones, zeros = np.flatnonzero(decisions == 1), np.flatnonzero(decisions == 0)
        pattern = "".join(map(str, decisions))
        if not len(ones) or not len(zeros) or ones[0] == 0 or zeros[-1] == len(decisions) - 1:
            raise BenchError(f"{slicer} slicer: the ramp does not take it from zeros to ones ({pattern})")
        if zeros[-1] - ones[0] + 1 > SLICER_TOGGLE_SAMPLES:
            raise BenchError(f"{slicer} slicer: decisions change more than once over more than "
                             f"{SLICER_TOGGLE_SAMPLES} samples ({pattern})")
        # mean input from the last sure zero to the first sure one
        found[slicer] = float(differential.at(instants[ones[0] - 1:zeros[-1] + 2]).mean())
    return found


def far_deck(corner):
    """A one-UI pulse and later a step from the far end, our driver idle, at the slicer input."""
    vdd, ui = corner.vdd, corner.ui
    launch = 1e-9
    step_at = 2 + FAR_POST + 8
    bits = [0, 0, 1] + [0] * (step_at - 3) + [1] * (FAR_POST + 8)
    lines = deck_head(corner, "far pulse", channel=True)
    lines += hybrid(corner, 16, idle=1) + front(corner, idle=1) + far_end(corner, bits, launch) + neighbours(corner)
    lines += [f"v_data data 0 0", f"v_data_b data_b 0 {vdd:g}"]
    stop = launch + len(bits) * ui
    lines += [f".tran 10p {stop:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale", "save v(xfront.sum_p) v(xfront.sum_n) v(pad)", "run",
              "wrdata far.txt v(xfront.sum_p) v(xfront.sum_n) v(pad)", ".endc"]
    return lines, launch, step_at


def far_cursors(corner, folder, launch, step_at):
    ui = corner.ui
    waves = read_wrdata(folder / "far.txt", ["sum_p", "sum_n", "pad"], single_scale=True)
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
    lines += hybrid(corner, 16, idle=1) + front(corner, idle=1) + far_end(corner)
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


def hybrid_dc_deck(corner, balance):
    """Our data held high, then low, at the adapted balance code, far end idle."""
    vdd = corner.vdd
    lines = deck_head(corner, "hybrid DC balance", channel=True, klu=False)
    lines += hybrid(corner, balance) + front(corner) + far_end(corner) + neighbours(corner)
    lines += [f"v_data src_data 0 {vdd:g}", "r_data src_data data 50", "v_data_b src_data_b 0 0", "r_data_b src_data_b data_b 50"]
    lines += [".control", "op", "echo dc_high = $&v(xfront.sum_p) $&v(xfront.sum_n)", "destroy all",
              f"alter v_data dc=0", f"alter v_data_b dc={vdd:g}", "op",
              "echo dc_low = $&v(xfront.sum_p) $&v(xfront.sum_n)", ".endc"]
    return lines


TIMING_WORDS = 3


def timing_deck(corner):
    """Delay from the bench clock's edge to ck at the slicers, and from a TX phase edge to our pad.

    The TX side sends PRBS7 words into 50 ohm to VDD/2, and it and the clock receiver have supplies of
    their own, so the same run gives their share of the energy budget.
    """
    vdd, ui = corner.vdd, corner.ui
    lines = deck_head(corner, "clock and TX timing", levels=True, channel=True)
    lines += [f"v_vdd_tx vdd_tx 0 {vdd:g}", f"v_vdd_clock vdd_clock 0 {vdd:g}"]
    lines += clock("fwd", "ck_far", vdd, 2 * ui, 1e-9, 50)
    lines += [f"c_ck_far ck_far 0 {PAD_CAP}", "xwire ck_far ck_pad 0 package_wire", "xesd_clock ck_pad vdd vss pad_esd",
              f"xclock ck_pad {pins('rx_phase', 5)} ck ckb vdd_clock vss rx_clock", "c_ck ck 0 60f", "c_ckb ckb 0 60f"]
    lines += code_sources("pu", PULL_UP_CODE, 5, vdd) + code_sources("pd", PULL_DOWN_CODE, 5, vdd)
    lines += code_sources("balance", 16, 5, vdd) + level_source("idle", 0, vdd) + level_source("tap_sign", 0, vdd)
    lines += code_sources("rx_phase", PHASE_CODE, 5, vdd) + code_sources("tx_phase", PHASE_CODE, 5, vdd)
    words = prbs.prbs_words(7, TIMING_WORDS, NEAR_SEED)
    for bit in range(16):
        lines += nrz(f"word{bit}", f"word{bit}", [int(word >> bit) & 1 for word in words], 2e-9, 16 * ui, vdd,
                     WORD_SOURCE_OHM)
    for phase in range(4):
        lines += clock(f"ck{phase}", f"ck{phase}_in", vdd, 4 * ui, 1e-9 + phase * ui, CLOCK_SOURCE_OHM)
    lines += clock("ck_word", "ck_word_in", vdd, 16 * ui, 1e-9, CLOCK_SOURCE_OHM)
    lines += [f"xtx {pins('word', 16)} ck_word_in ck0_in ck1_in ck2_in ck3_in {pins('pu', 5)} {pins('pd', 5)} "
              f"{pins('balance', 5)} idle tap_sign {pins('tx_phase', 5)} pad_tx rep tap_data tap_data_b vdd_tx vss tx",
              "r_pad_term pad_tx mid 50", f"v_mid mid 0 {vdd / 2:g}", "c_pad_tx pad_tx 0 100f", "c_rep rep 0 20f",
              "c_tap tap_data 0 10f", "c_tap_b tap_data_b 0 10f"]
    stop = 1e-9 + TIMING_WORDS * 16 * ui
    probes = "v(src_fwd) v(ck) v(src_ck0) v(pad_tx) i(v_vdd_tx) i(v_vdd_clock)"
    lines += [f".tran 10p {stop:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale", f"save {probes}", "run",
              f"wrdata timing.txt {probes}", ".endc"]
    return lines


TIMING_NAMES = ["src_fwd", "ck", "src_ck0", "pad_tx", "supply_tx", "supply_clock"]


def timing_supplies(corner, folder):
    """Mean power of the TX side and of the clock receiver over the settled words, in mW."""
    waves = read_wrdata(folder / "timing.txt", TIMING_NAMES, single_scale=True)
    start, stop = 1e-9 + 16 * corner.ui, waves["supply_tx"].stop - corner.ui
    return {name: measure.supply_power(waves[f"supply_{name}"], corner.vdd, start, stop) * 1e3
            for name in ("tx", "clock")}


def delays(corner, folder):
    """Both delays modulo their periods, from edges after the first 12 UI."""
    ui, vdd = corner.ui, corner.vdd
    waves = read_wrdata(folder / "timing.txt", TIMING_NAMES, single_scale=True)
    settle = 1e-9 + 16 * ui

    def delay(source, target, period, target_level, direction="rising"):
        launched = crossings(waves[source], vdd / 2, "rising")
        arrived = crossings(waves[target], target_level, direction)
        arrived = arrived[arrived > settle]
        if len(launched) < 2 or len(arrived) < 4:
            raise BenchError(f"timing: too few edges of {source} or {target}")
        phase = np.exp(2j * np.pi * ((arrived - launched[0]) % period) / period)
        return float(np.angle(phase.mean()) % (2 * np.pi) / (2 * np.pi) * period)

    pad = waves["pad_tx"]
    level = float((pad.value.max() + pad.value.min()) / 2)
    return delay("src_fwd", "ck", 2 * ui, vdd / 2), delay("src_ck0", "pad_tx", ui, level, "both")


# TRANSISTOR LANE

@dataclass
class Plan:
    far_launch: float
    sample: float
    clock_first_rise: float
    tx_first_rise: float


# The bench launches the forwarded clock and the TX phases at one phase for every corner, chosen from the
# delays of the tt run (clock source to ck, TX phase to pad, far launch to the far pulse's peak), so the
# sampling point drifts with each corner's own clock path as it would in the product.
TT_CLOCK_DELAY = 287.9e-12
TT_TX_DELAY = 64.0e-12
TT_FAR_PEAK = 522.1e-12


def plan_timing(corner, clock_delay=TT_CLOCK_DELAY, tx_delay=TT_TX_DELAY, far_peak=TT_FAR_PEAK):
    """The forwarded clock lands on the far pulse's peak, and our pad edges half a UI from it."""
    ui = corner.ui
    far_launch = 4e-9
    sample = far_launch + far_peak
    clock_first_rise = (sample - clock_delay) % (2 * ui) + 2 * ui
    tx_first_rise = (sample + ui / 2 - tx_delay) % (4 * ui) + 4 * ui
    return Plan(far_launch, sample, clock_first_rise, tx_first_rise)


def lane_deck(corner, plan, codes, words, far_bits, silent, neighbour_bits):
    vdd, ui = corner.vdd, corner.ui
    lines = deck_head(corner, "lane" + (" far end silent" if silent else ""), levels=True, channel=True)
    lines += [f"xslice {pins('word', 16)} ck_word_in ck0_in ck1_in ck2_in ck3_in {pins('pu', 5)} {pins('pd', 5)} "
              f"{pins('balance', 5)} idle tap_sign {pins('tap', 5)} {pins('trim_even', 6)} {pins('trim_odd', 6)} "
              f"{pins('rx_phase', 5)} {pins('tx_phase', 5)} iref ck_pad pad {pins('rx_word', 16)} rx_word_clock vdd vss slice",
              "i_ref iref 0 20u"]
    lines += [f"c_rx_word{bit} rx_word{bit} 0 5f" for bit in range(16)] + ["c_rx_word_clock rx_word_clock 0 5f"]
    sign, magnitude = adapt.tap_pins(codes["tap"])
    lines += code_sources("pu", PULL_UP_CODE, 5, vdd) + code_sources("pd", PULL_DOWN_CODE, 5, vdd)
    lines += code_sources("balance", codes["balance"], 5, vdd) + code_sources("tap", magnitude, 5, vdd)
    lines += code_sources("trim_even", codes["trim_even"], 6, vdd) + code_sources("trim_odd", codes["trim_odd"], 6, vdd)
    lines += level_source("tap_sign", sign, vdd) + level_source("idle", 0, vdd)
    lines += code_sources("rx_phase", codes.get("rx_phase", PHASE_CODE), 5, vdd)
    lines += code_sources("tx_phase", codes.get("tx_phase", PHASE_CODE), 5, vdd)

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
    stop = plan.tx_first_rise + len(words) * 16 * ui
    probes = ["v(xslice.xrx.xfront.sum_p)", "v(xslice.xrx.xfront.sum_n)", "v(xslice.xrx.ck)", "v(xslice.xrx.ckb)",
              "v(xslice.xrx.vtt)", "i(vdd)", "v(rx_word_clock)"] + [f"v(rx_word{bit})" for bit in range(16)]
    # KLU with reltol=2e-3 kept the first lane's slicer input within 1 mV of the defaults at 1.8 times the speed
    lines += [".options klu reltol=2e-3", f".tran 10p {stop:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "save " + " ".join(probes), "run", "wrdata lane.txt " + " ".join(probes), ".endc"]
    return lines, stop


LANE_NAMES = ["sum_p", "sum_n", "ck", "ckb", "vtt", "supply", "rx_word_clock"] + [f"rx_word{bit}" for bit in range(16)]


def lane_waves(folder):
    return read_wrdata(folder / "lane.txt", LANE_NAMES, single_scale=True)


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


# MAIN

def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, default=2e9)
    parser.add_argument("--words", type=int, default=10)
    parser.add_argument("--silent-words", type=int, default=6)
    parser.add_argument("--stages", choices=("blocks", "all"), default="all",
                        help="blocks: block runs and adaptation only; all: then the transistor lane")
    arguments = parser.parse_args()
    corner = corner_from_environment(arguments.rate)
    ui, vdd = corner.ui, corner.vdd

    # block runs
    echo_start = echo_deck(corner, 0)[1]
    far_lines, far_launch, step_at = far_deck(corner)
    trims = (24, 32, 40)
    jobs = {"timing": timing_deck(corner), "far": far_lines, "tap": tap_deck(corner)}
    jobs |= {f"echo_{code}": echo_deck(corner, code)[0] for code in range(adapt.BALANCE_CODES)}
    jobs |= {f"slicer_{trim}": slicer_deck(corner, trim) for trim in trims}
    first = run_all(corner, jobs)
    say("blocks_cpu_minutes", cpu_minutes(first))
    clock_delay, tx_delay = delays(corner, first["timing"].folder)
    folders = [first[f"echo_{code}"].folder for code in range(adapt.BALANCE_CODES)]
    h_echo, echo_before = echo_cursors(corner, folders, echo_start)
    dac_step, vtt = tap_steps(first["tap"].log)
    far, far_peak = far_cursors(corner, first["far"].folder, far_launch, step_at)
    try:
        thresholds = {trim: slicer_thresholds(corner, first[f"slicer_{trim}"].folder) for trim in trims}
    except (BenchError, measure.MeasurementError) as error:
        print(f"note: slicer thresholds not found ({error}); both slicers run untrimmed", file=sys.stderr)
        thresholds = None

    # first-cut adaptation on the simulated cursors
    # A failed search still runs the lane at the codes where it stopped, and is printed as a failure.
    adaptation = adapt.adapt_echo(h_echo, dac_step, balance=16, tap=0)
    say("adaptation_failures", int(not adaptation.converged))
    trim_codes = {"even": adapt.TRIM_MID, "odd": adapt.TRIM_MID}
    for slicer in ("even", "odd"):
        if thresholds is None:
            say(f"trim_{slicer}_failures", 1)
            continue
        step = (thresholds[40][slicer] - thresholds[24][slicer]) / 16 * 1e3
        trim = adapt.trim_code(thresholds[32][slicer] * 1e3, step)
        say(f"trim_{slicer}_failures", int(trim.failure is not None))
        trim_codes[slicer] = trim.code
        say(f"offset_{slicer}_mv", thresholds[32][slicer] * 1e3)
        say(f"trim_step_{slicer}_mv", step)
    codes = {"balance": adaptation.balance, "tap": adaptation.tap, "trim_even": trim_codes["even"],
             "trim_odd": trim_codes["odd"]}
    block_figures(corner, codes, adaptation, echo_before, far, clock_delay, tx_delay, far_peak)
    if arguments.stages == "blocks":
        return

    # transistor lane, far end active and silent, and the DC hybrid
    plan = plan_timing(corner)
    bit_count = int((plan.tx_first_rise + arguments.words * 16 * ui - plan.far_launch) / ui) + 4
    far_bits = prbs.prbs_bits(15, bit_count, FAR_SEED)
    words = prbs.prbs_words(7, arguments.words, NEAR_SEED)
    active_lines, stop = lane_deck(corner, plan, codes, words, far_bits, False, bit_count)
    silent_lines, silent_stop = lane_deck(corner, plan, codes, words[:arguments.silent_words], far_bits, True,
                                          bit_count)
    last = run_all(corner, {"lane": active_lines, "lane_silent": silent_lines,
                            "hybrid_dc": hybrid_dc_deck(corner, codes["balance"])})
    say("lane_cpu_minutes", cpu_minutes(last))
    say("lane_cpu_s_per_ns", last["lane"].cpu_seconds / (stop * 1e9))

    # received bits
    waves = lane_waves(last["lane"].folder)
    start = plan.tx_first_rise + START_UP_WORDS * 16 * ui
    # rx_word changes just after rx_word_clock rises, so it is read on the falling edge
    received = measure.stream_from_words([waves[f"rx_word{bit}"] for bit in range(16)], waves["rx_word_clock"], vdd,
                                         edge="falling", start=start)
    # A stream that can't be aligned gives no error count, so its rows fail as not measured.
    try:
        comparison = measure.compare_streams(received, far_bits, -len(far_bits), LAG_WINDOW, min_overlap=64)
        say("alignment_failures", 0)
    except measure.AlignmentError as error:
        print(f"lane bench: the received stream does not align ({error}); no error count", file=sys.stderr)
        comparison = None
        say("alignment_failures", 1)

    # eye, echo, supply, VTT
    differential = waves["sum_p"] - waves["sum_n"]
    even, odd = sampling_instants(corner, waves, start, stop - ui)
    eye = measure.eye_height(differential, even, far_bits_at(plan, corner, even, far_bits),
                             odd, far_bits_at(plan, corner, odd, far_bits))
    quiet = lane_waves(last["lane_silent"].folder)
    quiet_even, quiet_odd = sampling_instants(corner, quiet, start, silent_stop - ui)
    echo = measure.echo_peak(quiet["sum_p"] - quiet["sum_n"], quiet_even, quiet_odd)
    energy = measure.energy_per_bit(waves["supply"], vdd, start, stop - ui, corner.rate)
    vtt_wave = waves["vtt"]
    vtt_mean = measure.window_mean(vtt_wave, start, stop - ui)
    dc_high, dc_low = echoed(last["hybrid_dc"].log, "dc_high"), echoed(last["hybrid_dc"].log, "dc_low")

    # figures
    if comparison is not None:
        say("errors", comparison.errors)
        say("bits", comparison.compared)
        say("lag", comparison.lag)
    say("eye_mv", eye.worst * 1e3)
    say("eye_even_mv", eye.even * 1e3)
    say("eye_odd_mv", eye.odd * 1e3)
    say("echo_mv", echo.worst * 1e3)
    say("energy_pj", energy)
    say("power_mw", energy * corner.rate * 1e-9)
    say("vtt_even_mv", np.max(np.abs(vtt_wave.at(even) - vtt_mean)) * 1e3)
    say("vtt_odd_mv", np.max(np.abs(vtt_wave.at(odd) - vtt_mean)) * 1e3)
    say("hybrid_dc_mv", abs((dc_high[0] - dc_high[1]) - (dc_low[0] - dc_low[1])) * 1e3)


def block_figures(corner, codes, adaptation, echo_before, far, clock_delay, tx_delay, far_peak):
    ui = corner.ui
    plan = plan_timing(corner)
    say("balance_code", codes["balance"])
    say("tap_code", codes["tap"])
    say("trim_even_code", codes["trim_even"])
    say("trim_odd_code", codes["trim_odd"])
    if adaptation.converged:
        say("converge_ui", adaptation.converged_ui)
    for index, value in enumerate(echo_before[16]):
        say(f"echo_r{index - ECHO_PRE}_before_mv".replace("r-", "rm"), value * 1e3)
    for index, value in enumerate(adaptation.residual_cursors[:ECHO_POST + 1]):
        say(f"echo_r{index}_after_mv", value * 1e3)
    say("far_main_mv", far.main * 1e3)
    say("far_isi_signed_mv", far.isi_signed * 1e3)
    say("far_isi_abs_mv", far.isi_absolute * 1e3)
    say("far_dc_mv", (far.dc_level - far.dc_error) * 1e3)
    say("far_dc_error_mv", abs(far.dc_error) * 1e3)
    sampling = (plan.clock_first_rise + clock_delay - plan.far_launch - far_peak + ui) % (2 * ui) - ui
    say("sampling_offset_ps", sampling * 1e12)
    say("clock_delay_ps", clock_delay * 1e12)
    say("tx_delay_ps", tx_delay * 1e12)
    say("far_peak_ps", far_peak * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, WaveformError, ValueError) as error:
        print(f"lane bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
