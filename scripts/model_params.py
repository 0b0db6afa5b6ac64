#!/usr/bin/env python3
"""Parameters of the real-number model from the block simulations: readers of ngspice's wrdata
tables, the fits of the preamplifier pulse, the pole-zero network and the shaper, the output noise
and the peak of a pulse."""
import math

import numpy as np

PULSE_EDGE = 2e-9
PULSE_FLAT = 8e-9


class ParameterError(Exception):
    pass


def read_table(path, columns):
    """Rows of a wrdata table with the given number of columns, all finite, first column rising."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}")
    if data.shape[1] != columns or len(data) < 3:
        raise ParameterError(f"{path}: expected {columns} columns and at least 3 rows, found {data.shape}")
    if not np.isfinite(data).all():
        raise ParameterError(f"{path}: values are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ParameterError(f"{path}: the first column does not rise")
    return data


def read_wave(path, signals=1):
    """Time and one array per signal from a wrdata table of a transient."""
    data = read_table(path, 2 * signals)
    for index in range(1, signals):
        if not np.array_equal(data[:, 0], data[:, 2 * index]):
            raise ParameterError(f"{path}: the signals do not share their time points")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(signals)]


def read_complex(path):
    """Frequency and complex value from a wrdata table of an ac analysis."""
    data = read_table(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_spectrum(path):
    """Frequency and density from a wrdata table of a noise spectrum."""
    data = read_table(path, 2)
    if np.any(data[:, 1] < 0):
        raise ParameterError(f"{path}: a noise density is negative")
    return data[:, 0], data[:, 1]


def nelder_mead(cost, start, scale, iterations=2000, tolerance=1e-7):
    """Minimum of cost by the simplex method, from start with initial steps of scale, until the
    simplex is smaller than tolerance in every coordinate."""
    points = [np.array(start, dtype=float)]
    for index in range(len(start)):
        point = np.array(start, dtype=float)
        point[index] += scale[index]
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        if max(float(np.max(np.abs(point - points[0]))) for point in points[1:]) <= tolerance:
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = 2 * centre - points[-1]
        value = cost(reflected)
        if value < values[0]:
            expanded = 3 * centre - 2 * points[-1]
            expanded_value = cost(expanded)
            if expanded_value < value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = (centre + points[-1]) / 2
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + (point - points[0]) / 2 for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def _ramp(time, tau):
    # response of the kernel exp(-t/tau) to a unit ramp starting at 0
    time = np.maximum(time, 0.0)
    return tau * time + tau * tau * np.expm1(-time / tau)


def pulse_through_pole(time, tau, start, edge=PULSE_EDGE, flat=PULSE_FLAT):
    """Unit charge in the benches' trapezoid current, through the kernel exp(-t/tau)."""
    corners = (start, start + edge, start + edge + flat, start + 2 * edge + flat)

    # after the pulse the response only decays; taking it from the pulse's end keeps the four ramps,
    # which grow with time, from cancelling to a few digits
    during = np.minimum(time, corners[3])
    response = _ramp(during - corners[0], tau) - _ramp(during - corners[1], tau)
    response -= _ramp(during - corners[2], tau) - _ramp(during - corners[3], tau)
    return response / (edge * (edge + flat)) * np.exp(-np.maximum(time - corners[3], 0.0) / tau)


def preamp_shape(time, rise, decay, start):
    """Unit charge through an ideal step of 1 V per coulomb that rises with rise and decays with decay."""
    if not 0 < rise < decay:
        raise ParameterError(f"rise {rise:g} s and decay {decay:g} s are not ordered")
    weight = decay / (decay - rise)
    return weight * (pulse_through_pole(time, decay, start) - pulse_through_pole(time, rise, start))


def _linear(shape, values):
    # offset and slope of the least-squares line of values against shape
    shape_mean = shape.mean()
    value_mean = values.mean()
    spread = shape - shape_mean
    slope = float(spread @ (values - value_mean)) / float(spread @ spread)
    offset = value_mean - slope * shape_mean
    return (offset, slope), values - offset - slope * shape


def fit_preamp(time, pre, start, rise=15e-9, decay=500e-9):
    """Step amplitude, rise and decay of pre after a charge pulse at start.

    pre falls for a positive charge; the amplitude is the fall of an ideal step of the same charge,
    before the rise and the decay. The residual is the rms misfit as a share of that amplitude.
    """
    window = time >= start - 50e-9
    if window.sum() < 100 or time[-1] < start + 4 * decay / 5:
        raise ParameterError("the preamplifier wave does not cover the pulse and its decay")
    if not np.any(time < start):
        raise ParameterError("the preamplifier wave starts after the pulse")

    def cost(logs):
        rise_now, decay_now = np.exp(logs)
        if rise_now >= decay_now / 2:
            return np.inf
        _, residual = _linear(preamp_shape(time[window], rise_now, decay_now, start), pre[window])
        return float(residual @ residual)

    logs, _ = nelder_mead(cost, np.log([rise, decay]), [0.5, 0.2])
    logs, _ = nelder_mead(cost, logs, [0.05, 0.05])
    rise, decay = np.exp(logs)
    (_, slope), residual = _linear(preamp_shape(time[window], rise, decay, start), pre[window])
    amplitude = -slope
    if amplitude <= 0:
        raise ParameterError("pre does not fall for a positive charge")
    return {"amplitude": amplitude, "rise": rise, "decay": decay,
            "residual_pct": 100 * float(np.sqrt(np.mean(residual**2))) / amplitude}


def open_loop_gain(frequency, gain, at=1e3):
    """Magnitude of the gain from in to pre at the given frequency, interpolated on a log scale."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ParameterError(f"no gain point near {at:g} Hz")
    value = float(np.interp(np.log(at), np.log(frequency), np.abs(gain)))
    if value <= 1:
        raise ParameterError(f"open-loop gain {value:g} is not above 1")
    return value


def feedback(amplitude, charge, decay, gain, cdet):
    """Feedback capacitance and resistance of the model's preamplifier.

    A step of amplitude for charge is charge / (cf + (cdet + cf) / gain), and the model decays
    with rf cf.
    """
    effective = charge / amplitude
    cf = (effective - cdet / gain) / (1 + 1 / gain)
    if cf <= 0:
        raise ParameterError(f"feedback capacitance {cf:g} F is not positive")
    return cf, decay / cf


def pz_admittance(frequency, rpz, cpz, r1):
    """Current into a held summing node per volt at pre."""
    s = 2j * np.pi * frequency
    return 1 / (r1 + rpz / (1 + s * rpz * cpz))


def fit_pole_zero(frequency, admittance, top=30e6):
    """Rpz, Cpz and R1 of the lumped network that best matches the transfer admittance up to top."""
    band = frequency <= top
    if band.sum() < 10:
        raise ParameterError("too few pole-zero points")
    low = admittance[0]
    r_total = 1 / low.real
    high = admittance[band][-1]
    r1 = min(1 / abs(high), r_total / 2)
    rpz = r_total - r1
    cpz = low.imag / (2 * np.pi * frequency[0]) * (r_total / rpz) ** 2

    def cost(logs):
        return float(np.sum(np.abs(pz_admittance(frequency[band], *np.exp(logs)) / admittance[band] - 1) ** 2))

    logs, _ = nelder_mead(cost, np.log([rpz, abs(cpz), r1]), [0.1, 0.1, 0.1])
    logs, _ = nelder_mead(cost, logs, [0.01, 0.01, 0.01])
    rpz, cpz, r1 = np.exp(logs)
    error = np.abs(pz_admittance(frequency[band], rpz, cpz, r1) / admittance[band] - 1)
    return {"rpz": rpz, "cpz": cpz, "r1": r1, "error_pct": 100 * float(error.max())}


def shaper_transimpedance(frequency, rs, cs, csum, gbw, rpz, cpz, r1):
    """out per ampere drawn from sum, for an amplifier of gain-bandwidth gbw around rs || cs."""
    s = 2j * np.pi * frequency
    amplifier = 2 * np.pi * gbw / s
    source = 1 / (r1 + rpz / (1 + s * rpz * cpz)) + s * csum
    loop = 1 / rs + s * cs
    return 1 / (loop + (loop + source) / amplifier)


def fit_shaper(frequency, transimpedance, network, top=10e6):
    """Rs, Cs, the summing node's capacitance and the gain-bandwidth that best match the shaper.

    network holds rpz, cpz and r1 of the pole-zero network, which is the source at sum.
    """
    band = frequency <= top
    if band.sum() < 10:
        raise ParameterError("too few shaper points")
    rs = abs(transimpedance[0])
    corner = np.flatnonzero(np.abs(transimpedance) < rs / np.sqrt(2))
    if len(corner) == 0:
        raise ParameterError("the shaper does not fall by 3 dB within the sweep")
    cs = 1 / (2 * np.pi * frequency[corner[0]] * rs)
    pole_zero = (network["rpz"], network["cpz"], network["r1"])

    def cost(logs):
        model = shaper_transimpedance(frequency[band], *np.exp(logs), *pole_zero)
        return float(np.sum(np.abs(model / transimpedance[band] - 1) ** 2))

    best = None
    for csum, gbw in ((cs / 3, 30e6), (cs, 10e6), (cs / 30, 100e6)):
        logs, value = nelder_mead(cost, np.log([rs, cs, csum, gbw]), [0.2, 0.2, 0.5, 0.5])
        logs, value = nelder_mead(cost, logs, [0.02, 0.02, 0.1, 0.1])
        if best is None or value < best[1]:
            best = (logs, value)
    rs, cs, csum, gbw = np.exp(best[0])
    error = np.abs(shaper_transimpedance(frequency[band], rs, cs, csum, gbw, *pole_zero) / transimpedance[band] - 1)
    return {"rs": rs, "cs": cs, "csum": csum, "gbw": gbw, "error_pct": 100 * float(error.max())}


def _band_power(frequency, density):
    # trapezoids on the linear frequency axis
    power = density**2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


def output_noise(pre_frequency, pre_density, back_frequency, back_density, network, shaper):
    """rms at out of the noise at pre, carried by the model's pole-zero network and shaper, and of
    the noise that the shaper side makes with pre held."""
    pole_zero = (network["rpz"], network["cpz"], network["r1"])
    carried = pz_admittance(pre_frequency, *pole_zero) * shaper_transimpedance(
        pre_frequency, shaper["rs"], shaper["cs"], shaper["csum"], shaper["gbw"], *pole_zero)
    front = _band_power(pre_frequency, pre_density * np.abs(carried))
    back = _band_power(back_frequency, back_density)
    return math.sqrt(front + back), math.sqrt(front), math.sqrt(back)


def pulse_peak(time, wave, start, quiet=45e-9):
    """Height of a pulse's maximum over its baseline, and the time of the maximum.

    The baseline is the mean over quiet before start. The maximum is refined by a parabola through
    the highest sample and its neighbours, and it must lie inside the wave and rise above at least one
    of them.
    """
    before = (time >= start - quiet - 5e-9) & (time < start - 5e-9)
    if before.sum() < 3:
        raise ParameterError("too few samples before the pulse for its baseline")
    base = float(np.mean(wave[before]))
    after = np.flatnonzero(time > start)
    if len(after) < 3:
        raise ParameterError("too few samples after the pulse")
    index = after[int(np.argmax(wave[after]))]
    if index in (after[0], after[-1]):
        raise ParameterError("the maximum lies at an end of the wave")
    left, middle, right = wave[index - 1:index + 2]
    curvature = left - 2 * middle + right
    if curvature >= 0:
        raise ParameterError("the wave has no maximum after the pulse")
    shift = 0.5 * (left - right) / curvature
    height = middle - 0.25 * (left - right) * shift - base
    step = time[index + 1] - time[index]
    span = float(np.max(wave[after]) - np.min(wave[after]))
    if height <= 1e-3 * span or height <= 0:
        raise ParameterError("the pulse does not rise above its baseline")
    return height, float(time[index] + shift * step)
