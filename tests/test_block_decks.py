import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "bench" / "blocks"
CASES = ROOT / "tests" / "cases"
VDD = 1.2


class DeckFailed(RuntimeError):
    pass


def run_deck(folder, deck, standins, parameters, may_fail=()):
    """A block deck on linear stand-ins, which need no kit models, and its printed figures. Measures
    named in may_fail may fail, as the deck's may_fail list in the configuration allows."""
    text = (BLOCKS / deck).read_text().splitlines()
    body = [line for line in text[1:] if line.strip().lower() != ".end"]
    lines = [f"* {deck} on stand-ins", f".param vdd={VDD} {parameters}"]
    lines += [f'.include "{CASES / name}"' for name in standins] + body + [".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    faults = [line for line in log.splitlines() if re.search(r"^\s*Error|unknown subckt|failed!", line)
              and not any(re.search(rf"\bmeas(ure)?\s+(tran\s+)?{name}\s", line) for name in may_fail)]
    if result.returncode or faults:
        raise DeckFailed("\n".join(faults[-5:]) or log[-500:])
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, log


def one(figures, name):
    assert len(figures[name]) == 1, name
    return figures[name][0]


# DRIVER IMPEDANCE AGAINST CODE

def test_driver_dc_known_answer(tmp_path):
    figures, _ = run_deck(tmp_path, "driver_dc.sp", ["driver_standin.sp"],
                          "rpu_zero=80 rpu_step=1.5 rpd_zero=62 rpd_step=0.5")
    assert (one(figures, "pu_code"), one(figures, "pd_code")) == (20, 24)
    assert one(figures, "rpu_code0_ohm") == pytest.approx(80, abs=0.01)
    assert one(figures, "rpd_code0_ohm") == pytest.approx(62, abs=0.01)
    assert one(figures, "rpu_code31_ohm") == pytest.approx(33.5, abs=0.01)
    assert one(figures, "rpd_code31_ohm") == pytest.approx(46.5, abs=0.01)
    # idle at code 20 on both sides: 100 ohm up and 2 x 52 ohm down in parallel, and its divider
    assert one(figures, "idle_ohm") == pytest.approx(50.980, abs=0.01)
    assert one(figures, "idle_open_v") == pytest.approx(0.61176, abs=1e-4)
    assert one(figures, "code_margin") == 7
    assert one(figures, "driver_dc_failures") == 0


def test_driver_dc_sides_swapped(tmp_path):
    figures, _ = run_deck(tmp_path, "driver_dc.sp", ["driver_standin.sp"],
                          "rpu_zero=62 rpu_step=0.5 rpd_zero=80 rpd_step=1.5")
    assert (one(figures, "pu_code"), one(figures, "pd_code")) == (24, 20)
    assert one(figures, "rpu_code0_ohm") == pytest.approx(62, abs=0.01)
    assert one(figures, "rpd_code0_ohm") == pytest.approx(80, abs=0.01)
    assert one(figures, "code_margin") == 7
    assert one(figures, "driver_dc_failures") == 0


def test_driver_dc_out_of_range_fails(tmp_path):
    # The pull-up never comes below 84 ohm, so the bench must count the range fault.
    figures, _ = run_deck(tmp_path, "driver_dc.sp", ["driver_standin.sp"],
                          "rpu_zero=100 rpu_step=0.5 rpd_zero=62 rpd_step=0.5")
    assert one(figures, "pu_code") == 31
    assert one(figures, "code_margin") == 0
    assert one(figures, "driver_dc_failures") >= 1


def test_driver_dc_without_the_driver_fails(tmp_path):
    with pytest.raises(DeckFailed):
        run_deck(tmp_path, "driver_dc.sp", [], "rpu_zero=80 rpu_step=1.5 rpd_zero=62 rpd_step=0.5")


# REPLICA BALANCE

STANDIN = "rpu_zero=50 rpu_step=0 rpd_zero=50 rpd_step=0"


def replica_swings(line, code, loaded, bit2_weight=4):
    """Pad and rep swings of the linear stand-ins by nodal analysis, with or without the 3 kohm summing path."""
    units = code - 4 * ((code >> 2) & 1) + bit2_weight * ((code >> 2) & 1)
    termination = (20 + units) / 40000
    bridge = 1 / 3000 if loaded else 0.0
    levels = []
    for data in (1, 0):
        conductance = np.array([[1 / 50 + 1 / line + bridge, -bridge],
                                [-bridge, 1 / 200 + 2 * termination + bridge]])
        source = np.array([data * VDD / 50 + VDD / 2 / line, (1 - data) * VDD / 200 + termination * VDD])
        levels.append(np.linalg.solve(conductance, source))
    return levels[0][0] - levels[1][0], levels[1][1] - levels[0][1]


def balance_errors(line, loaded):
    errors = []
    for code in range(128):
        pad, rep = replica_swings(line, code, loaded)
        errors.append(abs(rep - pad))
    return np.array(errors)


def test_replica_dc_known_answer(tmp_path):
    figures, log = run_deck(tmp_path, "replica_dc.sp", ["driver_standin.sp", "replica_standin.sp"],
                            STANDIN + " bit2_weight=4")
    # Termination 20 kohm / (20 + code): 1000 ohm at code 0 and 136.05 ohm at code 127.
    assert one(figures, "rbal_code0_ohm") == pytest.approx(1000, abs=0.5)
    assert one(figures, "rbal_code127_ohm") == pytest.approx(136.05, abs=0.1)
    assert one(figures, "balance_rises") == 0
    unloaded = [int(code) for code in re.findall(r"^line \S+ ohm: .* balance code (\d+),", log, re.M)]
    assert unloaded == [int(np.argmin(balance_errors(line, False))) for line in (50, 58, 125)]
    assert unloaded[0] > unloaded[1] > unloaded[2] + 20
    # Neighbouring codes leave errors a fraction of a mV apart, so the check allows a near tie.
    loaded = [int(code) for code in figures["balance_code_loaded"]]
    assert len(loaded) == 2
    for code, line in zip(loaded, (58, 125)):
        errors = balance_errors(line, True)
        assert errors[code] <= errors.min() + 2e-4
    assert loaded[0] > loaded[1] + 20
    # The summing node moves by half of rep's swing, so a code's step there is a quarter of the
    # swing across the two codes around the loaded one.
    every = [int(code) for code in re.findall(r"^line \S+ ohm with summing branch: .* balance code (\d+),", log, re.M)]
    assert every[1:] == loaded
    steps = figures["balance_step_mv"]
    assert len(steps) == 3
    for step, code, line in zip(steps, every, (50, 58, 125)):
        expected = (replica_swings(line, code - 1, True)[1] - replica_swings(line, code + 1, True)[1]) / 4 * 1e3
        assert step == pytest.approx(expected, rel=1e-3)
    assert one(figures, "replica_dc_failures") == 0


def test_replica_dc_weak_bit_fails(tmp_path):
    # Bit 2 weighs 2.5 units, less than bits 0 and 1 together, so the resistance rises wherever bit 2
    # turns on as they turn off (codes 4, 12, 20 and so on).
    figures, _ = run_deck(tmp_path, "replica_dc.sp", ["driver_standin.sp", "replica_standin.sp"],
                          STANDIN + " bit2_weight=2.5")
    assert one(figures, "balance_rises") == 16
    assert one(figures, "replica_dc_failures") >= 1


def test_replica_dc_without_the_replica_fails(tmp_path):
    with pytest.raises(DeckFailed):
        run_deck(tmp_path, "replica_dc.sp", ["driver_standin.sp"], STANDIN + " bit2_weight=4")


# CAPACITANCE OF PAD AND REP

@pytest.mark.parametrize("pad_ff, rep_ff", [(400, 100), (100, 400)])
def test_hybrid_cap_known_answer(tmp_path, pad_ff, rep_ff):
    figures, log = run_deck(tmp_path, "hybrid_cap.sp",
                          ["driver_standin.sp", "pad_capacitor_standin.sp", "replica_capacitor_standin.sp"],
                          f"rpu_zero=80 rpu_step=1.5 rpd_zero=62 rpd_step=0.5 pad_ff={pad_ff} rep_ff={rep_ff}")
    assert (one(figures, "pu_code"), one(figures, "pd_code")) == (20, 24)
    assert figures["pad_cap_ff"] == pytest.approx([pad_ff] * 6, rel=1e-3)
    assert figures["rep_cap_ff"] == pytest.approx([rep_ff] * 6, rel=1e-3)
    assert figures["rep_cap_share"] == pytest.approx([rep_ff / pad_ff] * 6, rel=1e-3)
    cases = [(int(code), int(state)) for code, state in re.findall(r"^balance (\d+), data_b (\d)$", log, re.M)]
    assert cases == [(8, 0), (8, 1), (64, 0), (64, 1), (119, 0), (119, 1)]


@pytest.mark.parametrize("pad_ff, failures", [(180, 0), (100, 1)])
def test_pad_esd_known_answer(tmp_path, pad_ff, failures):
    figures, _ = run_deck(tmp_path, "pad_esd.sp", ["pad_capacitor_standin.sp"], f"pad_ff={pad_ff}")
    assert one(figures, "pad_cap_at_half_vdd_ff") == pytest.approx(pad_ff, rel=1e-3)
    assert one(figures, "pad_esd_failures") == failures


# TAP EDGE AGAINST OUR PAD EDGE

@pytest.mark.parametrize("tap_rise, tap_fall, pad_rise, pad_fall", [(300, 280, 290, 275), (260, 290, 275, 310)])
def test_tap_timing_known_answer(tmp_path, tap_rise, tap_fall, pad_rise, pad_fall):
    figures, _ = run_deck(tmp_path, "tap_timing.sp", ["tap_timing_standin.sp"],
                          f"tap_rise={tap_rise}p tap_fall={tap_fall}p pad_rise={pad_rise}p pad_fall={pad_fall}p")
    late = max(tap_rise, tap_fall) - min(pad_rise, pad_fall)
    early = min(tap_rise, tap_fall) - max(pad_rise, pad_fall)
    # the stand-ins' thresholds leave up to 1.5 ps between a rising and a falling edge of the same delay
    assert one(figures, "tap_offset_late_ps") == pytest.approx(late, abs=2)
    assert one(figures, "tap_offset_early_ps") == pytest.approx(early, abs=2)
    assert one(figures, "tap_offset_ps") == pytest.approx(late if abs(late) >= abs(early) else early, abs=2)
    assert one(figures, "tap_pair_skew_ps") < 1
    # the stand-in's pulse against the step, 20 mV x 0.4725, and its step settled 100 ps + 20 ps x ln(60) after the tap edge
    assert one(figures, "tap_feedthrough_mv") == pytest.approx(9.45, rel=0.05)
    pad_middle = (pad_rise + pad_fall) / 2
    assert one(figures, "tap_settle_after_pad_ps") == pytest.approx(max(tap_rise, tap_fall) - pad_middle + 181.9, abs=3)


def test_tap_timing_without_the_dac_fails(tmp_path):
    text = (CASES / "tap_timing_standin.sp").read_text()
    (tmp_path / "standin.sp").write_text(text.split(".subckt rx_front")[0])
    with pytest.raises(DeckFailed):
        run_deck(tmp_path, "tap_timing.sp", [tmp_path / "standin.sp"],
                 "tap_rise=280p tap_fall=280p pad_rise=280p pad_fall=280p")


def test_tap_timing_stuck_tap_fails(tmp_path):
    text = (CASES / "tap_timing_standin.sp").read_text()
    stuck = text.replace("xout in out vdd edge_delay rise={tap_rise} fall={tap_fall}", "rout out vss 1k")
    assert stuck != text
    (tmp_path / "standin.sp").write_text(stuck)
    # tap_data never crosses, so its measures fail and the run is void
    with pytest.raises(DeckFailed):
        run_deck(tmp_path, "tap_timing.sp", [tmp_path / "standin.sp"],
                 "tap_rise=280p tap_fall=280p pad_rise=280p pad_fall=280p")


# UI WIDTHS AT THE TX MUX OUTPUT

# A serialiser output that holds its value to the end of the run has no crossing to find.
TX_PATH_MAY_FAIL = ("tchange",)

def serialiser_standin(folder, stuck=False):
    """d0 to d3 as the serialiser would launch the deck's bits, 300 ps after ck_(i+2) rises."""
    deck = (BLOCKS / "tx_path.sp").read_text()
    bits = [int(bit) for bit in re.search(r"compose expect values ([01 ]+)", deck).group(1).split()]
    words = " ".join(f"word{index}" for index in range(16))
    lines = [f".subckt tx_serialiser {words} ck_word ck0 ck1 ck2 ck3 d0 d1 d2 d3 vdd vss"]
    for lane in range(4):
        points = ["0 0"]
        level = 0
        for group in range(len(bits) // 4):
            bit = 0 if stuck else bits[4 * group + lane]
            start = 4.3 + 0.5 * lane + 2 * group
            value = "{vdd}" if bit else "0"
            points.append(f"{start:.2f}n {'{vdd}' if level else '0'} {start + 0.05:.2f}n {value}")
            level = bit
        lines.append(f"vd{lane} d{lane} vss pwl({' '.join(points)})")
    lines.append(".ends")
    path = folder / "serialiser.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("ck1_extra, ck3_extra, widths", [(30, 0, (30, -30, 0, 0)), (0, 30, (0, 0, 30, -30))])
def test_tx_path_ui_width_known_answer(tmp_path, ck1_extra, ck3_extra, widths):
    serialiser = serialiser_standin(tmp_path)
    figures, _ = run_deck(tmp_path, "tx_path.sp", ["tx_path_standin.sp", serialiser],
                          f"clock_delay=100p ck1_extra={ck1_extra}p ck3_extra={ck3_extra}p", TX_PATH_MAY_FAIL)
    assert one(figures, "errors") == 0
    # a late ck1 holds window 0 open longer and opens window 1 later; the stand-ins' smoothing takes
    # about 2 ps off a 30 ps shift
    for window, width in enumerate(widths):
        assert one(figures, f"ui_width{window}_ps") == pytest.approx(width, abs=3)
    assert one(figures, "ui_width_error_ps") == pytest.approx(30, abs=3)


def test_tx_path_ui_width_even_clocks(tmp_path):
    serialiser = serialiser_standin(tmp_path)
    figures, _ = run_deck(tmp_path, "tx_path.sp", ["tx_path_standin.sp", serialiser],
                          "clock_delay=100p ck1_extra=0 ck3_extra=0", TX_PATH_MAY_FAIL)
    assert one(figures, "errors") == 0
    assert one(figures, "ui_width_error_ps") < 2


def test_tx_path_stuck_data_fails(tmp_path):
    serialiser = serialiser_standin(tmp_path, stuck=True)
    # q never moves, so the latency and edge measures fail and the run is void
    with pytest.raises(DeckFailed):
        run_deck(tmp_path, "tx_path.sp", ["tx_path_standin.sp", serialiser],
                 "clock_delay=100p ck1_extra=0 ck3_extra=0", TX_PATH_MAY_FAIL)


def test_tx_path_without_the_clock_fails(tmp_path):
    text = (CASES / "tx_path_standin.sp").read_text()
    (tmp_path / "standin.sp").write_text(text.split(".subckt tx_clock")[0] + text.split(".ends", 2)[2])
    serialiser = serialiser_standin(tmp_path)
    with pytest.raises(DeckFailed):
        run_deck(tmp_path, "tx_path.sp", [tmp_path / "standin.sp", serialiser],
                 "clock_delay=100p ck1_extra=0 ck3_extra=0", TX_PATH_MAY_FAIL)
# RX CLOCK OVER ONE PERIOD

def test_rx_clock_wrap_step_and_tap_spacing(tmp_path):
    # a stand-in whose ck keeps one delay at every code: every step is 0 but the wrap, one whole period
    figures, _ = run_deck(tmp_path, "rx_clock.inc", ["rx_clock_standin.sp"], "period=1n")
    assert one(figures, "failures") == 0
    assert one(figures, "phase_step_max_ps") == pytest.approx(1000, abs=0.5)
    assert one(figures, "wrap_step_ps") == pytest.approx(1000, abs=0.5)
    assert abs(one(figures, "phase_step_min_ps")) < 0.5
    assert abs(one(figures, "phase_range_ps")) < 0.5
    assert one(figures, "iq_spacing_error_ps") == pytest.approx(2, abs=0.3)
    assert one(figures, "duty_error_ps") == pytest.approx(20, abs=0.5)
    assert one(figures, "delay_code0_ps") == pytest.approx(285, abs=0.5)


def test_rx_clock_missing_tap_edge_fails(tmp_path):
    # every code's tap read fails, which ngspice reports and the deck counts
    with pytest.raises(DeckFailed):
        run_deck(tmp_path, "rx_clock.inc", ["rx_clock_standin_no_tap.sp"], "period=1n")
