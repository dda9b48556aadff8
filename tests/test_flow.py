import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


# SYNTHESIS AREA

def test_synthesis_area_without_buffers():
    area, counts = run.parse_synth_stat(case("synth_stat"))
    assert area == pytest.approx(98889.1848)
    assert counts["sg13g2_buf_1"] == 827
    assert counts["sg13g2_dfrbpq_1"] == 759
    areas = run.liberty_areas(case("liberty_cells"))
    assert areas["sg13g2_buf_16"] == pytest.approx(45.36)
    # 827, 75, 19, 16 and 2 buffers of 7.2576, 9.072, 14.5152, 23.5872 and 45.36 um2
    assert run.unbuffered_area(area, counts, areas) == pytest.approx(98889.1848 - 7426.3392)


def test_buffer_without_liberty_area_fails():
    area, counts = run.parse_synth_stat(case("synth_stat"))
    areas = run.liberty_areas(case("liberty_cells"))
    del areas["sg13g2_buf_8"]
    with pytest.raises(run.FlowError):
        run.unbuffered_area(area, counts, areas)


def test_truncated_statistics_fail():
    with pytest.raises(run.FlowError):
        run.parse_synth_stat(case("synth_stat_truncated"))


def test_statistics_of_another_design_fail():
    with pytest.raises(run.FlowError):
        run.parse_synth_stat(case("synth_stat"), design="nokit_top")


def test_floorplan_on_the_site_grid():
    core, die = run.floorplan(91462.8456, 0.5)
    assert core == "20.00 20.00 448.16 450.92"
    assert die == "0.00 0.00 468.16 470.92"
    x0, y0, x1, y1 = (float(value) for value in core.split())
    assert (x1 - x0) * (y1 - y0) == pytest.approx(91462.8456 / 0.5, rel=0.02)


# ROUTING VIOLATIONS

def test_clean_route():
    assert run.count_route_violations(case("route_drc_clean"), case("route_log_clean")) == 0


def test_violations_left():
    assert run.count_route_violations(case("route_drc_three"), case("route_log_three")) == 3


@pytest.mark.parametrize("report, log", [
    ("route_drc_two", "route_log_three"),
    ("route_drc_three", "route_log_clean"),
    ("route_drc_clean", "route_log_unfinished"),
])
def test_route_report_against_log_fails(report, log):
    with pytest.raises(run.FlowError):
        run.count_route_violations(case(report), case(log))


def test_antenna_nets():
    assert run.count_antenna_nets(case("antennas_two")) == 2


@pytest.mark.parametrize("text", [case("antennas_garbled"), ""])
def test_bad_antenna_report_fails(text):
    with pytest.raises(run.FlowError):
        run.count_antenna_nets(text)


# SLACK

def test_slow_corner_worse():
    assert run.worst_slacks(case("slack_slow_worse")) == pytest.approx((-0.421, 0.031))


def test_fast_corner_worse():
    assert run.worst_slacks(case("slack_fast_worse")) == pytest.approx((0.831, -0.022))


@pytest.mark.parametrize("name", ["slack_missing", "slack_garbled", "slack_unconstrained"])
def test_bad_slack_report_fails(name):
    with pytest.raises(run.FlowError):
        run.worst_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(run.FlowError):
        run.worst_slacks("")


# CELLS

def test_routed_cells_without_fill():
    # 19,589 fill cells of the routed design are left out
    assert run.count_cells(case("cells_routed")) == 7764


def test_physical_cells_left_out():
    assert run.count_cells(case("cells_physical")) == 152


@pytest.mark.parametrize("name", ["cells_macro", "cells_garbled"])
def test_bad_cell_report_fails(name):
    with pytest.raises(run.FlowError):
        run.count_cells(case(name))


def test_empty_cell_report_fails():
    with pytest.raises(run.FlowError):
        run.count_cells("")
