import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
from noonecho import measure  # noqa: E402


def folded(folder, vdd, ui, skip):
    """Slices of sum_p - sum_n from one UI before to one UI after each sampling instant of both slicers."""
    waves = lane.lane_waves(Path(folder))
    differential = waves["sum_p"] - waves["sum_n"]
    start = differential.time[0] + skip
    traces = []
    for clock in ("ck", "ckb"):
        instants = measure.clock_instants(waves[clock], vdd, "rising", start=start + ui,
                                          stop=differential.stop - ui)
        offsets = np.linspace(-ui, ui, 101)
        traces += [differential.at(instant + offsets) for instant in instants]
    if not traces:
        raise measure.MeasurementError(f"no sampling instants in {folder}")
    return np.linspace(-ui, ui, 101), np.array(traces)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of the lane deck, holding lane.txt")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--rate", type=float, default=2e9)
    parser.add_argument("--skip", type=float, default=8e-9, help="start-up time left out, s")
    parser.add_argument("--source", required=True, help="the run that made the waveform, for the title")
    parser.add_argument("--netlist", required=True, help="what the lane simulated, for the title")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args()

    ui = 1 / args.rate
    offsets, traces = folded(args.folder, args.vdd, ui, args.skip)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for trace in traces:
        axes.plot(offsets * 1e12, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.axvline(0, color="k", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("sum_p - sum_n (mV)")
    axes.set_title(f"slicer input at {args.corner}, both ends sending ({args.netlist}, {args.source})", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}: {len(traces)} sampling instants")


if __name__ == "__main__":
    main()
