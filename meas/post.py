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


def twotone(arguments):
    data = tones.read_columns(run_folder(arguments.file), 3)
    output, rate = tones.uniform_window(data[:, 0], data[:, 1], arguments.start, arguments.stop)
    vbaux, _ = tones.uniform_window(data[:, 0], data[:, 2], arguments.start, arguments.stop)
    # Each half of the window is whole periods of the 5 MHz grid, so the ripple
    # that the tones put on VBAUX drops out of the means and only drift is left.
    half = len(vbaux) // 2
    drift = abs(float(np.mean(vbaux[half:]) - np.mean(vbaux[:half])))
    if drift > 0.1e-3:
        raise tones.MeasureError(f"VBAUX moves {drift * 1e3:.3f} mV between the window halves (limit 0.1 mV)")
    result = tones.two_tone(output, rate, (10e6, 15e6), (5e6, 20e6), arguments.input_dbm, GRID)
    print(f"{arguments.name}_iip3_dbm = {result['iip3_dbm']:.4f}")
    print(f"{arguments.name}_iip3_low_side_dbm = {result['iip3_sides'][0]:.4f}")
    print(f"{arguments.name}_iip3_high_side_dbm = {result['iip3_sides'][1]:.4f}")
    print(f"{arguments.name}_floor_margin_db = {result['floor_margin_db']:.2f}")
    print(f"{arguments.name}_halves_db = {result['halves_db']:.5f}")
    print(f"{arguments.name}_vbaux_drift_mv = {drift * 1e3:.4f}")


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
    one.add_argument("--start", type=float, default=0.2e-6)
    one.add_argument("--stop", type=float, default=0.4e-6)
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
    one.add_argument("--start", type=float, default=1.1e-6)
    one.add_argument("--stop", type=float, default=1.5e-6)
    one.add_argument("--input-dbm", type=float, default=-20.0)
    one.set_defaults(action=twotone)

    one = commands.add_parser("search")
    one.add_argument("files", nargs="*")
    one.add_argument("--amplitude", type=float, required=True)
    one.add_argument("--off", help="sweep with the auxiliary pair off, printed for comparison")
    one.set_defaults(action=search)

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
