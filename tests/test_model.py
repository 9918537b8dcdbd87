import cmath
import math

import numpy as np
import pytest

from meas import model, tones

GM = [12e-3, 4e-3, -0.9, 2.0, 30.0]
GA = [0.6e-3, 9e-3, 0.5, -1.0, 5.0]
MAIN = 0.93 * cmath.exp(1j * math.radians(-4.0))
AUX = 0.90 * cmath.exp(1j * math.radians(-7.0))


def side(gate, coefficients, bias=1.5e-3):
    return bias + sum(value * gate ** order for order, value in enumerate(coefficients, 1))


MAIN_OFF = 0.95 * cmath.exp(1j * math.radians(-3.0))
# aux path of the planted macro: amplitude 1.5 and a 150 ps pole
AUX_AMPLITUDE, AUX_TAU = 1.5, 150e-12


def relative_path(main_tau, amplitude=AUX_AMPLITUDE, tau=AUX_TAU):
    omega = 2 * math.pi * model.RF
    return amplitude * (1 + 1j * omega * main_tau) / (1 + 1j * omega * tau)


def write_block_run(folder, transient_scale=1.0, knee_ratio=6.0, pole=0.9, offset=0.3e-3, code=4,
                    load=380 - 150j, gains=(0.82 + 0.01j, 0.7 + 0.02j), relative=None):
    """Sweeps, log and held transients of a planted macro."""
    drive = np.linspace(-0.12, 0.12, 121)
    pin = drive / 2
    for name, aux_on in ((f"static_code_{code}.txt", 1), ("static_off.txt", 0)):
        positive = side(abs(MAIN) * pin, GM) + aux_on * side(abs(AUX) * pin, GA, 0.05e-3)
        negative = side(-abs(MAIN) * pin, GM) + aux_on * side(-abs(AUX) * pin, GA, 0.05e-3)
        np.savetxt(folder / name, np.column_stack([drive, positive, negative]))

    lines = [f"pin_code{code} = 0.4975", f"offset_current = {offset + 1e-6}", "zero_current = 1e-6",
             f"follow_first_re = {gains[0].real}", f"follow_first_im = {gains[0].imag}",
             f"follow_second_re = {gains[1].real}", f"follow_second_im = {gains[1].imag}",
             "if_first = 10000", "if_second = 5000"]
    for name, value in ((f"main_code{code}", MAIN), (f"aux_code{code}", AUX), ("main_off", MAIN_OFF)):
        lines += [f"{name}_re = {value.real}", f"{name}_im = {value.imag}"]
    (folder / "static.log").write_text("\n".join(lines) + "\n")

    # held transients: quad LO, pin LO, RF at the pins, the held difference
    # current; the main path alone and then both paths
    if relative is None:
        relative = relative_path(model.pole_tau(pole))
    rate, count = 200e9, 40000
    time = 0.2e-6 + np.arange(count) / rate
    quad_amplitude, pin_amplitude, rf_amplitude = 1.2, 0.447, 0.0447
    quad = quad_amplitude * np.sin(2 * np.pi * model.LO * time)
    switch = np.tanh(quad / (quad_amplitude / knee_ratio))
    main = pole * abs(GM[0] * MAIN_OFF) * rf_amplitude * model.harmonic(knee_ratio) / 2
    share = main * MAIN / MAIN_OFF
    aux = share * relative * GA[0] * AUX / (GM[0] * MAIN)
    for name, converted in (("held.txt", main), ("held_aux.txt", share + aux)):
        current = transient_scale * (offset * switch + np.real(converted * np.exp(2j * np.pi * model.IF * time)))
        rows = np.column_stack([time, quad, pin_amplitude * np.sin(2 * np.pi * model.LO * time),
                                rf_amplitude * np.cos(2 * np.pi * model.RF * time), current])
        np.savetxt(folder / name, rows)

    # back end under the LO: a sine current into OP and out of ON
    swing = 2 * 150e-6 * abs(load) * np.sin(2 * np.pi * model.IF * time + cmath.phase(load))
    np.savetxt(folder / "backend.txt", np.column_stack([time, swing, 0.8 * swing]))


def run_fit(folder):
    return model.main(["fit", "--log", str(folder / "static.log"), "--transient", str(folder / "held.txt"),
                       "--transient-aux", str(folder / "held_aux.txt"),
                       "--code", "4", "--card", str(folder / "card"), "--amplitude", "0.0447",
                       "--backend", str(folder / "backend.txt"), "--load-current", "150e-6"])


def fitted(folder, capsys):
    assert run_fit(folder) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    card = dict(item.split("=") for item in (folder / "card").read_text().split())
    assert set(card) == set(model.CARD)
    return {name: float(value) for name, value in printed.items()}


def test_fit_recovers_the_planted_macro(tmp_path, capsys):
    write_block_run(tmp_path)
    result = fitted(tmp_path, capsys)
    for order in range(5):
        assert result[f"gm{order + 1}"] == pytest.approx(GM[order], rel=2e-3, abs=1e-6)
        assert result[f"ga{order + 1}"] == pytest.approx(GA[order], rel=2e-3, abs=1e-6)
    assert result["dmain"] == pytest.approx(abs(MAIN), rel=1e-5)
    assert result["phaux"] == pytest.approx(-7.0, abs=1e-3)
    assert result["rterm"] == pytest.approx(50 * 0.4975 / 0.5025, rel=1e-6)
    assert result["alo"] == pytest.approx(1.2 / 0.447, rel=1e-4)
    assert result["vknee"] == pytest.approx(1.2 / 6.0, rel=1e-3)
    assert 2 * math.pi * model.RF * result["tau"] == pytest.approx(math.sqrt(1 / 0.9 ** 2 - 1), rel=1e-3)
    resistance, capacitance = model.load(380 - 150j)
    assert result["rload"] == pytest.approx(resistance, rel=1e-4)
    assert result["cload"] == pytest.approx(capacitance, rel=1e-4)


def test_fit_recovers_the_planted_aux_path(tmp_path, capsys):
    write_block_run(tmp_path)
    result = fitted(tmp_path, capsys)
    assert result["aaux"] == pytest.approx(AUX_AMPLITUDE, rel=1e-3)
    assert result["tauaux"] == pytest.approx(AUX_TAU, rel=1e-3)
    relative = relative_path(result["tau"])
    assert result["aux_path_deg"] == pytest.approx(math.degrees(cmath.phase(relative)), abs=0.01)


def test_an_aux_path_that_leads_the_main_one_fails(tmp_path):
    # The aux conversion 30 degrees ahead of the main one, which no pole gives
    write_block_run(tmp_path, relative=cmath.exp(1j * math.radians(30)))
    assert run_fit(tmp_path) == 1


def test_fit_fails_on_a_garbled_aux_transient(tmp_path):
    write_block_run(tmp_path)
    (tmp_path / "held_aux.txt").write_text("0 1 2 x 4\n1 2 3 4 5\n")
    assert run_fit(tmp_path) == 1


def test_fit_needs_the_main_divider_with_the_aux_pair_off(tmp_path):
    write_block_run(tmp_path)
    text = (tmp_path / "static.log").read_text().replace("main_off_re", "main_of_re")
    (tmp_path / "static.log").write_text(text)
    assert run_fit(tmp_path) == 1


def test_aux_path_of_a_known_ratio():
    # aaux (1 + j w tau) / (1 + j w tauaux) with w tau = 1 and w tauaux = 3
    omega = 2 * math.pi * model.RF
    relative = 2 * (1 + 1j) / (1 + 3j)
    amplitude, tau = model.aux_path(relative, 1 / omega)
    assert amplitude == pytest.approx(2, rel=1e-9)
    assert omega * tau == pytest.approx(3, rel=1e-9)


def test_step_path_of_one_path_is_one():
    assert model.step_path(0.012 - 0.001j, 0.002 + 0.0005j, 1.0) == pytest.approx(1.0, rel=1e-12)


def test_step_path_of_a_lagging_aux_path():
    # main 3, aux 1, aux path 90 degrees behind: (3 - j) / (4 (-j)) = (1 + 3j) / 4
    factor = model.step_path(3.0, 1.0, -1j)
    assert factor == pytest.approx(0.25 + 0.75j, rel=1e-12)


def test_a_doubled_transient_current_reads_as_a_harder_switch(tmp_path, capsys):
    write_block_run(tmp_path, knee_ratio=2.0)
    soft = fitted(tmp_path, capsys)["vknee"]
    write_block_run(tmp_path, knee_ratio=2.0, transient_scale=1.2)
    assert fitted(tmp_path, capsys)["vknee"] < soft


def test_harmonic_of_a_hard_switch():
    assert model.harmonic(1e4) == pytest.approx(4 / math.pi, rel=1e-3)
    assert model.harmonic(1e-3) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("ratio", [0.5, 2.0, 5.0, 9.0])
def test_knee_ratio_inverts_the_harmonic(ratio):
    assert model.knee_ratio(model.harmonic(ratio)) == pytest.approx(ratio, rel=1e-4)


def test_pole_of_no_loss_is_none():
    assert model.pole_tau(1.0) == 0.0
    with pytest.raises(tones.MeasureError):
        model.pole_tau(0.0)


def test_follower_from_two_loads():
    gain, resistance = 0.85 * cmath.exp(-0.05j), 240.0
    loads = [model.if_load(10e3), model.if_load(5e3)]
    measured = [gain * load / (load + resistance) for load in loads]
    found_gain, found_resistance = model.follower(*measured, *loads)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_resistance == pytest.approx(resistance, rel=1e-9)
    # the loads swapped with their gains give the same source
    assert model.follower(measured[1], measured[0], loads[1], loads[0])[1] == pytest.approx(resistance, rel=1e-9)


def test_fit_refuses_an_asymmetric_sweep(tmp_path):
    write_block_run(tmp_path)
    data = np.loadtxt(tmp_path / "static_off.txt")
    np.savetxt(tmp_path / "static_off.txt", data[1:])
    assert run_fit(tmp_path) == 1


def test_fit_fails_on_a_missing_figure(tmp_path):
    write_block_run(tmp_path)
    text = (tmp_path / "static.log").read_text().replace("offset_current", "offset")
    (tmp_path / "static.log").write_text(text)
    assert run_fit(tmp_path) == 1


def test_fit_fails_on_a_garbled_transient(tmp_path):
    write_block_run(tmp_path)
    (tmp_path / "held.txt").write_text("0 1 2 x 4\n1 2 3 4 5\n")
    assert run_fit(tmp_path) == 1


def two_tone_record(path, cubic, angle, start=0.0, stop=0.5e-6):
    """IF output of a mixer whose IM3 products carry a planted phasor against the tones."""
    rate = 200e9
    time = np.arange(int(round((stop - start) * rate))) / rate + start
    tone_low, tone_high = 0.3, 0.3
    im3 = cubic * cmath.exp(1j * math.radians(angle))
    # a tone at phase p: the product 2 f1 - f2 follows 2 p1 - p2
    phase_low, phase_high = 0.4, -1.1
    low = tone_low * np.cos(2 * np.pi * 10e6 * time + phase_low)
    high = tone_high * np.cos(2 * np.pi * 15e6 * time + phase_high)
    product_low = abs(im3) * tone_low * np.cos(2 * np.pi * 5e6 * time + 2 * phase_low - phase_high + cmath.phase(im3))
    product_high = abs(im3) * tone_high * np.cos(2 * np.pi * 20e6 * time + 2 * phase_high - phase_low + cmath.phase(im3))
    np.savetxt(path, np.column_stack([time, low + high + product_low + product_high]))


def test_remainder_recovers_a_planted_cubic(tmp_path, capsys, monkeypatch):
    # model IM3 = bare + k b3 e^{j psi} with k = 0.01 per unit b3 at 30 degrees
    bare = 1e-3 * cmath.exp(1j * math.radians(170))
    scale = 0.01 * cmath.exp(1j * math.radians(30))
    b3, psi = 0.25, -50.0
    target = bare + scale * b3 * cmath.exp(1j * math.radians(psi))
    probe = 0.1
    two_tone_record(tmp_path / "bare.txt", abs(bare), math.degrees(cmath.phase(bare)))
    probed = bare + scale * probe
    two_tone_record(tmp_path / "probed.txt", abs(probed), math.degrees(cmath.phase(probed)))
    transistor = tmp_path / "off.txt"
    two_tone_record(transistor, abs(target), math.degrees(cmath.phase(target)), 0.6e-6, 1.0e-6)
    data = np.loadtxt(transistor)
    np.savetxt(transistor, np.column_stack([data, np.full(len(data), 0.55)]))
    assert model.main(["remainder", "--transistor", str(transistor), "--bare", str(tmp_path / "bare.txt"),
                       "--probed", str(tmp_path / "probed.txt"), "--probe", str(probe)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["b3"]) == pytest.approx(b3, rel=1e-4)
    assert float(printed["psi"]) == pytest.approx(psi, abs=0.01)


def test_model_twotone_reads_the_planted_iip3(tmp_path, capsys):
    two_tone_record(tmp_path / "on.txt", 10 ** (-50 / 20), 180.0)
    assert model.main(["twotone", str(tmp_path / "on.txt"), "--name", "model_on"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["model_on_iip3_dbm"]) == pytest.approx(-20 + 25, abs=1e-6)


def test_model_twotone_fails_on_an_empty_record(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    assert model.main(["twotone", str(tmp_path / "empty.txt"), "--name", "model_on"]) == 1


def test_model_levels_read_the_planted_tones_and_products(tmp_path, capsys):
    two_tone_record(tmp_path / "on.txt", 10 ** (-50 / 20), 180.0)
    assert model.main(["levels", str(tmp_path / "on.txt"), "--name", "p", "--input-dbm", "-30"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    tone = 20 * math.log10(0.3 / math.sqrt(2))
    assert float(printed["p_tone_low_dbv"]) == pytest.approx(tone, abs=1e-3)
    assert float(printed["p_im3_high_dbv"]) == pytest.approx(tone - 50, abs=1e-3)
    assert float(printed["p_im3_dbc"]) == pytest.approx(-50, abs=1e-3)
    assert float(printed["p_iip3_dbm"]) == pytest.approx(-30 + 25, abs=1e-6)


def test_model_levels_need_the_input_level(tmp_path):
    two_tone_record(tmp_path / "on.txt", 10 ** (-50 / 20), 180.0)
    with pytest.raises(SystemExit):
        model.main(["levels", str(tmp_path / "on.txt"), "--name", "p"])


def write_sweep_log(folder, corner, offset):
    (folder / corner).mkdir()
    lines = []
    for code in range(8):
        lines += [f"model_iip3_dbm_code{code} = {8 + offset + code / 10}", f"model_delta_db_code{code} = {2 + code / 10}"]
    for state in ("off", "on"):
        for level in (-30, -5, -17.5):
            name = f"model_{state}_m{str(-level).replace('.', 'p')}"
            lines.append(f"{name}_input_dbm = {level}")
            for column in ("tone_low_dbv", "tone_high_dbv", "im3_low_dbv", "im3_high_dbv", "im3_dbc", "iip3_dbm"):
                lines.append(f"{name}_{column} = {level + (1 if state == 'on' else 0)}")
    (folder / corner / "command.log").write_text("\n".join(lines) + "\n")


def test_model_tables_collect_codes_and_levels(tmp_path, capsys):
    for corner, offset in (("tt", 0), ("ss_cold", -1), ("ff_hot", 1)):
        write_sweep_log(tmp_path, corner, offset)
    assert model.main(["tables", str(tmp_path)]) == 0
    codes = (tmp_path / "codes.csv").read_text().splitlines()
    assert codes[0] == "code,tt_iip3_dbm,tt_delta_db,ss_cold_iip3_dbm,ss_cold_delta_db,ff_hot_iip3_dbm,ff_hot_delta_db"
    assert codes[3].split(",")[:4] == ["2", "8.2000", "2.2000", "7.2000"]
    power = [line.split(",") for line in (tmp_path / "power.csv").read_text().splitlines()]
    assert [row[:2] for row in power[1:]] == [["off", "-30"], ["off", "-17.5"], ["off", "-5"],
                                              ["on", "-30"], ["on", "-17.5"], ["on", "-5"]]
    assert power[4][2] == "-29.0000"


def test_model_tables_fail_on_a_missing_code(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_sweep_log(tmp_path, corner, 0)
    log = tmp_path / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("model_iip3_dbm_code5", "model_iip3_dbm_codeX"))
    assert model.main(["tables", str(tmp_path)]) == 1


def step_records(folder, size, theta):
    """Model records with the aux pair off and on, the step at size and theta against the aux-off vector."""
    off = 1e-3 * cmath.exp(1j * math.radians(170))
    on = off - off * size * cmath.exp(1j * math.radians(theta))
    two_tone_record(folder / "off.txt", abs(off), math.degrees(cmath.phase(off)))
    two_tone_record(folder / "on.txt", abs(on), math.degrees(cmath.phase(on)))


def stepfix(folder, code=4, fit="fit_code = 4\nfit_m_low = 1.0\nfit_theta_low_deg = -2.0\nfit_m_high = 1.0\nfit_theta_high_deg = -2.0\n"):
    (folder / "fit.log").write_text(fit)
    return model.main(["stepfix", "--fit", str(folder / "fit.log"), "--code", str(code), "--off", str(folder / "off.txt"),
                       "--on", str(folder / "on.txt"), "--kaux", "0.8", "--chi", "15"])


def test_stepfix_trues_the_step_to_the_fit(tmp_path, capsys):
    # a step 10 % too large and 4 degrees further clockwise than the fit's
    step_records(tmp_path, 1.1, -6.0)
    assert stepfix(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["model_step_m_low"]) == pytest.approx(1.1, rel=1e-4)
    assert float(printed["model_step_theta_high_deg"]) == pytest.approx(-6.0, abs=0.01)
    assert float(printed["kaux"]) == pytest.approx(0.8 / 1.1, rel=1e-4)
    assert float(printed["chi"]) == pytest.approx(19.0, abs=0.01)


def test_stepfix_refuses_a_fit_at_another_code(tmp_path):
    step_records(tmp_path, 1.1, -6.0)
    assert stepfix(tmp_path, code=3) == 1


def test_stepfix_fails_on_a_fit_without_the_step(tmp_path):
    step_records(tmp_path, 1.1, -6.0)
    assert stepfix(tmp_path, fit="fit_code = 4\nfit_m_low = 1.0\n") == 1
