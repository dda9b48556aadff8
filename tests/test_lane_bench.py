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


# SHARED STAGES

def stage_corner(folder, netlist_text="x1 a b inv\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(".temp 25\n")
    (folder / "cells.spice").write_text(netlist_text)
    return lane.Corner("tt", 1.2, folder / "header.spice", folder / "cells.spice", folder, 2e9)


def test_stage_key_follows_contents_not_folders(tmp_path):
    first = stage_corner(tmp_path / "model", "* The cells of bench model\nx1 a b inv\n")
    second = stage_corner(tmp_path / "lane", "* The cells of bench lane\nx1 a b inv\n")
    assert lane.stage_key(first) == lane.stage_key(second)
    changed = stage_corner(tmp_path / "fault", "x1 b a inv\n")
    assert lane.stage_key(changed) != lane.stage_key(first)
    other = lane.Corner("ss", 1.14, first.header, first.netlist, first.folder, 2e9)
    assert lane.stage_key(other) != lane.stage_key(first)


def test_stage_key_missing_netlist_fails(tmp_path):
    corner_ = stage_corner(tmp_path / "model")
    corner_.netlist.unlink()
    with pytest.raises(lane.BenchError):
        lane.stage_key(corner_)


def test_second_bench_reads_the_first_ones_stages(tmp_path, monkeypatch, capsys):
    calls = []

    def block_stage(corner_):
        calls.append(corner_.folder.name)
        lane.say("blocks_cpu_minutes", 7.5)
        lane.say("far_main_mv", 167.8)
        return {"far": 167.8}

    def model_stage(corner_, blocks):
        folder = corner_.folder / "model"
        folder.mkdir()
        (folder / "params.txt").write_text("far 167.8\n")
        (folder / "trace.txt").write_text("0 1\n")
        lane.say("model_cpu_minutes", 0.9)
        lane.say("tap_code", -1)
        return lane.Trained({"tap": -1}, folder / "params.txt", {"tap_code": -1})

    monkeypatch.setattr(lane, "block_stage", block_stage)
    monkeypatch.setattr(lane, "model_stage", model_stage)
    cache = tmp_path / "stages"
    first = lane.shared_stages(stage_corner(tmp_path / "model"), cache)
    printed_first = capsys.readouterr().out
    second = lane.shared_stages(stage_corner(tmp_path / "lane"), cache)
    printed_second = capsys.readouterr().out

    assert calls == ["model"]
    assert first[0] == second[0] and first[1].codes == second[1].codes
    assert second[1].params_path == tmp_path / "lane" / "model" / "params.txt"
    assert (tmp_path / "lane" / "model" / "trace.txt").read_text() == "0 1\n"
    assert "blocks_cpu_minutes = 7.5" in printed_first and "blocks_cpu_minutes = 0" in printed_second
    assert "model_cpu_minutes = 0" in printed_second
    assert "far_main_mv = 167.8" in printed_second and "tap_code = -1" in printed_second

    # another circuit runs its own stages
    lane.shared_stages(stage_corner(tmp_path / "fault", "x1 b a inv\n"), cache)
    assert calls == ["model", "fault"]


def test_failed_stages_leave_nothing_to_read(tmp_path, monkeypatch):
    def broken(corner_):
        raise lane.BenchError("no far pulse")

    monkeypatch.setattr(lane, "block_stage", broken)
    cache = tmp_path / "stages"
    for name in ("model", "lane"):
        with pytest.raises(lane.BenchError):
            lane.shared_stages(stage_corner(tmp_path / name), cache)
    assert not list(cache.glob("*/stages.pickle"))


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
    run, tried = fake_runs([OP_LOG, OP_LOG, None])
    monkeypatch.setattr(lane, "run_ngspice", run)
    found = lane.run_lane_deck(corner(tmp_path), "lane", lambda solver: [lane.LANE_SOLVERS[solver]])
    assert tried == list(lane.LANE_SOLVERS) and found.log == "ok"
    assert "lane_solver = 2" in capsys.readouterr().out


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
