import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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
    width: float = 1.70
    thickness: float = 2.0
    spacing: float = 6.0  # edge to edge
    height_below: float = 2.0  # plane to trace bottom
    cover_above: float = 3.0  # trace top to film surface
    permittivity: float = 3.3
    loss_tangent: float = 0.010
    conductivity: float = 5.8e7  # S/m
    length: float = 10e3
    sections: int = 20

    @property
    def pitch(self) -> float:
        return self.width + self.spacing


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
    centres = [(k - (count - 1) / 2) * p for k in range(count)]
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
    inductance: np.ndarray  # H/m, external
    conductance_slope: np.ndarray  # G/omega, F/m
    dc_resistance: float  # ohm/m per trace

    def resistance(self, frequency):
        """Series resistance of one trace and its plane return, ohm/m."""
        s = self.section
        f = np.asarray(frequency, dtype=float)
        surface = np.sqrt(np.pi * f * MU0 / s.conductivity)
        trace = surface / (2 * (s.width + s.thickness) * MICRON)
        # The plane's return current spreads over about 2 pi h around the trace.
        plane = surface / ((s.width + 2 * np.pi * s.height_below) * MICRON)
        return np.sqrt(self.dc_resistance**2 + trace**2) + plane


def solve_line(section: CrossSection, count=3, step=0.2):
    grid = make_grid(section, count, step)
    air = capacitance_matrix(grid, cell_permittivity(grid, section, 1.0))
    film = capacitance_matrix(grid, cell_permittivity(grid, section, section.permittivity))
    nudge = 1e-3
    nudged = capacitance_matrix(grid, cell_permittivity(grid, section, section.permittivity * (1 + nudge)))
    dielectric = (nudged - film) / nudge  # er dC/der, the part of C stored in the film
    return LineParameters(
        section=section,
        capacitance=EPS0 * film,
        inductance=MU0 * np.linalg.inv(air),
        conductance_slope=EPS0 * section.loss_tangent * dielectric,
        dc_resistance=1.0 / (section.conductivity * section.width * section.thickness * MICRON**2),
    )


# BRANCH FITS
# Skin effect: parallel R-L branches in series with the DC resistance. Dielectric loss:
# series R-C branches beside each capacitor. Corner frequencies are fixed, values by least squares.
SKIN_CORNERS = (0.3e9, 3e9, 20e9)
SKIN_BAND = (50e6, 20e9)
DEBYE_CORNERS = (0.1e9, 1e9, 10e9)
DEBYE_BAND = (100e6, 10e9)
REFERENCE_FREQUENCY = 1e9


def log_band(band, points=200):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def nonnegative_least_squares(a, b):
    active = np.ones(a.shape[1], dtype=bool)
    for _ in range(a.shape[1]):
        solution = np.zeros(a.shape[1])
        solution[active], *_ = np.linalg.lstsq(a[:, active], b, rcond=None)
        if np.all(solution >= 0):
            return solution
        active &= solution > 0
    raise RuntimeError("no nonnegative fit")


def fit_skin(parameters: LineParameters):
    """Resistances (ohm/m) and inductances (H/m) of the parallel R-L branches."""
    f = log_band(SKIN_BAND)
    total = parameters.resistance(f)
    excess = total - parameters.dc_resistance
    ratio = (f[:, None] / np.array(SKIN_CORNERS)[None, :]) ** 2
    basis = ratio / (1 + ratio)
    weights = 1 / total
    values = nonnegative_least_squares(basis * weights[:, None], excess * weights)
    inductances = values / (2 * np.pi * np.array(SKIN_CORNERS))
    return values, inductances


def skin_resistance(parameters: LineParameters, frequency):
    resistances, inductances = fit_skin(parameters)
    w = 2j * np.pi * np.asarray(frequency, dtype=float)[..., None]
    branch = resistances * w * inductances / (resistances + w * inductances)
    return parameters.dc_resistance + branch.sum(axis=-1)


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


def wire_branches(lines, name, start, end, parameters, ladder_step, index):
    """One trace's series impedance, start to end. Returns the inductor's name."""
    resistances, inductances = fit_skin(parameters)
    nodes = [start, f"n{name}a", f"n{name}b"] + [f"n{name}s{k}" for k in range(len(resistances) - 1)] + [end]
    lines.append(f"R{name} {nodes[0]} {nodes[1]} {format_value(parameters.dc_resistance * ladder_step)}")
    inductor = f"L{name}"
    lines.append(f"{inductor} {nodes[1]} {nodes[2]} {format_value(parameters.inductance[index, index] * ladder_step)}")
    for k, (r, l) in enumerate(zip(resistances, inductances)):
        lines.append(f"R{name}s{k} {nodes[2 + k]} {nodes[3 + k]} {format_value(r * ladder_step)}")
        lines.append(f"L{name}s{k} {nodes[2 + k]} {nodes[3 + k]} {format_value(l * ladder_step)}")
    return inductor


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

    # T sections, so the first and last series parts are half length
    nodes = [list(near)] + [[f"m{k}w{i + 1}" for i in range(count)] for k in range(sections)] + [list(far)]
    for k in range(sections + 1):
        part = step / 2 if k in (0, sections) else step
        lines.append(f"* series {k}")
        inductors = [wire_branches(lines, f"s{k}w{i + 1}", nodes[k][i], nodes[k + 1][i], parameters, part, i)
                     for i in range(count)]
        for i in range(count):
            for j in range(i + 1, count):
                coupling = parameters.inductance[i, j] / np.sqrt(parameters.inductance[i, i] * parameters.inductance[j, j])
                lines.append(f"Ks{k}w{i + 1}w{j + 1} {inductors[i]} {inductors[j]} {format_value(coupling)}")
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
        f"er {section.permittivity:g}, tan delta {section.loss_tangent:g}",
        "",
    ]
    lines += ladder(coupled, "package_trace", ["near1", "near2", "near3"], ["far1", "far2", "far3"], "ref")
    lines.append("")
    lines += ladder(single, "package_wire", ["near"], ["far"], "ref")
    lines.append("")
    return "\n".join(lines)


def build(section: CrossSection = CrossSection(), step=0.2):
    return solve_line(section, 3, step), solve_line(section, 1, step)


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
        for name, parameters in (("package_trace", coupled), ("package_wire", single)):
            middle = len(parameters.capacitance) // 2
            impedance = np.sqrt(parameters.inductance[middle, middle] / parameters.capacitance[middle, middle])
            print(name)
            print(f"  R dc {parameters.dc_resistance:.4g} ohm/m")
            print(f"  R 1 GHz {parameters.resistance(REFERENCE_FREQUENCY):.4g} ohm/m, ladder "
                  f"{np.real(skin_resistance(parameters, REFERENCE_FREQUENCY)):.4g} ohm/m")
            print(f"  L nH/m\n{parameters.inductance * 1e9}")
            print(f"  C pF/m\n{parameters.capacitance * 1e12}")
            print(f"  G 1 GHz mS/m\n{2 * np.pi * REFERENCE_FREQUENCY * parameters.conductance_slope * 1e3}")
            print(f"  Z0 of the middle wire, external L, {impedance:.2f} ohm")


if __name__ == "__main__":
    main()
