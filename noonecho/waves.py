from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Wave:
    time: np.ndarray
    value: np.ndarray
    name: str = ""

    def __post_init__(self):
        time = np.asarray(self.time, dtype=float)
        value = np.asarray(self.value, dtype=float)
        label = self.name or "waveform"
        if time.ndim != 1 or time.shape != value.shape:
            raise WaveformError(f"{label}: time and value must be one-dimensional and of equal length")
        if len(time) < 2:
            raise WaveformError(f"{label}: needs at least two points, has {len(time)}")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
            raise WaveformError(f"{label}: contains NaN or infinity")
        if np.any(np.diff(time) <= 0):
            where = int(np.flatnonzero(np.diff(time) <= 0)[0]) + 1
            raise WaveformError(f"{label}: time is not increasing at point {where} (t = {time[where]:.6g})")
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "value", value)

    @property
    def start(self) -> float:
        return float(self.time[0])

    @property
    def stop(self) -> float:
        return float(self.time[-1])

    # Instants outside the waveform raise rather than hold the end value
    def at(self, instants) -> np.ndarray:
        instants = np.asarray(instants, dtype=float)
        if instants.size and (np.min(instants) < self.start or np.max(instants) > self.stop):
            raise WaveformError(
                f"{self.name or 'waveform'}: instants {np.min(instants):.6g} .. {np.max(instants):.6g} s "
                f"fall outside the data {self.start:.6g} .. {self.stop:.6g} s")
        return np.interp(instants, self.time, self.value)

    def __sub__(self, other: "Wave") -> "Wave":
        if not np.array_equal(self.time, other.time):
            raise WaveformError(f"{self.name} and {other.name} are not on the same time axis")
        return Wave(self.time, self.value - other.value, f"{self.name}-{other.name}")


# WRDATA READER

# Two layouts of ngspice's wrdata are read, both with or without the header that
# `set wr_vecnames` adds:
#   default          t v1 t v2 ... (one scale column before every vector)
#   wr_singlescale   t v1 v2 ...
# The caller names the vectors in the order of the wrdata command, and the column count
# must match that layout exactly. Complex vectors (ac) and several plots in one file are refused.
def read_wrdata(path, names: list[str], single_scale: bool = False) -> dict[str, Wave]:
    path = Path(path)
    if not names:
        raise WaveformError("no vector names given")
    if len(set(name.lower() for name in names)) != len(names):
        raise WaveformError(f"vector names repeat: {names}")
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise WaveformError(f"{path}: empty")

    width = 1 + len(names) if single_scale else 2 * len(names)
    layout = "wr_singlescale" if single_scale else "time-value pairs"

    # header
    first = lines[0][1]
    if not _numeric(first[0]):
        _check_header(path, first, names, single_scale)
        lines = lines[1:]
        if not lines:
            raise WaveformError(f"{path}: header only, no data")

    # numbers
    for number, fields in lines:
        if len(fields) != width:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, expected {width} for {len(names)} "
                f"vectors as {layout}")
    try:
        table = np.array([fields for _, fields in lines], dtype=float)
    except ValueError:
        number, fields = next((n, f) for n, f in lines if not all(_numeric(x) for x in f))
        raise WaveformError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    if not np.all(np.isfinite(table)):
        number = lines[int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])][0]
        raise WaveformError(f"{path}:{number}: NaN or infinity")

    # scale columns
    time = table[:, 0]
    if single_scale:
        columns = range(1, width)
    else:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise WaveformError(
                    f"{path}: scale column {column + 1} differs from column 1, so the file is not "
                    f"{layout} of one plot")
        columns = range(1, width, 2)

    return {name: Wave(time, table[:, column], f"{path.name}:{name}")
            for name, column in zip(names, columns)}


def _numeric(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True


def _check_header(path: Path, header: list[str], names: list[str], single_scale: bool) -> None:
    if single_scale:
        scale, vectors = header[:1], header[1:]
    else:
        scale, vectors = header[0::2], header[1::2]
    if len(header) != (1 + len(names) if single_scale else 2 * len(names)):
        raise WaveformError(f"{path}: header {header} does not fit {len(names)} vectors {names}")
    if len(set(s.lower() for s in scale)) != 1:
        raise WaveformError(f"{path}: header {header} has mixed scale columns")
    if [v.lower() for v in vectors] != [n.lower() for n in names]:
        raise WaveformError(f"{path}: header names {vectors} are not the expected {names}")


# EDGES

# A crossing is where the sign of (value - threshold) changes between two samples, with a
# sample exactly at the threshold counted as above, so a flat touch is never counted twice.
def crossings(wave: Wave, threshold: float, direction: str = "rising") -> np.ndarray:
    if direction not in ("rising", "falling", "both"):
        raise ValueError(f"direction must be rising, falling or both, not {direction!r}")
    above = wave.value >= threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rising":
        change = change[above[change + 1]]
    elif direction == "falling":
        change = change[~above[change + 1]]

    t0, t1 = wave.time[change], wave.time[change + 1]
    v0, v1 = wave.value[change], wave.value[change + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
