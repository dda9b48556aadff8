"""The sweeps' choice of code on fixed maps of passing rx codes and of tx codes whose echo agrees with our
current bit (rtl/phase.sv in Icarus)."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^((?:rx|tx) code (\d+)|sweep failed|sweep did not end)$")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("phase") / "phase.vvp"
    sources = [ROOT / "rtl" / "noonecho_pkg.sv", ROOT / "rtl" / "phase.sv", ROOT / "tests" / "cases" / "logic_phase_sweep.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "logic_phase_sweep"] + [str(s) for s in sources],
                   check=True, capture_output=True)
    return path


def sweep(binary, passing, transmit=False, second=False):
    value = 0
    for code in passing:
        value |= 1 << code
    arguments = [f"+{'tx_map' if transmit else 'map'}={value:016x}"] + (["+second"] if second else [])
    run = subprocess.run(["vvp", "-n", str(binary)] + arguments, check=True, capture_output=True, text=True)
    found = [RESULT.match(line) for line in run.stdout.splitlines()]
    found = [match for match in found if match]
    assert len(found) == 1, run.stdout
    if found[0].group(2) is None:
        return found[0].group(1)
    return int(found[0].group(2))


# A run bounded by failing codes at both ends is centred, and wins over wider parts that the range cuts
# only where it is the wider itself.
def test_bounded_run_centred(binary):
    assert sweep(binary, range(10, 41)) == 25


def test_wider_bounded_run_wins_over_cut_parts(binary):
    assert sweep(binary, list(range(0, 6)) + list(range(20, 51)) + list(range(58, 64))) == 35


# Two runs that meet both ends are one eye: the union, less the two codes that the range's excess over
# a UI may count twice, is centred from the top run's start, wrapping past code 63. The wider part at
# the top and at the bottom in turn; the centre of the wider part alone would be 52 and 8.
def test_union_with_the_top_part_wider(binary):
    assert sweep(binary, list(range(41, 64)) + list(range(0, 12))) == 57


def test_union_with_the_bottom_part_wider(binary):
    assert sweep(binary, list(range(53, 64)) + list(range(0, 18))) == 2


# A run cut at one end only, with nothing at the other end, is centred on its own.
@pytest.mark.parametrize("passing, code", [(range(0, 21), 10), (range(40, 64), 51), (range(64), 31)])
def test_run_cut_at_one_end_centred(binary, passing, code):
    assert sweep(binary, passing) == code


def test_no_passing_code_fails(binary):
    assert sweep(binary, []) == "sweep failed"


def test_missing_map_stops(binary):
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "no +map=" in run.stdout + run.stderr
    assert not any(RESULT.match(line) for line in run.stdout.splitlines())


def agreeing(*runs):
    return [code for start, stop in runs for code in range(start, stop)]


# The transmit sweep centres the widest run of agreeing codes and the short run after it. Where that run is
# cut by the range, the second end takes the code halfway between the middle code and the one 9 codes
# past its own edge nearest code 24, the first code that agrees after a run that does not.
@pytest.mark.parametrize("second", [False, True])
def test_bounded_tx_run_centred_at_both_ends(binary, second):
    assert sweep(binary, agreeing((4, 43), (47, 64)), transmit=True, second=second) == 25


def test_first_end_centres_a_cut_tx_run(binary):
    assert sweep(binary, agreeing((0, 31), (35, 64)), transmit=True) == 17


def test_second_end_shares_a_cut_tx_run(binary):
    assert sweep(binary, agreeing((0, 31), (35, 64)), transmit=True, second=True) == (35 + 32) // 2 + 9


# the edge nearest code 24 seen first (32 against 62), then second (34 against 4)
@pytest.mark.parametrize("runs, edge", [(((0, 28), (32, 58), (62, 64)), 32), (((4, 30), (34, 64)), 34)])
def test_second_end_takes_the_edge_nearest_code_24(binary, runs, edge):
    assert sweep(binary, agreeing(*runs), transmit=True, second=True) == (edge + 32) // 2 + 9


def test_second_end_without_an_edge_keeps_the_centre(binary):
    assert sweep(binary, range(64), transmit=True, second=True) == 31
