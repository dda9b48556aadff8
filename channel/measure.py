import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "package_trace.spice"
SPICEINIT = HERE.parent / "bench" / "spiceinit"
RUN_ROOT = Path(os.environ.get("CHANNEL_RUN_DIR", "/tmp/run/channel"))

SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
PAD_CAPACITANCE = 180e-15
UNIT_INTERVAL = 500e-12


class SimulationError(RuntimeError):
    pass


# NGSPICE
def run_deck(text: str, name: str, outputs=()) -> Path:
    """Run one deck in a fresh folder under RUN_ROOT and return the folder."""
    RUN_ROOT.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=RUN_ROOT))
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(SPICEINIT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise SimulationError(f"ngspice reported errors in {folder}: {errors[:3]}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"ngspice wrote no {output} in {folder}")
    return folder


def read_table(path: Path, names, complex_values=False, rows=None):
    """Read a wrdata table (single scale, vector names) into a dict of arrays."""
    scale = "frequency" if complex_values else "time"
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"empty simulation output {path}")
    header = lines[0].split()
    width = 2 if complex_values else 1
    expected = [scale] + [name for name in names for _ in range(width)]
    if [h.lower() for h in header] != [e.lower() for e in expected]:
        raise SimulationError(f"unexpected columns {header} in {path}, wanted {expected}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"unreadable number in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise SimulationError(f"ragged or short table in {path}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"non-finite value in {path}")
    if rows is not None and len(data) != rows:
        raise SimulationError(f"{len(data)} rows in {path}, wanted {rows}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"scale of {path} is not increasing")
    table = {"scale": data[:, 0]}
    for k, name in enumerate(names):
        if complex_values:
            table[name] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
        else:
            table[name] = data[:, 1 + k]
    return table


# TERMINATED CHANNEL DECKS
# Every end has 180 fF to ground and 50 ohm, the driven end through its source.
def port(lines, node, source=None):
    lines.append(f"C{node} {node} 0 {PAD_CAPACITANCE:g}")
    if source is None:
        lines.append(f"R{node} {node} 0 {LOAD_RESISTANCE:g}")
    else:
        lines.append(f"V{node} s{node} 0 {source}")
        lines.append(f"R{node} s{node} {node} {SOURCE_RESISTANCE:g}")


def trace_instance(lines, prefix, driven, source, netlist_name="package_trace"):
    if netlist_name == "package_wire":
        nodes = [f"{prefix}near", f"{prefix}far"]
    else:
        nodes = [f"{prefix}near{i}" for i in (1, 2, 3)] + [f"{prefix}far{i}" for i in (1, 2, 3)]
    for node in nodes:
        port(lines, node, source if node == driven else None)
    lines.append(f"X{prefix} {' '.join(nodes)} 0 {netlist_name}")


def control(lines, analysis, outputs):
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += analysis
    for name, vectors in outputs:
        lines.append(f"wrdata {name} {' '.join(vectors)}")
    lines += [".endc", ".end"]


def ac_lines(start, stop, points, spacing):
    return [f"ac {spacing} {points} {start:g} {stop:g}"]


def s_parameters(netlist=NETLIST, start=10e6, stop=5e9, points=50, spacing="dec"):
    """S21, NEXT and FEXT of the victim and S21 of the single wire, all ports 50 ohm and 180 fF."""
    lines = ["* package trace S-parameters", f".include {Path(netlist).resolve()}"]
    trace_instance(lines, "v", "vnear2", "dc 0 ac 1")
    trace_instance(lines, "a", "anear1", "dc 0 ac 1")
    trace_instance(lines, "w", "wnear", "dc 0 ac 1", "package_wire")
    probes = ["v(vfar2)", "v(anear2)", "v(afar2)", "v(vnear2)", "v(wfar)"]
    control(lines, ac_lines(start, stop, points, spacing), [("sparameters.txt", probes)])
    folder = run_deck("\n".join(lines) + "\n", "sparameters", ["sparameters.txt"])
    table = read_table(folder / "sparameters.txt", probes, complex_values=True)
    # The 1 V source behind 50 ohm gives 0.5 V into a matched port, so S = 2 V.
    return {
        "frequency": table["scale"],
        "s21": 2 * table["v(vfar2)"],
        "next": 2 * table["v(anear2)"],
        "fext": 2 * table["v(afar2)"],
        "s11": 2 * table["v(vnear2)"] - 1,
        "s21_wire": 2 * table["v(wfar)"],
    }


def decibels(values):
    return 20 * np.log10(np.abs(values))


# PULSE
@dataclass(frozen=True)
class Pulse:
    amplitude: float = 1.0
    delay: float = 100e-12
    edge: float = 30e-12  # 0 to 100 %, rise and fall alike
    width: float = UNIT_INTERVAL - 30e-12  # flat top, so 500 ps at half height

    def spice(self):
        return f"pulse(0 {self.amplitude:g} {self.delay:g} {self.edge:g} {self.edge:g} {self.width:g} 1)"

    def spectrum(self, frequency):
        span = self.width + self.edge
        centre = self.delay + self.edge + self.width / 2
        f = np.asarray(frequency, dtype=float)
        return self.amplitude * span * np.sinc(f * span) * np.sinc(f * self.edge) * np.exp(-2j * np.pi * f * centre)


def pulse_from_response(frequency, response, pulse: Pulse, step):
    """Output pulse on a uniform time grid from a transfer function sampled at 0, df, 2 df, ..."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 3 or frequency[0] != 0.0 or len(response) != len(frequency):
        raise ValueError("the response must start at 0 Hz and match its frequency grid")
    spacing = frequency[1]
    if not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise ValueError("the frequency grid must be uniform")
    count = int(round(1 / (spacing * step)))
    if abs(count * spacing * step - 1) > 1e-6:
        raise ValueError("the time step must divide the period 1/df")
    if count // 2 + 1 < len(frequency):
        raise ValueError("the time step is too coarse for the top frequency")
    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[:len(frequency)] = response * pulse.spectrum(frequency)
    values = np.fft.irfft(padded, count) * count * spacing
    return np.arange(count) * step, values


def pulse_ac(netlist=NETLIST, spacing=10e6, stop=80e9):
    points = int(round(stop / spacing)) + 1
    lines = ["* package trace transfer for the pulse", f".include {Path(netlist).resolve()}"]
    trace_instance(lines, "v", "vnear2", "dc 0 ac 1")
    control(lines, ac_lines(0.0, stop, points, "lin"), [("transfer.txt", ["v(vfar2)"])])
    folder = run_deck("\n".join(lines) + "\n", "pulse_ac", ["transfer.txt"])
    table = read_table(folder / "transfer.txt", ["v(vfar2)"], complex_values=True, rows=points)
    return table["scale"], table["v(vfar2)"]


def pulse_transient(netlist=NETLIST, pulse=Pulse(), step=1e-12, stop=6e-9):
    lines = ["* package trace pulse", f".include {Path(netlist).resolve()}"]
    trace_instance(lines, "v", "vnear2", pulse.spice())
    analysis = [f"tran {step:g} {stop:g} 0 {step:g}", "linearize v(vfar2)"]
    control(lines, analysis, [("pulse.txt", ["v(vfar2)"])])
    folder = run_deck("\n".join(lines) + "\n", "pulse_tran", ["pulse.txt"])
    table = read_table(folder / "pulse.txt", ["v(vfar2)"], rows=int(round(stop / step)) + 1)
    return table["scale"], table["v(vfar2)"]


# COMPARISON
@dataclass
class PulseComparison:
    peak: float  # reference peak, V
    peak_error: float  # relative, other at the reference peak time
    edge_shift: float  # s, other's half-height crossing minus the reference's
    cursor_errors: np.ndarray  # V, at the peak and whole UIs from it
    largest_error: float  # V, anywhere in the common window


def half_crossing(time, values, peak):
    """First time the pulse rises through half of peak, or infinity."""
    above = np.nonzero(values >= peak / 2)[0]
    if len(above) == 0 or above[0] == 0:
        return float("inf")
    k = above[0]
    return float(time[k - 1] + (peak / 2 - values[k - 1]) / (values[k] - values[k - 1]) * (time[k] - time[k - 1]))


def compare_pulses(time, reference, other_time, other, cursors=range(-1, 6), unit=UNIT_INTERVAL):
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    other_time = np.asarray(other_time, dtype=float)
    other = np.asarray(other, dtype=float)
    if other_time[-1] < time[-1]:
        raise ValueError("the second pulse must span the first")
    other_on_grid = np.interp(time, other_time, other)
    peak_index = int(np.argmax(reference))
    peak_time = time[peak_index]
    peak = reference[peak_index]
    samples = np.array([peak_time + k * unit for k in cursors])
    errors = np.interp(samples, time, other_on_grid) - np.interp(samples, time, reference)
    # A cursor outside the window can't be compared, so it counts as a failure.
    errors[(samples < time[0]) | (samples > time[-1])] = np.inf
    return PulseComparison(
        peak=float(peak),
        peak_error=float(other_on_grid[peak_index] / peak - 1),
        edge_shift=half_crossing(time, other_on_grid, peak) - half_crossing(time, reference, peak),
        cursor_errors=errors,
        largest_error=float(np.max(np.abs(other_on_grid - reference))),
    )


# PULSE CHECK LIMITS
PEAK_TOLERANCE = 0.01
SHIFT_TOLERANCE = 1e-12
CURSOR_TOLERANCE = 1e-3
LARGEST_TOLERANCE = 2e-3


def pulses_agree(comparison: PulseComparison):
    return (abs(comparison.peak_error) <= PEAK_TOLERANCE
            and abs(comparison.edge_shift) <= SHIFT_TOLERANCE
            and np.all(np.abs(comparison.cursor_errors) <= CURSOR_TOLERANCE)
            and comparison.largest_error <= LARGEST_TOLERANCE)


def measure_point(frequency):
    result = s_parameters(start=frequency, stop=frequency, points=1, spacing="lin")
    return {name: float(decibels(values[0])) for name, values in result.items() if name != "frequency"}


def main():
    for frequency in (10e6, 1e9, 2e9):
        result = measure_point(frequency)
        print(f"{frequency / 1e9:g} GHz: S21 {result['s21']:.2f} dB, wire S21 {result['s21_wire']:.2f} dB, "
              f"S11 {result['s11']:.1f} dB, NEXT {result['next']:.1f} dB, FEXT {result['fext']:.1f} dB")

    frequency, response = pulse_ac()
    time, transient = pulse_transient()
    fft_time, computed = pulse_from_response(frequency, response, Pulse(), 1e-12)
    comparison = compare_pulses(time, transient, fft_time, computed)
    peak_time = time[int(np.argmax(transient))]
    print(f"pulse peak {comparison.peak * 1e3:.1f} mV at {peak_time * 1e12:.0f} ps, "
          f"half height at {half_crossing(time, transient, comparison.peak) * 1e12:.1f} ps")
    for k, error in zip(range(-1, 6), comparison.cursor_errors):
        value = np.interp(peak_time + k * UNIT_INTERVAL, time, transient)
        print(f"  cursor {k:+d}: {value * 1e3:8.2f} mV, FFT minus transient {error * 1e3:+.3f} mV")
    print(f"peak error {comparison.peak_error * 100:+.3f} %, edge shift {comparison.edge_shift * 1e12:+.2f} ps, "
          f"largest difference {comparison.largest_error * 1e3:.2f} mV, agree {pulses_agree(comparison)}")


if __name__ == "__main__":
    main()
