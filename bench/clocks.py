#!/usr/bin/env python3
"""Clock tables at one corner: t_s and t_e at each phase code, and the ck to ckb skew."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import common as lane  # noqa: E402
from noonecho import measure  # noqa: E402
from noonecho.waves import WaveformError, crossings, read_wrdata  # noqa: E402

CODE_BITS = 6
CODES = 1 << CODE_BITS
# A code is held for five forwarded-clock periods and read on the edges of the fourth, so that every
# edge read was launched after the code was set and lands before the next one. The rx path takes 1.6 ns
# at code 63 at ss, which left the third of four periods too early at 2.5 Gb/s.
HOLD_PERIODS = 5
READ_PERIOD = 3
# The tx table holds a code for ten UI and reads the ck0 edges launched from six UI on, for the same reason.
TX_HOLD_UI = 10
TX_READ_UI = 6
SETTLE = 12e-9
TX_MID_CODE = CODES // 2
MIN_STEP = 2e-12
# Codes the tables simulate; the others are interpolated, as the steps are smooth in the code on
# either side of the top bit's carry. Each half holds its own ends, as the line's largest step error
# sits at that carry.
TABLE_CODES = (0, 8, 16, 24, 31, 32, 40, 48, 56, 63)


class ClockError(ValueError):
    pass


@dataclass
class Table:
    delays: np.ndarray  # seconds, one a code, unwrapped
    range: float
    step_max: float
    step_min: float


@dataclass
class ClockTables:
    t_s: Table
    t_e: Table
    skew: float


# MEASUREMENTS

# An edge is read within this fraction of a period from its window's centre. A window of exactly one period
# missed both edges of a code whose edges fell a picosecond either side of its bounds (the rx table at 2.5 Gb/s).
REACH = 0.55


def centred(edges, window, period):
    """The edge nearest the centre of the window that starts at window, or None."""
    centre = window + period / 2
    near = edges[np.abs(edges - centre) < REACH * period]
    return near[np.argmin(np.abs(near - centre))] if len(near) else None


def code_delays(launches, arrivals, start, hold, read_offset, period, codes=CODES):
    """The delay of each code from the arrival nearest the centre of its read window, one period from
    start + code * hold + read_offset.

    launches are the source's edge times, arrivals the target's. A delay is taken from the latest
    launch at or before the arrival, modulo the period, and unwrapped from code to code."""
    launches, arrivals = np.sort(np.asarray(launches, float)), np.sort(np.asarray(arrivals, float))
    if len(launches) < 2 or len(arrivals) < codes:
        raise ClockError(f"too few edges: {len(launches)} launched, {len(arrivals)} arrived for {codes} codes")
    delays = np.empty(codes)
    for code in range(codes):
        window = start + code * hold + read_offset
        arrival = centred(arrivals, window, period)
        if arrival is None:
            raise ClockError(f"code {code}: no edge between {window:.4g} and {window + period:.4g} s")
        before = launches[launches <= arrival]
        if not len(before):
            raise ClockError(f"code {code}: no launch before the edge at {arrival:.4g} s")
        delays[code] = (arrival - before[-1]) % period
    return unwrap(delays, period)


def unwrap(delays, period):
    delays = np.asarray(delays, float).copy()
    for code in range(1, len(delays)):
        while delays[code] < delays[code - 1] - period / 2:
            delays[code:] += period
        while delays[code] > delays[code - 1] + period / 2:
            delays[code:] -= period
    return delays


def table(delays):
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or len(delays) < 2 or not np.all(np.isfinite(delays)):
        raise ClockError("a delay table needs two or more finite delays")
    steps = np.diff(delays)
    return Table(delays, float(delays[-1] - delays[0]), float(steps.max()), float(steps.min()))


def read_edges(edges, start, hold, read_offset, period, codes=CODES):
    """The edge nearest the centre of each code's read window, the same window as code_delays.

    Edges in flight while the code changes are left out. The counter wraps to code 0 after the last
    code, and a ck edge caught by that jump once read as 25.8 ps of skew at ss."""
    edges = np.sort(np.asarray(edges, float))
    kept = []
    for code in range(codes):
        window = start + code * hold + read_offset
        edge = centred(edges, window, period)
        if edge is None:
            raise ClockError(f"code {code}: no edge between {window:.4g} and {window + period:.4g} s")
        kept.append(edge)
    return np.array(kept)


def worst_skew(ck_edges, ckb_edges):
    """Largest distance from each ck edge to the nearest opposite edge of ckb, with its sign."""
    ck_edges, ckb_edges = np.asarray(ck_edges, float), np.sort(np.asarray(ckb_edges, float))
    if not len(ck_edges) or not len(ckb_edges):
        raise ClockError("no ck or ckb edges")
    index = np.clip(np.searchsorted(ckb_edges, ck_edges), 1, len(ckb_edges) - 1)
    left, right = ckb_edges[index - 1], ckb_edges[index]
    nearest = np.where(np.abs(ck_edges - left) <= np.abs(right - ck_edges), left, right)
    skew = ck_edges - nearest
    return float(skew[np.argmax(np.abs(skew))])


def filled(delays):
    """Delays at every code from those at TABLE_CODES, each half of the code on its own.

    A polynomial through the top carry spreads its step error over the codes either side of it."""
    delays = np.asarray(delays, float)
    if delays.shape != (len(TABLE_CODES),):
        raise ClockError(f"{delays.shape} delays for {len(TABLE_CODES)} table codes")
    codes = np.array(TABLE_CODES)
    half = CODES // 2
    parts = []
    for low, high in ((0, half), (half, CODES)):
        inside = (codes >= low) & (codes < high)
        parts.append(measure.interpolate_codes(codes[inside], delays[inside, None], range(low, high))[:, 0])
    return np.concatenate(parts)


# DECKS

def code_counter(prefix, vdd, start, hold, codes=TABLE_CODES):
    """Phase code pins stepped through the given codes, one every hold, behind the code source resistance."""
    lines = []
    for bit in range(CODE_BITS):
        levels = [(code >> bit) & 1 for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                time = start + index * hold
                points += [(time, levels[index - 1]), (time + 20e-12, levels[index])]
        text = " ".join(f"{time:.5e} {vdd * level:g}" for time, level in points)
        lines += [f"v_{prefix}{bit} src_{prefix}{bit} 0 pwl({text})",
                  f"r_{prefix}{bit} src_{prefix}{bit} {prefix}{bit} {lane.CODE_SOURCE_OHM}"]
    return lines


def rx_deck(corner):
    """The forwarded clock from its source through the wire and pad to ck and ckb, code stepped."""
    vdd, period = corner.vdd, 2 * corner.ui
    hold = HOLD_PERIODS * period
    lines = lane.deck_head(corner, "rx clock table", channel=True)
    lines += lane.clock("fwd", "ck_far", vdd, period, period, 50)
    lines += [f"c_ck_far ck_far 0 {lane.PAD_CAP}", "xwire ck_far ck_pad 0 package_wire",
              "xesd_clock ck_pad vdd vss pad_esd",
              f"xclock ck_pad {lane.pins('phase', CODE_BITS)} ck ckb vdd vss rx_clock", "c_ck ck 0 60f", "c_ckb ckb 0 60f"]
    lines += code_counter("phase", vdd, SETTLE, hold)
    stop = SETTLE + (len(TABLE_CODES) + 1) * hold
    lines += [f".tran 5p {stop:.5e}", ".control", "set wr_singlescale", "save v(src_fwd) v(ck) v(ckb)", "run",
              "wrdata rx_table.txt v(src_fwd) v(ck) v(ckb)", ".endc"]
    return lines


def tx_deck(corner):
    """The TX phases and word clock through tx_clock alone, code stepped, with the muxes' load."""
    vdd, ui = corner.vdd, corner.ui
    hold = TX_HOLD_UI * ui
    lines = lane.deck_head(corner, "tx clock table")
    for phase in range(4):
        lines += lane.clock(f"ck{phase}", f"ck{phase}_in", vdd, 4 * ui, 4 * ui + phase * ui, lane.CLOCK_SOURCE_OHM)
    lines += lane.clock("ck_word", "ck_word_in", vdd, 16 * ui, 4 * ui, lane.CLOCK_SOURCE_OHM)
    lines += [f"xclock ck0_in ck1_in ck2_in ck3_in ck_word_in {lane.pins('phase', CODE_BITS)} ck0 ck1 ck2 ck3 ck_word "
              "vdd vss tx_clock"] + [f"c_ck{phase} ck{phase} 0 110f" for phase in range(4)] + ["c_word ck_word 0 25f"]
    lines += code_counter("phase", vdd, 4 * ui, hold)
    stop = 4 * ui + (len(TABLE_CODES) + 1) * hold
    lines += [f".tran 10p {stop:.5e}", ".control", "set wr_singlescale", "save v(src_ck0) v(ck0)", "run",
              "wrdata tx_table.txt v(src_ck0) v(ck0)", ".endc"]
    return lines


# TABLES

def clock_tables(corner, tx_delay_mid=None):
    """t_s, t_e and the ck to ckb skew at one corner.

    t_e at each code is the TX path's delay at the mid code (lane.delays on the timing deck, unless
    given) moved by tx_clock's own change against that code."""
    runs = lane.run_all(corner, {"rx_table": rx_deck(corner), "tx_table": tx_deck(corner)})
    vdd, ui = corner.vdd, corner.ui
    rx = read_wrdata(runs["rx_table"].folder / "rx_table.txt", ["src_fwd", "ck", "ckb"], single_scale=True)
    period = 2 * ui
    count = len(TABLE_CODES)
    t_s = table(filled(code_delays(crossings(rx["src_fwd"], vdd / 2, "rising"), crossings(rx["ck"], vdd / 2, "rising"),
                                   SETTLE, HOLD_PERIODS * period, READ_PERIOD * period, period, count)))
    skews = []
    for ck_edge, ckb_edge in (("rising", "falling"), ("falling", "rising")):
        read = read_edges(crossings(rx["ck"], vdd / 2, ck_edge), SETTLE, HOLD_PERIODS * period, READ_PERIOD * period,
                          period, count)
        skews.append(worst_skew(read, crossings(rx["ckb"], vdd / 2, ckb_edge)))
    skew = max(skews, key=abs)
    tx = read_wrdata(runs["tx_table"].folder / "tx_table.txt", ["src_ck0", "ck0"], single_scale=True)
    clock_delays = filled(code_delays(crossings(tx["src_ck0"], vdd / 2, "rising"),
                                      crossings(tx["ck0"], vdd / 2, "rising"), 4 * ui, TX_HOLD_UI * ui, TX_READ_UI * ui,
                                      4 * ui, count))
    if tx_delay_mid is None:
        timing = lane.run_all(corner, {"timing": lane.timing_deck(corner)})
        tx_delay_mid = lane.delays(corner, timing["timing"].folder)[1]
    t_e = table(tx_delay_mid + clock_delays - clock_delays[TX_MID_CODE])
    return ClockTables(t_s, t_e, skew), sum(run.cpu_seconds for run in runs.values())


def main():
    corner = lane.corner_from_environment(2e9)
    tables, cpu = clock_tables(corner)
    for name, found in (("t_s", tables.t_s), ("t_e", tables.t_e)):
        lane.say(f"{name}_range_ps", found.range * 1e12)
        lane.say(f"{name}_step_max_ps", found.step_max * 1e12)
        lane.say(f"{name}_step_min_ps", found.step_min * 1e12)
        print(f"{name}_ps = " + " ".join(f"{value * 1e12:.1f}" for value in found.delays))
    lane.say("skew_ps", tables.skew * 1e12)
    lane.say("clock_table_cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (ClockError, lane.BenchError, WaveformError) as error:
        print(f"clock tables stopped: {error}", file=sys.stderr)
        sys.exit(1)
