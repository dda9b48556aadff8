from pathlib import Path

import numpy as np
import pytest

from noonecho import measure, prbs, waves
from noonecho.measure import AlignmentError, MeasurementError
from noonecho.waves import Wave, WaveformError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
UI = 500e-12
EDGE = 40e-12


def logic_wave(bits, period, first_change, vdd=VDD, edge=EDGE, name="logic"):
    # Level bits[i] holds from first_change + i * period, reached through a linear edge
    time, value = [0.0], [vdd * bits[0]]
    for i in range(1, len(bits)):
        change = first_change + i * period
        time += [change - edge / 2, change + edge / 2]
        value += [vdd * bits[i - 1], vdd * bits[i]]
    time.append(first_change + (len(bits) + 1) * period)
    value.append(vdd * bits[-1])
    return Wave(np.array(time), np.array(value), name)


def clock_wave(period, first_rise, cycles, vdd=VDD, edge=EDGE, name="clock"):
    levels = [0]
    for _ in range(cycles):
        levels += [1, 0]
    return logic_wave(levels, period / 2, first_rise - period / 2, vdd, edge, name)


# WRDATA

def test_read_pairs():
    data = waves.read_wrdata(CASES / "measure_wrdata_pairs.txt", ["v(a)", "v(b)", "i(vdd)"])
    assert data["v(a)"].time.tolist() == pytest.approx([0, 1e-10, 2e-10, 3e-10, 4e-10])
    assert data["v(b)"].value.tolist() == pytest.approx([1.2, 1.2, 0.6, 0.0, 0.0])
    assert data["i(vdd)"].value[2] == pytest.approx(-2e-3)


def test_read_pairs_with_names():
    data = waves.read_wrdata(CASES / "measure_wrdata_pairs_named.txt", ["v(a)", "i(vdd)"])
    assert data["i(vdd)"].value.tolist() == pytest.approx([-1e-3, -1.5e-3, -2e-3, -1.5e-3, -1e-3])
    with pytest.raises(WaveformError, match="header"):
        waves.read_wrdata(CASES / "measure_wrdata_pairs_named.txt", ["i(vdd)", "v(a)"])


def test_read_single_scale():
    data = waves.read_wrdata(CASES / "measure_wrdata_single.txt", ["v(a)", "v(b)"], single_scale=True)
    assert data["v(a)"].value.tolist() == pytest.approx([0.0, 0.3, 0.6, 0.9, 1.2])
    assert data["v(b)"].at([2.5e-10])[0] == pytest.approx(0.3)
    with pytest.raises(WaveformError):
        waves.read_wrdata(CASES / "measure_wrdata_single.txt", ["v(a)", "v(b)"])


def test_read_wrong_layout():
    with pytest.raises(WaveformError, match="columns"):
        waves.read_wrdata(CASES / "measure_wrdata_pairs.txt", ["v(a)", "v(b)"])
    with pytest.raises(WaveformError, match="columns"):
        waves.read_wrdata(CASES / "measure_wrdata_pairs.txt", ["v(a)", "v(b)"], single_scale=True)


@pytest.mark.parametrize("case, message", [
    ("empty", "empty"),
    ("ragged", "columns"),
    ("text", "not a number"),
    ("nan", "NaN"),
    ("backwards", "not increasing"),
    ("scales", "scale column"),
    ("missing", "no such file"),
])
def test_read_garbled(case, message):
    with pytest.raises(WaveformError, match=message):
        waves.read_wrdata(CASES / f"measure_wrdata_{case}.txt", ["v(a)", "v(b)"])


# WAVE

def test_interpolation():
    wave = Wave([0.0, 1e-9, 2e-9], [0.0, 1.0, -1.0])
    assert wave.at([0.25e-9, 1.5e-9]).tolist() == pytest.approx([0.25, 0.0])
    with pytest.raises(WaveformError, match="outside"):
        wave.at([2.1e-9])
    with pytest.raises(WaveformError, match="outside"):
        wave.at([-1e-12])


def test_wave_refuses_bad_axis():
    with pytest.raises(WaveformError):
        Wave([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(WaveformError):
        Wave([0.0, 1.0], [0.0, np.nan])
    with pytest.raises(WaveformError):
        Wave([0.0], [0.0])


def test_crossings():
    wave = Wave([0, 1, 2, 3, 4, 5], [0.0, 1.0, 1.0, 0.0, 0.5, 1.0])
    assert waves.crossings(wave, 0.25, "rising").tolist() == pytest.approx([0.25, 3.5])
    assert waves.crossings(wave, 0.25, "falling").tolist() == pytest.approx([2.75])
    assert waves.crossings(wave, 0.25, "both").tolist() == pytest.approx([0.25, 2.75, 3.5])


def test_crossing_touch_counted_once():
    wave = Wave([0, 1, 2, 3], [0.0, 0.5, 0.5, 1.0])
    assert waves.crossings(wave, 0.5, "rising").tolist() == pytest.approx([1.0])
    assert len(waves.crossings(wave, 0.5, "falling")) == 0


# DECISIONS

def test_decisions_at_rising_edges():
    bits = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1]
    # data changes 0.25 ns before each rising edge at 1 ns + k ns
    data = logic_wave(bits, 1e-9, 0.75e-9)
    clock = clock_wave(1e-9, 1e-9, 10)
    decided = measure.decisions_at_clock(data, clock, VDD, delay=50e-12)
    assert decided.tolist() == bits


def test_decisions_refuse_sample_on_edge():
    data = logic_wave([0, 1, 0, 1, 0, 1], 1e-9, 0.75e-9)
    clock = clock_wave(1e-9, 1e-9, 6)
    with pytest.raises(MeasurementError, match="threshold"):
        measure.decisions_at_clock(data, clock, VDD, delay=-0.25e-9)


def test_decisions_use_rising_not_falling():
    # Data changes at every falling edge, so the falling edge would see each change
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    data = logic_wave(bits, 1e-9, 0.5e-9)
    clock = clock_wave(1e-9, 1e-9, 8)
    assert measure.decisions_at_clock(data, clock, VDD, delay=0.2e-9).tolist() == bits[:8]
    with pytest.raises(MeasurementError):
        measure.decisions_at_clock(data, clock, VDD, delay=-0.5e-9)


def word_waves(words, period, first_change):
    table = np.array([prbs.words_to_bits([word]) for word in words])
    return [logic_wave(table[:, i].tolist(), period, first_change, name=f"rx_word{i}")
            for i in range(16)]


@pytest.mark.parametrize("edge, first_rise", [("rising", 8e-9), ("falling", 4e-9)])
def test_stream_from_words(edge, first_rise):
    words = [0x0001, 0x8000, 0x1234, 0xFFFE, 0x00F0]
    # Words change at 12, 20, 28 ns, mid-way between the edges that sample them
    rx_words = word_waves(words, 8e-9, 4e-9)
    word_clock = clock_wave(8e-9, first_rise, 6)
    stream = measure.stream_from_words(rx_words, word_clock, VDD, edge=edge, delay=0.1e-9)
    expected = prbs.words_to_bits(words)
    assert stream[:len(expected)].tolist() == expected.tolist()
    assert stream[0] == 1 and stream[31] == 1


def test_stream_from_words_needs_sixteen():
    rx_words = word_waves([1, 2, 3], 8e-9, 4e-9)
    with pytest.raises(MeasurementError):
        measure.stream_from_words(rx_words[:15], clock_wave(8e-9, 8e-9, 3), VDD)


# ALIGNMENT

SENT = prbs.prbs_bits(7, 400, seed=0x2B)


def test_compare_lag_zero_with_errors():
    received = SENT.copy()
    for position in (60, 61, 250, 399):
        received[position] ^= 1
    result = measure.compare_streams(received, SENT, -20, 20)
    assert result.lag == 0
    assert result.errors == 4
    assert result.compared == 400
    assert result.error_positions.tolist() == [60, 61, 250, 399]


def test_compare_lag_37_skips_start():
    rng = np.random.default_rng(7)
    received = np.concatenate((rng.integers(0, 2, 37), SENT[:300])).astype(np.uint8)
    received[37 + 100] ^= 1
    received[45] ^= 1
    result = measure.compare_streams(received, SENT, 0, 60, skip=50)
    assert result.lag == 37
    assert result.first == 50
    assert result.compared == 337 - 50
    assert result.errors == 1
    assert result.error_positions.tolist() == [137]


def test_compare_negative_lag():
    received = SENT[25:325]
    result = measure.compare_streams(received, SENT, -60, 60)
    assert result.lag == -25
    assert result.errors == 0
    assert result.compared == 300


def test_compare_inverted_counts_every_bit():
    received = 1 - SENT[:300]
    result = measure.compare_streams(received, SENT, -10, 10)
    assert result.lag == 0
    assert result.errors == result.compared == 300
    assert result.correlation == pytest.approx(-1.0)


def test_compare_too_short():
    with pytest.raises(AlignmentError, match="overlaps"):
        measure.compare_streams(SENT[:90], SENT, -10, 10, min_overlap=100)
    with pytest.raises(AlignmentError, match="overlaps"):
        measure.compare_streams(SENT[:150], SENT, 0, 10, skip=60, min_overlap=100)


def test_compare_ambiguous_period():
    # PRBS7 repeats every 127 bits, so lags -10 and 117 fit equally well
    periodic = np.tile(prbs.prbs_bits(7, 127), 4)
    received = periodic[10:410]
    with pytest.raises(AlignmentError, match="ambiguous"):
        measure.compare_streams(received, periodic, -20, 130)
    assert measure.compare_streams(received, periodic, -20, 100).lag == -10


# A clean lane at lag 0 over 150 bits, and a side peak of about +0.54 on a 64-bit overlap at
# lag -99 or +99, as seen on a short run. The side peak must not make it ambiguous.
@pytest.mark.parametrize("side_lag", [-99, 99])
def test_compare_short_overlap_side_peak(side_lag):
    rng = np.random.default_rng(11)
    base = rng.integers(0, 2, 150).astype(np.uint8)
    flips = rng.permutation(51)[:12]
    for i in range(51):
        base[99 + i] = base[i] ^ (1 if i in flips else 0)
    tail = base[51:64] ^ (rng.random(13) < 0.23).astype(np.uint8)
    if side_lag < 0:
        received, sent = base, np.concatenate((base, tail))
    else:
        received, sent = np.concatenate((base, tail)), base
    side = measure.compare_streams(received, sent, side_lag, side_lag, min_overlap=64, min_correlation=0.3)
    assert side.compared == 64
    assert 0.4 < side.correlation < 0.65
    result = measure.compare_streams(received, sent, -120, 120, min_overlap=64)
    assert result.lag == 0
    assert result.errors == 0
    assert result.compared == 150


# A perfect match over 200 bits and another perfect match over only 40: the longer one wins,
# whichever side of it the short one lies.
@pytest.mark.parametrize("short_lag", [-200, 200])
def test_compare_weighs_overlap(short_lag):
    rng = np.random.default_rng(5)
    base = rng.integers(0, 2, 200).astype(np.uint8)
    if short_lag < 0:
        received, sent = base, np.concatenate((base, base[:40]))
    else:
        received, sent = np.concatenate((base, base[:40])), base
    short = measure.compare_streams(received, sent, short_lag, short_lag, min_overlap=20)
    assert short.compared == 40 and short.errors == 0
    result = measure.compare_streams(received, sent, -250, 250, min_overlap=20)
    assert result.lag == 0
    assert result.compared == 200


def test_compare_stuck_receiver():
    with pytest.raises(AlignmentError):
        measure.compare_streams(np.zeros(300, dtype=np.uint8), SENT, -20, 20)


def test_compare_refuses_garbage():
    with pytest.raises(MeasurementError):
        measure.compare_streams([0, 1, 2] * 100, SENT, 0, 5)


# EYE

def slicer_wave(far_bits, amplitude, isi, offset):
    # One sample per UI; slicer instants sit on the samples
    signed = 2.0 * np.asarray(far_bits) - 1.0
    level = amplitude * signed
    level[1:] += isi * signed[:-1]
    time = np.arange(len(far_bits)) * UI
    parity = np.arange(len(far_bits)) % 2
    level = level + offset * (parity == 1)
    return time, level, parity


def two_slicer_signal(even, odd):
    far = prbs.prbs_bits(7, 254, seed=0x11)
    time, level_even, parity = slicer_wave(far, 0.1, even[0], even[1])
    _, level_odd, _ = slicer_wave(far, 0.1, odd[0], odd[1])
    level = np.where(parity == 0, level_even, level_odd)
    wave = Wave(time, level, "sum")
    keep = slice(1, None)
    instants, bits, parity = time[keep], far[keep], parity[keep]
    return wave, instants[parity == 0], bits[parity == 0], instants[parity == 1], bits[parity == 1]


def test_eye_known_signal():
    wave, even_t, even_b, odd_t, odd_b = two_slicer_signal((0.02, 0.0), (0.03, 0.02))
    eye = measure.eye_height(wave, even_t, even_b, odd_t, odd_b)
    assert eye.even == pytest.approx(0.16)
    assert eye.odd == pytest.approx(0.14)
    assert eye.worst == pytest.approx(0.14)
    assert eye.combined == pytest.approx(0.13)


def test_eye_worst_in_both_orders():
    wave, even_t, even_b, odd_t, odd_b = two_slicer_signal((0.045, 0.0), (0.01, 0.0))
    eye = measure.eye_height(wave, even_t, even_b, odd_t, odd_b)
    assert eye.even == pytest.approx(0.11)
    assert eye.odd == pytest.approx(0.18)
    assert eye.worst == pytest.approx(0.11)


def test_eye_swapped_polarity_is_negative():
    wave, even_t, even_b, odd_t, odd_b = two_slicer_signal((0.02, 0.0), (0.02, 0.0))
    eye = measure.eye_height(wave, even_t, 1 - even_b, odd_t, 1 - odd_b)
    assert eye.even == pytest.approx(-0.24)
    assert eye.worst == pytest.approx(-0.24)


def test_eye_closed_by_isi():
    wave, even_t, even_b, odd_t, odd_b = two_slicer_signal((0.12, 0.0), (0.0, 0.0))
    eye = measure.eye_height(wave, even_t, even_b, odd_t, odd_b)
    assert eye.even == pytest.approx(-0.04)
    assert eye.odd == pytest.approx(0.2)
    assert eye.worst == pytest.approx(-0.04)


def test_eye_refuses_bad_input():
    wave, even_t, even_b, odd_t, odd_b = two_slicer_signal((0.02, 0.0), (0.02, 0.0))
    with pytest.raises(MeasurementError):
        measure.eye_height(wave, even_t, even_b[:-1], odd_t, odd_b)
    with pytest.raises(MeasurementError):
        measure.eye_height(wave, even_t, np.ones_like(even_b), odd_t, odd_b)
    with pytest.raises(WaveformError):
        measure.eye_height(wave, even_t + 1e-6, even_b, odd_t, odd_b)


# ECHO

@pytest.mark.parametrize("even_peak, odd_peak", [(0.03, -0.05), (-0.05, 0.03)])
def test_echo_both_orders(even_peak, odd_peak):
    time = np.arange(40) * UI
    level = np.where(np.arange(40) % 2 == 0, 0.01, -0.01)
    level[10] = even_peak
    level[21] = odd_peak
    wave = Wave(time, level, "sum")
    echo = measure.echo_peak(wave, time[0::2], time[1::2])
    assert echo.even == pytest.approx(abs(even_peak))
    assert echo.odd == pytest.approx(abs(odd_peak))
    assert echo.worst == pytest.approx(0.05)


def test_echo_keeps_static_offset():
    wave = Wave([0.0, 10e-9], [0.012, 0.012])
    assert measure.echo_peak(wave, [1e-9], [2e-9]).worst == pytest.approx(0.012)


# ENERGY

def test_energy_constant_current():
    current = Wave([0.0, 100e-9], [-1e-3, -1e-3], "i(vdd)")
    assert measure.energy_per_bit(current, 1.2, 10e-9, 90e-9, 2e9) == pytest.approx(0.6)


def test_energy_window_of_a_ramp():
    current = Wave([0.0, 10e-9], [0.0, -2e-3], "i(vdd)")
    assert measure.supply_power(current, 1.2, 0.0, 10e-9) == pytest.approx(1.2e-3)
    assert measure.energy_per_bit(current, 1.2, 5e-9, 10e-9, 2e9) == pytest.approx(0.9)


def test_energy_from_file():
    data = waves.read_wrdata(CASES / "measure_wrdata_pairs.txt", ["v(a)", "v(b)", "i(vdd)"])
    # Trapezoidal mean of the current over 0 .. 0.4 ns is -1.5 mA
    assert measure.energy_per_bit(data["i(vdd)"], 1.2, 0.0, 4e-10, 2e9) == pytest.approx(0.9)


def test_energy_wrong_sign():
    current = Wave([0.0, 100e-9], [1e-3, 1e-3], "i(vdd)")
    with pytest.raises(MeasurementError, match="absorbs"):
        measure.energy_per_bit(current, 1.2, 10e-9, 90e-9, 2e9)


@pytest.mark.parametrize("start, stop", [(50e-9, 150e-9), (-1e-9, 10e-9), (200e-9, 300e-9), (60e-9, 40e-9)])
def test_energy_window_outside(start, stop):
    current = Wave([0.0, 100e-9], [-1e-3, -1e-3], "i(vdd)")
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(current, 1.2, start, stop, 2e9)


# CURSORS

TAU = 400e-12
AMPLITUDE = 0.2
DELAY = 1e-9


def exponential_pulse():
    time = np.arange(0, 20001) * 1e-12
    def step(t):
        return np.where(t > DELAY, AMPLITUDE * (1 - np.exp(-(t - DELAY) / TAU)), 0.0)
    return Wave(time, step(time) - step(time - UI), "pulse")


def test_cursors_exponential():
    r = np.exp(-UI / TAU)
    post = 10
    cursors = measure.pulse_cursors(exponential_pulse(), DELAY + UI, UI, post, step_level=AMPLITUDE)
    assert cursors.offsets.tolist() == list(range(-2, post + 1))
    assert cursors.cursor(-2) == pytest.approx(0.0, abs=1e-9)
    assert cursors.cursor(-1) == pytest.approx(0.0, abs=1e-9)
    assert cursors.main == pytest.approx(AMPLITUDE * (1 - r), rel=1e-5)
    assert cursors.cursor(1) == pytest.approx(AMPLITUDE * r * (1 - r), rel=1e-5)
    assert cursors.isi_signed == pytest.approx(AMPLITUDE * r * (1 - r ** post), rel=1e-5)
    assert cursors.isi_absolute == pytest.approx(cursors.isi_signed, rel=1e-9)
    assert cursors.dc_level == pytest.approx(AMPLITUDE * (1 - r ** (post + 1)), rel=1e-5)
    assert cursors.dc_error == pytest.approx(-AMPLITUDE * r ** (post + 1), rel=1e-3)


def test_cursors_signed_and_absolute_isi_differ():
    # A reflection of -0.3 two UI late makes the second and later cursors negative
    base = exponential_pulse()
    late = np.interp(base.time - 2 * UI, base.time, base.value, left=0.0)
    pulse = Wave(base.time, base.value - 0.3 * late, "mixed")
    cursors = measure.pulse_cursors(pulse, DELAY + UI, UI, 10)
    assert cursors.cursor(1) > 0
    assert cursors.cursor(2) < 0
    assert cursors.isi_absolute > abs(cursors.isi_signed) + 0.05


def test_cursors_baseline_and_window():
    pulse = Wave(exponential_pulse().time, exponential_pulse().value + 0.6, "pulse")
    cursors = measure.pulse_cursors(pulse, DELAY + UI, UI, 5, baseline=0.6)
    assert cursors.cursor(-2) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        measure.pulse_cursors(pulse, DELAY + UI, UI, 40)
    with pytest.raises(MeasurementError):
        measure.pulse_cursors(pulse, 0.5e-9, UI, 5)


# CODE TABLES

def test_interpolate_codes_is_exact_on_a_cubic():
    codes = [0, 4, 8, 12, 16, 20, 24, 28, 31]
    def row(code):
        return np.array([0.002 * code ** 3 - 0.1 * code + 3, -code, 7.0])
    rows = [row(code) for code in codes]
    filled = measure.interpolate_codes(codes, rows, range(32))
    assert filled.shape == (32, 3)
    for code in range(32):
        assert filled[code] == pytest.approx(row(code), abs=1e-9)


def test_interpolate_codes_keeps_simulated_rows():
    codes = [0, 4, 8, 31]
    rows = np.array([[1.0], [5.0], [-2.0], [9.0]])
    filled = measure.interpolate_codes(codes, rows, codes)
    assert filled[:, 0] == pytest.approx([1.0, 5.0, -2.0, 9.0])


def test_interpolate_codes_two_codes_give_a_line():
    filled = measure.interpolate_codes([0, 10], [[0.0], [20.0]], [5, 2.5])
    assert filled[:, 0] == pytest.approx([10.0, 5.0])


@pytest.mark.parametrize("codes, rows, targets", [
    ([0, 8, 4], [[0.0], [1.0], [2.0]], [1]),
    ([0, 8], [[0.0], [np.nan]], [1]),
    ([0, 8], [[0.0], [1.0]], [9]),
    ([0], [[0.0]], [0]),
    ([0, 8, 16], [[0.0], [1.0]], [1]),
])
def test_interpolate_codes_refuses_bad_tables(codes, rows, targets):
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_codes(codes, rows, targets)


# EYE SCAN AND EDGE CLEARANCE

def _triangle_eye(ui=500e-12, centre=260e-12, bits=64, seed=5):
    """Far bits as +-100 mV triangles peaking at centre within each UI, so the eye closes 250 ps either side."""
    rng = np.random.default_rng(seed)
    far = rng.integers(0, 2, bits)
    time = np.arange(0, bits * ui, 5e-12)
    slot = np.minimum(time // ui, bits - 1).astype(int)
    phase = time - slot * ui
    shape = np.clip(1 - np.abs(phase - centre) / (ui / 2), 0, None)
    value = np.where(far[slot] == 1, 0.1, -0.1) * shape
    return Wave(time, value), far


@pytest.mark.parametrize("centre", [200e-12, 300e-12])
def test_eye_scan_finds_the_centre(centre):
    ui = 500e-12
    wave, far = _triangle_eye(centre=centre)
    slots = np.arange(2, 60)
    nominal = slots * ui + 250e-12
    even, odd = nominal[::2], nominal[1::2]
    scan = measure.eye_scan(wave, even, far[slots][::2], odd, far[slots][1::2], np.arange(-200e-12, 201e-12, 10e-12))
    assert scan.centre == pytest.approx(centre - 250e-12, abs=6e-12)
    assert scan.heights.max() == pytest.approx(0.2, abs=0.01)


def test_eye_scan_centre_over_a_wide_scan():
    heights_wave, far = _triangle_eye(centre=250e-12)
    slots = np.arange(2, 60)
    nominal = slots * 500e-12 + 250e-12
    shifts = np.arange(-400e-12, 401e-12, 10e-12)
    scan = measure.eye_scan(heights_wave, nominal[::2], far[slots][::2], nominal[1::2], far[slots][1::2], shifts)
    assert scan.centre == pytest.approx(0.0, abs=6e-12)
    assert scan.heights[np.argmin(np.abs(shifts))] == pytest.approx(0.2, abs=0.01)


def test_eye_scan_refuses_a_closed_eye_and_a_short_scan():
    wave, far = _triangle_eye()
    slots = np.arange(2, 60)
    nominal = slots * 500e-12 + 250e-12
    with pytest.raises(measure.MeasurementError):
        measure.eye_scan(wave, nominal[::2], 1 - far[slots][::2], nominal[1::2], 1 - far[slots][1::2],
                         np.arange(-100e-12, 101e-12, 10e-12))
    with pytest.raises(measure.MeasurementError):
        measure.eye_scan(wave, nominal[::2], far[slots][::2], nominal[1::2], far[slots][1::2], [0.0, 1e-12])
    with pytest.raises(measure.MeasurementError):
        measure.eye_scan(wave, nominal[::2], far[slots][::2], nominal[1::2], far[slots][1::2],
                         np.arange(-20e-12, 21e-12, 10e-12))


def test_edge_clearance_takes_the_next_instant():
    edges = [0.0, 1.0e-9, 2.3e-9]
    instants = [0.25e-9, 0.75e-9, 1.25e-9, 1.75e-9, 2.25e-9, 2.75e-9]
    assert measure.edge_clearance(edges, instants) == pytest.approx(0.25e-9)
    assert measure.edge_clearance(edges[::-1], instants[::-1]) == pytest.approx(0.25e-9)
    assert measure.edge_clearance([0.2e-9, 2.3e-9], instants) == pytest.approx(0.05e-9)


def test_edge_clearance_refuses_empty_input():
    with pytest.raises(measure.MeasurementError):
        measure.edge_clearance([], [1.0])
    with pytest.raises(measure.MeasurementError):
        measure.edge_clearance([3.0], [1.0, 2.0])


# TAP EDGES

def test_edge_clearance_both_picks_the_worse_direction_in_either_order():
    instants = 0.3e-9 + UI * np.arange(40)
    rise_only = Wave(np.array([0.0, 0.5e-9, 0.54e-9, 3e-9]), np.array([0.0, 0.0, VDD, VDD]))
    with pytest.raises(MeasurementError, match="falling"):
        measure.edge_clearance_both(rise_only, VDD / 2, instants)

    # rising edges 250 ps before an instant and falling ones 120 ps before, then the other way round
    time = np.array([0.0, 1.03e-9, 1.07e-9, 2.16e-9, 2.20e-9, 4e-9])
    late_fall = Wave(time, np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0]))
    late_rise = Wave(time, np.array([VDD, VDD, 0.0, 0.0, VDD, VDD]))
    one = measure.edge_clearance_both(late_fall, VDD / 2, instants)
    other = measure.edge_clearance_both(late_rise, VDD / 2, instants)
    assert one.rising == pytest.approx(250e-12, abs=1e-13) and one.falling == pytest.approx(120e-12, abs=1e-13)
    assert other.rising == pytest.approx(120e-12, abs=1e-13) and other.falling == pytest.approx(250e-12, abs=1e-13)
    assert one.worst == other.worst == pytest.approx(120e-12, abs=1e-13)


def test_edge_clearance_both_leaves_out_edges_before_start():
    time = np.array([0.0, 0.26e-9, 0.30e-9, 1.03e-9, 1.07e-9, 2.16e-9, 2.20e-9, 4e-9])
    wave = Wave(time, np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD]))
    instants = 0.3e-9 + UI * np.arange(8)
    assert measure.edge_clearance_both(wave, VDD / 2, instants).worst == pytest.approx(20e-12, abs=1e-13)
    assert measure.edge_clearance_both(wave, VDD / 2, instants, start=0.5e-9).worst == \
        pytest.approx(120e-12, abs=1e-13)


@pytest.mark.parametrize("lag", [560e-12, 180e-12, -90e-12])
def test_edge_lag_finds_the_same_bit(lag):
    bits = list(prbs.prbs_bits(7, 60, 0x7F))
    reference = logic_wave(bits, UI, 1e-9, name="pad")
    follower = logic_wave(bits, UI, 1e-9 + lag, edge=70e-12, name="tap")
    found = measure.edge_lag(reference, follower, VDD / 2, VDD / 2, 5e-9, 25e-9, UI, -UI, 3 * UI)
    assert found == pytest.approx(lag, abs=1e-12)


def test_edge_lag_tells_whole_ui_apart():
    # the follower carries the bit before, so its edges sit one UI plus 60 ps after the same bit's
    bits = list(prbs.prbs_bits(7, 60, 0x7F))
    reference = logic_wave(bits, UI, 1e-9)
    follower = logic_wave(bits, UI, 1e-9 + UI + 60e-12)
    found = measure.edge_lag(reference, follower, VDD / 2, VDD / 2, 5e-9, 25e-9, UI, -UI, 3 * UI)
    assert found == pytest.approx(UI + 60e-12, abs=1e-12)


def test_edge_lag_refuses_other_bits_and_short_windows():
    reference = logic_wave(list(prbs.prbs_bits(7, 60, 0x7F)), UI, 1e-9)
    inverted = logic_wave([1 - bit for bit in prbs.prbs_bits(7, 60, 0x7F)], UI, 1e-9)
    other = logic_wave(list(prbs.prbs_bits(15, 60, 0x1ACE)), UI, 1e-9)
    for follower in (inverted, other):
        with pytest.raises(MeasurementError, match="agree"):
            measure.edge_lag(reference, follower, VDD / 2, VDD / 2, 5e-9, 25e-9, UI, -UI, 3 * UI)
    with pytest.raises(MeasurementError):
        measure.edge_lag(reference, reference, VDD / 2, VDD / 2, 5e-9, 40e-9, UI, -UI, 3 * UI)
    with pytest.raises(MeasurementError):
        measure.edge_lag(reference, reference, VDD / 2, VDD / 2, 25e-9, 5e-9, UI, -UI, 3 * UI)


def test_sampling_offset_folds_into_one_ui():
    assert measure.sampling_offset(360e-12, 340e-12, UI) == pytest.approx(20e-12)
    assert measure.sampling_offset(340e-12, 360e-12, UI) == pytest.approx(-20e-12)
    assert measure.sampling_offset(360e-12 + 3 * UI, 340e-12, UI) == pytest.approx(20e-12)
    assert measure.sampling_offset(100e-12, 580e-12, UI) == pytest.approx(20e-12)
    for sample, centre, ui in ((float("nan"), 0.0, UI), (0.0, None, UI), (0.0, 0.0, 0.0)):
        with pytest.raises(MeasurementError):
            measure.sampling_offset(sample, centre, ui)


def test_mean_instant_folds_about_the_first():
    instants = 4e-9 + 480e-12 + UI * np.arange(10) + np.tile([-6e-12, 6e-12], 5)
    assert measure.mean_instant(instants, 4e-9, UI) == pytest.approx(480e-12, abs=1e-15)
    # instants either side of the UI's boundary stay together
    across = 4e-9 + UI * np.arange(10) + np.tile([-10e-12, 10e-12], 5)
    assert measure.sampling_offset(measure.mean_instant(across, 4e-9, UI), 0.0, UI) == pytest.approx(0.0, abs=1e-15)
    for bad in ([], [float("nan")]):
        with pytest.raises(MeasurementError):
            measure.mean_instant(bad, 4e-9, UI)


def test_edge_delay_finds_the_mid_crossing_after_the_edge():
    time = np.linspace(0.0, 2e-9, 2001)
    # a 40 ps ramp from 0.2 to 1.0 V whose mid point lies 15 ps after the edge at 1 ns
    rise = Wave(time, np.interp(time, [0.995e-9, 1.035e-9], [0.2, 1.0]), "far2")
    assert measure.edge_delay(rise, 1e-9, 0.2, 1.0, 100e-12, 200e-12) == pytest.approx(15e-12, abs=1e-14)
    # a falling edge is measured towards the lower level, and a crossing before the edge counts negative
    fall = Wave(time, np.interp(time, [0.975e-9, 1.015e-9], [1.0, 0.2]), "far2")
    assert measure.edge_delay(fall, 1e-9, 1.0, 0.2, 100e-12, 200e-12) == pytest.approx(-5e-12, abs=1e-14)
    # the rising wave has no falling crossing, and a window that ends before the crossing finds none
    with pytest.raises(MeasurementError):
        measure.edge_delay(rise, 1e-9, 1.0, 0.2, 100e-12, 200e-12)
    with pytest.raises(MeasurementError):
        measure.edge_delay(rise, 1e-9, 0.2, 1.0, 100e-12, 10e-12)
    for edge, low, high in ((float("nan"), 0.2, 1.0), (1e-9, None, 1.0), (1e-9, 0.5, 0.5)):
        with pytest.raises(MeasurementError):
            measure.edge_delay(rise, edge, low, high, 100e-12, 200e-12)


def test_fold_places_instants_around_the_centre():
    # a circle of codes over one clock period: the second run is the first one UI later
    table = 347.5e-12 + np.array([-120e-12, 0.0, 90e-12, 249e-12]) + UI
    assert measure.fold(table, 347.5e-12, UI) == pytest.approx(table - UI, abs=1e-16)
    assert measure.fold(347.5e-12 - 251e-12, 347.5e-12, UI) == pytest.approx(347.5e-12 + 249e-12, abs=1e-16)
    for instants, centre, ui in (([], 0.0, UI), (["x"], 0.0, UI), ([float("inf")], 0.0, UI), ([0.0], float("nan"), UI),
                                 ([0.0], 0.0, -UI)):
        with pytest.raises(MeasurementError):
            measure.fold(instants, centre, ui)


def test_sampling_offset_of_both_slicers():
    # known answer: the even slicer 30 ps late, the odd slicer (ckb) one UI and 10 ps of duty error later
    even, odd = 377.5e-12, 377.5e-12 + UI + 10e-12
    assert measure.sampling_offset([even, odd], 347.5e-12, UI) == pytest.approx(35e-12, abs=1e-16)
    # the slicers in either order, and a table one UI off, give the same offset
    assert measure.sampling_offset([odd, even], 347.5e-12, UI) == pytest.approx(35e-12, abs=1e-16)
    assert measure.sampling_offset([even + UI, odd + UI], 347.5e-12, UI) == pytest.approx(35e-12, abs=1e-16)
    assert measure.sampling_offset([even - 2 * UI, odd], 347.5e-12, UI) == pytest.approx(35e-12, abs=1e-16)
    # a pair either side of the fold stays together
    assert measure.sampling_offset([590e-12, 600e-12 + UI], 347.5e-12, UI) == pytest.approx(247.5e-12, abs=1e-15)
    for garbled in (None, [], [even, float("nan")], "late"):
        with pytest.raises(MeasurementError):
            measure.sampling_offset(garbled, 347.5e-12, UI)
