"""Reads the waveforms that the Budlin benches write and prints their figures as name = value."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import tones

LO = 1.0e9
RF = 1.01e9
IF = 10e6
GRID = 5e6

# Open-circuit amplitude of one -20 dBm tone per pin, as the two-tone decks drive it
TONE_V = math.sqrt(800e-5) / 2


def run_folder(path):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return folder / path


def conv(arguments):
    data = tones.read_columns(run_folder(arguments.file), 3)
    output, rate = tones.uniform_window(data[:, 0], data[:, 1], arguments.start, arguments.stop)
    pins, _ = tones.uniform_window(data[:, 0], data[:, 2], arguments.start, arguments.stop)
    drive = tones.amplitude(pins, rate, RF)
    if drive < 1e-3:
        raise tones.MeasureError(f"the RF pins carry {drive:.3g} V at {RF:g} Hz, so there is no tone to convert")
    gain = tones.db(tones.amplitude(output, rate, IF) / drive)
    print(f"gain_db = {gain:.4f}")


def lofeed(arguments):
    data = tones.read_columns(run_folder(arguments.file), 2)
    output, rate = tones.uniform_window(data[:, 0], data[:, 1], arguments.start, arguments.stop)
    delivered = tones.amplitude(output, rate, LO) ** 2 / (2 * arguments.load)
    available = 1e-3 * 10 ** (arguments.lo_dbm / 10)
    print(f"lo_leak_db = {10 * math.log10(delivered / available):.3f}")


def sliding(time, value, start, stop, width, measure):
    """measure() of each window of the given width, stepped by half a width, from start to stop."""
    rate = 1 / np.median(np.diff(time))
    points = int(round(width * rate))
    ends, results = [], []
    moment = start
    while moment + width <= stop + 1e-15:
        samples, _ = tones.uniform_window(time, value, moment, moment + width)
        if len(samples) != points:
            raise tones.MeasureError(f"window at {moment:g} s holds {len(samples)} samples, not {points}")
        ends.append(moment + width)
        results.append(measure(samples, rate))
        moment += width / 2
    return np.array(ends), np.array(results)


def wake(arguments):
    """Wake-up time after PD is released: supply current within 2 % and IF tone within 1 dB of final, for good.

    The final values must also agree with a run that never left normal operation,
    so a wake into a wrong but steady state is refused."""
    waking = tones.read_columns(run_folder(arguments.file), 4)
    steady = tones.read_columns(run_folder(arguments.reference), 4)
    time, current, output, vbaux = waking.T
    width = 1 / IF  # one IF period, 100 LO periods and 101 RF periods
    start = max(arguments.release - width, time[0])
    ends, supply = sliding(time, current, start, time[-1], width, lambda x, rate: float(np.mean(x)))
    _, tone = sliding(time, output, start, time[-1], width, lambda x, rate: tones.amplitude(x, rate, IF))
    final_current, final_tone = supply[-1], tone[-1]

    reference_time, reference_current, reference_output, reference_vbaux = steady.T
    last = reference_time[-1]
    window, rate = tones.uniform_window(reference_time, reference_current, last - width, last)
    settled_current = float(np.mean(window))
    window, rate = tones.uniform_window(reference_time, reference_output, last - width, last)
    settled_tone = tones.amplitude(window, rate, IF)
    settled_vbaux = float(np.mean(tones.uniform_window(reference_time, reference_vbaux, last - width, last)[0]))
    final_vbaux = float(np.mean(tones.uniform_window(time, vbaux, time[-1] - width, time[-1])[0]))

    problems = []
    if abs(final_current / settled_current - 1) > 0.02:
        problems.append(f"supply current ends at {final_current * 1e3:.4f} mA against {settled_current * 1e3:.4f} mA in normal operation")
    if abs(tones.db(final_tone / settled_tone)) > 1:
        problems.append(f"IF tone ends {tones.db(final_tone / settled_tone):+.2f} dB from normal operation")
    if abs(final_vbaux - settled_vbaux) > arguments.vbaux_tolerance:
        problems.append(f"VBAUX ends at {final_vbaux:.4f} V against {settled_vbaux:.4f} V in normal operation")
    if problems:
        raise tones.MeasureError("the mixer did not wake into normal operation: " + "; ".join(problems))

    good = (np.abs(supply / final_current - 1) <= 0.02) & (np.abs(20 * np.log10(np.maximum(tone, 1e-30) / final_tone)) <= 1)
    bad = np.nonzero(~good)[0]
    settled = ends[bad[-1] + 1] if len(bad) else ends[0]
    print(f"wake_us = {(settled - arguments.release) * 1e6:.4f}")
    print(f"wake_final_ma = {final_current * 1e3:.4f}")


TONES = (10e6, 15e6)
PRODUCTS = (5e6, 20e6)
SIDES = ("low", "high")
CODES = range(8)
BEATS = (5e6, 10e6, 15e6, 20e6)


def read_twotone(path, start, stop, input_dbm):
    """The IF window of a two-tone run, refused unless VBAUX, the tones and the floor pass the run's checks."""
    data = tones.read_columns(path, 3)
    output, rate = tones.uniform_window(data[:, 0], data[:, 1], start, stop)
    vbaux, _ = tones.uniform_window(data[:, 0], data[:, 2], start, stop)
    # Each half of the window is whole periods of the 5 MHz grid, so the ripple
    # that the tones put on VBAUX drops out of the means and only drift is left.
    half = len(vbaux) // 2
    drift = abs(float(np.mean(vbaux[half:]) - np.mean(vbaux[:half])))
    if drift > 0.1e-3:
        raise tones.MeasureError(f"{path}: VBAUX moves {drift * 1e3:.3f} mV between the window halves (limit 0.1 mV)")
    try:
        result = tones.two_tone(output, rate, TONES, PRODUCTS, input_dbm, GRID)
    except tones.MeasureError as error:
        raise tones.MeasureError(f"{path}: {error}") from None
    result["vbaux_drift"] = drift
    return output, rate, result


def twotone(arguments):
    _, _, result = read_twotone(run_folder(arguments.file), arguments.start, arguments.stop, arguments.input_dbm)
    print(f"{arguments.name}_iip3_dbm = {result['iip3_dbm']:.4f}")
    print(f"{arguments.name}_iip3_low_side_dbm = {result['iip3_sides'][0]:.4f}")
    print(f"{arguments.name}_iip3_high_side_dbm = {result['iip3_sides'][1]:.4f}")
    print(f"{arguments.name}_floor_margin_db = {result['floor_margin_db']:.2f}")
    print(f"{arguments.name}_halves_db = {result['halves_db']:.5f}")
    print(f"{arguments.name}_vbaux_drift_mv = {result['vbaux_drift'] * 1e3:.4f}")


def commonmode(arguments):
    """OP/ON common mode of a two-tone run at the beat and its harmonics, in mV peak."""
    data = tones.read_columns(run_folder(arguments.file), 2)
    mean, rate = tones.uniform_window(data[:, 0], data[:, 1], arguments.start, arguments.stop)
    for frequency in BEATS:
        level = tones.amplitude(mean, rate, frequency) * 1e3
        print(f"{arguments.name}_cm_{frequency / 1e6:g}mhz_mv = {level:.4f}")


def dbv(peak):
    """RMS level of a tone of the given peak amplitude, in dB against 1 V."""
    return tones.db(peak / math.sqrt(2))


def levels(arguments):
    """Tones and IM3 products of a two-tone run at the given input level, after the run's checks.

    Levels are of the differential IF in dBV (RMS). Each product is taken against
    its neighbouring tone, as for IIP3, and the worse side is printed as im3_dbc."""
    _, _, result = read_twotone(run_folder(arguments.file), arguments.start, arguments.stop, arguments.input_dbm)
    name = arguments.name
    print(f"{name}_input_dbm = {arguments.input_dbm:g}")
    ratios = []
    for side, tone, product in zip(SIDES, result["tones"], result["im3"]):
        ratios.append(tones.db(product / tone))
        print(f"{name}_tone_{side}_dbv = {dbv(tone):.3f}")
        print(f"{name}_im3_{side}_dbv = {dbv(product):.3f}")
        print(f"{name}_im3_{side}_dbc = {ratios[-1]:.3f}")
    print(f"{name}_im3_dbc = {max(ratios):.3f}")
    print(f"{name}_iip3_dbm = {result['iip3_dbm']:.4f}")
    print(f"{name}_floor_margin_db = {result['floor_margin_db']:.2f}")
    print(f"{name}_halves_db = {result['halves_db']:.5f}")
    print(f"{name}_vbaux_drift_mv = {result['vbaux_drift'] * 1e3:.4f}")


def twotone_im3(path, arguments):
    """Lower and upper IM3 phasors of a two-tone run, after the run's checks."""
    output, rate, _ = read_twotone(path, arguments.start, arguments.stop, arguments.input_dbm)
    return tones.im3_phasors(output, rate, TONES, PRODUCTS)


def sweep_code(path):
    stem = Path(path).stem
    code = stem.rsplit("_", 1)[-1]
    if not stem.startswith("sweep_code_") or not code.isdigit():
        raise tones.MeasureError(f"{path}: a sweep file is named sweep_code_N.txt")
    return int(code)


def sweep_im3(path, amplitude):
    data = tones.read_columns(path, 2)
    try:
        return tones.transfer_im3_phasors(data[:, 0], data[:, 1], 0.0, amplitude)
    except tones.MeasureError as error:
        raise tones.MeasureError(f"{path}: {error}") from None


def dbc(ratio):
    # A planted or exact null reads as -300 dBc rather than failing the print.
    return tones.db(max(abs(ratio), 1e-15))


def aligned(off, step):
    """Angle theta between the aux step X and -A, size m = |X| / |A|, and the IM3 drop that theta allows.

    Whatever its size, a step at theta from -A leaves at least |A| sin(theta)."""
    theta = tones.degrees(step / -off)
    size = abs(step) / abs(off)
    floor = abs(math.sin(math.radians(theta)))
    return theta, size, -tones.db(max(floor, 1e-15))


def im3vector(arguments):
    """The whole mixer's IM3 as vectors: A with the aux pair off, the aux step X = on - off, and theta between X and -A.

    With the static sweeps the step is also split against the static term that
    the aux pair moves: the step seen in the two-tone runs, s = r_on - r_off,
    against the step that the sweeps predict, p = q_on - q_off, gives the
    dynamic scale c = s / p of the static term. B = r_off - c q_off is the
    rest, and an in-phase aux g3 can cancel only its part along the g3 axis,
    the direction of c q_off."""
    off = twotone_im3(arguments.off, arguments)
    on = twotone_im3(arguments.on, arguments)
    static = arguments.sweep_off is not None or arguments.sweep_on is not None
    if static:
        if arguments.sweep_off is None or arguments.sweep_on is None:
            raise tones.MeasureError("the static split needs both --sweep-off and --sweep-on")
        amplitude = arguments.amplitude
        if amplitude is None:
            if arguments.search_log is None:
                raise tones.MeasureError("the static split needs --amplitude or --search-log")
            # The search scales the tone by the pin's share of the source at code 4.
            figures = read_figures(arguments.search_log)
            if "pin_code4" not in figures:
                raise tones.MeasureError(f"{arguments.search_log} gives no pin_code4")
            amplitude = 2 * TONE_V * figures["pin_code4"]
        static_off = sweep_im3(arguments.sweep_off, amplitude)
        static_on = sweep_im3(arguments.sweep_on, amplitude)
    worst_off = worst_perpendicular = -math.inf
    worst_theta_drop = math.inf
    for index, side in enumerate(SIDES):
        step = on[index] - off[index]
        theta, size, theta_drop = aligned(off[index], step)
        print(f"im3_off_{side}_dbc = {dbc(off[index]):.3f}")
        print(f"im3_off_{side}_deg = {tones.degrees(off[index]):.2f}")
        print(f"im3_on_{side}_dbc = {dbc(on[index]):.3f}")
        print(f"im3_on_{side}_deg = {tones.degrees(on[index]):.2f}")
        print(f"step_{side}_dbc = {dbc(step):.3f}")
        print(f"step_{side}_deg = {tones.degrees(step):.2f}")
        print(f"theta_{side}_deg = {theta:.2f}")
        print(f"m_{side} = {size:.4f}")
        print(f"theta_im3_drop_{side}_db = {theta_drop:.3f}")
        worst_theta_drop = min(worst_theta_drop, theta_drop)
        if not static:
            continue
        predicted = static_on[index] - static_off[index]
        if abs(predicted) == 0:
            raise tones.MeasureError("the sweeps predict no step from the aux pair")
        scale = step / predicted
        axis = scale * static_off[index]
        remainder = off[index] - axis
        perpendicular = tones.off_axis(remainder, axis)
        print(f"static_step_{side}_dbc = {dbc(predicted):.3f}")
        print(f"static_step_{side}_deg = {tones.degrees(predicted):.2f}")
        print(f"step_ratio_{side} = {abs(scale):.4f}")
        print(f"step_angle_{side}_deg = {tones.degrees(scale):.2f}")
        print(f"remainder_{side}_dbc = {dbc(remainder):.3f}")
        print(f"remainder_{side}_deg = {tones.degrees(remainder):.2f}")
        print(f"remainder_off_axis_{side}_dbc = {dbc(perpendicular):.3f}")
        print(f"best_im3_drop_{side}_db = {dbc(off[index]) - dbc(perpendicular):.3f}")
        worst_off = max(worst_off, dbc(off[index]))
        worst_perpendicular = max(worst_perpendicular, dbc(perpendicular))
    print(f"theta_spread_deg = {abs(angle_between(*(on[index] - off[index] for index in range(2)), *off)):.2f}")
    # One trim serves both products, so the worse product bounds the improvement.
    print(f"best_theta_iip3_delta_db = {worst_theta_drop / 2:.3f}")
    if static:
        print(f"best_iip3_delta_db = {(worst_off - worst_perpendicular) / 2:.3f}")


RF_TONES = (1.010e9, 1.015e9)
RF_PRODUCTS = (1.005e9, 1.020e9)


def rf_im3(path, column, columns, arguments, checked=True):
    """IM3 phasors of one column of a record at RF, after the floor and halves checks unless told otherwise.

    The gate difference of a clean input network sits near the numerical floor,
    so that one is read unchecked."""
    data = tones.read_columns(path, columns)
    samples, rate = tones.uniform_window(data[:, 0], data[:, column], arguments.start, arguments.stop)
    if checked:
        try:
            tones.two_tone(samples, rate, RF_TONES, RF_PRODUCTS, arguments.input_dbm, GRID)
        except tones.MeasureError as error:
            raise tones.MeasureError(f"{path}, column {column}: {error}") from None
    return tones.im3_phasors(samples, rate, RF_TONES, RF_PRODUCTS)


def srcnode(arguments):
    """Aux-off IM3 of the main pair alone against the rest of the mixer with the main pair linear.

    The main pair's record is its drain current difference with the drains
    held, read at RF. The linear run's IF is read as a two-tone run, its SP - SN
    and gate difference at RF, and its OP - ON at IF to split off the
    followers. The margin is how far the remainder sits below the main pair's
    own IM3, product by product."""
    main = rf_im3(run_folder(arguments.main), 1, 2, arguments)
    remainder = twotone_im3(run_folder(arguments.linear), arguments)
    source = rf_im3(run_folder(arguments.nodes), 1, 4, arguments)
    gate = rf_im3(run_folder(arguments.nodes), 2, 4, arguments, checked=False)
    data = tones.read_columns(run_folder(arguments.nodes), 4)
    samples, rate = tones.uniform_window(data[:, 0], data[:, 3], arguments.start, arguments.stop)
    drain = tones.im3_phasors(samples, rate, TONES, PRODUCTS)
    margins = []
    for index, side in enumerate(SIDES):
        margins.append(dbc(main[index]) - dbc(remainder[index]))
        print(f"main_im3_{side}_dbc = {dbc(main[index]):.3f}")
        print(f"main_im3_{side}_deg = {tones.degrees(main[index]):.2f}")
        print(f"remainder_im3_{side}_dbc = {dbc(remainder[index]):.3f}")
        print(f"remainder_im3_{side}_deg = {tones.degrees(remainder[index]):.2f}")
        print(f"source_im3_{side}_dbc = {dbc(source[index]):.3f}")
        print(f"gate_im3_{side}_dbc = {dbc(gate[index]):.3f}")
        print(f"quad_drain_im3_{side}_dbc = {dbc(drain[index]):.3f}")
        print(f"quad_drain_im3_{side}_deg = {tones.degrees(drain[index]):.2f}")
        print(f"srcnode_margin_{side}_db = {margins[-1]:.3f}")
    print(f"srcnode_margin_db = {min(margins):.3f}")


def angle_between(step_low, step_high, off_low, off_high):
    """Difference of the two products' theta, in degrees from -180 to 180."""
    return tones.degrees((step_low / -off_low) / (step_high / -off_high))


def fit(arguments):
    """Fits the whole mixer's IM3 at every code from the aux-off run and aux-on runs at one or two codes, per side.

    With two codes a and b the aux step X_k follows the code geometrically
    through the measured steps, X_k = X_a (X_b / X_a)^((k - a) / (b - a)),
    because each code raises the trim current by the same ratio and the step
    grows as a power of that current, while the static sweep can flatten or
    turn before the two-tone step does. With one
    code the step is the static term scaled by one complex factor,
    X_k = c (q_k - q_off). The code whose worse side has the least fitted IM3
    is picked, which is the code of the best fitted IIP3. Two codes need no
    static sweep, and without one the ratio and angle against it are left out."""
    if len(arguments.on) != len(arguments.code) or len(arguments.code) not in (1, 2):
        raise tones.MeasureError("the fit takes one or two aux-on runs, each with its --code")
    if len(set(arguments.code)) != len(arguments.code):
        raise tones.MeasureError("the two aux-on runs are at the same code")
    for code in arguments.code:
        if code not in CODES:
            raise tones.MeasureError(f"code {code} is not a trim code")
    swept = bool(arguments.files)
    if swept and (arguments.sweep_off is None or arguments.amplitude is None):
        raise tones.MeasureError("the static sweeps need --sweep-off and --amplitude")
    if not swept and len(arguments.code) == 1:
        raise tones.MeasureError("a fit from one code scales the static sweep, and none was given")
    static = {}
    for path in arguments.files:
        code = sweep_code(path)
        if code in static:
            raise tones.MeasureError(f"two sweeps for code {code}")
        static[code] = sweep_im3(path, arguments.amplitude)
    if swept:
        for code in arguments.code:
            if code not in static:
                raise tones.MeasureError(f"no sweep for the measured code {code}")
        static_off = sweep_im3(arguments.sweep_off, arguments.amplitude)
    off = twotone_im3(arguments.off, arguments)
    steps = {code: [on - base for on, base in zip(twotone_im3(path, arguments), off)]
             for code, path in zip(arguments.code, arguments.on)}

    def predicted(code, index):
        value = static[code][index] - static_off[index]
        if abs(value) == 0:
            raise tones.MeasureError(f"code {code} has the static IM3 of the aux pair off, so nothing can be fitted")
        return value

    if len(steps) == 2:
        first, second = arguments.code
        if not all(abs(steps[code][index]) > 0 for code in (first, second) for index in range(2)):
            raise tones.MeasureError("an aux-on run has the IM3 of the aux-off run, so no step can be fitted")
        ratios = [steps[second][index] / steps[first][index] for index in range(2)]

        def step(code, index):
            return steps[first][index] * ratios[index] ** ((code - first) / (second - first))
    else:
        (measured,) = arguments.code
        scales = [steps[measured][index] / predicted(measured, index) for index in range(2)]

        def step(code, index):
            return scales[index] * (static[code][index] - static_off[index])

    best = None
    for code in sorted(static) if swept else CODES:
        fitted = [off[index] + step(code, index) for index in range(2)]
        worst = max(map(abs, fitted))
        print(f"fit_im3_code{code}_dbc = {dbc(worst):.3f}")
        if best is None or worst < best[1]:
            best = (code, worst)
    # The fitted step at the chosen code: against its static prediction, as
    # the model takes it, and against the aux-off vector
    for index, side in enumerate(SIDES):
        if swept:
            scale = step(best[0], index) / predicted(best[0], index)
            print(f"fit_ratio_{side} = {abs(scale):.4f}")
            print(f"fit_angle_{side}_deg = {tones.degrees(scale):.2f}")
        theta, size, _ = aligned(off[index], step(best[0], index))
        print(f"fit_theta_{side}_deg = {theta:.2f}")
        print(f"fit_m_{side} = {size:.4f}")
    print(f"fit_code = {best[0]}")


def search(arguments):
    """Picks the trim code whose swept transfer gives the least IM3 at the test amplitude."""
    best = None
    for path in arguments.files:
        code = int(Path(path).stem.rsplit("_", 1)[-1])
        data = tones.read_columns(path, 2)
        ratio = tones.transfer_im3(data[:, 0], data[:, 1], 0.0, arguments.amplitude)
        print(f"im3_code{code}_dbc = {tones.db(ratio):.3f}")
        if best is None or ratio < best[1]:
            best = (code, ratio)
    if best is None:
        raise tones.MeasureError("no sweep to search")
    if arguments.off:
        data = tones.read_columns(arguments.off, 2)
        print(f"im3_off_dbc = {tones.db(tones.transfer_im3(data[:, 0], data[:, 1], 0.0, arguments.amplitude)):.3f}")
    print(f"search_code = {best[0]}")


def read_figures(path):
    """The name = number lines of a bench log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, number = line.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(number)
            except ValueError:
                continue
    return figures


def null(arguments):
    """Places the static IM3 null between trim codes.

    The static phasors are real, of the sign of the whole transfer's a3, so the
    null is where their mean crosses zero, interpolated between the two codes
    around it. A null outside the codes is extrapolated from the nearest pair
    and flagged."""
    static = {}
    for path in arguments.files:
        code = sweep_code(path)
        if code in static:
            raise tones.MeasureError(f"two sweeps for code {code}")
        static[code] = sum(sweep_im3(path, arguments.amplitude)).real / 2
    codes = sorted(static)
    if codes != list(range(8)):
        raise tones.MeasureError(f"the null needs the sweeps of codes 0 to 7, not {codes}")
    for code in codes:
        print(f"{arguments.name}_im3_code{code} = {static[code]:.4e}")
    pairs = [(code, code + 1) for code in codes[:-1] if static[code] * static[code + 1] <= 0]
    if pairs:
        low, high = pairs[0]
        inside = 1
    elif abs(static[0]) < abs(static[7]):
        low, high = 0, 1
        inside = 0
    else:
        low, high = 6, 7
        inside = 0
    slope = static[high] - static[low]
    if slope == 0:
        raise tones.MeasureError(f"codes {low} and {high} give the same static IM3")
    print(f"{arguments.name}_null_code = {low - static[low] / slope:.3f}")
    print(f"{arguments.name}_null_inside = {inside}")


def spread(arguments):
    """IIP3 and improvement over the mismatch samples of a ds run, beside the nominal run."""
    # signoff runs the corner without mismatch beside its samples; it is no sample.
    logs = sorted(Path(arguments.folder).glob("*_sample_*/command.log"))
    if not logs:
        raise tones.MeasureError(f"{arguments.folder}: no sample's command.log")
    for log in sorted(Path(arguments.folder).glob("*/command.log")):
        if log not in logs:
            figures = read_figures(log)
            for name in ("iip3_dbm", "iip3_delta_db"):
                if name in figures:
                    print(f"{log.parent.name}_{name} = {figures[name]:.4f}")
    names = ("iip3_dbm", "iip3_delta_db")
    samples = {}
    for log in logs:
        figures = read_figures(log)
        missing = [name for name in names if name not in figures]
        if missing:
            raise tones.MeasureError(f"{log}: no {', '.join(missing)}")
        samples[log.parent.name] = figures
    if arguments.nominal:
        figures = read_figures(arguments.nominal)
        for name in names:
            if name not in figures:
                raise tones.MeasureError(f"{arguments.nominal}: no {name}")
            print(f"nominal_{name} = {figures[name]:.4f}")
    for name in names:
        values = np.array([figures[name] for figures in samples.values()])
        print(f"{name}_least = {values.min():.4f}")
        print(f"{name}_mean = {values.mean():.4f}")
        print(f"{name}_greatest = {values.max():.4f}")
        print(f"{name}_sigma = {values.std(ddof=1) if len(values) > 1 else 0.0:.4f}")
    print(f"samples = {len(samples)}")
    under = [sample for sample, figures in samples.items() if figures["iip3_delta_db"] < arguments.least_delta_db]
    print(f"samples_under_{arguments.least_delta_db:g}_db = {len(under)}")
    for sample in under:
        print(f"under: {sample} {samples[sample]['iip3_delta_db']:.4f} dB")


def agree(arguments):
    """Compares the two-tone figures of a run at the normal step with one at half the step."""
    worst = 0.0
    for corner in arguments.corners:
        normal = read_figures(Path(arguments.normal) / corner / "command.log")
        fine = read_figures(Path(arguments.fine) / corner / "command.log")
        for name in ("code", "iip3_dbm", "iip3_delta_db"):
            if name not in normal or name not in fine:
                raise tones.MeasureError(f"{corner}: {name} is missing from a log")
        if normal["code"] != fine["code"]:
            raise tones.MeasureError(f"{corner}: the runs chose codes {normal['code']:g} and {fine['code']:g}")
        for name in ("iip3_dbm", "iip3_delta_db"):
            difference = fine[name] - normal[name]
            worst = max(worst, abs(difference))
            print(f"{corner}_{name}_normal = {normal[name]:.4f}")
            print(f"{corner}_{name}_fine = {fine[name]:.4f}")
            print(f"{corner}_{name}_difference = {difference:+.4f}")
    print(f"step_difference_db = {worst:.4f}")
    if worst > arguments.limit_db:
        raise tones.MeasureError(f"the half-step runs move a figure by {worst:.3f} dB, more than {arguments.limit_db:g} dB")


def two_tone_window(parser):
    parser.add_argument("--start", type=float, default=0.6e-6)
    parser.add_argument("--stop", type=float, default=1.0e-6)
    parser.add_argument("--input-dbm", type=float, default=-20.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.post")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("conv")
    one.add_argument("--file", default="conv.txt")
    one.add_argument("--start", type=float, default=0.2e-6)
    one.add_argument("--stop", type=float, default=0.6e-6)
    one.set_defaults(action=conv)

    one = commands.add_parser("lofeed")
    one.add_argument("--file", default="lofeed.txt")
    one.add_argument("--start", type=float, default=0.15e-6)
    one.add_argument("--stop", type=float, default=0.25e-6)
    one.add_argument("--load", type=float, default=10e3)
    one.add_argument("--lo-dbm", type=float, default=0.0)
    one.set_defaults(action=lofeed)

    one = commands.add_parser("wake")
    one.add_argument("--file", default="wake.txt")
    one.add_argument("--reference", default="steady.txt")
    one.add_argument("--release", type=float, default=0.2e-6)
    one.add_argument("--vbaux-tolerance", type=float, default=2e-3)
    one.set_defaults(action=wake)

    one = commands.add_parser("twotone")
    one.add_argument("file")
    one.add_argument("--name", required=True)
    two_tone_window(one)
    one.set_defaults(action=twotone)

    one = commands.add_parser("commonmode")
    one.add_argument("file")
    one.add_argument("--name", required=True)
    two_tone_window(one)
    one.set_defaults(action=commonmode)

    one = commands.add_parser("levels")
    one.add_argument("file")
    one.add_argument("--name", required=True)
    two_tone_window(one)
    one.set_defaults(action=levels)

    one = commands.add_parser("search")
    one.add_argument("files", nargs="*")
    one.add_argument("--amplitude", type=float, required=True)
    one.add_argument("--off", help="sweep with the auxiliary pair off, printed for comparison")
    one.set_defaults(action=search)

    one = commands.add_parser("im3vector")
    one.add_argument("--off", required=True, help="two-tone run, aux pair off")
    one.add_argument("--on", required=True, help="two-tone run, aux pair on")
    one.add_argument("--sweep-off", help="static sweep, aux pair off, for the split against the static term")
    one.add_argument("--sweep-on", help="sweep of the code that the on run used")
    level = one.add_mutually_exclusive_group()
    level.add_argument("--amplitude", type=float)
    level.add_argument("--search-log", help="the trim search's log, whose pin_code4 sets the amplitude")
    two_tone_window(one)
    one.set_defaults(action=im3vector)

    one = commands.add_parser("srcnode")
    one.add_argument("--main", required=True, help="main pair alone: time and drain current difference")
    one.add_argument("--linear", required=True, help="two-tone run with the main pair linear: IF and VBAUX")
    one.add_argument("--nodes", required=True, help="the same run's SP - SN, gate and OP - ON differences")
    two_tone_window(one)
    one.set_defaults(action=srcnode)

    one = commands.add_parser("fit")
    one.add_argument("files", nargs="*", help="sweeps sweep_code_N.txt")
    one.add_argument("--sweep-off")
    one.add_argument("--off", required=True, help="two-tone run at 27 C and 1.8 V, aux pair off")
    one.add_argument("--on", action="append", required=True,
                     help="two-tone run at 27 C and 1.8 V, aux pair on at the --code in the same place; once or twice")
    one.add_argument("--code", type=int, action="append", required=True)
    one.add_argument("--amplitude", type=float)
    two_tone_window(one)
    one.set_defaults(action=fit)

    one = commands.add_parser("null")
    one.add_argument("files", nargs="+", help="sweeps sweep_code_N.txt")
    one.add_argument("--amplitude", type=float, required=True)
    one.add_argument("--name", default="static")
    one.set_defaults(action=null)

    one = commands.add_parser("spread")
    one.add_argument("folder", help="a ds run's folder with one subfolder a sample")
    one.add_argument("--nominal", help="command.log of the nominal run")
    one.add_argument("--least-delta-db", type=float, default=6.0)
    one.set_defaults(action=spread)

    one = commands.add_parser("agree")
    one.add_argument("normal")
    one.add_argument("fine")
    one.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    one.add_argument("--limit-db", type=float, default=0.5)
    one.set_defaults(action=agree)

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except tones.MeasureError as error:
        print(f"meas.post {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
