import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import clocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD, HOLD, START, READ = 1e-9, 4e-9, 12e-9, 2e-9
# the known edges cover 32 codes
KNOWN = 32


def known_edges():
    columns = np.loadtxt(CASES / "clock_edges_known.txt")
    launches, arrivals = columns[:, 0], columns[:, 1]
    return launches[launches >= 0], arrivals[arrivals >= 0]


# DELAYS AT EACH CODE

def test_known_delays_are_unwrapped_past_one_period():
    launches, arrivals = known_edges()
    delays = clocks.code_delays(launches, arrivals, START, HOLD, READ, PERIOD, KNOWN)
    assert delays[0] == pytest.approx(0.8e-9, abs=1e-13)
    assert delays[31] == pytest.approx(0.8e-9 + 31 * 15e-12, abs=1e-13)
    found = clocks.table(delays)
    assert found.range == pytest.approx(465e-12, abs=1e-13)
    assert found.step_max == pytest.approx(15e-12, abs=1e-14)
    assert found.step_min == pytest.approx(15e-12, abs=1e-14)


def test_edge_order_does_not_matter():
    launches, arrivals = known_edges()
    forward = clocks.code_delays(launches, arrivals, START, HOLD, READ, PERIOD, KNOWN)
    backward = clocks.code_delays(launches[::-1], arrivals[::-1], START, HOLD, READ, PERIOD, KNOWN)
    assert np.allclose(forward, backward)


def test_a_late_target_reads_as_a_longer_delay():
    launches, arrivals = known_edges()
    later = clocks.code_delays(launches, arrivals + 40e-12, START, HOLD, READ, PERIOD, KNOWN)
    earlier = clocks.code_delays(launches, arrivals, START, HOLD, READ, PERIOD, KNOWN)
    assert np.allclose(later - earlier, 40e-12)


def test_missing_code_fails():
    launches, arrivals = known_edges()
    window = START + 5 * HOLD + READ
    gap = arrivals[(arrivals < window) | (arrivals >= window + PERIOD)]
    with pytest.raises(clocks.ClockError):
        clocks.code_delays(launches, gap, START, HOLD, READ, PERIOD, KNOWN)


def test_empty_input_fails():
    with pytest.raises(clocks.ClockError):
        clocks.code_delays([], [], START, HOLD, READ, PERIOD)


# TABLES

def test_steps_pick_both_extremes_in_either_order():
    rising = clocks.table([0, 10e-12, 30e-12, 35e-12])
    assert rising.step_max == pytest.approx(20e-12)
    assert rising.step_min == pytest.approx(5e-12)
    falling = clocks.table([0, 5e-12, 25e-12, 35e-12])
    assert falling.step_max == pytest.approx(20e-12)
    assert falling.step_min == pytest.approx(5e-12)


def test_a_backward_step_shows_as_negative():
    found = clocks.table([0, 15e-12, 12e-12, 30e-12])
    assert found.step_min == pytest.approx(-3e-12)
    assert found.step_min < clocks.MIN_STEP


def test_garbled_table_fails():
    with pytest.raises(clocks.ClockError):
        clocks.table([0, float("nan"), 1e-12])
    with pytest.raises(clocks.ClockError):
        clocks.table([1e-12])


def test_unwrap_follows_a_descending_table():
    period = 1e-9
    wrapped = [(0.1e-9 - step * 20e-12) % period for step in range(10)]
    assert np.allclose(np.diff(clocks.unwrap(wrapped, period)), -20e-12)


# SKEW

def test_skew_sign_and_worst():
    ck = np.array([1e-9, 2e-9, 3e-9])
    assert clocks.worst_skew(ck, ck - np.array([2e-12, -7e-12, 3e-12])) == pytest.approx(-7e-12)
    assert clocks.worst_skew(ck, ck - np.array([9e-12, 1e-12, -3e-12])) == pytest.approx(9e-12)


def test_skew_without_ckb_fails():
    with pytest.raises(clocks.ClockError):
        clocks.worst_skew([1e-9], [])


def window_edges(offsets):
    """One ck edge in the read window of each code, at the given offsets into the window."""
    return np.array([START + code * HOLD + READ + offset for code, offset in enumerate(offsets)])


def test_edges_in_flight_at_a_code_change_are_not_read():
    inside = window_edges([0.3e-9] * clocks.CODES)
    wrap = START + clocks.CODES * HOLD + 0.45e-9
    ck = np.append(inside, wrap)
    ckb = np.append(inside + 8e-12, wrap + 26e-12)
    read = clocks.read_edges(ck, START, HOLD, READ, PERIOD)
    assert len(read) == clocks.CODES and wrap not in read
    assert clocks.worst_skew(read, ckb) == pytest.approx(-8e-12)
    assert clocks.worst_skew(ck, ckb) == pytest.approx(-26e-12)


def test_worst_window_skew_is_found_in_either_order():
    ck = window_edges([0.3e-9] * clocks.CODES)
    for worst_code in (3, 60):
        ckb = ck + np.where(np.arange(clocks.CODES) == worst_code, 12e-12, 5e-12)
        read = clocks.read_edges(ck[::-1], START, HOLD, READ, PERIOD)
        assert clocks.worst_skew(read, ckb) == pytest.approx(-12e-12)


def test_a_code_without_an_edge_in_its_window_fails():
    ck = np.delete(window_edges([0.3e-9] * clocks.CODES), 47)
    with pytest.raises(clocks.ClockError, match="code 47"):
        clocks.read_edges(ck, START, HOLD, READ, PERIOD)


def _pwl_level(line, time):
    points = [float(word) for word in line[line.index("pwl(") + 4:line.index(")")].split()]
    times, levels = points[0::2], points[1::2]
    return float(np.interp(time, times, levels))


def test_code_counter_visits_the_table_codes():
    hold = 4e-9
    lines = clocks.code_counter("phase", 1.2, 12e-9, hold)
    sources = [line for line in lines if line.startswith("v_phase")]
    assert len(sources) == clocks.CODE_BITS == 6
    for slot, code in enumerate(clocks.TABLE_CODES):
        time = 12e-9 + (slot + 0.5) * hold
        found = sum((_pwl_level(sources[bit], time) > 0.6) << bit for bit in range(clocks.CODE_BITS))
        assert found == code


def test_filled_tables_follow_a_smooth_delay():
    codes = np.array(clocks.TABLE_CODES)
    delays = 800e-12 + 13e-12 * codes + 0.02e-12 * codes ** 2
    full = clocks.filled(delays)
    every = np.arange(clocks.CODES)
    assert len(full) == 64
    assert full == pytest.approx(800e-12 + 13e-12 * every + 0.02e-12 * every ** 2, abs=1e-15)


# READ WINDOWS

def test_edges_either_side_of_a_window_are_still_read():
    # a stretched period puts one edge just before a window and the next just after it, as the rx
    # table met at 2.5 Gb/s
    ck = np.array([START + code * HOLD + READ + edge for code in range(clocks.CODES)
                   for edge in (-1e-12, PERIOD + 1e-12)])
    assert len(clocks.read_edges(ck, START, HOLD, READ, PERIOD)) == clocks.CODES
    launches = np.arange(0, START + (clocks.CODES + 1) * HOLD, PERIOD)
    delays = clocks.code_delays(launches, ck, START, HOLD, READ, PERIOD)
    assert np.allclose(delays % PERIOD, PERIOD - 1e-12) or np.allclose(delays % PERIOD, 1e-12)


def test_the_edge_nearest_the_centre_is_read():
    codes = clocks.CODES
    ck = np.concatenate([window_edges([0.45e-9] * codes), window_edges([0.45e-9 + PERIOD] * codes)])
    assert np.allclose(clocks.read_edges(ck, START, HOLD, READ, PERIOD), window_edges([0.45e-9] * codes))
    ck = np.concatenate([window_edges([0.95e-9] * codes), window_edges([0.95e-9 - PERIOD] * codes)])
    assert np.allclose(clocks.read_edges(ck, START, HOLD, READ, PERIOD), window_edges([0.95e-9] * codes))


# SIX-BIT CODES

def test_table_codes_span_the_six_bit_code():
    codes = clocks.TABLE_CODES
    assert clocks.CODES == 64
    assert codes[0] == 0 and codes[-1] == clocks.CODES - 1
    assert list(codes) == sorted(set(codes))
    assert 31 in codes and 32 in codes


def test_filled_tables_keep_the_step_at_the_top_carry():
    # a line whose top bit delivers 6 ps more than the lower bits' sum, 10 ps a code otherwise
    every = np.arange(clocks.CODES)
    truth = 500e-12 + 10e-12 * every + np.where(every >= 32, 6e-12, 0)
    full = clocks.filled(truth[list(clocks.TABLE_CODES)])
    assert full == pytest.approx(truth, abs=1e-15)
    found = clocks.table(full)
    assert found.step_max == pytest.approx(16e-12)
    assert found.step_min == pytest.approx(10e-12)


def test_filled_table_of_the_wrong_length_fails():
    with pytest.raises(clocks.ClockError):
        clocks.filled(np.zeros(len(clocks.TABLE_CODES) - 1))


def test_counter_sets_the_top_bit_only_from_code_32():
    hold = 4e-9
    sources = [line for line in clocks.code_counter("phase", 1.2, 12e-9, hold) if line.startswith("v_phase")]
    for slot, code in enumerate(clocks.TABLE_CODES):
        time = 12e-9 + (slot + 0.5) * hold
        assert (_pwl_level(sources[5], time) > 0.6) == (code >= 32)


# RX TABLE OVER ONE PERIOD

def test_wrap_step_counts_as_a_step():
    delays = 300e-12 + 15e-12 * np.arange(64)
    found = clocks.table(delays, PERIOD)
    assert found.range == pytest.approx(945e-12, abs=1e-15)
    assert found.step_max == pytest.approx(55e-12, abs=1e-15)
    assert found.step_min == pytest.approx(15e-12, abs=1e-15)
    assert clocks.table(delays).step_max == pytest.approx(15e-12, abs=1e-15)


def test_worst_step_is_found_inside_or_at_the_wrap():
    steps = np.full(63, 15.6e-12)
    steps[20] = 19e-12
    inner = clocks.table(np.concatenate(([0.0], np.cumsum(steps))), PERIOD)
    assert inner.step_max == pytest.approx(19e-12, abs=1e-15)
    assert inner.step_min == pytest.approx(PERIOD - steps.sum(), abs=1e-15)
    steps[20] = 5e-12
    wrap = clocks.table(np.concatenate(([0.0], np.cumsum(steps))), PERIOD)
    assert wrap.step_max == pytest.approx(PERIOD - steps.sum(), abs=1e-15)
    assert wrap.step_min == pytest.approx(5e-12, abs=1e-15)


def test_a_table_longer_than_the_period_shows_a_backward_wrap():
    delays = 18e-12 * np.arange(64)
    assert clocks.table(delays, PERIOD).step_min == pytest.approx(PERIOD - 63 * 18e-12, abs=1e-15)
    assert clocks.table(delays, PERIOD).step_min < 0


def test_table_with_a_bad_period_fails():
    with pytest.raises(clocks.ClockError):
        clocks.table(15e-12 * np.arange(64), 0.0)


def test_rx_table_codes_hold_each_quadrant():
    codes = np.array(clocks.RX_TABLE_CODES)
    for quadrant in range(4):
        inside = codes[(codes >= 16 * quadrant) & (codes < 16 * quadrant + 16)]
        assert inside[0] == 16 * quadrant and inside[-1] == 16 * quadrant + 15 and len(inside) >= 4


def test_quadrants_are_filled_on_their_own():
    # each quadrant its own cubic, with a 4 ps jump where the line's taps hand over
    every = np.arange(64)
    local = every % 16
    truth = 20e-12 + 15.6e-12 * every + 0.01e-12 * local ** 3 - 0.15e-12 * local ** 2 + 4e-12 * (every // 16)
    codes = list(clocks.RX_TABLE_CODES)
    full = clocks.filled(truth[codes], codes, clocks.RX_GROUPS)
    assert full == pytest.approx(truth, abs=1e-16)
    halves = clocks.filled(truth[list(clocks.TABLE_CODES)])
    assert np.max(np.abs(halves - truth)) > 0.5e-12


def test_quadrant_without_its_end_fails():
    codes = [code for code in clocks.RX_TABLE_CODES if code != 31]
    with pytest.raises(clocks.ClockError):
        clocks.filled(np.zeros(len(codes)), codes, clocks.RX_GROUPS)


# SETTLED LOOP

def _waves(levels, stop=20e-9):
    from noonecho.waves import Wave

    time = np.linspace(0, stop, 2001)
    return {name: Wave(time, level(time), name) for name, level in levels.items()}


def test_settled_state_is_the_mean_before_the_sweep():
    ripple = lambda time: 0.6 + 0.01 * np.sin(2 * np.pi * time / PERIOD)  # noqa: E731
    falling = lambda time: 1.2 - 0.03 * time * 1e9  # noqa: E731
    waves = _waves({"vcp": ripple, "vctrl": falling})
    state = clocks.settled_state(waves, ("vcp", "vctrl"), 15e-9, 5e-9)
    assert state["vcp"] == pytest.approx(0.6, abs=1e-4)
    assert state["vctrl"] == pytest.approx(1.2 - 0.03 * 12.5, abs=1e-4)


def test_settled_state_of_a_missing_node_fails():
    waves = _waves({"vcp": lambda time: 0 * time + 0.6})
    with pytest.raises(clocks.ClockError):
        clocks.settled_state(waves, ("vcp", "vctrl"), 15e-9, 5e-9)


def test_initial_conditions_name_every_loop_node():
    settled = {node: 0.5 + index / 100 for index, node in enumerate(clocks.SETTLED_NODES)}
    line = clocks.rx_initial_conditions("xslice.xrx.xclock", settled)
    assert line.startswith(".ic ")
    assert "v(xslice.xrx.xclock.vctrl)=0.51" in line
    assert line.count("v(xslice.xrx.xclock.") == len(clocks.SETTLED_NODES)
    del settled["vduty"]
    with pytest.raises(clocks.ClockError):
        clocks.rx_initial_conditions("xslice.xrx.xclock", settled)
