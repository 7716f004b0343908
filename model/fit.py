"""Measurements and fits on simulated waveforms and spectra."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _check(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError("need two equal-length vectors of at least two points")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("vector holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep is not increasing")
    return x, y


def value_at(frequency, values, at):
    """Value at one frequency, interpolated on log frequency (complex allowed)."""
    frequency, values = _check(frequency, values)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} lies outside the sweep")
    log_f = np.log10(frequency)
    if np.iscomplexobj(values):
        return (np.interp(math.log10(at), log_f, values.real)
                + 1j * np.interp(math.log10(at), log_f, values.imag))
    return float(np.interp(math.log10(at), log_f, values))


def crossings(x, y, level, rising=True):
    """Every crossing of level, linearly interpolated, in the given direction."""
    x, y = _check(x, y)
    y = np.asarray(y, dtype=float)
    above = y > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def band_edges(frequency, gain_db):
    """Peak gain and the -3 dB corners of a band-pass response.

    The low corner is None when the response is already above the edge at the first
    point, which means that the corner lies below the sweep.
    """
    frequency, gain_db = _check(frequency, gain_db)
    gain_db = np.asarray(gain_db, dtype=float)
    peak = int(np.argmax(gain_db))
    edge = gain_db[peak] - 3.0

    falling = crossings(frequency[peak:], gain_db[peak:], edge, rising=False)
    if len(falling) == 0:
        raise MeasureError("no high corner inside the sweep")
    f_high = float(falling[-1])

    if gain_db[0] > edge:
        f_low = None
    else:
        rising = crossings(frequency[:peak + 1], gain_db[:peak + 1], edge, rising=True)
        if len(rising) == 0:
            raise MeasureError("no low corner below the peak")
        f_low = float(rising[0])
    return float(gain_db[peak]), f_low, f_high


def single_pole(frequency, gain, f_max):
    """DC gain, pole and gain-bandwidth of an open-loop response up to f_max.

    1/|A|^2 = 1/A0^2 + (f / GBW)^2 is a line in f^2, fitted with relative weights.
    """
    frequency, gain = _check(frequency, gain)
    chosen = frequency <= f_max
    if np.count_nonzero(chosen) < 3:
        raise MeasureError("too few points below the fit limit")
    f2 = frequency[chosen] ** 2
    inverse = 1.0 / np.abs(gain[chosen]) ** 2
    weight = 1.0 / inverse
    design = np.vstack([np.ones_like(f2), f2]).T * weight[:, None]
    (offset, slope), *_ = np.linalg.lstsq(design, inverse * weight, rcond=None)
    if offset <= 0 or slope <= 0:
        raise MeasureError("open-loop response does not fit a single pole")
    dc_gain = 1.0 / math.sqrt(offset)
    gbw = 1.0 / math.sqrt(slope)
    return dc_gain, gbw / dc_gain, gbw


def line(x, y):
    """Slope and intercept of a least-squares line."""
    x, y = _check(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def dac_fit(codes, currents):
    """LSB current, zero-current code and worst deviation from the line, in LSB."""
    slope, intercept = line(codes, currents)
    if slope <= 0:
        raise MeasureError("DAC current does not rise with the code")
    residual = np.asarray(currents) - (slope * np.asarray(codes) + intercept)
    return slope, -intercept / slope, float(np.max(np.abs(residual)) / slope)


def white_flicker(frequency, density, f_low, f_high, scale=None):
    """Floor a and 1/f coefficient b of a power density S = a + b/f between two limits.

    Each point is weighted by 1/scale (the density itself unless given), so that the
    floor and the low end count alike. A residual after other terms have been taken
    out should be weighted by the whole density it came from.
    """
    frequency, density = _check(frequency, np.asarray(density, dtype=float))
    scale = density if scale is None else np.asarray(scale, dtype=float)
    if scale.shape != density.shape:
        raise MeasureError("scale and density differ in length")
    chosen = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(chosen) < 3:
        raise MeasureError("too few points between the fit limits")
    f = frequency[chosen]
    s = density[chosen]
    weight = scale[chosen]
    if np.any(weight <= 0):
        raise MeasureError("density is not positive")
    design = np.vstack([np.ones_like(f), 1.0 / f]).T / weight[:, None]
    (floor, flicker), *_ = np.linalg.lstsq(design, s / weight, rcond=None)
    if floor <= 0:
        raise MeasureError("fitted floor is not positive")
    return float(floor), max(float(flicker), 0.0)


def integrate(frequency, density, f_low, f_high):
    """Integral of a power density between two limits, power law between the points.

    This is how ngspice totals its noise, so a straight line on log axes integrates
    exactly.
    """
    frequency, density = _check(frequency, np.asarray(density, dtype=float))
    if f_low < frequency[0] * (1 - 1e-9) or f_high > frequency[-1] * (1 + 1e-9) or f_high <= f_low:
        raise MeasureError("integration limits lie outside the sweep")
    if np.any(density <= 0):
        raise MeasureError("density is not positive")
    inside = (frequency > f_low) & (frequency < f_high)
    f = np.concatenate([[f_low], frequency[inside], [f_high]])
    log_s = np.interp(np.log(f), np.log(frequency), np.log(density))
    s = np.exp(log_s)

    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return total


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's combination of the two injections."""
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


def settled_value(gmins, values, tolerance):
    """Figure at the lowest gmin, once the last step down has moved it less than tolerance.

    Returns the value and its relative move over that last step.
    """
    pairs = sorted(zip(gmins, values), reverse=True)
    if len(pairs) < 2:
        raise MeasureError("need the figure at two gmin values at least")
    (_, previous), (_, last) = pairs[-2], pairs[-1]
    if previous == 0:
        raise MeasureError("figure is zero")
    move = abs(last / previous - 1)
    if move > tolerance:
        raise MeasureError(f"lowering gmin still moves the figure by {100 * move:.2f} %")
    return last, move


def delay(t, trigger, target, level, trigger_rising, target_rising, after=0.0):
    """Time from the first trigger crossing after `after` to the next target crossing."""
    start = crossings(t, trigger, level, trigger_rising)
    start = start[start > after]
    if len(start) == 0:
        raise MeasureError("no trigger edge")
    stop = crossings(t, target, level, target_rising)
    stop = stop[stop > start[0]]
    if len(stop) == 0:
        raise MeasureError("no target edge after the trigger")
    return float(stop[0] - start[0])

