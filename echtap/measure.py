"""Figures from simulated waveforms and sweeps."""

import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import curve_fit

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_PORT = 100.0


class MeasureError(ValueError):
    pass


def _check(*arrays):
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise MeasureError("arrays must be equal in length, with two points or more")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError("non-finite sample")


def dbm(v_rms, resistance=R_PORT):
    """Power of a differential rms voltage into the port resistance, in dBm."""
    return 10 * np.log10(np.maximum(np.asarray(v_rms) ** 2 / resistance, 1e-30) / 1e-3)


def level_dbm(time, voltage, carrier_hz, points_per_period=32):
    """Output level in dBm over a sliding window of one carrier period.

    The transient's uneven steps are resampled onto a uniform grid first, so the window holds
    exactly one period and the carrier's ripple cancels. The resampling is a cubic spline,
    because straight lines between 20 samples a period read the level about 0.05 dB low.
    """
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    _check(time, voltage)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    period = 1.0 / carrier_hz
    if time[-1] - time[0] < 2 * period:
        raise MeasureError("waveform shorter than two carrier periods")
    step = period / points_per_period
    grid = np.arange(time[0], time[-1], step)
    sampled = CubicSpline(time, voltage)(grid)
    squares = np.convolve(sampled ** 2, np.ones(points_per_period) / points_per_period, mode="valid")
    centres = grid[: len(squares)] + period / 2
    return centres, dbm(np.sqrt(squares))


def settling(time, level_db, t_step, tolerance_db=1.0, final_window=100e-9, final=None):
    """Settling time after t_step, overshoot past the final level, and the final level, in dB.

    The final level is the mean over the last final_window, unless a final level is given (for
    example a fitted one, for a level still closing in at the end). The settling time ends at the last
    sample outside the tolerance band. The level's largest excursion after the step sets the side
    it settles from, and the overshoot is how far it then swings past the final value on the
    other side.
    """
    time, level_db = np.asarray(time, float), np.asarray(level_db, float)
    _check(time, level_db)
    if not time[0] <= t_step < time[-1] - final_window:
        raise MeasureError("step time outside the record, or no room for the final window")
    after = time >= t_step
    t, level = time[after], level_db[after]
    if final is None:
        final = float(np.mean(level[t >= t[-1] - final_window]))
    deviation = level - final
    outside = np.abs(deviation) > tolerance_db
    settle = float(t[np.nonzero(outside)[0][-1]] - t_step) if outside.any() else 0.0
    if settle >= t[-1] - final_window - t_step:
        raise MeasureError("level still outside the band in the final window")
    peak = int(np.argmax(np.abs(deviation)))
    side = 1.0 if deviation[peak] > 0 else -1.0
    back = np.nonzero(side * deviation[peak:] <= 0)[0]
    overshoot = float(max(0.0, np.max(-side * deviation[peak + back[0]:]))) if back.size else 0.0
    return settle, overshoot, final


def overshoot_share(time, level_db, t_step, final_window=100e-9):
    """Overshoot after a step as a share of the level's largest excursion from its final value, in percent."""
    time, level_db = np.asarray(time, float), np.asarray(level_db, float)
    _, overshoot, final = settling(time, level_db, t_step, tolerance_db=float("inf"), final_window=final_window)
    excursion = float(np.max(np.abs(level_db[time >= t_step] - final)))
    if excursion < 1e-3:
        raise MeasureError("the level did not move")
    return 100.0 * overshoot / excursion


def law_error(vctrl, gain_db, span_db=18.0, step=None):
    """Largest deviation of gain in dB from a straight line in vctrl over the central span_db.

    With step, the sweep may leave out points outside the central span, but the span itself must
    be sampled every step, with one sampled point beyond each of its ends, so that no point of the
    law falls into a gap.
    """
    vctrl, gain_db = np.asarray(vctrl, float), np.asarray(gain_db, float)
    _check(vctrl, gain_db)
    top, bottom = float(np.max(gain_db)), float(np.min(gain_db))
    if top - bottom < span_db:
        raise MeasureError(f"gain range {top - bottom:.2f} dB is under the {span_db} dB span")
    centre = (top + bottom) / 2
    inside = np.abs(gain_db - centre) <= span_db / 2
    if inside.sum() < 3:
        raise MeasureError("fewer than three points in the central span")
    if step is not None:
        low, high = float(np.min(vctrl[inside])) - step, float(np.max(vctrl[inside])) + step
        near = np.sort(vctrl[(vctrl > low - step / 2) & (vctrl < high + step / 2)])
        if (not np.isclose(near[0], low, rtol=0, atol=step / 100)
                or not np.isclose(near[-1], high, rtol=0, atol=step / 100)
                or not np.allclose(np.diff(near), step, rtol=0, atol=step / 100)):
            raise MeasureError(f"the central span and a point beyond each end are not sampled every {step:g} V")
    slope, offset = np.polyfit(vctrl[inside], gain_db[inside], 1)
    return float(np.max(np.abs(gain_db[inside] - (slope * vctrl[inside] + offset)))), float(slope)


def settled_level(time, level_db, window, drift_limit_db=0.1):
    """Mean level over the final window and its drift across it, in dB.

    The drift is the slope of a straight-line fit times the window, so the carrier ripple that is
    left after the one-period average cancels. A level that still drifts by more than
    drift_limit_db has not settled, and its mean is refused.
    """
    time, level_db = np.asarray(time, float), np.asarray(level_db, float)
    _check(time, level_db)
    final = time >= time[-1] - window
    if final.sum() < 3 or time[-1] - time[0] < window:
        raise MeasureError("record shorter than the final window")
    drift = float(np.polyfit(time[final] - time[-1], level_db[final], 1)[0] * window)
    if abs(drift) > drift_limit_db:
        raise MeasureError(f"the level still drifts by {drift:+.3f} dB over the final {window * 1e9:.0f} ns")
    return float(np.mean(level_db[final])), drift


def fitted_level(time, level_db, window):
    """Final value of a level still closing in, from an exponential fitted over the final window.

    The fit is a + b exp(-(t - t_end) / tau). A level that has settled gives b near zero and its
    mean. A level still moving by a straight line has no final value inside about twenty windows,
    and is refused, as is a fit that does not converge.
    """
    time, level_db = np.asarray(time, float), np.asarray(level_db, float)
    _check(time, level_db)
    final = time >= time[-1] - window
    if final.sum() < 10 or time[-1] - time[0] < window:
        raise MeasureError("record shorter than the final window")
    t, level = time[final] - time[-1], level_db[final]
    mean = float(np.mean(level))
    if np.ptp(level) < 1e-4:
        return mean

    def model(x, a, b, tau):
        return a + b * np.exp(-x / tau)

    slope = float(np.polyfit(t, level, 1)[0])
    guess = (mean - slope * window, slope * window, window)
    try:
        (final_db, _, tau), _ = curve_fit(model, t, level, p0=guess, bounds=((-np.inf, -np.inf, window / 50),
                                                                             (np.inf, np.inf, 20 * window)))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the exponential fit of the final level failed: {error}") from None
    if tau >= 19.9 * window:
        raise MeasureError("the level moves by a straight line, with no final value in sight")
    return float(final_db)


def excursion(time, level_db, start, stop, before, after):
    """Largest distance of the level outside the span between `before` and `after`, from start to stop."""
    time, level_db = np.asarray(time, float), np.asarray(level_db, float)
    _check(time, level_db)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples between start and stop")
    low, high = min(before, after), max(before, after)
    level = level_db[inside]
    return float(max(0.0, np.max(level - high), np.max(low - level)))


def crossings(x, y, level=0.0, rising=False):
    """x where y crosses level, interpolated linearly, in order; with rising, only upward crossings."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    _check(x, y)
    d = y - level
    found = []
    for i in np.nonzero(np.sign(d[:-1]) * np.sign(d[1:]) <= 0)[0]:
        if d[i] == d[i + 1] or rising and d[i + 1] < d[i]:
            continue
        found.append(float(x[i] - d[i] * (x[i + 1] - x[i]) / (d[i + 1] - d[i])))
    return sorted(set(found))


def handovers(vctrl, tails, floor=0.01):
    """vctrl at which tail k+1 overtakes tail k as vctrl rises, for each neighbouring pair.

    Crossings where both tails are under `floor` of the largest summed current are leakage and are
    passed over. Where tail k+1 never overtakes tail k inside the sweep, the hand-over is reported
    at the sweep's end that bounds it: its start if tail k+1 is already ahead there (as when the
    current walks the wrong way), its end if tail k+1 is still behind there.
    """
    vctrl = np.asarray(vctrl, float)
    tails = [np.asarray(tail, float) for tail in tails]
    threshold = 2 * floor * float(np.max(np.sum(tails, axis=0)))
    if threshold <= 0:
        raise MeasureError("no tail current")
    points = []
    for k in range(len(tails) - 1):
        pair, difference = tails[k] + tails[k + 1], tails[k + 1] - tails[k]
        significant = pair > threshold
        if not significant.any():
            raise MeasureError(f"tails {k + 1} and {k + 2} never carry current")
        found = [x for x in crossings(vctrl, difference, rising=True) if np.interp(x, vctrl, pair) > threshold]
        if len(found) > 1:
            raise MeasureError(f"tail {k + 2} overtakes tail {k + 1} {len(found)} times")
        if found:
            points.append(found[0])
        elif difference[significant][0] > 0:
            points.append(float(vctrl[0]))
        else:
            points.append(float(vctrl[-1]))
    return points


def end_margin(points, low=0.2, high=1.2):
    """Smaller of the first hand-over's distance above low and the last's below high, in volts."""
    if len(points) < 2:
        raise MeasureError("need two hand-overs or more")
    return min(points[0] - low, high - points[-1])


def settle_to_band(time, value, t_start, share=0.05, final_window=None):
    """Time after t_start until value stays within share of its final value."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    _check(time, value)
    window = final_window if final_window is not None else 0.1 * (time[-1] - t_start)
    tail = value[time >= time[-1] - window]
    final = float(np.mean(tail))
    if final == 0:
        raise MeasureError("final value is zero")
    after = time >= t_start
    outside = np.abs(value[after] - final) > share * abs(final)
    if not outside.any():
        return 0.0
    last = float(time[after][np.nonzero(outside)[0][-1]])
    if last >= time[-1] - window:
        raise MeasureError("still outside the band in the final window")
    return last - t_start


def noise_figure(input_noise_density, source_resistance, temp_c):
    """Noise figure in dB from the input-referred noise density (V/sqrt(Hz)) of a source at temp_c."""
    if input_noise_density <= 0 or source_resistance <= 0:
        raise MeasureError("noise density and resistance must be positive")
    kelvin = temp_c + 273.15
    source = 4 * BOLTZMANN * kelvin * source_resistance
    added = input_noise_density ** 2 - source
    return 10 * math.log10(1 + added / (4 * BOLTZMANN * T0 * source_resistance))


def tone_amplitudes(time, voltage, frequencies, record):
    """Amplitudes of the given tones over the last `record` seconds, by a rectangular DFT.

    The record must hold a whole number of periods of every tone.
    """
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    _check(time, voltage)
    if time[-1] - time[0] < record:
        raise MeasureError("waveform shorter than the record")
    points = 4096
    while points / record < 4 * max(frequencies):
        points *= 2
    grid = time[-1] - record + np.arange(points) * record / points
    sampled = np.interp(grid, time, voltage)
    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * record
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasureError(f"{frequency:g} Hz is not whole in the record")
        phase = np.exp(-2j * np.pi * frequency * (grid - grid[0]))
        amplitudes.append(2 * abs(np.mean(sampled * phase)))
    return amplitudes


def iip3_dbm(pin_dbm, fundamental, third):
    """Input intercept from one tone's input power and the output fundamental and IM3 amplitudes."""
    if fundamental <= 0 or third <= 0:
        raise MeasureError("amplitudes must be positive")
    return pin_dbm + 20 * math.log10(fundamental / third) / 2


def worst_iip3_dbm(pin_dbm, lower, upper):
    """The lower of the two intercepts, each from a (fundamental, third-order product) pair.

    lower pairs f1 with 2 f1 - f2, upper pairs f2 with 2 f2 - f1.
    """
    return min(iip3_dbm(pin_dbm, *lower), iip3_dbm(pin_dbm, *upper))


def highest_vce(data, devices):
    """Highest collector-emitter voltage over every device and sample, and the device it belongs to.

    data maps net names to sampled voltages (ground as "0"); devices is a list of
    (name, [collector, base, emitter, ...]).
    """
    worst, where = -math.inf, ""
    for name, nets in devices:
        collector, emitter = (np.zeros(1) if net == "0" else np.asarray(data[net], float) for net in (nets[0], nets[2]))
        if not np.all(np.isfinite(collector)) or not np.all(np.isfinite(emitter)):
            raise MeasureError(f"non-finite voltage at {name}")
        value = float(np.max(collector - emitter))
        if value > worst:
            worst, where = value, name
    if not devices:
        raise MeasureError("no devices")
    return worst, where
