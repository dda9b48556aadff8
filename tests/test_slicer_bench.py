import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
import slicer  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log(name):
    return (CASES / f"slicer_log_{name}.txt").read_text()


# KNOWN ANSWERS

def test_good_log_gives_known_figures():
    figures = slicer.figures(slicer.read_log(log("good")))
    assert figures["offset_mv"] == pytest.approx(2.1)
    assert figures["offset_before_mv"] == pytest.approx(12.0)
    assert figures["decision_ps"] == pytest.approx(262.0)
    assert figures["trim_failures"] == 0


def test_range_log_gives_known_figures():
    figures = slicer.range_figures(slicer.read_range(log("good")))
    # even: 52 - 12 = 40 and 12 - (-20) = 32; odd: 30 - (-4) = 34 and -4 - (-41) = 37
    assert figures["trim_range_mv"] == pytest.approx(32.0)
    assert figures["trim_step_mv"] == pytest.approx(72.0 / 63)


def test_range_worst_taken_in_both_orders():
    # smaller side on the even slicer, then on the odd one (odd: 30 - 4 = 26)
    assert slicer.range_figures(slicer.read_range(log("good")))["trim_range_mv"] == pytest.approx(32.0)
    assert slicer.range_figures(slicer.read_range(log("range_odd_smaller")))["trim_range_mv"] == pytest.approx(26.0)
    # coarser step on the even slicer (72/63), then on the odd one (90/63)
    assert slicer.range_figures(slicer.read_range(log("range_odd_smaller")))["trim_step_mv"] == pytest.approx(90.0 / 63)


def test_range_without_mid_between_its_ends_fails():
    with pytest.raises(lane.BenchError):
        slicer.range_figures(slicer.read_range(log("range_swapped")))


def test_codes_and_signs_of_each_slicer():
    results = slicer.read_log(log("good"))
    assert (results["even"].code, results["odd"].code) == (44, 28)
    assert results["even"].offset_after == pytest.approx(0.6e-3)
    assert results["odd"].offset_after == pytest.approx(-2.1e-3)
    assert slicer.read_range(log("good"))["even"].trim_step > 0


def test_worst_taken_in_both_orders():
    # residual worse on the odd slicer, then on the even one; decision slower on even, then on odd
    assert slicer.figures(slicer.read_log(log("good")))["offset_mv"] == pytest.approx(2.1)
    assert slicer.figures(slicer.read_log(log("even_worse")))["offset_mv"] == pytest.approx(7.1)
    assert slicer.figures(slicer.read_log(log("good")))["decision_ps"] == pytest.approx(262.0)
    assert slicer.figures(slicer.read_log(log("odd_worse")))["decision_ps"] == pytest.approx(281.0)


def test_model_terms_follow_the_threshold_sign():
    terms = slicer.model_terms(slicer.read_range(log("good")))
    # a threshold of +12 mV is an additive input term of -12 mV, and a higher code lowers the threshold
    assert terms["even"]["v_raw"] == pytest.approx(-0.012)
    assert terms["even"]["g_trim"] == pytest.approx(0.072 / 63)
    assert terms["odd"]["v_raw"] == pytest.approx(0.004)


def test_flip_with_the_lower_neighbour_is_accepted():
    assert slicer.figures(slicer.read_log(log("flip_below")))["trim_failures"] == 0
    assert slicer.figures(slicer.read_log(log("flip_wrong_side")))["trim_failures"] == 1


def test_search_without_flip_counts_as_failure():
    figures = slicer.figures(slicer.read_log(log("no_flip")))
    assert figures["trim_failures"] == 1


# BROKEN INPUT

@pytest.mark.parametrize("name", ["bracket", "garbled", "missing", "empty_value"])
def test_broken_log_fails(name):
    with pytest.raises(lane.BenchError):
        slicer.read_log(log(name))


@pytest.mark.parametrize("name", ["bracket_range", "garbled_range", "missing_range"])
def test_broken_range_log_fails(name):
    with pytest.raises(lane.BenchError):
        slicer.read_range(log(name))


def test_decision_beyond_the_period_fails():
    with pytest.raises(lane.BenchError):
        slicer.figures(slicer.read_log(log("late")))


def test_decks_carry_their_searches():
    corner = lane.Corner("tt", 1.2, Path("header.spice"), Path("cells.spice"), Path("."), 2e9)
    text = "\n".join(slicer.slicer_deck(corner))
    assert "trim_even0" in text and "trim_odd5" in text
    assert "setseed" not in text
    # mid-code bisection, the six search steps, the three flip checks, the trimmed bisection and the decision run
    assert sum(line.startswith("tran ") for line in text.splitlines()) == 6 + 6 + 3 + 5 + 1
    assert "threshold_bottom" not in text
    text = "\n".join(slicer.range_deck(corner))
    # mid-code bisection, then the bisections at both ends of the code
    assert sum(line.startswith("tran ") for line in text.splitlines()) == 6 + 5 + 5
    assert "threshold_bottom_even" in text and "threshold_top_odd" in text and "code_even" in text
