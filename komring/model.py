"""Edge-by-edge model of the komring loop, fitted per corner from the block benches."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .supply import SupplyPath

BANDS = 16
HOLDS = ("lo", "mid", "hi")

# Gauss-Legendre nodes on [0, 1] for the phase integral between events
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(5)
_NODES = 0.5 * (_NODES + 1)
_WEIGHTS = 0.5 * _WEIGHTS
PHASE_STEP = 0.5e-9  # longest piece of one phase integral


# FIT

def _vector(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"fit: {name} is not numeric") from None
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"fit: {name} must be a list of at least 2 numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"fit: {name} is not finite")
    if length is not None and array.size != length:
        raise ValueError(f"fit: {name} has {array.size} values, {length} expected")
    return array


def _scalar(name, value):
    if isinstance(value, bool) or value is None:
        raise ValueError(f"fit: {name} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"fit: {name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"fit: {name} is not finite")
    return number


@dataclass
class Fit:
    corner: str
    vdd: float
    f_ref: float
    vctrl: list
    band_hz: list
    supply_sensitivity: float
    iu: float
    pump_vctrl: list
    pump_up: list
    pump_dn: list
    overlap: float
    leakage: float
    charge_zero: float
    divider_delay: float
    bias_settle: float
    r: float
    c1: float
    c2: float
    hold: dict
    code_gain: list = None          # current of each code over (code + 1) iu, 1 when None
    charge_code: int = 7            # code at which charge_zero was measured
    charge_vctrl: float = None      # vctrl at which charge_zero was measured, mid when None
    supply_path: dict = None        # vin to the ring's supply (SupplyPath.to_dict), H = 1 when None
    note: str = ""

    def __post_init__(self):
        for name in ("vdd", "f_ref", "supply_sensitivity", "iu", "overlap", "leakage", "charge_zero",
                     "divider_delay", "bias_settle", "r", "c1", "c2"):
            setattr(self, name, _scalar(name, getattr(self, name)))
        for name in ("vdd", "f_ref", "iu", "r", "c1"):
            if getattr(self, name) <= 0:
                raise ValueError(f"fit: {name} must be positive")
        for name in ("overlap", "divider_delay", "bias_settle", "c2"):
            if getattr(self, name) < 0:
                raise ValueError(f"fit: {name} must not be negative")
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("fit: corner must be a name")

        vctrl = _vector("vctrl", self.vctrl)
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("fit: vctrl must increase")
        if not isinstance(self.band_hz, (list, tuple)) or len(self.band_hz) != BANDS:
            raise ValueError(f"fit: band_hz must hold {BANDS} bands")
        table = np.array([_vector(f"band_hz[{band}]", row, vctrl.size) for band, row in enumerate(self.band_hz)])
        if np.any(table <= 0):
            raise ValueError("fit: band_hz must be positive")
        pump = _vector("pump_vctrl", self.pump_vctrl)
        if np.any(np.diff(pump) <= 0):
            raise ValueError("fit: pump_vctrl must increase")
        up = _vector("pump_up", self.pump_up, pump.size)
        down = _vector("pump_dn", self.pump_dn, pump.size)
        if not isinstance(self.hold, dict) or set(self.hold) != set(HOLDS):
            raise ValueError(f"fit: hold must have exactly the taps {', '.join(HOLDS)}")
        self.hold = {name: _scalar(f"hold {name}", self.hold[name]) for name in HOLDS}
        if not self.hold["lo"] < self.hold["mid"] < self.hold["hi"]:
            raise ValueError("fit: hold taps must rise from lo to hi")
        if self.code_gain is not None:
            gain = _vector("code_gain", self.code_gain, 16)
            if np.any(gain <= 0):
                raise ValueError("fit: code_gain must be positive")
            self.code_gain = gain.tolist()
        if isinstance(self.charge_code, bool) or int(self.charge_code) != self.charge_code:
            raise ValueError("fit: charge_code must be an integer")
        self.charge_code = int(self.charge_code)
        if self.charge_vctrl is not None:
            self.charge_vctrl = _scalar("charge_vctrl", self.charge_vctrl)

        self.vctrl, self.band_hz = vctrl.tolist(), table.tolist()
        self.pump_vctrl, self.pump_up, self.pump_dn = pump.tolist(), up.tolist(), down.tolist()
        self._bands = [PchipInterpolator(vctrl, row, extrapolate=True) for row in table]
        self._slopes = [curve.derivative() for curve in self._bands]
        self._pump = (pump, up, down)
        self._supply_path = None
        if self.supply_path is not None:
            self._supply_path = SupplyPath.from_dict(self.supply_path)
            self.supply_path = self._supply_path.to_dict()

    # OSCILLATOR

    def frequency(self, band, vctrl, supply=0.0):
        """Output frequency in Hz; supply is the ring's own supply deviation from vdd in V."""
        return self._frequency(band, vctrl) * (1 + self.supply_sensitivity * supply / self.vdd)

    def _frequency(self, band, vctrl):
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
        low, high = self.vctrl[0], self.vctrl[-1]
        inside = np.clip(vctrl, low, high)
        value = self._bands[band](inside)
        # straight lines beyond the table, so the ring neither folds back nor runs away
        value = value + np.where(vctrl < low, (vctrl - low) * self._slopes[band](low), 0.0)
        value = value + np.where(vctrl > high, (vctrl - high) * self._slopes[band](high), 0.0)
        value = np.maximum(value, 0.05 * float(self.band_hz[band][0]))
        return float(value) if np.ndim(value) == 0 else value

    def ring_supply(self, vin):
        """The ring's supply deviation as a function of time, for vin's, through the supply path."""
        return vin if self._supply_path is None else self._supply_path.response(vin)

    @property
    def supply_time_constant(self):
        """Time constant of the supply path's slowest pole, 0 for the direct ring."""
        return 0.0 if self._supply_path is None else self._supply_path.time_constant

    def kv(self, band, vctrl):
        """Local slope of the band's curve in Hz/V."""
        low, high = self.vctrl[0], self.vctrl[-1]
        return float(self._slopes[band](min(max(vctrl, low), high)))

    def lock_vctrl(self, band, n):
        """vctrl at which the band runs at n f_ref, extrapolated straight beyond the table."""
        target = n * self.f_ref
        grid = np.linspace(self.vctrl[0] - 0.3, self.vctrl[-1] + 0.3, 2001)
        values = self._frequency(band, grid) - target
        crossing = np.nonzero(np.diff(np.sign(values)) > 0)[0]
        if not crossing.size:
            raise ValueError(f"band {band} does not reach {target / 1e9:.3f} GHz")
        index = crossing[0]
        low, high = grid[index], grid[index + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self._frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return float(0.5 * (low + high))

    # PUMP

    def pump_shape(self, vctrl):
        """Up and down current over (code + 1) iu at this vctrl."""
        points, up, down = self._pump
        return float(np.interp(vctrl, points, up)), float(np.interp(vctrl, points, down))

    def code_scale(self, code):
        return 1.0 if self.code_gain is None else self.code_gain[code]

    def pump_unit(self, code):
        """(code + 1) iu with the code's own gain."""
        return (code + 1) * self.iu * self.code_scale(code)

    def icp(self, code, vctrl):
        up, down = self.pump_shape(vctrl)
        return self.pump_unit(code) * 0.5 * (up + down)

    def switching_charge(self):
        """What charge_zero holds beyond the DC currents' own overlap term, given at every reset."""
        vctrl = self.hold["mid"] if self.charge_vctrl is None else self.charge_vctrl
        up, down = self.pump_shape(vctrl)
        return self.charge_zero - self.pump_unit(self.charge_code) * (up - down) * self.overlap

    # LINEAR LOOP

    def response(self, code, n, band):
        """Sampled bandwidth, crossover and phase margin at the lock point of band."""
        vctrl = self.lock_vctrl(band, n)
        kv = self.kv(band, vctrl)
        icp = self.icp(code, vctrl)
        return loop_response(icp, kv, n, self.r, self.c1, self.c2, self.f_ref) | {
            "vctrl": float(vctrl), "kv": kv, "icp": icp}

    # FILE

    def save(self, path):
        data = {item.name: getattr(self, item.name) for item in fields(self)}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        if not isinstance(data, dict):
            raise ValueError(f"{path} does not hold a fit")
        known = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls)
                    if item.name not in ("code_gain", "charge_code", "charge_vctrl", "supply_path", "note")}
        missing, unknown = required - data.keys(), data.keys() - known
        if missing or unknown:
            raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**data)


def open_loop_gain(frequency, icp, kv, n, r, c1, c2, f_ref):
    """Open-loop phase gain at each frequency, from the reference's phase to the divided phase.

    The detector is taken as an impulse sampler at f_ref, so this is the impulse-invariant transform
    of Icp Kv Z(s) / (N s), which carries the sampling lag.
    """
    values = [_scalar(name, value) for name, value in
              (("icp", icp), ("kv", kv), ("n", n), ("r", r), ("c1", c1), ("c2", c2), ("f_ref", f_ref))]
    icp, kv, n, r, c1, c2, f_ref = values
    if min(icp, kv, n, r, c1, f_ref) <= 0 or c2 < 0:
        raise ValueError("the loop needs positive icp, kv, n, r, c1, f_ref and c2 >= 0")
    period = 1 / f_ref
    gain = icp * kv / (n * (c1 + c2))
    zero = r * c1
    pole = r * c1 * c2 / (c1 + c2)
    alpha = math.exp(-period / pole) if pole > 0 else 0.0
    inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * period)
    ramp = period * inverse / (1 - inverse) ** 2
    step = 1 / (1 - inverse) - 1 / (1 - alpha * inverse)
    return period * gain * (ramp + (zero - pole) * step)


def loop_response(icp, kv, n, r, c1, c2, f_ref, points=4000):
    """-3 dB bandwidth of the sampled closed-loop phase transfer, open-loop crossover and phase margin."""
    frequency = np.geomspace(_scalar("f_ref", f_ref) * 1e-5, 0.5 * f_ref, points)
    open_loop = open_loop_gain(frequency, icp, kv, n, r, c1, c2, f_ref)
    closed = np.abs(open_loop / (1 + open_loop))

    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if not below.size or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point below f_ref / 2")
    bandwidth = _crossing(frequency, closed, 1 / math.sqrt(2), below[0])
    magnitude = np.abs(open_loop)
    under = np.nonzero(magnitude < 1)[0]
    if not under.size or under[0] == 0:
        raise ValueError("the open loop has no crossover below f_ref / 2")
    crossover = _crossing(frequency, magnitude, 1.0, under[0])
    phase = np.unwrap(np.angle(open_loop))
    margin = 180 + math.degrees(float(np.interp(math.log(crossover), np.log(frequency), phase)))
    return {"bandwidth": bandwidth, "crossover": crossover, "phase_margin": margin}


def _crossing(frequency, values, level, index):
    """Log-frequency interpolation of where values pass level between index - 1 and index."""
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = values[index - 1], values[index]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


# FILTER

def filter_step(vctrl, vc1, current, time, r, c1, c2):
    """vctrl and vc1 after time s of a constant current into vctrl (series R-C1, shunt C2)."""
    total = c1 + c2
    charge = c2 * vctrl + c1 * vc1 + current * time
    if c2 == 0:
        vc1_end = vc1 + current * time / c1
        return vc1_end + current * r, vc1_end
    tau = r * c1 * c2 / total
    final = current * r * c1 / total
    difference = final + (vctrl - vc1 - final) * math.exp(-time / tau)
    return (charge + c1 * difference) / total, (charge - c2 * difference) / total


def _filter_path(vctrl, vc1, current, times, r, c1, c2):
    """vctrl at the times (an array) after the start of a constant current."""
    total = c1 + c2
    charge = c2 * vctrl + c1 * vc1 + current * times
    if c2 == 0:
        return vc1 + current * times / c1 + current * r
    tau = r * c1 * c2 / total
    final = current * r * c1 / total
    difference = final + (vctrl - vc1 - final) * np.exp(-times / tau)
    return (charge + c1 * difference) / total


# TABLE RAMP

class TableRamp:
    """Every band's curve moved linearly in time from the start fit's to the end fit's.

    The start fit's curves hold up to at, the end fit's from at + duration on, and in between the two
    are mixed in proportion to the time gone. at may stay infinite until the ramp is due.
    """

    def __init__(self, start, end, duration, at=math.inf):
        if not isinstance(start, Fit) or not isinstance(end, Fit):
            raise ValueError("a table ramp needs a start fit and an end fit")
        if start.f_ref != end.f_ref or start.vdd != end.vdd:
            raise ValueError("the two fits of a table ramp differ in f_ref or vdd")
        self.start, self.end = start, end
        self.duration = _scalar("duration", duration)
        if self.duration <= 0:
            raise ValueError("a table ramp's duration must be positive")
        self.at = float(at)

    def weight(self, time):
        """Share of the end fit at each time, 0 to 1."""
        if math.isnan(self.at):
            raise ValueError("a table ramp's start time is not a number")
        return np.clip((np.asarray(time, dtype=float) - self.at) / self.duration, 0.0, 1.0)

    def frequency(self, band, vctrl, time):
        weight = self.weight(time)
        # one table alone outside the ramp, which halves the cost of a long locked run
        if not np.any(weight):
            return self.start._frequency(band, vctrl)
        if np.all(weight == 1):
            return self.end._frequency(band, vctrl)
        value = (1 - weight) * self.start._frequency(band, vctrl) + weight * self.end._frequency(band, vctrl)
        return float(value) if np.ndim(value) == 0 else value


# LOOP

@dataclass
class Controls:
    band: int = 0
    code: int = 0
    n: int = 16
    bias_en: bool = False
    vco_en: bool = False
    pump_en: bool = False
    hold: str | None = "mid"
    divider_reset: bool = True
    clk_en: bool = False            # vcobuf's gate on clkout; divclk always runs


class Loop:
    """Filter, pump, detector, oscillator and dividers, advanced edge by edge."""

    def __init__(self, fit, vctrl=None, vc1=None, ref_delay=0.0, freq_offset=0.0, up_mismatch=0.0,
                 band_shift=None, supply=None, table=None):
        self.fit = fit
        self.t = 0.0
        self.vctrl = fit.hold["mid"] if vctrl is None else float(vctrl)
        self.vc1 = fit.hold["mid"] if vc1 is None else float(vc1)
        self.ref_delay = float(ref_delay)
        self.freq_offset = float(freq_offset)
        self.up_mismatch = float(up_mismatch)
        self.band_shift = band_shift
        self.supply = supply        # vin's deviation over time
        self._ring_supply = None if supply is None else fit.ring_supply(supply)
        self.table = table          # a TableRamp in place of the fit's own band table
        self.edge_errors = []
        self.clock_out = []         # (start, mean frequency, n f_ref) of each step with clk_en high
        self.controls = Controls()
        self._ref_index = max(0, math.ceil(-self.ref_delay * fit.f_ref - 1e-9))
        self._up = self._down = False
        self._reset_at = None
        self._bias_since = None
        self._cycles = 0.0
        self._ring_cycles = 0.0     # every ring cycle since the start, for clkout
        self._count_at = None       # ring cycles at which the divider gives its next edge
        self._pending = []          # fb edges still inside the divider delay
        self._fb_edges = []         # recent fb edges, for the edge errors
        self._open_refs = []        # reference edges with the pump on, not yet paired
        self._extra = fit.switching_charge()

    # TIME BASE

    def _ref_time(self, index):
        return self.ref_delay + index / self.fit.f_ref

    def _bias_ready(self, time):
        return self._bias_since is not None and time >= self._bias_since + self.fit.bias_settle

    def _ring_running(self, time):
        return self.controls.vco_en and self._bias_ready(time)

    def _frequency(self, vctrl, times):
        band = self.controls.band
        if self.table is None:
            value = self.fit._frequency(band, vctrl) + self.freq_offset
        else:
            value = self.table.frequency(band, vctrl, times) + self.freq_offset
        if self.band_shift is not None:
            value = value * (1 + np.array([self.band_shift(time) for time in np.atleast_1d(times)]).reshape(np.shape(value)))
        if self._ring_supply is not None:
            deviation = np.array([self._ring_supply(time) for time in np.ravel(times)]).reshape(np.shape(value))
            value = value * (1 + self.fit.supply_sensitivity * deviation / self.fit.vdd)
        return np.maximum(value, 0.0)

    # CONTROLS

    def _apply(self, controls):
        if controls.hold not in (None,) + HOLDS:
            raise ValueError(f"hold must be one of {HOLDS} or None, not {controls.hold!r}")
        if not 0 <= controls.band < BANDS or not 0 <= controls.code <= 15:
            raise ValueError(f"band {controls.band} or code {controls.code} out of range")
        if int(controls.n) != controls.n or controls.n < 2:
            raise ValueError(f"n must be an integer of at least 2, not {controls.n}")
        if controls.bias_en and self._bias_since is None:
            self._bias_since = self.t
        if not controls.bias_en:
            self._bias_since = None
        was_reset = self.controls.divider_reset
        self.controls = Controls(**asdict(controls))
        if controls.divider_reset:
            self._count_at = None
            self._pending = []
        elif was_reset or self._count_at is None:
            self._cycles = 0.0
            self._count_at = float(controls.n)
        if controls.hold is not None:
            self.vctrl = self.vc1 = self.fit.hold[controls.hold]

    def _current(self):
        """Current into vctrl now: pump halves that are on, plus leakage."""
        fit = self.fit
        current = fit.leakage
        if self.controls.pump_en and self._bias_ready(self.t) and (self._up or self._down):
            up, down = fit.pump_shape(self.vctrl)
            unit = fit.pump_unit(self.controls.code)
            if self._up:
                current += unit * up * (1 + self.up_mismatch)
            if self._down:
                current -= unit * down
        return current

    # PHASE

    def _phase_pieces(self, current, span):
        """Ring cycles gained over each piece of [t, t + span], with the piece edges."""
        pieces = max(1, math.ceil(span / PHASE_STEP))
        edges = np.linspace(0.0, span, pieces + 1)
        width = np.diff(edges)
        times = edges[:-1, None] + width[:, None] * _NODES[None, :]
        path = _filter_path(self.vctrl, self.vc1, current, times, self.fit.r, self.fit.c1, self.fit.c2)
        values = self._frequency(path, self.t + times)
        return edges, (values * _WEIGHTS[None, :]).sum(axis=1) * width

    def _cycles_between(self, current, start, stop):
        nodes = start + (stop - start) * _NODES
        path = _filter_path(self.vctrl, self.vc1, current, nodes, self.fit.r, self.fit.c1, self.fit.c2)
        return float((self._frequency(path, self.t + nodes) * _WEIGHTS).sum() * (stop - start))

    def _run(self, current, span):
        """Advance by span or to the divider's next count, whichever is first; return True at a count."""
        if span <= 0:
            return False
        if self._ring_running(self.t):
            edges, gained = self._phase_pieces(current, span)
            total = np.cumsum(gained)
            needed = self._count_at - self._cycles if self._count_at is not None else math.inf
            if total[-1] >= needed:
                piece = int(np.searchsorted(total, needed))
                before = total[piece - 1] if piece else 0.0
                offset = self._solve(current, edges[piece], edges[piece + 1], needed - before, gained[piece])
                self._move(current, offset)
                self._ring_cycles += needed
                self._cycles = self._count_at
                return True
            self._cycles += float(total[-1])
            self._ring_cycles += float(total[-1])
        self._move(current, span)
        return False

    def _solve(self, current, start, stop, wanted, available):
        """Offset in [start, stop] at which the piece has gained wanted cycles."""
        low, high = start, stop
        guess = start + (stop - start) * wanted / available
        for _ in range(40):
            gained = self._cycles_between(current, start, guess)
            if gained < wanted:
                low = guess
            else:
                high = guess
            path = _filter_path(self.vctrl, self.vc1, current, np.array([guess]), self.fit.r, self.fit.c1, self.fit.c2)
            rate = float(self._frequency(path, np.array([self.t + guess]))[0])
            step = (wanted - gained) / rate if rate > 0 else 0.0
            following = guess + step
            if not low < following < high:
                following = 0.5 * (low + high)
            if abs(following - guess) < 1e-17:
                return following
            guess = following
        return guess

    def _move(self, current, span):
        self.vctrl, self.vc1 = filter_step(self.vctrl, self.vc1, current, span, self.fit.r, self.fit.c1, self.fit.c2)
        self.t += span

    # DETECTOR

    def _reference_edge(self):
        if self._reset_at is None:
            self._up = True
            if self._down:
                self._reset_at = self.t + self.fit.overlap
        if self.controls.pump_en:
            self._open_refs.append(self.t)

    def _feedback_edge(self):
        self._fb_edges.append(self.t)
        del self._fb_edges[:-8]
        if self._reset_at is None:
            self._down = True
            if self._up:
                self._reset_at = self.t + self.fit.overlap

    def _reset(self):
        self._up = self._down = False
        self._reset_at = None
        if self.controls.pump_en and self._bias_ready(self.t) and self.controls.hold is None:
            if self.fit.c2 > 0:
                self.vctrl += self._extra / self.fit.c2
            else:
                self.vc1 += self._extra / self.fit.c1

    def _pair_references(self, final=False):
        period = 1 / self.fit.f_ref
        while self._open_refs and (final or self._open_refs[0] + 0.5 * period <= self.t):
            reference = self._open_refs.pop(0)
            near = [edge - reference for edge in self._fb_edges + self._pending if abs(edge - reference) < period]
            error = min(near, key=abs) if near else math.inf
            self.edge_errors.append((reference, error))

    # STEP

    def advance(self, controls, until):
        """Run to until with these controls; return the fb rising edges in [t, until)."""
        if until < self.t:
            raise ValueError(f"until {until:g} lies before the present time {self.t:g}")
        self._apply(controls)
        hold = controls.hold is not None
        returned = []
        start, start_cycles = self.t, self._ring_cycles
        while True:
            reference = self._ref_time(self._ref_index)
            events = [(until, "stop"), (reference, "ref")]
            if self._reset_at is not None:
                events.append((self._reset_at, "reset"))
            if self._pending:
                events.append((self._pending[0], "fb"))
            if self._bias_since is not None and not self._bias_ready(self.t):
                events.append((self._bias_since + self.fit.bias_settle, "bias"))
            when, kind = min(events, key=lambda item: item[0])
            if kind == "stop" and when <= self.t:
                break
            # a hold ties both capacitors to its tap, so nothing flows into them
            current = 0.0 if hold else self._current()
            counted = self._run(current, max(0.0, when - self.t))
            if counted:
                self._count_at += self.controls.n
                self._pending.append(self.t + self.fit.divider_delay)
                continue
            self.t = max(self.t, when)
            if kind == "ref":
                self._ref_index += 1
                self._reference_edge()
            elif kind == "reset":
                self._reset()
            elif kind == "fb":
                self._pending.pop(0)
                returned.append(self.t)
                self._feedback_edge()
            elif kind == "stop":
                break
        if controls.clk_en and self.t > start:
            self.clock_out.append((start, (self._ring_cycles - start_cycles) / (self.t - start),
                                   controls.n * self.fit.f_ref))
        self._pair_references()
        return returned


# SUPPLY STEP

def supply_step_error(fit, band, code, n=16, step=35e-3, edge=10e-9, settle=2e-6, span=None):
    """Worst edge error in ps from a step of vin until span after it, the loop locked at band and code.

    vin ramps by step in edge, settle after the pump is released. span defaults to five time
    constants of the supply path's slowest pole, and at least 2 us.
    """
    if span is None:
        span = max(5 * fit.supply_time_constant, 2e-6)
    period = 1 / fit.f_ref

    # dividers released on the bias, so that the first fb edge meets a reference edge
    release = (math.ceil(fit.bias_settle / period) + 1) * period
    start = release + 4 * period
    at = start + settle
    stop = at + span

    def vin(time):
        return step * min(max((time - at) / edge, 0.0), 1.0)

    vlock = fit.lock_vctrl(band, n)
    loop = Loop(fit, vctrl=vlock, vc1=vlock, ref_delay=release + period + fit.divider_delay, supply=vin)
    controls = Controls(band=band, code=code, n=n, bias_en=True, vco_en=True, pump_en=False, hold=None)
    loop.advance(controls, release)
    controls.divider_reset = False
    loop.advance(controls, start)
    controls.pump_en = True
    for index in range(1, math.ceil((stop - start) / period) + 1):
        loop.advance(controls, min(start + index * period, stop))

    errors = [abs(error) for when, error in loop.edge_errors if at <= when <= stop]
    if not errors:
        raise ValueError("the supply step run paired no edges after the step")
    return max(errors) * 1e12
