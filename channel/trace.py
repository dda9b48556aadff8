import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from channel import eddy  # noqa: E402

EPS0 = 8.8541878128e-12
MU0 = 4e-7 * np.pi
MICRON = 1e-6

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "package_trace.spice"


# CROSS-SECTION
# Embedded microstrip in one build-up film: ground plane, film, three traces, a cover of the
# same film, then air. Lengths in micrometres.
@dataclass(frozen=True)
class CrossSection:
    width: float = 1.60
    thickness: float = 2.0
    spacing: float = 6.0  # edge to edge
    height_below: float = 1.6  # plane to trace bottom
    cover_above: float = 3.0  # trace top to film surface
    plane_thickness: float = 5.0
    plane_width: float = 1000.0
    permittivity: float = 3.3
    loss_tangent: float = 0.010
    conductivity: float = 5.8e7  # S/m
    length: float = 10e3
    sections: int = 20

    @property
    def pitch(self) -> float:
        return self.width + self.spacing

    def centres(self, count):
        return [(k - (count - 1) / 2) * self.pitch for k in range(count)]


# FIELD SOLVER
# Finite volumes on a graded tensor grid, box walls and plane grounded.
@dataclass
class Grid:
    x: np.ndarray
    y: np.ndarray
    conductors: list  # (x0, x1, y0, y1) per trace

    @property
    def shape(self):
        return len(self.x), len(self.y)


def graded_axis(breaks, step, growth=1.25, largest=None):
    points = [breaks[0]]
    for a, b in zip(breaks[:-1], breaks[1:]):
        span = b - a
        if span <= 1e-9:
            continue
        if largest is None:
            count = max(1, int(np.ceil(span / step - 1e-9)))
            points.extend(np.linspace(a, b, count + 1)[1:])
            continue
        steps = []
        size = step
        while sum(steps) + size < span:
            steps.append(size)
            size = min(size * growth, largest)
        steps.append(span - sum(steps))
        points.extend(a + np.cumsum(steps))
    return np.array(points)


def make_grid(section: CrossSection, count: int, step=0.1, box=60.0):
    w, t, p = section.width, section.thickness, section.pitch
    h1 = section.height_below
    top = h1 + t + section.cover_above
    centres = section.centres(count)
    edges = sorted({c + s * w / 2 for c in centres for s in (-1, 1)})
    core = edges[-1] + 4.0
    inner_x = graded_axis([-core] + edges + [core], step)
    side = graded_axis([0.0, box - core], step, largest=4.0)
    x = np.concatenate([-(core + side[:0:-1]), inner_x, core + side[1:]])
    inner_y = graded_axis([0.0, h1, h1 + t, top, top + 1.0], step)
    upper = graded_axis([0.0, box - top - 1.0], step, largest=4.0)
    y = np.concatenate([inner_y, top + 1.0 + upper[1:]])
    conductors = [(c - w / 2, c + w / 2, h1, h1 + t) for c in centres]
    return Grid(x, y, conductors)


def cell_permittivity(grid: Grid, section: CrossSection, permittivity: float):
    xm = 0.5 * (grid.x[1:] + grid.x[:-1])
    ym = 0.5 * (grid.y[1:] + grid.y[:-1])
    top = section.height_below + section.thickness + section.cover_above
    eps = np.ones((len(xm), len(ym)))
    eps[:, ym < top] = permittivity
    return eps


def conductances(grid: Grid, eps):
    dx = np.diff(grid.x)
    dy = np.diff(grid.y)
    nx, ny = grid.shape
    face_x = np.zeros((nx - 1, ny))
    face_x[:, 1:] += 0.5 * eps * dy[None, :]
    face_x[:, :-1] += 0.5 * eps * dy[None, :]
    face_y = np.zeros((nx, ny - 1))
    face_y[1:, :] += 0.5 * eps * dx[:, None]
    face_y[:-1, :] += 0.5 * eps * dx[:, None]
    return face_x / dx[:, None], face_y / dy[None, :]


def apply_operator(phi, gx, gy):
    out = np.zeros_like(phi)
    flux = gx * (phi[:-1, :] - phi[1:, :])
    out[:-1, :] += flux
    out[1:, :] -= flux
    flux = gy * (phi[:, :-1] - phi[:, 1:])
    out[:, :-1] += flux
    out[:, 1:] -= flux
    return out


def conductor_masks(grid: Grid):
    masks = []
    for x0, x1, y0, y1 in grid.conductors:
        inside_x = (grid.x >= x0 - 1e-9) & (grid.x <= x1 + 1e-9)
        inside_y = (grid.y >= y0 - 1e-9) & (grid.y <= y1 + 1e-9)
        masks.append(inside_x[:, None] & inside_y[None, :])
    return masks


def capacitance_matrix(grid: Grid, eps, tolerance=1e-10, iterations=20000):
    """Maxwell capacitance matrix per unit length, in units of eps0."""
    gx, gy = conductances(grid, eps)
    masks = conductor_masks(grid)
    fixed = np.zeros(grid.shape, dtype=bool)
    fixed[0, :] = fixed[-1, :] = True
    fixed[:, 0] = fixed[:, -1] = True
    for mask in masks:
        fixed |= mask
    free = ~fixed
    diagonal = np.zeros(grid.shape)
    diagonal[:-1, :] += gx
    diagonal[1:, :] += gx
    diagonal[:, :-1] += gy
    diagonal[:, 1:] += gy

    count = len(masks)
    matrix = np.zeros((count, count))
    for k, mask in enumerate(masks):
        phi = np.where(mask, 1.0, 0.0)
        residual = np.where(free, -apply_operator(phi, gx, gy), 0.0)
        norm0 = np.sqrt(np.sum(residual**2))
        z = np.where(free, residual / np.where(free, diagonal, 1.0), 0.0)
        direction = z.copy()
        rz = np.sum(residual * z)
        for _ in range(iterations):
            q = np.where(free, apply_operator(direction, gx, gy), 0.0)
            alpha = rz / np.sum(direction * q)
            phi += alpha * direction
            residual -= alpha * q
            if np.sqrt(np.sum(residual**2)) < tolerance * norm0:
                break
            z = np.where(free, residual / np.where(free, diagonal, 1.0), 0.0)
            rz_next = np.sum(residual * z)
            direction = z + (rz_next / rz) * direction
            rz = rz_next
        else:
            raise RuntimeError("field solve did not converge")
        charge = apply_operator(phi, gx, gy)
        for j, other in enumerate(masks):
            matrix[j, k] = charge[other].sum()
    return 0.5 * (matrix + matrix.T)


# PER-UNIT-LENGTH PARAMETERS
@dataclass
class LineParameters:
    section: CrossSection
    capacitance: np.ndarray  # F/m, at the film's permittivity
    inductance: np.ndarray  # H/m, external, from the Laplace solve
    conductance_slope: np.ndarray  # G/omega, F/m
    currents: eddy.CurrentSolve = field(repr=False)
    solve_seconds: float = 0.0  # CPU time of the current solve

    def impedance(self, frequency):
        """Series impedance matrices (frequency, trace, trace) from the current solve, ohm/m."""
        return self.currents.impedance(frequency)

    def resistance(self, frequency):
        return np.real(self.impedance(frequency))

    @property
    def dc_resistance(self):
        return self.resistance(0.0)[0]


def current_solve(section: CrossSection, count, mesh=eddy.Mesh()):
    h1, t, w = section.height_below, section.thickness, section.width
    traces = [[(c - w / 2) * MICRON, (c + w / 2) * MICRON, h1 * MICRON, (h1 + t) * MICRON]
              for c in section.centres(count)]
    half = section.plane_width / 2 * MICRON
    plane = [-half, half, -section.plane_thickness * MICRON, 0.0]
    return eddy.CurrentSolve(traces, plane, section.conductivity, mesh)


def perimeter_resistance(section: CrossSection, frequency):
    """The earlier estimate: surface resistance over the trace's perimeter, the plane's over w + 2 pi h."""
    f = np.asarray(frequency, dtype=float)
    surface = np.sqrt(np.pi * f * MU0 / section.conductivity)
    dc = 1.0 / (section.conductivity * section.width * section.thickness * MICRON**2)
    trace = surface / (2 * (section.width + section.thickness) * MICRON)
    plane = surface / ((section.width + 2 * np.pi * section.height_below) * MICRON)
    return np.sqrt(dc**2 + trace**2) + plane


def solve_line(section: CrossSection, count=3, step=0.2, mesh=eddy.Mesh()):
    grid = make_grid(section, count, step)
    air = capacitance_matrix(grid, cell_permittivity(grid, section, 1.0))
    film = capacitance_matrix(grid, cell_permittivity(grid, section, section.permittivity))
    nudge = 1e-3
    nudged = capacitance_matrix(grid, cell_permittivity(grid, section, section.permittivity * (1 + nudge)))
    dielectric = (nudged - film) / nudge  # er dC/der, the part of C stored in the film
    start = time.process_time()
    currents = current_solve(section, count, mesh)
    return LineParameters(
        section=section,
        capacitance=EPS0 * film,
        inductance=MU0 * np.linalg.inv(air),
        conductance_slope=EPS0 * section.loss_tangent * dielectric,
        currents=currents,
        solve_seconds=time.process_time() - start,
    )


# BRANCH FITS
# Series impedance: the DC resistance and the external inductance, then R-L branches whose
# resistance matrices are fitted to the current solve over SERIES_BAND. Dielectric loss: series R-C
# branches beside each capacitor. Corner frequencies are fixed, values by nonnegative least squares.
SERIES_CORNERS = (0.03e9, 0.15e9, 0.75e9, 3.75e9, 18.75e9, 93.75e9)
SERIES_BAND = (50e6, 40e9)
MODE_ANGLES = 12
DEBYE_CORNERS = (0.1e9, 1e9, 10e9)
DEBYE_BAND = (100e6, 10e9)
REFERENCE_FREQUENCY = 1e9
WHEELER_FREQUENCY = 100e9


def log_band(band, points=200):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def nonnegative_least_squares(a, b):
    """Lawson and Hanson's active set method on column-scaled a."""
    scale = np.linalg.norm(a, axis=0)
    scale[scale == 0] = 1.0
    a = a / scale
    count = a.shape[1]
    gram = a.T @ a
    projected = a.T @ b
    tolerance = 1e-10 * np.max(np.abs(projected))
    x = np.zeros(count)
    passive = np.zeros(count, dtype=bool)
    for _ in range(3 * count):
        gradient = projected - gram @ x
        candidates = ~passive & (gradient > tolerance)
        if not candidates.any():
            return x / scale
        passive[np.argmax(np.where(candidates, gradient, -np.inf))] = True
        while True:
            trial = np.zeros(count)
            trial[passive] = np.linalg.lstsq(a[:, passive], b, rcond=None)[0]
            if np.all(trial[passive] > 0):
                break
            blocked = np.flatnonzero(passive & (trial <= 0))
            ratios = x[blocked] / (x[blocked] - trial[blocked])
            x = x + np.min(ratios) * (trial - x)
            x[blocked[np.argmin(ratios)]] = 0.0
            passive &= x > 0
        x = trial
    raise RuntimeError("no nonnegative fit")


def mode_directions(count, angles=MODE_ANGLES):
    """Unit vectors whose outer products, with nonnegative weights, make up the branch matrices.

    A mirror-symmetric line has odd modes (k and its mirror opposite) and even modes (equal), each
    set closed under the impedance matrix. The odd set of three traces has one vector and the even
    set two, whose mix changes with frequency, so it is covered by a fan of directions.
    """
    mirror = [count - 1 - k for k in range(count)]
    odd, even = [], []
    for k in range(count):
        if k < mirror[k]:
            vector = np.zeros(count)
            vector[[k, mirror[k]]] = np.sqrt(0.5)
            even.append(vector.copy())
            vector[mirror[k]] = -np.sqrt(0.5)
            odd.append(vector)
        elif k == mirror[k]:
            even.append(np.eye(count)[k])
    directions = []
    for basis in (odd, even):
        if len(basis) == 1:
            directions.append(basis[0])
        elif len(basis) == 2:
            directions += [np.cos(a) * basis[0] + np.sin(a) * basis[1]
                           for a in np.linspace(0, np.pi, angles, endpoint=False)]
        elif len(basis) > 2:
            raise ValueError(f"no mode fan for {count} traces")
    return directions


@dataclass
class SeriesFit:
    resistance: np.ndarray  # ohm/m, diagonal: the DC resistance of each trace and its return
    inductance: np.ndarray  # H/m, external
    time_constants: np.ndarray  # s, one a corner
    branches: np.ndarray  # ohm/m, (corner, trace, trace), each positive semidefinite

    def impedance(self, frequency):
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        shape = s[:, None] * self.time_constants / (1 + s[:, None] * self.time_constants)
        return (self.resistance + s[:, None, None] * self.inductance
                + np.einsum("fk,kij->fij", shape, self.branches))


def fit_series(parameters: LineParameters):
    """Branches that carry the solved impedance above DC resistance and external inductance."""
    count = len(parameters.inductance)
    f = log_band(SERIES_BAND)
    s = 2j * np.pi * f
    solved = parameters.impedance(f)
    # The plane's DC resistance is shared between traces, which no series arm can carry at DC, so the
    # ladder keeps only the diagonal and the branches take up the shared part above DC.
    resistance = np.diag(np.diag(parameters.dc_resistance))
    target = solved - resistance - s[:, None, None] * parameters.inductance
    time_constants = 1 / (2 * np.pi * np.array(SERIES_CORNERS))
    shape = s[:, None] * time_constants / (1 + s[:, None] * time_constants)
    directions = mode_directions(count)
    pairs = [(i, j) for i in range(count) for j in range(i, count)]

    rows = []
    for i, j in pairs:
        weight = 1 / np.abs(solved[:, i, j])
        columns = [shape[:, k] * d[i] * d[j] * weight for k in range(len(time_constants)) for d in directions]
        rows.append((np.array(columns).T, target[:, i, j] * weight))
    a = np.vstack([np.vstack([m.real, m.imag]) for m, _ in rows])
    b = np.concatenate([np.concatenate([t.real, t.imag]) for _, t in rows])
    weights = nonnegative_least_squares(a, b).reshape(len(time_constants), len(directions))
    branches = np.einsum("km,mi,mj->kij", weights, np.array(directions), np.array(directions))
    return SeriesFit(resistance, parameters.inductance, time_constants, branches)


def secondaries(fit: SeriesFit):
    """Loops that realise each branch: (time constant, resistance, coupling vector) per loop.

    A loop of resistance r and inductance r tau, coupled to the traces by r tau u, adds
    r u u^T s tau / (1 + s tau) to the series impedance and r tau u u^T to the inductance at DC.
    """
    loops = []
    for tau, branch in zip(fit.time_constants, fit.branches):
        values, vectors = np.linalg.eigh(branch)
        for value, vector in zip(values, vectors.T):
            if value > 1e-9 * np.max(np.abs(fit.branches)):
                loops.append((tau, value, vector))
    return loops


def debye_weights():
    """Branch capacitances for C = 1 and G/omega = 1, and the high-frequency capacitance."""
    f = log_band(DEBYE_BAND)
    x = f[:, None] / np.array(DEBYE_CORNERS)[None, :]
    basis = x / (1 + x**2)
    weights = nonnegative_least_squares(basis, np.ones(len(f)))
    x_ref = REFERENCE_FREQUENCY / np.array(DEBYE_CORNERS)
    return weights, np.sum(weights / (1 + x_ref**2))


def element_capacitors(capacitance):
    """Ground and coupling capacitors from a Maxwell matrix: {(i, j): value}, j = i for ground."""
    n = len(capacitance)
    elements = {(i, i): capacitance[i].sum() for i in range(n)}
    for i in range(n):
        for j in range(i + 1, n):
            elements[(i, j)] = -capacitance[i, j]
    return elements


# NETLIST
def format_value(value):
    return f"{value:.6g}"


def series_arm(lines, name, starts, ends, fit: SeriesFit, loops, ref, step):
    """Every trace's series impedance over one ladder step, with the loops shared between traces."""
    count = len(starts)
    primary = fit.inductance + np.einsum("kij,k->ij", fit.branches, fit.time_constants)
    inductors = []
    for i in range(count):
        middle = f"n{name}w{i + 1}"
        lines.append(f"R{name}w{i + 1} {starts[i]} {middle} {format_value(fit.resistance[i, i] * step)}")
        lines.append(f"L{name}w{i + 1} {middle} {ends[i]} {format_value(primary[i, i] * step)}")
        inductors.append(f"L{name}w{i + 1}")
    for i in range(count):
        for j in range(i + 1, count):
            coupling = primary[i, j] / np.sqrt(primary[i, i] * primary[j, j])
            lines.append(f"K{name}w{i + 1}w{j + 1} {inductors[i]} {inductors[j]} {format_value(coupling)}")
    for q, (tau, value, vector) in enumerate(loops):
        node = f"n{name}q{q}"
        lines.append(f"R{name}q{q} {node} {ref} {format_value(value * step)}")
        lines.append(f"L{name}q{q} {node} {ref} {format_value(value * tau * step)}")
        for i in range(count):
            coupling = np.sqrt(value * tau / primary[i, i]) * vector[i]
            if abs(coupling) > 1e-9:
                lines.append(f"K{name}w{i + 1}q{q} {inductors[i]} L{name}q{q} {format_value(coupling)}")


def shunt_branches(lines, name, node_a, node_b, capacitance, slope):
    weights, reference = debye_weights()
    loss = slope / capacitance
    branch = capacitance * loss * weights
    # The plain capacitor is set so that the total is the solved value at the reference frequency.
    settled = capacitance - loss * capacitance * reference
    lines.append(f"C{name} {node_a} {node_b} {format_value(settled)}")
    for k, (c, corner) in enumerate(zip(branch, DEBYE_CORNERS)):
        resistance = 1 / (2 * np.pi * corner * c)
        lines.append(f"R{name}d{k} {node_a} n{name}d{k} {format_value(resistance)}")
        lines.append(f"C{name}d{k} n{name}d{k} {node_b} {format_value(c)}")


def ladder(parameters: LineParameters, name, near, far, ref):
    sections = parameters.section.sections
    count = len(near)
    step = parameters.section.length * MICRON / sections
    lines = [f".subckt {name} {' '.join(near)} {' '.join(far)} {ref}"]
    capacitors = element_capacitors(parameters.capacitance)
    slopes = element_capacitors(parameters.conductance_slope)
    fit = fit_series(parameters)
    loops = secondaries(fit)

    # T sections, so the first and last series parts are half length
    nodes = [list(near)] + [[f"m{k}w{i + 1}" for i in range(count)] for k in range(sections)] + [list(far)]
    for k in range(sections + 1):
        part = step / 2 if k in (0, sections) else step
        lines.append(f"* series {k}")
        series_arm(lines, f"s{k}", nodes[k], nodes[k + 1], fit, loops, ref, part)
        if k == sections:
            break
        lines.append(f"* shunt {k}")
        for (i, j), value in capacitors.items():
            other = ref if i == j else nodes[k + 1][j]
            label = f"p{k}g{i + 1}" if i == j else f"p{k}c{i + 1}{j + 1}"
            shunt_branches(lines, label, nodes[k + 1][i], other, value * step, slopes[(i, j)] * step)
    lines.append(f".ends {name}")
    return lines


def netlist(section: CrossSection, coupled: LineParameters, single: LineParameters):
    lines = [
        "* Package trace models, generated by channel/trace.py from its stated cross-section.",
        "* Regenerate with: python3 channel/trace.py --write channel/package_trace.spice",
        f"* {section.length / 1e3:g} mm, {section.sections} T sections, width {section.width:g} um, "
        f"thickness {section.thickness:g} um, spacing {section.spacing:g} um, "
        f"film {section.height_below:g} um below and {section.cover_above:g} um above, "
        f"er {section.permittivity:g}, tan delta {section.loss_tangent:g}, "
        f"plane {section.plane_thickness:g} um thick and {section.plane_width:g} um wide",
        "",
    ]
    lines += ladder(coupled, "package_trace", ["near1", "near2", "near3"], ["far1", "far2", "far3"], "ref")
    lines.append("")
    lines += ladder(single, "package_wire", ["near"], ["far"], "ref")
    lines.append("")
    return "\n".join(lines)


def build(section: CrossSection = CrossSection(), step=0.2):
    return solve_line(section, 3, step), solve_line(section, 1, step)


def describe(name, parameters: LineParameters):
    count = len(parameters.capacitance)
    middle = count // 2
    fit = fit_series(parameters)
    length = parameters.section.length * MICRON
    print(f"{name}: current solve of {len(parameters.currents.filaments)} filaments a half, "
          f"{parameters.solve_seconds:.1f} CPU s")

    frequencies = np.array([0.0, 100e6, REFERENCE_FREQUENCY, 5e9, 10e9, 20e9])
    solved = parameters.impedance(frequencies)
    fitted = fit.impedance(frequencies)
    formula = perimeter_resistance(parameters.section, frequencies)
    pairs = [(middle, middle)] + ([(0, 0), (0, 1), (0, 2)] if count == 3 else [])
    print("  frequency   " + "".join(f"R{i + 1}{j + 1} solve/ladder     " for i, j in pairs)
          + "perimeter formula, ohm/mm")
    for k, f in enumerate(frequencies):
        cells = "".join(f"{solved[k, i, j].real / 1e3:8.4f} {fitted[k, i, j].real / 1e3:8.4f}   " for i, j in pairs)
        print(f"  {f / 1e9:6.2f} GHz  {cells}{formula[k] / 1e3:8.4f}")
    print("  frequency   " + "".join(f"L{i + 1}{j + 1} solve/ladder     " for i, j in pairs) + "nH/m")
    for k, f in enumerate(frequencies[1:], start=1):
        omega = 2 * np.pi * f
        cells = "".join(f"{solved[k, i, j].imag / omega * 1e9:8.2f} {fitted[k, i, j].imag / omega * 1e9:8.2f}   "
                        for i, j in pairs)
        print(f"  {f / 1e9:6.2f} GHz  {cells}")

    high = parameters.impedance(WHEELER_FREQUENCY)[0]
    wheeler = (high.imag - high.real) / (2 * np.pi * WHEELER_FREQUENCY)
    print(f"  L - R/omega of the solve at {WHEELER_FREQUENCY / 1e9:g} GHz, nH/m\n{wheeler * 1e9}")
    print(f"  external L of the Laplace solve, nH/m\n{parameters.inductance * 1e9}")
    print(f"  C pF/m\n{parameters.capacitance * 1e12}")
    print(f"  G 1 GHz mS/m\n{2 * np.pi * REFERENCE_FREQUENCY * parameters.conductance_slope * 1e3}")
    inductance = parameters.inductance[middle, middle]
    capacitance = parameters.capacitance[middle, middle]
    print(f"  middle trace, external L: Z0 {np.sqrt(inductance / capacitance):.2f} ohm, "
          f"delay {np.sqrt(inductance * capacitance) * length * 1e12:.1f} ps")
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    series = solved[2, middle, middle]
    shunt = omega * parameters.conductance_slope[middle, middle] + 1j * omega * capacitance
    propagation = np.sqrt(series * shunt)
    print(f"  middle trace at 1 GHz: |Z0| {abs(np.sqrt(series / shunt)):.2f} ohm, "
          f"attenuation {propagation.real * length * 20 / np.log(10):.2f} dB, "
          f"phase delay {propagation.imag / omega * length * 1e12:.1f} ps")
    print(f"  ladder: {len(secondaries(fit))} loops a section")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", type=Path, default=NETLIST)
    parser.add_argument("--print", action="store_true")
    args = parser.parse_args()
    section = CrossSection()
    coupled, single = build(section)
    args.write.write_text(netlist(section, coupled, single))
    if args.print:
        np.set_printoptions(precision=4, suppress=True)
        describe("package_trace", coupled)
        describe("package_wire", single)


if __name__ == "__main__":
    main()
