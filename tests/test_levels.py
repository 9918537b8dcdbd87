import math
from pathlib import Path

import numpy as np
import pytest

from meas import post

CASES = Path(__file__).parent / "cases"


def rms_dbv(peak):
    return 20 * math.log10(peak / math.sqrt(2))


def write_record(path, tone_low=0.08, tone_high=0.1, im3_low=8e-5, im3_high=2e-4, step_db=0.0, vbaux_slope=0.0):
    """A two-tone IF record from 0.5 to 1.0 us with planted peak amplitudes, as ngspice writes it.

    step_db raises the 10 MHz tone from 0.8 us on, and vbaux_slope (V/s) ramps VBAUX."""
    rate = 20e9
    time = 0.5e-6 + np.arange(int(0.5e-6 * rate)) / rate
    low = tone_low * np.where(time >= 0.8e-6, 10 ** (step_db / 20), 1.0)
    output = (low * np.cos(2 * math.pi * 10e6 * time + 0.3) + tone_high * np.cos(2 * math.pi * 15e6 * time - 1.1)
              + im3_low * np.cos(2 * math.pi * 5e6 * time + 2.0) + im3_high * np.cos(2 * math.pi * 20e6 * time - 0.4)
              + 0.02 * np.cos(2 * math.pi * 1e9 * time))
    vbaux = 0.45 + vbaux_slope * (time - 0.5e-6)
    np.savetxt(path, np.column_stack([time, output, vbaux]))
    return str(path)


def figures(text):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in text.splitlines())}


def levels(path, input_dbm, name="on_m20"):
    return ["levels", path, "--name", name, "--input-dbm", str(input_dbm)]


def test_levels_reads_the_planted_tones_and_products(tmp_path, capsys):
    record = write_record(tmp_path / "on.txt")
    assert post.main(levels(record, -20)) == 0
    read = figures(capsys.readouterr().out)
    assert read["on_m20_input_dbm"] == -20
    assert read["on_m20_tone_low_dbv"] == pytest.approx(rms_dbv(0.08), abs=0.005)
    assert read["on_m20_tone_high_dbv"] == pytest.approx(rms_dbv(0.1), abs=0.005)
    assert read["on_m20_im3_low_dbv"] == pytest.approx(rms_dbv(8e-5), abs=0.005)
    assert read["on_m20_im3_high_dbv"] == pytest.approx(rms_dbv(2e-4), abs=0.005)
    assert read["on_m20_im3_low_dbc"] == pytest.approx(-60.0, abs=0.005)
    assert read["on_m20_im3_high_dbc"] == pytest.approx(20 * math.log10(2e-4 / 0.1), abs=0.005)


def test_levels_takes_the_worse_side(tmp_path, capsys):
    record = write_record(tmp_path / "on.txt", im3_low=8e-6, im3_high=1e-4)
    assert post.main(levels(record, -20)) == 0
    read = figures(capsys.readouterr().out)
    assert read["on_m20_im3_dbc"] == pytest.approx(-60.0, abs=0.005)
    assert read["on_m20_iip3_dbm"] == pytest.approx(-20 + 30.0, abs=0.005)


@pytest.mark.parametrize("input_dbm", [-30, -20, -10])
def test_iip3_follows_the_given_input_level(tmp_path, capsys, input_dbm):
    record = write_record(tmp_path / "off.txt")
    assert post.main(levels(record, input_dbm, "off")) == 0
    read = figures(capsys.readouterr().out)
    assert read["off_iip3_dbm"] == pytest.approx(input_dbm - read["off_im3_dbc"] / 2, abs=1e-3)
    assert read["off_iip3_dbm"] == pytest.approx(input_dbm + 10 * math.log10(0.1 / 2e-4), abs=0.005)


def test_levels_agree_with_the_two_tone_iip3(tmp_path, capsys):
    record = write_record(tmp_path / "on.txt")
    assert post.main(["twotone", record, "--name", "on", "--input-dbm", "-10"]) == 0
    twotone = figures(capsys.readouterr().out)
    assert post.main(levels(record, -10, "on")) == 0
    assert figures(capsys.readouterr().out)["on_iip3_dbm"] == pytest.approx(twotone["on_iip3_dbm"], abs=1e-4)


# The two-tone run's own checks

def test_products_near_the_floor_fail(tmp_path, capsys):
    record = tmp_path / "on.txt"
    write_record(record)
    data = np.loadtxt(record)
    data[:, 1] += 3e-5 * np.cos(2 * math.pi * 7.5e6 * data[:, 0])
    np.savetxt(record, data)
    assert post.main(levels(str(record), -30)) == 1
    captured = capsys.readouterr()
    assert "half-grid floor" in captured.err
    assert "iip3" not in captured.out


def test_tones_that_change_between_the_halves_fail(tmp_path, capsys):
    record = write_record(tmp_path / "on.txt", step_db=0.05)
    assert post.main(levels(record, -10)) == 1
    assert "window halves" in capsys.readouterr().err


def test_drifting_vbaux_fails(tmp_path, capsys):
    # 1 kV/s moves the mean by 0.2 mV between the halves of the 0.4 us window.
    record = write_record(tmp_path / "on.txt", vbaux_slope=1e3)
    assert post.main(levels(record, -20)) == 1
    assert "VBAUX" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["missing.txt", "garbled.txt", "empty.txt", "short_row.txt"])
def test_levels_fail_on_a_bad_file(case):
    assert post.main(levels(str(CASES / case), -20)) == 1
