import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure import gain as gain_measure
from measure import openloop
from measure.cli import Parser, printed_figures, run
from measure.coupling import farads
from measure.netlist import read_netlist, subcircuits
from measure.spicerun import simulate
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"
SOURCES = [ROOT / "model" / "column_model.sv", ROOT / "model" / "column_frame.sv",
           ROOT / "rtl" / "cds_sequencer.sv"]
LIBRARY = {"tgate", "pixel", "col_load", "cds_pair", "ota", "cmfb", "feedback", "core", "bias",
           "level_shifter"}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
CORE_PATH = re.compile(r"\bxcore\.([\w.]+)", re.IGNORECASE)
MOS_SECTION = re.compile(r"^(\.lib\s+\S+cornerMOS[hl]v\.lib\s+mos_[a-z]+)\s*$", re.IGNORECASE | re.MULTILINE)

# NETS OF THE DRAWN CORE
# Csig sits on INP and its Cf4 returns to OUTN, Crst on INN with Cf4 to OUTP. At x1 the
# Cf1 plates join the Cf4 plates through the gain switches.
SIDES = (
    {"summing": "inp", "plate": "xcds_csig_col", "cf_x4": ("xfb_platep", "outn"),
     "x1_summing": "xfb_x1inp", "x1_plate": "xfb_x1platep"},
    {"summing": "inn", "plate": "xcds_crst_col", "cf_x4": ("xfb_platen", "outp"),
     "x1_summing": "xfb_x1inn", "x1_plate": "xfb_x1platen"},
)
PLATES = ("xcds_crst_col", "xcds_csig_col")

# PARAMETER NAMES
SEQUENCE = ["move_a2", "move_a3", "move_a4", "move_b3", "cm_sig_a2", "cm_sig_a4", "out_a3", "out_b3",
            "col_sig_a2", "col_rst_a2", "col_sig_a3", "col_sig_b3", "slew_v_per_us"]
LOOP = ["a0_db", "ugf_x4_mhz", "ugf_x1_mhz", "ugf_az_mhz"]
NOISE_TERMS = ["noise_sig_uv", "noise_rst_uv", "noise_flicker_uv", "noise_az_uv", "noise_hold_uv"]
FRAME = ["gain_x1", "gain_x4", "fpn_ours_uv", "fpn_conv_uv", "residual_x1_pct", "residual_x4_pct",
         "residual_conv_x1_pct", "residual_conv_x4_pct", "noise_uv", "settling_us"]
MODEL_PARAMETERS = ["A_SF_X1", "A_SF_X4", "COL_RESET", "CS", "CP", "CF_X4", "CF_X1", "LOOP_GAIN_X4",
                    "LOOP_GAIN_X1", "TAU_X4", "TAU_X1", "SLEW", "TAU_AZ", "INJECTION", "CM_MOVE",
                    "CM_RESIDUAL", "NOISE", "OFFSET_SEED", "OFFSET_SIGMA"]
OFFSET_SEED = 7
VRST = 2.6


# CAPACITORS
def core_capacitors(netlist):
    """Wiring capacitors and MIM devices of the extracted core."""
    lines = read_netlist(netlist)
    cells = subcircuits(lines)
    if "core" not in cells:
        raise MeasureError(f"no subcircuit core in {netlist}")
    start, end, _ = cells["core"]
    wiring, devices = [], []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise MeasureError(f"garbled capacitor line {line!r}")
            wiring.append((words[1].lower(), words[2].lower(), farads(words[3])))
        elif words[0][0].lower() == "x" and "cap_cmim" in (word.lower() for word in words):
            size = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in size or "l" not in size:
                raise MeasureError(f"MIM device without w and l: {line!r}")
            devices.append((words[1].lower(), words[2].lower(), (size["w"], size["l"])))
    if not wiring:
        raise MeasureError("the core has no wiring capacitors; is it extracted?")
    if not devices:
        raise MeasureError("the core has no MIM devices")
    return wiring, devices


def between(wiring, devices, mim, first, second):
    """Total capacitance between two groups of nets."""
    first, second = set(first), set(second)
    total = 0.0
    for one, other, value in wiring + [(one, other, mim[size]) for one, other, size in devices]:
        if (one in first and other in second) or (one in second and other in first):
            total += value
    return total


def capacitor_parameters(wiring, devices, mim):
    sides = []
    for side in SIDES:
        feedback_x4 = set(side["cf_x4"])
        cs = between(wiring, devices, mim, [side["summing"]], [side["plate"]])
        cf_x4 = between(wiring, devices, mim, [side["summing"]], feedback_x4)
        cf_x1 = between(wiring, devices, mim, [side["summing"], side["x1_summing"]],
                        feedback_x4 | {side["x1_plate"]})
        sides.append((cs, cf_x4, cf_x1))
    cp = between(wiring, [], mim, [PLATES[0]], [PLATES[1]])
    for name, value in zip(("Cs", "Cf4", "Cf1 + Cf4"), zip(*sides)):
        if min(value) <= 0:
            raise MeasureError(f"{name} of the core came out as {min(value)}")
    if cp <= 0:
        raise MeasureError("no coupling between the column-side plates")
    cs, cf_x4, cf_x1 = (sum(values) / len(values) for values in zip(*sides))
    return {"CS": cs, "CP": cp, "CF_X4": cf_x4, "CF_X1": cf_x1}


def capacitor_deck(sizes):
    lines = ["capacitors: MIM capacitance of each drawn size at the corner"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"v{index} n{index} 0 dc 0 ac 1", f"x{index} n{index} 0 cap_cmim w={width} l={length}"]
    lines += [".control", "ac lin 1 100k 100k"]
    for index in range(len(sizes)):
        lines += [f"let c{index} = abs(imag(i(v{index})))/(2*pi*100e3)", f"print c{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# BLOCK RESULTS
def follower_slopes(pd, column, x1=(2.0, 2.7), x4=(2.35, 2.7)):
    """A_sf as least-squares slopes over each gain's range, and COL with PD at its reset level."""
    pd, column = np.asarray(pd, float), np.asarray(column, float)
    if pd.shape != column.shape or len(pd) < 4:
        raise MeasureError("the follower run needs matching PD and COL levels")
    slopes = {}
    for name, (low, high) in (("A_SF_X1", x1), ("A_SF_X4", x4)):
        inside = (pd >= low) & (pd <= high)
        if inside.sum() < 3:
            raise MeasureError(f"{name} has {inside.sum()} levels in {low} to {high} V")
        slopes[name] = float(np.polyfit(pd[inside], column[inside], 1)[0])
    order = np.argsort(pd)
    if not pd.min() <= VRST <= pd.max():
        raise MeasureError(f"the follower run does not reach PD = {VRST} V")
    slopes["COL_RESET"] = float(np.interp(VRST, pd[order], column[order]))
    return slopes


def sequence_terms(figures, ratio_x1):
    """Per-volt terms that remain in our order, referred to the column."""
    # Slices a and b differ only in the column level of their dark row 3.
    step = figures["col_rst_a2"] - figures["col_sig_a2"]
    dark = figures["col_sig_b3"] - figures["col_sig_a3"]
    if abs(step) < 0.05 or abs(dark) < 0.005:
        raise MeasureError(f"sequence steps too small: bright {step:.4f} V, dark {dark:.4f} V")

    # A common-mode move between the samples reads as minus that move on the column.
    cm_residual = -(figures["move_a2"] - figures["move_a4"]) / step
    cm_move = -(figures["move_b3"] - figures["move_a3"]) / dark
    injection = (figures["out_b3"] - figures["out_a3"]) / (ratio_x1 * dark) - cm_move
    return {"CM_RESIDUAL": cm_residual, "CM_MOVE": cm_move, "INJECTION": injection,
            "SLEW": figures["slew_v_per_us"] * 1e6}


def feedback_factors(wiring, devices, mim, capacitors):
    """Cf over every capacitance on the summing node, at each gain."""
    factors = {}
    for gain, nodes, cf in (("X4", ["inp"], capacitors["CF_X4"]),
                            ("X1", ["inp", "xfb_x1inp"], capacitors["CF_X1"])):
        others = {net for one, other, _ in wiring + devices for net in (one, other)} - set(nodes)
        total = between(wiring, devices, mim, nodes, others)
        if not 0 < cf < total:
            raise MeasureError(f"Cf of {cf} against {total} F on the x{gain[1]} summing node")
        factors[f"BETA_{gain}"] = cf / total
    return factors


def loop_terms(figures, factors):
    for name in LOOP[1:]:
        if figures[name] <= 0:
            raise MeasureError(f"{name} came out as {figures[name]}")
    # The DC loop gain of a capacitive loop is A0 times its feedback factor.
    open_loop = 10 ** (figures["a0_db"] / 20)
    return {"LOOP_GAIN_X4": open_loop * factors["BETA_X4"],
            "LOOP_GAIN_X1": open_loop * factors["BETA_X1"],
            "TAU_X4": 1 / (2 * math.pi * figures["ugf_x4_mhz"] * 1e6),
            "TAU_X1": 1 / (2 * math.pi * figures["ugf_x1_mhz"] * 1e6),
            "TAU_AZ": 1 / (2 * math.pi * figures["ugf_az_mhz"] * 1e6)}


def noise_total(figures):
    """The read-noise terms add as independent sources, at the pixel node."""
    return math.sqrt(sum((figures[name] * 1e-6) ** 2 for name in NOISE_TERMS))


def spread(levels):
    levels = np.asarray(levels, float)
    if len(levels) < 4:
        raise MeasureError(f"{len(levels)} pixel levels are too few for a spread")
    return float(np.std(levels, ddof=1))


def parameter_file(parameters):
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"no model parameter {', '.join(missing)}")
    lines = []
    for name in MODEL_PARAMETERS:
        value = parameters[name]
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} came out as {value}")
        lines.append(f"`define {name} {value:.9g}")
    return "\n".join(lines) + "\n"


# FIGURES
def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def summary(frame, transistor_gain_x4):
    if transistor_gain_x4 <= 0:
        raise MeasureError(f"transistor x4 gain came out as {transistor_gain_x4}")
    if not frame["fpn_ours_uv"] > 0:
        raise MeasureError(f"the model's FPN in our order is {frame['fpn_ours_uv']}, so the ratio has no denominator")
    return [
        ("residual_pct", abs(worst([frame["residual_x1_pct"], frame["residual_x4_pct"]]))),
        ("gain_x4_error_pct", abs(frame["gain_x4"] / transistor_gain_x4 - 1) * 100),
        ("fpn_ratio", frame["fpn_conv_uv"] / frame["fpn_ours_uv"]),
        ("residual_conv_pct", abs(worst([frame["residual_conv_x1_pct"], frame["residual_conv_x4_pct"]]))),
        ("gain_x4_model", frame["gain_x4"]),
        ("gain_x4_transistors", transistor_gain_x4),
        ("gain_x1_model", frame["gain_x1"]),
        ("fpn_ours_uv", frame["fpn_ours_uv"]),
        ("fpn_conv_uv", frame["fpn_conv_uv"]),
        ("noise_uv", frame["noise_uv"]),
        ("settling_us", frame["settling_us"]),
    ]


# RUNS
def inlined(deck):
    """A deck's lines with every include of its own written in, and those of library cells dropped."""
    lines = []
    for line in Path(deck).read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            # The extracted core is flat, so a net inside one of its cells keeps its path with underscores.
            line = CORE_PATH.sub(lambda found: "xcore." + found.group(1).replace(".", "_"), line)
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        path = (Path(deck).parent / match.group(1)).resolve()
        if path.stem in LIBRARY and path.parent.name == "circuits":
            continue
        if not path.is_file():
            raise MeasureError(f"{deck}: no such include {match.group(1)}")
        lines += inlined(path)
    return lines


def prepared(deck, header, netlist):
    """A block deck with the corner's header and cells."""
    title, *lines = inlined(deck)

    # The corner's parameters come last, so that they outlive a deck's own defaults.
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    if not corner:
        raise MeasureError(f"{header} sets no parameters")
    end = next((index for index in range(len(lines) - 1, -1, -1) if lines[index].strip().lower() == ".end"), None)
    if end is None:
        raise MeasureError(f"{deck} has no .end")
    lines[end:end] = corner
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines]) + "\n"


def figures_of(log, names):
    return dict(printed_figures(log, ",".join(names), float, "ngspice"))


def mismatch_header(header, folder):
    text = Path(header).read_text()
    changed, count = MOS_SECTION.subn(r"\1_mismatch", text)
    if count != 2:
        raise MeasureError(f"{header}: found {count} MOS model sections, expected 2")
    path = Path(folder) / "header_mismatch.spice"
    path.write_text(changed)
    return path


def frame_run(folder, parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    folder = Path(folder)
    (folder / "model_parameters.svh").write_text(parameter_file(parameters))
    image = folder / "column_frame.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "column_frame", "-o", str(image),
                            *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {(build.stderr or build.stdout).strip().splitlines()[0]}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "column_frame.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}, see {folder / 'column_frame.log'}")
    return dict(printed_figures(log, ",".join(FRAME), float, "the model", unique=True))


def main(argv=None):
    parser = Parser(prog="python3 -m model.bench")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    for path in (Path(args.header), Path(args.netlist)):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()

    # CAPACITORS
    wiring, devices = core_capacitors(netlist)
    sizes = sorted({size for _, _, size in devices})
    log = simulate(f"{capacitor_deck(sizes).partition(chr(10))[0]}\n.include {header}\n"
                   f"{capacitor_deck(sizes).partition(chr(10))[2]}", folder, "capacitors")
    values = figures_of(log, [f"c{index}" for index in range(len(sizes))])
    mim = {size: values[f"c{index}"] for index, size in enumerate(sizes)}
    parameters = capacitor_parameters(wiring, devices, mim)

    # FOLLOWER
    log = simulate(prepared(BLOCKS / "follower.spice", header, netlist), folder, "follower")
    levels = figures_of(log, [f"pd_{index}" for index in range(1, 14)] + [f"col_{index}" for index in range(1, 14)])
    parameters |= follower_slopes([levels[f"pd_{index}"] for index in range(1, 14)],
                                  [levels[f"col_{index}"] for index in range(1, 14)])
    log = simulate(prepared(BLOCKS / "offsets.spice", mismatch_header(header, folder), netlist), folder, "offsets")
    pixels = figures_of(log, [f"col_{index}" for index in range(1, 17)])
    parameters["OFFSET_SIGMA"] = spread(list(pixels.values()))
    parameters["OFFSET_SEED"] = OFFSET_SEED

    # AMPLIFIER LOOP
    openloop.main([str(netlist), str(folder / "core_open.spice")])
    log = simulate(prepared(ROOT / "benches" / "stability.spice", header, folder / "core_open.spice"),
                   folder, "stability")
    loop = figures_of(log, LOOP)
    factors = feedback_factors(wiring, devices, mim, parameters)
    parameters |= loop_terms(loop, factors)

    # SEQUENCE OF ROWS
    log = simulate(prepared(BLOCKS / "sequence.spice", header, netlist), folder, "sequence")
    rows = figures_of(log, SEQUENCE)
    parameters |= sequence_terms(rows, parameters["CS"] / parameters["CF_X1"])

    # NOISE
    log = simulate(prepared(ROOT / "benches" / "noise.spice", header, netlist), folder, "noise")
    parameters["NOISE"] = noise_total(figures_of(log, NOISE_TERMS))

    # TRANSISTOR X4 READ
    simulate(prepared(BLOCKS / "read_x4.spice", header, netlist), folder, "read_x4")
    measured = dict(gain_measure.main([str(folder / "read_x4.txt"), "--gains", "4,4,4,4", "--rows", "4", "--skip", "2"]))

    # MODEL
    frame = frame_run(folder, parameters)
    figures = summary(frame, measured["gain_x4"])
    figures += [("cp_ff", parameters["CP"] * 1e15), ("cs_ff", parameters["CS"] * 1e15),
                ("cf_x4_ff", parameters["CF_X4"] * 1e15), ("a_sf_x4", parameters["A_SF_X4"]),
                ("a0_db", loop["a0_db"]), ("beta_x4", factors["BETA_X4"]),
                ("loop_gain_x4_db", 20 * math.log10(parameters["LOOP_GAIN_X4"])),
                ("tau_x4_ns", parameters["TAU_X4"] * 1e9), ("slew_v_per_us", parameters["SLEW"] * 1e-6),
                ("offset_sigma_mv", parameters["OFFSET_SIGMA"] * 1e3),
                ("injection_uv_per_v", parameters["INJECTION"] * 1e6),
                ("cm_move_uv_per_v", parameters["CM_MOVE"] * 1e6),
                ("cm_residual_uv_per_v", parameters["CM_RESIDUAL"] * 1e6),
                ("cm_left_uv", (rows["cm_sig_a2"] - rows["cm_sig_a4"]) * 1e6)]
    return figures


if __name__ == "__main__":
    run(main)
