import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def finger(name, drain, source, ad, as_, pd, ps, gate="g", bulk="vss", w="0.3u", l="0.13u",
           model="sg13_lv_nmos"):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} "
            f"w={w} l={l} pre_layout=0\n")


def device(line):
    fields = line.split()
    parameters = dict(field.split("=") for field in fields[6:])
    return fields[:6], parameters


def run(netlist, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--output", str(output)],
                          capture_output=True, text=True)


# MERGED VALUES

def test_two_fingers_take_the_mean():
    lines = [finger("X1", "a", "b", "57f", "57f", "0.68u", "0.68u"),
             finger("X2", "a", "b", "79.5f", "79.5f", "0.83u", "0.83u")]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 1)
    assert len(merged) == 1
    nodes, parameters = device(merged[0])
    assert nodes == ["X1", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameters["m"] == "2"
    for key in ("ad", "as"):
        assert merge_fingers.number(parameters[key]) == pytest.approx(6.825e-14, rel=1e-4)
    for key in ("pd", "ps"):
        assert merge_fingers.number(parameters[key]) == pytest.approx(0.755e-6, rel=1e-4)
    assert (parameters["w"], parameters["l"], parameters["pre_layout"]) == ("0.3u", "0.13u", "0")


def test_three_fingers_keep_the_total():
    lines = [finger(f"X{i}", "a", "b", "0.1p", "50f", "1u", "0.5u") for i in range(3)]
    merged, before, after = merge_fingers.merge(lines)
    _, parameters = device(merged[0])
    assert parameters["m"] == "3"
    assert merge_fingers.number(parameters["ad"]) * 3 == pytest.approx(3e-13, rel=1e-4)
    assert merge_fingers.number(parameters["as"]) * 3 == pytest.approx(1.5e-13, rel=1e-4)


# SWAPPED FINGERS

@pytest.mark.parametrize("swapped_first", [False, True])
def test_swapped_finger_exchanges_its_junctions(swapped_first):
    # a to b: 60f on a, 100f on b; b to a: 40f on a, 20f on b
    straight = finger("X1", "a", "b", "60f", "100f", "1.0u", "1.6u")
    swapped = finger("X2", "b", "a", "20f", "40f", "0.4u", "0.8u")
    lines = [swapped, straight] if swapped_first else [straight, swapped]
    merged, _, after = merge_fingers.merge(lines)
    assert after == 1
    nodes, parameters = device(merged[0])
    values = {key: merge_fingers.number(parameters[key]) for key in merge_fingers.JUNCTION}
    on_a = {"area": 50e-15, "perimeter": 0.9e-6}
    on_b = {"area": 60e-15, "perimeter": 1.0e-6}
    drain, source = (on_b, on_a) if swapped_first else (on_a, on_b)
    assert nodes[1:4] == (["b", "g", "a"] if swapped_first else ["a", "g", "b"])
    assert values["ad"] == pytest.approx(drain["area"], rel=1e-4)
    assert values["as"] == pytest.approx(source["area"], rel=1e-4)
    assert values["pd"] == pytest.approx(drain["perimeter"], rel=1e-4)
    assert values["ps"] == pytest.approx(source["perimeter"], rel=1e-4)
    assert parameters["m"] == "2"


# SEPARATE DEVICES

@pytest.mark.parametrize("change", [{"gate": "h"}, {"bulk": "vdd"}, {"w": "0.6u"}, {"l": "0.5u"},
                                    {"model": "sg13_lv_pmos"}])
def test_different_fingers_stay_apart(change):
    lines = [finger("X1", "a", "b", "57f", "57f", "0.68u", "0.68u"),
             finger("X2", "a", "b", "57f", "57f", "0.68u", "0.68u", **change)]
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 2)
    assert [device(line)[0][0] for line in merged] == ["X1", "X2"]
    assert all(device(line)[1]["m"] == "1" for line in merged)


def test_different_diffusion_nets_stay_apart():
    lines = [finger("X1", "a", "b", "57f", "57f", "0.68u", "0.68u"),
             finger("X2", "a", "c", "57f", "57f", "0.68u", "0.68u")]
    _, _, after = merge_fingers.merge(lines)
    assert after == 2


# COMMAND LINE

def test_other_lines_pass_in_order(tmp_path):
    output = tmp_path / "merged.spice"
    result = run(CASES / "merge_fingers_mixed.spice", output)
    assert result.returncode == 0, result.stderr
    assert "3 transistors as 2 devices" in result.stdout
    source = (CASES / "merge_fingers_mixed.spice").read_text().splitlines()
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* ")
    body = lines[1:]
    others = [line for line in body if not line.startswith("X") or " rppd " in line]
    assert others == [line for line in source if not line.startswith("X") or " rppd " in line]
    assert [line.split()[0] for line in body] == ["*", ".subckt", "X0", "X1", "Cw0", "*", "X3", ".ends"]
    assert device(body[3])[1]["m"] == "2"
    assert device(body[6])[1]["m"] == "1"


def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "merged.spice"
    result = run(tmp_path / "absent.spice", output)
    assert result.returncode != 0
    assert not output.exists()


@pytest.mark.parametrize("case, message", [("merge_fingers_no_subckt.spice", "no subcircuit"),
                                           ("merge_fingers_multiplied.spice", "already multiplied"),
                                           ("merge_fingers_unparsed.spice", "unparsed parameter")])
def test_bad_netlist_fails(tmp_path, case, message):
    output = tmp_path / "merged.spice"
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_netlist_without_transistors_fails(tmp_path):
    netlist = tmp_path / "resistor.spice"
    netlist.write_text(".subckt resistor a b vss\nX0 a b vss rppd l=18.45u w=0.5u\n.ends\n")
    result = run(netlist, tmp_path / "merged.spice")
    assert result.returncode != 0


def test_missing_junction_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt short a b g vss\n"
                       "X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=57f w=0.3u l=0.13u\n.ends\n")
    result = run(netlist, tmp_path / "merged.spice")
    assert result.returncode != 0


def test_continued_device_line_fails(tmp_path):
    result = run(CASES / "merge_fingers_continued.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
