#!/usr/bin/env python3
import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))

from common import (BALANCE_BITS, DRIVE_BITS, RX_PHASE_BITS, TAP_BITS, TX_PHASE_BITS, code_count,  # noqa: E402
                    held_lock)

BALANCE_CODES = code_count(BALANCE_BITS)
TAP_CODES = 2 * code_count(TAP_BITS) - 1
RX_PHASE_CODES = code_count(RX_PHASE_BITS)
TX_PHASE_CODES = code_count(TX_PHASE_BITS)
PHASE_CODES = RX_PHASE_CODES
CAL_CODES = code_count(DRIVE_BITS)
# Format 2 adds the tap's switching waveform, the tap edge's place and the bench's aggressor phase. The
# fixed parameter sets of format 1 still read, with the tap settled at every sample and the neighbours
# launched with the far data.
FORMAT = 2

FAR_START_PS = -1000.0
NOISE_MV = 2.0
JITTER_PS = 15.0


class ModelError(RuntimeError):
    pass


# PARAMETERS

@dataclass
class Params:
    vdd: float
    ui_ps: float
    grid_ps: float
    far_start_ps: float
    far_pulse_mv: list           # one-UI pulse of the far bits, less the all-zero level, from the far bit's launch
    echo_start_ps: float
    echo_pulse_mv: list          # [balance][point], our own one-UI pulse from our pad edge
    idle_level_mv: float         # sum_p - sum_n with both drivers idle and the tap off
    far_mid_mv: float            # mid-level of the far signal against the idle level
    echo_mid_mv: list            # [balance], mid-level of our own signal against the idle level
    tap_mv: list                 # c(t) for t = -31 .. 31
    tap_mid_mv: list             # common move of the tap's two states against the tap off
    slicer_raw_mv: list          # v_raw of the even and odd slicer (added to the input)
    slicer_trim_mv: list         # g_trim, added for each trim code above 32
    cal_pu_ohm: list             # quarter-scale calibration legs against code
    cal_pd_ohm: list
    zq_ohm: float
    sample_ps: list              # sampling instant for each rx phase code, from the far bit's launch
    edge_ps: list                # our pad edge for each tx phase code, same time origin
    xtalk_start_ps: float = FAR_START_PS
    next_pulse_mv: list = field(default_factory=lambda: [0.0] * 4)   # a neighbour's pulse at our end, from its pad edge
    fext_pulse_mv: list = field(default_factory=lambda: [0.0] * 4)   # a far neighbour's pulse, from its launch
    noise_mv: float = NOISE_MV
    jitter_ps: float = JITTER_PS
    tap_lag_ps: float = 0.0      # tap_data edge after our pad edge of the same bit
    tap_wave_start_ps: float = -200.0
    tap_rise_mv: list = field(default_factory=lambda: [[0.0] * 4, [0.0] * 4])   # [off, full scale][point]
    tap_fall_mv: list = field(default_factory=lambda: [[0.0] * 4, [0.0] * 4])   # from the level before the edge
    xtalk_launch_ps: float = 0.0  # the bench's neighbours, launched this long after the far bit
    notes: list = field(default_factory=list)
    format: int = FORMAT

    def check(self):
        scalars = ("vdd", "ui_ps", "grid_ps", "far_start_ps", "echo_start_ps", "idle_level_mv", "far_mid_mv",
                   "zq_ohm", "noise_mv", "jitter_ps", "xtalk_start_ps", "tap_lag_ps", "tap_wave_start_ps",
                   "xtalk_launch_ps")
        for name in scalars:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        if self.ui_ps <= 0 or self.grid_ps <= 0 or self.vdd <= 0 or self.zq_ohm <= 0:
            raise ModelError("vdd, ui_ps, grid_ps and zq_ohm must be positive")
        if self.noise_mv < 0 or self.jitter_ps < 0:
            raise ModelError("noise and jitter must not be negative")
        if self.format not in (1, FORMAT):
            raise ModelError(f"parameter format {self.format} is neither 1 nor {FORMAT}")
        sizes = {"tap_mv": TAP_CODES, "tap_mid_mv": TAP_CODES, "slicer_raw_mv": 2, "slicer_trim_mv": 2,
                 "cal_pu_ohm": CAL_CODES, "cal_pd_ohm": CAL_CODES, "sample_ps": RX_PHASE_CODES,
                 "edge_ps": TX_PHASE_CODES, "echo_mid_mv": BALANCE_CODES}
        for name, size in sizes.items():
            _finite(name, getattr(self, name), size)
        if len(self.far_pulse_mv) < 4:
            raise ModelError("far_pulse_mv needs at least four points")
        _finite("far_pulse_mv", self.far_pulse_mv, len(self.far_pulse_mv))
        if len(self.next_pulse_mv) < 4 or len(self.next_pulse_mv) != len(self.fext_pulse_mv):
            raise ModelError("next_pulse_mv and fext_pulse_mv need equal lengths of at least four points")
        _finite("next_pulse_mv", self.next_pulse_mv, len(self.next_pulse_mv))
        _finite("fext_pulse_mv", self.fext_pulse_mv, len(self.fext_pulse_mv))
        echo = np.asarray(self.echo_pulse_mv, dtype=float)
        if echo.ndim != 2 or echo.shape[0] != BALANCE_CODES or echo.shape[1] < 4:
            raise ModelError(f"echo_pulse_mv must be {BALANCE_CODES} rows of at least four points, got {echo.shape}")
        _finite("echo_pulse_mv", echo.ravel(), echo.size)
        if min(self.cal_pu_ohm) <= 0 or min(self.cal_pd_ohm) <= 0:
            raise ModelError("calibration leg resistances must be positive")
        waves = [np.asarray(getattr(self, name), dtype=float) for name in ("tap_rise_mv", "tap_fall_mv")]
        if any(wave.ndim != 2 or wave.shape[0] != 2 or wave.shape[1] < 4 for wave in waves) \
                or waves[0].shape != waves[1].shape:
            raise ModelError("tap_rise_mv and tap_fall_mv must be two equal rows each, off and full scale, "
                             "of at least four points")
        for name, wave in zip(("tap_rise_mv", "tap_fall_mv"), waves):
            _finite(name, wave.ravel(), wave.size)


def _finite(name, values, size):
    values = np.asarray(values, dtype=float)
    if values.shape != (size,):
        raise ModelError(f"{name} must hold {size} values, holds {values.size}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds NaN or infinity")


# Every line is a key, a count and that many numbers, so the model reads it with %s %d and %f.
# Lines starting with # are notes, and `end 0` closes the file.
KEYS_1 = ("vdd", "ui_ps", "grid_ps", "far_start_ps", "far_pulse_mv", "echo_start_ps", "echo_pulse_mv", "idle_level_mv",
          "far_mid_mv", "echo_mid_mv", "tap_mv", "tap_mid_mv", "slicer_raw_mv", "slicer_trim_mv", "cal_pu_ohm",
          "cal_pd_ohm", "zq_ohm", "sample_ps", "edge_ps", "noise_mv", "jitter_ps", "xtalk_start_ps", "next_pulse_mv",
          "fext_pulse_mv")
KEYS = KEYS_1 + ("tap_lag_ps", "tap_wave_start_ps", "tap_rise_mv", "tap_fall_mv", "xtalk_launch_ps")
VECTORS = ("far_pulse_mv", "next_pulse_mv", "fext_pulse_mv", "tap_rise_mv", "tap_fall_mv")


def write_params(params, path):
    params.check()
    if params.format != FORMAT:
        raise ModelError(f"only format {FORMAT} is written")
    lines = [f"# {note}" for note in params.notes]
    lines.append(f"format 1 {FORMAT}")
    for key in KEYS:
        value = getattr(params, key)
        values = np.ravel(np.asarray(value, dtype=float))
        lines.append(f"{key} {values.size} " + " ".join(f"{number:.6g}" for number in values))
    lines.append("end 0")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    found, notes = {}, []
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            notes.append(line[1:].strip())
            continue
        if ended:
            raise ModelError(f"{path}:{number}: text after the end line")
        words = line.split()
        try:
            count = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise ModelError(f"{path}:{number}: not a key, a count and numbers") from None
        if len(values) != count:
            raise ModelError(f"{path}:{number}: {words[0]} gives {count} values but holds {len(values)}")
        if words[0] == "end":
            ended = True
        elif words[0] in found:
            raise ModelError(f"{path}:{number}: {words[0]} given twice")
        else:
            found[words[0]] = values
    if not ended:
        raise ModelError(f"{path}: no end line (file cut short?)")
    form = found.pop("format", None)
    if form not in ([1], [FORMAT]):
        raise ModelError(f"{path}: format 1 or {FORMAT} expected")
    keys = KEYS if form == [FORMAT] else KEYS_1
    missing = [key for key in keys if key not in found]
    unknown = [key for key in found if key not in keys]
    if missing or unknown:
        raise ModelError(f"{path}: missing {missing}, unknown {unknown}")
    scalars = {key: found[key][0] for key in keys if len(found[key]) == 1 and key not in VECTORS}
    echo = found["echo_pulse_mv"]
    if len(echo) % BALANCE_CODES:
        raise ModelError(f"{path}: echo_pulse_mv is not {BALANCE_CODES} equal rows")
    arguments = {key: found[key] for key in keys}
    arguments |= scalars
    arguments["echo_pulse_mv"] = np.reshape(echo, (BALANCE_CODES, -1)).tolist()
    for key in ("tap_rise_mv", "tap_fall_mv"):
        if key in arguments:
            if len(arguments[key]) % 2:
                raise ModelError(f"{path}: {key} is not two equal rows")
            arguments[key] = np.reshape(arguments[key], (2, -1)).tolist()
    params = Params(**arguments, notes=notes, format=form[0])
    params.check()
    return params


# SIMULATION RUNS

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ALARM = re.compile(r"\b(ERROR|FATAL|Assertion|assertion failed)\b|error:|syntax error|Unable to", re.I)


@dataclass
class ModelRun:
    figures: dict
    output: str
    cpu_seconds: float
    build_cpu_seconds: float = 0.0


# Verilator runs the long training runs some hundred times faster than Icarus. Loops are not unrolled,
# which keeps the model's generated code, and its build, small.
VERILATOR = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--unroll-count", "4",
             "--unroll-stmts", "40", "-j", "2"]


def _cpu(before):
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def build(command, top, folder, timeout, simulator):
    compile_run = _run(command, folder, timeout)
    errors = [line for line in compile_run.stdout.splitlines() if line.startswith("%Error")]
    if compile_run.returncode or errors or (simulator == "icarus" and ALARM.search(compile_run.stdout)):
        raise ModelError(f"{command[0]} failed for {top}: {(errors or [compile_run.stdout.strip()[-800:]])[0]}")


# Verilator builds are kept under build/verilator by a key of the command and the sources' contents, so
# the benches at every corner build the same model once. The first bench to take a build's lock builds it.
BUILDS = ROOT / "build" / "verilator"


def verilator_build(top, files, overrides, timeout):
    digest = hashlib.sha256("\n".join(VERILATOR + [top] + overrides).encode())
    for source in files:
        digest.update(f"\n{Path(source).name}\n".encode() + Path(source).read_bytes())
    kept = BUILDS / f"{top}-{digest.hexdigest()[:24]}"
    binary = kept / "obj" / f"V{top}"
    with held_lock(kept):
        if not (kept / "built").is_file():
            command = VERILATOR + ["--top-module", top, "--Mdir", str(binary.parent), "-o", binary.name] + overrides + files
            build(command, top, kept, timeout, "verilator")
            if not binary.is_file():
                raise ModelError(f"verilator wrote no {binary}")
            (kept / "built").write_text(f"{binary}\n")
    return binary


def run_model(top, folder, sources=(), plusargs=(), expect=(), timeout=1800, parameters=None, simulator="icarus"):
    """Build a top with Icarus or Verilator and run it; any alarm, bad exit or missing figure fails."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(Path(source).resolve()) for source in sources]
    for source in files:
        if not Path(source).is_file():
            raise ModelError(f"{source}: no such source")
    before = os.times()
    if simulator == "icarus":
        binary = folder / f"{top}.vvp"
        overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
        build(["iverilog", "-g2012", "-o", str(binary), "-s", top] + overrides + files, top, folder, timeout, simulator)
        start = ["vvp", "-n", str(binary)]
    elif simulator == "verilator":
        overrides = [f"-G{name}={value}" for name, value in (parameters or {}).items()]
        start = [str(verilator_build(top, files, overrides, timeout))]
    else:
        raise ModelError(f"unknown simulator {simulator}")
    build_cpu = _cpu(before)
    before = os.times()
    simulation = _run(start + [f"+{argument}" for argument in plusargs], folder, timeout)
    cpu = _cpu(before)
    output = simulation.stdout
    (folder / f"{top}.log").write_text(output)
    alarms = [line for line in output.splitlines() if ALARM.search(line)]
    if simulation.returncode or alarms:
        raise ModelError(f"{top} failed (exit {simulation.returncode}): "
                         f"{alarms[0] if alarms else output.strip()[-800:]}")
    figures = parse_figures(output)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise ModelError(f"{top} printed no {', '.join(missing)}")
    return ModelRun(figures, output, cpu, build_cpu)


def _run(command, folder, timeout):
    try:
        return subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} did not finish within {timeout} s") from None


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"unparsed figure line: {line.strip()}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ModelError(f"figure {name} is {value}")
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        figures[name] = number
    return figures


# MODEL TOPS

def rtl_sources():
    rtl = ROOT / "rtl"
    package = rtl / "noonecho_pkg.sv"
    if not package.is_file():
        raise ModelError(f"{package}: the training logic is missing")
    return [package] + sorted(path for path in rtl.glob("*.sv") if path != package)


BENCH_FIGURES = ("pu_code", "pd_code", "balance_code", "tap_code", "trim_even_code", "trim_odd_code", "rx_phase_code",
                 "tx_phase_code", "converge_ui", "model_failures", "main_mv", "isi_signed_mv", "isi_abs_mv", "margin_mv",
                 "margin_trained_mv", "margin_noise_mv", "margin_jitter_ps", "model_assertions")


def run_bench(params_path, folder, trace=None, bathtub=None, timeout=3600, assertions_fail=True,
              far_clock_source=False, source_phase_ps=0.0, far_pad_ps=0.0):
    """Both ends of training logic on the model; the figures of end A.

    A caller that counts the assertions itself passes assertions_fail=False. far_clock_source has each
    end forward the clock from its own clock source, so that a far lane's tx code moves its data, with
    end A's clock source source_phase_ps from the placement that the model takes for phase 0 and the
    bench's far pad far_pad_ps after its source (see own_shift_ps in the model)."""
    for name, value in (("source_phase_ps", source_phase_ps), ("far_pad_ps", far_pad_ps)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} of {value!r} is not a finite number")
    if not far_clock_source and (source_phase_ps or far_pad_ps):
        raise ModelError("a clock-source phase or far pad delay needs far_clock_source")
    plusargs = [f"params={Path(params_path).resolve()}"]
    if far_clock_source:
        plusargs += ["far_clock_source", f"source_phase_ps={source_phase_ps:.6f}", f"far_pad_ps={far_pad_ps:.6f}"]
    if trace:
        plusargs.append(f"trace={Path(trace).resolve()}")
    if bathtub:
        plusargs.append(f"bathtub={Path(bathtub).resolve()}")
    run = run_model("model_bench", folder, rtl_sources() + [MODEL / "link_model.sv", MODEL / "model_bench.sv"],
                    plusargs, BENCH_FIGURES, timeout, simulator="verilator")
    if assertions_fail and run.figures["model_assertions"]:
        raise ModelError(f"the model bench met {run.figures['model_assertions']:g} assertion failures")
    return run


# TRAINING WITH SKEW
# A package's clock-to-data skew is there before training, so both ends are also trained with the forwarded
# clock moved against the far data. Our own TX edges stay where they are, since they follow our own clock.
SKEW_TRAININGS_PS = (-30.0, 30.0)


def skewed_params(params, shift_ps):
    """The parameters with every rx code's sampling instant moved by shift_ps."""
    if not isinstance(shift_ps, (int, float)) or not math.isfinite(shift_ps):
        raise ModelError(f"a skew of {shift_ps!r} ps is not a finite number")
    sample = [value + shift_ps for value in params.sample_ps]
    notes = params.notes + [f"forwarded clock moved {shift_ps:+.1f} ps against the far data before training"]
    return replace(params, sample_ps=sample, notes=notes)


def skew_name(shift_ps):
    return f"skew_{'early' if shift_ps < 0 else 'late'}_{abs(shift_ps):.0f}"


def skew_figures(nominal, skewed):
    """Each skewed training's record, the lanes that did not link in them, and the margin row's figure.

    nominal holds the figures of the training at the bench's launch, skewed maps each shift to its run's
    figures. The margin is the worst of the nominal training's (its instants shifted after training) and
    of each skewed training's at its trained instants, over the lanes of both ends. It is left out when a
    skewed training met an assertion, so that its row fails as not measured."""
    if len(skewed) != len(SKEW_TRAININGS_PS) or set(skewed) != set(SKEW_TRAININGS_PS):
        raise ModelError(f"skewed trainings at {sorted(skewed)} ps, not at {list(SKEW_TRAININGS_PS)} ps")
    for name in ("margin_mv", "model_failures"):
        if name not in nominal:
            raise ModelError(f"the training at the bench's launch has no {name}")
    figures = []
    for shift in SKEW_TRAININGS_PS:
        run = skewed[shift]
        missing = [name for name in ("model_failures", "margin_trained_mv", "model_assertions", "rx_phase_code")
                   if name not in run]
        if missing:
            raise ModelError(f"the training at {shift:+.0f} ps has no {', '.join(missing)}")
        prefix = skew_name(shift)
        figures += [(f"{prefix}_failures", run["model_failures"]), (f"{prefix}_margin_mv", run["margin_trained_mv"]),
                    (f"{prefix}_rx_phase_code", run["rx_phase_code"]), (f"{prefix}_assertions", run["model_assertions"])]
    figures.append(("skew_failures", sum(skewed[shift]["model_failures"] for shift in SKEW_TRAININGS_PS)))
    figures.append(("margin_after_mv", nominal["margin_mv"]))
    if not any(skewed[shift]["model_assertions"] for shift in SKEW_TRAININGS_PS):
        figures.append(("margin_mv", min([nominal["margin_mv"]] +
                                         [skewed[shift]["margin_trained_mv"] for shift in SKEW_TRAININGS_PS])))
    return figures


# CLOCK FROM EACH END'S SOURCE
# Nothing fixes one end's clock source against the other's, so the training runs at sixteen phases of the
# two sources over one UI (31.25 ps apart at 2 Gb/s), each also trained with the forwarded clock 30 ps early
# and late.
SOURCE_STEPS = 16


def source_phases(ui_ps):
    if not isinstance(ui_ps, (int, float)) or not math.isfinite(ui_ps) or ui_ps <= 0:
        raise ModelError(f"a UI of {ui_ps!r} ps is not a positive number")
    return tuple(ui_ps * step / SOURCE_STEPS for step in range(SOURCE_STEPS))


def source_name(phase_ps, shift_ps):
    name = f"source_{phase_ps:g}".replace(".", "p")
    return name if shift_ps == 0 else f"{name}_{skew_name(shift_ps)}"


def source_figures(runs, ui_ps):
    """The trainings with each end's clock from its own clock source: each one's record, and the rows'
    figures, the worst over the phases, the trainings and the lanes of both ends.

    runs maps (phase, shift) to a training's figures for every phase of source_phases(ui_ps) and every shift
    of 0 and SKEW_TRAININGS_PS. The margin of the training at shift 0 is the one with +-30 ps after training,
    that of a shifted training the one at its trained instants. The rows are left out when any training
    met an assertion, so that they fail as not measured."""
    shifts = (0.0,) + SKEW_TRAININGS_PS
    wanted = {(phase, shift) for phase in source_phases(ui_ps) for shift in shifts}
    if set(runs) != wanted:
        raise ModelError(f"clock-source trainings at {sorted(runs)}, not at {sorted(wanted)}")
    figures, margins, failures, assertions = [], [], [], 0
    for phase in source_phases(ui_ps):
        for shift in shifts:
            run = runs[(phase, shift)]
            margin_name = "margin_mv" if shift == 0 else "margin_trained_mv"
            missing = [name for name in ("model_failures", margin_name, "rx_phase_code", "tx_phase_code",
                                         "model_assertions") if name not in run]
            if missing:
                raise ModelError(f"the clock-source training {source_name(phase, shift)} has no {', '.join(missing)}")
            prefix = source_name(phase, shift)
            figures += [(f"{prefix}_failures", run["model_failures"]), (f"{prefix}_margin_mv", run[margin_name]),
                        (f"{prefix}_rx_phase_code", run["rx_phase_code"]),
                        (f"{prefix}_tx_phase_code", run["tx_phase_code"]),
                        (f"{prefix}_assertions", run["model_assertions"])]
            margins.append(run[margin_name])
            failures.append(run["model_failures"])
            assertions += run["model_assertions"]
    figures.append(("source_assertions", assertions))
    if not assertions:
        figures += [("source_failures", max(failures)), ("source_margin_mv", min(margins))]
    return figures


# REPLAY

@dataclass(frozen=True)
class Aggressor:
    kind: str             # next (a neighbour at our end) or fext (one at the far end)
    order: int            # PRBS order of its bits
    seed: int
    launch_ps: float      # its bit n's edge after far bit n's launch


@dataclass
class Replay:
    labels: list          # far bits the lane compared, in order
    first: int            # index of the first of them in the far PRBS15 stream
    parity: int           # 1 when the odd slicer takes the even indices
    own_offset: int       # index of our own PRBS7 bit current at far bit 0's sampling instant
    near_seed: int
    far_seed: int
    balance: int
    tap: int
    trim_even: int = 32
    trim_odd: int = 32
    rx_phase: int = RX_PHASE_CODES // 2
    tx_phase: int = TX_PHASE_CODES // 2
    silent: bool = False  # far end idle: the replay gives the echo instead of the eye
    aggressors: tuple = ()


def write_replay(replay, path):
    labels = "".join(str(int(bit)) for bit in replay.labels)
    if len(labels) != len(replay.labels) or set(labels) - {"0", "1"}:
        raise ModelError("replay labels must be 0 and 1")
    if not 0 < replay.near_seed < 128 or not 0 < replay.far_seed < 32768:
        raise ModelError("replay seeds must be nonzero PRBS7 and PRBS15 states")
    if replay.parity not in (0, 1) or replay.first < 0:
        raise ModelError("replay parity must be 0 or 1 and its window must start at 0 or later")
    lines = []
    for aggressor in replay.aggressors:
        if aggressor.kind not in ("next", "fext") or aggressor.order not in (7, 15) \
                or not 0 < aggressor.seed < 2 ** aggressor.order or not math.isfinite(aggressor.launch_ps):
            raise ModelError(f"replay aggressor {aggressor} is not a NEXT or FEXT PRBS7 or PRBS15 neighbour")
        lines.append(f"{aggressor.kind} {aggressor.order} {aggressor.seed} {aggressor.launch_ps:.3f}\n")
    if len(lines) > 4:
        raise ModelError("the replay takes four aggressors at most")
    Path(path).write_text(
        f"near_seed {replay.near_seed} far_seed {replay.far_seed} own_offset {replay.own_offset} first {replay.first} "
        f"count {len(labels)} parity {replay.parity}\n"
        f"balance {replay.balance} tap {replay.tap} trim_even {replay.trim_even} trim_odd {replay.trim_odd} "
        f"rx_phase {replay.rx_phase} tx_phase {replay.tx_phase}\n"
        f"far {int(not replay.silent)} aggressors {len(lines)}\n" + "".join(lines) +
        f"labels {labels}\n")


def replay_eye(params_path, replay, folder, timeout=600):
    """The model's noiseless eye over exactly the lane's bits, worst of the even and odd slicer, in mV; with
    the far end silent, the largest input at either slicer instead, as the lane's echo."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = folder / "replay_bits.txt"
    write_replay(replay, bits)
    kind = "echo" if replay.silent else "eye"
    run = run_model("replay", folder, [MODEL / "link_model.sv", MODEL / "replay.sv"],
                    [f"params={Path(params_path).resolve()}", f"bits={bits.resolve()}"],
                    (f"model_{kind}_mv", f"model_{kind}_even_mv", f"model_{kind}_odd_mv", "replay_bits",
                     "model_assertions"), timeout)
    if run.figures["model_assertions"]:
        raise ModelError(f"the replay met {run.figures['model_assertions']:g} assertion failures")
    return run


def eye_error_pct(model_eye_mv, lane_eye_mv, what="eye"):
    """|model - lane| / lane in percent; a closed or missing lane eye (or echo) gives no figure."""
    for name, value in (("model", model_eye_mv), ("lane", lane_eye_mv)):
        if value is None or not math.isfinite(value):
            raise ModelError(f"the {name} {what} is not a number: {value!r}")
    if lane_eye_mv <= 0:
        raise ModelError(f"the lane {what} is {lane_eye_mv:g} mV, so the agreement has no reference")
    return abs(model_eye_mv - lane_eye_mv) / lane_eye_mv * 100


# COMMAND

def main():
    parser = argparse.ArgumentParser(description="noonecho model parameters and runs")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="both ends of training logic on the model, figures of end A")
    bench.add_argument("params", type=Path)
    bench.add_argument("--folder", type=Path, default=ROOT / "build" / "model")
    bench.add_argument("--trace", type=Path, help="codes of end A lane 0 against UI")
    bench.add_argument("--bathtub", type=Path, help="margin of end A lane 0 against the sampling instant")
    arguments = parser.parse_args()
    if arguments.command == "bench":
        run = run_bench(arguments.params, arguments.folder, arguments.trace, arguments.bathtub)
        for line in run.output.splitlines():
            if " = " in line or line.startswith("lane ") or line.startswith("The margin"):
                print(line)
        print(f"model_cpu_s = {run.cpu_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
