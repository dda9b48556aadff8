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
# Every listed miss must fail, so the made-up results give each case at least one failure where a
# test wants none elsewhere.

def results(flag_in_faults, flag_elsewhere):
    made = []
    for index, name in enumerate(run.CASES):
        flag = flag_in_faults if name == run.FLAG_CASE else flag_elsewhere
        made.append(run.CaseResult(name, index, 2 * index, flag, 10))
    return made


def clean(name, failures=0, x_outputs=0, flag=0):
    missed = 1 if name in run.KNOWN_MISSES else 0
    return run.CaseResult(name, failures or missed, x_outputs, flag, 10)


@pytest.mark.parametrize("reverse", [False, True])
def test_totals_in_either_order(reverse):
    made = results(1, 0)
    if reverse:
        made.reverse()
    count = len(run.CASES)
    reset_index = run.CASES.index(run.RESET_CASE)
    cut_index = run.CASES.index("phase_cut")
    assert run.combine(made, misses=()) == (count * (count - 1) // 2, 2 * reset_index, 1, 0)
    assert run.combine(made, misses=("phase_cut",)) == (count * (count - 1) // 2 - cut_index, 2 * reset_index, 1,
                                                        cut_index)


# Verilator's two-state values show no unknown output, so only the Icarus reset case counts them.
@pytest.mark.parametrize("reverse", [False, True])
def test_unknown_outputs_only_from_reset_case(reverse):
    made = [clean(name, x_outputs=0 if name == run.RESET_CASE else 5, flag=1 if name == run.FLAG_CASE else 0)
            for name in run.CASES]
    if reverse:
        made.reverse()
    assert run.combine(made) == (0, 0, 1, len(run.KNOWN_MISSES))
    made = [clean(name, x_outputs=3 if name == run.RESET_CASE else 0) for name in run.CASES]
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


# KNOWN MISSES
# The list is empty now that phase_cut passes; its old logs still test the list's rules. The cut-eye
# case's log holds three failed checks, the faults case's two.

def with_logs(logs):
    made = [clean(name) for name in run.CASES if name not in logs]
    return made + [run.parse_case(name, case_text(log)) for name, log in logs.items()]


def test_launches_are_cases():
    assert set(run.KNOWN_MISSES) <= set(run.CASES)
    assert {f"launch_{k}" for k in range(8)} <= set(run.TRAINING_CASES)
    assert "phase_cut" in run.TRAINING_CASES


@pytest.mark.parametrize("reverse", [False, True])
def test_listed_miss_counted_apart(reverse):
    made = with_logs({"phase_cut": "phase_cut", "faults": "two_fails"})
    if reverse:
        made.reverse()
    failures, _, _, missed = run.combine(made, misses=("phase_cut",))
    assert (failures, missed) == (2, 3)


def test_listed_miss_that_passes_fails():
    made = with_logs({"phase_cut": "phase_cut_pass"})
    with pytest.raises(run.BenchError, match="listed miss phase_cut passes"):
        run.combine(made, misses=("phase_cut",))


def test_listed_miss_not_run_fails():
    made = [result for result in with_logs({"phase_cut": "phase_cut"}) if result.name != "phase_cut"]
    expected = tuple(name for name in run.CASES if name != "phase_cut")
    with pytest.raises(run.BenchError, match="listed miss phase_cut was not run"):
        run.combine(made, expected, ("phase_cut",))


def test_unlisted_case_counts_in_failures():
    made = with_logs({"phase_cut": "phase_cut", "faults": "two_fails"})
    assert run.combine(made, misses=())[0] == 5
    assert run.combine(made, misses=())[3] == 0


def test_miss_list_checked_on_its_own():
    made = with_logs({"phase_cut": "phase_cut"})
    assert run.listed_misses(made, ("phase_cut",)) == 3
    assert run.listed_misses(made) == 0
    with pytest.raises(run.BenchError):
        run.listed_misses(made, ("phase_cut", "nominal"))


# WIDENED PARAMETER FILE

widen_spec = importlib.util.spec_from_file_location("widen_params", CASES / "widen_params.py")
widen = importlib.util.module_from_spec(widen_spec)
widen_spec.loader.exec_module(widen)


def five_bit_text(points=4):
    """A 5-bit file whose tables are their own code numbers: echo row b holds b at every point."""
    lines = ["# made for the test", "format 1 1", "ui_ps 1 500"]
    lines.append("sample_ps 32 " + " ".join(str(100 + 15 * code) for code in range(32)))
    lines.append("edge_ps 32 " + " ".join(str(-150 + 15 * code) for code in range(32)))
    lines.append("echo_mid_mv 32 " + " ".join(str(code) for code in range(32)))
    lines.append(f"echo_pulse_mv {32 * points} " + " ".join(str(code) for code in range(32) for _ in range(points)))
    lines.append("cal_pu_ohm 32 " + " ".join(str(300 - code) for code in range(32)))
    lines.append("end 0")
    return "\n".join(lines) + "\n"


def widened_tables(text):
    _, keys = widen.read_params(widen.widen(text))
    return {name: [float(value) for value in values] for name, _, values in keys}


def test_sample_table_is_an_interpolator():
    sample = widened_tables(five_bit_text())["sample_ps"]
    assert len(sample) == 64
    # one clock period of 1000 ps from the same code 0, quadrants exactly 250 ps apart
    assert sample[0] == pytest.approx(100.0)
    assert [sample[16], sample[32], sample[48]] == pytest.approx([350.0, 600.0, 850.0], abs=1e-3)
    steps = [later - earlier for earlier, later in zip(sample, sample[1:] + [sample[0] + 1000.0])]
    assert sum(steps) == pytest.approx(1000.0, abs=1e-3)
    # sine quadrature with linear weights: 10.6 ps at a quadrant's ends, 19.8 ps in its middle
    assert min(steps) == pytest.approx(10.59, abs=0.01)
    assert max(steps) == pytest.approx(19.80, abs=0.01)
    assert steps[0] < steps[7] and steps[15] < steps[8]


def test_edge_table_stays_a_line():
    edge = widened_tables(five_bit_text())["edge_ps"]
    # 1.8 times the 465 ps of the 5-bit line, from the same code 0, 13.29 ps a code
    assert len(edge) == 64
    assert edge[0] == pytest.approx(-150.0)
    assert edge[63] - edge[0] == pytest.approx(1.8 * 465.0, abs=0.01)
    assert edge[1] - edge[0] == pytest.approx(1.8 * 465.0 / 63, abs=0.01)


def test_missing_ui_fails():
    lines = [line for line in five_bit_text().splitlines() if not line.startswith("ui_ps")]
    with pytest.raises(widen.ParamError):
        widen.widen("\n".join(lines) + "\n")


def test_balance_tables_at_a_quarter_step():
    tables = widened_tables(five_bit_text(points=4))
    middle = tables["echo_mid_mv"]
    assert len(middle) == 128
    assert (middle[0], middle[127]) == (pytest.approx(0.0), pytest.approx(31.0))
    assert middle[4] == pytest.approx(4 * 31 / 127, abs=1e-5)
    pulses = tables["echo_pulse_mv"]
    assert len(pulses) == 128 * 4
    assert pulses[4 * 100:4 * 101] == pytest.approx([100 * 31 / 127] * 4, abs=1e-4)


def test_other_keys_copied():
    tables = widened_tables(five_bit_text())
    assert tables["cal_pu_ohm"] == [300.0 - code for code in range(32)]
    assert tables["ui_ps"] == [500.0]


def test_committed_file_is_the_generator_output():
    source = (CASES / "model_params_tt_5bit.txt").read_text()
    assert (CASES / "model_params_tt.txt").read_text() == widen.widen(source)


@pytest.mark.parametrize("damage", ["count", "text", "end", "short_table", "repeat"])
def test_damaged_source_fails(damage):
    lines = five_bit_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("sample_ps "))
    if damage == "count":
        lines[index] = lines[index].replace("sample_ps 32", "sample_ps 33", 1)
    elif damage == "text":
        lines[index] = lines[index].replace(" 115 ", " x ", 1)
    elif damage == "end":
        lines = lines[:-1]
    elif damage == "short_table":
        lines[index] = "sample_ps 31 " + " ".join(lines[index].split()[3:])
    else:
        lines.insert(index, lines[index])
    with pytest.raises(widen.ParamError):
        widen.widen("\n".join(lines) + "\n")
