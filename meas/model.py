"""Fits the Budlin Verilog-A model to the block runs of one corner and reads the model's own records."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from meas import post, tones

LO = 1.0e9
RF = 1.01e9
IF = 10e6
IF_LOAD = 10e3
IF_CAP = 1e-12
CARD = ("rterm", "dmain", "phmain", "daux", "phaux", "gm1", "gm2", "gm3", "gm4", "gm5",
        "ga1", "ga2", "ga3", "ga4", "ga5", "alo", "vknee", "tau", "aaux", "tauaux", "rload", "cload",
        "afollow", "rfollow", "isupply")


def figure(figures, name):
    if name not in figures:
        raise tones.MeasureError(f"the block log has no {name}")
    return figures[name]


def phasor(figures, name):
    return complex(figure(figures, f"{name}_re"), figure(figures, f"{name}_im"))


# Transconductance

def side_current(path):
    """Current of one side against its pin voltage, from a sweep of both sides.

    The columns are x, the P-side current and the N-side current, with x the
    differential pin drive. The N side is read at -x, so the two sides average
    to the P side's curve."""
    data = tones.read_columns(path, 3)
    drive, positive, negative = data[:, 0], data[:, 1], data[:, 2]
    if not np.allclose(drive, -drive[::-1], atol=1e-9):
        raise tones.MeasureError(f"{path}: the sweep is not symmetric about zero")
    return drive / 2, (positive + negative[::-1]) / 2


def polynomial(voltage, current, divider, span):
    """g1..g5 per gate volt, from a fit against the pin voltage and the path's divider."""
    if divider <= 0:
        raise tones.MeasureError("a path with no divider has no gate voltage")
    coefficients = tones.g_coefficients(voltage, current, 0.0, span)
    return [value / divider ** order for order, value in enumerate(coefficients, 1)]


# Commutation

def harmonic(ratio, points=4096):
    """Fundamental of tanh(ratio sin theta), which is 4/pi for a hard switch."""
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    return float(2 * np.mean(np.tanh(ratio * np.sin(theta)) * np.sin(theta)))


def knee_ratio(fundamental, largest=10.0):
    """The drive over knee ratio whose tanh switch has the given fundamental.

    The ratio stops at 10, 0.04 dB short of a hard switch, because a sharper
    edge falls between the 5 ps steps and raises the two-tone floor."""
    if not 0 < fundamental:
        raise tones.MeasureError(f"a commutation fundamental of {fundamental:g} is not a switch")
    if fundamental >= harmonic(largest):
        return largest
    low, high = 1e-3, largest
    for _ in range(100):
        middle = math.sqrt(low * high)
        if harmonic(middle) < fundamental:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def pole_tau(ratio, frequency=RF):
    """Time constant of the one-pole loss that leaves the given magnitude at frequency."""
    if ratio <= 0:
        raise tones.MeasureError("the converted tone is missing")
    if ratio >= 1:
        return 0.0
    return math.sqrt(1 / ratio ** 2 - 1) / (2 * math.pi * frequency)


def aux_path(relative, tau, frequency=RF):
    """Amplitude and pole of the aux quad's path from its conversion against the main path's.

    relative is the aux path's conversion over the main path's, each per unit
    of its static current at the carrier. The model gives the ratio
    aaux (1 + j w tau) / (1 + j w tauaux), so both follow in closed form. A
    pole only lags, so the aux path's own phase must lie within 0 to -90
    degrees."""
    if abs(relative) == 0:
        raise tones.MeasureError("the aux path converts nothing")
    scaled = (1 + 2j * math.pi * frequency * tau) / relative
    phase = -tones.degrees(scaled)
    if not -90 < phase <= 0:
        raise tones.MeasureError(f"the aux path needs {phase:.1f} degrees at the carrier, "
                                 "outside the 0 to -90 that a pole gives")
    return 1 / scaled.real, scaled.imag / scaled.real / (2 * math.pi * frequency)


def step_path(main, aux, relative):
    """Factor on the aux step when the aux current takes a path of its own.

    The trim fit reads the aux step against the fundamentals, which take both
    paths, while the model's step takes the aux path alone. main and aux are
    each path's linear current per pin volt at the carrier, and relative is the
    aux path's conversion over the main path's. With one path for both the
    factor is 1."""
    if abs(relative) == 0 or abs(main + aux) == 0:
        raise tones.MeasureError("a path with no transfer carries no step")
    return (main + aux * relative) / ((main + aux) * relative)


# Back end

def load(impedance, frequency=IF):
    """R and C in parallel from one side's impedance."""
    admittance = 1 / impedance
    if admittance.real <= 0:
        raise tones.MeasureError(f"the load impedance {impedance:.4g} has no positive resistance")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def follower(gain_first, gain_second, load_first, load_second):
    """Open-circuit gain and differential output resistance of the followers from two loads.

    With gain G = A Z / (Z + R), 1/G is linear in 1/Z."""
    slope = (1 / gain_first - 1 / gain_second) / (1 / load_first - 1 / load_second)
    inverse = 1 / gain_first - slope / load_first
    if abs(inverse) == 0:
        raise tones.MeasureError("the follower gains give no open-circuit gain")
    gain = 1 / inverse
    return gain, slope * gain


def if_load(resistance, frequency=IF, capacitance=IF_CAP):
    return 1 / (1 / resistance + 2j * math.pi * frequency * capacitance)


# Fit of one corner

def fit(arguments):
    figures = post.read_figures(arguments.log)
    folder = Path(arguments.log).parent
    card = {}

    # terminations and dividers
    pin = figure(figures, f"pin_code{arguments.code}")
    if not 0 < pin < 1:
        raise tones.MeasureError(f"the pins take {pin:g} of the source, not a termination")
    card["rterm"] = 50 * pin / (1 - pin)
    main = phasor(figures, f"main_code{arguments.code}")
    aux = phasor(figures, f"aux_code{arguments.code}")
    card["dmain"], card["phmain"] = abs(main), tones.degrees(main)
    card["daux"], card["phaux"] = abs(aux), tones.degrees(aux)

    # transconductance of each path
    voltage, off = side_current(folder / "static_off.txt")
    voltage_code, on = side_current(folder / f"static_code_{arguments.code}.txt")
    if not np.allclose(voltage, voltage_code):
        raise tones.MeasureError("the sweeps with the aux pair off and on differ in drive")
    span = float(np.max(np.abs(voltage)))
    for order, value in enumerate(polynomial(voltage, off, abs(main), span), 1):
        card[f"gm{order}"] = value
    for order, value in enumerate(polynomial(voltage, on - off, abs(aux), span), 1):
        card[f"ga{order}"] = value

    # held transients, the main path alone and then both paths
    runs = []
    for record in (arguments.transient, arguments.transient_aux):
        data = tones.read_columns(record, 5)
        columns = {}
        for index, name in enumerate(("quad", "lo", "rf", "current"), 1):
            columns[name], rate = tones.uniform_window(data[:, 0], data[:, index], arguments.start, arguments.stop)
        run = {"quad": tones.amplitude(columns["quad"], rate, LO), "lo": tones.amplitude(columns["lo"], rate, LO),
               "rf": tones.goertzel(columns["rf"], rate, RF),
               "switched": tones.amplitude(columns["current"], rate, LO),
               "converted": tones.goertzel(columns["current"], rate, IF)}
        if run["lo"] <= 0 or abs(run["rf"]) <= 0:
            raise tones.MeasureError(f"{record} carries no LO or no RF at the pins")
        runs.append(run)
    main_run, both_run = runs

    # commutation of the main quad, from its gate offset
    offset = figure(figures, "offset_current") - figure(figures, "zero_current")
    if abs(offset) < 1e-9:
        raise tones.MeasureError("the gate offset moved no current between the sides")
    fundamental = main_run["switched"] / abs(offset)
    ratio = knee_ratio(fundamental)
    card["alo"] = both_run["quad"] / both_run["lo"]
    card["vknee"] = both_run["quad"] / ratio

    # SP/SN pole: what the main pair's static transconductance and the switch leave unexplained
    held = arguments.transient_code
    _, held_on = side_current(folder / f"static_code_{held}.txt")
    held_main = phasor(figures, f"main_code{held}")
    held_aux = phasor(figures, f"aux_code{held}")
    main_off = phasor(figures, "main_off")
    main_gate = polynomial(voltage, off, abs(held_main), span)[0]
    aux_gate = polynomial(voltage, held_on - off, abs(held_aux), span)[0]
    loss = abs(main_run["converted"]) / (main_gate * abs(main_off * main_run["rf"]) * harmonic(ratio) / 2)
    card["tau"] = pole_tau(loss)

    # aux path against the main path in the second run, whose main share is
    # the first run's conversion moved to the second's pins and divider
    main_share = main_run["converted"] * both_run["rf"] / main_run["rf"] * held_main / main_off
    relative = (both_run["converted"] / main_share - 1) * (main_gate * held_main) / (aux_gate * held_aux)
    card["aaux"], card["tauaux"] = aux_path(relative, card["tau"])

    # loads under the LO, from a sine current into OP and out of ON
    data = tones.read_columns(arguments.backend, 3)
    swing, rate = tones.uniform_window(data[:, 0], data[:, 1], arguments.start, arguments.stop)
    impedance = tones.goertzel(swing, rate, IF) / (2 * arguments.load_current * -1j)
    card["rload"], card["cload"] = load(impedance)

    # followers
    gain, resistance = follower(phasor(figures, "follow_first"), phasor(figures, "follow_second"),
                                if_load(figure(figures, "if_first")), if_load(figure(figures, "if_second")))
    card["afollow"] = abs(gain)
    card["rfollow"] = max(resistance.real / 2, 1.0)
    card["isupply"] = max(arguments.power_mw * 1e-3 / arguments.vdd - 50e-6, 0.0) if arguments.power_mw else 0.0

    Path(arguments.card).write_text(" ".join(f"{name}={card[name]:.8g}" for name in CARD) + "\n")
    for name in CARD:
        print(f"{name} = {card[name]:.6g}")
    print(f"quad_lo_v = {both_run['quad']:.5f}")
    print(f"main_quad_lo_v = {main_run['quad']:.5f}")
    print(f"commutation = {fundamental:.5f}")
    print(f"pole_loss_db = {tones.db(loss):.4f}")
    print(f"aux_path_db = {tones.db(abs(relative)):.4f}")
    print(f"aux_path_deg = {tones.degrees(relative):.3f}")
    factor = step_path(card["gm1"] * main, card["ga1"] * aux, relative)
    print(f"step_path_ratio = {abs(factor):.5f}")
    print(f"step_path_deg = {tones.degrees(factor):.3f}")
    # A cubic that alone gives -50 dBc at the two-tone drive, to probe the remainder's phase
    amplitude = arguments.amplitude / 2
    single = abs(card["gm1"] * main + card["ga1"] * aux)
    print(f"b3_probe = {10 ** (-50 / 20) * single / (0.75 * amplitude ** 2):.6g}")


# Remainder B

def record_im3(path, start, stop):
    data = tones.read_columns(path, 2)
    output, rate = tones.uniform_window(data[:, 0], data[:, 1], start, stop)
    return tones.im3_phasors(output, rate, post.TONES, post.PRODUCTS)


def remainder(arguments):
    """Sets b3 and psi so that the model with the aux pair off gives the transistors' IM3.

    The model's IM3 moves linearly with b3 and turns with psi, so a run at
    b3 = 0 and one at the probe b3 with psi = 0 give the factor to apply."""
    target = post.twotone_im3(arguments.transistor, argparse.Namespace(
        start=arguments.transistor_start, stop=arguments.transistor_stop, input_dbm=-20.0))
    bare = record_im3(arguments.bare, arguments.start, arguments.stop)
    probed = record_im3(arguments.probed, arguments.start, arguments.stop)
    factors = []
    for side in range(2):
        step = probed[side] - bare[side]
        if abs(step) == 0:
            raise tones.MeasureError("the probe cubic moved no IM3")
        factors.append((target[side] - bare[side]) / step)
    factor = sum(factors) / 2
    print(f"b3 = {arguments.probe * abs(factor):.6g}")
    print(f"psi = {tones.degrees(factor):.4f}")
    for side, name in enumerate(post.SIDES):
        print(f"remainder_{name}_dbc = {post.dbc(target[side] - bare[side]):.3f}")
        print(f"remainder_{name}_deg = {tones.degrees(target[side] - bare[side]):.2f}")


def stepfix(arguments):
    """Trues kaux and chi so that the model's aux step matches the one that the trim fit predicts.

    The fit gives the step at the chosen code as m and theta against the
    aux-off vector. The model's step moves linearly with kaux and turns with
    chi, so one model run with the first card gives the factor to apply. The
    target is the fit's prediction from its own codes, never the corner's run
    at the chosen code, which the model is held against."""
    figures = post.read_figures(arguments.fit)
    if figures.get("fit_code") != arguments.code:
        raise tones.MeasureError(f"{arguments.fit} predicts the step at code {figures.get('fit_code')}, "
                                 f"not at code {arguments.code:g}")
    off = record_im3(arguments.off, arguments.start, arguments.stop)
    on = record_im3(arguments.on, arguments.start, arguments.stop)
    factors = []
    for side, name in enumerate(post.SIDES):
        keys = (f"fit_m_{name}", f"fit_theta_{name}_deg")
        if any(key not in figures for key in keys):
            raise tones.MeasureError(f"{arguments.fit} gives no {' or '.join(keys)}")
        step = on[side] - off[side]
        if abs(step) == 0:
            raise tones.MeasureError("the model's aux pair moved no IM3")
        theta, size, _ = post.aligned(off[side], step)
        print(f"model_step_m_{name} = {size:.4f}")
        print(f"model_step_theta_{name}_deg = {theta:.2f}")
        target = figures[keys[0]] * np.exp(1j * np.radians(figures[keys[1]]))
        factors.append(target / (size * np.exp(1j * np.radians(theta))))
    factor = sum(factors) / 2
    print(f"kaux = {arguments.kaux * abs(factor):.6g}")
    print(f"chi = {arguments.chi + tones.degrees(factor):.4f}")


def read_twotone(arguments):
    """Tones and products of a model two-tone record over the window, after the two-tone checks."""
    data = tones.read_columns(arguments.file, 2)
    output, rate = tones.uniform_window(data[:, 0], data[:, 1], arguments.start, arguments.stop)
    return tones.two_tone(output, rate, post.TONES, post.PRODUCTS, arguments.input_dbm, post.GRID)


def twotone(arguments):
    result = read_twotone(arguments)
    print(f"{arguments.name}_iip3_dbm = {result['iip3_dbm']:.4f}")
    print(f"{arguments.name}_floor_margin_db = {result['floor_margin_db']:.2f}")


def levels(arguments):
    """Tones and IM3 products of a model two-tone run, in dBV, with the IIP3 at the given input level."""
    result = read_twotone(arguments)
    name = arguments.name
    ratios = []
    for side, tone, product in zip(post.SIDES, result["tones"], result["im3"]):
        ratios.append(tones.db(product / tone))
        print(f"{name}_tone_{side}_dbv = {post.dbv(tone):.3f}")
        print(f"{name}_im3_{side}_dbv = {post.dbv(product):.3f}")
    print(f"{name}_im3_dbc = {max(ratios):.3f}")
    print(f"{name}_iip3_dbm = {result['iip3_dbm']:.4f}")
    print(f"{name}_floor_margin_db = {result['floor_margin_db']:.2f}")


def tables(arguments):
    """CSV tables of the model's long sweeps from the model bench's logs, one folder per corner."""
    folder = Path(arguments.folder)
    corners = arguments.corners.split(",")
    figures = {}
    for corner in corners:
        log = folder / corner / "command.log"
        if not log.exists():
            raise tones.MeasureError(f"no {log}")
        figures[corner] = post.read_figures(log)
    rows = []
    for code in range(8):
        row = {"code": str(code)}
        for corner in corners:
            for name, key in (("iip3_dbm", f"model_iip3_dbm_code{code}"), ("delta_db", f"model_delta_db_code{code}")):
                if key not in figures[corner]:
                    raise tones.MeasureError(f"{folder / corner / 'command.log'} gives no {key}")
                row[f"{corner}_{name}"] = f"{figures[corner][key]:.4f}"
        rows.append(row)
    write_csv(folder / "codes.csv", rows)

    levels = figures[arguments.power_corner]
    columns = ("tone_low_dbv", "tone_high_dbv", "im3_low_dbv", "im3_high_dbv", "im3_dbc", "iip3_dbm")
    rows = []
    for key in sorted((key for key in levels if key.endswith("_input_dbm")), key=lambda key: levels[key]):
        name = key[: -len("_input_dbm")]
        state = name.split("_")[1]
        row = {"state": state, "level_dbm": f"{levels[key]:g}"}
        for column in columns:
            if f"{name}_{column}" not in levels:
                raise tones.MeasureError(f"{arguments.power_corner}: no {name}_{column}")
            row[column] = f"{levels[f'{name}_{column}']:.4f}"
        rows.append(row)
    if not rows:
        raise tones.MeasureError(f"{arguments.power_corner}: no input-level runs")
    write_csv(folder / "power.csv", sorted(rows, key=lambda row: (row["state"], float(row["level_dbm"]))))


def stepscale(arguments):
    """The model's own static aux step against the trim search's, at one code.

    The fit measures the aux pair's two-tone step against the static step of
    the whole transfer at the IF output, while the model applies it to the
    static step of the current into the quad sources with the outputs held.
    The two differ (by about 1.5 at tt), so the model's kaux is the fitted
    ratio over this one."""
    search_off = post.sweep_im3(arguments.sweep_off, arguments.amplitude)
    search_code = post.sweep_im3(arguments.sweep_code, arguments.amplitude)
    voltage, off = side_current(arguments.static_off)
    voltage_code, on = side_current(arguments.static_code)
    if not np.allclose(voltage, voltage_code):
        raise tones.MeasureError("the held sweeps with the aux pair off and on differ in drive")
    # Each side is driven with half the differential pin amplitude.
    held_off = tones.transfer_im3_phasors(voltage, off, 0.0, arguments.amplitude / 2)
    held_code = tones.transfer_im3_phasors(voltage, on, 0.0, arguments.amplitude / 2)
    ratios = []
    for index in range(2):
        search = search_code[index] - search_off[index]
        held = held_code[index] - held_off[index]
        if abs(search) == 0:
            raise tones.MeasureError("the trim search's sweeps give no aux step")
        ratios.append(held / search)
    ratio = sum(ratios) / 2
    print(f"static_ratio = {abs(ratio):.4f}")
    print(f"static_ratio_deg = {tones.degrees(ratio):.2f}")


def write_csv(path, rows):
    lines = [",".join(rows[0])] + [",".join(row.values()) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"{path}: {len(rows)} rows")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.model")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("fit")
    one.add_argument("--log", required=True, help="log of the static deck, beside its sweeps")
    one.add_argument("--transient", required=True, help="held-output transient of the main path alone")
    one.add_argument("--transient-aux", required=True, help="held-output transient of both paths")
    one.add_argument("--code", type=int, required=True)
    one.add_argument("--backend", required=True, help="record of the back end under the LO")
    one.add_argument("--load-current", type=float, required=True, help="peak of the sine current injected at OP")
    one.add_argument("--transient-code", type=int, default=4, help="code of the held-output transient")
    one.add_argument("--card", required=True, help="file for the .model parameters")
    one.add_argument("--amplitude", type=float, required=True, help="differential pin amplitude per tone")
    one.add_argument("--power-mw", type=float)
    one.add_argument("--vdd", type=float, default=1.8)
    one.add_argument("--start", type=float, default=0.2e-6)
    one.add_argument("--stop", type=float, default=0.4e-6)
    one.set_defaults(action=fit)

    one = commands.add_parser("remainder")
    one.add_argument("--transistor", required=True, help="two-tone run of the transistors, aux pair off")
    one.add_argument("--bare", required=True, help="model two-tone record with b3 = 0")
    one.add_argument("--probed", required=True, help="model two-tone record with the probe b3 and psi = 0")
    one.add_argument("--probe", type=float, required=True)
    one.add_argument("--start", type=float, default=0.1e-6)
    one.add_argument("--stop", type=float, default=0.5e-6)
    one.add_argument("--transistor-start", type=float, default=0.6e-6)
    one.add_argument("--transistor-stop", type=float, default=1.0e-6)
    one.set_defaults(action=remainder)

    one = commands.add_parser("stepfix")
    one.add_argument("--fit", required=True, help="log of the trim fit, with fit_m_* and fit_theta_*_deg at the chosen code")
    one.add_argument("--code", type=float, required=True, help="the chosen code, which the fit must have chosen")
    one.add_argument("--off", required=True, help="model two-tone record, aux pair off")
    one.add_argument("--on", required=True, help="model two-tone record, aux pair on with the first step card")
    one.add_argument("--kaux", type=float, required=True)
    one.add_argument("--chi", type=float, required=True)
    one.add_argument("--start", type=float, default=0.1e-6)
    one.add_argument("--stop", type=float, default=0.5e-6)
    one.set_defaults(action=stepfix)

    one = commands.add_parser("twotone")
    one.add_argument("file")
    one.add_argument("--name", required=True)
    one.add_argument("--start", type=float, default=0.1e-6)
    one.add_argument("--stop", type=float, default=0.5e-6)
    one.add_argument("--input-dbm", type=float, default=-20.0)
    one.set_defaults(action=twotone)

    one = commands.add_parser("levels")
    one.add_argument("file")
    one.add_argument("--name", required=True)
    one.add_argument("--start", type=float, default=0.1e-6)
    one.add_argument("--stop", type=float, default=0.5e-6)
    one.add_argument("--input-dbm", type=float, required=True)
    one.set_defaults(action=levels)

    one = commands.add_parser("stepscale")
    one.add_argument("--sweep-off", required=True, help="trim search sweep, aux pair off")
    one.add_argument("--sweep-code", required=True, help="trim search sweep at the code")
    one.add_argument("--static-off", required=True, help="the model bench's held sweep, aux pair off")
    one.add_argument("--static-code", required=True, help="the model bench's held sweep at the code")
    one.add_argument("--amplitude", type=float, required=True, help="differential pin amplitude per tone")
    one.set_defaults(action=stepscale)

    one = commands.add_parser("tables")
    one.add_argument("folder", help="copy of the model bench's run, a folder per corner")
    one.add_argument("--corners", default="tt,ss_cold,ff_hot")
    one.add_argument("--power-corner", default="tt")
    one.set_defaults(action=tables)

    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except tones.MeasureError as error:
        print(f"meas.model {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
