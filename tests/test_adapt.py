from pathlib import Path

import numpy as np
import pytest

from noonecho import adapt

CASES = Path(__file__).parent / "cases"
TAPS = np.arange(-31, 32)
CODES = np.arange(32)
UI_LIMIT = 20000


def linear_cursors(h0_at_zero=0.05, h0_slope=-0.004, h1_at_zero=0.03, h1_slope=0.0005):
    h = np.zeros((32, 6))
    h[:, 0] = h0_at_zero + h0_slope * CODES
    h[:, 1] = h1_at_zero + h1_slope * CODES
    h[:, 2:] = [0.004, -0.002, 0.001, 0.0005]
    return h


def zero_forcing(h, c):
    # Balance where the current-bit cursor crosses zero, then the tap that cancels the
    # first post-cursor there, both by linear interpolation of the tables
    h0 = h[:, 0]
    order = np.argsort(h0)
    balance = np.interp(0.0, h0[order], CODES[order])
    h1 = np.interp(balance, CODES, h[:, 1])
    order = np.argsort(c)
    tap = np.interp(h1, c[order], TAPS[order])
    return balance, tap


def assert_converged_near(result, balance, tap):
    assert result.failure is None
    assert result.converged
    assert result.converged_ui <= UI_LIMIT
    assert abs(result.balance - balance) <= 1
    assert abs(result.tap - tap) <= 1


# ZERO-FORCING SOLUTION

@pytest.mark.parametrize("start_balance", [0, 15, 31])
@pytest.mark.parametrize("start_tap", [-31, 0, 31])
def test_linear_tables(start_balance, start_tap):
    h, c = linear_cursors(), 0.002 * TAPS
    balance, tap = zero_forcing(h, c)
    assert balance == pytest.approx(12.5)
    assert tap == pytest.approx(18.125)
    result = adapt.adapt_echo(h, c, start_balance, start_tap)
    assert_converged_near(result, balance, tap)


@pytest.mark.parametrize("start_balance", [0, 15, 31])
@pytest.mark.parametrize("start_tap", [-31, 0, 31])
def test_opposite_dac_sign(start_balance, start_tap):
    h, c = linear_cursors(), -0.002 * TAPS
    result = adapt.adapt_echo(h, c, start_balance, start_tap)
    assert_converged_near(result, 12.5, -18.125)
    assert result.tap_sign == 1


@pytest.mark.parametrize("start_balance", [0, 31])
def test_rising_balance_cursor(start_balance):
    h = linear_cursors(h0_at_zero=-0.06, h0_slope=0.004)
    result = adapt.adapt_echo(h, 0.002 * TAPS, start_balance, 0)
    assert_converged_near(result, 15.0, 18.75)


@pytest.mark.parametrize("start_balance", [0, 15, 31])
@pytest.mark.parametrize("start_tap", [-31, 0, 31])
def test_measured_style_tables(start_balance, start_tap):
    h = np.loadtxt(CASES / "adapt_echo_cursors.txt")
    c = np.loadtxt(CASES / "adapt_dac_step.txt")
    balance, tap = zero_forcing(h, c)
    assert 17 < balance < 19 and 15 < tap < 17
    result = adapt.adapt_echo(h, c, start_balance, start_tap)
    assert_converged_near(result, balance, tap)


def test_with_offset_and_given_data():
    rng = np.random.default_rng(3)
    data = rng.choice([-1.0, 1.0], 2048 * 16 + 8)
    h, c = linear_cursors(), 0.002 * TAPS
    result = adapt.adapt_echo(h, c, 0, -31, data=data, offset=0.004)
    assert_converged_near(result, 12.5, 18.125)


# RESULT CONTENTS

def test_trace_and_residual():
    h, c = linear_cursors(), 0.002 * TAPS
    result = adapt.adapt_echo(h, c, 31, -31)
    assert result.trace[0].tolist() == [0, 31, -31]
    assert np.all(np.diff(result.trace[:, 0]) == 16)
    assert np.all(np.abs(np.diff(result.trace[:, 1:], axis=0)) <= 1)
    assert result.trace[-1, 0] == result.converged_ui == 16 * result.updates

    expected = h[result.balance].copy()
    expected[1] -= c[result.tap + 31]
    assert result.residual_cursors == pytest.approx(expected)
    assert abs(result.residual_cursors[0]) <= 0.004
    assert abs(result.residual_cursors[1]) <= 0.004


def test_tap_pins():
    assert adapt.tap_pins(17) == (0, 17)
    assert adapt.tap_pins(-5) == (1, 5)
    assert adapt.tap_pins(0) == (0, 0)
    with pytest.raises(ValueError):
        adapt.tap_pins(32)


# FAILURES

def test_tap_beyond_dac_is_echo_range():
    h = linear_cursors(h1_at_zero=0.08, h1_slope=0.0)
    result = adapt.adapt_echo(h, 0.002 * TAPS, 15, 0)
    assert result.failure == "echo range"
    assert not result.converged
    assert result.tap == 31
    assert result.converged_ui is None


def test_balance_beyond_range_is_echo_range():
    h = linear_cursors(h0_at_zero=0.05, h0_slope=-0.001)
    result = adapt.adapt_echo(h, 0.002 * TAPS, 15, 0)
    assert result.failure == "echo range"
    assert result.balance == 31


def test_update_limit():
    result = adapt.adapt_echo(linear_cursors(), 0.002 * TAPS, 31, -31, max_updates=40)
    assert result.failure == "echo time-out"
    assert result.updates == 40
    assert not result.converged


@pytest.mark.parametrize("h, c", [
    (np.zeros((31, 6)), 0.002 * TAPS),
    (linear_cursors(), 0.002 * TAPS[1:]),
    (np.full((32, 6), 0.01), 0.002 * TAPS),
    (linear_cursors(), np.zeros(63)),
    (linear_cursors(), np.full(63, np.nan)),
])
def test_bad_tables(h, c):
    with pytest.raises(ValueError):
        adapt.adapt_echo(h, c, 15, 0)


def test_bad_start_and_data():
    h, c = linear_cursors(), 0.002 * TAPS
    with pytest.raises(ValueError):
        adapt.adapt_echo(h, c, 32, 0)
    with pytest.raises(ValueError):
        adapt.adapt_echo(h, c, 15, -32)
    with pytest.raises(ValueError):
        adapt.adapt_echo(h, c, 15, 0, data=np.ones(100))
    with pytest.raises(ValueError):
        adapt.adapt_echo(h, c, 15, 0, data=np.zeros(2048 * 16 + 8))


# OFFSET TRIM

@pytest.mark.parametrize("offset_mv, step_mv, code, residual", [
    (10.0, 1.0, 22, 0.0),
    (10.0, -1.0, 42, 0.0),
    (-10.4, 1.0, 42, -0.4),
    (10.4, 1.1, 23, 0.5),
    (0.3, 0.9, 32, 0.3),
])
def test_trim_code(offset_mv, step_mv, code, residual):
    trim = adapt.trim_code(offset_mv, step_mv)
    assert trim.failure is None
    assert trim.code == code
    assert trim.offset_mv == pytest.approx(residual, abs=1e-9)


@pytest.mark.parametrize("offset_mv, step_mv, code", [
    (40.0, 1.0, 0),
    (-40.0, 1.0, 63),
    (40.0, -1.0, 63),
    (32.5, 1.0, 0),
])
def test_trim_range(offset_mv, step_mv, code):
    trim = adapt.trim_code(offset_mv, step_mv)
    assert trim.failure == "trim range"
    assert trim.code == code


def test_trim_ends_are_in_range():
    assert adapt.trim_code(32.0, 1.0).failure is None
    assert adapt.trim_code(32.0, 1.0).code == 0
    assert adapt.trim_code(-31.0, 1.0).code == 63


def test_trim_bad_line():
    with pytest.raises(ValueError):
        adapt.trim_code(5.0, 0.0)
    with pytest.raises(ValueError):
        adapt.trim_code(float("nan"), 1.0)
