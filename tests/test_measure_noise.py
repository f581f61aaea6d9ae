import math

import numpy as np
import pytest

from measure_signals import call, command, fails, write_table
from measure.noise import main

DENSITY = 10e-9    # V/sqrt(Hz)


def white(path, stop=1.25e6, points=20001, column="onoise_spectrum", squared=False):
    frequency = np.linspace(1.0, stop, points)
    value = np.full_like(frequency, DENSITY ** 2 if squared else DENSITY)
    return write_table(path, {"frequency": frequency, column: value})


def test_white_density_over_the_band(tmp_path, capsys):
    path = white(tmp_path / "t.txt")
    result = call(main, [path, "--gain", 4, "--weight", "none", "--name", "noise_uv"], capsys)
    assert result["noise_uv"] == pytest.approx(DENSITY * math.sqrt(1.25e6 - 1) / 4 * 1e6, rel=1e-6)

    squared = white(tmp_path / "s.txt", column="inoise_spectrum", squared=True)
    result = call(main, [squared, "--column", "inoise_spectrum", "--squared", "--gain", 1, "--weight", "none",
                         "--name", "noise_uv"], capsys)
    assert result["noise_uv"] == pytest.approx(DENSITY * math.sqrt(1.25e6 - 1) * 1e6, rel=1e-6)


def test_double_sampling_weight(tmp_path, capsys):
    # 4 sin^2(pi f T0) integrates to 2 F - sin(2 pi F T0) / (pi T0), and F T0 = 1.25 makes the sine 1
    t0 = 1e-6
    result = call(main, [white(tmp_path / "t.txt"), "--gain", 1, "--t0", t0, "--name", "noise_uv"], capsys)
    expected = DENSITY * math.sqrt(2 * 1.25e6 - 1 / (math.pi * t0)) * 1e6
    assert result["noise_uv"] == pytest.approx(expected, rel=1e-4)


def test_quadrature_sum(tmp_path, capsys):
    assert call(main, ["--sum", "a=3e-4,b=4e-4", "--name", "total_uv"], capsys) == {"total_uv": pytest.approx(500)}
    assert call(main, ["--sum", "a=30,b=-40", "--unit", "uv"], capsys) == {"total_uv": pytest.approx(50)}


def test_bad_inputs_fail(tmp_path, capsys):
    path = white(tmp_path / "t.txt")
    assert "needs a positive --t0" in fails(main, [path, "--gain", 1, "--name", "n"], capsys)
    assert "--gain must be given" in fails(main, [path, "--weight", "none", "--name", "n"], capsys)
    assert "--sum takes no table" in fails(main, [path, "--sum", "a=1"], capsys)
    assert "'a' is not NAME=VALUE" in fails(main, ["--sum", "a"], capsys)
    assert "garbled number 'x'" in fails(main, ["--sum", "a=x"], capsys)

    frequency = np.array([1.0, 2.0, 3.0])
    negative = write_table(tmp_path / "n.txt", {"frequency": frequency, "onoise_spectrum": -np.ones(3)})
    assert "negative noise density" in fails(main, [negative, "--gain", 1, "--weight", "none", "--name", "n"], capsys)

    done = command("noise", path, "--column", "inoise_spectrum", "--gain", 1, "--weight", "none", "--name", "n")
    assert done.returncode == 2
    assert "missing column inoise_spectrum" in done.stderr
