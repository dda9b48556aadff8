import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_plot", ROOT / "model" / "plot.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def write_trace(path, uis):
    path.write_text("".join(f"{ui} 16 16 16 0 32 32 16 16 1 {index}\n" for index, ui in enumerate(uis)))
    return path


def test_trace_drawn_up_to_the_limit(tmp_path):
    table = write_trace(tmp_path / "trace.txt", [0, 100, 200, 5000])
    output = tmp_path / "trace.png"
    plot.plot_trace(table, output, "test", until=300)
    assert output.stat().st_size > 1000


def test_trace_limit_before_the_second_row_fails(tmp_path):
    table = write_trace(tmp_path / "trace.txt", [0, 100, 200])
    with pytest.raises(plot.PlotError):
        plot.plot_trace(table, tmp_path / "trace.png", "test", until=50)


def test_garbled_trace_fails(tmp_path):
    table = tmp_path / "trace.txt"
    table.write_text("0 16 16\n100 16 16\n")
    with pytest.raises(plot.PlotError):
        plot.plot_trace(table, tmp_path / "trace.png", "test")
