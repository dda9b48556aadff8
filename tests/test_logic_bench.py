import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case_text(name):
    return (CASES / f"logic_case_{name}.txt").read_text()


# ONE CASE

def test_clean_case():
    result = run.parse_case("nominal", case_text("pass"))
    assert (result.failures, result.x_outputs, result.cal_fail_flagged, result.time_us) == (0, 0, 0, 61)
    assert result.messages == []


def test_failure_lines_kept():
    result = run.parse_case("faults", case_text("two_fails"))
    assert (result.failures, result.x_outputs, result.cal_fail_flagged) == (2, 3, 1)
    assert len(result.messages) == 2


def test_model_assertion_counts():
    result = run.parse_case("equal_roles", case_text("model_error"))
    assert result.failures == 2
    assert any("link_model" in line for line in result.messages)


@pytest.mark.parametrize("name, case", [
    ("no_result", "nominal"),
    ("miscount", "nominal"),
    ("other_case", "nominal"),
    ("garbled", "nominal"),
    ("two_results", "nominal"),
])
def test_bad_output_fails(name, case):
    with pytest.raises(run.BenchError):
        run.parse_case(case, case_text(name))


def test_training_time_read():
    assert run.parse_case("nominal", case_text("trained")).trained_us == [619]
    assert run.parse_case("nominal", case_text("pass")).trained_us == []


def test_training_line_of_another_case_fails():
    with pytest.raises(run.BenchError):
        run.parse_case("nominal", case_text("trained_other"))


def test_empty_output_fails():
    with pytest.raises(run.BenchError):
        run.parse_case("nominal", "")


# ALL CASES

def results(flag_in_faults, flag_elsewhere):
    made = []
    for index, name in enumerate(run.CASES):
        flag = flag_in_faults if name == run.FLAG_CASE else flag_elsewhere
        made.append(run.CaseResult(name, index, 2 * index, flag, 10))
    return made


@pytest.mark.parametrize("reverse", [False, True])
def test_totals_in_either_order(reverse):
    made = results(1, 0)
    if reverse:
        made.reverse()
    count = len(run.CASES)
    reset_index = run.CASES.index(run.RESET_CASE)
    assert run.combine(made) == (count * (count - 1) // 2, 2 * reset_index, 1)


# Verilator's two-state values show no unknown output, so only the Icarus reset case counts them.
@pytest.mark.parametrize("reverse", [False, True])
def test_unknown_outputs_only_from_reset_case(reverse):
    made = [run.CaseResult(name, 0, 0 if name == run.RESET_CASE else 5, 1 if name == run.FLAG_CASE else 0, 10)
            for name in run.CASES]
    if reverse:
        made.reverse()
    assert run.combine(made) == (0, 0, 1)
    made = [run.CaseResult(name, 0, 3 if name == run.RESET_CASE else 0, 0, 10) for name in run.CASES]
    assert run.combine(made)[1] == 3


@pytest.mark.parametrize("reverse", [False, True])
def test_flag_only_from_calibration_case(reverse):
    made = results(0, 1)
    if reverse:
        made.reverse()
    assert run.combine(made)[2] == 0


def test_missing_case_fails():
    with pytest.raises(run.BenchError):
        run.combine(results(1, 0)[1:])
