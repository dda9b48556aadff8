import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import driver  # noqa: E402
import lane  # noqa: E402

VDD = 1.2
CASES = ROOT / "tests" / "cases"


# IMPEDANCE FROM TWO POINTS

def test_pull_up_known_answer():
    low, high = 0.575, 0.625
    assert driver.output_impedance(low, (VDD - low) / 50, high, (VDD - high) / 50) == pytest.approx(50, rel=1e-9)


def test_pull_down_known_answer():
    low, high = 0.575, 0.625
    assert driver.output_impedance(low, -low / 40, high, -high / 40) == pytest.approx(40, rel=1e-9)


def test_points_in_falling_order_fail():
    with pytest.raises(lane.BenchError):
        driver.output_impedance(0.625, (VDD - 0.625) / 50, 0.575, (VDD - 0.575) / 50)


def test_current_rising_with_the_pad_fails():
    with pytest.raises(lane.BenchError):
        driver.output_impedance(0.575, -0.575 / 50, 0.625, 0.625 / 50)


def test_point_not_finite_fails():
    with pytest.raises(lane.BenchError):
        driver.output_impedance(0.575, float("nan"), 0.625, 0.01)


def test_chord_both_rails():
    assert driver.chord_impedance(VDD, VDD / 2, VDD / 2 / 48) == pytest.approx(48)
    assert driver.chord_impedance(0.0, VDD / 2, -VDD / 2 / 52) == pytest.approx(52)
    with pytest.raises(lane.BenchError):
        driver.chord_impedance(0.0, VDD / 2, VDD / 2 / 52)


def test_driver_log_gives_both_sides():
    log = (CASES / "driver_impedance_log.txt").read_text()
    result = driver.impedance_from_log(log, VDD)
    assert result.pull_up == pytest.approx(50, rel=1e-6)
    assert result.pull_down == pytest.approx(45, rel=1e-6)
    assert result.pull_up_chord == pytest.approx(48, rel=1e-6)
    assert result.pull_down_chord == pytest.approx(44, rel=1e-6)


@pytest.mark.parametrize("name", ["driver_impedance_missing.txt", "driver_impedance_text.txt",
                                  "driver_impedance_short.txt"])
def test_garbled_driver_log_fails(name):
    with pytest.raises(lane.BenchError):
        driver.impedance_from_log((CASES / name).read_text(), VDD)


# CALIBRATION SEARCH

def ladder_tables(up_flip, down_flip, offset=0.0):
    """Tables with a 6 mV step a code that cross vdd/2 between each flip code and the next."""
    codes = np.arange(driver.CODES)
    up = VDD / 2 + 0.006 * (codes - up_flip - 0.5)
    down = np.empty((driver.CODES, driver.CODES))
    for pull_up in codes:
        down[pull_up] = VDD / 2 - 0.006 * (codes - down_flip - 0.5) + 0.006 * (pull_up - up_flip) + offset
    return driver.CalTables(up, down, VDD / 2)


@pytest.mark.parametrize("up_flip, down_flip", [(20, 9), (9, 20)])
def test_search_finds_both_codes(up_flip, down_flip):
    result = driver.calibrate(ladder_tables(up_flip, down_flip))
    assert (result.pull_up.code, result.pull_down.code) == (up_flip, down_flip)
    assert result.pull_up.neighbour == up_flip + 1
    assert (result.pull_up.compare, result.pull_up.neighbour_compare) == (0, 1)
    assert (result.pull_down.compare, result.pull_down.neighbour_compare) == (1, 0)
    assert result.failures == 0


def test_pull_down_follows_the_calibrated_pull_up():
    # A pull-up found one code higher raises the pull-down step's node by one step, so pd moves up by one.
    tables = ladder_tables(20, 9)
    tables.up = tables.up - 0.006
    result = driver.calibrate(tables)
    assert (result.pull_up.code, result.pull_down.code) == (21, 10)


@pytest.mark.parametrize("level, code", [(VDD, 0), (0.0, 31)])
def test_zq_open_or_shorted_fails(level, code):
    tables = ladder_tables(16, 16)
    tables.up = np.full(driver.CODES, level)
    result = driver.calibrate(tables)
    assert result.pull_up.code == code
    assert result.pull_up.failed
    assert result.failures >= 1


@pytest.mark.parametrize("offset, code", [(1.0, 31), (-1.0, 0)])
def test_pull_down_at_a_rail_fails(offset, code):
    result = driver.calibrate(ladder_tables(16, 16, offset))
    assert result.pull_down.code == code
    assert result.pull_down.failed
    assert not result.pull_up.failed


def test_search_needs_every_code():
    with pytest.raises(lane.BenchError):
        driver.search([0] * 31, keep=0)


# TABLES FROM THE LOG

def table_log(up, reference):
    return "\n".join(["cal_up = " + " ".join(f"{value:g}" for value in up),
                      "cal_reference = " + " ".join(f"{value:g}" for value in reference)]) + "\n"


def test_up_table_and_reference_from_the_log():
    codes = np.arange(driver.CODES)
    up, reference = driver.cal_up_from_log(table_log(codes * 0.01, [0.6] * 16 + [0.6004] * 16))
    assert up[7] == pytest.approx(0.07)
    assert up[31] == pytest.approx(0.31)
    assert reference == pytest.approx(0.6002)


@pytest.mark.parametrize("up, reference", [
    ([0.5] * 31, [0.6] * 32),
    ([0.5] * 32, [0.6] * 33),
    ([0.5] * 31 + [float("nan")], [0.6] * 32),
    ([0.5] * 32, [0.6] * 31 + [0.61])])
def test_bad_tables_fail(up, reference):
    with pytest.raises(lane.BenchError):
        driver.cal_up_from_log(table_log(up, reference))


@pytest.mark.parametrize("log", ["cal_up = 0.5\n", "cal_down = " + "0.5 " * 31 + "\n",
                                 "cal_down = " + "0.5 " * 31 + "x\n"])
def test_tables_missing_or_garbled_fail(log):
    with pytest.raises(lane.BenchError):
        if log.startswith("cal_up"):
            driver.cal_up_from_log(log)
        else:
            driver.finite_values(log, "cal_down")


def corner_for_decks(tmp_path):
    return lane.Corner("tt", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 2e9)


@pytest.mark.parametrize("code", [5, 26])
def test_down_deck_holds_the_pull_up_code(tmp_path, code):
    # The pull-down row is simulated at the pull-up code that the search chose, with the pull-up copy on.
    lines = driver.cal_down_deck(corner_for_decks(tmp_path), code)
    assert f"v_pu_code pu_code 0 {code}" in lines
    assert "alter v_select dc = 1.2" in lines
    assert [line for line in lines if line.startswith("dc ")] == ["dc v_pd_code 0 31 1"]


def test_up_deck_sweeps_the_pull_up_code_alone(tmp_path):
    lines = driver.cal_up_deck(corner_for_decks(tmp_path))
    assert [line for line in lines if line.startswith("dc ")] == ["dc v_pu_code 0 31 1"]
    assert not any(line.startswith("alter v_select") for line in lines)


def test_calibration_reads_the_down_row_under_its_pull_up_code():
    tables = ladder_tables(20, 9)
    only_row = driver.CalTables(tables.up, {20: tables.down[20]}, tables.reference)
    result = driver.calibrate(only_row)
    assert (result.pull_up.code, result.pull_down.code) == (20, 9)
    assert driver.pull_up_search(tables.up, tables.reference).code == 20


def test_a_down_row_under_another_pull_up_code_is_not_read():
    tables = ladder_tables(20, 9)
    with pytest.raises(KeyError):
        driver.calibrate(driver.CalTables(tables.up, {21: tables.down[21]}, tables.reference))


# COMPARATOR THRESHOLD

def ramp(center, span, step):
    rising = np.arange(center - span, center + span + step / 2, step)
    return np.concatenate([rising, rising[::-1]])


@pytest.mark.parametrize("on, off", [(0.6035, 0.5965), (0.5965, 0.6035)])
def test_ramp_thresholds_both_orders(on, off):
    levels = ramp(0.6, 0.01, 0.001)
    half = levels.size // 2
    bits = np.concatenate([(levels[:half] > on).astype(int), (levels[half:] > off).astype(int)])
    rising, falling = driver.ramp_thresholds(levels, bits)
    assert rising == pytest.approx(on, abs=1e-9)
    assert falling == pytest.approx(off, abs=1e-9)


@pytest.mark.parametrize("case", ["never", "twice", "inverted", "ragged", "flat"])
def test_ramp_without_one_clean_flip_fails(case):
    levels = ramp(0.6, 0.01, 0.001)
    bits = (levels > 0.6).astype(int)
    if case == "never":
        bits[:] = 0
    elif case == "twice":
        bits[3] = 1
    elif case == "inverted":
        bits = 1 - bits
    elif case == "ragged":
        bits = bits[:-1]
    elif case == "flat":
        levels[2] = levels[1]
    with pytest.raises(lane.BenchError):
        driver.ramp_thresholds(levels, bits)


def test_compare_levels():
    assert driver.compare_bits([0.01, 1.19, 6e-8], VDD) == [0, 1, 0]
    with pytest.raises(lane.BenchError):
        driver.compare_bits([0.6], VDD)
    with pytest.raises(lane.BenchError):
        driver.compare_bits([float("nan")], VDD)
