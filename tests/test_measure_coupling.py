import shutil
from pathlib import Path

import pytest

from measure_signals import call, fails
from measure.coupling import main

CASES = Path(__file__).parent / "cases"
CORE = CASES / "coupling_core.spice"
ARRAY = CASES / "coupling_array.spice"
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


def swapped(tmp_path, source, first, second):
    text = source.read_text()
    text = text.replace(first, "@").replace(second, first).replace("@", second)
    path = tmp_path / source.name
    path.write_text(text)
    return path


# BETWEEN TWO NETS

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
    cut = tmp_path / "cut.spice"
    cut.write_text(EXTRACTED.replace("Cw3 xcds_crst_col VSS 4e-15", "Cw3 xcds_crst_col VSS"))
    assert "garbled capacitor line" in fails(main, [cut] + NETS, capsys)
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert "no subcircuit amp" in fails(main, [path, "--cell", "amp"] + NETS, capsys)
    assert "two different nets" in fails(main, [path, "--between", "a,a"], capsys)
    assert "no such file" in fails(main, [tmp_path / "none.spice"] + NETS, capsys)


# MIRRORED HALVES

def test_halves_read_known_couplings(capsys):
    result = call(main, [CORE, "--halves"], capsys)
    assert result["cp_ff"] == pytest.approx(0.8)
    assert result["crst_col_inp_ff"] == pytest.approx(0.3)
    assert result["csig_col_inn_ff"] == pytest.approx(0.2)
    assert result["crst_col_col_ff"] == pytest.approx(0.9)
    assert result["csig_col_col_ff"] == pytest.approx(0.7)
    assert result["gate_charge_crst_srst_fc"] == pytest.approx(3.3 * 0.02)
    assert result["gate_charge_csig_srst_fc"] == pytest.approx(-3.3 * 0.02)
    assert result["gate_charge_diff_srst_fc"] == pytest.approx(3.3 * 0.04)
    assert result["gate_charge_crst_ssig_fc"] == pytest.approx(3.3 * 0.02)
    assert result["gate_charge_csig_ssig_fc"] == pytest.approx(-3.3 * 0.05)
    assert result["gate_charge_diff_xfer_fc"] == pytest.approx(0.0, abs=1e-12)
    assert result["outp_outn_cmc_diff_ff"] == pytest.approx(2.0)
    assert result["outp_outn_vss_diff_ff"] == pytest.approx(0.0, abs=1e-12)
    assert result["outn_vddh_ff"] == pytest.approx(2.5)
    assert result["outp_outn_vddh_diff_ff"] == pytest.approx(3.5)
    assert result["x1platep_x1platen_vddh_diff_ff"] == pytest.approx(12.3)
    assert result["platep_platen_cmc_diff_ff"] == 0.0
    assert result["inp_inn_cmc_diff_ff"] == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [("OUTP", "OUTN"), ("xcds_crst_col", "xcds_csig_col")])
def test_halves_differences_hold_in_both_orders(tmp_path, capsys, first, second):
    straight = call(main, [CORE, "--halves"], capsys)
    other = call(main, [swapped(tmp_path, CORE, first, second), "--halves"], capsys)
    for name in ("outp_outn_cmc_diff_ff", "outp_outn_vddh_diff_ff", "gate_charge_diff_srst_fc",
                 "gate_charge_diff_ssig_fc"):
        assert other[name] == pytest.approx(straight[name])
    if first == "OUTP":
        assert other["outp_cmc_ff"] == pytest.approx(straight["outn_cmc_ff"])
    else:
        assert other["gate_charge_crst_srst_fc"] == pytest.approx(straight["gate_charge_csig_srst_fc"])


def test_halves_fail_on_a_missing_net(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text("".join(line + "\n" for line in CORE.read_text().splitlines() if "xfb_x1inn" not in line))
    assert "touches xfb_x1inn" in fails(main, [path, "--halves"], capsys)
    assert "no such file" in fails(main, [tmp_path / "none.spice", "--halves"], capsys)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CORE.read_text().replace("1.5e-15", "1.5e-1x5"))
    assert "garbled capacitance" in fails(main, [garbled, "--halves"], capsys)


# NEIGHBOURING COLUMNS

def test_columns_read_neighbour_couplings(capsys):
    result = call(main, [ARRAY, "--cell", "core_array", "--columns", "3"], capsys)
    assert result["col0_crst_col_col1_crst_col_ff"] == pytest.approx(1.6)
    assert result["col1_crst_col_col2_crst_col_ff"] == pytest.approx(1.2)
    assert result["col0_inn_col1_inp_ff"] == pytest.approx(0.6)
    assert result["col1_inp_col2_inn_ff"] == 0.0
    assert result["col1_crst_col_col2_inn_ff"] == pytest.approx(0.1)
    assert result["col1_crst_col_neighbours_ff"] == pytest.approx(2.9)
    assert result["col0_crst_col_neighbours_ff"] == pytest.approx(1.6)
    assert result["neighbour_worst_ff"] == pytest.approx(1.6)
    assert not any(name.startswith("col0_") and "_col2_" in name for name in result)


def test_columns_worst_in_both_orders(tmp_path, capsys):
    path = swapped(tmp_path, ARRAY, "1.6e-15", "1.2e-15")
    result = call(main, [path, "--cell", "core_array", "--columns", "3"], capsys)
    assert result["col1_crst_col_col2_crst_col_ff"] == pytest.approx(1.6)
    assert result["neighbour_worst_ff"] == pytest.approx(1.6)


def test_columns_fail_on_missing_or_unknown_nets(tmp_path, capsys):
    arguments = ["--cell", "core_array", "--columns", "3"]
    assert "touches xcol3_xcds_crst_col" in fails(main, [ARRAY, "--cell", "core_array", "--columns", "4"], capsys)
    assert "unknown core net" in fails(main, [ARRAY, "--nets", "inp,bogus"] + arguments, capsys)
    assert "at least two columns" in fails(main, [ARRAY, "--cell", "core_array", "--columns", "1"], capsys)
    assert "no subcircuit core_array" in fails(main, [CORE, *arguments], capsys)
    path = tmp_path / "array.spice"
    shutil.copy(ARRAY, path)
    path.write_text(path.read_text().replace("6e-16", "NaNf"))
    assert "garbled capacitance 'NaNf'" in fails(main, [path] + arguments, capsys)
