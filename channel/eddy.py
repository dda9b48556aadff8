from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * np.pi

# Pairs of filaments closer than this many cell sizes take the exact mean of ln r. Farther pairs
# take ln r between centres with its second-order term, because the exact formula loses its
# digits to cancellation when both cells are small against their distance.
NEAR = 5.0


# MEAN LOG DISTANCE BETWEEN RECTANGLES
def _antiderivative(x, y):
    """G with d4 G / dx2 dy2 = ln r."""
    x2, y2 = x * x, y * y
    r2 = x2 + y2
    safe = np.where(r2 > 0, r2, 1.0)
    log = np.where(r2 > 0, np.log(safe), 0.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        along_x = np.where(x != 0, np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
        along_y = np.where(y != 0, np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return 0.5 * ((x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * log
                  + x2 * x * y / 3 * along_x + x * y2 * y / 3 * along_y - 25 * x2 * y2 / 24)


def _exact_mean_log(a, b):
    """Exact mean of ln r over rectangle pairs a[k], b[k] (rows x0 x1 y0 y1)."""
    total = np.zeros(len(a))
    for bx, ax, sx in ((1, 0, 1), (1, 1, -1), (0, 0, -1), (0, 1, 1)):
        x = b[:, bx] - a[:, ax]
        for by, ay, sy in ((3, 2, 1), (3, 3, -1), (2, 2, -1), (2, 3, 1)):
            total += sx * sy * _antiderivative(x, b[:, by] - a[:, ay])
    areas = (a[:, 1] - a[:, 0]) * (a[:, 3] - a[:, 2]) * (b[:, 1] - b[:, 0]) * (b[:, 3] - b[:, 2])
    return total / areas


def mean_log_distance(a, b):
    """Mean of ln r (r in metres) between every rectangle of a and every rectangle of b."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    width_a, height_a = a[:, 1] - a[:, 0], a[:, 3] - a[:, 2]
    width_b, height_b = b[:, 1] - b[:, 0], b[:, 3] - b[:, 2]
    dx = 0.5 * (b[:, 0] + b[:, 1])[None, :] - 0.5 * (a[:, 0] + a[:, 1])[:, None]
    dy = 0.5 * (b[:, 2] + b[:, 3])[None, :] - 0.5 * (a[:, 2] + a[:, 3])[:, None]
    r2 = dx * dx + dy * dy
    size = np.maximum(np.maximum(width_a, height_a)[:, None], np.maximum(width_b, height_b)[None, :])
    near = r2 < (NEAR * size) ** 2
    far_r2 = np.where(near, 1.0, r2)
    spread = (height_a[:, None] ** 2 + height_b[None, :] ** 2) - (width_a[:, None] ** 2 + width_b[None, :] ** 2)
    result = 0.5 * np.log(far_r2) + spread * (dx * dx - dy * dy) / (24 * far_r2 * far_r2)
    rows, columns = np.nonzero(near)
    result[rows, columns] = _exact_mean_log(a[rows], b[columns])
    return result


# FILAMENT MESH
def graded_edges(start, stop, first, growth, largest, graded=(True, True)):
    """Cell edges over [start, stop], smallest at the graded ends, growing to at most largest."""
    if stop <= start:
        raise ValueError(f"empty span {start} to {stop}")
    if graded[0] and graded[1]:
        middle = 0.5 * (start + stop)
        left = graded_edges(start, middle, first, growth, largest, (True, False))
        right = graded_edges(middle, stop, first, growth, largest, (False, True))
        return np.concatenate([left, right[1:]])
    if not graded[0] and not graded[1]:
        count = max(1, int(np.ceil((stop - start) / largest - 1e-9)))
        return np.linspace(start, stop, count + 1)
    span = stop - start
    sizes = []
    size = first
    while sum(sizes) + size < span:
        sizes.append(size)
        size = min(size * growth, largest)
    # the remainder is spread over the last cells, so no sliver is left
    rest = span - sum(sizes)
    if sizes and rest < 0.5 * sizes[-1]:
        sizes[-1] += rest
    else:
        sizes.append(rest)
    steps = np.concatenate([[0.0], np.cumsum(sizes)])
    steps[-1] = span
    return start + steps if graded[0] else stop - steps[::-1]


def cells(x_edges, y_edges):
    """Rectangles (x0, x1, y0, y1) of a tensor grid."""
    x0, y0 = np.meshgrid(x_edges[:-1], y_edges[:-1], indexing="ij")
    x1, y1 = np.meshgrid(x_edges[1:], y_edges[1:], indexing="ij")
    return np.stack([x0.ravel(), x1.ravel(), y0.ravel(), y1.ravel()], axis=1)


@dataclass(frozen=True)
class Mesh:
    surface: float = 0.05e-6  # cell at a copper surface
    growth: float = 1.3
    largest: float = 0.25e-6  # inside a trace
    plane_step: float = 0.25e-6  # plane surface under the traces
    plane_depth: float = 0.5e-6  # largest cell across the plane
    plane_largest: float = 25e-6  # plane far from the traces
    reach: float = 12e-6  # fine plane beyond the outer trace edges

    def refined(self, factor):
        return Mesh(self.surface / factor, self.growth, self.largest / factor, self.plane_step / factor,
                    self.plane_depth / factor, self.plane_largest / factor, self.reach)


# CURRENT SOLVE
class _Mode:
    """Filament system R + j omega L reduced to its conductors through R^-1/2 L R^-1/2 = Q diag(lambda) Q^T."""

    def __init__(self, resistance, inductance, incidence):
        scale = 1 / np.sqrt(resistance)
        self.rates, vectors = np.linalg.eigh(scale[:, None] * inductance * scale[None, :])
        if self.rates[0] <= 0:
            raise ValueError("partial inductance matrix is not positive definite")
        self.projection = vectors.T @ (scale[:, None] * incidence)

    def admittance(self, factors):
        """Conductor admittance (frequency, n, n) for per-eigenvalue factors (frequency, filaments)."""
        return np.einsum("mk,fm,ml->fkl", self.projection, factors, self.projection)

    def factors(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 1 / (1 + 1j * omega[:, None] * self.rates[None, :])


class CurrentSolve:
    """Magneto-quasistatic current in parallel traces over a plane that carries their return.

    Traces and plane are rectangles (x0, x1, y0, y1) in metres, mirror symmetric about x = 0, with the
    traces ordered by x. The solve runs on the half at x > 0, once for currents even about the mirror
    and once for odd ones.
    """

    def __init__(self, traces, plane, conductivity, mesh=Mesh()):
        traces = np.asarray(traces, dtype=float)
        plane = np.asarray(plane, dtype=float)
        self.count = len(traces)
        self.conductivity = conductivity
        self._check(traces, plane)
        self.mirror = [self.count - 1 - k for k in range(self.count)]

        # half mesh: right traces (the centre one cut at x = 0), then the plane
        self.right = [k for k in range(self.count) if traces[k, 1] > 0]
        pieces, owners = [], []
        for piece, k in enumerate(self.right):
            x0, x1, y0, y1 = traces[k]
            cut = x0 < 0
            x_edges = graded_edges(max(x0, 0.0), x1, mesh.surface, mesh.growth, mesh.largest, (not cut, True))
            y_edges = graded_edges(y0, y1, mesh.surface, mesh.growth, mesh.largest)
            pieces.append(cells(x_edges, y_edges))
            owners.append(np.full(len(pieces[-1]), piece))
        fine = min(traces[-1, 1] + mesh.reach, plane[1])
        x_edges = np.concatenate([
            graded_edges(0.0, fine, mesh.plane_step, 1.0, mesh.plane_step, (False, False)),
            graded_edges(fine, plane[1], mesh.plane_step, mesh.growth, mesh.plane_largest, (True, False))[1:]
            if fine < plane[1] else [],
        ])
        y_edges = graded_edges(plane[2], plane[3], mesh.surface, mesh.growth, mesh.plane_depth, (False, True))
        pieces.append(cells(x_edges, y_edges))
        owners.append(np.full(len(pieces[-1]), len(self.right)))
        self.filaments = np.concatenate(pieces)
        self.owner = np.concatenate(owners)  # piece of each filament, the plane last
        self.plane_piece = len(self.right)

        resistance = 1 / (conductivity * (self.filaments[:, 1] - self.filaments[:, 0])
                          * (self.filaments[:, 3] - self.filaments[:, 2]))
        image = self.filaments[:, [1, 0, 2, 3]] * np.array([-1, -1, 1, 1])
        direct = mean_log_distance(self.filaments, self.filaments)
        mirrored = mean_log_distance(self.filaments, image)
        incidence = (self.owner[:, None] == np.arange(len(self.right) + 1)[None, :]).astype(float)

        # Partial inductances leave out the constant of the log kernel, which is exact only because
        # the currents of every solve sum to zero. Odd currents: the centre trace and the plane carry
        # no net current and have no drop.
        self.odd_right = [piece for piece, k in enumerate(self.right) if self.mirror[k] != k]
        self.even = _Mode(resistance, -MU0 / (2 * np.pi) * (direct + mirrored), incidence)
        self.odd = (_Mode(resistance, -MU0 / (2 * np.pi) * (direct - mirrored), incidence[:, self.odd_right])
                    if self.odd_right else None)

    def _check(self, traces, plane):
        if traces.ndim != 2 or traces.shape[1] != 4 or len(traces) == 0 or plane.shape != (4,):
            raise ValueError("traces must be rows of (x0, x1, y0, y1) and the plane one such row")
        boxes = np.vstack([traces, plane])
        if np.any(boxes[:, 1] <= boxes[:, 0]) or np.any(boxes[:, 3] <= boxes[:, 2]):
            raise ValueError("every conductor needs a positive width and thickness")
        if np.any(np.diff(traces[:, 0]) <= 0) or np.any(traces[:-1, 1] >= traces[1:, 0]):
            raise ValueError("traces must be ordered by x and must not overlap")
        if np.any(traces[:, 2] < plane[3]):
            raise ValueError("traces must lie above the plane")
        tolerance = 1e-9 * np.max(np.abs(boxes))
        mirrored = traces[::-1] * np.array([-1, -1, 1, 1])
        if (not np.allclose(mirrored[:, [1, 0, 2, 3]], traces, rtol=0, atol=tolerance)
                or abs(plane[0] + plane[1]) > tolerance):
            raise ValueError("the cross-section must be mirror symmetric about x = 0")
        if plane[0] > traces[0, 0] or plane[1] < traces[-1, 1]:
            raise ValueError("the plane must reach under every trace")

    def impedance(self, frequency):
        """Series impedance matrix per unit length (frequency, trace, trace), ohm/m, plane as the return."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if np.any(frequency < 0) or not np.all(np.isfinite(frequency)):
            raise ValueError("frequencies must be finite and not negative")
        even = self.even.admittance(self.even.factors(frequency))
        odd = self.odd.admittance(self.odd.factors(frequency)) if self.odd else None
        size = len(even)
        result = np.zeros((size, self.count, self.count), dtype=complex)
        for driven in range(self.count):
            unit = np.zeros(self.count)
            unit[driven] = 1.0
            symmetric = 0.5 * (unit + unit[self.mirror])
            antisymmetric = 0.5 * (unit - unit[self.mirror])

            # even: half the centre trace's current in the half, the plane returning all of it
            current = np.array([symmetric[k] / (2 if self.mirror[k] == k else 1) for k in self.right])
            current = np.append(current, -current.sum())
            drop = np.linalg.solve(even, np.broadcast_to(current, (size, len(current)))[..., None])[..., 0]
            for piece, k in enumerate(self.right):
                loop = drop[:, piece] - drop[:, self.plane_piece]
                result[:, k, driven] += loop
                if self.mirror[k] != k:
                    result[:, self.mirror[k], driven] += loop

            if odd is not None:
                current = np.array([antisymmetric[self.right[piece]] for piece in self.odd_right])
                drop = np.linalg.solve(odd, np.broadcast_to(current, (size, len(current)))[..., None])[..., 0]
                for column, piece in enumerate(self.odd_right):
                    k = self.right[piece]
                    result[:, k, driven] += drop[:, column]
                    result[:, self.mirror[k], driven] -= drop[:, column]
        return result
