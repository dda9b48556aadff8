import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from noonecho import prbs

ROOT = Path(__file__).resolve().parent.parent
WORD = re.compile(r"^word (\d+) (\d+) lock7 (\d) lock15 (\d) errors (\d+)$")


def simulate(tmp_path, role, flip=-1):
    binary = tmp_path / "prbs.vvp"
    sources = [ROOT / "rtl" / "noonecho_pkg.sv", ROOT / "rtl" / "prbs.sv", ROOT / "tests" / "cases" / "logic_prbs_words.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_prbs_words"] + [str(s) for s in sources],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+role={role}", f"+flip={flip}"], check=True,
                         capture_output=True, text=True)
    rows = [WORD.match(line) for line in run.stdout.splitlines()]
    rows = [tuple(int(value) for value in row.groups()) for row in rows if row]
    assert len(rows) == 40
    return rows


# The first word after reset is the register's reset value; the stream starts with the second.
@pytest.mark.parametrize("role, order", [(0, 7), (1, 15)])
def test_words_match_python_prbs(tmp_path, role, order):
    rows = simulate(tmp_path, role)
    words = [row[1] for row in rows[1:]]
    assert np.array_equal(words, prbs.prbs_words(order, len(words)))


@pytest.mark.parametrize("role", [0, 1])
def test_far_polynomial_locks_alone(tmp_path, role):
    last = simulate(tmp_path, role)[-1]
    lock7, lock15 = last[2], last[3]
    assert (lock7, lock15) == ((0, 1) if role == 0 else (1, 0))


# A self-synchronous checker counts one wrong bit at the bit and again at the two taps that use it.
@pytest.mark.parametrize("role", [0, 1])
def test_one_flipped_bit_counts_three_errors(tmp_path, role):
    clean = simulate(tmp_path, role)
    flipped = simulate(tmp_path, role, flip=20)
    assert clean[-1][4] == 0
    assert flipped[-1][4] == 3
