import math

import pytest

from measure_signals import call, command, fails
from measure.fpn_seeds import main


def seed_run(run, seeds, corner="tt"):
    """seeds holds (ours, conventional, our pixels, conventional pixels) a seed, from seed 1."""
    for number, (ours, conventional, pixels, conv_pixels) in enumerate(seeds, 1):
        folder = run / "spec" / "fpn" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            f"fpn_x1_uv = {ours}\nfpn_pixels = {pixels}\nplanted_error_uv = 4\n"
            f"fpn_conv_uv = {conventional}\nconv_fpn_pixels = {conv_pixels}\nfpn_ratio = {conventional / ours}\n")
    return run


@pytest.mark.parametrize("seeds", [[(3, 30, 3, 4), (4, 60, 3, 4)], [(4, 60, 3, 4), (3, 30, 3, 4)]])
def test_rms_over_the_seeds(tmp_path, capsys, seeds):
    run = seed_run(tmp_path / "column", seeds)
    result = call(main, [run, "--samples", 2], capsys)
    assert result["fpn_x1_rms_uv"] == pytest.approx(math.sqrt(12.5), abs=1e-6)
    assert result["fpn_conv_rms_uv"] == pytest.approx(math.sqrt(2250), abs=1e-6)
    assert result["fpn_ratio_rms"] == pytest.approx(math.sqrt(2250 / 12.5), abs=1e-6)
    assert result["fpn_ratio_least"] == pytest.approx(10, abs=1e-9)
    assert result["fpn_pixels_total"] == 6
    assert result["conv_fpn_pixels_total"] == 8
    assert result["seeds"] == 2


def test_other_corner(tmp_path, capsys):
    run = seed_run(tmp_path / "column", [(5, 20, 3, 4)], corner="ss_hot")
    assert call(main, [run, "--samples", 1, "--corner", "ss_hot"], capsys)["fpn_ratio_rms"] == pytest.approx(4)
    assert "no run of seed 1 at tt" in fails(main, [run, "--samples", 1], capsys)


def test_missing_or_garbled_seeds_fail(tmp_path, capsys):
    run = seed_run(tmp_path / "column", [(3, 30, 3, 4), (4, 60, 3, 4)])
    assert "no run of seed 3 at tt" in fails(main, [run, "--samples", 3], capsys)
    assert "seed 2 beyond the 1 expected" in fails(main, [run, "--samples", 1], capsys)
    assert "no such folder" in fails(main, [tmp_path / "none", "--samples", 2], capsys)
    assert "--samples must be at least 1" in fails(main, [run, "--samples", 0], capsys)

    log = run / "spec/fpn/tt_sample_2/post.log"
    text = log.read_text()
    log.write_text(text.replace("fpn_conv_uv = 60", "fpn_conv_uv = 6x0"))
    assert "garbled figure line 'fpn_conv_uv = 6x0'" in fails(main, [run, "--samples", 2], capsys)
    log.write_text(text.replace("conv_fpn_pixels = 4\n", ""))
    assert "printed no conv_fpn_pixels" in fails(main, [run, "--samples", 2], capsys)
    log.write_text(text.replace("fpn_pixels = 3", "fpn_pixels = 1"))
    assert "at least 2 in every seed" in fails(main, [run, "--samples", 2], capsys)
    log.unlink()
    done = command("fpn_seeds", run, "--samples", 2)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "tt_sample_2/post.log: no such file" in done.stderr


def test_zero_spread_in_our_order_fails(tmp_path, capsys):
    run = seed_run(tmp_path / "column", [(3, 30, 3, 4), (1, 60, 3, 4)])
    (run / "spec/fpn/tt_sample_2/post.log").write_text(
        "fpn_x1_uv = 0\nfpn_pixels = 3\nfpn_conv_uv = 60\nconv_fpn_pixels = 4\n")
    assert "ratio has no value" in fails(main, [run, "--samples", 2], capsys)
