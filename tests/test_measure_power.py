import numpy as np
import pytest

from measure_signals import call, cut, fails, write_table
from measure.power import main


def table(path):
    time = np.linspace(0, 10e-6, 1001)
    # vddl draws 4 uA in the second half of the window only
    return write_table(path, {
        "time": time,
        "i_vddh": np.full_like(time, -10e-6),
        "i_vddl": np.where(time >= 6e-6, -4e-6, 0.0),
        "vsupply": np.full_like(time, 3.0),
        # a node that sits at 1 V, then 2 V from 5 us
        "col": np.where(time >= 5e-6, 2.0, 1.0),
    })


def test_window_average_of_every_supply(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    result = call(main, [path, "--supplies", "vddh:3.3,vddl:1.2", "--from", 2e-6, "--to", 10e-6], capsys)
    assert result["power_vddh_uw"] == pytest.approx(33.0, abs=1e-6)
    assert result["power_vddl_uw"] == pytest.approx(2.4, abs=0.01)
    assert result["power_uw"] == pytest.approx(35.4, abs=0.01)

    result = call(main, [path, "--supplies", "vddh:vsupply", "--from", 0, "--to", 5e-6], capsys)
    assert result["power_uw"] == pytest.approx(30.0, abs=1e-6)


def test_bad_inputs_fail(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    window = ["--from", 0, "--to", 5e-6]
    assert "not inside the run" in fails(main, [path, "--supplies", "vddh:3.3", "--from", 0, "--to", 20e-6], capsys)
    assert "is not NAME:VOLTAGE" in fails(main, [path, "--supplies", "vddh"] + window, capsys)
    assert "neither a number nor a column" in fails(main, [path, "--supplies", "vddh:vdd"] + window, capsys)
    assert "missing column i_vdda" in fails(main, [path, "--supplies", "vdda:3.3"] + window, capsys)


def test_cut_run_fails(tmp_path, capsys):
    argv = ["--supplies", "vddh:3.3", "--from", 2e-6, "--to", 10e-6]
    path = cut(table(tmp_path / "t.txt"), 9.5e-6)
    assert "not inside the run (0 to 9.5e-06 s)" in fails(main, [path] + argv, capsys)


def test_split_at_a_node(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    argv = [path, "--supplies", "vddh:3.3,vddl:1.2", "--split", "vddh:col:upper:lower"]
    # 10 uA through a node at 1 V, so 10 uW below and 23 uW above
    result = call(main, argv + ["--from", 0, "--to", 4e-6], capsys)
    assert result["power_lower_uw"] == pytest.approx(10.0, abs=1e-6)
    assert result["power_upper_uw"] == pytest.approx(23.0, abs=1e-6)
    result = call(main, argv + ["--from", 6e-6, "--to", 10e-6], capsys)
    assert result["power_lower_uw"] == pytest.approx(20.0, abs=1e-6)
    assert result["power_upper_uw"] == pytest.approx(13.0, abs=1e-6)


def test_prefix_names_a_second_window(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    result = call(main, [path, "--supplies", "vddl:1.2", "--from", 6e-6, "--to", 10e-6, "--prefix", "x1_"], capsys)
    assert set(result) == {"x1_power_uw", "x1_power_vddl_uw"}
    assert result["x1_power_uw"] == pytest.approx(4.8, abs=1e-6)


def test_bad_split_fails(tmp_path, capsys):
    path = table(tmp_path / "t.txt")
    window = ["--from", 0, "--to", 5e-6]
    assert "is not SUPPLY:NODE:UPPER:LOWER" in fails(main, [path, "--supplies", "vddh:3.3", "--split", "vddh:col"] + window, capsys)
    assert "which --supplies does not list" in fails(main, [path, "--supplies", "vddh:3.3", "--split", "vddl:col:a:b"] + window, capsys)
    assert "missing column node" in fails(main, [path, "--supplies", "vddh:3.3", "--split", "vddh:node:a:b"] + window, capsys)
