import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^RESULT done (\d) fail (\d) code (\d+)$")
HALF_UI = 18


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("phase") / "sweep.vvp"
    sources = [ROOT / "rtl" / "noonecho_pkg.sv", ROOT / "rtl" / "phase.sv", ROOT / "tests" / "cases" / "phase_sweep.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "phase_sweep"] + [str(s) for s in sources],
                   check=True, capture_output=True)
    return path


def sweep(binary, codes, transmit):
    run = subprocess.run(["vvp", "-n", str(binary), f"+codes={codes}", f"+transmit={int(transmit)}"],
                         capture_output=True, text=True, check=True)
    rows = [RESULT.match(line) for line in run.stdout.splitlines()]
    rows = [row for row in rows if row]
    if len(rows) != 1 or "ERROR" in run.stdout:
        raise RuntimeError(f"phase sweep: {len(rows)} result lines")
    done, fail, code = (int(value) for value in rows[0].groups())
    assert done + fail == 1
    return ("done" if done else "fail"), code


def runs(*parts):
    """A pattern from (character, count) pairs, code 0 first."""
    text = "".join(character * count for character, count in parts)
    assert len(text) == 64
    return text


# RECEIVE SWEEP ON THE CIRCLE

def test_wider_run_wins_in_either_order(binary):
    assert sweep(binary, runs(("0", 4), ("1", 20), ("0", 6), ("1", 25), ("0", 9)), False) == ("done", 42)
    assert sweep(binary, runs(("0", 4), ("1", 25), ("0", 6), ("1", 20), ("0", 9)), False) == ("done", 16)


def test_run_across_the_wrap(binary):
    # codes 52 to 63 and 0 to 19 pass, 32 codes from 52, centre 52 + 15 = 67, code 3
    assert sweep(binary, runs(("1", 20), ("0", 6), ("1", 20), ("0", 6), ("1", 12)), False) == ("done", 3)


def test_tie_keeps_the_run_found_first(binary):
    # the run across the wrap (47 to 9) is as wide as the run from 15 and counts as found last
    assert sweep(binary, runs(("1", 10), ("0", 5), ("1", 27), ("0", 5), ("1", 17)), False) == ("done", 28)
    assert sweep(binary, runs(("0", 5), ("1", 27), ("0", 5), ("1", 27)), False) == ("done", 18)


def test_run_ending_at_the_last_code_alone(binary):
    assert sweep(binary, runs(("0", 50), ("1", 14)), False) == ("done", 56)


@pytest.mark.parametrize("codes", [runs(("1", 64)), runs(("0", 64))])
def test_every_code_alike_fails(binary, codes):
    assert sweep(binary, codes, False)[0] == "fail"


# TRANSMIT SWEEP ON A LINE

def test_bounded_run_is_centred(binary):
    assert sweep(binary, runs(("+", 10), ("-", 2), ("+", 36), ("-", 2), ("+", 14)), True) == ("done", 29)


@pytest.mark.parametrize("sign, other", [("+", "-"), ("-", "+")])
def test_cut_run_placed_from_its_bounded_end(binary, sign, other):
    # the run is cut at code 63 and bounded below at code 33, or cut at code 0 and bounded above at 32
    assert sweep(binary, runs((sign, 30), (other, 3), (sign, 31)), True) == ("done", 33 + HALF_UI - 1)
    assert sweep(binary, runs((sign, 33), (other, 3), (sign, 28)), True) == ("done", 33 - HALF_UI)


def test_whole_range_of_one_sign_fails(binary):
    assert sweep(binary, runs(("+", 64)), True)[0] == "fail"
    assert sweep(binary, runs(("-", 64)), True)[0] == "fail"


def test_garbled_pattern_fails(binary):
    with pytest.raises(RuntimeError):
        sweep(binary, "1" * 63, False)
