import shutil

import pytest

from measure_signals import call, fails
from measure.spicerun import main

DECK = """divider of two resistors
v1 top 0 1.2
r1 top middle 3k
.control
op
let share = v(middle)
print share
.endc
.end
"""


@pytest.fixture(autouse=True)
def tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_figures_come_from_the_simulation(tmp_path, capsys):
    deck = tmp_path / "divider.spice"
    deck.write_text(DECK)
    lower = tmp_path / "lower.spice"
    lower.write_text("r2 middle 0 1k\n")
    run = tmp_path / "run"
    run.mkdir()
    result = call(main, [deck, "--dir", run, "--include", lower, "--expect", "share"], capsys)
    assert result["share"] == pytest.approx(0.3, rel=1e-6)
    assert (run / "divider.log").is_file()


def test_failed_or_incomplete_runs_fail(tmp_path, capsys):
    deck = tmp_path / "divider.spice"
    deck.write_text(DECK)
    lower = tmp_path / "lower.spice"
    lower.write_text("r2 middle 0 1k\n")
    run = tmp_path / "run"
    run.mkdir()
    common = ["--dir", run, "--include", lower]
    assert "printed no ratio" in fails(main, [deck] + common + ["--expect", "share,ratio"], capsys)
    assert "no such file" in fails(main, [deck, "--dir", run, "--include", tmp_path / "none.spice",
                                          "--expect", "share"], capsys)
    broken = tmp_path / "broken.spice"
    broken.write_text(DECK.replace("let share = v(middle)", "let share = v(nowhere)"))
    assert "ngspice" in fails(main, [broken] + common + ["--expect", "share"], capsys)
    assert "no such folder" in fails(main, [deck, "--dir", tmp_path / "none", "--expect", "share"], capsys)
