import pytest

from measure_signals import call, fails
from measure.openloop import main

FLAT = """* core, extracted
.subckt core COL OUTP OUTN VBNC VBPC VDDH VSS
X0 OUTN VBPC a_1 VDDH sg13_hv_pmos w=3u l=1u
X1 a_2 VBPC OUTP VDDH sg13_hv_pmos w=3u l=1u
X2 OUTN VBNC a_3 VSS sg13_hv_nmos w=3u l=1u
X3 a_4 VBNC OUTP VSS sg13_hv_nmos
+ w=3u l=1u
X4 OUTP AZ inp VSS sg13_hv_nmos w=1u l=0.45u
X5 inp OUTN cap_cmim w=8.3u l=8.3u
Cw0 OUTP inp 1e-16
.ends core
"""

HIERARCHICAL = """.subckt ota INP INN OUTP OUTN VBPC
X0 OUTN VBPC a VDDH sg13_hv_pmos w=3u l=1u
.ends ota
.subckt core COL OUTP OUTN VBPC
xota inp inn OUTP OUTN VBPC ota
xfb inp inn OUTP OUTN feedback
.ends core
"""


def opened(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.strip()}


def test_flat_core_opens_every_output_cascode(tmp_path, capsys):
    source = tmp_path / "cells.spice"
    source.write_text(FLAT)
    result = call(main, [source, tmp_path / "open.spice"], capsys)
    assert result["opened_terminals"] == 4
    lines = opened(tmp_path / "open.spice")
    assert lines[".subckt"][1:4] == ["core_open", "COL", "OUTP"]
    assert lines[".subckt"][-2:] == ["AOUTP", "AOUTN"]
    assert lines["X0"][1] == "AOUTN" and lines["X1"][3] == "AOUTP"
    assert lines["X2"][1] == "AOUTN" and lines["X3"][3] == "AOUTP"
    assert lines["X3"][-1] == "l=1u"
    assert lines["X4"][1] == "OUTP" and lines["X5"][2] == "OUTN" and lines["Cw0"][1] == "OUTP"
    assert lines[".ends"] == [".ends", "core_open"]


def test_schematic_core_moves_the_amplifier_outputs(tmp_path, capsys):
    source = tmp_path / "cells.spice"
    source.write_text(HIERARCHICAL)
    result = call(main, [source, tmp_path / "open.spice"], capsys)
    assert result["opened_terminals"] == 2
    lines = opened(tmp_path / "open.spice")
    assert lines["xota"][3:5] == ["AOUTP", "AOUTN"]
    assert lines["xfb"][3:5] == ["OUTP", "OUTN"]
    assert lines["X0"][1] == "OUTN"


def test_missing_or_garbled_netlists_fail(tmp_path, capsys):
    output = tmp_path / "open.spice"
    assert "no such file" in fails(main, [tmp_path / "none.spice", output], capsys)
    one_sided = tmp_path / "one.spice"
    one_sided.write_text(FLAT.replace("X2 OUTN VBNC", "X2 a_5 VBNC"))
    assert "VBNC on OUTN" in fails(main, [one_sided, output], capsys)
    unended = tmp_path / "unended.spice"
    unended.write_text(FLAT.replace(".ends core\n", ""))
    assert "has no .ends" in fails(main, [unended, output], capsys)
    assert "no subcircuit amp" in fails(main, [one_sided, output, "--cell", "amp"], capsys)
    twice = tmp_path / "twice.spice"
    twice.write_text(HIERARCHICAL.replace("xfb inp inn OUTP OUTN feedback", "xota2 inp inn OUTP OUTN VBPC ota"))
    assert "2 instances of ota" in fails(main, [twice, output], capsys)
