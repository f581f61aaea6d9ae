import pytest

from measure_signals import call, fails, row_table
from measure.leak import main

VR = [2.60, 2.60, 2.60]
VS = [2.30, 2.60, 2.60]


@pytest.mark.parametrize("leak", [0.5, -0.2])
def test_leak_in_percent_of_the_bright_step(tmp_path, capsys, leak):
    vout = [4 * 0.3, 4 * (0.3 * leak / 100 + 20e-6), 4 * 20e-6]
    path = row_table(tmp_path / "t.txt", VR, VS, vout)
    result = call(main, [path, "--gain", 4, "--bright-row", 0, "--dark-row", 1, "--ref-row", 2], capsys)
    assert result["leak_pct"] == pytest.approx(leak, abs=1e-5)
    assert result["bright_step_v"] == pytest.approx(0.3, abs=1e-9)


def test_bad_inputs_fail(tmp_path, capsys):
    path = row_table(tmp_path / "t.txt", VR, VS, [1.2, 0, 0])
    rows = ["--bright-row", 0, "--dark-row", 1, "--ref-row", 2]
    assert "must come after" in fails(main, [path, "--gain", 4, "--bright-row", 1, "--dark-row", 0, "--ref-row", 2],
                                      capsys)
    assert "steps only" in fails(main, [path, "--gain", 4, "--bright-row", 1, "--dark-row", 2, "--ref-row", 0],
                                 capsys)
    assert "no complete row 3" in fails(main, [path, "--gain", 4, "--bright-row", 0, "--dark-row", 3, "--ref-row", 2],
                                        capsys)
    assert "--gain must be positive" in fails(main, [path, "--gain", -4] + rows, capsys)
