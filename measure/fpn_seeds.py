import math
import re
from pathlib import Path

from .cli import Parser, printed_figures, run
from .table import MeasureError, read_text

ORDERS = {"ours": ("fpn_x1_uv", "fpn_pixels"), "conv": ("fpn_conv_uv", "conv_fpn_pixels")}


def seed_folders(run_folder, corner, samples):
    folder = Path(run_folder) / "spec" / "fpn"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for path in folder.iterdir():
        match = pattern.fullmatch(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    wanted = list(range(1, samples + 1))
    missing = [seed for seed in wanted if seed not in found]
    if missing:
        raise MeasureError(f"{folder}: no run of seed {', '.join(map(str, missing))} at {corner}")
    extra = sorted(set(found) - set(wanted))
    if extra:
        raise MeasureError(f"{folder}: seed {', '.join(map(str, extra))} beyond the {samples} expected")
    return [found[seed] for seed in wanted]


def seed_figures(folder):
    path = folder / "post.log"
    names = [name for pair in ORDERS.values() for name in pair]
    return dict(printed_figures(read_text(path), ",".join(names), float, str(path), unique=True))


def main(argv=None):
    parser = Parser(prog="python3 -m measure.fpn_seeds")
    parser.add_argument("run")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if args.samples < 1:
        raise MeasureError("--samples must be at least 1")

    seeds = [seed_figures(folder) for folder in seed_folders(args.run, args.corner, args.samples)]

    figures = []
    spread = {}
    for order, (name, count) in ORDERS.items():
        values = [seed[name] for seed in seeds]
        pixels = [seed[count] for seed in seeds]
        if any(pixel != int(pixel) or pixel < 2 for pixel in pixels):
            raise MeasureError(f"{count} must be a whole number of at least 2 in every seed")
        spread[order] = math.sqrt(sum(value ** 2 for value in values) / len(values))
        figures += [(f"{name.removesuffix('_uv')}_rms_uv", spread[order]), (f"{count}_total", int(sum(pixels)))]

    # RATIO
    if any(seed[ORDERS["ours"][0]] == 0 for seed in seeds):
        raise MeasureError("our order shows no spread in some seed, so the ratio has no value")
    ratios = [seed[ORDERS["conv"][0]] / seed[ORDERS["ours"][0]] for seed in seeds]
    figures += [("fpn_ratio_rms", spread["conv"] / spread["ours"]), ("fpn_ratio_least", min(ratios)),
                ("seeds", len(seeds))]
    return figures


if __name__ == "__main__":
    run(main)
