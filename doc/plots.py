"""Draws the datasheet's plots (doc/plot_*.png) from the recorded runs under build/; needs matplotlib."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)


def table(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run its make target first")
    with path.open(newline="") as stream:
        return list(csv.DictReader(stream))


def numbers(rows, column):
    return np.array([float(row[column]) if row.get(column) not in (None, "") else np.nan for row in rows])


def save(figure, name):
    figure.tight_layout()
    figure.savefig(f"doc/plot_{name}.png", dpi=100)
    plt.close(figure)
    print(f"doc/plot_{name}.png")


# Conversion gain against temperature and supply

def gain():
    rows = table("build/sweep-gain/gain.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, sweep, column, label in ((left, "temp", "temp_c", "Temperature, C"), (right, "vdd", "vdd_v", "VDD, V")):
        chosen = [row for row in rows if row["sweep"] == sweep]
        axis.plot(numbers(chosen, column), numbers(chosen, "gain_db"), "o-", label="DSEN high")
        axis.plot(numbers(chosen, column), numbers(chosen, "gain_dsen_low_db"), "s--", label="DSEN low")
        axis.axhline(8, color="grey", linewidth=0.8)
        axis.set_xlabel(label)
        axis.grid(alpha=0.3)
    left.set_ylabel("Conversion gain, dB")
    left.legend()
    save(figure, "gain")


# IIP3 improvement against trim code

def codes():
    transistors = table("build/sweep-codes/codes.csv")
    model = table("build/model-sweeps/codes.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        colour = COLOURS[corner]
        for axis, name in ((left, "iip3_dbm"), (right, "delta_db")):
            axis.plot(numbers(model, "code"), numbers(model, f"{corner}_{name}"), "-", color=colour, label=f"{corner} model")
            points = numbers(transistors, f"{corner}_{name}")
            if np.isfinite(points).any():
                axis.plot(numbers(transistors, "code"), points, "o", color=colour, label=f"{corner} transistors")
    left.set_ylabel("IIP3, dBm")
    right.set_ylabel("Improvement, dB")
    for axis in (left, right):
        axis.set_xlabel("Trim code")
        axis.grid(alpha=0.3)
    right.legend(fontsize=7)
    save(figure, "codes")


# Fundamental and IM3 against input power at tt

def power():
    transistors = table("build/sweep-power/power.csv")
    model = table("build/model-sweeps/power.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for state, style in (("off", "--"), ("on", "-")):
        chosen = [row for row in model if row["state"] == state]
        axis.plot(numbers(chosen, "level_dbm"), numbers(chosen, "tone_low_dbv"), "k" + style, label=f"fundamental, aux {state}, model")
        axis.plot(numbers(chosen, "level_dbm"), numbers(chosen, "im3_low_dbv"), style, color="tab:red", label=f"IM3, aux {state}, model")
        chosen = [row for row in transistors if row["dsen"] == ("1" if state == "on" else "0")]
        marker = "o" if state == "on" else "s"
        axis.plot(numbers(chosen, "input_dbm"), numbers(chosen, "tone_low_dbv"), marker, color="k", fillstyle="none")
        axis.plot(numbers(chosen, "input_dbm"), numbers(chosen, "im3_low_dbv"), marker, color="tab:red", fillstyle="none",
                  label=f"aux {state}, transistors")
    axis.set_xlabel("Input power per tone, dBm")
    axis.set_ylabel("IF level, dBV")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "power")


# Wake-up from power-down at tt

def wake():
    path = Path("build/signoff/budlin.sim.wake/spec/wake/tt/wake.txt")
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run signoff sim signoff/budlin.toml wake --corner tt")
    data = np.loadtxt(path)
    time, current, output = data[:, 0] * 1e6, data[:, 1] * 1e3, data[:, 2] * 1e3
    # The sense source's sign follows its orientation in the bench
    current = current * np.sign(np.mean(current))
    # Mean over one IF period, as the wake figure reads it, so the LO ripple drops out
    width = max(1, int(round(0.1 / (time[1] - time[0]))))
    mean = np.convolve(current, np.ones(width) / width, mode="valid")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(time[width - 1:], mean, linewidth=0.8)
    top.set_ylabel("Supply, mA\n(100 ns mean)")
    bottom.plot(time, output, linewidth=0.4)
    bottom.set_ylabel("IF, mV")
    bottom.set_xlabel("Time, us")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, "wake")


def main(names):
    plots = {"gain": gain, "codes": codes, "power": power, "wake": wake}
    failed = 0
    for name in names or plots:
        try:
            plots[name]()
        except (FileNotFoundError, KeyError, ValueError) as error:
            print(f"plot {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
