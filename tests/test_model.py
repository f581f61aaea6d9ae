import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.table import MeasureError
from model import bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

# A parameter set with every error term of our order at zero
PARAMETERS = {
    "A_SF_X1": 0.8, "A_SF_X4": 0.8, "COL_RESET": 1.5, "CS": 500e-15, "CP": 5e-15,
    "CX_RST": 0.0, "CX_SIG": 0.0, "CCOL_RST": 0.0, "CCOL_SIG": 0.0, "CTOT_RST": 505e-15, "CTOT_SIG": 505e-15,
    "CF_X4": 100e-15, "CF_X1": 400e-15, "LOOP_GAIN_X4": 1e12, "LOOP_GAIN_X1": 1e12,
    "TAU_X4": 1e-9, "TAU_X1": 1e-9, "SLEW": 1e12, "TAU_AZ": 1e-9, "C_LINE": 1e-12, "TAU_COL": 0.0,
    "JUMP_SIG": 0.0, "JUMP_SIG_DARK": 0.0, "JUMP_RST": 0.0, "INJECTION": 0.0, "CM_MOVE": 0.0,
    "PREVIOUS_ROW": 0.0, "NOISE": 0.0, "OFFSET_SEED": 7, "OFFSET_SIGMA": 10e-3, "SETTLE_STEP": 0.25,
}
K = 5e-15 / 505e-15

# extracted couplings of the same order as the drawn core's, ten times larger
COUPLED = {"CX_RST": 4e-15, "CX_SIG": 5e-15, "CCOL_RST": 9e-15, "CCOL_SIG": 8e-15,
           "CTOT_RST": 540e-15, "CTOT_SIG": 530e-15}


def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def plates(tmp_path, conventional, **couplings):
    icarus()
    image = tmp_path / "plates.vvp"
    overrides = [f"-Pplates.{name}={value!r}" for name, value in couplings.items()]
    build = subprocess.run(["iverilog", "-g2012", "-s", "plates", "-P", f"plates.CONVENTIONAL={int(conventional)}",
                            *overrides, "-o", str(image), str(CASES / "plates.sv"),
                            str(ROOT / "model" / "column_model.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("held =")]


# CHARGE EQUATIONS
def test_our_order_ignores_offsets_and_previous_row(tmp_path):
    held = plates(tmp_path, conventional=False)
    assert held[:2] == [0.0, 0.0]
    # bright row: Csig holds 1.34 V, Crst follows the column to 1.5 V and pulls Csig up by K
    assert held[2] == pytest.approx(5 * 0.16 * (1 - K), rel=1e-9)


def test_conventional_order_by_hand(tmp_path):
    held = plates(tmp_path, conventional=True)

    # row 1: both plates start at 1.5 V, the pixel sits 10 mV higher
    column = 1.51
    crst = 1.5 + K * (column - 1.5)
    csig = column + K * (column - crst)
    first = 5 * (column - csig)
    merged = 0.5 * (column + csig)

    # row 2: the crowbar level of row 1 is where both plates start
    column = 1.495
    crst = merged + K * (column - merged)
    csig = column + K * (column - crst)
    second = 5 * (column - csig)
    merged = 0.5 * (column + csig)

    # row 3: bright, the column steps from 1.34 V to 1.5 V
    crst = merged + K * (1.34 - merged)
    csig = 1.34 + K * (1.5 - crst)
    third = 5 * (1.5 - csig)

    assert held == pytest.approx([first, second, third], rel=1e-9, abs=1e-15)
    assert first == pytest.approx(-5 * K * (1 - K) * 0.01)
    assert abs(third - 5 * 0.16 * (1 - K)) > 1e-3


def test_our_order_with_every_coupling_by_hand(tmp_path):
    held = plates(tmp_path, conventional=False, **COUPLED)

    # Csig floats at 1.34 V while the column and Crst rise to 1.5 V (equation 16, charge form)
    sig = 1.34 + (COUPLED["CCOL_SIG"] + 5e-15) * 0.16 / COUPLED["CTOT_SIG"]
    rst = 1.5
    weights = COUPLED["CTOT_SIG"] - 5e-15, COUPLED["CTOT_RST"] - 5e-15
    mean = (weights[0] * sig + weights[1] * rst) / sum(weights)
    charge = 500e-15 * (rst - sig) + COUPLED["CX_RST"] * (mean - rst) - COUPLED["CX_SIG"] * (mean - sig)
    assert held[2] == pytest.approx(charge / 100e-15, rel=1e-9)

    # to first order the column's coupling adds to Cp and the crossed ones come off Cs, 2.4 % here
    first_order = (1 - 13e-15 / 530e-15) * (1 - 4.5e-15 / 500e-15) / (1 - K)
    assert held[2] / (5 * 0.16 * (1 - K)) == pytest.approx(first_order, abs=2e-4)


def test_conventional_order_with_every_coupling_by_hand(tmp_path):
    held = plates(tmp_path, conventional=True, **COUPLED)
    cp, ctot_sig, ctot_rst = 5e-15, COUPLED["CTOT_SIG"], COUPLED["CTOT_RST"]
    ccol_sig, ccol_rst = COUPLED["CCOL_SIG"], COUPLED["CCOL_RST"]

    def both_float(sig, rst, column_move):
        # the two floating plates' charge equations solved together
        det = ctot_sig * ctot_rst - cp * cp
        right_sig, right_rst = ccol_sig * column_move, ccol_rst * column_move
        return (sig + (ctot_rst * right_sig + cp * right_rst) / det,
                rst + (ctot_sig * right_rst + cp * right_sig) / det)

    def row(merged, previous, signal, reset):
        sig, rst = both_float(merged, merged, signal - previous)
        rst += cp * (signal - sig) / ctot_rst
        sig = signal
        sig, rst = both_float(sig, rst, reset - signal)
        sig += cp * (reset - rst) / ctot_sig
        rst = reset
        weights = ctot_sig - cp, ctot_rst - cp
        mean = (weights[0] * sig + weights[1] * rst) / sum(weights)
        charge = 500e-15 * (rst - sig) + COUPLED["CX_RST"] * (mean - rst) - COUPLED["CX_SIG"] * (mean - sig)
        return charge / 100e-15, mean

    # rows of plates.sv: offsets of 10 and -5 mV, then a bright row
    first, merged = row(1.5, 1.5, 1.51, 1.51)
    second, merged = row(merged, 1.51, 1.495, 1.495)
    third, _ = row(merged, 1.495, 1.34, 1.5)
    assert held == pytest.approx([first, second, third], rel=1e-9, abs=1e-15)


def test_jump_of_csig_is_a_gain_term(tmp_path):
    # a plate that jumps by 2e-3 of its column level below the reset level reads 0.2 % more signal,
    # which Cp does not share
    plain = plates(tmp_path, conventional=False)
    jumped = plates(tmp_path, conventional=False, JUMP_SIG=2e-3)
    assert jumped[:2] == [0.0, 0.0]
    assert jumped[2] / plain[2] == pytest.approx(1 + 2e-3 / (1 - K), rel=1e-6)


# FRAME RECORDS
def frame(tmp_path, **changes):
    icarus()
    return bench.frame_run(tmp_path, PARAMETERS | changes)


def test_frame_fpn_in_both_orders(tmp_path):
    figures = frame(tmp_path)
    # Each dark pixel reads -K (its offset less the previous pixel's) at the pixel node, so the
    # spread within a column is K sqrt(2) sigma / A_sf.
    expected = K * math.sqrt(2) * 10e-3 / 0.8 * 1e6
    assert figures["fpn_conv_uv"] == pytest.approx(expected, rel=0.15)
    assert figures["fpn_ours_uv"] == 0.0
    assert figures["gain_x1"] == pytest.approx(0.8 * (1 - K) * 1.25, rel=1e-6)
    assert figures["gain_x4"] == pytest.approx(0.8 * (1 - K) * 5, rel=1e-6)


def test_frame_residual_is_the_memory(tmp_path):
    # s_sig opens 19 clocks after auto-zero starts, so a bright row leaves exp(-1.9 us / tau).
    # The gain rows carry the square of that share, under 0.1 % of the figure here.
    figures = frame(tmp_path, TAU_AZ=0.5e-6)
    assert figures["residual_x1_pct"] == pytest.approx(100 * math.exp(-3.8), rel=2e-3)
    assert figures["residual_x4_pct"] == pytest.approx(100 * math.exp(-3.8), rel=2e-3)


def test_frame_residual_takes_the_previous_row(tmp_path):
    # the bright row's column step times PREVIOUS_ROW, against that step through Cs/(Cs + Cp)
    figures = frame(tmp_path, PREVIOUS_ROW=-2e-5)
    assert figures["residual_x1_pct"] == pytest.approx(100 * -2e-5 / (1 - K), rel=1e-3)
    assert figures["residual_x4_pct"] == pytest.approx(100 * -2e-5 / (1 - K), rel=1e-3)


def test_frame_our_fpn_follows_the_injection(tmp_path):
    # With a term of our order the ratio is that term against the conventional one.
    figures = frame(tmp_path, INJECTION=1e-3)
    expected = K * (1 - K) * math.sqrt(2) / (1e-3 * (1 - K))
    assert figures["fpn_conv_uv"] / figures["fpn_ours_uv"] == pytest.approx(expected, rel=0.2)


def test_frame_conventional_residual_is_half_the_coupling(tmp_path):
    figures = frame(tmp_path)
    assert figures["residual_conv_x1_pct"] == pytest.approx(-100 * K / 2, rel=0.05)
    assert figures["residual_x1_pct"] == 0.0


def test_frame_settling_slews_then_settles(tmp_path):
    # Read on the held waveform: a full-scale x4 step slews at 1 V/us down to 0.3 V, then
    # settles as tau ln(0.3 V / 1 mV).
    figures = frame(tmp_path, SLEW=1e6, TAU_X4=0.3e-6)
    step = figures["settling_step_v"]
    assert step == pytest.approx(0.25 * 0.8 * 5 * (1 - K), rel=1e-6)
    assert figures["settling_us"] == pytest.approx(step - 0.3 + 0.3 * math.log(300), rel=2e-3)


def test_frame_settling_follows_the_step(tmp_path):
    # without slewing the time is tau ln(step / 1 mV), so a step of a fifth takes tau ln(5) less
    full = frame(tmp_path / "full", TAU_X4=0.2e-6)
    small = frame(tmp_path / "small", TAU_X4=0.2e-6, SETTLE_STEP=0.05)
    assert full["settling_us"] - small["settling_us"] == pytest.approx(0.2 * math.log(5), rel=5e-3)


def test_frame_unsettled_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="vvp exited"):
        frame(tmp_path, TAU_X4=2e-6)
    assert "has not settled" in (tmp_path / "column_frame.log").read_text()


def test_frame_column_return_leaves_a_residual(tmp_path):
    # With the column back in 0.3 us, clock 5 to clock 20 leaves exp(-5) of the kick. The plates
    # sit half the bright step below the dark column and share it with C_LINE, so Csig holds a
    # level below the dark one, which reads as light.
    figures = frame(tmp_path, TAU_COL=0.3e-6, C_LINE=1010e-15)
    share = 1010e-15 / 2020e-15
    expected = share * 0.5 * math.exp(-1.5 / 0.3)
    assert figures["residual_x1_pct"] == pytest.approx(100 * expected, rel=0.02)
    assert figures["residual_x4_pct"] == pytest.approx(100 * expected, rel=0.02)


def test_gain_only_run_matches_the_frame(tmp_path):
    figures = frame(tmp_path / "frame", **COUPLED)
    assert bench.gain_only(tmp_path / "gain", PARAMETERS | COUPLED) == pytest.approx(figures["gain_x4"], rel=1e-6)


def test_frame_noise_is_referred_to_the_pixel(tmp_path):
    figures = frame(tmp_path, NOISE=300e-6)
    assert figures["noise_uv"] == pytest.approx(300, rel=0.1)


def test_frame_watchdog_stops_a_run_without_valid(tmp_path):
    # a watchdog shorter than the run stands in for a sequencer that never raises valid
    icarus()
    (tmp_path / "model_parameters.svh").write_text(bench.parameter_file(PARAMETERS | {"GAIN_ONLY": 0}))
    image = tmp_path / "frame.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "column_frame",
                            "-P", "column_frame.WATCHDOG_CLOCKS=500", "-o", str(image), *map(str, bench.SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no result after 500 clocks" in result.stdout + result.stderr
    assert "gain_x4 =" not in result.stdout


def test_frame_missing_parameter_fails(tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["CP"]
    with pytest.raises(MeasureError, match="CP"):
        bench.frame_run(tmp_path, parameters)


def test_frame_garbled_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="TAU_AZ"):
        bench.frame_run(tmp_path, PARAMETERS | {"TAU_AZ": float("nan")})


# BLOCK RESULTS
def test_capacitors_of_a_small_core():
    wiring, devices = bench.core_capacitors(CASES / "core_small.spice")
    mim = {("18.2u", "18.2u"): 500e-15, ("8.23u", "8.23u"): 100e-15}
    values = bench.capacitor_parameters(wiring, devices, mim)
    assert values["CP"] == pytest.approx(0.8e-15)
    assert values["CS"] == pytest.approx(501e-15)
    # each summing node's 0.1 fF to the other output comes off its Cf
    assert values["CF_X4"] == pytest.approx(101.9e-15)
    assert values["CF_X1"] == pytest.approx(402.4e-15)
    assert values["CX_RST"] == pytest.approx(0.4e-15)
    assert values["CX_SIG"] == pytest.approx(0.45e-15)
    assert values["CCOL_RST"] == pytest.approx(0.9e-15)
    assert values["CCOL_SIG"] == pytest.approx(0.85e-15)
    assert values["CTOT_RST"] == pytest.approx(513.1e-15)
    assert values["CTOT_SIG"] == pytest.approx(503.1e-15)
    factors = bench.feedback_factors(wiring, devices, mim, values)
    assert factors["BETA_X4"] == pytest.approx(101.9 / 627.0)


def test_capacitors_need_every_coupling(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("".join(line for line in (CASES / "core_small.spice").read_text().splitlines(True)
                               if not line.startswith("C15")))
    wiring, devices = bench.core_capacitors(netlist)
    with pytest.raises(MeasureError, match="CCOL_SIG"):
        bench.capacitor_parameters(wiring, devices, {("18.2u", "18.2u"): 500e-15, ("8.23u", "8.23u"): 100e-15})


def test_capacitors_need_an_extracted_core(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core INP INN\nX1 inp xcds_csig_col cap_cmim w=18.2u l=18.2u\n.ends core\n")
    with pytest.raises(MeasureError, match="extracted"):
        bench.core_capacitors(netlist)


def test_capacitors_garbled_value_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core INP INN\nC1 inp inn 3.q4f\n.ends core\n")
    with pytest.raises(MeasureError, match="garbled"):
        bench.core_capacitors(netlist)


def test_follower_slopes_of_a_known_line():
    pd = [2.65 - 0.05 * index for index in range(13)]
    column = [1.5 + 0.84 * (level - 2.6) + 0.02 * (level < 2.35) * (2.35 - level) for level in pd]
    slopes = bench.follower_slopes(pd, column)
    assert slopes["A_SF_X4"] == pytest.approx(0.84, rel=1e-9)
    assert slopes["A_SF_X1"] < 0.84
    assert slopes["COL_RESET"] == pytest.approx(1.5, rel=1e-9)


def test_follower_slopes_need_levels():
    with pytest.raises(MeasureError):
        bench.follower_slopes([2.6, 2.5], [1.5, 1.4])


SEQUENCE = {"move_a3": 7.0e-6, "move_a4": 1.0e-6, "move_b3": 7.0e-6, "move_b4": 2.5e-6, "out_a3": -2e-4,
            "out_a5": 1.0, "split_1": 1e-9, "split_3": -5e-8, "split_4": -3e-5, "split_5": 0.76,
            "col_sig_a2": 1.0, "col_rst_a2": 1.5, "col_sig_a4": 1.5, "col_sig_b4": 1.475, "col_sig_a5": 1.29,
            "col_sig_b5": 1.45, "jump_sig_a4": -2.50e-3, "jump_sig_b4": -2.58e-3, "jump_rst_a4": -2.40e-3,
            "jump_rst_b4": -2.47e-3, "jump_sig_a5": -2.98e-3, "jump_sig_b5": -2.60e-3,
            "slew_v_per_us": 3.0, "slew_from_ns": 50.0, "slew_to_ns": 2900.0}


def test_sequence_terms_by_hand():
    terms = bench.sequence_terms(SEQUENCE, ratio_x1=1.25)
    assert terms["JUMP_SIG"] == pytest.approx(0.38e-3 / 0.16)
    assert terms["JUMP_SIG_DARK"] == pytest.approx(-0.08e-3 / -0.025)
    assert terms["JUMP_RST"] == pytest.approx(-0.07e-3 / -0.025)
    assert terms["CM_MOVE"] == pytest.approx(-1.5e-6 / -0.025)
    level = 3e-5 / (1.25 * -0.025) - 1.5e-6 / 0.025
    assert terms["INJECTION"] == pytest.approx(level - (2.8e-3 - 3.2e-3))
    assert terms["PREVIOUS_ROW"] == pytest.approx(-5e-8 / (1.25 * 0.5))
    assert terms["floor"] == pytest.approx(1e-9 / (1.25 * 0.5))
    assert terms["SLEW"] == pytest.approx(3e6)


def test_sequence_terms_in_either_order_of_the_slices():
    # b's rows above a's instead of below give the same slopes
    swapped = SEQUENCE | {"col_sig_b4": 1.525, "jump_sig_b4": -2.42e-3, "jump_rst_b4": -2.33e-3,
                          "move_b4": -0.5e-6, "split_4": 3e-5}
    first = bench.sequence_terms(SEQUENCE, 1.25)
    second = bench.sequence_terms(swapped, 1.25)
    for name in ("JUMP_SIG_DARK", "JUMP_RST", "CM_MOVE", "INJECTION"):
        assert second[name] == pytest.approx(first[name])


def test_sequence_terms_need_a_step():
    with pytest.raises(MeasureError, match="too small"):
        bench.sequence_terms(SEQUENCE | {"col_sig_b5": 1.30}, 1.25)
    with pytest.raises(KeyError):
        bench.sequence_terms({name: value for name, value in SEQUENCE.items() if name != "split_3"}, 1.25)


def test_slew_against_its_time_constant():
    bench.check_slew(3e6, 150e-9, 1.0)
    bench.check_slew(3e6, 150e-9, -1.0)
    # the crowbar spike of the first model, 59 V/us, would settle 1 V within its own tau
    with pytest.raises(MeasureError, match="spike"):
        bench.check_slew(59e6, 156e-9, 1.0)
    with pytest.raises(MeasureError, match="positive"):
        bench.check_slew(-3e6, 150e-9, 1.0)


def column_run(kick, tau, share=0.3):
    """COL and a plate around the clock-5 edge at 2 us: the plates distance away, COL kicked towards them."""
    time = np.linspace(0, 4e-6, 4001)
    level = 1.45 + 2e-4 * time / 4e-6
    column = level + np.where(time >= 2e-6, share * kick * np.exp(-(time - 2e-6) / tau), 0.0)
    plate = np.where(time < 2e-6, level + kick, column)
    return time, column, plate


@pytest.mark.parametrize("kick", [0.07, -0.05])
def test_column_return_by_hand(kick):
    time, column, plate = column_run(kick, 90e-9)
    back = bench.column_return(time, column, plate, [0.5e-6, 2e-6], [1.0e-6, 3.5e-6], 1)
    assert back["TAU_COL"] == pytest.approx(90e-9, rel=0.02)
    assert back["share"] == pytest.approx(0.3, rel=0.02)


def test_column_return_needs_its_row_and_a_return():
    time, column, plate = column_run(0.07, 90e-9)
    with pytest.raises(MeasureError, match="row 2"):
        bench.column_return(time, column, plate, [0.5e-6, 2e-6], [1.0e-6, 3.5e-6], 2)
    # a column that stays where the plates pulled it
    time, column, plate = column_run(0.07, 1.0)
    with pytest.raises(MeasureError, match="does not move"):
        bench.column_return(time, column, plate, [0.5e-6, 2e-6], [1.0e-6, 3.5e-6], 1)
    time, column, plate = column_run(0.001, 90e-9)
    with pytest.raises(MeasureError, match="too little"):
        bench.column_return(time, column, plate, [0.5e-6, 2e-6], [1.0e-6, 3.5e-6], 1)


def test_removed_coupling_leaves_the_plate_totals():
    changed = bench.removed(PARAMETERS | COUPLED, ["CCOL_RST", "CCOL_SIG"])
    assert changed["CCOL_RST"] == changed["CCOL_SIG"] == 0.0
    assert changed["CTOT_RST"] == pytest.approx(531e-15)
    assert changed["CTOT_SIG"] == pytest.approx(522e-15)
    changed = bench.removed(PARAMETERS | COUPLED, ["CP"])
    assert changed["CTOT_RST"] == pytest.approx(535e-15)
    assert changed["CTOT_SIG"] == pytest.approx(525e-15)


def test_loop_terms_by_hand():
    figures = {"a0_db": 80.0, "ugf_x4_mhz": 1.0, "ugf_x1_mhz": 2.0, "ugf_az_mhz": 4.0}
    terms = bench.loop_terms(figures, {"BETA_X4": 0.2, "BETA_X1": 0.5})
    assert terms["LOOP_GAIN_X4"] == pytest.approx(2000)
    assert terms["LOOP_GAIN_X1"] == pytest.approx(5000)
    assert terms["TAU_X4"] == pytest.approx(159.155e-9, rel=1e-5)
    assert terms["TAU_AZ"] == pytest.approx(39.789e-9, rel=1e-4)


def test_loop_terms_reject_a_missed_crossing():
    figures = {"a0_db": 80.0, "ugf_x4_mhz": -1.0, "ugf_x1_mhz": 2.0, "ugf_az_mhz": 4.0}
    with pytest.raises(MeasureError, match="ugf_x4_mhz"):
        bench.loop_terms(figures, {"BETA_X4": 0.2, "BETA_X1": 0.5})


def test_noise_terms_add_in_quadrature():
    figures = dict.fromkeys(bench.NOISE_TERMS, 0.0) | {"noise_sig_uv": 300.0, "noise_hold_uv": 400.0}
    assert bench.noise_total(figures) == pytest.approx(500e-6)


# FIGURES
FRAME = {"gain_x1": 1.0, "gain_x4": 4.02, "fpn_ours_uv": 2.0, "fpn_conv_uv": 30.0, "residual_x1_pct": 0.01,
         "residual_x4_pct": -0.03, "residual_conv_x1_pct": -0.07, "residual_conv_x4_pct": -0.08,
         "noise_uv": 330.0, "settling_us": 1.2}


def test_summary_picks_the_worse_residual_in_either_order():
    first = dict(bench.summary(FRAME, 4.0))
    swapped = dict(bench.summary(FRAME | {"residual_x1_pct": -0.03, "residual_x4_pct": 0.01}, 4.0))
    assert first["residual_pct"] == pytest.approx(0.03)
    assert swapped["residual_pct"] == pytest.approx(0.03)
    assert first["gain_x4_error_pct"] == pytest.approx(0.5)
    assert first["fpn_ratio"] == pytest.approx(15.0)


def test_summary_needs_a_denominator():
    with pytest.raises(MeasureError, match="denominator"):
        bench.summary(FRAME | {"fpn_ours_uv": 0.0}, 4.0)


def test_parameter_file_lists_every_parameter():
    text = bench.parameter_file(PARAMETERS | {"GAIN_ONLY": 0})
    assert "`define CP 5e-15" in text
    assert len(text.splitlines()) == len(bench.MODEL_PARAMETERS)


def test_prepared_deck_keeps_the_corner_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp 85\n.param vdd=3.15\n")
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param vdd=3.3\nv1 a 0 {vdd}\nbcm cm 0 v=v(xcore.xcds.csig_col)\n.end\n")
    text = bench.prepared(deck, header, tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines.index(".param vdd=3.15") > lines.index(".param vdd=3.3")
    assert "v(xcore.xcds_csig_col)" in text


def test_prepared_deck_missing_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.15\n")
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(MeasureError, match="nowhere"):
        bench.prepared(deck, header, tmp_path / "cells.spice")


def test_noise_header_is_at_85_c(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ff\n.temp -20\n.param vdd=3.45\n")
    text = bench.noise_header(header, tmp_path).read_text()
    assert ".temp 85\n" in text and "-20" not in text and ".param vdd=3.45" in text
    header.write_text(".lib models mos_ff\n.param vdd=3.45\n")
    with pytest.raises(MeasureError, match="found 0 lines to change for noise"):
        bench.noise_header(header, tmp_path)
