#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path


class EnergyError(ValueError):
    pass


@dataclass(frozen=True)
class Budget:
    rows: list                   # (block, mA, mW, pJ/bit) in the order given
    total_mw: float
    total_pj: float
    measured_pj: float
    difference_pj: float         # blocks less the lane's measured figure
    difference_pct: float


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EnergyError(f"{name} is not a finite number: {value!r}")
    return float(value)


# Every block draws its current from the one supply, so its energy per bit is vdd * I / rate.
def budget(currents_ma, vdd, rate, measured_pj):
    vdd = _number("vdd", vdd)
    rate = _number("bit rate", rate)
    measured_pj = _number("measured energy", measured_pj)
    if vdd <= 0 or rate <= 0 or measured_pj <= 0:
        raise EnergyError("vdd, bit rate and the measured energy must be positive")
    if not currents_ma:
        raise EnergyError("no block currents")
    rows = []
    for block, current in currents_ma.items():
        if not isinstance(block, str) or not block.strip():
            raise EnergyError(f"bad block name {block!r}")
        current = _number(f"current of {block}", current)
        if current < 0:
            raise EnergyError(f"current of {block} is negative ({current:g} mA)")
        power = vdd * current
        rows.append((block, current, power, power * 1e-3 / rate * 1e12))
    total_mw = sum(row[2] for row in rows)
    total_pj = sum(row[3] for row in rows)
    difference = total_pj - measured_pj
    return Budget(rows, total_mw, total_pj, measured_pj, difference, difference / measured_pj * 100)


def table(result):
    lines = [f"{'block':<24} {'mA':>8} {'mW':>8} {'pJ/bit':>8}"]
    lines += [f"{block:<24} {current:8.3f} {power:8.3f} {energy:8.3f}" for block, current, power, energy in result.rows]
    lines.append(f"{'sum of blocks':<24} {'':>8} {result.total_mw:8.3f} {result.total_pj:8.3f}")
    lines.append(f"{'lane, measured':<24} {'':>8} {'':>8} {result.measured_pj:8.3f}")
    lines.append(f"{'difference':<24} {'':>8} {'':>8} {result.difference_pj:8.3f}")
    return "\n".join(lines)


def figures(result):
    return {"energy_blocks_pj": result.total_pj, "energy_measured_pj": result.measured_pj,
            "energy_difference_pj": result.difference_pj, "energy_difference_pct": result.difference_pct}


# Lines of "block mA"; # starts a note.
def read_currents(path):
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such file")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise EnergyError(f"{path}:{number}: expected a block and its current in mA")
        try:
            value = float(words[1])
        except ValueError:
            raise EnergyError(f"{path}:{number}: '{words[1]}' is not a current") from None
        if words[0] in currents:
            raise EnergyError(f"{path}:{number}: {words[0]} given twice")
        currents[words[0]] = value
    return currents


def main():
    parser = argparse.ArgumentParser(description="energy per bit, block by block, against the lane's figure")
    parser.add_argument("currents", type=Path, help="lines of block and supply current in mA")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--rate", type=float, default=2e9)
    parser.add_argument("--measured-pj", type=float, required=True)
    arguments = parser.parse_args()
    result = budget(read_currents(arguments.currents), arguments.vdd, arguments.rate, arguments.measured_pj)
    print(table(result))
    for name, value in figures(result).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except EnergyError as error:
        print(f"energy: {error}", file=sys.stderr)
        sys.exit(1)
