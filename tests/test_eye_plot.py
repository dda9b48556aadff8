import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import eye_plot  # noqa: E402
from noonecho import measure  # noqa: E402

UI = 500e-12


def lane_table(folder, value):
    time = np.arange(0, 20e-9, 5e-12)
    ck = np.where((time % (2 * UI)) < UI, 1.2, 0.0)
    # the lane deck's columns: sum_p sum_n ck ckb vtt supply pad rx_word_clock rx_word0..15
    zeros = np.zeros_like(time)
    columns = [value(time), zeros, ck, 1.2 - ck] + [zeros] * 20
    rows = np.column_stack([time, *columns])
    (folder / "lane.txt").write_text("\n".join(" ".join(f"{number:.9e}" for number in row) for row in rows) + "\n")


def test_folded_slices_are_centred_on_the_sampling_instants(tmp_path):
    # sum_p - sum_n peaks 100 ps after every clock edge, so within half a UI each slice peaks at +100 ps
    lane_table(tmp_path, lambda time: 0.1 * np.cos(2 * np.pi * ((time - 100e-12) % UI) / UI))
    offsets, traces = eye_plot.folded(tmp_path, 1.2, UI, 2e-9)
    assert len(traces) > 20
    inner = np.abs(offsets) < UI / 2
    peaks = offsets[inner][np.argmax(traces[:, inner], axis=1)]
    assert peaks == pytest.approx(np.full(len(traces), 100e-12), abs=15e-12)


def test_folded_without_clock_edges_fails(tmp_path):
    lane_table(tmp_path, lambda time: np.zeros_like(time))
    with pytest.raises(measure.MeasurementError):
        eye_plot.folded(tmp_path, 1.2, UI, 19e-9)


def test_folded_missing_table_fails(tmp_path):
    with pytest.raises(Exception):
        eye_plot.folded(tmp_path, 1.2, UI, 0.0)
