#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TRACE_COLUMNS = ("ui", "pu", "pd", "balance", "tap", "trim_even", "trim_odd", "rx_phase", "tx_phase", "idle", "state")
MARGIN_LIMIT_MV = 20.0
SKEW_PS = 30.0


class PlotError(ValueError):
    pass


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: not numbers") from None
        if len(row) != columns:
            raise PlotError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return np.array(rows)


def plot_trace(path, output, run, until=None):
    table = read_table(path, len(TRACE_COLUMNS))
    if until is not None:
        table = table[table[:, 0] <= until]
        if len(table) < 2:
            raise PlotError(f"{path}: fewer than two rows before UI {until:g}")
    ui = table[:, 0]
    stop = until if until is not None else ui[-1] * 1.02 + 1
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), dpi=90, sharex=True)
    groups = (("pu", "pd", "balance"), ("tap", "trim_even", "trim_odd"), ("rx_phase", "tx_phase"))
    for axis, names in zip(axes, groups):
        for name in names:
            column = table[:, TRACE_COLUMNS.index(name)]
            axis.step(np.append(ui, stop), np.append(column, column[-1]), where="post", label=name)
        axis.set_ylabel("code")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[-1].set_xlabel("UI from reset")
    axes[0].set_title(f"Training of end A, lane 0 (model, {run})")
    figure.tight_layout()
    figure.savefig(output)


def plot_bathtub(path, output, run):
    table = read_table(path, 2)
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    axis.plot(table[:, 0], table[:, 1], "o-", markersize=3, label="margin at 1e-12")
    axis.axhline(MARGIN_LIMIT_MV, color="k", linestyle="--", linewidth=1, label="20 mV")
    axis.axvspan(-SKEW_PS, SKEW_PS, color="0.9", label="+-30 ps skew")
    axis.set_xlabel("sampling instant from the trained phase (ps)")
    axis.set_ylabel("vertical margin (mV)")
    axis.set_title(f"Statistical eye, 2 mV rms noise, 15 ps rms jitter (model, {run})")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower center", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="training trace and bathtub from the model bench's files")
    parser.add_argument("kind", choices=("trace", "bathtub"))
    parser.add_argument("table", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--run", required=True, help="names the run that made the table, for the title")
    parser.add_argument("--until", type=float, help="last UI of the trace shown")
    arguments = parser.parse_args()
    if arguments.kind == "trace":
        plot_trace(arguments.table, arguments.output, arguments.run, arguments.until)
    else:
        plot_bathtub(arguments.table, arguments.output, arguments.run)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
