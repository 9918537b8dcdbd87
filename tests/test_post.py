import numpy as np
import pytest

from meas import post, tones


def write_sweeps(folder, null_code, fifth=0.0):
    """Transfer curves y = x - c x^3 - e x^5 with c crossing zero at null_code."""
    paths = []
    voltage = np.linspace(-0.2, 0.2, 801)
    for code in range(8):
        cubic = 0.8 * (code - null_code)
        output = 3.0 * voltage - cubic * voltage ** 3 - fifth * voltage ** 5
        path = folder / f"sweep_code_{code}.txt"
        np.savetxt(path, np.column_stack([voltage, output]))
        paths.append(str(path))
    return paths


@pytest.mark.parametrize("null_code", [0, 3, 5, 7])
def test_search_finds_a_planted_null(tmp_path, capsys, null_code):
    paths = write_sweeps(tmp_path, null_code)
    assert post.main(["search", "--amplitude", "0.0447", *paths]) == 0
    assert f"search_code = {null_code}" in capsys.readouterr().out.splitlines()


def test_search_does_not_depend_on_file_order(tmp_path, capsys):
    paths = write_sweeps(tmp_path, 2)
    assert post.main(["search", "--amplitude", "0.0447", *reversed(paths)]) == 0
    assert "search_code = 2" in capsys.readouterr().out.splitlines()


def test_search_counts_the_fifth_order(tmp_path, capsys):
    # A fifth-order term moves the IM3 null away from the code where g3 alone is zero.
    paths = write_sweeps(tmp_path, 4, fifth=-400.0)
    assert post.main(["search", "--amplitude", "0.0447", *paths]) == 0
    chosen = [line for line in capsys.readouterr().out.splitlines() if line.startswith("search_code")]
    assert chosen != ["search_code = 4"]


def test_search_fails_on_a_missing_sweep(tmp_path):
    paths = write_sweeps(tmp_path, 3)
    paths[2] = str(tmp_path / "sweep_code_9.txt")
    assert post.main(["search", "--amplitude", "0.0447", *paths]) == 1


def test_search_fails_with_no_sweep():
    assert post.main(["search", "--amplitude", "0.0447"]) == 1


def test_conv_gain_from_a_written_record(tmp_path, capsys, monkeypatch):
    rate, count = 40e9, 24000
    time = np.arange(count) / rate
    output = 0.5 * np.cos(2 * np.pi * 10e6 * time)
    pins = 0.1 * np.sin(2 * np.pi * 1.01e9 * time)
    np.savetxt(tmp_path / "conv.txt", np.column_stack([time, output, pins]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["conv"]) == 0
    gain = float(capsys.readouterr().out.split("=")[1])
    assert gain == pytest.approx(20 * np.log10(5), abs=1e-6)


def test_conv_swapped_columns_give_the_inverse_gain(tmp_path, capsys, monkeypatch):
    rate, count = 40e9, 24000
    time = np.arange(count) / rate
    np.savetxt(tmp_path / "conv.txt", np.column_stack([time, 0.1 * np.cos(2 * np.pi * 1.01e9 * time),
                                                       0.5 * np.cos(2 * np.pi * 10e6 * time)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["conv"]) == 1  # the pins column holds no RF tone




def wake_records(folder, tau, final_ma=10.0, reference_ma=10.0, vbaux=0.45, reference_vbaux=0.45):
    rate = 40e9
    time = np.arange(int(2.2e-6 * rate)) / rate
    rising = np.where(time > 0.2e-6, 1 - np.exp(-(time - 0.2e-6) / tau), 0.0)
    current = final_ma * 1e-3 * rising
    output = 0.2 * rising * np.cos(2 * np.pi * 10e6 * time)
    np.savetxt(folder / "wake.txt", np.column_stack([time, current, output, vbaux * rising]))
    steady_time = time[: int(1e-6 * rate)]
    np.savetxt(folder / "steady.txt", np.column_stack([steady_time, np.full_like(steady_time, reference_ma * 1e-3),
                                                        0.2 * np.cos(2 * np.pi * 10e6 * steady_time),
                                                        np.full_like(steady_time, reference_vbaux)]))


def figure(text, name):
    return float(next(line for line in text.splitlines() if line.startswith(name)).split("=")[1])


@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6])
def test_wake_time_of_a_known_rise(tmp_path, capsys, monkeypatch, tau):
    wake_records(tmp_path, tau)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake"]) == 0
    # The current is within 2 % after tau ln 50; windows of 100 ns stepped by 50 ns round it up.
    assert figure(capsys.readouterr().out, "wake_us") == pytest.approx(tau * np.log(50) * 1e6, abs=0.1)


def test_wake_refuses_a_wrong_final_state(tmp_path, monkeypatch):
    wake_records(tmp_path, 0.1e-6, final_ma=10.0, reference_ma=11.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake"]) == 1


def test_wake_refuses_a_latched_aux_bias(tmp_path, monkeypatch):
    wake_records(tmp_path, 0.1e-6, vbaux=1.2, reference_vbaux=0.45)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake"]) == 1


def twotone_record(folder, vbaux_ramp, vbaux_ripple=0.0):
    rate = 40e9
    time = np.arange(int(1.5e-6 * rate)) / rate
    output = (0.1 * np.cos(2 * np.pi * 10e6 * time) + 0.1 * np.cos(2 * np.pi * 15e6 * time)
              + 1e-4 * np.cos(2 * np.pi * 5e6 * time) + 1e-4 * np.cos(2 * np.pi * 20e6 * time))
    vbaux = 0.45 + vbaux_ramp * time / time[-1] + vbaux_ripple * np.sin(2 * np.pi * 5e6 * time)
    np.savetxt(folder / "on.txt", np.column_stack([time, output, vbaux]))


def test_twotone_reads_iip3(tmp_path, capsys):
    twotone_record(tmp_path, 0.0)
    assert post.main(["twotone", str(tmp_path / "on.txt"), "--name", "on"]) == 0
    assert figure(capsys.readouterr().out, "on_iip3_dbm") == pytest.approx(10.0, abs=1e-3)


def test_twotone_refuses_a_drifting_aux_bias(tmp_path):
    # 1.5 mV over the run is 0.2 mV between the halves of the window
    twotone_record(tmp_path, 1.5e-3)
    assert post.main(["twotone", str(tmp_path / "on.txt"), "--name", "on"]) == 1


def test_twotone_takes_a_slow_drift(tmp_path, capsys):
    # 0.375 mV over the run is 0.05 mV between the halves
    twotone_record(tmp_path, 0.375e-3)
    assert post.main(["twotone", str(tmp_path / "on.txt"), "--name", "on"]) == 0
    assert figure(capsys.readouterr().out, "on_vbaux_drift_mv") == pytest.approx(0.05, rel=0.02)


def test_twotone_takes_ripple_on_the_aux_bias(tmp_path):
    # The beat of the tones puts ripple on VBAUX, which is not drift
    twotone_record(tmp_path, 0.0, vbaux_ripple=1e-3)
    assert post.main(["twotone", str(tmp_path / "on.txt"), "--name", "on"]) == 0


def test_lofeed_level(tmp_path, capsys, monkeypatch):
    rate = 40e9
    time = np.arange(int(0.25e-6 * rate)) / rate
    # 10 mV peak on 10 kohm is 5 nW, -53 dB below 1 mW
    np.savetxt(tmp_path / "lofeed.txt", np.column_stack([time, 0.01 * np.cos(2 * np.pi * 1e9 * time)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lofeed"]) == 0
    assert figure(capsys.readouterr().out, "lo_leak_db") == pytest.approx(10 * np.log10(5e-9 / 1e-3), abs=1e-3)


def write_logs(folder, figures):
    for corner, values in figures.items():
        (folder / corner).mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in values.items())
        (folder / corner / "command.log").write_text("lo_high_v = 1.4\n" + text)


def test_agree_passes_close_runs(tmp_path, capsys):
    write_logs(tmp_path / "normal", {"tt": {"code": 3, "iip3_dbm": 6.0, "iip3_delta_db": 9.0}})
    write_logs(tmp_path / "fine", {"tt": {"code": 3, "iip3_dbm": 6.2, "iip3_delta_db": 8.9}})
    assert post.main(["agree", str(tmp_path / "normal"), str(tmp_path / "fine"), "--corners", "tt"]) == 0
    assert "step_difference_db = 0.2000" in capsys.readouterr().out


@pytest.mark.parametrize("order", [0, 1])
def test_agree_refuses_a_moved_figure(tmp_path, order):
    # The worst corner is found whichever corner moves
    moved = {"code": 2, "iip3_dbm": 5.0, "iip3_delta_db": 7.0}
    kept = {"code": 2, "iip3_dbm": 5.0, "iip3_delta_db": 8.5}
    corners = [("tt", kept, kept), ("ff_hot", kept, moved)][:: 1 if order == 0 else -1]
    write_logs(tmp_path / "normal", {name: normal for name, normal, _ in corners})
    write_logs(tmp_path / "fine", {name: fine for name, _, fine in corners})
    assert post.main(["agree", str(tmp_path / "normal"), str(tmp_path / "fine"), "--corners", "tt", "ff_hot"]) == 1


def test_agree_refuses_a_missing_figure(tmp_path):
    write_logs(tmp_path / "normal", {"tt": {"code": 3, "iip3_dbm": 6.0}})
    write_logs(tmp_path / "fine", {"tt": {"code": 3, "iip3_dbm": 6.0, "iip3_delta_db": 9.0}})
    assert post.main(["agree", str(tmp_path / "normal"), str(tmp_path / "fine"), "--corners", "tt"]) == 1


def test_agree_refuses_different_codes(tmp_path):
    write_logs(tmp_path / "normal", {"tt": {"code": 3, "iip3_dbm": 6.0, "iip3_delta_db": 9.0}})
    write_logs(tmp_path / "fine", {"tt": {"code": 4, "iip3_dbm": 6.0, "iip3_delta_db": 9.0}})
    assert post.main(["agree", str(tmp_path / "normal"), str(tmp_path / "fine"), "--corners", "tt"]) == 1


@pytest.mark.parametrize("null_code", [1.5, 3.25, 6.0])
def test_null_between_codes(tmp_path, capsys, null_code):
    paths = write_sweeps(tmp_path, null_code)
    assert post.main(["null", "--amplitude", "0.02", *paths]) == 0
    text = capsys.readouterr().out
    assert figure(text, "static_null_code") == pytest.approx(null_code, abs=0.02)
    assert figure(text, "static_null_inside") == 1


def test_null_outside_the_codes_is_extrapolated_and_flagged(tmp_path, capsys):
    paths = write_sweeps(tmp_path, 9.0)
    assert post.main(["null", "--amplitude", "0.02", *paths]) == 0
    text = capsys.readouterr().out
    assert figure(text, "static_null_code") == pytest.approx(9.0, abs=0.05)
    assert figure(text, "static_null_inside") == 0


def test_null_needs_every_code(tmp_path):
    paths = write_sweeps(tmp_path, 3.0)
    assert post.main(["null", "--amplitude", "0.02", *paths[:-1]]) == 1


def write_samples(folder, deltas):
    for index, delta in enumerate(deltas):
        sample = folder / f"tt_sample_{index + 1}"
        sample.mkdir()
        (sample / "command.log").write_text(f"code = 4\niip3_dbm = {8 + delta / 2:.4f}\niip3_delta_db = {delta:.4f}\n")


def test_spread_counts_samples_under_the_limit(tmp_path, capsys):
    write_samples(tmp_path, [6.5, 5.5, 7.0])
    assert post.main(["spread", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert figure(text, "samples") == 3
    assert figure(text, "samples_under_6_db") == 1
    assert figure(text, "iip3_delta_db_least") == pytest.approx(5.5)
    assert "under: tt_sample_2 5.5000 dB" in text


def test_spread_leaves_out_the_run_without_mismatch(tmp_path, capsys):
    write_samples(tmp_path, [6.5, 5.5, 7.0])
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("code = 4\niip3_dbm = 9.0\niip3_delta_db = 1.0\n")
    assert post.main(["spread", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert figure(text, "samples") == 3
    assert figure(text, "iip3_delta_db_least") == pytest.approx(5.5)
    assert figure(text, "tt_iip3_delta_db") == pytest.approx(1.0)


def test_spread_refuses_a_sample_without_figures(tmp_path):
    write_samples(tmp_path, [6.5])
    broken = tmp_path / "tt_sample_9"
    broken.mkdir()
    (broken / "command.log").write_text("code = 4\n")
    assert post.main(["spread", str(tmp_path)]) == 1


def test_commonmode_reads_the_beat(tmp_path, capsys):
    time = np.arange(0, 1.5e-6, 25e-12)
    mean = 1.05 + 3e-3 * np.cos(2 * np.pi * 5e6 * time + 0.4) + 0.5e-3 * np.cos(2 * np.pi * 20e6 * time)
    np.savetxt(tmp_path / "on_cm.txt", np.column_stack([time, mean]))
    assert post.main(["commonmode", str(tmp_path / "on_cm.txt"), "--name", "on"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["on_cm_5mhz_mv"]) == pytest.approx(3.0, abs=1e-3)
    assert float(figures["on_cm_20mhz_mv"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["on_cm_10mhz_mv"]) < 1e-3
def tone_pair(time, tones_hz, products_hz, level, product_db):
    product = level * 10 ** (product_db / 20)
    return (sum(level * np.cos(2 * np.pi * f * time) for f in tones_hz)
            + sum(product * np.cos(2 * np.pi * f * time) for f in products_hz))


def test_srcnode_margin_of_planted_products(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rate = 40e9
    time = np.arange(int(1.5e-6 * rate)) / rate
    rf = ((1.010e9, 1.015e9), (1.005e9, 1.020e9))
    np.savetxt(tmp_path / "main.txt", np.column_stack([time, tone_pair(time, *rf, 1e-3, -58.0)]))
    twotone_record(tmp_path, 0.0)
    nodes = [tone_pair(time, *rf, 0.05, -52.0), tone_pair(time, *rf, 0.03, -90.0),
             tone_pair(time, (10e6, 15e6), (5e6, 20e6), 0.2, -62.0)]
    np.savetxt(tmp_path / "nodes.txt", np.column_stack([time, *nodes]))
    assert post.main(["srcnode", "--main", "main.txt", "--linear", "on.txt", "--nodes", "nodes.txt"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "main_im3_low_dbc") == pytest.approx(-58.0, abs=1e-3)
    assert figure(out, "remainder_im3_high_dbc") == pytest.approx(-60.0, abs=1e-3)
    assert figure(out, "source_im3_low_dbc") == pytest.approx(-52.0, abs=1e-3)
    assert figure(out, "quad_drain_im3_high_dbc") == pytest.approx(-62.0, abs=1e-3)
    assert figure(out, "srcnode_margin_db") == pytest.approx(2.0, abs=1e-3)
