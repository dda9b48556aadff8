import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402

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

def far_table(path, rise, fall, second=None):
    time = np.arange(0, 4e-9, 1e-12)
    start = 1e-9 + 2 * UI
    pulse = np.interp(time, [start + rise - 50e-12, start + rise + 50e-12, start + fall - 50e-12,
                             start + fall + 50e-12], [0, 0.2, 0.2, 0], left=0, right=0)
    if second is not None:
        pulse += np.interp(time, [start + second - 20e-12, start + second, start + second + 20e-12], [0, 0.2, 0],
                           left=0, right=0)
    write_table(path / "far.txt", time, [pulse + 0.6, np.full_like(time, 0.6), np.zeros_like(time)])


@pytest.mark.parametrize("rise,fall", [(100e-12, 600e-12), (250e-12, 450e-12)])
def test_far_centre_midway_between_half_height(tmp_path, rise, fall):
    far_table(tmp_path, rise, fall)
    assert lane.far_centre(corner(tmp_path), tmp_path, 1e-9) == pytest.approx((rise + fall) / 2, abs=2e-12)


def test_far_centre_refuses_two_humps(tmp_path):
    far_table(tmp_path, 100e-12, 400e-12, second=900e-12)
    with pytest.raises(lane.BenchError):
        lane.far_centre(corner(tmp_path), tmp_path, 1e-9)
