import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from noonecho import model, prbs

CASES = Path(__file__).parent / "cases"
TT = CASES / "model_params_tt.txt"
PROBE = CASES / "model_probe.sv"
LINK = model.MODEL / "link_model.sv"
Q_1E12 = 7.034484
NOISE = 2.0


def synthetic(amplitude=100.0, flat_ps=200.0, ramp_ps=50.0):
    """A far pulse flat at `amplitude` for +-flat_ps around the code-32 instant, no echo, no offsets."""
    ui, grid = 500.0, 10.0
    sample = 500.0 + 15.0 * (np.arange(model.PHASE_CODES) - model.PHASE_CODES // 2)
    far_time = -1000.0 + grid * np.arange(2301)
    distance = np.abs(far_time - 500.0)
    far = amplitude * np.clip((flat_ps + ramp_ps - distance) / ramp_ps, 0.0, 1.0)
    echo_points = 701
    return model.Params(
        vdd=1.2, ui_ps=ui, grid_ps=grid, far_start_ps=-1000.0, far_pulse_mv=list(far), echo_start_ps=-1000.0,
        echo_pulse_mv=[[0.0] * echo_points for _ in range(model.BALANCE_CODES)], idle_level_mv=0.0, far_mid_mv=0.0,
        echo_mid_mv=[0.0] * model.BALANCE_CODES, tap_mv=list(2.0 * np.arange(-31, 32)), tap_mid_mv=[0.0] * 63,
        slicer_raw_mv=[0.0, 0.0], slicer_trim_mv=[-1.0, -1.0], cal_pu_ohm=list(300.0 - 4.0 * np.arange(32)),
        cal_pd_ohm=list(300.0 - 4.0 * np.arange(32)), zq_ohm=200.0, sample_ps=list(sample),
        edge_ps=list(sample - 250.0), noise_mv=NOISE, jitter_ps=15.0, notes=["synthetic test pulse"])


def q_inverse(probability):
    low, high = 0.0, 20.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if 0.5 * math.erfc(middle / math.sqrt(2)) > probability else (low, middle)
    return low


def probe(tmp_path, params, lanes=1, **plusargs):
    path = params if isinstance(params, Path) else tmp_path / "params.txt"
    tmp_path.mkdir(parents=True, exist_ok=True)
    if not isinstance(params, Path):
        model.write_params(params, path)
    arguments = [f"params={path}"] + [f"{key}={value}" for key, value in plusargs.items()]
    return model.run_model("model_probe", tmp_path / "probe", [LINK, PROBE], arguments,
                           ("margin_centre_mv", "model_assertions"), parameters={"LANES": lanes}).figures


# PARAMETER FILE

def test_params_round_trip(tmp_path):
    params = synthetic()
    model.write_params(params, tmp_path / "p.txt")
    again = model.read_params(tmp_path / "p.txt")
    assert again.far_pulse_mv == pytest.approx(params.far_pulse_mv, abs=1e-4)
    assert again.tap_mv[0] == pytest.approx(-62.0)
    assert again.tap_mv[-1] == pytest.approx(62.0)
    assert np.shape(again.echo_pulse_mv) == (128, 701)
    assert again.notes == ["synthetic test pulse"]


def test_tt_params_hold_the_measured_figures():
    params = model.read_params(TT)
    far = np.array(params.far_pulse_mv)
    time = params.far_start_ps + params.grid_ps * np.arange(len(far))
    # 207.8 mV far main cursor at the 522 ps peak of the tt block run, which code 18 samples within a picosecond
    assert params.sample_ps[18] == pytest.approx(522.0, abs=1.0)
    assert np.interp(params.sample_ps[18], time, far) == pytest.approx(207.75, abs=0.1)
    assert len(params.sample_ps) == len(params.edge_ps) == 64
    assert len(params.echo_mid_mv) == 128
    assert params.tap_mv[31] == 0.0
    assert params.tap_mv[62] > 0 > params.tap_mv[0]
    assert params.edge_ps[18] == pytest.approx(params.sample_ps[18] - 250.0, abs=1.0)


@pytest.mark.parametrize("damage", ["truncate", "text", "count", "repeat", "drop"])
def test_damaged_params_fail(tmp_path, damage):
    lines = TT.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("tap_mv "))
    if damage == "truncate":
        lines = lines[:index]
    elif damage == "text":
        lines[index] = lines[index].replace(" 0 ", " zero ", 1)
    elif damage == "count":
        lines[index] = lines[index].replace("tap_mv 63", "tap_mv 64", 1)
    elif damage == "repeat":
        lines.insert(index, lines[index])
    else:
        del lines[index]
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "none.txt")


def test_bad_params_are_not_written(tmp_path):
    params = dataclasses.replace(synthetic(), tap_mv=[0.0] * 62)
    with pytest.raises(model.ModelError):
        model.write_params(params, tmp_path / "p.txt")


# PHASE TABLES AND DRIVER TABLE

# RUNNER

def test_runner_parses_figures(tmp_path):
    run = model.run_model("model_top_figures", tmp_path, [CASES / "model_top_figures.sv"], (), ("margin_mv",))
    assert run.figures == {"margin_mv": -3.25, "converge_ui": 1840.0}


@pytest.mark.parametrize("top", ["model_top_alarm", "model_top_fatal", "model_top_garbled"])
def test_runner_fails_loudly(tmp_path, top):
    with pytest.raises(model.ModelError):
        model.run_model(top, tmp_path, [CASES / f"{top}.sv"], (), ("margin_mv",))


def test_verilator_build_is_kept_and_shared(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BUILDS", tmp_path / "builds")
    source = tmp_path / "model_top_figures.sv"
    source.write_text((CASES / "model_top_figures.sv").read_text())
    first = model.run_model("model_top_figures", tmp_path / "a", [source], (), ("margin_mv",), simulator="verilator")
    second = model.run_model("model_top_figures", tmp_path / "b", [source], (), ("margin_mv",), simulator="verilator")
    assert first.figures == second.figures == {"margin_mv": -3.25, "converge_ui": 1840.0}
    assert first.build_cpu_seconds > 0.5 and second.build_cpu_seconds < 0.1
    assert len(list((tmp_path / "builds").iterdir())) == 1

    # a changed source is built anew
    source.write_text(source.read_text().replace("-3.25", "-3.5"))
    third = model.run_model("model_top_figures", tmp_path / "c", [source], (), ("margin_mv",), simulator="verilator")
    assert third.figures["margin_mv"] == -3.5
    assert len(list((tmp_path / "builds").iterdir())) == 2


def test_failed_verilator_build_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BUILDS", tmp_path / "builds")
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"margin_mv = 1\") end endmodule\n")
    for folder in ("a", "b"):
        with pytest.raises(model.ModelError):
            model.run_model("broken", tmp_path / folder, [source], (), ("margin_mv",), simulator="verilator")
    assert not list((tmp_path / "builds").glob("*/built"))


def test_runner_wants_every_figure(tmp_path):
    with pytest.raises(model.ModelError, match="printed no"):
        model.run_model("model_top_figures", tmp_path, [CASES / "model_top_figures.sv"], (), ("eye_mv",))


def test_figure_lines():
    assert model.parse_figures("a = 1\nsome text\nb = -2.5e-3\n") == {"a": 1.0, "b": -0.0025}
    for text in ("a = 1\na = 2\n", "a = one\n", "bad name = 3\n", "a = inf\n"):
        with pytest.raises(model.ModelError):
            model.parse_figures(text)


# STATISTICAL EYE, KNOWN ANSWERS

def test_main_cursor_alone(tmp_path):
    figures = probe(tmp_path, synthetic(amplitude=100.0))
    # +-1 symbol cursor is half the pulse, and the 1e-12 contour lies 7.03 sigma inside it
    expected = 50.0 - Q_1E12 * NOISE
    for name in ("margin_early_mv", "margin_centre_mv", "margin_late_mv"):
        assert figures[name] == pytest.approx(expected, abs=0.05)
    assert figures["model_assertions"] == 0


def test_inverted_far_pulse_is_an_assertion(tmp_path):
    with pytest.raises(model.ModelError, match="not positive"):
        probe(tmp_path, synthetic(amplitude=-100.0))


def with_echo_post_cursor(params, cursor_mv):
    """Our own pulse at 2 * cursor_mv one UI after the code-32 sampling instant, zero at the other cursors."""
    time = params.echo_start_ps + params.grid_ps * np.arange(len(params.echo_pulse_mv[0]))
    pulse = 2.0 * cursor_mv * np.clip((250.0 - np.abs(time - 750.0)) / 50.0, 0.0, 1.0)
    return dataclasses.replace(params, echo_pulse_mv=[list(pulse)] * model.BALANCE_CODES)


@pytest.mark.parametrize("tap, residual", [(5, 0.0), (-5, 20.0), (0, 10.0)])
def test_tap_sign(tmp_path, tap, residual):
    # The tap DAC gives 2 mV a code, so +5 cancels a 10 mV post-cursor and -5 doubles it. Half the
    # ones sit at the low level, so the contour there is where the noise tail reaches 2e-12.
    figures = probe(tmp_path, with_echo_post_cursor(synthetic(amplitude=100.0), 10.0), tap=tap, jitter_scale=0.0)
    tail = Q_1E12 if residual == 0 else q_inverse(2e-12)
    assert figures["margin_centre_mv"] == pytest.approx(50.0 - residual - tail * NOISE, abs=0.02)


def test_phase_on_the_edge(tmp_path):
    # code 46 samples 210 ps late, on the ramp at 80 % of the pulse; jitter off
    figures = probe(tmp_path, synthetic(amplitude=100.0), rx=46, jitter_scale=0.0)
    assert figures["margin_centre_mv"] == pytest.approx(40.0 - Q_1E12 * NOISE, abs=0.1)
    # with jitter, its tail crosses the ramp and costs more
    figures = probe(tmp_path, synthetic(amplitude=100.0), rx=46)
    assert figures["margin_centre_mv"] < 40.0 - Q_1E12 * NOISE - 5.0



@pytest.mark.parametrize("tx, source, level", [(46, True, 50.0), (32, True, 40.0), (46, False, 40.0),
                                               (39, True, 50.0), (36, True, 50.0), (14, True, 50.0),
                                               (62, True, 0.0)])
def test_far_clock_source_moves_the_far_data(tmp_path, tx, source, level):
    # rx code 46 samples 210 ps late on the synthetic pulse; with the clock from the far end's source the
    # far data moves 15 ps a tx code with the far code (both ends take the same codes here), so far codes
    # 36 to 46 bring the sample back onto the pulse's flat top, while the wrong sign would take it off.
    # Far code 14 moves the data 270 ps earlier, so the instant lies 480 ps after the pulse's centre and
    # samples the next bit on its flat top; far code 62 puts the instant 240 ps before the centre, on the
    # foot of the ramp, where neither bit reaches it.
    plusargs = {"far_clock_source": 1} if source else {}
    figures = probe(tmp_path, synthetic(amplitude=100.0), rx=46, tx=tx, jitter_scale=0.0, **plusargs)
    if level:
        assert figures["margin_centre_mv"] == pytest.approx(level - Q_1E12 * NOISE, abs=0.1)
    else:
        assert figures["margin_centre_mv"] < 5.0


def with_echo_ramp(params, cursor_mv):
    """Our own pulse rising linearly from 0 at one UI after our edge to 2 * cursor_mv at two UIs, then 0,
    so that the cursor one UI on is cursor_mv times the time from our edge to the sample over a UI."""
    time = params.echo_start_ps + params.grid_ps * np.arange(len(params.echo_pulse_mv[0]))
    inside = (time >= 500.0) & (time < 1000.0)
    pulse = np.where(inside, 2.0 * cursor_mv * (time - 500.0) / 500.0, 0.0)
    return dataclasses.replace(params, echo_pulse_mv=[list(pulse)] * model.BALANCE_CODES)


@pytest.mark.parametrize("end, source, phase, pad, residual",
                         [(0, False, 0.0, 0.0, 5.0), (1, False, 0.0, 0.0, 5.0),
                          (0, True, 100.0, 250.0, 3.0), (1, True, 100.0, 250.0, 7.0),
                          (0, True, 0.0, 200.0, 5.0), (1, True, 0.0, 200.0, 7.0)])
def test_clock_source_places_both_ends(tmp_path, end, source, phase, pad, residual):
    # Sample at code 32 (500 ps) and edge_ps[32] = 250 ps put our edge 250 ps before the sample, where the
    # ramp's cursor is 5 mV. End A's edges move by the phase, end B's by -2 (edge_ps[32] - pad) - phase,
    # so 100 ps of phase leaves 150 ps (3 mV) at A and 350 ps (7 mV) at B, and a pad delay of 200 ps moves
    # B's edges 100 ps earlier. Half the bits see the residual, so the contour is at 2e-12.
    plusargs = {"far_clock_source": 1, "source_phase_ps": phase, "far_pad_ps": pad} if source else {}
    figures = probe(tmp_path, with_echo_ramp(synthetic(amplitude=100.0), 10.0), end=end, jitter_scale=0.0,
                    **plusargs)
    assert figures["margin_centre_mv"] == pytest.approx(50.0 - residual - q_inverse(2e-12) * NOISE, abs=0.05)


def with_crosstalk(params, kind, share=0.2):
    """A neighbour's pulse (kind next or fext) a share of the far pulse, on the far pulse's time axis."""
    pulse = list(share * np.asarray(params.far_pulse_mv))
    zero = [0.0] * len(pulse)
    return dataclasses.replace(params, xtalk_start_ps=params.far_start_ps,
                               next_pulse_mv=pulse if kind == "next" else zero,
                               fext_pulse_mv=pulse if kind == "fext" else zero)


def test_far_neighbours_move_with_the_far_clock_source(tmp_path):
    # Lane 1 of three with two far neighbours whose pulse is a fifth of the far pulse. At rx code 32 the
    # instant sits on both pulses' flat tops. Rx code 46 samples 210 ps late, and with the far end's own
    # clock source far code 46 brings the far data back by 210 ps. The far neighbours send at the same code,
    # so they move with it, and the lane sees what it sees at code 32. Left at the launch they would be
    # sampled on their ramp (16 mV in place of 20 mV of the worst pair).
    params = with_crosstalk(synthetic(amplitude=100.0), "fext")
    launch = probe(tmp_path / "launch", params, lanes=3, lane=1, rx=32, tx=32, jitter_scale=0.0)
    moved = probe(tmp_path / "moved", params, lanes=3, lane=1, rx=46, tx=46, jitter_scale=0.0,
                  far_clock_source=1)
    alone = probe(tmp_path / "alone", synthetic(amplitude=100.0), rx=32, tx=32, jitter_scale=0.0)
    assert moved["margin_centre_mv"] == pytest.approx(launch["margin_centre_mv"], abs=0.05)
    assert alone["margin_centre_mv"] - launch["margin_centre_mv"] == pytest.approx(20.0, abs=1.0)


def test_near_neighbours_edge_with_our_own_clock_source(tmp_path):
    # Our neighbours' pulse, a fifth of the far pulse from their pad edge, at the synthetic tables' codes
    # 32 (sample 500 ps, edge 250 ps). With end A's clock source 250 ps on, our neighbours' edges come 500 ps
    # before the instant, so the cursor one bit back sits on the flat top: the lane sees the far neighbours'
    # worst pair of the test above. Placed at the bench's launch less the phase, the instant would fall
    # 250 ps after their edge, on the pulse's foot, and the margin would be about that of the lane alone.
    far = probe(tmp_path / "far", with_crosstalk(synthetic(amplitude=100.0), "fext"), lanes=3, lane=1,
                rx=32, tx=32, jitter_scale=0.0)
    near = probe(tmp_path / "near", with_crosstalk(synthetic(amplitude=100.0), "next"), lanes=3, lane=1,
                 rx=32, tx=32, jitter_scale=0.0, far_clock_source=1, source_phase_ps=250.0)
    assert near["margin_centre_mv"] == pytest.approx(far["margin_centre_mv"], abs=0.05)


def test_clock_source_phase_needs_the_clock_source(tmp_path):
    with pytest.raises(model.ModelError):
        probe(tmp_path, synthetic(amplitude=100.0), source_phase_ps=100.0)


def test_jitter_on_a_narrow_top(tmp_path):
    # 15 ps rms at 1e-12 reaches past a +-60 ps top, so the margin drops below the noise-only figure
    narrow = synthetic(amplitude=100.0, flat_ps=60.0, ramp_ps=100.0)
    quiet = probe(tmp_path, narrow, jitter_scale=0.0)["margin_centre_mv"]
    shaken = probe(tmp_path, narrow)["margin_centre_mv"]
    assert quiet == pytest.approx(50.0 - Q_1E12 * NOISE, abs=0.05)
    assert shaken < quiet - 10.0


@pytest.mark.parametrize("even, odd", [(5.0, -3.0), (-3.0, 5.0)])
def test_worst_slicer_in_both_orders(tmp_path, even, odd):
    figures = probe(tmp_path, synthetic(amplitude=100.0), offset_even=even, offset_odd=odd)
    assert figures["margin_centre_mv"] == pytest.approx(50.0 - Q_1E12 * NOISE - 5.0, abs=0.05)


def test_trim_moves_the_offset(tmp_path):
    # -1 mV a code: code 27 gives +5 mV, which the worst of ones and zeros takes off the margin
    figures = probe(tmp_path, synthetic(amplitude=100.0), trim_even=27)
    assert figures["margin_centre_mv"] == pytest.approx(50.0 - Q_1E12 * NOISE - 5.0, abs=0.05)


# SAMPLED MODEL AGAINST A DIRECT SUM

def direct_inputs(params, first, count, balance, tap, rx, tx, lane=0, lanes=1):
    ui = params.ui_ps
    grid = params.grid_ps

    def pulse(values, start, instant):
        values = np.asarray(values)
        return np.interp(instant, start + grid * np.arange(len(values)), values, left=0, right=0)

    # lane l sends from bit 16 l of each stream, as the probe does
    span = first + count + 16 * lanes + 64
    near_stream = 2.0 * prbs.prbs_bits(7, span, 0x7F) - 1.0
    far_stream = 2.0 * prbs.prbs_bits(15, span, 0x1ACE) - 1.0
    near = [near_stream[16 * l:] for l in range(lanes)]
    remote = [far_stream[16 * l:] for l in range(lanes)]
    neighbours = [l for l in (lane - 1, lane + 1) if 0 <= l < lanes]
    sample = params.sample_ps[rx]
    echo_phase = (sample - params.edge_ps[tx]) % ui
    values = []
    for k in range(first, first + count):
        j = k - 16
        y = params.idle_level_mv + params.far_mid_mv
        y += sum(pulse(params.far_pulse_mv, params.far_start_ps, sample + m * ui) / 2 * remote[lane][j - m]
                 for m in range(-2, 41))
        y += sum(pulse(params.echo_pulse_mv[balance], params.echo_start_ps, echo_phase + m * ui) / 2 * near[lane][k - m]
                 for m in range(-1, 12))
        y += params.echo_mid_mv[balance] + params.tap_mid_mv[tap + 31] - params.tap_mv[tap + 31] * near[lane][k - 1]
        for other in neighbours:
            y += sum(pulse(params.next_pulse_mv, params.xtalk_start_ps, echo_phase + m * ui) / 2 * near[other][k - m]
                     for m in range(-2, 13))
            y += sum(pulse(params.fext_pulse_mv, params.xtalk_start_ps, sample + m * ui) / 2 * remote[other][j - m]
                     for m in range(-2, 13))
        values.append(y)
    return np.array(values)


@pytest.mark.parametrize("balance, tap, rx, tx", [(25, -1, 18, 18), (82, 5, 7, 10)])
def test_samples_match_a_direct_sum(tmp_path, balance, tap, rx, tx):
    figures = probe(tmp_path, TT, balance=balance, tap=tap, rx=rx, tx=tx)
    sampled = np.array([figures[f"input_{k}"] for k in range(400, 448)])
    direct = direct_inputs(model.read_params(TT), 400, 48, balance, tap, rx, tx)
    assert sampled == pytest.approx(direct, abs=0.01)


@pytest.mark.parametrize("lane, tx", [(1, 18), (0, 35), (2, 10)])
def test_crosstalk_matches_a_direct_sum(tmp_path, lane, tx):
    # tx 35 puts our edges 25 ps before the sampling instant, where the neighbours' NEXT spikes peak
    figures = probe(tmp_path, TT, lanes=3, lane=lane, balance=25, tap=-1, rx=18, tx=tx)
    sampled = np.array([figures[f"input_{k}"] for k in range(400, 448)])
    params = model.read_params(TT)
    direct = direct_inputs(params, 400, 48, 25, -1, 18, tx, lane=lane, lanes=3)
    alone = direct_inputs(params, 400, 48, 25, -1, 18, tx, lane=lane, lanes=1 if lane == 0 else lane + 1)
    # the sampled model leaves out crosstalk cursors below 10 uV, a few tens of uV in all
    assert sampled == pytest.approx(direct, abs=0.1)
    if tx == 35:
        assert np.max(np.abs(direct - alone)) > 1.0


def test_wrong_phase_moves_the_samples(tmp_path):
    here = probe(tmp_path, TT, balance=25, tap=-1, rx=18)
    there = probe(tmp_path, TT, balance=25, tap=-1, rx=25)
    moved = [abs(here[f"input_{k}"] - there[f"input_{k}"]) for k in range(400, 448)]
    assert max(moved) > 20.0


# REPLAY

# In the widened tt table, code 17 sits where the 5-bit table's mid code sat (507 ps, our edge at 257 ps).
TT_PHASE = 17


def replay_case(params_path, tmp_path, far_seed=0x1ACE, first=64, count=160, parity=0, tap=-1, phase=None):
    labels = prbs.prbs_bits(15, first + count, 0x1ACE)[first:]
    phase = model.RX_PHASE_CODES // 2 if phase is None else phase
    replay = model.Replay(labels=list(labels), first=first, parity=parity, own_offset=5, near_seed=0x7F,
                          far_seed=far_seed, balance=6, tap=tap, rx_phase=phase, tx_phase=phase)
    return model.replay_eye(params_path, replay, tmp_path / f"replay_{far_seed}_{parity}").figures


def test_replay_known_eye(tmp_path):
    model.write_params(synthetic(amplitude=100.0), tmp_path / "p.txt")
    figures = replay_case(tmp_path / "p.txt", tmp_path, tap=0)
    assert figures["model_eye_mv"] == pytest.approx(100.0, abs=1e-3)
    assert figures["replay_bits"] == 160
    # a tap of -1 (-2 mV) with no post-cursor to cancel adds +-2 mV and closes the eye by 4 mV
    figures = replay_case(tmp_path / "p.txt", tmp_path, tap=-1)
    assert figures["model_eye_mv"] == pytest.approx(96.0, abs=1e-3)


def test_replay_shifted_seed_fails_the_comparison(tmp_path):
    right = replay_case(TT, tmp_path, phase=TT_PHASE)["model_eye_mv"]
    shifted = replay_case(TT, tmp_path, far_seed=0x1ACF, phase=TT_PHASE)["model_eye_mv"]
    assert right > 150.0
    assert model.eye_error_pct(right, right) == 0.0
    assert model.eye_error_pct(shifted, right) > 20.0


def test_replay_worst_slicer_either_parity(tmp_path):
    even = replay_case(TT, tmp_path, parity=0, phase=TT_PHASE)
    odd = replay_case(TT, tmp_path, parity=1, phase=TT_PHASE)
    assert even["model_eye_even_mv"] == pytest.approx(odd["model_eye_odd_mv"], abs=1e-6)
    assert even["model_eye_mv"] == pytest.approx(odd["model_eye_mv"], abs=1e-6)
    assert even["model_eye_mv"] == min(even["model_eye_even_mv"], even["model_eye_odd_mv"])


def test_eye_error():
    assert model.eye_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.eye_error_pct(110.0, 100.0) == pytest.approx(10.0)
    for model_eye, lane_eye in ((100.0, 0.0), (100.0, -5.0), (float("nan"), 100.0), (None, 100.0)):
        with pytest.raises(model.ModelError):
            model.eye_error_pct(model_eye, lane_eye)


def test_replay_refuses_bad_labels(tmp_path):
    replay = model.Replay(labels=[0, 1, 2], first=64, parity=0, own_offset=0, near_seed=0x7F, far_seed=0x1ACE,
                          balance=6, tap=0)
    with pytest.raises(model.ModelError):
        model.write_replay(replay, tmp_path / "bits.txt")


def test_rail_code_while_both_send_is_an_assertion(tmp_path):
    with pytest.raises(model.ModelError, match="rail"):
        probe(tmp_path, TT, balance=127, tap=-1)


# PLOTS

def test_plots(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("256 16 16 16 0 32 32 16 16 1 0\n2544 16 15 6 -1 28 28 6 6 0 14\n")
    bathtub = tmp_path / "bathtub.txt"
    bathtub.write_text("\n".join(f"{skew} {80 - abs(skew) * 0.3:.2f}" for skew in range(-150, 151, 10)) + "\n")
    for kind, table in (("trace", trace), ("bathtub", bathtub)):
        output = tmp_path / f"{kind}.png"
        run = subprocess.run([sys.executable, str(model.MODEL / "plot.py"), kind, str(table), "--output", str(output),
                              "--run", "test"], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        assert output.stat().st_size > 1000
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("256 16 16\n2544 16 x\n")
    run = subprocess.run([sys.executable, str(model.MODEL / "plot.py"), "trace", str(garbled), "--output",
                          str(tmp_path / "bad.png"), "--run", "test"], capture_output=True, text=True)
    assert run.returncode != 0


# CROSSTALK RUN

# BUILDER ON SYNTHETIC BLOCK RUNS

def ramp(time, points):
    """Piecewise-linear waveform through (time, value) points, flat outside them."""
    instants, values = zip(*points)
    return np.interp(time, instants, values)


def trapezoid(time, start, rise, flat, height):
    return ramp(time, [(start, 0.0), (start + rise, height), (start + rise + flat, height),
                       (start + 2 * rise + flat, 0.0)])


def clock_wave(time, period, first_rise, vdd=1.2, edge=20e-12):
    phase = np.mod(time - first_rise + edge / 2, period)
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * np.where(time < first_rise - edge / 2, 0.0, wave)


def write_columns(path, time, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([time, *columns])
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")




# TAP TRANSIENT

TAP_GRID = np.arange(-200.0, 1500.0 + 5.0, 10.0)


def tap_rows(spike, step):
    """Off and full-scale moves after an edge: a feedthrough spike of 30 ps and a 60 ps settling of the step."""
    after = np.clip(TAP_GRID, 0.0, None)
    lit = TAP_GRID >= 0.0
    feed = spike * np.exp(-after / 30.0) * lit
    return [list(feed), list(feed + step * (1.0 - np.exp(-after / 60.0)) * lit)]


def with_tap_wave(params, lag_ps):
    full = params.tap_mv[-1] - params.tap_mv[31]
    return dataclasses.replace(params, format=model.FORMAT, tap_lag_ps=lag_ps, tap_wave_start_ps=-200.0,
                               tap_rise_mv=tap_rows(8.0, -2.0 * full), tap_fall_mv=tap_rows(-5.0, 2.0 * full))


def tap_transient(params, first, count, tap, rx, tx):
    """The tap's moves at our samples by direct sum over the edges of bits k .. k - 4."""
    ui = params.ui_ps
    near = 2.0 * prbs.prbs_bits(7, first + count + 64, 0x7F) - 1.0
    phase = (params.sample_ps[rx] - params.edge_ps[tx]) % ui
    magnitude = abs(tap)
    ratio = (params.tap_mv[31 + magnitude] - params.tap_mv[31]) / (params.tap_mv[62] - params.tap_mv[31])

    def wave(rows, time):
        off, full = (np.interp(time, TAP_GRID, row, left=0.0, right=row[-1]) for row in rows)
        return off + ratio * (full - off)

    values = []
    for k in range(first, first + count):
        y = 0.0
        for o in range(5):
            if near[k - o] == near[k - o - 1]:
                continue
            rows = params.tap_rise_mv if (near[k - o] > near[k - o - 1]) != (tap < 0) else params.tap_fall_mv
            time = phase + o * ui - params.tap_lag_ps
            y += wave(rows, time) - (wave(rows, 1e9) if o > 0 else 0.0)
        values.append(y)
    return np.array(values)


@pytest.mark.parametrize("tap, late", [(-9, 60.0), (12, 160.0), (12, -40.0)])
def test_tap_transient_matches_a_direct_sum(tmp_path, tap, late):
    settled = model.read_params(TT)
    phase = (settled.sample_ps[16] - settled.edge_ps[16]) % settled.ui_ps
    # the edge of bit k - 1 lands `late` ps before the sample of bit k
    params = with_tap_wave(settled, phase + settled.ui_ps - late)
    figures = probe(tmp_path, params, balance=6, tap=tap, rx=16, tx=16)
    sampled = np.array([figures[f"input_{k}"] for k in range(400, 448)])
    moves = tap_transient(params, 400, 48, tap, 16, 16)
    assert sampled == pytest.approx(direct_inputs(settled, 400, 48, 6, tap, 16, 16) + moves, abs=0.01)
    assert np.max(np.abs(moves)) > 1.0


def test_format_one_reads_with_the_tap_settled(tmp_path):
    params = model.read_params(TT)
    assert params.format == 1 and params.tap_lag_ps == 0.0 and params.xtalk_launch_ps == 0.0
    with pytest.raises(model.ModelError):
        model.write_params(params, tmp_path / "p.txt")
    model.write_params(with_tap_wave(params, 600.0), tmp_path / "p.txt")
    again = model.read_params(tmp_path / "p.txt")
    assert again.format == model.FORMAT and again.tap_lag_ps == 600.0
    assert np.shape(again.tap_rise_mv) == (2, len(TAP_GRID))


@pytest.mark.parametrize("damage", ["drop", "odd"])
def test_damaged_tap_wave_fails(tmp_path, damage):
    model.write_params(with_tap_wave(model.read_params(TT), 600.0), tmp_path / "p.txt")
    lines = (tmp_path / "p.txt").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("tap_fall_mv "))
    if damage == "drop":
        del lines[index]
    else:
        words = lines[index].split()
        lines[index] = " ".join([words[0], str(int(words[1]) - 1)] + words[2:-1])
    (tmp_path / "damaged.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "damaged.txt")
    # the model refuses it too
    with pytest.raises(model.ModelError):
        probe(tmp_path, tmp_path / "damaged.txt")


# REPLAY WITH NEIGHBOURS AND SILENT

def with_next_pulse(params, height=8.0, width_ps=200.0):
    time = params.far_start_ps + params.grid_ps * np.arange(len(params.far_pulse_mv))
    pulse = list(np.where((time >= 0.0) & (time < width_ps), height, 0.0))
    return dataclasses.replace(params, xtalk_start_ps=params.far_start_ps, next_pulse_mv=pulse,
                               fext_pulse_mv=[0.0] * len(pulse))


@pytest.mark.parametrize("launch, eye", [(400.0, 92.0), (250.0, 100.0), (-100.0, 92.0)])
def test_replay_neighbour_at_its_phase(tmp_path, launch, eye):
    # the 8 mV pulse lasts 200 ps from the neighbour's edge, and our sample is 500 ps after the far bit's
    model.write_params(with_next_pulse(synthetic(amplitude=100.0)), tmp_path / "p.txt")
    labels = prbs.prbs_bits(15, 224, 0x1ACE)[64:]
    replay = model.Replay(labels=list(labels), first=64, parity=0, own_offset=5, near_seed=0x7F, far_seed=0x1ACE,
                          balance=6, tap=0, aggressors=(model.Aggressor("next", 7, 0x11, launch),))
    figures = model.replay_eye(tmp_path / "p.txt", replay, tmp_path / f"replay_{launch:g}").figures
    assert figures["model_eye_mv"] == pytest.approx(eye, abs=1e-3)


def test_replay_silent_gives_the_largest_echo(tmp_path):
    params = synthetic(amplitude=100.0)
    time = params.echo_start_ps + params.grid_ps * np.arange(len(params.echo_pulse_mv[0]))
    echo = list(np.where((time >= 0.0) & (time < 500.0), 20.0, 0.0))
    model.write_params(dataclasses.replace(params, echo_pulse_mv=[echo] * model.BALANCE_CODES), tmp_path / "p.txt")
    for tap, expected in ((0, 10.0), (-1, 12.0), (1, 12.0)):
        replay = model.Replay(labels=[0] * 96, first=64, parity=1, own_offset=5, near_seed=0x7F, far_seed=0x1ACE,
                              balance=6, tap=tap, silent=True)
        figures = model.replay_eye(tmp_path / "p.txt", replay, tmp_path / f"silent_{tap}").figures
        assert figures["model_echo_mv"] == pytest.approx(expected, abs=1e-3)
        assert "model_eye_mv" not in figures


def test_replay_refuses_a_garbled_aggressor(tmp_path):
    for aggressor in (model.Aggressor("xtalk", 7, 0x11, 0.0), model.Aggressor("next", 9, 0x11, 0.0),
                      model.Aggressor("fext", 15, 0, 0.0), model.Aggressor("next", 7, 0x11, float("nan"))):
        replay = model.Replay(labels=[0, 1] * 40, first=64, parity=0, own_offset=0, near_seed=0x7F, far_seed=0x1ACE,
                              balance=6, tap=0, aggressors=(aggressor,))
        with pytest.raises(model.ModelError):
            model.write_replay(replay, tmp_path / "bits.txt")
    text = (tmp_path / "bits.txt")
    replay = model.Replay(labels=[0, 1] * 40, first=64, parity=0, own_offset=0, near_seed=0x7F, far_seed=0x1ACE,
                          balance=6, tap=0, aggressors=(model.Aggressor("next", 7, 0x11, 0.0),))
    model.write_replay(replay, text)
    damaged = text.read_text().replace("next 7 17", "next 7 x")
    text.write_text(damaged)
    with pytest.raises(model.ModelError):
        model.run_model("replay", tmp_path / "garbled", [LINK, model.MODEL / "replay.sv"],
                        [f"params={TT}", f"bits={text}"], ("model_eye_mv",))


def test_silent_echo_error():
    assert model.eye_error_pct(12.0, 10.0, "echo") == pytest.approx(20.0)
    with pytest.raises(model.ModelError, match="echo"):
        model.eye_error_pct(12.0, 0.0, "echo")


# TRAINING WITH SKEW

@pytest.mark.parametrize("shift", [-30.0, 30.0])
def test_skewed_params_move_only_the_sampling_instants(tmp_path, shift):
    params = synthetic()
    moved = model.skewed_params(params, shift)
    assert np.asarray(moved.sample_ps) - np.asarray(params.sample_ps) == pytest.approx([shift] * model.PHASE_CODES)
    assert moved.edge_ps == params.edge_ps
    assert moved.far_pulse_mv == params.far_pulse_mv
    assert params.sample_ps[0] == 500.0 - 15.0 * (model.PHASE_CODES // 2)
    model.write_params(moved, tmp_path / "p.txt")
    assert model.read_params(tmp_path / "p.txt").sample_ps[0] == pytest.approx(params.sample_ps[0] + shift, abs=1e-4)


@pytest.mark.parametrize("shift", [float("nan"), float("inf"), "30"])
def test_garbled_skew_fails(shift):
    with pytest.raises(model.ModelError):
        model.skewed_params(synthetic(), shift)


def skew_run(margin, failures=0, assertions=0, code=31):
    return {"margin_trained_mv": margin, "model_failures": failures, "model_assertions": assertions,
            "rx_phase_code": code}


@pytest.mark.parametrize("early, late, worst", [(10.0, 30.0, 10.0), (30.0, 10.0, 10.0), (40.0, 50.0, 24.0)])
def test_skew_margin_is_the_worst(early, late, worst):
    nominal = {"margin_mv": 24.0, "model_failures": 0}
    figures = dict(model.skew_figures(nominal, {-30.0: skew_run(early, 2), 30.0: skew_run(late, 3)}))
    assert figures["margin_mv"] == worst
    assert figures["margin_after_mv"] == 24.0
    assert figures["skew_early_30_margin_mv"] == early
    assert figures["skew_late_30_margin_mv"] == late
    assert figures["skew_early_30_failures"] == 2
    assert figures["skew_failures"] == 5


def test_skew_assertion_leaves_the_margin_out():
    nominal = {"margin_mv": 24.0, "model_failures": 0}
    figures = dict(model.skew_figures(nominal, {-30.0: skew_run(50.0, assertions=1), 30.0: skew_run(40.0)}))
    assert "margin_mv" not in figures
    assert figures["skew_early_30_assertions"] == 1


@pytest.mark.parametrize("skewed", [{-30.0: skew_run(10.0)},
                                    {-30.0: skew_run(10.0), 15.0: skew_run(10.0)},
                                    {-30.0: skew_run(10.0), 30.0: {"model_failures": 0, "model_assertions": 0}}])
def test_skew_figures_want_every_training(skewed):
    with pytest.raises(model.ModelError):
        model.skew_figures({"margin_mv": 24.0, "model_failures": 0}, skewed)


def test_skew_figures_want_the_nominal_margin():
    with pytest.raises(model.ModelError):
        model.skew_figures({"model_failures": 0}, {-30.0: skew_run(10.0), 30.0: skew_run(10.0)})


def source_run(margin, failures=0, assertions=0):
    return {"model_failures": failures, "margin_mv": margin, "margin_trained_mv": margin + 100.0,
            "rx_phase_code": 19, "tx_phase_code": 40, "model_assertions": assertions}


def source_runs(changed=None):
    runs = {(phase, shift): source_run(40.0) for phase in model.source_phases(500.0) for shift in (0.0, -30.0, 30.0)}
    runs.update(changed or {})
    return runs


def test_source_phases_are_sixteenths_of_a_ui():
    assert model.source_phases(500.0) == tuple(31.25 * step for step in range(16))
    assert model.source_phases(400.0)[:3] == (0.0, 25.0, 50.0) and model.source_phases(400.0)[-1] == 375.0
    names = {model.source_name(phase, 0.0) for phase in model.source_phases(500.0)}
    assert len(names) == 16 and "source_437p5" in names and "source_31p25" in names
    for ui in (0.0, float("nan"), "500"):
        with pytest.raises(model.ModelError):
            model.source_phases(ui)


@pytest.mark.parametrize("first, second", [((125.0, 0.0), (375.0, 30.0)), ((375.0, 30.0), (125.0, 0.0))])
def test_source_figures_take_the_worst(first, second):
    # the training at shift 0 gives its margin with +-30 ps after training, a shifted one its trained margin
    def margin_of(key, value):
        return source_run(value) if key[1] == 0 else dict(source_run(0.0), margin_trained_mv=value)

    runs = source_runs({first: dict(margin_of(first, 12.5), model_failures=2),
                        second: dict(margin_of(second, -7.5), model_failures=5)})
    figures = dict(model.source_figures(runs, 500.0))
    assert figures["source_margin_mv"] == -7.5
    assert figures["source_failures"] == 5
    assert figures[f"{model.source_name(*first)}_margin_mv"] == 12.5
    assert figures["source_125_margin_mv"] == (12.5 if first == (125.0, 0.0) else -7.5)
    assert figures["source_375_skew_late_30_margin_mv"] == (-7.5 if second == (375.0, 30.0) else 12.5)
    assert figures["source_0_margin_mv"] == 40.0 and figures["source_0_skew_early_30_margin_mv"] == 140.0


def test_source_figures_with_an_assertion_leave_the_rows_out():
    figures = dict(model.source_figures(source_runs({(250.0, -30.0): source_run(30.0, assertions=2)}), 500.0))
    assert "source_failures" not in figures and "source_margin_mv" not in figures
    assert figures["source_assertions"] == 2
    assert figures["source_250_skew_early_30_assertions"] == 2


def test_source_figures_want_every_training_and_figure():
    runs = source_runs()
    del runs[(375.0, 30.0)]
    with pytest.raises(model.ModelError):
        model.source_figures(runs, 500.0)
    with pytest.raises(model.ModelError):
        model.source_figures(source_runs(), 400.0)
    garbled = source_runs()
    del garbled[(0.0, 0.0)]["margin_mv"]
    with pytest.raises(model.ModelError):
        model.source_figures(garbled, 500.0)
