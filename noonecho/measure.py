from dataclasses import dataclass
from typing import Sequence

import numpy as np

from noonecho.prbs import WORD_BITS
from noonecho.waves import Wave, WaveformError, crossings


class MeasurementError(ValueError):
    pass


class AlignmentError(MeasurementError):
    pass


# DECISIONS

# Edge instants of a clock at vdd/2, shifted by delay and kept inside [start, stop]. The
# window defaults to the span of the clock, so edges whose shifted instant runs past the
# end of the simulation are dropped.
def clock_instants(clock: Wave, vdd: float, edge: str = "rising", delay: float = 0.0,
                   start: float | None = None, stop: float | None = None) -> np.ndarray:
    if edge not in ("rising", "falling"):
        raise MeasurementError(f"edge must be rising or falling, not {edge!r}")
    start = clock.start if start is None else start
    stop = clock.stop if stop is None else stop
    instants = crossings(clock, vdd / 2, edge) + delay
    instants = instants[(instants >= start) & (instants <= stop)]
    if not len(instants):
        raise MeasurementError(f"{clock.name}: no {edge} edge in {start:.6g} .. {stop:.6g} s")
    return instants


# A logic level within margin * vdd of vdd/2 means the sample fell on a transition, which
# is refused rather than guessed.
def sample_logic(wave: Wave, instants, vdd: float, margin: float = 0.1) -> np.ndarray:
    values = wave.at(instants)
    close = np.abs(values - vdd / 2) < margin * vdd
    if np.any(close):
        first = int(np.flatnonzero(close)[0])
        raise MeasurementError(
            f"{wave.name}: {values[first]:.3f} V at {instants[first]:.6g} s is within "
            f"{margin * vdd * 1e3:.0f} mV of the threshold")
    return (values > vdd / 2).astype(np.uint8)


def decisions_at_clock(data: Wave, clock: Wave, vdd: float, delay: float = 0.0,
                       start: float | None = None, stop: float | None = None,
                       margin: float = 0.1) -> np.ndarray:
    start = data.start if start is None else start
    stop = data.stop if stop is None else stop
    instants = clock_instants(clock, vdd, "rising", delay, start, stop)
    return sample_logic(data, instants, vdd, margin)


# Every word is sampled on the chosen edge of the word clock, and rx_word0 is the oldest bit.
def stream_from_words(words: Sequence[Wave], word_clock: Wave, vdd: float,
                      edge: str = "rising", delay: float = 0.0,
                      start: float | None = None, stop: float | None = None,
                      margin: float = 0.1) -> np.ndarray:
    if len(words) != WORD_BITS:
        raise MeasurementError(f"expected {WORD_BITS} word bits, got {len(words)}")
    start = max(word.start for word in words) if start is None else start
    stop = min(word.stop for word in words) if stop is None else stop
    instants = clock_instants(word_clock, vdd, edge, delay, start, stop)
    table = np.stack([sample_logic(word, instants, vdd, margin) for word in words], axis=1)
    return table.reshape(-1)


# ALIGNMENT AND BIT COMPARISON

@dataclass(frozen=True)
class Comparison:
    lag: int
    errors: int
    compared: int
    first: int
    correlation: float
    error_positions: np.ndarray


# received[i] is compared with sent[i - lag]. Each lag is scored by the magnitude of its
# correlation times the square root of its overlap, which is how far the match stands out of
# chance, so a side peak on a short overlap does not outweigh a clean match on a long one. An
# inverted stream still aligns and then counts every bit as an error. Polarity is never
# flipped.
def compare_streams(received, sent, min_lag: int, max_lag: int, skip: int = 0,
                    min_overlap: int = 100, min_correlation: float = 0.5,
                    max_side_ratio: float = 0.5) -> Comparison:
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if min_lag > max_lag:
        raise AlignmentError(f"empty lag window {min_lag} .. {max_lag}")
    if skip < 0:
        raise AlignmentError("skip must not be negative")

    # correlation and significance per lag
    scores, weights = {}, {}
    for lag in range(min_lag, max_lag + 1):
        first, last = _overlap(len(received), len(sent), lag, skip)
        if last - first < min_overlap:
            continue
        products = _signed(received[first:last]) * _signed(sent[first - lag:last - lag])
        scores[lag] = float(products.mean())
        weights[lag] = abs(scores[lag]) * np.sqrt(last - first)
    if not scores:
        raise AlignmentError(
            f"no lag in {min_lag} .. {max_lag} overlaps {min_overlap} bits "
            f"({len(received)} received, {len(sent)} sent, {skip} skipped)")

    # exactly one best lag
    ranked = sorted(scores, key=lambda lag: weights[lag], reverse=True)
    best = ranked[0]
    if abs(scores[best]) < min_correlation:
        raise AlignmentError(f"no lag matches: best |correlation| {abs(scores[best]):.2f} at lag {best}")
    if len(ranked) > 1 and weights[ranked[1]] > max_side_ratio * weights[best]:
        raise AlignmentError(
            f"ambiguous alignment: lag {best} ({scores[best]:+.2f}) and lag {ranked[1]} "
            f"({scores[ranked[1]]:+.2f})")

    # errors over the overlap
    first, last = _overlap(len(received), len(sent), best, skip)
    wrong = np.flatnonzero(received[first:last] != sent[first - best:last - best]) + first
    return Comparison(lag=best, errors=len(wrong), compared=last - first, first=first,
                      correlation=scores[best], error_positions=wrong)


def _overlap(received_length: int, sent_length: int, lag: int, skip: int) -> tuple[int, int]:
    first = max(skip, lag)
    last = min(received_length, sent_length + lag)
    return first, max(first, last)


def _signed(bits: np.ndarray) -> np.ndarray:
    return 2.0 * bits - 1.0


def _bits(bits, label: str) -> np.ndarray:
    bits = np.asarray(bits)
    if bits.ndim != 1 or not bits.size:
        raise MeasurementError(f"{label} bits must be a non-empty one-dimensional sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError(f"{label} bits must be 0 or 1")
    return bits.astype(np.int8)


# EYE HEIGHT

@dataclass(frozen=True)
class Eye:
    combined: float
    even: float
    odd: float
    worst: float


# far_bits are the far end's sent bits already aligned to the instants. A closed eye comes
# out negative and is reported as it is.
def eye_height(differential: Wave, even_instants, even_far_bits,
               odd_instants, odd_far_bits) -> Eye:
    even_values = _sampled(differential, even_instants, even_far_bits, "even")
    odd_values = _sampled(differential, odd_instants, odd_far_bits, "odd")
    even = _opening(*even_values)
    odd = _opening(*odd_values)
    combined = _opening(np.concatenate((even_values[0], odd_values[0])),
                        np.concatenate((even_values[1], odd_values[1])))
    return Eye(combined=combined, even=even, odd=odd, worst=min(even, odd))


def _sampled(differential: Wave, instants, far_bits, slicer: str):
    instants = np.asarray(instants, dtype=float)
    far_bits = _bits(far_bits, f"{slicer} far")
    if instants.shape != far_bits.shape:
        raise MeasurementError(f"{slicer}: {len(instants)} instants but {len(far_bits)} far bits")
    values = differential.at(instants)
    ones, zeros = values[far_bits == 1], values[far_bits == 0]
    if not len(ones) or not len(zeros):
        raise MeasurementError(f"{slicer}: the far bits need both ones and zeros")
    return ones, zeros


def _opening(ones: np.ndarray, zeros: np.ndarray) -> float:
    return float(ones.min() - zeros.max())


# Eye height against a shift of every sampling instant, and the centre of the span of shifts around
# the best one where the eye is open to at least half its best. The sampling offset is then minus that centre: positive
# when the instants lie after the eye's centre.
@dataclass(frozen=True)
class EyeScan:
    shifts: np.ndarray
    heights: np.ndarray
    centre: float


def eye_scan(differential: Wave, even_instants, even_far_bits, odd_instants, odd_far_bits,
             shifts) -> EyeScan:
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or len(shifts) < 3 or np.any(np.diff(shifts) <= 0):
        raise MeasurementError("the eye scan needs three or more rising shifts")
    heights = np.array([eye_height(differential, np.asarray(even_instants) + shift, even_far_bits,
                                   np.asarray(odd_instants) + shift, odd_far_bits).worst for shift in shifts])
    best = heights.max()
    if best <= 0:
        raise MeasurementError("the eye is closed at every shift")
    # the span of shifts around the best one where the eye stays open to half its best
    peak = int(np.argmax(heights))
    low, high = peak, peak
    while low > 0 and heights[low - 1] >= best / 2:
        low -= 1
    while high < len(heights) - 1 and heights[high + 1] >= best / 2:
        high += 1
    if low == 0 or high == len(shifts) - 1:
        raise MeasurementError("the open span reaches the end of the scan")
    centre = float((shifts[low] + shifts[high]) / 2)
    return EyeScan(shifts=shifts, heights=heights, centre=centre)


# Least time from one of our pad edges to the next sampling instant of either slicer.
def edge_clearance(edges, instants) -> float:
    edges = np.sort(np.asarray(edges, dtype=float))
    instants = np.sort(np.asarray(instants, dtype=float))
    if not edges.size or not instants.size:
        raise MeasurementError("edge clearance needs edges and sampling instants")
    following = np.searchsorted(instants, edges, side="right")
    inside = following < len(instants)
    if not inside.any():
        raise MeasurementError("no sampling instant follows any edge")
    return float(np.min(instants[following[inside]] - edges[inside]))


@dataclass(frozen=True)
class Clearance:
    rising: float
    falling: float
    worst: float


def edge_clearance_both(wave: Wave, level: float, instants, start: float | None = None) -> Clearance:
    """Each direction's edges of wave to the next sampling instant, and the worse of the two."""
    found = []
    for direction in ("rising", "falling"):
        edges = crossings(wave, level, direction)
        if start is not None:
            edges = edges[edges > start]
        if not len(edges):
            raise MeasurementError(f"{wave.name or 'waveform'}: no {direction} edge")
        found.append(edge_clearance(edges, instants))
    return Clearance(found[0], found[1], min(found))


def edge_lag(reference: Wave, follower: Wave, reference_level: float, follower_level: float, start: float,
             stop: float, ui: float, earliest: float, latest: float) -> float:
    """Time from an edge of reference to the edge of follower that carries the same bit, mean of all.

    Both carry the same bits, so the follower's bit is found by the best agreement of the two streams over
    lags from earliest to latest, which tells a lag of whole UIs apart; each edge is then paired with the
    follower's edge of the same direction nearest that lag."""
    if not start < stop or not earliest < latest or ui <= 0:
        raise MeasurementError("edge lag needs a window, a range of lags and a positive UI")
    step = ui / 50
    grid = np.arange(start, stop, step)
    if len(grid) < 100 or grid[0] < reference.start or grid[-1] + latest > follower.stop or \
            grid[0] + earliest < follower.start:
        raise MeasurementError("edge lag: the window and lags reach outside the waveforms")
    ones = reference.at(grid) > reference_level
    shifts = np.arange(int(np.floor(earliest / step)), int(np.ceil(latest / step)) + 1)
    agreement = np.array([np.mean(ones == (follower.at(grid + shift * step) > follower_level)) for shift in shifts])
    best = int(np.argmax(agreement))
    if agreement[best] < 0.9:
        raise MeasurementError(f"edge lag: the two streams agree in {agreement[best]:.0%} at best, so they do "
                               "not carry the same bits")
    coarse = shifts[best] * step
    lags = []
    for direction in ("rising", "falling"):
        own = crossings(reference, reference_level, direction)
        own = own[(own >= start) & (own <= stop)]
        other = crossings(follower, follower_level, direction)
        for edge in own:
            if len(other):
                nearest = other[np.argmin(np.abs(other - edge - coarse))]
                if abs(nearest - edge - coarse) < ui / 3:
                    lags.append(nearest - edge)
    if len(lags) < 4:
        raise MeasurementError(f"edge lag: {len(lags)} edges paired, four or more needed")
    return float(np.mean(lags))


def mean_instant(instants, origin: float, ui: float) -> float:
    """Mean place of the instants within their UI from origin, folded about the first one's place."""
    instants = np.asarray(instants, dtype=float)
    if not instants.size or not np.all(np.isfinite(instants)) or ui <= 0:
        raise MeasurementError("a mean instant needs finite instants and a positive UI")
    places = (instants - origin) % ui
    reference = places[0]
    return float(reference + np.mean((places - reference + ui / 2) % ui - ui / 2))


def sampling_offset(sample: float, centre: float, ui: float) -> float:
    """Sampling instant against an eye's centre, folded into -ui/2 .. ui/2."""
    for name, value in (("sampling instant", sample), ("centre", centre), ("UI", ui)):
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"the {name} is not a number: {value!r}")
    if ui <= 0:
        raise MeasurementError("the UI must be positive")
    return float((sample - centre + ui / 2) % ui - ui / 2)


def edge_delay(wave: Wave, edge: float, low: float, high: float, before: float, after: float) -> float:
    """Time from an edge at `edge` to wave's first crossing of (low + high) / 2 from low towards high,
    looked for from edge - before to edge + after; negative when the crossing comes first."""
    for name, value in (("edge", edge), ("low level", low), ("high level", high), ("window before", before),
                        ("window after", after)):
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"the {name} is not a number: {value!r}")
    if low == high or before < 0 or after <= 0:
        raise MeasurementError("an edge delay needs two different levels and a window after the edge")
    found = crossings(wave, (low + high) / 2, "rising" if high > low else "falling")
    found = found[(found >= edge - before) & (found <= edge + after)]
    if not len(found):
        raise MeasurementError(f"{wave.name or 'waveform'}: no crossing of its mid level near {edge:.4e} s")
    return float(found[0] - edge)


# ECHO

@dataclass(frozen=True)
class Echo:
    even: float
    odd: float
    worst: float


# Peak of |sum_p - sum_n| with the far end silent. Nothing is removed first, so any static
# offset of the summing node counts as echo.
def echo_peak(differential: Wave, even_instants, odd_instants) -> Echo:
    peaks = []
    for slicer, instants in (("even", even_instants), ("odd", odd_instants)):
        instants = np.asarray(instants, dtype=float)
        if not instants.size:
            raise MeasurementError(f"{slicer}: no sampling instants")
        peaks.append(float(np.max(np.abs(differential.at(instants)))))
    return Echo(even=peaks[0], odd=peaks[1], worst=max(peaks))


# ENERGY

def window_mean(wave: Wave, start: float, stop: float) -> float:
    if not start < stop:
        raise MeasurementError(f"empty window {start:.6g} .. {stop:.6g} s")
    if start < wave.start or stop > wave.stop:
        raise MeasurementError(
            f"{wave.name}: window {start:.6g} .. {stop:.6g} s is outside the data "
            f"{wave.start:.6g} .. {wave.stop:.6g} s")
    inside = wave.time[(wave.time > start) & (wave.time < stop)]
    time = np.concatenate(([start], inside, [stop]))
    value = wave.at(time)
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (stop - start))


# ngspice gives a voltage source's current as flowing from its + node through the source,
# so a supply that delivers power reads negative. A mean that comes out as absorbed power
# means the wrong current was given, and is refused.
def supply_power(source_current: Wave, vdd: float, start: float, stop: float) -> float:
    power = -vdd * window_mean(source_current, start, stop)
    if power <= 0:
        raise MeasurementError(
            f"{source_current.name}: the supply absorbs {-power * 1e3:.3f} mW; expected an ngspice "
            f"source current, negative while delivering")
    return power


def energy_per_bit(source_current: Wave, vdd: float, start: float, stop: float,
                   bit_rate: float) -> float:
    if bit_rate <= 0:
        raise MeasurementError("bit rate must be positive")
    return supply_power(source_current, vdd, start, stop) / bit_rate * 1e12


# CURSORS

@dataclass(frozen=True)
class Cursors:
    offsets: np.ndarray
    values: np.ndarray
    main: float
    isi_signed: float
    isi_absolute: float
    dc_level: float
    dc_error: float | None

    def cursor(self, k: int) -> float:
        index = np.flatnonzero(self.offsets == k)
        if not index.size:
            raise MeasurementError(f"cursor {k} was not sampled")
        return float(self.values[index[0]])


# Cursor k is the pulse sampled at t0 + k * ui, less the baseline. The DC check compares
# main plus signed ISI with the settled level of a step of the same amplitude.
def pulse_cursors(pulse: Wave, t0: float, ui: float, post: int, pre: int = 2,
                  baseline: float = 0.0, step_level: float | None = None) -> Cursors:
    if ui <= 0 or post < 1 or pre < 0:
        raise MeasurementError(f"bad cursor grid: ui {ui}, pre {pre}, post {post}")
    offsets = np.arange(-pre, post + 1)
    try:
        values = pulse.at(t0 + offsets * ui) - baseline
    except WaveformError as error:
        raise MeasurementError(f"cursor instants outside the pulse: {error}") from None
    main = float(values[pre])
    isi = np.delete(values, pre)
    dc_level = main + float(isi.sum())
    return Cursors(offsets=offsets, values=values, main=main, isi_signed=float(isi.sum()),
                   isi_absolute=float(np.abs(isi).sum()), dc_level=dc_level,
                   dc_error=None if step_level is None else dc_level - step_level)


# CODE TABLES

# Rows simulated at a few codes, filled in at every code by a cubic through the four nearest
# simulated codes (a line where fewer than four are given). Used where each code costs a
# transient, such as the echo pulse at each balance code.
def interpolate_codes(codes, rows, targets) -> np.ndarray:
    codes = np.asarray(codes, dtype=float)
    rows = np.asarray(rows, dtype=float)
    if codes.ndim != 1 or len(codes) < 2 or rows.shape[0] != len(codes):
        raise MeasurementError(f"need two or more codes, one row each: {codes.shape} codes, {rows.shape} rows")
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError("simulated codes must rise")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError("a simulated row is not finite")
    targets = np.asarray(targets, dtype=float)
    if targets.min() < codes[0] or targets.max() > codes[-1]:
        raise MeasurementError(f"codes {targets.min():g} to {targets.max():g} lie outside the simulated "
                               f"{codes[0]:g} to {codes[-1]:g}")
    order = min(3, len(codes) - 1)
    result = []
    for target in targets:
        nearest = np.sort(np.argsort(np.abs(codes - target), kind="stable")[:order + 1])
        span = codes[nearest]
        weights = [np.prod([(target - span[other]) / (span[index] - span[other])
                            for other in range(len(span)) if other != index]) for index in range(len(span))]
        result.append(np.tensordot(weights, rows[nearest], axes=1))
    return np.array(result)
