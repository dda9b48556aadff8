#!/usr/bin/env python3
"""Clock tables at one corner: t_s and t_e at each phase code, the ck to ckb skew and rx_clock's settled loop."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import common as lane  # noqa: E402
from noonecho import measure  # noqa: E402
from noonecho.measure import MeasurementError  # noqa: E402
from noonecho.waves import WaveformError, crossings, read_wrdata  # noqa: E402

CODE_BITS = 6
CODES = 1 << CODE_BITS
# The tx table holds a code for ten UI and reads the ck0 edges launched from six UI on, so that every
# edge read was launched after the code was set and lands before the next one.
TX_HOLD_UI = 10
TX_READ_UI = 6
SETTLE = 12e-9
TX_MID_CODE = CODES // 2
MIN_STEP = 2e-12
# Codes the tx table simulates; the others are interpolated, as the steps are smooth in the code on
# either side of the top bit's carry. Each half holds its own ends, as the line's largest step error
# sits at that carry.
TABLE_CODES = (0, 8, 16, 24, 31, 32, 40, 48, 56, 63)
TX_GROUPS = 2

# rx_clock's delay-locked line starts at its shortest delay and is locked by RX_LOCK. A code is then held
# for three forwarded-clock periods and read on the edge nearest the middle of the second, which the
# interpolator launched after the code was set.
RX_LOCK = 80e-9
RX_HOLD_PERIODS = 3
RX_READ_PERIOD = 1
# The interpolator's steps follow its mixing curve inside a quadrant, and the step between quadrants
# follows the line's tap spacing, so each quadrant is simulated at its two ends and two codes inside and
# interpolated on its own.
RX_TABLE_CODES = tuple(16 * quadrant + offset for quadrant in range(4) for offset in (0, 5, 10, 15))
RX_GROUPS = 4
# Nodes of rx_clock that hold the loops' state, with the bench's defined start where it has one. The
# duty loop's averages start from the deck's operating point.
SETTLED_NODES = ("vcp", "vctrl", "vduty", "mix", "avg1_ck", "avg_ck", "avg1_ckb", "avg_ckb")
SETTLED_WINDOW = 5e-9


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
    settled: dict           # rx_clock node to volts once its loops have settled
    supply_mw: float        # rx_clock's mean power over the settled window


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


def table(delays, period=None):
    """Range and steps of a delay table. With a period, the codes go round it, and the step from the last
    code back to the first (delays[0] + period - delays[-1]) counts as a step."""
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or len(delays) < 2 or not np.all(np.isfinite(delays)):
        raise ClockError("a delay table needs two or more finite delays")
    steps = np.diff(delays)
    if period is not None:
        if not period > 0:
            raise ClockError(f"a period of {period} s")
        steps = np.append(steps, delays[0] + period - delays[-1])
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


def filled(delays, codes=TABLE_CODES, groups=TX_GROUPS):
    """Delays at every code from those at the simulated codes, each of the code's equal groups (halves,
    quadrants) interpolated on its own from its own simulated codes.

    A polynomial across a group's boundary spreads the step there over the codes either side of it."""
    delays = np.asarray(delays, float)
    codes = np.array(codes)
    if delays.shape != (len(codes),):
        raise ClockError(f"{delays.shape} delays for {len(codes)} table codes")
    size = CODES // groups
    parts = []
    for low in range(0, CODES, size):
        inside = (codes >= low) & (codes < low + size)
        if codes[inside].min(initial=CODES) != low or codes[inside].max(initial=-1) != low + size - 1:
            raise ClockError(f"the simulated codes do not hold both ends of codes {low} to {low + size - 1}")
        parts.append(measure.interpolate_codes(codes[inside], delays[inside, None], range(low, low + size))[:, 0])
    return np.concatenate(parts)


def settled_state(waves, names, stop, window=SETTLED_WINDOW):
    """Mean of each node over the window that ends at stop."""
    try:
        return {name: float(measure.window_mean(waves[name], stop - window, stop)) for name in names}
    except KeyError as missing:
        raise ClockError(f"no waveform of {missing}") from None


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
    """The forwarded clock from its source through the wire and pad to ck and ckb, the loop locked from its
    defined start and the code then stepped, with rx_clock on a supply of its own."""
    vdd, period = corner.vdd, 2 * corner.ui
    hold = RX_HOLD_PERIODS * period
    lines = lane.deck_head(corner, "rx clock table", channel=True)
    lines += lane.clock("fwd", "ck_far", vdd, period, period, 50)
    lines += [f"c_ck_far ck_far 0 {lane.PAD_CAP}", "xwire ck_far ck_pad 0 package_wire",
              "xesd_clock ck_pad vdd vss pad_esd", f"v_vdd_clock vdd_clock 0 {vdd:g}",
              f"xclock ck_pad {lane.pins('phase', CODE_BITS)} ck ckb vdd_clock vss rx_clock", "c_ck ck 0 60f",
              "c_ckb ckb 0 60f"]
    lines += code_counter("phase", vdd, RX_LOCK, hold, RX_TABLE_CODES)
    lines.append(".ic " + " ".join(f"v(xclock.{node})={level:.4g}" for node, level in rx_start(vdd).items()))
    stop = RX_LOCK + (len(RX_TABLE_CODES) + 1) * hold
    probes = "v(src_fwd) v(ck) v(ckb) i(v_vdd_clock) " + " ".join(f"v(xclock.{node})" for node in SETTLED_NODES)
    lines += [f".tran 10p {stop:.5e} 0 10p", ".control", "set wr_singlescale", f"save {probes}", "run",
              f"wrdata rx_table.txt {probes}", ".endc"]
    return lines


def rx_start(vdd):
    """The loops' defined start: the line at its shortest delay, the duty loop at mid-supply."""
    return {"vcp": vdd, "vctrl": vdd, "vduty": vdd / 2, "mix": vdd / 2}


def rx_initial_conditions(instance, settled):
    """An .ic line that starts rx_clock at the given instance path from its settled state."""
    if not settled or set(settled) != set(SETTLED_NODES):
        raise ClockError(f"a settled state needs the nodes {', '.join(SETTLED_NODES)}")
    return ".ic " + " ".join(f"v({instance}.{node})={settled[node]:.5g}" for node in SETTLED_NODES)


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

RX_NAMES = ["src_fwd", "ck", "ckb", "supply_clock"] + list(SETTLED_NODES)


def clock_tables(corner, tx_delay_mid=None):
    """t_s, t_e, the ck to ckb skew, rx_clock's settled loop state and its power at one corner.

    t_e at each code is the TX path's delay at the mid code (lane.tx_path_delay on the timing deck, unless
    given) moved by tx_clock's own change against that code."""
    runs = lane.run_all(corner, {"rx_table": rx_deck(corner), "tx_table": tx_deck(corner)})
    vdd, ui = corner.vdd, corner.ui
    period = 2 * ui
    rx = read_wrdata(runs["rx_table"].folder / "rx_table.txt", RX_NAMES, single_scale=True)
    hold, read = RX_HOLD_PERIODS * period, RX_READ_PERIOD * period
    count = len(RX_TABLE_CODES)
    simulated = code_delays(crossings(rx["src_fwd"], vdd / 2, "rising"), crossings(rx["ck"], vdd / 2, "rising"),
                            RX_LOCK, hold, read, period, count)
    t_s = table(filled(simulated, RX_TABLE_CODES, RX_GROUPS), period)
    skews = []
    for ck_edge, ckb_edge in (("rising", "falling"), ("falling", "rising")):
        edges = read_edges(crossings(rx["ck"], vdd / 2, ck_edge), RX_LOCK, hold, read, period, count)
        skews.append(worst_skew(edges, crossings(rx["ckb"], vdd / 2, ckb_edge)))
    skew = max(skews, key=abs)
    settled = settled_state(rx, SETTLED_NODES, RX_LOCK)
    supply = measure.supply_power(rx["supply_clock"], vdd, RX_LOCK - SETTLED_WINDOW, RX_LOCK) * 1e3

    tx = read_wrdata(runs["tx_table"].folder / "tx_table.txt", ["src_ck0", "ck0"], single_scale=True)
    clock_delays = filled(code_delays(crossings(tx["src_ck0"], vdd / 2, "rising"),
                                      crossings(tx["ck0"], vdd / 2, "rising"), 4 * ui, TX_HOLD_UI * ui, TX_READ_UI * ui,
                                      4 * ui, len(TABLE_CODES)))
    if tx_delay_mid is None:
        timing = lane.run_all(corner, {"timing": lane.timing_deck(corner)})
        tx_delay_mid = lane.tx_path_delay(corner, timing["timing"].folder)
    t_e = table(tx_delay_mid + clock_delays - clock_delays[TX_MID_CODE])
    return ClockTables(t_s, t_e, skew, settled, supply), sum(run.cpu_seconds for run in runs.values())


def main():
    corner = lane.corner_from_environment(2e9)
    tables, cpu = clock_tables(corner)
    for name, found in (("t_s", tables.t_s), ("t_e", tables.t_e)):
        lane.say(f"{name}_range_ps", found.range * 1e12)
        lane.say(f"{name}_step_max_ps", found.step_max * 1e12)
        lane.say(f"{name}_step_min_ps", found.step_min * 1e12)
        print(f"{name}_ps = " + " ".join(f"{value * 1e12:.1f}" for value in found.delays))
    lane.say("t_s_wrap_step_ps", (tables.t_s.delays[0] + 2 * corner.ui - tables.t_s.delays[-1]) * 1e12)
    lane.say("skew_ps", tables.skew * 1e12)
    lane.say("rx_clock_power_mw", tables.supply_mw)
    for node, level in tables.settled.items():
        lane.say(f"settled_{node}_v", level)
    lane.say("clock_table_cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (ClockError, lane.BenchError, WaveformError, MeasurementError) as error:
        print(f"clock tables stopped: {error}", file=sys.stderr)
        sys.exit(1)
