from dataclasses import dataclass

import numpy as np

from noonecho.prbs import WORD_BITS, prbs_bits

BALANCE_CODES = 32
TAP_MAX = 31
TRIM_CODES = 64
TRIM_MID = 32
SETTLE_UPDATES = 32


# TAP CODE

# t >= 0 drives tap_sign = 0, t < 0 drives tap_sign = 1, and the magnitude is |t|. What each
# setting does at the slicer is taken from the measured c[t], never from this mapping.
def tap_pins(t: int) -> tuple[int, int]:
    if not -TAP_MAX <= t <= TAP_MAX:
        raise ValueError(f"tap code {t} is outside -{TAP_MAX} .. {TAP_MAX}")
    return int(t < 0), abs(t)


# ECHO ADAPTATION

@dataclass(frozen=True)
class Adaptation:
    balance: int                 # once settled, the rounded mean of the last 32 updates
    tap: int
    tap_sign: int
    tap_magnitude: int
    converged: bool
    failure: str | None
    converged_ui: int | None
    updates: int
    trace: np.ndarray            # rows of (ui, balance, tap) after every update, first row the start
    residual_cursors: np.ndarray  # r[m] at the final codes, volts at the slicer


# Residual at the slicer with the far end silent, d = +1 for a one:
#
#     y_k = sum_m h_echo[b][m] d_(k-m) - c[t] d_(k-1) + offset
#
# so c[t] is what the tap removes for a previous one. From a DAC bench at code t,
# c[t] = (v(tap_data = 0) - v(tap_data = 1)) / 2 with v = sum_p - sum_n, whatever its sign.
#
# Sign-sign LMS on the decision s_k = sign(y_k), summed over a word:
#
#     b <- b - sign(dh0/db) sign(sum s_k d_k)
#     t <- t + sign(dc/dt)  sign(sum s_k d_(k-1))
#
# Both slopes come from the supplied tables (end to end), so neither the balance network's
# nor the DAC's polarity is assumed.
def adapt_echo(h_echo, dac_step, balance: int, tap: int, data=None, offset: float = 0.0,
               max_updates: int = 2048) -> Adaptation:
    h_echo = np.asarray(h_echo, dtype=float)
    dac_step = np.asarray(dac_step, dtype=float)
    _check_tables(h_echo, dac_step)
    if not 0 <= balance < BALANCE_CODES:
        raise ValueError(f"start balance {balance} is outside 0 .. {BALANCE_CODES - 1}")
    tap_pins(tap)
    if max_updates < SETTLE_UPDATES:
        raise ValueError(f"max_updates must be at least {SETTLE_UPDATES}")

    # slopes
    balance_slope = np.sign(h_echo[-1, 0] - h_echo[0, 0])
    tap_slope = np.sign(dac_step[-1] - dac_step[0])
    if balance_slope == 0:
        raise ValueError("the current-bit cursor does not change with the balance code")
    if tap_slope == 0:
        raise ValueError("the tap DAC step does not change with the tap code")

    # data, one column per cursor: history[k, m] = d_(k-m)
    cursors = h_echo.shape[1]
    span = max(cursors, 2)
    d = _signed_data(data, max_updates * WORD_BITS + span - 1)
    history = np.lib.stride_tricks.sliding_window_view(d, span)[:, ::-1]

    trace = [(0, balance, tap)]
    failure = None
    converged_ui = None
    for update in range(1, max_updates + 1):
        rows = history[(update - 1) * WORD_BITS:update * WORD_BITS]
        y = rows[:, :cursors] @ h_echo[balance] - dac_step[tap + TAP_MAX] * rows[:, 1] + offset
        decision = np.where(y > 0, 1.0, -1.0)

        balance -= int(balance_slope * np.sign(decision @ rows[:, 0]))
        tap += int(tap_slope * np.sign(decision @ rows[:, 1]))
        balance = min(max(balance, 0), BALANCE_CODES - 1)
        tap = min(max(tap, -TAP_MAX), TAP_MAX)
        trace.append((update * WORD_BITS, balance, tap))

        # Settled when every code of the last 32 updates lies within one LSB of their middle
        # code. Sign-sign dither on PRBS7 normally visits three neighbouring codes, so the codes
        # kept are the rounded mean of the window rather than wherever the dither stopped.
        if update >= SETTLE_UPDATES:
            window = np.array(trace[-SETTLE_UPDATES:])
            if np.ptp(window[:, 1]) <= 2 and np.ptp(window[:, 2]) <= 2:
                at_rail = (np.any(window[:, 1] == 0) or np.any(window[:, 1] == BALANCE_CODES - 1)
                           or np.any(np.abs(window[:, 2]) == TAP_MAX))
                if at_rail:
                    failure = "echo range"
                else:
                    converged_ui = update * WORD_BITS
                    balance, tap = (int(code) for code in (window[:, 1:].sum(axis=0) + 16) // 32)
                break
    else:
        failure = "echo time-out"

    residual = h_echo[balance].copy()
    if cursors < 2:
        residual = np.append(residual, 0.0)
    residual[1] -= dac_step[tap + TAP_MAX]
    sign, magnitude = tap_pins(tap)
    return Adaptation(balance=balance, tap=tap, tap_sign=sign, tap_magnitude=magnitude,
                      converged=failure is None, failure=failure, converged_ui=converged_ui,
                      updates=len(trace) - 1, trace=np.array(trace), residual_cursors=residual)


def _check_tables(h_echo: np.ndarray, dac_step: np.ndarray) -> None:
    if h_echo.ndim != 2 or h_echo.shape[0] != BALANCE_CODES or h_echo.shape[1] < 1:
        raise ValueError(f"h_echo must be {BALANCE_CODES} balance codes by cursors 0 .. M, "
                         f"got shape {h_echo.shape}")
    if dac_step.shape != (2 * TAP_MAX + 1,):
        raise ValueError(f"dac_step must hold c[t] for t = -{TAP_MAX} .. {TAP_MAX}, "
                         f"got shape {dac_step.shape}")
    if not (np.all(np.isfinite(h_echo)) and np.all(np.isfinite(dac_step))):
        raise ValueError("h_echo and dac_step must be finite")


# The PRBS7 repeats as long as needed. Given data is used once, never wrapped.
def _signed_data(data, length: int) -> np.ndarray:
    if data is None:
        bits = np.resize(prbs_bits(7, 127), length)
        return 2.0 * bits - 1.0
    d = np.asarray(data, dtype=float)
    if d.ndim != 1 or not np.all(np.abs(d) == 1):
        raise ValueError("data must be a sequence of +1 and -1")
    if len(d) < length:
        raise ValueError(f"data holds {len(d)} bits, the update limit needs {length}")
    return d[:length]


# OFFSET TRIM

@dataclass(frozen=True)
class Trim:
    code: int
    offset_mv: float
    failure: str | None


# The slicer threshold is a line in the trim code, offset_mv at code 32 and step_mv a code.
# A zero beyond 0 .. 63 has no flip between the end code and its neighbour, so it fails.
def trim_code(offset_mv: float, step_mv: float) -> Trim:
    if step_mv == 0 or not (np.isfinite(offset_mv) and np.isfinite(step_mv)):
        raise ValueError(f"bad trim line: offset {offset_mv} mV, step {step_mv} mV")
    ideal = TRIM_MID - offset_mv / step_mv
    code = int(min(max(np.floor(ideal + 0.5), 0), TRIM_CODES - 1))
    failure = None if 0 <= ideal <= TRIM_CODES - 1 else "trim range"
    return Trim(code=code, offset_mv=offset_mv + step_mv * (code - TRIM_MID), failure=failure)
