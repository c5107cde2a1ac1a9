import math

import numpy as np
from scipy.signal import lfilter

ITERATIONS = 30             # pole relocations of the vector fit
TOLERANCE = 0.01            # rms error of an accepted fit, relative to |H| at each point
MAX_ORDER = 10
RESOLUTION = 50e-12         # grid of the time response
CHUNK = 20000               # grid points computed at a time


# TABLE

def _table(frequency, transfer):
    try:
        frequency = np.asarray(frequency, dtype=float)
        transfer = np.asarray(transfer, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("supply path: the table is not numeric") from None
    if frequency.ndim != 1 or transfer.ndim != 1:
        raise ValueError("supply path: frequency and transfer must be flat lists")
    if frequency.size != transfer.size:
        raise ValueError(f"supply path: {frequency.size} frequencies against {transfer.size} transfer values")
    if frequency.size < 4:
        raise ValueError("supply path: the table needs at least 4 points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(transfer)):
        raise ValueError("supply path: the table is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("supply path: frequency must be positive and rise")
    if not np.any(np.abs(transfer) > 0):
        raise ValueError("supply path: the transfer is zero everywhere")
    return frequency, transfer


# BASIS

def _split(poles):
    """Real poles and the upper member of each complex pair, from a set closed under conjugation."""
    poles = np.asarray(poles, dtype=complex)
    tiny = 1e-9 * np.maximum(np.abs(poles), 1e-300)
    real = np.sort(poles[np.abs(poles.imag) <= tiny].real)
    upper = poles[poles.imag > tiny]
    lower = poles[poles.imag < -tiny]
    if upper.size != lower.size:
        raise ValueError("supply path: complex poles without their conjugates")
    return real, np.sort_complex(upper)


def _basis(s, real, pairs):
    """Columns 1/(s - a) for each real pole, and for each pair the two real-coefficient partial fractions."""
    columns = [1 / (s - pole) for pole in real]
    for pole in pairs:
        first, second = 1 / (s - pole), 1 / (s - np.conj(pole))
        columns += [first + second, 1j * (first - second)]
    return np.array(columns).T.reshape(s.size, -1)


def _solve(matrix, rhs, weight):
    """Real least squares on the real and imaginary rows, with the columns scaled to unit norm."""
    rows = np.vstack([(weight[:, None] * matrix).real, (weight[:, None] * matrix).imag])
    target = np.concatenate([(weight * rhs).real, (weight * rhs).imag])
    norms = np.linalg.norm(rows, axis=0)
    norms[norms == 0] = 1.0
    solution = np.linalg.lstsq(rows / norms, target, rcond=None)[0]
    return solution / norms


def _starting_poles(order, low, high):
    """Pairs at imaginary parts spread in log over the table with damping 0.01, and one real pole for an odd order."""
    pairs = order // 2
    real = [-2 * math.pi * math.sqrt(low * high)] if order % 2 else []
    spread = 2 * math.pi * np.geomspace(low, high, pairs) if pairs else np.array([])
    return np.concatenate([np.array(real, dtype=complex), -0.01 * spread + 1j * spread, -0.01 * spread - 1j * spread])


def _relocate(s, transfer, weight, poles):
    """One vector-fitting step: the zeros of the fitted sigma function become the new poles."""
    real, pairs = _split(poles)
    basis = _basis(s, real, pairs)
    count = basis.shape[1]
    matrix = np.hstack([basis, np.ones((s.size, 1)), -transfer[:, None] * basis])
    solution = _solve(matrix, transfer, weight)
    sigma = solution[count + 1:]

    # state matrix of the poles in real form, less b times sigma's residues
    state = np.zeros((count, count))
    drive = np.zeros(count)
    index = 0
    for pole in real:
        state[index, index] = pole
        drive[index] = 1.0
        index += 1
    for pole in pairs:
        state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
        drive[index] = 2.0
        index += 2
    zeros = np.linalg.eigvals(state - np.outer(drive, sigma))

    # an unstable pole is mirrored into the left half plane, as vector fitting does
    return np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)


# PATH

class SupplyPath:
    """H(s) = direct + sum of residue / (s - pole), with each complex pole standing for its conjugate pair too.

    Poles and residues are in rad/s. The time response starts in the steady state of vin's first value.
    """

    def __init__(self, poles, residues, direct):
        self.poles = np.asarray(poles, dtype=complex).reshape(-1)
        self.residues = np.asarray(residues, dtype=complex).reshape(-1)
        self.direct = float(direct)
        if self.poles.size != self.residues.size:
            raise ValueError("supply path: poles and residues differ in number")
        if not (np.all(np.isfinite(self.poles)) and np.all(np.isfinite(self.residues)) and math.isfinite(self.direct)):
            raise ValueError("supply path: poles, residues and direct term must be finite")
        if np.any(self.poles.real >= 0):
            raise ValueError("supply path: every pole must lie in the left half plane")
        if np.any((self.poles.imag < 0) | ((self.poles.imag == 0) & (self.residues.imag != 0))):
            raise ValueError("supply path: give each pair by its upper pole, and real poles with real residues")

    # FILE FORM

    def to_dict(self):
        return {"poles": [[float(pole.real), float(pole.imag)] for pole in self.poles],
                "residues": [[float(value.real), float(value.imag)] for value in self.residues],
                "direct": self.direct}

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict) or set(data) != {"poles", "residues", "direct"}:
            raise ValueError("supply path: needs exactly poles, residues and direct")
        if isinstance(data["direct"], bool) or not isinstance(data["direct"], (int, float)):
            raise ValueError("supply path: direct is not a number")
        values = []
        for name in ("poles", "residues"):
            items = data[name]
            if not isinstance(items, list) or not all(isinstance(item, list) and len(item) == 2 for item in items):
                raise ValueError(f"supply path: {name} must be a list of [real, imaginary] pairs")
            try:
                array = np.array(items, dtype=float).reshape(-1, 2)
            except (TypeError, ValueError):
                raise ValueError(f"supply path: {name} is not numeric") from None
            values.append(array[:, 0] + 1j * array[:, 1])
        return cls(values[0], values[1], data["direct"])

    # FREQUENCY DOMAIN

    def transfer(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        value = np.full(s.shape, self.direct, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            value = value + residue / (s - pole)
            if pole.imag > 0:
                value = value + np.conj(residue) / (s - np.conj(pole))
        return value

    @property
    def dc_gain(self):
        return float(self.transfer(0.0).real)

    @property
    def time_constant(self):
        """Time constant of the slowest pole, 0 for a path with none."""
        return float(np.max(-1 / self.poles.real)) if self.poles.size else 0.0

    # TIME DOMAIN

    def response(self, vin, start=0.0, stop=math.inf, resolution=RESOLUTION):
        """vout's deviation as a function of time, for vin's deviation (a function of time) from start to stop."""
        if not self.poles.size:
            direct = self.direct
            return vin if direct == 1.0 else (lambda time: direct * vin(time))
        return Response(self, vin, start, stop, resolution)


class Response:
    """The path's output on a uniform grid, computed chunk by chunk as later times are asked for.

    vin is taken as linear between grid points, and each pole is stepped exactly for that input.
    """

    def __init__(self, path, vin, start, stop, resolution):
        self.path, self.vin = path, vin
        self.start, self.stop, self.step = float(start), float(stop), float(resolution)
        if not (math.isfinite(self.start) and self.step > 0 and self.stop > self.start):
            raise ValueError("supply path: the response needs a finite start, a later stop and a positive step")
        z = path.poles * self.step
        self._pole = np.exp(z)
        small = np.abs(z) < 1e-3
        safe = np.where(small, 1.0, z)
        first = np.where(small, 1 + z / 2 + z ** 2 / 6 + z ** 3 / 24, np.expm1(safe) / safe)
        second = np.where(small, 0.5 + z / 6 + z ** 2 / 24 + z ** 3 / 120, (np.expm1(safe) - safe) / safe ** 2)
        self._now = self.step * second          # weight of the input at the end of a step
        self._before = self.step * (first - second)

        level = self._vin(self.start)
        steady = -level / path.poles
        self._state = self._before * level + self._pole * steady
        self._chunks = []

    def _vin(self, time):
        value = float(self.vin(time))
        if not math.isfinite(value):
            raise ValueError(f"supply path: vin is not finite at {time:g} s")
        return value

    def _extend(self):
        first = len(self._chunks) * CHUNK
        times = self.start + self.step * np.arange(first, first + CHUNK)
        level = np.array([self._vin(time) for time in times])
        output = self.path.direct * level
        states = []
        for index, pole in enumerate(self.path.poles):
            state, final = lfilter([self._now[index], self._before[index]], [1, -self._pole[index]], level,
                                   zi=[self._state[index]])
            states.append(final[0])
            weight = self.path.residues[index] * state
            output = output + (2 * weight.real if pole.imag > 0 else weight.real)
        self._state = np.array(states)
        self._chunks.append(output)

    def __call__(self, time):
        time = float(time)
        if not self.start <= time <= self.stop:
            raise ValueError(f"supply path: {time:g} s lies outside the response's span")
        position = (time - self.start) / self.step
        index = int(position)
        while index + 1 >= len(self._chunks) * CHUNK:
            self._extend()
        low, high = self._chunks[index // CHUNK][index % CHUNK], self._chunks[(index + 1) // CHUNK][(index + 1) % CHUNK]
        return float(low + (position - index) * (high - low))


# FIT

def fit_supply_path(frequency, transfer, order=None, tolerance=TOLERANCE):
    """The rational path that fits an .ac table of vin to vout, at the lowest order within tolerance.

    order fixes the number of poles (a pair counts two). The fit is weighted by 1 / |H|, so a deep
    rejection at the top of the table is fitted as closely as the level at its bottom.
    """
    frequency, transfer = _table(frequency, transfer)
    s = 2j * math.pi * frequency
    weight = 1 / np.maximum(np.abs(transfer), 1e-6 * np.max(np.abs(transfer)))
    orders = range(MAX_ORDER + 1) if order is None else [order]
    best = None
    for count in orders:
        path = _fit_order(s, transfer, weight, count, frequency[0], frequency[-1])
        error = float(np.sqrt(np.mean(np.abs(weight * (path.transfer(frequency) - transfer)) ** 2)))
        if best is None or error < best[1]:
            best = (path, error)
        if error <= tolerance:
            return path
    raise ValueError(f"supply path: no fit within {tolerance:.1%} up to order {orders[-1]} "
                     f"(best {best[1]:.2%})")


def _fit_order(s, transfer, weight, order, low, high):
    if order == 0:
        return SupplyPath([], [], float(np.mean(transfer.real)))
    poles = _starting_poles(order, low, high)
    for _ in range(ITERATIONS):
        poles = _relocate(s, transfer, weight, poles)
    real, pairs = _split(poles)
    basis = _basis(s, real, pairs)
    solution = _solve(np.hstack([basis, np.ones((s.size, 1))]), transfer, weight)
    residues = list(solution[:real.size].astype(complex))
    for index in range(pairs.size):
        residues.append(solution[real.size + 2 * index] + 1j * solution[real.size + 2 * index + 1])
    return SupplyPath(np.concatenate([real.astype(complex), pairs]), residues, solution[-1])
