import math

import numpy as np


# INPUT CHECKS

def _series(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _increasing(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError("unequal lengths: " + ", ".join(f"{name} {size}" for name, size in lengths.items()))


# EDGES AND PERIODS

def rising_edges(time, value, level):
    """Times at which value crosses level upward, by linear interpolation between samples."""
    times, directions = crossings(time, value, level)
    return times[directions > 0]


def periods(edges):
    return np.diff(_increasing("edges", edges, 2))


def period_jitter_pp(edges):
    """Largest period minus smallest period."""
    spans = np.diff(_increasing("edges", edges, 3))
    return float(spans.max() - spans.min())


# PULSES OF A GATED CLOCK

def crossings(time, value, level):
    """Times at which value crosses level, by linear interpolation, and +1 for each upward and -1 for
    each downward crossing. A sample at or above level counts as high, so the two kinds alternate."""
    time = _increasing("time", time, 2)
    value = _series("value", value, 2)
    _same_length(time=time, value=value)
    level = _number("level", level)

    high = value >= level
    index = np.nonzero(high[1:] != high[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(high[index + 1], 1, -1)


def edges_within(time, value, level, start, stop):
    """Crossings of level in either direction between start and stop."""
    times, _ = crossings(time, value, level)
    start, stop = _window(np.asarray(time, dtype=float), start, stop)
    return int(np.count_nonzero((times >= start) & (times <= stop)))


def pulse_widths(time, value, level):
    """Widths of the complete high pulses (an upward crossing to the next downward one) and of the
    complete low pulses (downward to upward); a pulse cut by either end of the waveform is left out."""
    times, directions = crossings(time, value, level)
    spans = np.diff(times)
    return spans[directions[:-1] > 0], spans[directions[:-1] < 0]


def shortest_pulses(time, value, level, period):
    """Shortest complete high pulse and shortest complete low pulse, each as a fraction of period."""
    period = _number("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    highs, lows = pulse_widths(time, value, level)
    if highs.size == 0 or lows.size == 0:
        raise ValueError(f"{highs.size} complete high and {lows.size} complete low pulses, at least one of each "
                         "is needed")
    return float(highs.min() / period), float(lows.min() / period)


def runts(time, value, low, high):
    """Excursions that leave one of the bands below low and above high and come back to it without
    reaching the other."""
    time = _increasing("time", time, 2)
    value = _series("value", value, 2)
    _same_length(time=time, value=value)
    low, high = _number("low", low), _number("high", high)
    if not low < high:
        raise ValueError("low must lie below high")

    # the band each sample is in, -1 below low, +1 above high, 0 between; then the bands visited in turn
    band = np.where(value < low, -1, np.where(value > high, 1, 0))
    visits = band[np.concatenate([[True], band[1:] != band[:-1]])]
    count = 0
    for before, middle, after in zip(visits[:-2], visits[1:-1], visits[2:]):
        count += middle == 0 and before != 0 and before == after
    return int(count)


def phases(edges, reference):
    """Where each edge falls within the reference period that holds it, from 0 at a reference edge
    to just under 1 at the next."""
    edges = _series("edges", edges)
    reference = _increasing("reference", reference, 2)
    if edges.min() < reference[0] or edges.max() >= reference[-1]:
        raise ValueError("an edge lies outside the reference edges")
    index = np.searchsorted(reference, edges, side="right") - 1
    return (edges - reference[index]) / (reference[index + 1] - reference[index])


def largest_phase_gap(values):
    """Largest gap between neighbouring phases around the circle of one period."""
    values = _series("phases", values)
    if np.any((values < 0) | (values >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    ordered = np.sort(values)
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]]))))


# PHASE ERROR

def paired_edges(ref_edges, fb_edges):
    """Reference edges that have a feedback edge within half a reference period, and fb minus ref."""
    ref = _increasing("ref_edges", ref_edges, 2)
    fb = _increasing("fb_edges", fb_edges, 1)
    half = 0.5 * float(np.median(np.diff(ref)))

    # nearest feedback edge on either side of each reference edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), fb[before], fb[after])
    errors = nearest - ref
    keep = np.abs(errors) < half
    if not np.any(keep):
        raise ValueError("no feedback edge lies within half a reference period of a reference edge")
    return ref[keep], errors[keep]


def edge_errors(ref_edges, fb_edges):
    """fb minus ref for each paired reference edge, positive when feedback lags."""
    return paired_edges(ref_edges, fb_edges)[1]


def lock_error(errors):
    """Largest magnitude of the edge errors."""
    return float(np.max(np.abs(_series("errors", errors))))


def mean_edge_error(errors):
    return float(np.mean(_series("errors", errors)))


def drift(errors):
    """Mean of the second half minus mean of the first half (the middle value of an odd count is left out)."""
    errors = _series("errors", errors, 2)
    half = errors.size // 2
    return float(np.mean(errors[-half:]) - np.mean(errors[:half]))


# START OF THE LOOP

def divided_frequency(edges, division, count=5):
    """Output frequency over the first count periods of a clock divided by division."""
    division = _number("division", division)
    count = _number("count", count)
    if division <= 0 or count < 1 or count != int(count):
        raise ValueError("division must be positive and count a whole number of periods")
    count = int(count)
    edges = _increasing("edges", edges, count + 1)
    return float(division * count / (edges[count] - edges[0]))


def settling_cycles(errors, settled, band, span=5):
    """Reference edges before the running mean of span edge errors stays within band of settled.

    The running mean takes one supply ripple period, so the ripple's swing does not count as an
    unsettled error. A run that never settles gives the number of running means.
    """
    span = _number("span", span)
    if span < 1 or span != int(span):
        raise ValueError("span must be a whole number of cycles")
    span = int(span)
    errors = _series("errors", errors, span)
    settled = _number("settled", settled)
    band = _number("band", band)
    if band <= 0:
        raise ValueError("band must be positive")
    means = np.convolve(errors, np.ones(span) / span, mode="valid")
    outside = np.nonzero(np.abs(means - settled) > band)[0]
    return int(outside[-1] + 1) if outside.size else 0


def _window(time, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError("stop must come after start")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")
    return start, stop


def change_over(time, value, start, stop):
    """value at stop minus value at start, interpolated."""
    time = _increasing("time", time, 2)
    value = _series("value", value, 2)
    _same_length(time=time, value=value)
    start, stop = _window(time, start, stop)
    return _at(time, value, stop) - _at(time, value, start)


# REFERENCE SPUR

def spur_dbc(edges, f_ref):
    """Sideband at f_ref in dBc, from a sinusoidal fit to the edge times' deviation from the mean period."""
    edges = _increasing("edges", edges, 5)
    f_ref = _number("f_ref", f_ref)
    if f_ref <= 0:
        raise ValueError("f_ref must be positive")
    span = edges[-1] - edges[0]
    if span * f_ref < 2:
        raise ValueError(f"edges span {span * f_ref:.2f} reference periods, at least 2 are needed")
    count = np.arange(edges.size, dtype=float)
    mean_period = span / (edges.size - 1)
    if f_ref >= 0.5 / mean_period:
        raise ValueError("f_ref must be below half the edge rate")

    # Time is taken from the first edge and the index is centred, so the line and the
    # sub-picosecond sinusoid stay well conditioned in one fit.
    elapsed = edges - edges[0]
    centred = count - count.mean()
    phase = 2 * np.pi * f_ref * count * mean_period
    basis = np.column_stack([np.ones_like(count), centred, np.sin(phase), np.cos(phase)])
    scale = np.abs(basis).max(axis=0)
    solution = np.linalg.lstsq(basis / scale, elapsed, rcond=None)[0] / scale

    amplitude = math.hypot(solution[2], solution[3])
    if amplitude == 0:
        return -math.inf
    f_out = 1 / solution[1]
    beta = 2 * np.pi * f_out * amplitude
    return 20 * math.log10(beta / 2)


# SETTLING TAIL

def _tail_fit(elapsed, errors, tau):
    basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / tau)])
    solution, *_ = np.linalg.lstsq(basis, errors, rcond=None)
    residual = errors - basis @ solution
    return float(residual @ residual), solution


def offset_and_tail(times, errors):
    """Fit errors = offset + a exp(-(t - t0)/tau), t0 the first time, and return (offset, a, tau)."""
    times = _increasing("times", times, 4)
    errors = _series("errors", errors, 4)
    _same_length(times=times, errors=errors)
    elapsed = times - times[0]
    span = elapsed[-1]

    # offset and a are linear for a given tau, so only tau is searched: a log grid, then golden
    # section on log tau around the best grid point
    shortest = float(np.min(np.diff(times)))
    grid = np.geomspace(shortest / 4, span * 10, 200)
    costs = [_tail_fit(elapsed, errors, tau)[0] for tau in grid]
    best = int(np.argmin(costs))
    low = math.log(grid[max(best - 1, 0)])
    high = math.log(grid[min(best + 1, grid.size - 1)])

    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if _tail_fit(elapsed, errors, math.exp(inner_low))[0] <= _tail_fit(elapsed, errors, math.exp(inner_high))[0]:
            high = inner_high
        else:
            low = inner_low
    tau = math.exp(0.5 * (low + high))
    offset, amplitude = _tail_fit(elapsed, errors, tau)[1]
    return float(offset), float(amplitude), tau


# POWER

def _at(time, values, when):
    return float(np.interp(when, time, values))


def mean_power(time, current, voltage, start, stop):
    """Mean of voltage times current over [start, stop], current positive into the circuit.

    voltage is a waveform on the same time axis or a single supply value.
    """
    time = _increasing("time", time, 2)
    current = _series("current", current, 2)
    _same_length(time=time, current=current)
    if np.ndim(voltage) == 0:
        voltage = np.full_like(time, _number("voltage", voltage))
    else:
        voltage = _series("voltage", voltage, 2)
        _same_length(time=time, voltage=voltage)
    start, stop = _window(time, start, stop)

    power = voltage * current
    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_power = np.concatenate([[_at(time, power, start)], power[inside], [_at(time, power, stop)]])
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    return float(energy / (stop - start))


# SPREAD OVER SEEDS

def sigma_end(values, sigmas):
    """Sample mean plus sigmas sample standard deviations; sigmas is signed."""
    array = _series("values", values, 3)
    return float(array.mean() + _number("sigmas", sigmas) * array.std(ddof=1))


def spread_pct(values):
    """Sample standard deviation over the magnitude of the mean, in percent."""
    array = _series("values", values, 3)
    if array.mean() == 0:
        raise ValueError("values have a zero mean")
    return float(100 * array.std(ddof=1) / abs(array.mean()))


def range_ends(bottoms, tops, sigmas=3):
    """The lowest band's bottom at mean plus sigmas and the highest band's top at mean minus sigmas,
    the range that a part that far out still covers."""
    return sigma_end(bottoms, sigmas), sigma_end(tops, -sigmas)


# BAND SET

def band_set(bottoms, tops):
    """Range ends, least overlap of neighbouring bands as a fraction of the lower band's top, and
    least span of an inner band in steps between band centres."""
    bottoms = _series("bottoms", bottoms, 3)
    tops = _series("tops", tops, 3)
    _same_length(bottoms=bottoms, tops=tops)
    if np.any(tops <= bottoms):
        raise ValueError("a band's top is not above its bottom")
    centre = 0.5 * (bottoms + tops)
    return {"fmin": float(bottoms[0]), "fmax": float(tops[-1]),
            "overlap": float(np.min((tops[:-1] - bottoms[1:]) / tops[:-1])),
            "span_steps_min": float(np.min((tops - bottoms)[1:-1] / np.diff(centre)[:-1]))}


def nearest_band(bottoms, tops, target):
    """The band whose centre lies nearest the target, the lower one on a tie."""
    bottoms = _series("bottoms", bottoms)
    tops = _series("tops", tops)
    _same_length(bottoms=bottoms, tops=tops)
    return int(np.argmin(np.abs(0.5 * (bottoms + tops) - _number("target", target))))


def control_for(frequency, target, low, high):
    """The control voltage between low and high at which a rising frequency(v) meets the target, and
    whether it does; out of reach, the end that the target lies beyond."""
    target, low, high = _number("target", target), _number("low", low), _number("high", high)
    if not low < high:
        raise ValueError("low must lie below high")
    bottom, top = _number("frequency at low", frequency(low)), _number("frequency at high", frequency(high))
    if not bottom < top:
        raise ValueError("the frequency does not rise from low to high")
    if target < bottom:
        return low, False
    if target > top:
        return high, False
    while high - low > 1e-7:
        middle = 0.5 * (low + high)
        if frequency(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), True


# REGULATOR

def _response(frequency, response, minimum=2):
    frequency = _increasing("frequency", frequency, minimum)
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive")
    if response is None:
        raise ValueError("response is missing")
    values = np.asarray(response, dtype=complex)
    if values.ndim != 1:
        raise ValueError(f"response must be one-dimensional, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("response contains NaN or infinite values")
    _same_length(frequency=frequency, response=values)
    return frequency, values


def gain_db_at(frequency, response, at):
    """|response| in dB at one frequency, interpolated on a log frequency scale."""
    frequency, values = _response(frequency, response)
    at = _number("at", at)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    magnitude = 20 * np.log10(np.maximum(np.abs(values), 1e-300))
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude))


def rejection_db(frequency, response, at):
    """Rejection of a supply transfer at one frequency: minus its gain in dB."""
    return -gain_db_at(frequency, response, at)


def gain_max_db(frequency, response, start=None, stop=None):
    """Largest |response| in dB over the sweep, or over start to stop where given (the samples inside)."""
    frequency, values = _response(frequency, response)
    start = frequency[0] if start is None else _number("start", start)
    stop = frequency[-1] if stop is None else _number("stop", stop)
    inside = (frequency >= start) & (frequency <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample lies between {start:g} and {stop:g} Hz")
    return float(20 * np.log10(np.max(np.abs(values[inside]))))


def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin (deg) of a loop gain T (negative feedback: T's phase at the
    first sample within 135 deg of zero, as for a gain or an integrator).

    The margin is 180 deg plus T's phase, unwrapped from the first sample, at the first downward
    crossing of |T| = 1, interpolated on a log frequency scale. A loop gain that is under 1 at the
    first sample or never falls under 1 raises.
    """
    frequency, values = _response(frequency, loop_gain)
    magnitude = np.log10(np.maximum(np.abs(values), 1e-300))
    if magnitude[0] <= 0:
        raise ValueError("the loop gain is under 1 at the first frequency")
    if abs(np.degrees(np.angle(values[0]))) >= 135:
        raise ValueError("the loop gain's phase at the first frequency is near 180 deg: positive feedback")
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls under 1")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(values)))
    x = np.log10(frequency)
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    crossover = 10 ** (x[index - 1] + fraction * (x[index] - x[index - 1]))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(crossover), float(180 + angle)


def settling_time(time, value, start, band, final_span=None):
    """Time from start until value stays within band of its final value for good.

    The final value is the mean over the last final_span of the waveform (its last sample if not
    given). Returns 0 if the value is within the band from start on."""
    time = _increasing("time", time, 2)
    value = _series("value", value, 2)
    _same_length(time=time, value=value)
    start, band = _number("start", start), _number("band", band)
    if band <= 0:
        raise ValueError("band must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")
    if final_span is None:
        final = value[-1]
    else:
        final_span = _number("final_span", final_span)
        if final_span <= 0 or final_span > time[-1] - start:
            raise ValueError("final_span must be positive and lie after start")
        late = time >= time[-1] - final_span
        final = float(value[late].mean())
    return time_within(time, value, start, final, band)


def time_within(time, value, start, final, band):
    """Time from start until value enters final +- band for the last time, interpolated; 0 if it never
    leaves the band after start. Raises if the last sample lies outside."""
    time = _increasing("time", time, 2)
    value = _series("value", value, 2)
    _same_length(time=time, value=value)
    start, final, band = _number("start", start), _number("final", final), _number("band", band)
    if band <= 0:
        raise ValueError("band must be positive")
    error = np.abs(value - final) - band
    if error[-1] > 0:
        raise ValueError("the waveform ends outside the band")
    after = np.nonzero(time >= start)[0]
    if after.size == 0:
        raise ValueError("start lies after the waveform")
    outside = after[error[after] > 0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # the band is entered between the last sample outside and the next
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def start_time(time, value, start, fraction=0.01, final_span=None):
    """Time from start (en's edge) until value stays within fraction of its final value."""
    time = _increasing("time", time, 2)
    value = _series("value", value, 2)
    _same_length(time=time, value=value)
    fraction = _number("fraction", fraction)
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    if final_span is None:
        final = float(value[-1])
    else:
        final_span = _number("final_span", final_span)
        if final_span <= 0 or final_span > time[-1] - time[0]:
            raise ValueError("final_span must be positive and lie inside the waveform")
        final = float(value[time >= time[-1] - final_span].mean())
    if final == 0:
        raise ValueError("the final value is zero")
    return time_within(time, value, start, final, fraction * abs(final))
