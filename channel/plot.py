import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "channel_loss.png")
    args = parser.parse_args()

    result = measure.s_parameters(start=10e6, stop=5e9, points=50, spacing="dec")
    frequency = result["frequency"] / 1e9
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(frequency, measure.decibels(result["s21"]), label="insertion loss, victim (S21)")
    axes.semilogx(frequency, measure.decibels(result["s21_wire"]), "--", label="insertion loss, clock wire")
    axes.semilogx(frequency, measure.decibels(result["next"]), label="NEXT, one neighbour")
    axes.semilogx(frequency, measure.decibels(result["fext"]), label="FEXT, one neighbour")

    point = measure.s_parameters(start=1e9, stop=1e9, points=1, spacing="lin")
    loss = measure.decibels(point["s21"][0])
    axes.plot([1.0], [loss], "ko")
    axes.annotate(f"{loss:.2f} dB at 1 GHz", (1.0, loss), textcoords="offset points", xytext=(8, -18))

    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("10 mm package trace, 50 ohm and 180 fF at every end (ngspice AC)")
    axes.set_ylim(-80, 0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}: at 1 GHz S21 {loss:.2f} dB, NEXT {measure.decibels(point['next'][0]):.1f} dB, "
          f"FEXT {measure.decibels(point['fext'][0]):.1f} dB")


if __name__ == "__main__":
    main()
