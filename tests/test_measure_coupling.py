import pytest

from measure_signals import call, fails
from measure.coupling import main

EXTRACTED = """.subckt other A B
Cw0 A B 9e-15
.ends other
.subckt core COL xcds_crst_col xcds_csig_col VSS
X0 xcds_csig_col XFER xcds_crst_col VSS sg13_hv_nmos w=1u l=0.45u
Cw1 xcds_crst_col xcds_csig_col 7.5e-16
Cw2 xcds_csig_col xcds_crst_col 0.25f
Cw3 xcds_crst_col VSS 4e-15
Cw4 COL
+ xcds_csig_col 1.1e-15
.ends core
"""
NETS = ["--between", "xcds_crst_col,xcds_csig_col"]


@pytest.mark.parametrize("order", [NETS[1], "xcds_csig_col,xcds_crst_col"])
def test_coupling_sums_both_orders_of_the_pair(tmp_path, capsys, order):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    result = call(main, [path, "--between", order], capsys)
    assert result["cp_ff"] == pytest.approx(1.0, abs=1e-9)


def test_schematic_or_garbled_netlists_fail(tmp_path, capsys):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt core COL VSS\nxcds COL inp inn cds_pair\n.ends core\n")
    assert "is the cell extracted" in fails(main, [schematic] + NETS, capsys)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.replace("0.25f", "0.2.5f"))
    assert "garbled capacitance" in fails(main, [garbled] + NETS, capsys)
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert "no subcircuit amp" in fails(main, [path, "--cell", "amp"] + NETS, capsys)
    assert "two different nets" in fails(main, [path, "--between", "a,a"], capsys)
    assert "no such file" in fails(main, [tmp_path / "none.spice"] + NETS, capsys)
