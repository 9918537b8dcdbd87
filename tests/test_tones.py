import math
from pathlib import Path

import numpy as np
import pytest

from meas import tones

CASES = Path(__file__).parent / "cases"
RATE = 20e9
COUNT = 8000  # 400 ns at 50 ps


def record(components, count=COUNT, rate=RATE, offset=0.0):
    time = np.arange(count) / rate
    signal = np.full(count, offset)
    for frequency, level, phase in components:
        signal += level * np.cos(2 * math.pi * frequency * time + phase)
    return signal


# Goertzel

def test_goertzel_amplitude_and_phase():
    signal = record([(10e6, 0.3, 0.7), (1e9, 0.5, 0.0)], offset=1.2)
    value = tones.goertzel(signal, RATE, 10e6)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert math.atan2(value.imag, value.real) == pytest.approx(0.7, abs=1e-9)
    assert abs(tones.goertzel(signal, RATE, 0)) == pytest.approx(1.2, rel=1e-9)


def test_goertzel_sine_is_minus_ninety_degrees():
    time = np.arange(COUNT) / RATE
    value = tones.goertzel(0.01 * np.sin(2 * math.pi * 5e6 * time), RATE, 5e6)
    assert math.degrees(math.atan2(value.imag, value.real)) == pytest.approx(-90, abs=1e-6)


def test_goertzel_keeps_neighbouring_bins_apart():
    signal = record([(10e6, 1.0, 0.0), (12.5e6, 1e-4, 0.0)])
    assert tones.amplitude(signal, RATE, 12.5e6) == pytest.approx(1e-4, rel=1e-6)
    assert tones.amplitude(signal, RATE, 7.5e6) < 1e-9


def test_goertzel_refuses_off_grid_frequency():
    with pytest.raises(tones.MeasureError):
        tones.goertzel(record([(10e6, 1, 0)]), RATE, 11e6)


# IIP3

def two_tone_record(tone_level, im3_level, floor=0.0, drift=0.0):
    """Output tones at 10 and 15 MHz with IM3 at 5 and 20 MHz, optionally with a half-grid line and a growing tone."""
    signal = record([(10e6, tone_level, 0.1), (15e6, tone_level, 0.4), (5e6, im3_level, 1.0), (20e6, im3_level, 2.0),
                     (1e9, 0.2, 0.0), (7.5e6, floor, 0.3)])
    if drift:
        time = np.arange(COUNT) / RATE
        signal += drift * time / time[-1] * np.cos(2 * math.pi * 10e6 * time)
    return signal


def test_iip3_from_known_products():
    # Tone 0.1 V and IM3 1 mV: 40 dB apart, so IIP3 is 20 dB above the -20 dBm input.
    result = tones.two_tone(two_tone_record(0.1, 1e-3), RATE, (10e6, 15e6), (5e6, 20e6), -20, 5e6)
    assert result["iip3_dbm"] == pytest.approx(0.0, abs=1e-6)


def test_iip3_is_not_off_by_a_factor_of_two():
    result = tones.two_tone(two_tone_record(0.1, 2e-3), RATE, (10e6, 15e6), (5e6, 20e6), -20, 5e6)
    assert result["iip3_dbm"] == pytest.approx(-3.0103, abs=1e-3)


@pytest.mark.parametrize("lower, upper", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_iip3_takes_the_worse_side_in_either_order(lower, upper):
    signal = record([(10e6, 0.1, 0), (15e6, 0.1, 0), (5e6, lower, 0), (20e6, upper, 0)])
    result = tones.two_tone(signal, RATE, (10e6, 15e6), (5e6, 20e6), -20, 5e6)
    assert result["iip3_dbm"] == pytest.approx(-3.0103, abs=1e-3)
    assert max(result["iip3_sides"]) == pytest.approx(0.0, abs=1e-6)


def test_iip3_pairs_each_product_with_its_own_tone():
    signal = record([(10e6, 0.1, 0), (15e6, 0.2, 0), (5e6, 1e-3, 0), (20e6, 1e-3, 0)])
    sides = tones.two_tone(signal, RATE, (10e6, 15e6), (5e6, 20e6), -20, 5e6)["iip3_sides"]
    assert sides == pytest.approx([0.0, 20 * math.log10(2) / 2], abs=1e-6)


def test_two_tone_refuses_products_near_the_floor():
    with pytest.raises(tones.MeasureError, match="floor"):
        tones.two_tone(two_tone_record(0.1, 1e-3, floor=5e-4), RATE, (10e6, 15e6), (5e6, 20e6), -20, 5e6)


def test_two_tone_accepts_a_floor_well_below():
    result = tones.two_tone(two_tone_record(0.1, 1e-3, floor=1e-5), RATE, (10e6, 15e6), (5e6, 20e6), -20, 5e6)
    assert result["floor_margin_db"] == pytest.approx(40, abs=0.01)


def test_two_tone_refuses_a_drifting_tone():
    with pytest.raises(tones.MeasureError, match="halves"):
        tones.two_tone(two_tone_record(0.1, 1e-3, drift=1e-3), RATE, (10e6, 15e6), (5e6, 20e6), -20, 5e6)


def test_halves_check_sees_a_small_step():
    signal = record([(10e6, 0.1, 0)])
    signal[COUNT // 2:] *= 10 ** (0.02 / 20)
    assert tones.halves_differ_db(signal, RATE, 10e6) == pytest.approx(0.02, abs=1e-6)


# Floors

def test_half_grid_floor_reads_only_half_grid_bins():
    signal = record([(10e6, 1.0, 0), (5e6, 0.5, 0), (12.5e6, 1e-6, 0), (17.5e6, 3e-6, 0)])
    assert tones.half_grid_floor(signal, RATE, 5e6, 25e6) == pytest.approx(3e-6, rel=1e-6)


# Files

def test_reads_a_written_tone():
    data = tones.read_columns(CASES / "tone_10mhz.txt")
    samples, rate = tones.uniform_window(data[:, 0], data[:, 1], 0, 200e-9)
    assert rate == pytest.approx(1e9)
    assert tones.amplitude(samples, rate, 10e6) == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "short_row.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(tones.MeasureError):
        tones.read_columns(CASES / name)


def test_window_must_be_uniform_and_complete():
    time = np.arange(100) * 1e-9
    bent = time.copy()
    bent[50] += 0.3e-9
    with pytest.raises(tones.MeasureError):
        tones.uniform_window(bent, np.zeros(100), 0, 100e-9)
    with pytest.raises(tones.MeasureError):
        tones.uniform_window(time, np.zeros(100), 0, 200e-9)


# Fits

def test_g_coefficients_of_a_known_polynomial():
    voltage = np.linspace(0.4, 0.8, 401)
    x = voltage - 0.6
    current = 1e-3 + 0.02 * x - 0.05 * x ** 2 - 1.4 * x ** 3 + 3.0 * x ** 4 + 20 * x ** 5
    g = tones.g_coefficients(voltage, current, 0.6, 0.15)
    assert g == pytest.approx([0.02, -0.05, -1.4, 3.0, 20], rel=1e-6)


def test_g3_of_weak_inversion_exponential():
    # i = I exp(v / nVT) has g3 = I / (6 (nVT)^3)
    slope = 1.3 * 0.02585
    voltage = np.linspace(-0.05, 0.05, 201)
    current = 0.3e-3 * np.exp(voltage / slope)
    g = tones.g_coefficients(voltage, current, 0.0, 0.05, order=9)
    assert g[2] == pytest.approx(0.3e-3 / (6 * slope ** 3), rel=1e-4)
    assert g[2] > 0


def test_g_fit_needs_points():
    with pytest.raises(tones.MeasureError):
        tones.g_coefficients(np.linspace(0, 1, 5), np.zeros(5), 0.5, 0.1)


def test_transfer_im3_of_a_cubic():
    # y = x - a x^3 with two tones of amplitude A: IM3 / tone = (3/4) a A^2 / (1 - (9/4) a A^2)
    a, level = 4.0, 0.02
    voltage = np.linspace(-0.1, 0.1, 2001)
    ratio = tones.transfer_im3(voltage, voltage - a * voltage ** 3, 0.0, level)
    expected = 0.75 * a * level ** 2 / (1 - 2.25 * a * level ** 2)
    assert ratio == pytest.approx(expected, rel=1e-3)


def test_transfer_im3_sees_the_fifth_order():
    voltage = np.linspace(-0.1, 0.1, 4001)
    cubic = tones.transfer_im3(voltage, voltage - 4.0 * voltage ** 3, 0.0, 0.02)
    both = tones.transfer_im3(voltage, voltage - 4.0 * voltage ** 3 - 2000 * voltage ** 5, 0.0, 0.02)
    assert both > cubic * 1.05


def test_transfer_im3_refuses_a_short_sweep():
    with pytest.raises(tones.MeasureError):
        tones.transfer_im3(np.linspace(-0.01, 0.01, 50), np.linspace(-0.01, 0.01, 50), 0.0, 0.02)


# Settling

def test_settling_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    value = 1 - np.exp(-time / 1e-6)
    assert tones.settling_time(time, value, 1.0, 0.02) == pytest.approx(1e-6 * math.log(50), rel=1e-3)


def test_settling_counts_from_start_and_sees_late_excursions():
    time = np.linspace(0, 4e-6, 4001)
    value = np.ones_like(time)
    value[time < 1.5e-6] = 0.0
    value[(time > 2.0e-6) & (time < 2.2e-6)] = 0.9
    assert tones.settling_time(time, value, 1.0, 0.02, start=1e-6) == pytest.approx(1.2e-6, abs=2e-9)


def test_settling_refuses_an_unsettled_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(tones.MeasureError):
        tones.settling_time(time, time, 5.0, 0.01)


def test_transfer_im3_on_a_coarse_sweep():
    # IM3 near -60 dBc read from a 2 mV sweep, where straight lines would add their own products
    a, level = 0.05, 0.045
    voltage = np.linspace(-0.12, 0.12, 121)
    ratio = tones.transfer_im3(voltage, voltage - a * voltage ** 3, 0.0, level)
    expected = 0.75 * a * level ** 2 / (1 - 2.25 * a * level ** 2)
    assert ratio == pytest.approx(expected, rel=0.01)


# IM3 phasors

def phased_record(im3_low, im3_high, first=0.4, second=-1.3, lo=0.0, delay=0.0):
    """IF tones from RF tones of phases first and second against an LO of phase lo, with planted IM3 phasors."""
    components = [(10e6, 0.1, first - lo), (15e6, 0.13, second - lo),
                  (5e6, 0.1 * abs(im3_low), 2 * first - second - lo + np.angle(im3_low)),
                  (20e6, 0.13 * abs(im3_high), 2 * second - first - lo + np.angle(im3_high)),
                  (1e9, 0.02, 0.0)]
    return record([(frequency, level, phase + 2 * math.pi * frequency * delay) for frequency, level, phase in components])


def test_im3_phasors_read_a_planted_vector():
    low, high = 10 ** (-52 / 20) * np.exp(1j * math.radians(-133)), 10 ** (-61 / 20) * np.exp(1j * math.radians(47))
    read = tones.im3_phasors(phased_record(low, high), RATE, (10e6, 15e6), (5e6, 20e6))
    assert read == pytest.approx([low, high], rel=1e-7)


@pytest.mark.parametrize("first, second, lo, delay", [(0, 0, 0, 0), (2.1, -0.7, 0, 0), (0.4, -1.3, 1.9, 0),
                                                      (0.4, -1.3, 0, 17e-9)])
def test_im3_phasors_ignore_tone_and_lo_phases(first, second, lo, delay):
    low, high = 0.003 * np.exp(0.8j), 0.002 * np.exp(-2.5j)
    read = tones.im3_phasors(phased_record(low, high, first, second, lo, delay), RATE, (10e6, 15e6), (5e6, 20e6))
    assert read == pytest.approx([low, high], rel=1e-7)


def test_im3_phasor_refuses_a_missing_tone():
    with pytest.raises(tones.MeasureError):
        tones.im3_phasor(1e-3, 0.0, 0.1)


def test_transfer_im3_phasors_of_a_cubic_are_signed():
    # y = x - a x^3: IM3 is -(3/4) a A^3 against a tone of A - (9/4) a A^3
    a, level = 4.0, 0.02
    voltage = np.linspace(-0.1, 0.1, 2001)
    low, high = tones.transfer_im3_phasors(voltage, voltage - a * voltage ** 3, 0.0, level)
    expected = -0.75 * a * level ** 2 / (1 - 2.25 * a * level ** 2)
    assert low == pytest.approx(expected, rel=1e-3)
    assert high == pytest.approx(expected, rel=1e-3)
    assert abs(low.imag) < 1e-9 * abs(low)


def test_transfer_im3_phasors_keep_their_sign_through_an_inverting_transfer():
    voltage = np.linspace(-0.1, 0.1, 2001)
    upright = tones.transfer_im3_phasors(voltage, voltage + 4.0 * voltage ** 3, 0.0, 0.02)
    inverted = tones.transfer_im3_phasors(voltage, -voltage - 4.0 * voltage ** 3, 0.0, 0.02)
    assert inverted == pytest.approx(upright, rel=1e-9)
    assert upright[0].real > 0


def test_transfer_im3_phasors_agree_with_the_magnitude():
    voltage = np.linspace(-0.12, 0.12, 241)
    output = 2.0 * voltage - 3.0 * voltage ** 3 + 40 * voltage ** 5
    low, high = tones.transfer_im3_phasors(voltage, output, 0.0, 0.045)
    assert max(abs(low), abs(high)) == pytest.approx(tones.transfer_im3(voltage, output, 0.0, 0.045), rel=1e-6)


def test_off_axis_part():
    assert tones.off_axis(2 * np.exp(1j * math.radians(130)), 0.5 * np.exp(1j * math.radians(100))) == pytest.approx(1.0)
    assert tones.off_axis(3 + 0j, -1 + 0j) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(tones.MeasureError):
        tones.off_axis(1 + 1j, 0j)
