"""cocotb adapter that closes komring_ctrl's loops around the loop model, and the plant variants of the cases."""

import json
import math
import random
from dataclasses import replace

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from komring import logic
from komring.model import BANDS, Controls, Fit, TableRamp

ADDRESS = {"m": 0x0, "control": 0x1, "band_override": 0x2, "code_override": 0x3, "trim_target": 0x4,
           "search_window": 0x5, "trim_window": 0x6, "hold_settle": 0x7, "lock_cycles": 0x8, "status": 0x9,
           "acquire_cycles": 0xC}
RECORDED = ("ldo_en", "ldo_bypass", "bias_en", "nr_bypass", "vco_en", "hold_lo", "hold_mid", "hold_hi",
            "pump_en", "div_rstb", "band", "code", "m", "clk_en")
CONTROL_RELOCK = 0x1
CONTROL_BYPASS = 0x2
CONTROL_IN_FORCE = 0x4      # read only, the bypass as it stands on the pin
# The fit stands for the regulated ring. Bypassed, the ring sits on vin, about the regulator's
# drop higher.
BYPASS_RISE = 0.1


class BenchError(RuntimeError):
    pass


# PLANT VARIANTS

def target(fit, n):
    return n * fit.f_ref


def scaled(fit, factor, bands=range(BANDS)):
    table = [[value * factor if band in bands else value for value in row] for band, row in enumerate(fit.band_hz)]
    return replace(fit, band_hz=table)


def remapped(fit, band, low, high):
    """The band's curve stretched onto low to high over the table, keeping its shape."""
    row = fit.band_hz[band]
    span = row[-1] - row[0]
    table = [list(values) for values in fit.band_hz]
    table[band] = [low + (value - row[0]) / span * (high - low) for value in row]
    return replace(fit, band_hz=table)


def with_gap(fit, n, below=7, gap=0.02):
    """Bands up to below end gap / 2 under the target, the bands above start gap / 2 over it."""
    goal = target(fit, n)
    fit = scaled(fit, (1 - gap / 2) * goal / fit.band_hz[below][-1], range(below + 1))
    return scaled(fit, (1 + gap / 2) * goal / fit.band_hz[below + 1][0], range(below + 1, BANDS))


def beyond_reach(fit, n, margin):
    """Every band scaled so that band 15 at hold_hi is margin under the target."""
    return scaled(fit, (1 - margin) * target(fit, n) / fit.frequency(BANDS - 1, fit.hold["hi"]))


def end_band(fit, band, low, high):
    """Band 0 or 15 set to span low to high, the others scaled with it."""
    edge = 0 if band == 0 else -1
    anchor = low if band == 0 else high
    fit = scaled(fit, anchor / fit.band_hz[band][edge])
    return remapped(fit, band, low, high)


def wide_step(fit, n, below=7, steps=1.5):
    """The step from band below to the next one made steps nominal steps, the target between them."""
    mid = fit.hold["mid"]
    nominal = fit.frequency(below + 1, mid) / fit.frequency(below, mid)
    fit = scaled(fit, nominal ** (steps - 1), range(below + 1, BANDS))
    centre = math.sqrt(fit.frequency(below, mid) * fit.frequency(below + 1, mid))
    return scaled(fit, target(fit, n) / centre)


def slow(fit, n, band=8):
    """An ss_hot-like loop: passives 20% up, less pump current, a flatter ring, a late bias.

    The target is placed below mid in band, as low as the search still picks that band, so the
    release from hold_hi has the longest pull-in.
    """
    mid = fit.hold["mid"]
    table = [[fit.frequency(band_index, mid) + 0.8 * (value - fit.frequency(band_index, mid)) for value in row]
             for band_index, row in enumerate(fit.band_hz)]
    fit = replace(fit, band_hz=table, iu=0.75 * fit.iu, r=1.2 * fit.r, c1=1.2 * fit.c1, c2=1.2 * fit.c2,
                  bias_settle=max(fit.bias_settle, 380e-9))
    below = fit.frequency(band - 1, mid)
    here = fit.frequency(band, mid)
    # just on this band's side of the point halfway between the two mids
    return scaled(fit, target(fit, n) / (0.5 * (below + here) * 1.004))


class Shift:
    """A relative frequency step of every band from a time on, for band_shift."""

    def __init__(self):
        self.at = math.inf
        self.size = 0.0

    def __call__(self, time):
        # the model may ask for a whole row of times at once
        return np.where(np.asarray(time) >= self.at, self.size, 0.0)


# WARM-UP

def warm_fits(text):
    """The cold and hot fits named by the JSON text of KOMRING_WARMUP."""
    if not text:
        raise BenchError("no cold and hot fits were given")
    try:
        paths = json.loads(text)
        if not isinstance(paths, dict) or set(paths) != {"cold", "hot"}:
            raise ValueError("the warm-up names no cold and hot fit")
        return {label: Fit.load(path) for label, path in paths.items()}
    except (OSError, ValueError) as error:
        raise BenchError(f"the warm-up fits do not load: {error}") from None


def warmup(fits, start, end, duration):
    """A table ramp from the start end's fit to the end's, due once at is set."""
    return TableRamp(fits[start], fits[end], duration)


# ADAPTER

class Plant:
    """Feeds the logic's outputs to the loop model once a reference period and drives fb from it.

    The model runs one reference period ahead of the simulator, so that every fb edge it returns
    still lies in the future. What the logic drives at its edge k acts from reference edge k + 1.
    """

    def __init__(self, dut, loop, tree_delay=0.0, jitter=0.0, seed=1):
        self.dut = dut
        self.loop = loop
        self.period = 1 / loop.fit.f_ref
        self.period_ps = round(self.period * 1e12)
        self.tree_delay_ps = round(tree_delay * 1e12)
        self.jitter_ps = jitter * 1e12
        self.random = random.Random(seed)
        self.origin_ps = None
        self.k = 0
        self.events = []
        self.pending_fall = None
        self.last_rise = None
        self.late_events = 0
        self.writes = []
        self.writing = False
        self.write_cycles = []
        self.records = {name: [] for name in ("time", "lock", "loss_of_lock", "cal_fail", "clamp", "phase")
                        + RECORDED}

    # TIME

    @property
    def t(self):
        # the model's own arithmetic, so that a record and the edge error of the same reference
        # edge carry exactly the same time
        return self.k / self.loop.fit.f_ref

    def _sim_ps(self, plant_time):
        return self.origin_ps + plant_time * 1e12

    # SIGNALS

    def _read(self):
        dut = self.dut
        try:
            values = {name: int(getattr(dut, name).value) for name in RECORDED}
            status = int(dut.status.value)
            register = int(dut.reg_rdata.value)
        except ValueError as error:
            raise BenchError(f"unknown output at {self.t * 1e6:.3f} us: {error}") from None
        values.update(lock=status & 1, loss_of_lock=(status >> 1) & 1, cal_fail=(status >> 2) & 1,
                      clamp=(status >> 3) & 1)
        values["phase"] = (register >> 12) if int(dut.reg_addr.value) == ADDRESS["status"] else -1
        return values

    def _controls(self, values):
        holds = [name for name in ("lo", "mid", "hi") if values[f"hold_{name}"]]
        if len(holds) > 1:
            raise BenchError(f"holds {holds} asserted together at {self.t * 1e6:.3f} us")
        # the ring has no supply without its regulator
        return Controls(band=values["band"], code=values["code"], n=2 * values["m"], bias_en=bool(values["bias_en"]),
                        vco_en=bool(values["vco_en"] and values["ldo_en"]), pump_en=bool(values["pump_en"]),
                        hold=holds[0] if holds else None, divider_reset=not values["div_rstb"],
                        clk_en=bool(values["clk_en"]))

    def _enqueue(self, edges):
        for edge in edges:
            rise = round(self._sim_ps(edge) + (self.random.gauss(0.0, self.jitter_ps) if self.jitter_ps else 0.0))
            if self.last_rise is not None and rise <= self.last_rise:
                raise BenchError(f"fb edges out of order at {edge * 1e6:.4f} us")
            high = self.period_ps // 2 if self.last_rise is None else (rise - self.last_rise) // 2
            if self.pending_fall is not None and self.pending_fall[0] >= rise:
                self.pending_fall[0] = (self.last_rise + rise) // 2
            fall = [rise + max(1, high), 0]
            self.events += [[rise, 1], fall]
            self.pending_fall = fall
            self.last_rise = rise

    async def _drive(self, events):
        for when, value in events:
            now = get_sim_time("ps")
            if when > now:
                await Timer(when - now, "ps")
            else:
                self.late_events += 1
                self.dut._log.warning("fb event due at %d ps driven at %d ps", when, now)
            self.dut.fb.value = value

    # STEP

    def _supply(self, values):
        """Ring supply from the regulator's mode, as a step from the model's present time."""
        rise = BYPASS_RISE if values["ldo_bypass"] else 0.0
        self.loop.supply = (lambda time: np.full(np.shape(time), rise)) if rise else None

    async def start(self):
        """Called at a rising edge of ref: plant time 0 is the reference edge at the pins."""
        await ReadOnly()
        self.origin_ps = get_sim_time("ps") - self.tree_delay_ps
        values = self._read()
        self._supply(values)
        self.loop.advance(self._controls(values), self.period)
        await self._step(values)

    async def cycle(self):
        await RisingEdge(self.dut.ref_clk)
        await ReadOnly()
        self.k += 1
        await self._step(self._read())

    async def _step(self, values):
        for name, value in values.items():
            self.records[name].append(value)
        self.records["time"].append(self.t)
        self._supply(values)
        self._enqueue(self.loop.advance(self._controls(values), (self.k + 2) * self.period))

        await Timer(1, "ps")
        dut = self.dut
        if self.writing:
            dut.reg_we.value = 0
            dut.reg_addr.value = ADDRESS["status"]
            self.writing = False
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            self.writing = True
            self.write_cycles.append((self.k + 1, address, data))

        # up to just past the next edge, because the next dispatch starts 1 ps after it
        end = self.origin_ps + (self.k + 1) * self.period_ps + self.tree_delay_ps + 2
        self.events.sort(key=lambda event: event[0])
        due = [event for event in self.events if event[0] < end]
        if due:
            self.events = self.events[len(due):]
            if any(event is self.pending_fall for event in due):
                self.pending_fall = None
            cocotb.start_soon(self._drive(due))

    def write(self, name, value):
        self.writes.append((ADDRESS[name], value))

    async def read(self, name):
        """A register's value between two reference edges, with the port left on status."""
        if self.writing or self.writes:
            raise BenchError(f"read of {name} with a write in flight")
        self.dut.reg_addr.value = ADDRESS[name]
        await Timer(1, "ps")
        try:
            value = int(self.dut.reg_rdata.value)
        except ValueError:
            raise BenchError(f"{name} reads unknown at {self.t * 1e6:.3f} us") from None
        self.dut.reg_addr.value = ADDRESS["status"]
        return value

    # RESULTS

    def last(self, name):
        return self.records[name][-1]

    def held(self, name, cycles):
        values = self.records[name]
        return len(values) >= cycles and all(values[-cycles:])

    def first(self, name, value=1, after=0.0):
        for when, seen in zip(self.records["time"], self.records[name]):
            if when >= after and seen == value:
                return when
        return None

    def errors(self):
        if not self.loop.edge_errors:
            return [], []
        times, values = zip(*self.loop.edge_errors)
        return list(times), list(values)

    def clock(self):
        """Start, mean clkout frequency and N f_ref of every model step with clk_en high."""
        if not self.loop.clock_out:
            return [], [], []
        starts, frequencies, targets = zip(*self.loop.clock_out)
        return list(starts), list(frequencies), list(targets)

    def violations(self, exempt=()):
        times, values = self.errors()
        if not times:
            return 0
        return logic.lock_violations(self.records["time"], self.records["lock"], times, values, exempt=exempt)

    def lock_time(self, start=0.0):
        times, values = self.errors()
        if not times:
            return None
        return logic.lock_time(self.records["time"], self.records["lock"], times, values, start=start)
