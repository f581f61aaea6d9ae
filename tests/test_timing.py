import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import timing  # noqa: E402

HEADER = "clock rs prst s_sig s_rst az xfer cm1 cm2 g1 valid"


def trace_text(rows):
    """rows of (rs, valid), the other outputs low"""
    lines = [HEADER]
    for clock, (rs, valid) in enumerate(rows):
        lines.append(f"{clock} {rs} 0 0 0 0 0 0 0 0 {valid}")
    return "\n".join(lines) + "\n"


def test_first_valid_row_is_found():
    # rows start at clocks 1, 6 and 11; valid is high in the hold of the second row only
    rows = [(0, 0)] + [(1, 0)] * 3 + [(0, 0)] * 2 + [(1, 0)] * 3 + [(0, 1)] * 2 + [(1, 0)] * 3 + [(0, 0)]
    assert timing.first_valid_row(timing.parse(trace_text(rows))) == (6, 11)


def test_row_not_whole_fails():
    rows = [(0, 0)] + [(1, 0)] * 3 + [(0, 1)] * 2
    with pytest.raises(timing.TraceError, match="not whole"):
        timing.first_valid_row(timing.parse(trace_text(rows)))
    with pytest.raises(timing.TraceError, match="never rises"):
        timing.first_valid_row(timing.parse(trace_text([(0, 0), (1, 0), (0, 0), (1, 0)])))


def test_garbled_trace_fails():
    good = trace_text([(0, 0), (1, 0), (0, 1)])
    with pytest.raises(timing.TraceError, match="header"):
        timing.parse(good.replace("valid", "ready"))
    with pytest.raises(timing.TraceError, match="line 3"):
        timing.parse(good.replace("1 1 0 0", "1 x 0 0", 1))
    with pytest.raises(timing.TraceError, match="skips a clock"):
        timing.parse(good.replace("\n2 ", "\n3 "))
    with pytest.raises(timing.TraceError, match="fewer than two"):
        timing.parse(HEADER + "\n0 0 0 0 0 0 0 0 0 0 0\n")


def test_sequencer_row_from_icarus(tmp_path):
    trace = timing.parse(timing.simulate(tmp_path, 20))
    start, stop = timing.first_valid_row(trace)
    # one row is 78 clocks and the hold
    assert stop - start == 98
    row = {name: trace[name][start:stop] for name in timing.SIGNALS}
    assert row["s_sig"].tolist().index(1) == 5 and row["s_sig"][5:20].all() and not row["s_sig"][20]
    assert row["xfer"][48:].all() and not row["xfer"][:48].any()
    assert row["valid"][78:].all() and not row["valid"][:78].any()
    timing.plot(trace, start, stop, tmp_path / "timing.png", 20)
    assert (tmp_path / "timing.png").stat().st_size > 1000
