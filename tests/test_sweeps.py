import csv
import io

import pytest

from meas import sweeps


def table(path):
    return list(csv.DictReader(io.StringIO(path.read_text())))


# Trim codes

def write_codes_log(folder, corner, offset, last=8):
    lines = ["search_code = 7", "fit_code = 4", "off_iip3_dbm = 5.6472"]
    for code in range(last):
        lines += [f"iip3_dbm_code{code} = {offset + code / 10:.4f}", f"delta_db_code{code} = {code / 10:.4f}"]
    lines += ["best_code = 7"] * (last == 8)
    (folder / corner).mkdir(parents=True)
    (folder / corner / "command.log").write_text("\n".join(lines) + "\n")


def test_codes_table_has_a_column_pair_per_corner(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_codes_log(runs, "tt", 8.0)
    write_codes_log(runs, "ff_hot", 6.0)
    ds = tmp_path / "ds"
    (ds / "tt").mkdir(parents=True)
    (ds / "tt" / "command.log").write_text("search_code = 7\ncode = 4\n")
    arguments = ["codes", str(runs), "--corners", "tt,ff_hot", "--ds", str(ds),
                 "--out", str(tmp_path / "codes.csv"), "--choices", str(tmp_path / "choices.csv")]
    assert sweeps.main(arguments) == 0
    rows = table(tmp_path / "codes.csv")
    assert list(rows[0]) == ["code", "tt_iip3_dbm", "tt_delta_db", "ff_hot_iip3_dbm", "ff_hot_delta_db"]
    assert rows[3]["tt_iip3_dbm"] == "8.3000"
    assert rows[7]["ff_hot_delta_db"] == "0.7000"
    choices = {row["corner"]: row for row in table(tmp_path / "choices.csv")}
    assert choices["tt"]["ds_code"] == "4"
    assert choices["ff_hot"]["ds_code"] == ""
    assert choices["ff_hot"]["ds_source"].startswith("not read")
    assert choices["tt"]["status"] == "ok"


def test_codes_table_marks_a_corner_without_figures(tmp_path):
    runs = tmp_path / "runs"
    write_codes_log(runs, "tt", 8.0)
    write_codes_log(runs, "ss_cold", 7.0, last=5)
    arguments = ["codes", str(runs), "--corners", "tt,ss_cold", "--ds", str(tmp_path / "none"),
                 "--out", str(tmp_path / "codes.csv"), "--choices", str(tmp_path / "choices.csv")]
    assert sweeps.main(arguments) == 1
    choices = {row["corner"]: row for row in table(tmp_path / "choices.csv")}
    assert choices["ss_cold"]["status"].startswith("failed")
    assert table(tmp_path / "codes.csv")[6]["ss_cold_iip3_dbm"] == ""


# Input power

def write_power_log(path, failing=()):
    lines = ["code = 4"]
    for level in (30, 20, 10):
        for state in ("off", "on"):
            name = f"{state}_m{level}"
            if name in failing:
                lines.append(f"{name} failed: IM3 is only 8.1 dB above the half-grid floor (limit 10.0 dB)")
                continue
            for column in sweeps.LEVEL_COLUMNS:
                lines.append(f"{name}_{column} = {-level / 10:.3f}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_power_table_keeps_a_failed_level(tmp_path, capsys):
    log = write_power_log(tmp_path / "command.log", failing={"on_m30"})
    assert sweeps.main(["power", log, "--out", str(tmp_path / "power.csv")]) == 1
    rows = table(tmp_path / "power.csv")
    assert len(rows) == 6
    failed = [row for row in rows if row["status"] != "ok"]
    assert [(row["input_dbm"], row["dsen"]) for row in failed] == [("-30", "1")]
    assert "half-grid floor" in failed[0]["status"]
    assert failed[0]["iip3_dbm"] == ""
    assert rows[5]["iip3_dbm"] == "-1.000"
    assert "failed at -30 dBm dsen 1" in capsys.readouterr().err


def test_power_table_refuses_a_log_without_its_code(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("powersweep: BUDLIN_CODE must hold the code that the ds run chose, 0 to 7\n")
    assert sweeps.main(["power", str(log)]) == 1


# Conversion gain

def write_conv_run(folder, name, temp, vdd, dsen, gain=10.0):
    run = folder / name
    run.mkdir(parents=True)
    override = f".param dsen={dsen}\n" if dsen == 0 else ""
    run.joinpath("run.sp").write_text(f"* run\n.temp {temp}\n.param vdd={vdd}\n{override}"
                                      f".param dsen=1 trim2=1 trim1=0 trim0=0\n.param vdd={vdd}\n{override}")
    run.joinpath("run.log").write_text("power_mw = 14.8\n")
    if gain is not None:
        run.joinpath("post.log").write_text(f"gain_db = {gain}\n")


def gain_arguments(tmp_path, temps="-40,85", supplies="1.62"):
    return ["gain", "--temp-runs", str(tmp_path / "temp"), "--temps=" + temps, "--vdd-runs", str(tmp_path / "vdd"),
            "--supplies=" + supplies, "--out", str(tmp_path / "gain.csv")]


def test_gain_table_reads_the_conditions_from_the_decks(tmp_path):
    for temp in (-40, 85):
        write_conv_run(tmp_path / "temp", f"a{temp}", f"{temp}.0", 1.8, 1, gain=11 - temp / 100)
        write_conv_run(tmp_path / "temp", f"b{temp}", f"{temp}.0", 1.8, 0, gain=10 - temp / 100)
    write_conv_run(tmp_path / "vdd", "a", 27, 1.62, 1, gain=11.2)
    write_conv_run(tmp_path / "vdd", "b", 27, 1.62, 0, gain=10.2)
    assert sweeps.main(gain_arguments(tmp_path)) == 0
    rows = table(tmp_path / "gain.csv")
    assert [(row["sweep"], row["temp_c"], row["vdd_v"]) for row in rows] == [
        ("temp", "-40", "1.8"), ("temp", "85", "1.8"), ("vdd", "27", "1.62")]
    assert rows[0]["gain_db"] == "11.400"
    assert rows[1]["gain_dsen_low_db"] == "9.150"
    assert all(row["status"] == "ok" for row in rows)


def test_gain_table_refuses_a_run_at_the_wrong_temperature(tmp_path):
    write_conv_run(tmp_path / "temp", "a", 27, 1.8, 1)
    write_conv_run(tmp_path / "temp", "b", 27, 1.8, 0)
    write_conv_run(tmp_path / "vdd", "a", 27, 1.62, 1)
    write_conv_run(tmp_path / "vdd", "b", 27, 1.62, 0)
    assert sweeps.main(gain_arguments(tmp_path, temps="-40")) == 1


def test_gain_table_marks_a_run_without_gain(tmp_path):
    write_conv_run(tmp_path / "temp", "a", -40, 1.8, 1, gain=None)
    write_conv_run(tmp_path / "temp", "b", -40, 1.8, 0)
    write_conv_run(tmp_path / "vdd", "a", 27, 1.62, 1)
    write_conv_run(tmp_path / "vdd", "b", 27, 1.62, 0)
    assert sweeps.main(gain_arguments(tmp_path, temps="-40")) == 1
    rows = table(tmp_path / "gain.csv")
    assert rows[0]["gain_db"] == ""
    assert rows[0]["status"].startswith("DSEN high gave no gain")


@pytest.mark.parametrize("lines", [".param vdd=1.8\n.param dsen=1\n", ".temp 27\n.temp -40\n.param vdd=1.8\n.param dsen=1\n"])
def test_gain_table_needs_one_temperature_per_deck(tmp_path, lines):
    run = tmp_path / "temp" / "a"
    run.mkdir(parents=True)
    run.joinpath("run.sp").write_text("* run\n" + lines)
    (tmp_path / "vdd").mkdir()
    assert sweeps.main(gain_arguments(tmp_path, temps="27", supplies="1.8")) == 1


# SP/SN phase capacitors

def write_phase_log(folder, side, corner, codes):
    lines = []
    for code in codes:
        theta = float(side) - 10 + code
        lines += [f"theta_low_deg_code{code} = {theta:.2f}", f"theta_high_deg_code{code} = {theta - 1:.2f}",
                  f"m_low_code{code} = 0.9500", f"m_high_code{code} = 0.9600",
                  f"best_theta_iip3_delta_db_code{code} = 9.000", f"iip3_delta_db_code{code} = 8.5000"]
    log = folder / side / "build/signoff/budlin.sim.im3vector/spec/im3vector" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(lines) + "\n")


def test_phase_table_has_a_row_per_size_corner_and_code(tmp_path):
    for corner in sweeps.PHASE_CORNERS:
        write_phase_log(tmp_path, "9.8", corner, [3, 7])
    assert sweeps.main(["phase", str(tmp_path), "--sides", "9.8", "--codes", "3", "7",
                        "--out", str(tmp_path / "phase.csv")]) == 0
    rows = table(tmp_path / "phase.csv")
    assert len(rows) == 6
    row = [row for row in rows if row["corner"] == "ff_hot" and row["code"] == "7"][0]
    assert row["theta_low_deg"] == "6.80"
    assert row["theta_high_deg"] == "5.80"
    assert row["m_high"] == "0.9600"


def test_phase_marks_a_code_without_figures(tmp_path, capsys):
    for corner in sweeps.PHASE_CORNERS:
        write_phase_log(tmp_path, "8.0", corner, [3] if corner == "ss_cold" else [3, 7])
    assert sweeps.main(["phase", str(tmp_path), "--sides", "8.0", "--codes", "3", "7",
                        "--out", str(tmp_path / "phase.csv")]) == 1
    assert "8.0 um at ss_cold, code 7" in capsys.readouterr().err
    row = [row for row in table(tmp_path / "phase.csv") if row["corner"] == "ss_cold" and row["code"] == "7"][0]
    assert row["theta_low_deg"] == ""


def test_phase_marks_a_missing_run(tmp_path, capsys):
    write_phase_log(tmp_path, "11.0", "tt", [3])
    assert sweeps.main(["phase", str(tmp_path), "--sides", "11.0", "--codes", "3",
                        "--out", str(tmp_path / "phase.csv")]) == 1
    assert "no command.log" in capsys.readouterr().err
