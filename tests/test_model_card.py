import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import post, tones

ROOT = Path(__file__).parent.parent
OSDI = ROOT / "build" / "model" / "budlin.osdi"

# A card with a lagged aux divider, as a resistor in series with the aux gates gives, and a small step angle.
# The main path is linear and the aux g1 small, so the step is the aux odd
# terms alone against nearly the same fundamentals.
CARD = ("rterm=50 dmain=0.93 phmain=-5 daux=0.80 phaux=-33 gm1=0.025 gm3=0 ga1=0.0005 ga3=0.08 "
        "kaux=1.2 chi=-7 alo=0.4 vknee=0.04 tau=2e-11 rload=760 cload=1e-12 afollow=0.8 rfollow=100")


def simulate(folder, name, dsen, card, tones_hz):
    """IF output of the model card, an RF tone of -20 dBm at each frequency given, from 0.1 to 0.5 us."""
    amplitude = post.TONE_V
    sources = ""
    for side, sign in (("p", ""), ("n", "-")):
        nodes = [f"rf{side}e"] + [f"rf{side}m{index}" for index in range(1, len(tones_hz))] + ["0"]
        for index, frequency in enumerate(tones_hz):
            sources += f"vrf{side}{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {sign}{amplitude} {frequency:g})\n"
    text = f"""* model card, {name}
vsup vdd 0 1.8
rsrfp rfpe rfp 50
rsrfn rfne rfn 50
rslop lope lop 50
rslon lone lon 50
rif ifp ifn 10k
cif ifp ifn 1p
riref iref vdd 10k
vpd pd 0 0
vdsen dsen 0 {1.8 * dsen}
vtrim trim 0 0
{sources}vlop lope 0 dc 0 sin(0 0.316 1g)
vlon lone 0 dc 0 sin(0 -0.316 1g)
ndut vdd 0 rfp rfn lop lon ifp ifn iref pd dsen trim trim trim card
.model card budlin {card}
.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.save v(ifp) v(ifn)
.tran 25p 0.5u 0 2p
.control
set num_threads=1
pre_osdi {OSDI}
run
let vif = v(ifp)-v(ifn)
linearize vif
set wr_singlescale
wrdata {name}.txt vif
.endc
.end
"""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(folder)}, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    data = tones.read_columns(folder / f"{name}.txt", 2)
    return tones.uniform_window(data[:, 0], data[:, 1], 0.1e-6, 0.5e-6)


def deck(folder, name, dsen, card):
    window, rate = simulate(folder, name, dsen, card, (1.01e9, 1.015e9))
    return tones.im3_phasors(window, rate, post.TONES, post.PRODUCTS)


def step_angles(folder, card):
    off = deck(folder, "off", 0, card)
    on = deck(folder, "on", 1, card)
    return [tones.degrees(high - low) for low, high in zip(off, on)]


@pytest.fixture(scope="module")
def lagged(tmp_path_factory):
    assert OSDI.exists(), f"{OSDI} is built by make before the tests"
    folder = tmp_path_factory.mktemp("lagged")
    return step_angles(folder, CARD)


def angle_difference(first, second):
    return (first - second + 180) % 360 - 180


def test_the_aux_lag_is_not_counted_twice(tmp_path, lagged):
    # The same card with the aux divider in phase with the main one: the step
    # must keep its angle, because the lag is already in the measured chi.
    aligned = step_angles(tmp_path, CARD.replace("phaux=-33", "phaux=-5"))
    for lag, level in zip(lagged, aligned):
        assert angle_difference(lag, level) == pytest.approx(0, abs=1.0)


def test_the_step_turns_with_chi(tmp_path, lagged):
    turned = step_angles(tmp_path, CARD.replace("chi=-7", "chi=-35"))
    for lag, turn in zip(lagged, turned):
        assert angle_difference(turn, lag) == pytest.approx(-28, abs=1.5)


# The aux path alone: main pair off, a linear aux pair
AUX_ONLY = ("rterm=50 dmain=0.93 phmain=-5 daux=0.80 phaux=-33 gm1=0 ga1=0.004 "
            "alo=0.4 vknee=0.04 rload=760 cload=1e-12 afollow=0.8 rfollow=100")


def converted(folder, name, card):
    window, rate = simulate(folder, name, 1, card, (1.01e9,))
    return tones.goertzel(window, rate, 10e6)


def test_the_aux_quad_takes_its_own_amplitude_and_pole(tmp_path):
    # aaux 2 and a pole at the carrier give 2 / (1 + j); the main pole, made
    # large here, must leave the aux path alone.
    plain = converted(tmp_path, "plain", AUX_ONLY + " aaux=1 tauaux=0 tau=0")
    tau = 1 / (2 * math.pi * 1.01e9)
    shaped = converted(tmp_path, "shaped", AUX_ONLY + f" aaux=2 tauaux={tau:.6g} tau=1e-9")
    ratio = shaped / plain
    assert abs(ratio) == pytest.approx(math.sqrt(2), rel=0.01)
    assert tones.degrees(ratio) == pytest.approx(-45, abs=1.0)
