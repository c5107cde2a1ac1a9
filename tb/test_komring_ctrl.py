"""Self-checking cases of komring_ctrl with the loop model as its plant."""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

import plant as bench
from komring import logic
from komring.model import Fit, Loop

US = 1e-6
CYCLES_PER_US = 250
LOCK_LIMIT_US = 10      # a case that has not locked by then has failed
WARMUP_US = 100
WINDOW = 0.20           # the control window stops this far from each rail
TRACES = Path(os.environ["KOMRING_RESULTS"]).parent / "traces" if "KOMRING_RESULTS" in os.environ else None
CURRENT = [""]


# BRING-UP

async def bring_up(dut, fit, n, loop_options=None, tree_delay=0.0, jitter=0.0, seed=1, registers=()):
    """Reset the logic and start a fresh plant; registers are written right after the reset."""
    await Timer(1, "ps")
    dut.rst_n.value = 0
    dut.fb.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = bench.ADDRESS["status"]
    dut.reg_wdata.value = 0
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
    plant = bench.Plant(dut, Loop(fit, **(loop_options or {})), tree_delay=tree_delay, jitter=jitter, seed=seed)
    plant.write("m", n // 2)
    for name, value in registers:
        plant.write(name, value)
    await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await plant.start()
    return plant


async def run(plant, microseconds, stop=None):
    """Run for at most microseconds; True as soon as stop(plant) holds."""
    for _ in range(round(microseconds * CYCLES_PER_US)):
        await plant.cycle()
        if stop is not None and stop(plant):
            return True
    return False


def locked_for(microseconds):
    return lambda plant: plant.held("lock", round(microseconds * CYCLES_PER_US))


# CHECKS

class Result:
    def __init__(self, plant):
        self.plant = plant
        self.failures = []
        self.data = {}
        self.clock_exempt = []      # spans in which the logic cannot yet know the clock is off

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    def startup(self, fit):
        plant = self.plant
        regulator = plant.first("ldo_en")
        bias = plant.first("bias_en")
        opened = plant.first("nr_bypass", 0)
        ring = plant.first("vco_en")
        running = plant.first("div_rstb")
        if not self.check(None not in (regulator, bias, opened, ring, running), "start-up did not complete"):
            return
        self.check(regulator <= bias, f"ldo_en rose {(regulator - bias) / US:.3f} us after bias_en")
        self.check(opened - regulator >= logic.REGULATOR_SETTLE,
                   f"bypass opened {(opened - regulator) / US:.3f} us after ldo_en")
        self.check(plant.records["nr_bypass"][0] == 1, "nr filter not bypassed at start")
        self.check(bias < opened <= bias + 0.4 * US, f"bypass opened {(opened - bias) / US:.3f} us after bias_en")
        self.check(fit.bias_settle <= ring - bias <= 0.42 * US,
                   f"ring enabled {(ring - bias) / US:.3f} us after bias_en")
        self.check(ring >= opened, "ring enabled before the bypass opened")
        self.check(running > ring, "dividers left reset before the ring was enabled")

    def lock_quality(self, exempt=()):
        count = self.plant.violations(exempt)
        self.check(count == 0, f"{count} edges with lock asserted and an edge error of 100 ps or more")

    def never_locked(self):
        self.check(not any(self.plant.records["lock"]), "lock was claimed")

    def clock_rules(self):
        """clk_en high only from a claim of lock, never across another output's change, and clkout
        within 0.5% of N f_ref in every reference cycle it is high."""
        plant = self.plant
        records = plant.records
        faults = logic.enable_faults(records["lock"], records["clk_en"])
        self.check(faults == 0, f"{faults} cycles with clk_en high without lock, rising without a claim "
                                "of lock or low at a claim")
        others = {name: records[name] for name in bench.RECORDED if name != "clk_en"}
        changes = logic.changes_under_clock(records["clk_en"], others)
        self.check(changes == 0, f"{changes} output changes with clk_en high then or a cycle before")
        if records["lock"][-1]:
            self.check(records["clk_en"][-1], "clk_en low at the end with lock held")
        starts, frequencies, targets = plant.clock()
        count = logic.clock_violations(starts, frequencies, targets, exempt=self.clock_exempt)
        self.check(count == 0, f"{count} cycles with clk_en high and clkout more than "
                               f"{100 * logic.CLOCK_LIMIT:g}% off N f_ref")
        peak = logic.peak_clock_error(starts, frequencies, targets, exempt=self.clock_exempt)
        self.data.update(clock_cycles=len(starts), clock_error_pct=None if peak is None else round(100 * peak, 4))

    def regulator_rules(self):
        """ldo_en high from bias_en on, and ldo_bypass moved only with the ring stopped, which then
        waits for the regulator."""
        records = self.plant.records
        off = logic.regulator_off(records["bias_en"], records["vco_en"], records["ldo_en"])
        self.check(off == 0, f"{off} cycles with ldo_en low after bias_en rose or with the ring enabled")
        faults = logic.bypass_faults(records["time"], records["vco_en"], records["ldo_bypass"])
        self.check(faults == 0, f"{faults} changes of ldo_bypass with vco_en high then or a cycle before, "
                                f"or vco_en rising within {logic.REGULATOR_SETTLE / US:g} us of one")

    def finish(self, fit=None):
        plant = self.plant
        if TRACES is not None:
            times, errors = plant.errors()
            TRACES.mkdir(exist_ok=True)
            (TRACES / f"{CURRENT[0]}.json").write_text(json.dumps(
                {"records": plant.records, "writes": plant.write_cycles, "error_times": times,
                 "errors": [error if abs(error) < 1 else None for error in errors]}) + "\n")
        self.check(plant.late_events == 0, f"{plant.late_events} fb events driven late")
        self.clock_rules()
        self.regulator_rules()
        self.data.update(band=plant.last("band"), code=plant.last("code"), n=2 * plant.last("m"),
                         cal_fail=plant.last("cal_fail"), clamp=plant.last("clamp"),
                         end_us=round(plant.t / US, 3))
        if fit is not None and plant.last("lock"):
            self.data["vctrl_offset_mv"] = round((plant.loop.vctrl - fit.hold["mid"]) * 1e3, 2)
        return {"passed": not self.failures, "failures": self.failures, **self.data}


def lock_figures(result, start=0.0):
    time = result.plant.lock_time(start)
    if result.check(time is not None, "no lock time: lock not held or edge error not settled at the end"):
        result.data["lock_time_us"] = round(time / US, 4)


# CASES

async def lock_from_reset(dut, fit, n, **options):
    plant = await bring_up(dut, fit, n, **options)
    result = Result(plant)
    locked = await run(plant, LOCK_LIMIT_US, locked_for(1.0))
    result.check(locked, f"no lock held for 1 us within {LOCK_LIMIT_US} us")
    result.startup(fit)
    result.check(not plant.last("cal_fail"), "cal_fail set")
    result.check(2 * plant.last("m") == n, f"m output {plant.last('m')} for N = {n}")
    result.lock_quality()
    lock_figures(result)
    return result.finish(fit)


async def expect_cal_fail(dut, fit, n):
    plant = await bring_up(dut, fit, n)
    result = Result(plant)
    failed = await run(plant, LOCK_LIMIT_US, lambda p: p.last("cal_fail"))
    result.check(failed, f"cal_fail not set within {LOCK_LIMIT_US} us")
    if failed:
        result.data["cal_fail_us"] = round(plant.t / US, 3)
        await run(plant, 2.0)
        result.check(plant.held("cal_fail", 2 * CYCLES_PER_US), "cal_fail did not stay set")
    result.never_locked()
    result.check(not any(plant.records["pump_en"]), "the pump was enabled")
    return result.finish()


async def case_relock(dut, fit, bypass=False):
    shift = bench.Shift()
    plant = await bring_up(dut, fit, 16, loop_options={"band_shift": shift})
    result = Result(plant)
    if not result.check(await run(plant, LOCK_LIMIT_US, locked_for(0.3)), "no first lock"):
        return result.finish()
    if bypass:
        # written in lock, it must wait for the restart that the loss of lock brings
        plant.write("control", bench.CONTROL_RELOCK | bench.CONTROL_BYPASS)
        await run(plant, 0.2)
        result.check(not any(plant.records["ldo_bypass"]), "ldo_bypass moved before the restart")
    # Every band drops past the lock band's reach: by 15%, or more where the lock band at vctrl = vdd
    # would still come within 10% of the target (at ff_cold the loop tracks a 15% drop).
    top = fit.frequency(plant.last("band"), fit.vdd)
    shift.at, shift.size = plant.t + 2 * plant.period, min(-0.15, 0.9 * 16 * fit.f_ref / top - 1)
    result.data["shift_pct"] = round(100 * shift.size, 1)
    lost = await run(plant, 1.0, lambda p: p.last("loss_of_lock"))
    result.check(lost, f"no loss of lock within 1 us of a {-100 * shift.size:.0f}% band shift")
    lost_at = plant.t
    result.check(await run(plant, LOCK_LIMIT_US, locked_for(0.5)), "no relock")
    if bypass:
        result.check(plant.last("ldo_bypass") == 1, "ldo_bypass not applied at the relock")
        lock_figures(result, start=lost_at)
    result.lock_quality(exempt=[(shift.at, lost_at)])
    result.data["loss_after_us"] = round((lost_at - shift.at) / US, 3)
    # The shift is the plant's own, so clkout is off until the detector sees the move of 2. Those
    # cycles are reported, not judged.
    result.clock_exempt = [(shift.at, lost_at)]
    starts, frequencies, targets = plant.clock()
    before = logic.peak_clock_error(starts, frequencies, targets, shift.at, lost_at)
    result.data.update(clock_error_before_loss_pct=None if before is None else round(100 * before, 3),
                       clock_cycles_before_loss=sum(bool(shift.at <= start <= lost_at) for start in starts))
    return result.finish(fit)


async def case_band_shift(dut, fit):
    shift = bench.Shift()
    plant = await bring_up(dut, fit, 16, loop_options={"band_shift": shift})
    result = Result(plant)
    if not result.check(await run(plant, LOCK_LIMIT_US, locked_for(1.0)), "no first lock"):
        return result.finish()
    shift.at, shift.size = plant.t + 2 * plant.period, 0.02
    lost = await run(plant, 1.0, lambda p: p.last("loss_of_lock"))
    if lost:
        # a loss of lock inside 1 us must be followed by a new lock
        lost_at = plant.t
        result.check(await run(plant, LOCK_LIMIT_US, locked_for(0.5)), "no relock after the loss of lock")
        result.lock_quality(exempt=[(shift.at, lost_at)])
        result.clock_exempt = [(shift.at, lost_at)]
        result.data["loss_after_us"] = round((lost_at - shift.at) / US, 3)
        return result.finish(fit)

    # Tracked without a slip, lock stays asserted. The count detector cannot see the step's own
    # transient, so edges over 100 ps inside the first microsecond are counted and reported.
    await run(plant, 1.0)
    settled = shift.at + 1.0 * US
    result.check(plant.held("lock", round((plant.t - shift.at) / plant.period)), "lock dropped without a loss of lock")
    result.lock_quality(exempt=[(shift.at, settled)])
    transient = plant.violations() - plant.violations(exempt=[(shift.at, settled)])
    times, errors = plant.errors()
    peak = max((abs(error) for when, error in zip(times, errors) if shift.at <= when <= settled), default=None)
    result.clock_exempt = [(shift.at, settled)]
    starts, frequencies, targets = plant.clock()
    clock_peak = logic.peak_clock_error(starts, frequencies, targets, shift.at, settled)
    result.data.update(transient_edges_over_100ps=transient,
                       transient_peak_ps=None if peak is None else round(peak * 1e12, 1),
                       transient_clock_error_pct=None if clock_peak is None else round(100 * clock_peak, 3),
                       transient_clock_cycles=sum(bool(shift.at <= start <= settled) for start in starts))
    return result.finish(fit)


async def case_gray_capture(dut, fit):
    plant = await bring_up(dut, fit, 16, tree_delay=25e-12, jitter=20e-12, seed=7)
    result = Result(plant)
    locked = await run(plant, LOCK_LIMIT_US, locked_for(0.1))
    result.check(locked, "no lock with 25 ps of tree delay and 20 ps rms of fb jitter")
    if locked:
        await run(plant, 2.0)
        result.check(plant.held("lock", 2 * CYCLES_PER_US), "lock not held for 2 us")
        result.check(not any(plant.records["loss_of_lock"]), "loss of lock flagged")
    result.lock_quality()
    return result.finish(fit)


async def case_write_m(dut, fit):
    plant = await bring_up(dut, fit, 16, registers=[("control", 0)])
    result = Result(plant)
    if not result.check(await run(plant, LOCK_LIMIT_US, locked_for(0.5)), "no first lock at N = 16"):
        return result.finish()
    plant.write("m", 9)
    written = len(plant.records["time"])
    await run(plant, 0.4)
    records = plant.records
    after = slice(written, None)
    result.check(records["clk_en"][written] and not any(records["clk_en"][written + 1:]),
                 "clk_en not low from the edge that takes the write")
    result.check(not any(records["lock"][written + 3:]), "lock not cleared within 3 cycles of the write")
    result.check(0 in records["div_rstb"][after], "dividers not held in reset after the write")
    result.check(2 in records["phase"][after], "no restart at the band search")
    result.check(await run(plant, LOCK_LIMIT_US, locked_for(0.5)), "no lock at N = 18 with relock disabled")
    result.check(2 * plant.last("m") == 18, f"m output {plant.last('m')} after writing 9")
    for index in range(1, len(records["m"])):
        if records["m"][index] != records["m"][index - 1]:
            result.check(records["div_rstb"][index - 1] == 0 and records["div_rstb"][index] == 0,
                         f"m changed with the dividers running at {records['time'][index] / US:.3f} us")
    result.lock_quality(exempt=[(records["time"][written], records["time"][written + 3])])
    # lock time from the write
    lock_figures(result, start=records["time"][written])
    return result.finish(fit)


async def case_bypass_start(dut, fit):
    """The bypass written right after reset, while the ring is still held, applies at once."""
    plant = await bring_up(dut, fit, 16, registers=[("control", bench.CONTROL_RELOCK | bench.CONTROL_BYPASS)])
    result = Result(plant)
    locked = await run(plant, LOCK_LIMIT_US, locked_for(1.0))
    result.check(locked, f"no lock held for 1 us within {LOCK_LIMIT_US} us")
    result.startup(fit)
    applied = plant.first("ldo_bypass")
    ring = plant.first("vco_en")
    if result.check(applied is not None, "ldo_bypass never rose"):
        result.check(ring is not None and applied < ring, "ldo_bypass rose after the ring started")
    result.check(plant.last("ldo_bypass") == 1, "ldo_bypass low at the end")
    result.lock_quality()
    lock_figures(result)
    return result.finish(fit)


async def case_bypass_in_lock(dut, fit):
    """The bypass written in lock waits for a write of m, which stops the ring to apply it, and the
    regulated mode returns the same way."""
    plant = await bring_up(dut, fit, 16)
    result = Result(plant)
    records = plant.records
    if not result.check(await run(plant, LOCK_LIMIT_US, locked_for(0.5)), "no first lock"):
        return result.finish()
    exempt = []
    for mode, control in ((1, bench.CONTROL_RELOCK | bench.CONTROL_BYPASS), (0, bench.CONTROL_RELOCK)):
        plant.write("control", control)
        waiting = len(records["time"])
        await run(plant, 1.0)
        result.check(len(set(records["ldo_bypass"][waiting:])) == 1, f"ldo_bypass moved toward {mode} in lock")
        result.check(all(records["lock"][waiting:]), f"lock dropped after the write of mode {mode} in lock")
        waiting_control = control | (1 - mode) * bench.CONTROL_IN_FORCE
        result.check(await plant.read("control") == waiting_control, f"control does not read {waiting_control:#x} in lock")
        # rewriting m restarts at the same N
        plant.write("m", 8)
        written = len(records["time"])
        await run(plant, 0.1)
        result.check(0 in records["lock"][written:], f"lock not cleared by the restart into mode {mode}")
        locked = await run(plant, LOCK_LIMIT_US, locked_for(0.5))
        if not result.check(locked, f"no lock after the restart into mode {mode}"):
            return result.finish()
        result.check(plant.last("ldo_bypass") == mode, f"ldo_bypass not {mode} after the restart")
        applied_control = control | mode * bench.CONTROL_IN_FORCE
        result.check(await plant.read("control") == applied_control, f"control does not read {applied_control:#x} after the restart")
        result.check(0 in records["vco_en"][written:], f"the ring was not stopped for mode {mode}")
        result.check(2 * plant.last("m") == 16, f"m output {plant.last('m')} after rewriting 8")
        exempt.append((records["time"][written], records["time"][written + 3]))
        if mode == 1:
            lock_figures(result, start=records["time"][written])
    result.lock_quality(exempt=exempt)
    return result.finish(fit)


async def case_warmup(dut, start, end):
    """Lock on the start end's table, then move it to the other end's over WARMUP_US."""
    fits = bench.warm_fits(os.environ.get("KOMRING_WARMUP"))
    ramp = bench.warmup(fits, start, end, WARMUP_US * US)
    plant = await bring_up(dut, fits[start], 16, loop_options={"table": ramp})
    result = Result(plant)
    if not result.check(await run(plant, LOCK_LIMIT_US, locked_for(1.0)), "no first lock"):
        return result.finish()
    claimed = len(plant.records["time"])
    band, code = plant.last("band"), plant.last("code")
    result.data.update(lock_band=band, lock_code=code)
    ramp.at = plant.t + 2 * plant.period

    levels = []

    def sample(plant):
        levels.append(plant.loop.vctrl)
        return False

    await run(plant, (ramp.at + ramp.duration - plant.t) / US, sample)
    records = plant.records
    result.check(all(records["lock"][claimed:]), "lock dropped during the warm-up")
    result.check(not any(records["loss_of_lock"][claimed:]), "loss of lock flagged during the warm-up")
    result.check(set(records["band"][claimed:]) == {band}, f"band moved from {band} during the warm-up")
    result.check(set(records["code"][claimed:]) == {code}, f"code moved from {code} during the warm-up")
    result.lock_quality()
    times, errors = plant.errors()
    peak = logic.peak_error(times, errors, ramp.at, plant.t)
    if result.check(peak is not None, "no edges during the warm-up"):
        result.check(peak < logic.LOCK_LIMIT, f"edge error reached {peak * 1e12:.1f} ps during the warm-up")
        result.data["peak_ps"] = round(peak * 1e12, 2) if math.isfinite(peak) else None
    result.data.update(vctrl_min_v=round(min(levels), 4), vctrl_max_v=round(max(levels), 4))
    # beyond the window the model's straight band ends and flat pump ends stand in for the circuit
    low, high = WINDOW, fits[start].vdd - WINDOW
    result.check(low <= min(levels) and max(levels) <= high,
                 f"vctrl reached {min(levels):.3f} to {max(levels):.3f} V, outside {low:.2f} to {high:.2f} V")
    return result.finish(fits[start])


def cases(fit):
    table = {f"lock_n{n}": (lambda dut, n=n: lock_from_reset(dut, fit, n)) for n in (12, 14, 16, 18, 20)}
    table.update({
        "relock": lambda dut: case_relock(dut, fit),
        "gap": lambda dut: expect_cal_fail(dut, bench.with_gap(fit, 16), 16),
        "out_of_reach": lambda dut: expect_cal_fail(dut, bench.beyond_reach(fit, 20, 0.015), 20),
        "band_shift": lambda dut: case_band_shift(dut, fit),
        "slow_start": lambda dut: lock_from_reset(dut, bench.slow(fit, 16), 16),
        "band0_low": lambda dut: lock_from_reset(dut, bench.end_band(fit, 0, 2.85e9, 3.30e9), 12),
        "band15_high": lambda dut: lock_from_reset(dut, bench.end_band(fit, 15, 4.70e9, 5.40e9), 20),
        "band0_high": lambda dut: expect_cal_fail(dut, bench.end_band(fit, 0, 3.05e9, 3.50e9), 12),
        "step_7_8": lambda dut: lock_from_reset(dut, bench.wide_step(fit, 16), 16),
        "gray_capture": lambda dut: case_gray_capture(dut, fit),
        "write_m": lambda dut: case_write_m(dut, fit),
        "no_band": lambda dut: expect_cal_fail(dut, bench.beyond_reach(fit, 20, 0.20), 20),
        "bypass_start": lambda dut: case_bypass_start(dut, fit),
        "bypass_in_lock": lambda dut: case_bypass_in_lock(dut, fit),
        "bypass_relock": lambda dut: case_relock(dut, fit, bypass=True),
        "warmup_up": lambda dut: case_warmup(dut, "cold", "hot"),
        "warmup_down": lambda dut: case_warmup(dut, "hot", "cold"),
    })
    return table


@cocotb.test()
async def komring_ctrl_cases(dut):
    fit = Fit.load(os.environ["KOMRING_FIT"])
    names = [name for name in os.environ["KOMRING_CASES"].split(",") if name]
    output = Path(os.environ["KOMRING_RESULTS"])
    table = cases(fit)
    Clock(dut.ref_clk, round(1e12 / fit.f_ref), unit="ps").start()
    results = {}
    for name in names:
        CURRENT[0] = name
        try:
            results[name] = await table[name](dut)
        except Exception as error:
            results[name] = {"passed": False, "failures": [f"bench error: {error!r}"]}
        dut._log.info("%s: %s", name, results[name])
        output.write_text(json.dumps(results, indent=1) + "\n")
