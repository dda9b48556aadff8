import subprocess
import sys
from pathlib import Path

import pytest

from noonecho import energy

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_plan_budget():
    # the plan's table: 10.1 mW at 2 Gb/s is 5.05 pJ/bit
    result = energy.budget(energy.read_currents(CASES / "energy_currents_plan.txt"), 1.2, 2e9, 5.05)
    assert result.total_mw == pytest.approx(10.1, abs=1e-3)
    assert result.total_pj == pytest.approx(5.05, abs=1e-3)
    assert result.difference_pj == pytest.approx(0.0, abs=1e-3)
    assert [row[0] for row in result.rows][:2] == ["driver", "replica"]
    assert result.rows[0][3] == pytest.approx(1.8)


@pytest.mark.parametrize("measured, difference", [(4.0, 1.0), (6.0, -1.0)])
def test_difference_sign_both_ways(measured, difference):
    result = energy.budget({"driver": 5.0, "replica": 10.0 / 3}, 1.2, 2e9, measured)
    assert result.total_pj == pytest.approx(5.0)
    assert result.difference_pj == pytest.approx(difference)
    assert result.difference_pct == pytest.approx(difference / measured * 100)


def test_rate_and_supply_scale():
    base = energy.budget({"driver": 1.0}, 1.2, 2e9, 1.0).total_pj
    assert energy.budget({"driver": 1.0}, 1.2, 4e9, 1.0).total_pj == pytest.approx(base / 2)
    assert energy.budget({"driver": 1.0}, 0.6, 2e9, 1.0).total_pj == pytest.approx(base / 2)
    assert base == pytest.approx(0.6)


@pytest.mark.parametrize("currents, vdd, rate, measured", [
    ({}, 1.2, 2e9, 5.0),
    ({"driver": -1.0}, 1.2, 2e9, 5.0),
    ({"driver": float("nan")}, 1.2, 2e9, 5.0),
    ({"driver": "3"}, 1.2, 2e9, 5.0),
    ({"driver": 3.0}, 0.0, 2e9, 5.0),
    ({"driver": 3.0}, 1.2, 2e9, 0.0),
    ({"driver": 3.0}, 1.2, 2e9, None),
])
def test_bad_inputs_fail(currents, vdd, rate, measured):
    with pytest.raises(energy.EnergyError):
        energy.budget(currents, vdd, rate, measured)


@pytest.mark.parametrize("name", ["energy_currents_garbled.txt", "energy_currents_short.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(energy.EnergyError):
        energy.read_currents(CASES / name)


def test_command_prints_table_and_figures():
    run = subprocess.run([sys.executable, "-m", "noonecho.energy", str(CASES / "energy_currents_plan.txt"), "--vdd",
                          "1.2", "--measured-pj", "3.81"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert "sum of blocks" in run.stdout
    assert "energy_difference_pj = 1.24" in run.stdout
    bad = subprocess.run([sys.executable, "-m", "noonecho.energy", str(CASES / "energy_currents_garbled.txt"), "--vdd",
                          "1.2", "--measured-pj", "3.81"], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
