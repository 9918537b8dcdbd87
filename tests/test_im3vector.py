import math
from pathlib import Path

import numpy as np
import pytest

from meas import post, tones

CASES = Path(__file__).parent / "cases"
AMPLITUDE = "0.045"


def polar(level_dbc, angle_deg):
    return 10 ** (level_dbc / 20) * np.exp(1j * math.radians(angle_deg))


def write_twotone(path, im3_low, im3_high, first=0.4, second=-1.3, lo=0.0):
    """A two-tone IF record from 0.5 to 1.0 us with planted IM3 phasors, as ngspice writes it."""
    rate = 20e9
    time = 0.5e-6 + np.arange(int(0.5e-6 * rate)) / rate
    components = [(10e6, 0.1, first - lo), (15e6, 0.13, second - lo),
                  (5e6, 0.1 * abs(im3_low), 2 * first - second - lo + np.angle(im3_low)),
                  (20e6, 0.13 * abs(im3_high), 2 * second - first - lo + np.angle(im3_high)),
                  (1e9, 0.02, 0.3), (2e9, 0.005, 1.0)]
    output = sum(level * np.cos(2 * math.pi * frequency * time + phase) for frequency, level, phase in components)
    np.savetxt(path, np.column_stack([time, output, np.full_like(time, 0.45)]))
    return str(path)


def write_sweep(path, cubic):
    voltage = np.linspace(-0.12, 0.12, 241)
    np.savetxt(path, np.column_stack([voltage, 3.0 * voltage - cubic * voltage ** 3]))
    return str(path)


def static_im3(path):
    data = tones.read_columns(path)
    return tones.transfer_im3_phasors(data[:, 0], data[:, 1], 0.0, float(AMPLITUDE))


def figures(text):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in text.splitlines())}


def angle_difference(first, second):
    return (first - second + 180) % 360 - 180


# The whole mixer's IM3 against the aux step

@pytest.fixture
def sweeps(tmp_path):
    # Aux off: the main pair's static term. Aux on: most of it cancelled.
    return write_sweep(tmp_path / "sweep_off.txt", 2.0), write_sweep(tmp_path / "sweep_code_3.txt", 0.3)


def im3vector(off, on, sweeps):
    return ["im3vector", "--off", off, "--on", on, "--sweep-off", sweeps[0], "--sweep-on", sweeps[1],
            "--amplitude", AMPLITUDE]


def test_im3vector_reads_a_planted_vector(tmp_path, capsys, sweeps):
    off = write_twotone(tmp_path / "off.txt", polar(-48.3, -133.0), polar(-50.2, 71.5))
    on = write_twotone(tmp_path / "on.txt", polar(-55.0, 10.0), polar(-56.0, -20.0))
    assert post.main(im3vector(off, on, sweeps)) == 0
    read = figures(capsys.readouterr().out)
    assert read["im3_off_low_dbc"] == pytest.approx(-48.3, abs=0.01)
    assert read["im3_off_low_deg"] == pytest.approx(-133.0, abs=0.1)
    assert read["im3_off_high_dbc"] == pytest.approx(-50.2, abs=0.01)
    assert read["im3_off_high_deg"] == pytest.approx(71.5, abs=0.1)
    assert read["im3_on_low_dbc"] == pytest.approx(-55.0, abs=0.01)


def test_im3vector_splits_off_the_remainder(tmp_path, capsys, sweeps):
    scale, remainder = 0.95 * np.exp(1j * math.radians(-7)), polar(-67.0, -133.0)
    static_off, static_on = static_im3(sweeps[0]), static_im3(sweeps[1])
    off = write_twotone(tmp_path / "off.txt", *(scale * q + remainder for q in static_off))
    on = write_twotone(tmp_path / "on.txt", *(scale * q + remainder for q in static_on))
    assert post.main(im3vector(off, on, sweeps)) == 0
    read = figures(capsys.readouterr().out)
    axis = scale * static_off[0]
    perpendicular = abs(remainder) * abs(math.sin(np.angle(remainder) - np.angle(axis)))
    for side in ("low", "high"):
        assert read[f"step_ratio_{side}"] == pytest.approx(0.95, abs=1e-3)
        assert read[f"step_angle_{side}_deg"] == pytest.approx(-7.0, abs=0.1)
        assert read[f"remainder_{side}_dbc"] == pytest.approx(-67.0, abs=0.02)
        assert read[f"remainder_{side}_deg"] == pytest.approx(-133.0, abs=0.2)
        assert read[f"remainder_off_axis_{side}_dbc"] == pytest.approx(20 * math.log10(perpendicular), abs=0.02)
        assert read[f"best_im3_drop_{side}_db"] == pytest.approx(
            read[f"im3_off_{side}_dbc"] - read[f"remainder_off_axis_{side}_dbc"], abs=2e-3)


@pytest.mark.parametrize("first, second, lo", [(0.0, 0.0, 0.0), (2.9, 1.1, 0.0), (0.4, -1.3, -2.2), (1.0, 2.0, 3.0)])
def test_im3vector_angles_ignore_tone_and_lo_phases(tmp_path, capsys, sweeps, first, second, lo):
    planted = [polar(-48.3, -133.0), polar(-50.2, 71.5)], [polar(-55.0, 10.0), polar(-56.0, -20.0)]
    assert post.main(im3vector(write_twotone(tmp_path / "off.txt", *planted[0]),
                               write_twotone(tmp_path / "on.txt", *planted[1]), sweeps)) == 0
    reference = figures(capsys.readouterr().out)
    assert post.main(im3vector(write_twotone(tmp_path / "off.txt", *planted[0], first, second, lo),
                               write_twotone(tmp_path / "on.txt", *planted[1], second, first, -lo), sweeps)) == 0
    moved = figures(capsys.readouterr().out)
    assert moved.keys() == reference.keys()
    for name, value in reference.items():
        if name.endswith("_deg"):
            assert angle_difference(moved[name], value) == pytest.approx(0, abs=0.1), name
        else:
            assert moved[name] == pytest.approx(value, abs=0.01), name


def test_swapping_the_runs_flips_the_step(tmp_path, capsys, sweeps):
    off = write_twotone(tmp_path / "off.txt", polar(-48.3, -133.0), polar(-50.2, 71.5))
    on = write_twotone(tmp_path / "on.txt", polar(-55.0, 10.0), polar(-56.0, -20.0))
    assert post.main(im3vector(off, on, sweeps)) == 0
    forward = figures(capsys.readouterr().out)
    assert post.main(im3vector(on, off, sweeps)) == 0
    backward = figures(capsys.readouterr().out)
    for side in ("low", "high"):
        assert backward[f"step_{side}_dbc"] == pytest.approx(forward[f"step_{side}_dbc"], abs=1e-3)
        assert abs(angle_difference(backward[f"step_{side}_deg"], forward[f"step_{side}_deg"])) == pytest.approx(180, abs=0.02)
        assert abs(angle_difference(backward[f"step_angle_{side}_deg"], forward[f"step_angle_{side}_deg"])) == pytest.approx(180, abs=0.02)
        assert backward[f"step_ratio_{side}"] == pytest.approx(forward[f"step_ratio_{side}"], abs=1e-4)


@pytest.mark.parametrize("broken", ["off", "on", "sweep_off", "sweep_on"])
@pytest.mark.parametrize("case", ["missing.txt", "garbled.txt", "empty.txt"])
def test_im3vector_fails_on_a_bad_file(tmp_path, sweeps, broken, case):
    paths = {"off": write_twotone(tmp_path / "off.txt", polar(-48.3, -133.0), polar(-50.2, 71.5)),
             "on": write_twotone(tmp_path / "on.txt", polar(-55.0, 10.0), polar(-56.0, -20.0)),
             "sweep_off": sweeps[0], "sweep_on": sweeps[1]}
    paths[broken] = str(CASES / case)
    assert post.main(im3vector(paths["off"], paths["on"], (paths["sweep_off"], paths["sweep_on"]))) == 1


def test_im3vector_keeps_the_floor_check(tmp_path, sweeps):
    off = write_twotone(tmp_path / "off.txt", polar(-48.3, -133.0), polar(-50.2, 71.5))
    on = tmp_path / "on.txt"
    write_twotone(on, polar(-55.0, 10.0), polar(-56.0, -20.0))
    data = np.loadtxt(on)
    data[:, 1] += 1e-4 * np.cos(2 * math.pi * 7.5e6 * data[:, 0])
    np.savetxt(on, data)
    assert post.main(im3vector(off, str(on), sweeps)) == 1


# The fit of the trim choice

def write_codes(folder, null_code):
    """Sweeps whose static IM3 crosses zero at null_code, with the aux-off sweep beside them."""
    paths = [write_sweep(folder / f"sweep_code_{code}.txt", 0.25 * (code - null_code)) for code in range(8)]
    return paths, write_sweep(folder / "sweep_off.txt", 2.0)


def plant_runs(folder, paths, sweep_off, code, scale, remainder):
    static_off = static_im3(sweep_off)
    off = write_twotone(folder / "off.txt", *(scale * q + remainder for q in static_off))
    on = write_twotone(folder / "on.txt", *(scale * q + remainder for q in static_im3(paths[code])), 1.7, 0.2, 0.9)
    return off, on


def fit(paths, sweep_off, off, on, code):
    return ["fit", *paths, "--sweep-off", sweep_off, "--off", off, "--on", on, "--code", str(code),
            "--amplitude", AMPLITUDE]


def chosen(text, name):
    return [line for line in text.splitlines() if line.startswith(name + " =")]


@pytest.mark.parametrize("null_code, measured", [(2, 0), (5, 1), (6, 4)])
def test_fit_finds_a_planted_null(tmp_path, capsys, null_code, measured):
    paths, sweep_off = write_codes(tmp_path, null_code)
    off, on = plant_runs(tmp_path, paths, sweep_off, measured, 0.93 * np.exp(1j * math.radians(8)), 0j)
    assert post.main(fit(paths, sweep_off, off, on, measured)) == 0
    text = capsys.readouterr().out
    assert chosen(text, "fit_code") == [f"fit_code = {null_code}"]
    assert figures(text)["fit_ratio_low"] == pytest.approx(0.93, abs=1e-3)
    assert figures(text)["fit_angle_high_deg"] == pytest.approx(8, abs=0.1)


def test_fit_moves_with_the_remainder(tmp_path, capsys):
    # B cancels the static term of code 5 along the g3 axis and adds a part
    # off it, so the whole mixer's null moves from code 2 to code 5.
    paths, sweep_off = write_codes(tmp_path, 2)
    scale = 0.95 * np.exp(1j * math.radians(-7))
    shift = -scale * static_im3(paths[5])[0]
    remainder = shift + 0.2 * abs(shift) * 1j * shift / abs(shift)
    off, on = plant_runs(tmp_path, paths, sweep_off, 2, scale, remainder)
    assert post.main(["search", "--amplitude", AMPLITUDE, *paths]) == 0
    assert chosen(capsys.readouterr().out, "search_code") == ["search_code = 2"]
    assert post.main(fit(paths, sweep_off, off, on, 2)) == 0
    text = capsys.readouterr().out
    assert chosen(text, "fit_code") == ["fit_code = 5"]
    read = figures(text)
    assert read["fit_im3_code5_dbc"] == pytest.approx(20 * math.log10(0.2 * abs(shift)), abs=0.05)


@pytest.mark.parametrize("broken", ["off", "on", "sweep_off", "sweep"])
def test_fit_fails_on_a_garbled_file(tmp_path, broken):
    paths, sweep_off = write_codes(tmp_path, 3)
    off, on = plant_runs(tmp_path, paths, sweep_off, 1, 0.9 + 0j, 0j)
    garbled = str(CASES / "garbled.txt")
    files = {"off": off, "on": on, "sweep_off": sweep_off}
    if broken == "sweep":
        (tmp_path / "sweep_code_4.txt").write_text((CASES / "garbled.txt").read_text())
    else:
        files[broken] = garbled
    assert post.main(fit(paths, files["sweep_off"], files["off"], files["on"], 1)) == 1


def test_fit_needs_the_sweep_of_the_measured_code(tmp_path):
    paths, sweep_off = write_codes(tmp_path, 3)
    off, on = plant_runs(tmp_path, paths, sweep_off, 1, 0.9 + 0j, 0j)
    assert post.main(fit(paths[2:], sweep_off, off, on, 1)) == 1


def test_fit_refuses_a_sweep_it_cannot_name(tmp_path):
    paths, sweep_off = write_codes(tmp_path, 3)
    off, on = plant_runs(tmp_path, paths, sweep_off, 1, 0.9 + 0j, 0j)
    renamed = tmp_path / "sweep_seven.txt"
    Path(paths[7]).rename(renamed)
    assert post.main(fit([*paths[:7], str(renamed)], sweep_off, off, on, 1)) == 1


# The fit from two aux-on codes. Each trim code raises the trim current by
# RATIO, so the planted steps grow geometrically with the code.

RATIO = 1.2 ** 0.6


def write_geometric_codes(folder, null_code):
    """Sweeps whose static aux step grows by RATIO a code and cancels the aux-off term at null_code."""
    paths = [write_sweep(folder / f"sweep_code_{code}.txt", 2.0 * (1 - RATIO ** (code - null_code))) for code in range(8)]
    return paths, write_sweep(folder / "sweep_off.txt", 2.0)


def geometric(off_vectors, null_code, turns=(1, 1)):
    """Steps that grow by RATIO a code and meet -off, turned by turns, at null_code."""
    return lambda code: [-vector * turn * RATIO ** (code - null_code) for vector, turn in zip(off_vectors, turns)]


def fit_two(paths, sweep_off, off, runs):
    arguments = ["fit", *paths, "--sweep-off", sweep_off, "--off", off, "--amplitude", AMPLITUDE]
    for code, path in runs.items():
        arguments += ["--on", path, "--code", str(code)]
    return arguments


def plant_steps(folder, off_vectors, steps, codes):
    """An aux-off run and aux-on runs at the given codes, whose steps are steps(code) per side."""
    off = write_twotone(folder / "off.txt", *off_vectors)
    runs = {code: write_twotone(folder / f"on_{code}.txt", *(base + step for base, step in zip(off_vectors, steps(code))),
                                1.7, 0.2, 0.9)
            for code in codes}
    return off, runs


@pytest.mark.parametrize("null_code, measured", [(2, (0, 3)), (5, (1, 4)), (6, (4, 1)), (0, (3, 7)), (1, (3, 7))])
def test_two_code_fit_finds_a_planted_null(tmp_path, capsys, null_code, measured):
    paths, sweep_off = write_geometric_codes(tmp_path, null_code)
    scale = 0.93 * np.exp(1j * math.radians(8))
    static_off = static_im3(sweep_off)
    off_vectors = [scale * q for q in static_off]
    off, runs = plant_steps(tmp_path, off_vectors,
                            lambda code: [scale * (q - base) for q, base in zip(static_im3(paths[code]), static_off)], measured)
    assert post.main(fit_two(paths, sweep_off, off, runs)) == 0
    text = capsys.readouterr().out
    assert chosen(text, "fit_code") == [f"fit_code = {null_code}"]
    read = figures(text)
    assert read["fit_ratio_low"] == pytest.approx(0.93, abs=1e-3)
    assert read["fit_angle_high_deg"] == pytest.approx(8, abs=0.1)
    for side in ("low", "high"):
        assert read[f"fit_theta_{side}_deg"] == pytest.approx(0, abs=0.1)


def test_two_code_fit_moves_with_the_remainder(tmp_path, capsys):
    # As in the one-code case, B moves the whole mixer's null from code 2 to code 5.
    paths, sweep_off = write_geometric_codes(tmp_path, 2)
    scale = 0.95 * np.exp(1j * math.radians(-7))
    shift = -scale * static_im3(paths[5])[0]
    remainder = shift + 0.2 * abs(shift) * 1j * shift / abs(shift)
    static_off = static_im3(sweep_off)
    off_vectors = [scale * q + remainder for q in static_off]
    off, runs = plant_steps(tmp_path, off_vectors,
                            lambda code: [scale * (q - base) for q, base in zip(static_im3(paths[code]), static_off)], (2, 6))
    assert post.main(fit_two(paths, sweep_off, off, runs)) == 0
    text = capsys.readouterr().out
    assert chosen(text, "fit_code") == ["fit_code = 5"]
    assert figures(text)["fit_im3_code5_dbc"] == pytest.approx(20 * math.log10(0.2 * abs(shift)), abs=0.05)


def test_two_code_fit_follows_the_step_past_the_static_peak(tmp_path, capsys):
    # The static IM3 stops moving after code 3, as past the aux pair's static
    # g3 peak, while the two-tone step keeps growing by the same ratio each
    # code and cancels the aux-off vector at code 6.
    paths = [write_sweep(tmp_path / f"sweep_code_{code}.txt", 0.25 * (min(code, 3) - 9)) for code in range(8)]
    sweep_off = write_sweep(tmp_path / "sweep_off.txt", 2.0)
    off_vectors = [polar(-50.0, 172.0), polar(-50.5, 174.0)]
    off, runs = plant_steps(tmp_path, off_vectors, geometric(off_vectors, 6), (2, 5))
    assert post.main(fit_two(paths, sweep_off, off, runs)) == 0
    assert chosen(capsys.readouterr().out, "fit_code") == ["fit_code = 6"]
    # The static shape scaled from the code-5 run alone stops at code 3 and
    # overshoots from there on, so it settles for the lowest flat code.
    single = {5: runs[5]}
    assert post.main(fit_two(paths, sweep_off, off, single)) == 0
    assert chosen(capsys.readouterr().out, "fit_code") != ["fit_code = 6"]


def test_two_code_fit_reads_theta_of_the_step(tmp_path, capsys):
    paths, sweep_off = write_geometric_codes(tmp_path, 3)
    off_vectors = [polar(-51.0, 171.0), polar(-51.5, 173.0)]
    turn = [np.exp(1j * math.radians(12)), np.exp(1j * math.radians(-9))]
    off, runs = plant_steps(tmp_path, off_vectors, geometric(off_vectors, 5, turn), (1, 4))
    assert post.main(fit_two(paths, sweep_off, off, runs)) == 0
    read = figures(capsys.readouterr().out)
    assert read["fit_theta_low_deg"] == pytest.approx(12, abs=0.1)
    assert read["fit_theta_high_deg"] == pytest.approx(-9, abs=0.1)
    # Code 5 comes nearest, with the step the size of the aux-off vector
    assert read["fit_m_low"] == pytest.approx(1.0, abs=1e-3)


def test_two_code_fit_without_sweeps_matches_the_swept_one(tmp_path, capsys):
    # The fixed fit codes 3 and 7 bracket a null at 5, and the static sweep
    # only adds the ratio and angle against it.
    paths, sweep_off = write_geometric_codes(tmp_path, 5)
    off_vectors = [polar(-51.0, 171.0), polar(-51.5, 173.0)]
    off, runs = plant_steps(tmp_path, off_vectors, geometric(off_vectors, 5), (3, 7))
    assert post.main(fit_two(paths, sweep_off, off, runs)) == 0
    swept = figures(capsys.readouterr().out)
    bare = ["fit", "--off", off]
    for code, path in runs.items():
        bare += ["--on", path, "--code", str(code)]
    assert post.main(bare) == 0
    text = capsys.readouterr().out
    assert chosen(text, "fit_code") == ["fit_code = 5"]
    read = figures(text)
    assert "fit_ratio_low" in swept and "fit_ratio_low" not in read
    for name, value in read.items():
        assert swept[name] == pytest.approx(value, abs=1e-6)


def test_one_code_fit_needs_the_sweeps(tmp_path):
    off, runs = plant_steps(tmp_path, [polar(-51.0, 171.0), polar(-51.5, 173.0)], lambda code: [0.001j, 0.001j], (3,))
    assert post.main(["fit", "--off", off, "--on", runs[3], "--code", "3"]) == 1
    paths, sweep_off = write_codes(tmp_path, 3)
    assert post.main(["fit", *paths, "--off", off, "--on", runs[3], "--code", "3"]) == 1


def test_two_code_fit_refuses_a_code_outside_the_dac(tmp_path):
    off, runs = plant_steps(tmp_path, [polar(-51.0, 171.0), polar(-51.5, 173.0)], lambda code: [0.001j, 0.001j], (3, 8))
    arguments = ["fit", "--off", off, "--on", runs[3], "--code", "3", "--on", runs[8], "--code", "8"]
    assert post.main(arguments) == 1


def test_two_code_fit_refuses_one_code_twice(tmp_path):
    paths, sweep_off = write_codes(tmp_path, 3)
    off, runs = plant_steps(tmp_path, [polar(-51.0, 171.0), polar(-51.5, 173.0)], lambda code: [0.001j, 0.001j], (2,))
    arguments = ["fit", *paths, "--sweep-off", sweep_off, "--off", off, "--amplitude", AMPLITUDE,
                 "--on", runs[2], "--code", "2", "--on", runs[2], "--code", "2"]
    assert post.main(arguments) == 1
    assert post.main(arguments[:-2]) == 1


# Amplitude from the trim search's log

def test_search_log_sets_the_amplitude(tmp_path, capsys, sweeps):
    off = write_twotone(tmp_path / "off.txt", polar(-48.3, -133.0), polar(-50.2, 71.5))
    on = write_twotone(tmp_path / "on.txt", polar(-55.0, 10.0), polar(-56.0, -20.0))
    assert post.main(im3vector(off, on, sweeps)) == 0
    given = figures(capsys.readouterr().out)
    log = tmp_path / "search.log"
    log.write_text(f"pin_code3 = 0.1\npin_code4 = {float(AMPLITUDE) / (2 * post.TONE_V)!r}\n")
    arguments = im3vector(off, on, sweeps)[:-2] + ["--search-log", str(log)]
    assert post.main(arguments) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(given)


def test_search_log_without_the_pin_level_fails(tmp_path, sweeps):
    off = write_twotone(tmp_path / "off.txt", polar(-48.3, -133.0), polar(-50.2, 71.5))
    log = tmp_path / "search.log"
    log.write_text("pin_code3 = 0.1\n")
    arguments = im3vector(off, off, sweeps)[:-2] + ["--search-log", str(log)]
    assert post.main(arguments) == 1
