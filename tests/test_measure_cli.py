import argparse

import pytest

import measure_signals  # noqa: F401
from measure.cli import label, number, number_list, number_map, run
from measure.table import MeasureError


def test_numbers():
    assert number("-2.5e-3") == -2.5e-3
    assert number_list("1,4") == [1.0, 4.0]
    assert number_map("1:0.6,4:0.25") == {1.0: 0.6, 4.0: 0.25}
    assert label(4.0) == "x4"
    for text in ("nan", "inf", "1,2", "0x1"):
        with pytest.raises(argparse.ArgumentTypeError):
            number(text)
    with pytest.raises(argparse.ArgumentTypeError, match="not KEY:VALUE"):
        number_map("1:0.6,4")


def test_run_prints_figures(capsys):
    run(lambda argv: [("gain_x4", 4.0125), ("rows", 3), ("sign_ok", True)], [])
    assert capsys.readouterr().out == "gain_x4 = 4.0125\nrows = 3\nsign_ok = 1\n"


@pytest.mark.parametrize("value, message", [(float("nan"), "bad came out as nan"), (None, "bad input")])
def test_run_exits_2_with_one_line(capsys, value, message):
    def main(argv):
        if value is None:
            raise MeasureError("bad input")
        return [("good", 1.0), ("bad", value)]

    with pytest.raises(SystemExit) as stop:
        run(main, [])
    captured = capsys.readouterr()
    assert stop.value.code == 2
    assert captured.out == ""
    assert captured.err == f"measure: error: {message}\n"
