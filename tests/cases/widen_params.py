#!/usr/bin/env python3
"""Generator of model_params_tt.txt: the 5-bit parameter file widened to 6-bit phase codes and a 7-bit balance code."""
import argparse
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = HERE / "model_params_tt_5bit.txt"
TARGET = HERE / "model_params_tt.txt"

OLD_PHASE_CODES = 32
OLD_BALANCE_CODES = 32
PHASE_CODES = 64
BALANCE_CODES = 128
PHASE_RANGE_SCALE = 1.8
QUADRANT_CODES = PHASE_CODES // 4

HEADER = f"""\
# Written by tests/cases/widen_params.py from model_params_tt_5bit.txt. Do not edit by hand; run the generator.
# sample_ps is a phase interpolator's table: {PHASE_CODES} codes over exactly one clock period (two UI) from the 5-bit
# table's code 0, so that the code after the last one is code 0 a period later. Each quadrant of {QUADRANT_CODES} codes mixes
# two quadrature sine clocks with linear weights w = j / {QUADRANT_CODES}, so code j of a quadrant lies atan(w / (1 - w))
# past the quadrant's start. The step is then 10.6 ps at the quadrant's ends and 19.8 ps in its middle (15.6 ps on
# average). Sine inputs give the widest spread of step; slewed inputs would give less, so this shape is the harder one
# for a search that counts codes. The codes 0, 16, 32 and 48 lie exactly a quarter period apart.
# edge_ps (the tx line) spans {PHASE_RANGE_SCALE} times the 5-bit line's range in {PHASE_CODES} codes, from the same code 0:
# inside the old range it is interpolated, past it extrapolated along the old line's mean step.
# The balance tables (echo_mid_mv, echo_pulse_mv) hold {BALANCE_CODES} codes over the old range, about a quarter of the old step,
# each interpolated between its two neighbouring old codes. Every other key is copied unchanged.
# The 5-bit file's own note follows.
"""


class ParamError(ValueError):
    pass


def read_params(text):
    """Header lines and the keys in order, each with its values as text."""
    header, keys = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            header.append(line)
            continue
        fields = line.split()
        try:
            count = int(fields[1])
        except (IndexError, ValueError):
            raise ParamError(f"line {number}: no count after {fields[0]}") from None
        values = fields[2:]
        if fields[0] == "format":
            values = values[:1]
        elif len(values) != count:
            raise ParamError(f"line {number}: {fields[0]} holds {len(values)} values, its count says {count}")
        for value in values:
            try:
                float(value)
            except ValueError:
                raise ParamError(f"line {number}: {fields[0]} value '{value}' is not a number") from None
        keys.append((fields[0], count, values))
    if not keys or keys[-1][0] != "end":
        raise ParamError("no end line")
    return header, keys


def interpolate(table, position):
    """Linear in the table between codes, and along its mean step past either end."""
    last = len(table) - 1
    if position <= 0:
        return table[0] + position * (table[last] - table[0]) / last
    if position >= last:
        return table[last] + (position - last) * (table[last] - table[0]) / last
    index = int(position)
    fraction = position - index
    return table[index] * (1 - fraction) + table[index + 1] * fraction


def widen_phase(table):
    if len(table) != OLD_PHASE_CODES:
        raise ParamError(f"phase table of {len(table)} codes, expected {OLD_PHASE_CODES}")
    step = PHASE_RANGE_SCALE * (OLD_PHASE_CODES - 1) / (PHASE_CODES - 1)
    return [interpolate(table, code * step) for code in range(PHASE_CODES)]


def interpolator(table, ui_ps):
    """Instants of an interpolator's codes over one clock period, from the old table's code 0."""
    if len(table) != OLD_PHASE_CODES:
        raise ParamError(f"phase table of {len(table)} codes, expected {OLD_PHASE_CODES}")
    period = 2.0 * ui_ps
    instants = []
    for code in range(PHASE_CODES):
        quadrant, step = divmod(code, QUADRANT_CODES)
        angle = quadrant * math.pi / 2 + math.atan2(step, QUADRANT_CODES - step)
        instants.append(table[0] + period * angle / (2 * math.pi))
    return instants


def widen_balance(table, points):
    """Rows of points values, one row per balance code."""
    if len(table) != OLD_BALANCE_CODES * points:
        raise ParamError(f"balance table of {len(table)} values, expected {OLD_BALANCE_CODES} rows of {points}")
    rows = [table[code * points:(code + 1) * points] for code in range(OLD_BALANCE_CODES)]
    step = (OLD_BALANCE_CODES - 1) / (BALANCE_CODES - 1)
    widened = []
    for code in range(BALANCE_CODES):
        position = code * step
        index = min(int(position), OLD_BALANCE_CODES - 2)
        fraction = position - index
        widened += [low * (1 - fraction) + high * fraction for low, high in zip(rows[index], rows[index + 1])]
    return widened


def widen(text):
    header, keys = read_params(text)
    names = [name for name, _, _ in keys]
    for name in ("ui_ps", "sample_ps", "edge_ps", "echo_mid_mv", "echo_pulse_mv"):
        if names.count(name) != 1:
            raise ParamError(f"{name} appears {names.count(name)} times")
    ui_ps = float(keys[names.index("ui_ps")][2][0])
    if ui_ps <= 0:
        raise ParamError(f"ui_ps {ui_ps} is not positive")
    lines = HEADER.splitlines() + header
    for name, count, values in keys:
        numbers = [float(value) for value in values]
        if name == "sample_ps":
            numbers = interpolator(numbers, ui_ps)
        elif name == "edge_ps":
            numbers = widen_phase(numbers)
        elif name == "echo_mid_mv":
            numbers = widen_balance(numbers, 1)
        elif name == "echo_pulse_mv":
            if count % OLD_BALANCE_CODES:
                raise ParamError(f"echo_pulse_mv of {count} values is not {OLD_BALANCE_CODES} equal pulses")
            numbers = widen_balance(numbers, count // OLD_BALANCE_CODES)
        else:
            lines.append(" ".join([name, str(count)] + values))
            continue
        lines.append(" ".join([name, str(len(numbers))] + [f"{number:.6g}" for number in numbers]))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", type=Path, default=SOURCE)
    parser.add_argument("--output", type=Path, default=TARGET)
    options = parser.parse_args()
    try:
        options.output.write_text(widen(options.source.read_text()))
    except (OSError, ParamError) as error:
        print(f"widen_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
