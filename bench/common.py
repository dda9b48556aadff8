"""Helpers that the slice's benches share: settings, code widths, sources, ngspice runs and the timing deck."""

import contextlib
import fcntl
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from noonecho import prbs  # noqa: E402
from noonecho.waves import crossings, read_wrdata  # noqa: E402

EDGE = 40e-12
PAD_CAP = "180f"
CLOCK_SOURCE_OHM = 100
WORD_SOURCE_OHM = 200
CODE_SOURCE_OHM = 1000
# Sign-off runs a bench on each core, so a bench's own runs take at most a quarter of the cores (two on
# eight, one on fewer): more runs than cores only add the cost of switching between them.
PARALLEL_RUNS = max(1, min(4, (os.cpu_count() or 2) // 4))
# every ngspice run of the benches takes a slot, whichever thread starts it
NGSPICE_SLOTS = threading.BoundedSemaphore(PARALLEL_RUNS)
# A 25 ps step limit moved the far cursors by 0.05 mV against 10 ps, at half the run time.
MAX_STEP = "25p"

# CODE WIDTHS
RX_PHASE_BITS = 6
TX_PHASE_BITS = 6
BALANCE_BITS = 7
DRIVE_BITS = 5
TAP_BITS = 5
TRIM_BITS = 6


def code_count(bits):
    return 2 ** bits


def mid_code(bits):
    return 2 ** (bits - 1)


# Codes for 50 ohm from the driver's DC sweep at tt (bench/blocks/driver_dc.sp).
PULL_UP_CODE = 13
PULL_DOWN_CODE = 12
# Mid-scale phase codes for rx_clock and tx_clock until the logic sets them.
RX_PHASE_CODE = mid_code(RX_PHASE_BITS)
TX_PHASE_CODE = mid_code(TX_PHASE_BITS)
BALANCE_MID = mid_code(BALANCE_BITS)
TRIM_MID = mid_code(TRIM_BITS)

NEAR_SEED = 0x7F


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
    drive: tuple = None      # pull-up and pull-down codes of the block runs; the tt sweep's until calibrated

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


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


# LOCKED FOLDERS
# The stage cache and the Verilator builds are shared by benches that run at once. Whoever takes a
# folder's lock first does the work; the others wait on it and read the result.
@contextlib.contextmanager
def held_lock(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield folder
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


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
    print(f"ngspice run {name}: {usage.ru_utime + usage.ru_stime:.0f} CPU s", file=sys.stderr)
    bad = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if code or bad:
        raise BenchError(f"ngspice run {name} failed (exit {code}): {bad[0] if bad else log[-300:]}")
    return Run(folder, log, usage.ru_utime + usage.ru_stime)


def run_all(corner, jobs):
    import concurrent.futures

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


def drive_sources(corner):
    pull_up, pull_down = corner.drive or (PULL_UP_CODE, PULL_DOWN_CODE)
    return code_sources("pu", pull_up, DRIVE_BITS, corner.vdd) + code_sources("pd", pull_down, DRIVE_BITS, corner.vdd)


# TIMING DECK

TIMING_WORDS = 3


def timing_deck(corner):
    """Delay from a TX phase edge to our pad and to tap_data.

    The TX side sends PRBS7 words into 50 ohm to VDD/2 from a supply of its own, so the same run gives its
    share of the energy budget. The clock receiver's share and delay come from the rx clock table, whose
    deck locks rx_clock's loop first."""
    vdd, ui = corner.vdd, corner.ui
    lines = deck_head(corner, "TX timing", levels=True, channel=True)
    lines += [f"v_vdd_tx vdd_tx 0 {vdd:g}"]
    lines += drive_sources(corner)
    lines += code_sources("balance", BALANCE_MID, BALANCE_BITS, vdd) + level_source("idle", 0, vdd)
    lines += level_source("tap_sign", 0, vdd)
    lines += code_sources("tx_phase", TX_PHASE_CODE, TX_PHASE_BITS, vdd)
    words = prbs.prbs_words(7, TIMING_WORDS, NEAR_SEED)
    for bit in range(16):
        lines += nrz(f"word{bit}", f"word{bit}", [int(word >> bit) & 1 for word in words], 2e-9, 16 * ui, vdd,
                     WORD_SOURCE_OHM)
    for phase in range(4):
        lines += clock(f"ck{phase}", f"ck{phase}_in", vdd, 4 * ui, 1e-9 + phase * ui, CLOCK_SOURCE_OHM)
    lines += clock("ck_word", "ck_word_in", vdd, 16 * ui, 1e-9, CLOCK_SOURCE_OHM)
    lines += [f"xtx {pins('word', 16)} ck_word_in ck0_in ck1_in ck2_in ck3_in {pins('pu', DRIVE_BITS)} "
              f"{pins('pd', DRIVE_BITS)} {pins('balance', BALANCE_BITS)} idle tap_sign "
              f"{pins('tx_phase', TX_PHASE_BITS)} pad_tx rep tap_data tap_data_b vdd_tx vss tx",
              "r_pad_term pad_tx mid 50", f"v_mid mid 0 {vdd / 2:g}", "c_pad_tx pad_tx 0 100f", "c_rep rep 0 20f",
              "c_tap tap_data 0 10f", "c_tap_b tap_data_b 0 10f"]
    stop = 1e-9 + TIMING_WORDS * 16 * ui
    probes = "v(src_ck0) v(pad_tx) i(v_vdd_tx)"
    tap_probes = "v(pad_tx) v(tap_data) v(tap_data_b)"
    lines += [f".tran 10p {stop:.5e} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              f"save {probes} v(tap_data) v(tap_data_b)", "run", f"wrdata timing.txt {probes}",
              f"wrdata tap_timing.txt {tap_probes}", ".endc"]
    return lines


TIMING_NAMES = ["src_ck0", "pad_tx", "supply_tx"]
TAP_TIMING_NAMES = ["pad_tx", "tap_data", "tap_data_b"]


def timing_supplies(corner, folder):
    """Mean power of the TX side over the settled words, in mW."""
    from noonecho import measure

    waves = read_wrdata(folder / "timing.txt", TIMING_NAMES, single_scale=True)
    start, stop = 1e-9 + 16 * corner.ui, waves["supply_tx"].stop - corner.ui
    return {"tx": measure.supply_power(waves["supply_tx"], corner.vdd, start, stop) * 1e3}


def tx_path_delay(corner, folder):
    """Delay from a ck0 edge to our pad's edges modulo one UI, from edges after the first 12 UI."""
    ui = corner.ui
    waves = read_wrdata(folder / "timing.txt", TIMING_NAMES, single_scale=True)
    settle = 1e-9 + 16 * ui
    pad = waves["pad_tx"]
    level = float((pad.value.max() + pad.value.min()) / 2)
    launched = crossings(waves["src_ck0"], corner.vdd / 2, "rising")
    arrived = crossings(pad, level, "both")
    arrived = arrived[arrived > settle]
    if len(launched) < 2 or len(arrived) < 4:
        raise BenchError("timing: too few edges of src_ck0 or pad_tx")
    phase = np.exp(2j * np.pi * ((arrived - launched[0]) % ui) / ui)
    return float(np.angle(phase.mean()) % (2 * np.pi) / (2 * np.pi) * ui)
