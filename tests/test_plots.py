import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure_signals import garble, row_table
from measure import gain as gain_script, linearity as linearity_script, settling as settling_script

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "plots"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CORNERS = ["tt", "ss_hot"]
DARK = 2.6
SEEDS = 3

# linearity rows 2 to 6 up to full scale, a bow of BEND * (step - 0.12)^2 on a gain of 0.98
STEPS = [0.12, 0.24, 0.36, 0.48, 0.6]
BEND = 0.02
# gain rows 2 to 5 at x1, x4, x1, x4
GAIN_STEPS = [0.1, 0.04, 0.4, 0.16]
GAIN_ERROR = [1.002, 3.99, 1.002, 3.99]
# settling row 2 at x4
SETTLED = [1.6, 1.0, 0.4]
TAU = 0.2e-6
NOISE = [61.5, 68.25, 112.0, 265.75, 123.5]


# SYNTHETIC RUN

def post(folder, figures):
    (folder / "post.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures))


def cells(folder, extracted=True):
    core = "* core, extracted by Magic" if extracted else "* core"
    (folder / "cells.spice").write_text(f"* The cells of bench {folder.parent.name}\n{core}\n.subckt core COL\n.ends\n")


def bench(run, name, corner):
    folder = run / "spec" / name / corner
    folder.mkdir(parents=True)
    cells(folder)
    return folder


def make_run(run):
    for corner in CORNERS:
        folder = bench(run, "linearity", corner)
        vout = [0, 0] + [0.98 * step + BEND * (step - STEPS[0]) ** 2 for step in STEPS]
        path = row_table(folder / "linearity.txt", [DARK] * 7, [DARK, DARK] + [DARK - step for step in STEPS], vout)
        post(folder, linearity_script.main([str(path), "--gains", "1", "--rows", "7", "--skip", "2",
                                            "--full-scale", "0.6"]))

        folder = bench(run, "gain", corner)
        vout = [0, 0] + [gain * step for gain, step in zip(GAIN_ERROR, GAIN_STEPS)]
        path = row_table(folder / "gain.txt", [DARK] * 6, [DARK, DARK] + [DARK - step for step in GAIN_STEPS], vout)
        post(folder, gain_script.main([str(path), "--gains", "1,4,1,4,1,4", "--rows", "6", "--skip", "2"]))

        folder = bench(run, "settling", corner)
        path = row_table(folder / "settling.txt", [DARK] * 3, [DARK - 0.1, DARK - 0.1, DARK - 0.25], SETTLED, tau=TAU)
        post(folder, settling_script.main([str(path), "--rows", "3", "--full-scale", "0.25", "--row", "2"]))

        folder = bench(run, "noise", f"{corner}_temp_85")
        shutil.copy(CASES / "noise_run.log", folder / "noise.log")

    for seed in range(1, SEEDS + 1):
        folder = bench(run, "fpn", f"tt_sample_{seed}")
        post(folder, [("fpn_x1_uv", 3 + seed), ("planted_error_uv", 4), ("fpn_conv_uv", 30 + seed),
                      ("leak_pct", 0.001 * seed), ("leak_conv_pct", -0.07 * seed), ("cp_ff", 0.75)])
    return run


@pytest.fixture(scope="module")
def master(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("plots") / "column")


@pytest.fixture
def run(master, tmp_path):
    return Path(shutil.copytree(master, tmp_path / "column"))


def fails(run, tmp_path, capsys):
    out = tmp_path / "out"
    with pytest.raises(SystemExit) as stop:
        plots.main(["--run", str(run), "--out", str(out)])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert not out.exists()
    return error


# PLOTS

def test_every_plot_is_written(master, tmp_path):
    out = tmp_path / "out"
    plots.main(["--run", str(master), "--out", str(out)])
    for name in ("transfer", "inl", "settling", "noise", "fpn"):
        data = (out / f"{name}.png").read_bytes()
        assert data.startswith(b"\x89PNG")
        assert len(data) < 80_000


def test_corners_in_the_same_order_everywhere(master):
    data = plots.load_run(master)
    assert data["corners"] == ["tt", "ss_hot"]
    assert data["fpn"][0] == [1, 2, 3]


# LOADERS

def test_inl_of_a_bent_line(master):
    steps, outputs, inl = plots.linearity(master / "spec/linearity/tt")
    spacing = STEPS[1] - STEPS[0]
    slope = 0.98 + 4 * BEND * spacing
    # residuals of a parabola over five even steps, in units of BEND * spacing^2
    expected = np.array([2, -1, -2, -1, 2]) * BEND * spacing ** 2 / (slope * 0.6) * 100
    assert steps == pytest.approx(STEPS, abs=1e-9)
    assert inl == pytest.approx(expected, abs=1e-6)


def test_transfer_points_by_gain(master):
    points = plots.gain_rows(master / "spec/gain/ss_hot")
    assert sorted(points) == [1, 4]
    steps, outputs = points[4]
    assert steps == pytest.approx([0.04, 0.16], abs=1e-9)
    assert outputs == pytest.approx([3.99 * 0.04, 3.99 * 0.16], abs=1e-6)


def test_settling_crosses_1mv(master):
    times, errors, settle, hold = plots.settling(master / "spec/settling/tt")
    assert settle == pytest.approx(TAU * math.log(0.4 / 1e-3), abs=2e-9)
    assert errors[0] == pytest.approx(-0.4, abs=1e-3)
    assert np.interp(settle, times, errors) == pytest.approx(-1e-3, abs=1e-5)
    assert hold == pytest.approx(30 * 100e-9, abs=1e-9)


def test_noise_terms_read_back_exactly(master):
    terms = plots.noise(master / "spec/noise/tt_temp_85")
    assert terms == NOISE + [326.89390481]


def test_fpn_orders_not_swapped(master):
    seeds, orders, coupling = plots.fpn_seeds(master)
    assert list(orders) == ["parasitic-insensitive", "conventional"]
    fpn, leak = orders["parasitic-insensitive"]
    assert list(fpn) == [4, 5, 6]
    assert leak == pytest.approx([0.001, 0.002, 0.003])
    fpn, leak = orders["conventional"]
    assert list(fpn) == [31, 32, 33]
    assert leak == pytest.approx([-0.07, -0.14, -0.21])
    assert coupling == [0.75]


def test_command_line_fails_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, "doc/plots.py", "--run", str(tmp_path / "none")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stderr == f"plots.py: error: {tmp_path / 'none'}: no such folder\n"


# FAILURES

def test_missing_folders_fail(run, tmp_path, capsys):
    assert "no such folder" in fails(run / "elsewhere", tmp_path, capsys)
    shutil.rmtree(run / "spec/settling")
    assert "spec/settling: no such folder" in fails(run, tmp_path, capsys)


def test_missing_corner_fails(run, tmp_path, capsys):
    shutil.rmtree(run / "spec/noise/ss_hot_temp_85")
    assert "noise ran at tt, gain at tt, ss_hot" in fails(run, tmp_path, capsys)


def test_missing_seed_fails(run, tmp_path, capsys):
    shutil.rmtree(run / "spec/fpn/tt_sample_2")
    assert "seeds 1, 3 are not 1 to 2" in fails(run, tmp_path, capsys)


def test_missing_table_fails(run, tmp_path, capsys):
    (run / "spec/gain/ss_hot/gain.txt").unlink()
    assert "gain.txt: no such file" in fails(run, tmp_path, capsys)


def test_garbled_table_fails(run, tmp_path, capsys):
    garble(run / "spec/linearity/tt/linearity.txt", "vdiff", row=40)
    assert "garbled number '1.2.3e-4' in column vdiff" in fails(run, tmp_path, capsys)


def test_garbled_or_missing_figure_fails(run, tmp_path, capsys):
    log = run / "spec/fpn/tt_sample_3/post.log"
    log.write_text(log.read_text().replace("fpn_conv_uv = 33", "fpn_conv_uv = 33.x"))
    assert "garbled figure line 'fpn_conv_uv = 33.x'" in fails(run, tmp_path, capsys)

    log.write_text(log.read_text().replace("fpn_conv_uv = 33.x\n", ""))
    assert "post.log printed no fpn_conv_uv" in fails(run, tmp_path, capsys)


def test_noise_terms_that_do_not_add_up_fail(run, tmp_path, capsys):
    log = run / "spec/noise/tt_temp_85/noise.log"
    log.write_text(log.read_text().replace("noise_hold_uv = 1.235", "noise_hold_uv = 1.335"))
    assert "the terms add up to" in fails(run, tmp_path, capsys)


def test_figure_unlike_post_log_fails(run, tmp_path, capsys):
    log = run / "spec/settling/ss_hot/post.log"
    log.write_text("settle_x4_us = 1.5\nstep_v = 0.4\n")
    assert "settle_x4_us comes out as" in fails(run, tmp_path, capsys)


def test_schematic_core_fails(run, tmp_path, capsys):
    cells(run / "spec/fpn/tt_sample_1", extracted=False)
    assert "not the extracted netlist" in fails(run, tmp_path, capsys)
