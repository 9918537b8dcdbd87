"""Tone and fit arithmetic for the Budlin benches: Goertzel, two-tone IIP3 and IM3 phasors, floors, polynomial g-coefficients."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform or sweep that can't give a trustworthy figure."""


# Waveform files

def read_columns(path, columns=2):
    """Rows of numbers from an ngspice wrdata file (x y pairs, one pair per vector)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {columns} finite numbers, found {line.strip()[:60]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows, too few to measure")
    return np.array(rows)


def uniform_window(time, value, start, stop):
    """The samples in [start, stop), which must be uniformly spaced, with their sample rate."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be vectors of one length")
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    step = np.median(np.diff(time))
    if step <= 0:
        raise MeasureError("time does not increase")
    keep = (time >= start - step / 2) & (time < stop - step / 2)
    count = int(round((stop - start) / step))
    if keep.sum() != count:
        raise MeasureError(f"window {start:g} to {stop:g} holds {keep.sum()} samples, expected {count} at {step:g} s")
    window = time[keep]
    if np.max(np.abs(np.diff(window) - step)) > 1e-3 * step:
        raise MeasureError("samples are not uniformly spaced; linearize the vectors first")
    return value[keep], 1.0 / step


# Tones

def goertzel(samples, rate, frequency):
    """Complex amplitude (peak, phase of a cosine) of one frequency in a coherent record."""
    samples = np.asarray(samples, float)
    count = len(samples)
    if count < 4:
        raise MeasureError("too few samples for a tone")
    cycles = frequency * count / rate
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{frequency:g} Hz is not on the record's grid ({cycles:.4f} cycles)")
    omega = 2 * math.pi * round(cycles) / count
    coefficient = 2 * math.cos(omega)
    previous = before = 0.0
    for sample in (*samples, 0.0):
        previous, before = sample + coefficient * previous - before, previous
    # One extra zero sample makes the last state the plain DFT bin, phase included.
    value = previous - complex(math.cos(omega), -math.sin(omega)) * before
    return 2 * value / count if round(cycles) else value / count


def amplitude(samples, rate, frequency):
    return abs(goertzel(samples, rate, frequency))


def db(ratio):
    if ratio <= 0:
        raise MeasureError("a level of zero or less has no decibel value")
    return 20 * math.log10(ratio)


def halves_differ_db(samples, rate, frequency):
    """Level difference of a tone between the two halves of the record."""
    half = len(samples) // 2
    first, second = amplitude(samples[:half], rate, frequency), amplitude(samples[half:2 * half], rate, frequency)
    return abs(db(second / first))


def half_grid_floor(samples, rate, grid, top):
    """Largest amplitude on the bins halfway between grid lines, up to top."""
    bins = [grid * (k + 0.5) for k in range(int(top / grid))]
    if not bins:
        raise MeasureError("no half-grid bin below the top frequency")
    return max(amplitude(samples, rate, frequency) for frequency in bins)


def iip3_dbm(input_dbm, tone, product):
    """IIP3 from one IM3 product and its neighbouring output tone, both as amplitudes."""
    return input_dbm + (db(tone) - db(product)) / 2


def two_tone(samples, rate, tones, products, input_dbm, grid, limit_floor_db=10.0, limit_halves_db=0.01):
    """IIP3 of a two-tone record, the lower of the two sides, with the run's own checks.

    tones and products are (lower, upper) output frequencies, each product paired
    with its neighbouring tone. Refuses a record whose products sit near the
    half-grid floor or whose tones change between the two halves."""
    levels = [amplitude(samples, rate, frequency) for frequency in tones]
    im3 = [amplitude(samples, rate, frequency) for frequency in products]
    floor = half_grid_floor(samples, rate, grid, max(*tones, *products) + grid)
    drift = max(halves_differ_db(samples, rate, frequency) for frequency in tones)
    if drift > limit_halves_db:
        raise MeasureError(f"tones differ by {drift:.4f} dB between the window halves (limit {limit_halves_db} dB)")
    margin = db(min(im3) / floor) if floor > 0 else math.inf
    if margin < limit_floor_db:
        raise MeasureError(f"IM3 is only {margin:.1f} dB above the half-grid floor (limit {limit_floor_db} dB)")
    sides = [iip3_dbm(input_dbm, tone, product) for tone, product in zip(levels, im3)]
    return {"iip3_dbm": min(sides), "iip3_sides": sides, "tones": levels, "im3": im3, "floor": floor,
            "floor_margin_db": margin, "halves_db": drift}


# Fits

def g_coefficients(voltage, current, centre, span, order=7):
    """Taylor coefficients g1..g5 of i(v) about centre, from a polynomial fit over +-span."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    keep = np.abs(voltage - centre) <= span * (1 + 1e-9)
    if keep.sum() < order + 4:
        raise MeasureError(f"{keep.sum()} sweep points within +-{span:g} V of {centre:g} V, too few for order {order}")
    scale = span
    fit = np.polynomial.polynomial.polyfit((voltage[keep] - centre) / scale, current[keep], order)
    return [fit[k] / scale ** k for k in range(1, 6)]


def cubic_interpolate(x, xs, ys):
    """Four-point Lagrange interpolation, so that a coarse sweep adds no products of its own.

    Straight lines would leave a kink at every sweep point."""
    index = np.clip(np.searchsorted(xs, x) - 2, 0, len(xs) - 4)
    nodes = index[:, None] + np.arange(4)
    px, py = xs[nodes], ys[nodes]
    result = np.zeros(len(x))
    for j in range(4):
        weight = np.ones(len(x))
        for k in range(4):
            if k != j:
                weight *= (x - px[:, k]) / (px[:, j] - px[:, k])
        result += weight * py[:, j]
    return result


def transfer_response(voltage, output, centre, amplitude_per_tone, points=4096):
    """Two equal tones on bins 4 and 5, both at phase 0, through a static transfer curve.

    The curve is sampled from a DC sweep and evaluated by interpolation, so every
    order that the sweep holds counts. IM3 falls on bins 3 and 6 of the record."""
    voltage, output = np.asarray(voltage, float), np.asarray(output, float)
    if voltage.shape != output.shape or len(voltage) < 4:
        raise MeasureError("the sweep needs at least four points with one output each")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("the sweep must increase")
    peak = 2 * amplitude_per_tone
    if centre - peak < voltage[1] or centre + peak > voltage[-2]:
        raise MeasureError("the two-tone peak runs off the ends of the sweep")
    phase = 2 * math.pi * np.arange(points) / points
    drive = centre + amplitude_per_tone * (np.cos(4 * phase) + np.cos(5 * phase))
    return cubic_interpolate(drive, voltage, output)


def transfer_im3(voltage, output, centre, amplitude_per_tone, points=4096):
    """IM3 of a static transfer relative to the tone, as a ratio, the larger side."""
    response = transfer_response(voltage, output, centre, amplitude_per_tone, points)
    tone = np.mean([amplitude(response, points, 4), amplitude(response, points, 5)])
    product = max(amplitude(response, points, 3), amplitude(response, points, 6))
    if tone <= 0:
        raise MeasureError("the transfer curve passes no tone")
    return product / tone


def transfer_im3_phasors(voltage, output, centre, amplitude_per_tone, points=4096):
    """Lower and upper IM3 phasors of a static transfer, read as im3_phasor reads a two-tone record.

    A transfer y = x + a3 x^3 gives both phasors near (3/4) a3 A^2, real and of the sign of a3."""
    response = transfer_response(voltage, output, centre, amplitude_per_tone, points)
    return im3_phasors(response, points, (4, 5), (3, 6))


# IM3 as a phasor

def im3_phasor(product, near, far):
    """One IM3 product against its neighbouring tone near and the other tone far.

    The magnitude is |product| / |near| and the angle is arg product - (2 arg near - arg far),
    so neither the tones' phases nor the LO phase nor the window's start moves it."""
    if abs(near) == 0 or abs(far) == 0:
        raise MeasureError("a tone of zero amplitude gives no phase reference")
    reference = near ** 2 * np.conj(far)
    return complex(product * np.conj(reference) / (abs(near) ** 3 * abs(far)))


def im3_phasors(samples, rate, tones, products):
    """(lower, upper) IM3 phasors of a two-tone record.

    tones and products are (lower, upper) frequencies, with the lower product at
    2 f1 - f2 and the upper at 2 f2 - f1."""
    low_tone, high_tone = (goertzel(samples, rate, frequency) for frequency in tones)
    low, high = (goertzel(samples, rate, frequency) for frequency in products)
    return im3_phasor(low, low_tone, high_tone), im3_phasor(high, high_tone, low_tone)


def off_axis(vector, axis):
    """Signed part of a phasor at right angles to the direction of axis."""
    if abs(axis) == 0:
        raise MeasureError("an axis of zero length has no direction")
    return float((vector * np.conj(axis)).imag / abs(axis))


def degrees(vector):
    return math.degrees(math.atan2(vector.imag, vector.real))


# Settling

def settling_time(time, value, final, tolerance, start=0.0):
    """Time after start from which the value stays within tolerance of final."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or len(time) < 2:
        raise MeasureError("settling needs matching time and value vectors")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError("the value has not settled by the end of the record")
    if not len(outside):
        return 0.0
    last = outside[-1]
    return float(time[last + 1] - start)
