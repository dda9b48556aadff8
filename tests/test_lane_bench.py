import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
from noonecho import prbs  # noqa: E402

UI = 500e-12
VDD = 1.2


def corner(folder):
    return lane.Corner("tt", VDD, folder / "header.spice", folder / "cells.spice", folder, 2e9)


def square(time, period, first_rise, edge=20e-12):
    """A clock of 0 and VDD with linear edges, low before first_rise and rising at first_rise + k period."""
    points = [(time[0], 0.0)]
    rise = first_rise
    while rise < time[-1] + period:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + period / 2 - edge / 2, VDD),
                   (rise + period / 2 + edge / 2, 0.0)]
        rise += period
    instants, levels = zip(*points)
    return np.interp(time, instants, levels)


def write_table(path, time, columns):
    rows = np.column_stack([time, *columns])
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# NGSPICE RUNS

def fake_ngspice(folder, script):
    path = folder / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path.parent


# A warning that ngspice writes to stderr in the middle of a printed line must not split it.
def test_run_keeps_printed_lines_whole(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, "printf 'tap_0_0 = 0.5 '\nprintf 'Warning: singular matrix\\n' >&2\n"
                                        "printf '0.6\\n'\n")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    run = lane.run_ngspice(corner(tmp_path), "deck", ["* deck"])
    assert lane.echoed(run.log, "tap_0_0") == [0.5, 0.6]
    assert "singular matrix" in run.log
    assert run.cpu_seconds >= 0


@pytest.mark.parametrize("script", ["exit 3\n", "echo 'Error: unknown subckt x'\n"])
def test_run_that_fails_raises(tmp_path, monkeypatch, script):
    bin_folder = fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    with pytest.raises(lane.BenchError, match="failed"):
        lane.run_ngspice(corner(tmp_path), "deck", ["* deck"])


# PRINTED VALUES

def test_echoed_reads_one_line():
    assert lane.echoed("x\ntap_3_1 = 0.6 0.59 0.61\ny", "tap_3_1") == [0.6, 0.59, 0.61]


@pytest.mark.parametrize("log", ["nothing here", "tap_3_1 = 1\ntap_3_1 = 2", "tap_3_1 = 0.6 abc"])
def test_echoed_refuses_missing_repeated_or_garbled(log):
    with pytest.raises(lane.BenchError):
        lane.echoed(log, "tap_3_1")


def test_tap_steps_sign_follows_data():
    # tap_data = 1 pulls sum_p down by 2 mV a code for codes above the middle
    lines = []
    for index in range(63):
        code = index - 31
        lines.append(f"tap_{index}_0 = {0.6 + 0.001 * code} 0.6 0.6")
        lines.append(f"tap_{index}_1 = {0.6 - 0.001 * code} 0.6 0.6")
    steps, vtt = lane.tap_steps("\n".join(lines))
    assert steps[31] == pytest.approx(0.0, abs=1e-12)
    assert steps[62] == pytest.approx(0.031, rel=1e-6)
    assert steps[0] == pytest.approx(-0.031, rel=1e-6)
    assert vtt == pytest.approx(0.6)


def test_tap_steps_missing_code_fails():
    with pytest.raises(lane.BenchError):
        lane.tap_steps("tap_0_0 = 0.6 0.6 0.6\n")


# TIMING

@pytest.mark.parametrize("clock_delay,tx_delay", [(288e-12, 61e-12), (995e-12, 5e-12), (3e-12, 497e-12)])
def test_delays_recovered_modulo_period(tmp_path, clock_delay, tx_delay):
    time = np.arange(0, 1e-9 + 32 * UI, 1e-12)
    fwd = square(time, 2 * UI, 1e-9)
    ck = square(time, 2 * UI, 1e-9 + clock_delay)
    ck0 = square(time, 4 * UI, 1e-9)
    pad = 0.3 + square(time, 2 * UI, 1e-9 + tx_delay) / 2
    supply = -0.01 + 0 * time
    write_table(tmp_path / "timing.txt", time, [fwd, ck, ck0, pad, supply, supply / 4])
    clock, tx = lane.delays(corner(tmp_path), tmp_path)
    assert clock == pytest.approx(clock_delay, abs=2e-12)
    assert (tx - tx_delay + UI / 2) % UI - UI / 2 == pytest.approx(0, abs=2e-12)


def test_timing_supplies_apart(tmp_path):
    time = np.arange(0, 1e-9 + 48 * UI, 1e-12)
    tx = np.where(time > 5e-9, -0.010, -0.002)
    clock = np.full_like(time, -0.001)
    zeros = np.zeros_like(time)
    write_table(tmp_path / "timing.txt", time, [zeros, zeros, zeros, zeros, tx, clock])
    power = lane.timing_supplies(corner(tmp_path), tmp_path)
    assert power["tx"] == pytest.approx(12.0, rel=1e-3)
    assert power["clock"] == pytest.approx(1.2, rel=1e-3)


def test_timing_supplies_refuse_a_supply_that_absorbs(tmp_path):
    time = np.arange(0, 1e-9 + 48 * UI, 1e-12)
    zeros = np.zeros_like(time)
    write_table(tmp_path / "timing.txt", time, [zeros, zeros, zeros, zeros, zeros + 0.01, zeros - 0.001])
    with pytest.raises(Exception):
        lane.timing_supplies(corner(tmp_path), tmp_path)


def test_delays_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        lane.delays(corner(tmp_path), tmp_path)


def test_tap_pins_sign_and_magnitude():
    assert lane.tap_pins(5) == (0, 5)
    assert lane.tap_pins(-7) == (1, 7)
    assert lane.tap_pins(0) == (0, 0)
    with pytest.raises(lane.BenchError):
        lane.tap_pins(32)


def test_plan_places_clock_on_centre_and_edges_between():
    plan = lane.plan_timing(corner(Path(".")), 288e-12, 61e-12, 530e-12)
    assert (plan.clock_first_rise + 288e-12 - plan.sample) % (2 * UI) == pytest.approx(0, abs=1e-15)
    edge = (plan.tx_first_rise + 61e-12 - plan.sample) % UI
    assert edge == pytest.approx(UI / 2, abs=1e-15)


# FAR BITS AT THE SAMPLING INSTANTS

def test_far_bits_follow_the_plan():
    plan = lane.Plan(far_launch=4e-9, sample=4.53e-9, clock_first_rise=0, tx_first_rise=0)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    instants = plan.sample + np.array([0, 1, 2, 5]) * UI + 20e-12
    assert list(lane.far_bits_at(plan, corner(Path(".")), instants, bits)) == [0, 1, 1, 0]


def test_far_bits_outside_the_stream_fail():
    plan = lane.Plan(far_launch=4e-9, sample=4.53e-9, clock_first_rise=0, tx_first_rise=0)
    with pytest.raises(lane.BenchError):
        lane.far_bits_at(plan, corner(Path(".")), np.array([plan.sample - UI]), np.array([0, 1]))


# FAR PULSE CENTRE

def far_table(path, rise, fall, second=None, pad=None):
    time = np.arange(0, 4e-9, 1e-12)
    start = 1e-9 + 2 * UI
    pulse = np.interp(time, [start + rise - 50e-12, start + rise + 50e-12, start + fall - 50e-12,
                             start + fall + 50e-12], [0, 0.2, 0.2, 0], left=0, right=0)
    if second is not None:
        pulse += np.interp(time, [start + second - 20e-12, start + second, start + second + 20e-12], [0, 0.2, 0],
                           left=0, right=0)
    # the far pad: a 20 ps ramp from 0.3 to 0.9 V centred `pad` after the pulse's launch, back a UI later
    far_pad = np.zeros_like(time) if pad is None else np.interp(
        time, [start + pad - 10e-12, start + pad + 10e-12, start + UI + pad - 10e-12, start + UI + pad + 10e-12],
        [0.3, 0.9, 0.9, 0.3])
    write_table(path / "far.txt", time, [pulse + 0.6, np.full_like(time, 0.6), np.zeros_like(time), far_pad])


@pytest.mark.parametrize("pad", [6e-12, 21e-12])
def test_far_pad_delay(tmp_path, pad):
    far_table(tmp_path, 100e-12, 600e-12, pad=pad)
    assert lane.far_pad_delay(corner(tmp_path), tmp_path, 1e-9) == pytest.approx(pad, abs=0.5e-12)


def test_far_pad_delay_needs_an_edge(tmp_path):
    far_table(tmp_path, 100e-12, 600e-12)
    with pytest.raises(lane.BenchError):
        lane.far_pad_delay(corner(tmp_path), tmp_path, 1e-9)


@pytest.mark.parametrize("rise,fall", [(100e-12, 600e-12), (250e-12, 450e-12)])
def test_far_centre_midway_between_half_height(tmp_path, rise, fall):
    far_table(tmp_path, rise, fall)
    assert lane.far_centre(corner(tmp_path), tmp_path, 1e-9) == pytest.approx((rise + fall) / 2, abs=2e-12)


def test_far_centre_refuses_two_humps(tmp_path):
    far_table(tmp_path, 100e-12, 400e-12, second=900e-12)
    with pytest.raises(lane.BenchError):
        lane.far_centre(corner(tmp_path), tmp_path, 1e-9)


# TAP SWEEP

def test_tap_sweep_sources_give_every_code_and_level():
    """The B-source expressions, evaluated as ngspice would, give tap_pins' bits and the signed level."""
    import math

    lines = lane.tap_sweep_sources(1.2)
    expressions = {line.split()[0]: line.split(" v = ", 1)[1] for line in lines if line.startswith("b_")}
    for index in range(2 * (2 * lane.TAP_MAX + 1)):
        scope = {"floor": math.floor, "abs": abs, "u": lambda x: 1.0 if x > 0 else 0.0, "v": lambda node: index}
        values = {name: eval(text.replace("v(tap_index)", "v('tap_index')"), scope) for name, text in expressions.items()}
        tap, data = index // 2 - lane.TAP_MAX, index % 2
        sign, magnitude = lane.tap_pins(tap)
        bits = [round(values[f"b_tap{bit}"] / 1.2) for bit in range(5)]
        assert sum(bit << place for place, bit in enumerate(bits)) == magnitude
        assert round(values["b_tap_data"] / 1.2) == data ^ sign
        assert round(values["b_tap_data_b"] / 1.2) == 1 - (data ^ sign)


def test_tap_deck_echoes_every_setting_once():
    text = "\n".join(lane.tap_deck(corner(Path("."))))
    assert "dc v_tap_index 0 125 1" in text
    for code in (0, 31, 62):
        for data in (0, 1):
            assert text.count(f"echo tap_{code}_{data} = ") == 1


# LANE SOLVERS

def fake_runs(logs):
    """An ngspice stand-in whose n-th run writes logs[n] and fails, or succeeds where logs[n] is None."""
    tried = []

    def run(corner_, name, lines):
        log = logs[len(tried)]
        tried.append(lines[0])
        folder = corner_.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(log or "ok\n")
        if log:
            raise lane.BenchError("ngspice run lane failed")
        return lane.Run(folder, "ok", 1.0)

    return run, tried


OP_LOG = "Error: Transient op failed, timestep too small\n"


def test_lane_deck_tries_the_next_solver_when_klu_misses_the_operating_point(tmp_path, monkeypatch, capsys):
    run, tried = fake_runs([OP_LOG, OP_LOG, OP_LOG, None])
    monkeypatch.setattr(lane, "run_ngspice", run)
    found = lane.run_lane_deck(corner(tmp_path), "lane", lambda solver: [lane.LANE_SOLVERS[solver]])
    assert tried == list(lane.LANE_SOLVERS) and found.log == "ok"
    assert "lane_solver = 3" in capsys.readouterr().out


@pytest.mark.parametrize("log", ["Error: no such vector v(pad)\n", OP_LOG])
def test_lane_deck_stops_on_other_errors_and_after_the_last_solver(tmp_path, monkeypatch, log):
    run, tried = fake_runs([log] * len(lane.LANE_SOLVERS))
    monkeypatch.setattr(lane, "run_ngspice", run)
    with pytest.raises(lane.BenchError):
        lane.run_lane_deck(corner(tmp_path), "lane", lambda solver: [lane.LANE_SOLVERS[solver]])
    assert len(tried) == (1 if "vector" in log else len(lane.LANE_SOLVERS))


def test_lane_deck_options_follow_the_solver():
    corner_ = corner(Path("."))
    plan = lane.plan_timing(corner_)
    codes = {"pu": 12, "pd": 11, "balance": 6, "tap": -1, "trim_even": 31, "trim_odd": 31, "rx_phase": 11,
             "tx_phase": 14}
    words = [0x1234, 0x5678]
    for solver, options in enumerate(lane.LANE_SOLVERS):
        text = "\n".join(lane.lane_deck(corner_, plan, codes, words, [0, 1] * 40, False, 80, solver)[0])
        assert f".options {options}" in text
        assert (".options klu\n" in text) == ("klu" in options)
        # only the last try sets ngspice's transient from zero, before the run
        assert ("\noptran " in text) == (solver == len(lane.LANE_SOLVERS) - 1)
        if solver == len(lane.LANE_SOLVERS) - 1:
            assert text.index("\noptran 1 1 1 1n 2u 0\n") < text.index("\nrun\n")


# CODE WIDTHS

def test_echo_codes_span_every_width():
    assert lane.echo_codes(32) == (0, 4, 8, 12, 16, 20, 24, 28, 31)
    assert lane.echo_codes(128) == (0, 16, 32, 48, 64, 80, 96, 112, 127)
    assert lane.ECHO_CODES == lane.echo_codes(2 ** lane.BALANCE_BITS)


@pytest.mark.parametrize("phase_bits, balance_bits", [(5, 5), (6, 7)])
def test_lane_deck_pins_follow_the_widths(monkeypatch, phase_bits, balance_bits):
    for name, bits in (("RX_PHASE_BITS", phase_bits), ("TX_PHASE_BITS", phase_bits), ("BALANCE_BITS", balance_bits)):
        monkeypatch.setattr(lane, name, bits)
    corner_ = corner(Path("."))
    codes = {"pu": 12, "pd": 11, "balance": 2 ** balance_bits - 1, "tap": -1, "trim_even": 31, "trim_odd": 31,
             "rx_phase": 2 ** phase_bits - 1, "tx_phase": 14}
    text = "\n".join(lane.lane_deck(corner_, lane.plan_timing(corner_), codes, [0x1234], [0, 1] * 40, False, 80)[0])
    pins = text.split("xslice ", 1)[1].split(" slice\n", 1)[0]
    for name, bits in (("balance", balance_bits), ("rx_phase", phase_bits), ("tx_phase", phase_bits)):
        assert f" {name}{bits - 1} " in pins and f" {name}{bits} " not in pins
        assert f"v_{name}{bits - 1} " in text and f"v_{name}{bits} " not in text
    assert f"v_balance{balance_bits - 1} src_balance{balance_bits - 1} 0 1.2" in text
    hybrid = "\n".join(lane.hybrid(corner_, 2 ** balance_bits - 1))
    assert f"balance{balance_bits - 1} idle rep" in hybrid
    with pytest.raises(lane.BenchError):
        lane.hybrid(corner_, 2 ** balance_bits)


def echo_table(folder, amplitude, start=1e-9):
    """Our pad rising at start, and a one-UI echo pulse of the given height at the slicer input."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, start + 8e-9, 5e-12)
    pad = np.interp(time, [start - 20e-12, start + 20e-12, start + UI - 20e-12, start + UI + 20e-12], [0.3, 0.9, 0.9, 0.3])
    pulse = amplitude * np.interp(time, [start, start + 100e-12, start + UI, start + UI + 100e-12], [0, 1, 1, 0])
    write_table(folder / "echo.txt", time, [0.6 + pulse, np.full_like(time, 0.6), pad])


def test_echo_tables_interpolate_across_seven_bits(tmp_path):
    codes = lane.echo_codes(128)
    folders = {}
    for code in codes:
        folders[code] = tmp_path / f"echo_{code}"
        echo_table(folders[code], 0.001 * (code - 64))
    filled, levels, cursors = lane.echo_pulses(corner(tmp_path), folders, 1e-9, count=128)
    assert filled.shape[0] == len(levels) == len(cursors) == 128
    # r0 sits half a UI after our edge, on the pulse's top
    assert cursors[100][lane.ECHO_PRE] == pytest.approx(0.036, abs=1e-6)
    assert cursors[5][lane.ECHO_PRE] == pytest.approx(-0.059, abs=1e-6)
    with pytest.raises(lane.BenchError):
        lane.echo_pulses(corner(tmp_path), {code: folders[code] for code in codes[:-1]}, 1e-9, count=128)


# TAP TIMING AND TRANSIENT

def tap_timing(folder, lag, period=UI, isolated=True):
    """Our pad and tap_data carrying one PRBS7 stream, tap_data lag later, tap_data_b its complement."""
    time = np.arange(0, 30e-9, 2e-12)
    bits = prbs.prbs_bits(7, 60, 0x7F) if isolated else np.arange(60) % 2

    def nrz(first, low, high, edge):
        points_t, points_v = [0.0], [low + (high - low) * bits[0]]
        for index in range(1, len(bits)):
            at = first + index * period
            points_t += [at - edge / 2, at + edge / 2]
            points_v += [low + (high - low) * bits[index - 1], low + (high - low) * bits[index]]
        return np.interp(time, points_t, points_v)

    tap = nrz(1e-9 + lag, 0.0, VDD, 70e-12)
    write_table(folder / "tap_timing.txt", time, [nrz(1e-9, 0.3, 0.9, 40e-12), tap, VDD - tap])


@pytest.mark.parametrize("lag", [UI + 160e-12, UI - 80e-12])
def test_tap_lag_read_from_the_timing_deck(tmp_path, lag):
    tap_timing(tmp_path, lag)
    assert lane.tap_lag(corner(tmp_path), tmp_path) == pytest.approx(lag, abs=1e-12)


def test_tap_lag_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        lane.tap_lag(corner(tmp_path), tmp_path)


def test_tap_edge_shapes_want_an_edge_alone(tmp_path):
    tap_timing(tmp_path, UI + 100e-12)
    shapes = lane.tap_edge_shapes(corner(tmp_path), tmp_path)
    times, rising, rising_b = shapes["rising"]
    assert rising[0] == pytest.approx(0.0) and rising[-1] == pytest.approx(VDD)
    assert rising_b[0] == pytest.approx(VDD) and rising_b[-1] == pytest.approx(0.0)
    assert np.interp(0.0, times, rising) == pytest.approx(VDD / 2, abs=0.01)
    assert shapes["falling"][1][0] == pytest.approx(VDD) and shapes["falling"][1][-1] == pytest.approx(0.0)
    tap_timing(tmp_path, UI + 100e-12, isolated=False)
    with pytest.raises(lane.BenchError, match="clear"):
        lane.tap_edge_shapes(corner(tmp_path), tmp_path)


def test_tap_wave_deck_replays_both_edges_at_its_magnitude():
    times = np.array([-150e-12, 0.0, 350e-12])
    shapes = {"rising": (times, np.array([0.0, 0.6, 1.2]), np.array([1.2, 0.6, 0.0])),
              "falling": (times, np.array([1.2, 0.6, 0.0]), np.array([0.0, 0.6, 1.2]))}
    text = "\n".join(lane.tap_wave_deck(corner(Path(".")), 5, shapes))
    assert "v_tap_data port_tap_data 0 pwl(0.00000e+00 0 1.35000e-09 0 1.50000e-09 0.6 1.85000e-09 1.2 " \
           "3.35000e-09 1.2 3.50000e-09 0.6 3.85000e-09 0)" in text
    assert "v_tap_data_b port_tap_data_b 0 pwl(0.00000e+00 1.2 " in text
    assert "v_tap0 src_tap0 0 1.2" in text and "v_tap1 src_tap1 0 0" in text and "v_tap2 src_tap2 0 1.2" in text
    assert "wrdata tap_wave.txt" in text


def tap_wave_table(folder, stop=6e-9):
    """The slicer input at 10 mV, stepping -120 mV after the rise with a 50 ps time constant and back after the fall."""
    time = np.arange(0, stop, 2e-12)
    after_rise = np.clip(time - lane.TAP_RISE, 0, None)
    after_fall = np.clip(time - lane.TAP_FALL, 0, None)
    differential = 0.010 - 0.120 * (1 - np.exp(-after_rise / 50e-12)) + 0.120 * (1 - np.exp(-after_fall / 50e-12))
    write_table(folder / "tap_wave.txt", time, [0.6 + differential, np.full_like(time, 0.6), np.zeros_like(time)])


def test_tap_waves_from_the_level_before_each_edge(tmp_path):
    tap_wave_table(tmp_path)
    found = lane.tap_waves(tmp_path)
    grid = np.arange(lane.TAP_WAVE_START, lane.TAP_WAVE_STOP + lane.GRID / 2, lane.GRID)
    at_100 = int(np.argmin(np.abs(grid - 100e-12)))
    assert found["rising"][0] == 0.0 and found["falling"][0] == 0.0
    assert found["rising"][at_100] == pytest.approx(-0.120 * (1 - np.exp(-2)), abs=1e-4)
    assert found["falling"][at_100] == pytest.approx(0.120 * (1 - np.exp(-2)), abs=1e-4)
    assert found["rising"][-1] == pytest.approx(-0.120, abs=1e-6)


def test_tap_waves_refuse_a_short_or_missing_run(tmp_path):
    tap_wave_table(tmp_path, stop=4.5e-9)
    with pytest.raises(lane.BenchError, match="settled"):
        lane.tap_waves(tmp_path)
    with pytest.raises(Exception):
        lane.tap_waves(tmp_path / "none")


# REPLAY WINDOWS

def test_window_of_takes_every_bit_once_and_the_parity():
    plan = lane.Plan(far_launch=4e-9, sample=4.35e-9, clock_first_rise=0, tx_first_rise=0)
    even = plan.sample + UI * np.arange(10, 30, 2) + 3e-12
    odd = plan.sample + UI * np.arange(11, 31, 2) - 4e-12
    indices, parity = lane.window_of(plan, corner(Path(".")), even, odd)
    assert list(indices) == list(range(10, 30)) and parity == 0
    assert lane.window_of(plan, corner(Path(".")), odd, even)[1] == 1
    with pytest.raises(lane.BenchError):
        lane.window_of(plan, corner(Path(".")), even[:-2], odd)
    with pytest.raises(lane.BenchError):
        lane.window_of(plan, corner(Path(".")), even, [])


def test_bench_aggressors_are_the_lane_decks_neighbours():
    aggressors = lane.bench_aggressors(corner(Path(".")))
    assert [(a.kind, a.order, a.seed) for a in aggressors] == [("next", 7, 0x11), ("next", 7, 0x5B),
                                                              ("fext", 15, 0x2D77), ("fext", 15, 0x0F0F)]
    assert all(a.launch_ps == pytest.approx(UI / 3 * 1e12) for a in aggressors)
    text = "\n".join(lane.neighbours(corner(Path(".")), 8, 4e-9))
    assert f"{4e-9 + UI / 3 + UI - lane.EDGE / 2:.5e}" in text or f"{4e-9 + UI / 3 + 2 * UI - lane.EDGE / 2:.5e}" in text


# LOCKS

def test_held_lock_lets_one_holder_in_at_a_time(tmp_path):
    import threading
    import common

    order = []
    inside = threading.Event()

    def second():
        inside.wait()
        with common.held_lock(tmp_path / "kept"):
            order.append("second")

    thread = threading.Thread(target=second)
    thread.start()
    with common.held_lock(tmp_path / "kept") as folder:
        inside.set()
        thread.join(0.3)
        order.append("first")
        assert folder == tmp_path / "kept" and (folder / "lock").is_file()
    thread.join(5)
    assert order == ["first", "second"]


def test_lane_deck_writes_tap_data_apart(tmp_path):
    corner_ = corner(Path("."))
    codes = {"pu": 12, "pd": 11, "balance": 6, "tap": -1, "trim_even": 31, "trim_odd": 31, "rx_phase": 11,
             "tx_phase": 14}
    text = "\n".join(lane.lane_deck(corner_, lane.plan_timing(corner_), codes, [0x1234], [0, 1] * 40, False, 80)[0])
    assert "wrdata lane_tap.txt v(xslice.tap_data_rx)" in text
    assert "tap_data" not in text.split("wrdata lane.txt", 1)[1].split("\n", 1)[0]
    with pytest.raises(Exception):
        lane.lane_tap_data(tmp_path)
    time = np.arange(0, 2e-9, 1e-12)
    write_table(tmp_path / "lane_tap.txt", time, [square(time, 2 * UI, 0.3e-9)])
    assert lane.lane_tap_data(tmp_path).at([0.6e-9])[0] == pytest.approx(VDD)


def test_phase_tables_take_every_code():
    from types import SimpleNamespace

    for count in (32, 64):
        steps = np.linspace(0, 420e-12, count)
        clock = SimpleNamespace(t_s=SimpleNamespace(delays=lane.TT_CLOCK_DELAY - 200e-12 + steps),
                                t_e=SimpleNamespace(delays=lane.TT_TX_DELAY - 150e-12 + steps))
        sample, edge = lane.phase_tables(corner(Path(".")), clock)
        assert len(sample) == len(edge) == count
        assert np.all(np.diff(sample) > 0)
        assert sample[count // 2] - lane.TT_FAR_CENTRE == pytest.approx(steps[count // 2] - 200e-12)


def test_timing_deck_follows_the_widths(monkeypatch):
    import common

    for name, value in (("RX_PHASE_BITS", 6), ("TX_PHASE_BITS", 6), ("BALANCE_BITS", 7), ("RX_PHASE_CODE", 32),
                        ("TX_PHASE_CODE", 32), ("BALANCE_MID", 64)):
        monkeypatch.setattr(common, name, value)
    text = "\n".join(common.timing_deck(corner(Path("."))))
    assert "v_rx_phase5 src_rx_phase5 0 1.2" in text and "v_tx_phase5 src_tx_phase5 0 1.2" in text
    assert "v_balance6 src_balance6 0 1.2" in text and "v_balance7 " not in text
    assert " tx_phase5 pad_tx rep tap_data tap_data_b " in text
    assert "wrdata tap_timing.txt v(pad_tx) v(tap_data) v(tap_data_b)" in text
