"""Band steps and ramps of every band after lock, with the loop model as the plant."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock

import test_komring_ctrl as cases
from komring import logic
from komring.model import Fit

US = 1e-6


class Ramp:
    """A relative frequency change of every band, reached linearly over duration from a time on."""

    def __init__(self, size, duration):
        self.at, self.size, self.duration = np.inf, size, duration

    def __call__(self, time):
        time = np.asarray(time, dtype=float)
        if self.duration <= 0:
            return np.where(time >= self.at, self.size, 0.0)
        return self.size * np.clip((time - self.at) / self.duration, 0.0, 1.0)


async def shift_after_lock(dut, fit, size, duration, n=16):
    ramp = Ramp(size, duration)
    plant = await cases.bring_up(dut, fit, n, loop_options={"band_shift": ramp})
    if not await cases.run(plant, cases.LOCK_LIMIT_US, cases.locked_for(1.0)):
        return {"size_pct": size * 100, "ramp_us": duration / US, "failures": ["no first lock"]}
    ramp.at = plant.t + 2 * plant.period
    await cases.run(plant, (ramp.at + duration + 1.0 * US - plant.t) / US)
    times, errors = plant.errors()
    peak = logic.peak_error(times, errors, ramp.at, plant.t)
    return {"size_pct": round(size * 100, 3), "ramp_us": round(duration / US, 3),
            "peak_ps": None if peak is None else round(peak * 1e12, 1),
            "edges_over_100ps_in_lock": plant.violations(),
            "loss_of_lock": int(any(plant.records["loss_of_lock"])), "band": plant.last("band"),
            "code": plant.last("code")}


@cocotb.test()
async def band_shift_sizes(dut):
    fit = Fit.load(os.environ["KOMRING_FIT"])
    Clock(dut.ref_clk, round(1e12 / fit.f_ref), unit="ps").start()
    output = Path(os.environ["KOMRING_RESULTS"])
    results = []
    for size, duration in json.loads(os.environ["KOMRING_SHIFTS"]):
        results.append(await shift_after_lock(dut, fit, size, duration * US))
        dut._log.info("%s", results[-1])
        output.write_text(json.dumps(results, indent=1) + "\n")
