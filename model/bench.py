import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure import gain as gain_measure
from measure import openloop
from measure import settling as settling_measure
from measure.cli import Parser, printed_figures, run
from measure.coupling import farads
from measure.netlist import read_netlist, subcircuits
from measure.spicerun import simulate
from measure.rows import logic_edges
from measure.table import MeasureError, load

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"
SOURCES = [ROOT / "model" / "column_model.sv", ROOT / "model" / "column_frame.sv",
           ROOT / "rtl" / "cds_sequencer.sv"]
LIBRARY = {"tgate", "pixel", "col_load", "cds_pair", "ota", "cmfb", "feedback", "core", "bias",
           "level_shifter"}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
CORE_PATH = re.compile(r"\bxcore\.([\w.]+)", re.IGNORECASE)
TEMPERATURE = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
NOISE_TEMP = 85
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
COLUMN = "col"
COUPLINGS = ["CP", "CX_RST", "CX_SIG", "CCOL_RST", "CCOL_SIG"]

# PARAMETER NAMES
SEQUENCE = ["move_a3", "move_a4", "move_b3", "move_b4", "out_a3", "out_a5", "split_1", "split_3", "split_4",
            "split_5", "col_sig_a2", "col_rst_a2", "col_sig_a4", "col_sig_b4", "col_sig_a5", "col_sig_b5",
            "jump_sig_a4", "jump_sig_b4", "jump_rst_a4", "jump_rst_b4", "jump_sig_a5", "jump_sig_b5",
            "slew_v_per_us", "slew_from_ns", "slew_to_ns"]
LOOP = ["a0_db", "ugf_x4_mhz", "ugf_x1_mhz", "ugf_az_mhz"]
NOISE_TERMS = ["noise_sig_uv", "noise_rst_uv", "noise_flicker_uv", "noise_az_uv", "noise_hold_uv"]
FRAME = ["gain_x1", "gain_x4", "fpn_ours_uv", "fpn_conv_uv", "residual_x1_pct", "residual_x4_pct",
         "residual_conv_x1_pct", "residual_conv_x4_pct", "noise_uv", "settling_us", "settling_step_v"]
MODEL_PARAMETERS = ["A_SF_X1", "A_SF_X4", "COL_RESET", "CS", "CP", "CX_RST", "CX_SIG", "CCOL_RST", "CCOL_SIG",
                    "CTOT_RST", "CTOT_SIG", "CF_X4", "CF_X1", "LOOP_GAIN_X4", "LOOP_GAIN_X1", "TAU_X4", "TAU_X1",
                    "SLEW", "TAU_AZ", "C_LINE", "TAU_COL", "JUMP_SIG", "JUMP_SIG_DARK", "JUMP_RST", "INJECTION", "CM_MOVE",
                    "PREVIOUS_ROW", "NOISE", "OFFSET_SEED", "OFFSET_SIGMA", "SETTLE_STEP", "GAIN_ONLY"]
SETTLE_ROW = 3          # full-scale x4 row of the transistor read
RETURN_ROW = 2          # row of that read whose column is pulled up by the plates at clock 5
FULL_SCALE_X4 = 0.25
COLUMN_WINDOW = 1.5e-6  # clock 5 to the signal sample at clock 20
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
    for side, other in zip(SIDES, reversed(SIDES)):
        feedback_x4 = set(side["cf_x4"])
        feedback_x1 = feedback_x4 | {side["x1_plate"]}
        summing_x1 = [side["summing"], side["x1_summing"]]
        cs = between(wiring, devices, mim, [side["summing"]], [side["plate"]])

        # A summing node's coupling to the other side's output moves against its own Cf.
        cf_x4 = (between(wiring, devices, mim, [side["summing"]], feedback_x4)
                 - between(wiring, devices, mim, [side["summing"]], other["cf_x4"]))
        cf_x1 = (between(wiring, devices, mim, summing_x1, feedback_x1)
                 - between(wiring, devices, mim, summing_x1, set(other["cf_x4"]) | {other["x1_plate"]}))
        sides.append((cs, cf_x4, cf_x1))
    for name, value in zip(("Cs", "Cf4", "Cf1 + Cf4"), zip(*sides)):
        if min(value) <= 0:
            raise MeasureError(f"{name} of the core came out as {min(value)}")
    cs, cf_x4, cf_x1 = (sum(values) / len(values) for values in zip(*sides))
    values = {"CS": cs, "CF_X4": cf_x4, "CF_X1": cf_x1}

    # PLATE COUPLINGS
    # Crst's top plate is on INN and Csig's on INP, so each plate's foreign summing node is the other one.
    nets = {net for one, other, _ in wiring + devices for net in (one, other)}
    for name, plate, summing in (("RST", PLATES[0], "inp"), ("SIG", PLATES[1], "inn")):
        values[f"CX_{name}"] = between(wiring, [], mim, [plate], [summing])
        values[f"CCOL_{name}"] = between(wiring, [], mim, [plate], [COLUMN])
        values[f"CTOT_{name}"] = between(wiring, devices, mim, [plate], nets - {plate})
    values["CP"] = between(wiring, [], mim, [PLATES[0]], [PLATES[1]])
    for name in COUPLINGS:
        if values[name] <= 0:
            raise MeasureError(f"no {name} coupling on the column-side plates; is the core extracted?")
    return values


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
    """Per-volt terms that remain in our order, referred to the column.

    Slices a and b differ in single rows: row 2 (bright in a, dark in b) is the previous row of
    row 3, row 4 is a dark row 25 mV lower in b, row 5's signal level is higher in b. Through
    row 1 they are identical, which gives the comparison's floor.
    """
    step = figures["col_rst_a2"] - figures["col_sig_a2"]
    dark = figures["col_sig_b4"] - figures["col_sig_a4"]
    signal = figures["col_sig_b5"] - figures["col_sig_a5"]
    if abs(step) < 0.05 or abs(dark) < 0.005 or abs(signal) < 0.05:
        raise MeasureError(f"sequence steps too small: bright {step:.4f} V, dark {dark:.4f} V, "
                           f"signal {signal:.4f} V")

    # Each plate's jump as its switch opens, against the column level: Csig's over the x4 signal
    # range and at the reset level, Crst's at the reset level, where it always samples.
    jump_sig = (figures["jump_sig_b5"] - figures["jump_sig_a5"]) / signal
    jump_sig_dark = (figures["jump_sig_b4"] - figures["jump_sig_a4"]) / dark
    jump_rst = (figures["jump_rst_b4"] - figures["jump_rst_a4"]) / dark

    # A common-mode move between the samples reads as minus that move on the column. What the
    # plate jumps do not explain of the dark rows' slope stays as the injection term.
    cm_move = -(figures["move_b4"] - figures["move_a4"]) / dark
    level = -figures["split_4"] / (ratio_x1 * dark) - cm_move
    injection = level - (jump_rst - jump_sig_dark)

    # row 3 of a less row 3 of b, so the previous row's share
    previous = figures["split_3"] / (ratio_x1 * step)
    return {"CM_MOVE": cm_move, "INJECTION": injection, "JUMP_SIG": jump_sig, "JUMP_SIG_DARK": jump_sig_dark,
            "JUMP_RST": jump_rst, "PREVIOUS_ROW": previous, "SLEW": figures["slew_v_per_us"] * 1e6,
            "floor": figures["split_1"] / (ratio_x1 * step), "level": level}


def check_slew(slew, tau, step):
    """A rate that would settle the step faster than its own time constant is no slewing."""
    if slew <= 0 or tau <= 0:
        raise MeasureError(f"slew rate {slew:g} V/s and time constant {tau:g} s must be positive")
    if slew * tau > abs(step):
        raise MeasureError(f"slew rate {slew * 1e-6:.3f} V/us times tau {tau * 1e9:.1f} ns is "
                           f"{slew * tau:.3f} V, more than the {abs(step):.3f} V step: a switch spike, not slewing")


def column_return(time, column, plate, rises, falls, row):
    """COL's kick when the plates reconnect at clock 5 of a row, and its time constant back.

    rises and falls are s_sig's edges of whole rows. The deviation from COL's level at the
    signal sample is fitted as an exponential from its peak down to a tenth of it.
    """
    time, column, plate = (np.asarray(values, float) for values in (time, column, plate))
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if row >= len(rises):
        raise MeasureError(f"no clock-5 edge of row {row}, {len(rises)} found")
    start = rises[row]
    later = falls[falls > start]
    if not later.size:
        raise MeasureError(f"row {row} has no signal sample after its clock-5 edge")
    stop = later[0] - 10e-9
    before = start - 5e-9
    distance = np.interp(before, time, plate) - np.interp(before, time, column)
    final = np.interp(stop, time, column)
    inside = (time > start) & (time < stop)
    times, deviation = time[inside], column[inside] - final
    if abs(distance) < 5e-3 or len(times) < 8:
        raise MeasureError(f"row {row}: plates {distance * 1e3:.2f} mV from COL and {len(times)} points, "
                           "too little to read the column's return")
    peak = int(np.argmax(deviation * np.sign(distance)))
    size = deviation[peak] * np.sign(distance)
    if size <= 0:
        raise MeasureError(f"row {row}: COL does not move towards the plates at clock 5")
    span = np.arange(len(times)) >= peak
    fall = np.nonzero(span & (deviation * np.sign(distance) < 0.1 * size))[0]
    if not fall.size:
        raise MeasureError(f"row {row}: COL is not back within a tenth of its kick by the signal sample")
    fitted = span & (np.arange(len(times)) < fall[0])
    if fitted.sum() < 4:
        raise MeasureError(f"row {row}: {fitted.sum()} points on the column's return")
    slope, intercept = np.polyfit(times[fitted] - start, np.log(deviation[fitted] * np.sign(distance)), 1)
    if slope >= 0:
        raise MeasureError(f"row {row}: the column's return does not decay")
    return {"TAU_COL": -1.0 / slope, "share": math.exp(intercept) / abs(distance), "distance": distance}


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
        ("gain_x4_gap_pct", (frame["gain_x4"] / transistor_gain_x4 - 1) * 100),
        ("gain_x1_model", frame["gain_x1"]),
        ("fpn_ours_uv", frame["fpn_ours_uv"]),
        ("fpn_conv_uv", frame["fpn_conv_uv"]),
        ("noise_uv", frame["noise_uv"]),
        ("settling_us", frame["settling_us"]),
    ]


def removed(parameters, names):
    """The parameters with some couplings taken out of the core, and out of each plate's total."""
    changed = dict(parameters)
    for name in names:
        for side in ("RST", "SIG"):
            if name == "CP" or name.endswith(side):
                changed[f"CTOT_{side}"] -= parameters[name]
        changed[name] = 0.0
    return changed


def coupling_shares(folder, parameters, gain_x4, transistor_gain_x4):
    """Each term's share of the x4 gain, as the model's gain with it removed, in % of the transistors'."""
    shares = []
    for label, names in (("cp", ["CP"]), ("cx", ["CX_RST", "CX_SIG"]), ("ccol", ["CCOL_RST", "CCOL_SIG"])):
        without = gain_only(Path(folder) / f"without_{label}", removed(parameters, names))
        shares.append((f"share_{label}_pct", (gain_x4 - without) / transistor_gain_x4 * 100))
    without = gain_only(Path(folder) / "without_jump", parameters | {"JUMP_SIG": 0.0})
    shares.append(("share_jump_sig_pct", (gain_x4 - without) / transistor_gain_x4 * 100))
    return shares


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


def changed_header(header, folder, pattern, replacement, expected, name):
    """A copy of the corner's header with one kind of line changed."""
    text = Path(header).read_text()
    changed, count = pattern.subn(replacement, text)
    if count != expected:
        raise MeasureError(f"{header}: found {count} lines to change for {name}, expected {expected}")
    path = Path(folder) / f"header_{name}.spice"
    path.write_text(changed)
    return path


def mismatch_header(header, folder):
    return changed_header(header, folder, MOS_SECTION, r"\1_mismatch", 2, "mismatch")


def noise_header(header, folder):
    """The corner's header at 85 C, where the read-noise row is judged."""
    return changed_header(header, folder, TEMPERATURE, f".temp {NOISE_TEMP:g}", 1, "noise")


def frame_log(folder, parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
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
    return log


def frame_run(folder, parameters):
    log = frame_log(folder, parameters | {"GAIN_ONLY": 0})
    return dict(printed_figures(log, ",".join(FRAME), float, "the model", unique=True))


def gain_only(folder, parameters):
    log = frame_log(folder, parameters | {"GAIN_ONLY": 1})
    return dict(printed_figures(log, "gain_x4", float, "the model", unique=True))["gain_x4"]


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
    terms = sequence_terms(rows, parameters["CS"] / parameters["CF_X1"])
    parameters |= {name: terms[name] for name in ("CM_MOVE", "INJECTION", "JUMP_SIG", "JUMP_SIG_DARK", "JUMP_RST",
                                                  "PREVIOUS_ROW", "SLEW")}
    check_slew(parameters["SLEW"], parameters["TAU_X4"], rows["out_a5"])

    # NOISE
    # The model carries the .noise estimate at 85 C, the temperature of the read-noise row, and
    # not at the corner's own. At ff and -20 C the noise deck's operating point did not converge.
    log = simulate(prepared(ROOT / "benches" / "noise.spice", noise_header(header, folder), netlist), folder, "noise")
    parameters["NOISE"] = noise_total(figures_of(log, NOISE_TERMS))

    # TRANSISTOR X4 READ
    # Besides the gain, the same run gives the transistors' settling on its full-scale row and
    # the column's return after the plates reconnect.
    simulate(prepared(BLOCKS / "read_x4.spice", header, netlist), folder, "read_x4")
    table = folder / "read_x4.txt"
    measured = dict(gain_measure.main([str(table), "--gains", "4,4,4,4", "--rows", "4", "--skip", "2"]))
    settled = dict(settling_measure.main([str(table), "--rows", "4", "--full-scale", str(FULL_SCALE_X4),
                                          "--row", str(SETTLE_ROW), "--name", "settling_us"]))
    columns = load(table, ["time", "col", "plate", "ssig"])
    falls = logic_edges(columns, "ssig", rising=False)
    rises = logic_edges(columns, "ssig", rising=True)
    # s_sig rises at clock 5 of each row, and once more as the sequencer leaves reset
    rises = np.array([rise for rise in rises if np.any((falls > rise + 1e-6) & (falls < rise + 2e-6))])
    back = column_return(columns["time"], columns["col"], columns["plate"], rises, falls, RETURN_ROW)
    plates = (parameters["CTOT_RST"] - parameters["CCOL_RST"]) + (parameters["CTOT_SIG"] - parameters["CCOL_SIG"])
    if not 0 < back["share"] < 1:
        raise MeasureError(f"the column took {back['share']:.3f} of the plates' distance at clock 5")
    parameters |= {"TAU_COL": back["TAU_COL"], "C_LINE": plates * (1 - back["share"]) / back["share"],
                   "SETTLE_STEP": settled["pixel_step_mv"] * 1e-3}

    # MODEL
    frame = frame_run(folder, parameters)
    figures = summary(frame, measured["gain_x4"])
    figures += coupling_shares(folder, parameters, frame["gain_x4"], measured["gain_x4"])
    figures += [("settling_transistors_us", settled["settling_us"]), ("settling_step_v", frame["settling_step_v"]),
                ("settling_step_transistors_v", settled["step_v"]),
                ("slew_v_per_us", parameters["SLEW"] * 1e-6), ("slew_from_ns", rows["slew_from_ns"]),
                ("slew_to_ns", rows["slew_to_ns"]),
                ("slew_tau_v", parameters["SLEW"] * parameters["TAU_X4"]), ("slew_step_v", rows["out_a5"]),
                ("residual_floor_pct", terms["floor"] * 100), ("previous_row_pct", terms["PREVIOUS_ROW"] * 100),
                ("column_return_pct", 100 * back["share"] / 2 * math.exp(-COLUMN_WINDOW / back["TAU_COL"])),
                ("tau_col_ns", back["TAU_COL"] * 1e9), ("col_share", back["share"]),
                ("cp_ff", parameters["CP"] * 1e15), ("cx_rst_ff", parameters["CX_RST"] * 1e15),
                ("cx_sig_ff", parameters["CX_SIG"] * 1e15), ("ccol_rst_ff", parameters["CCOL_RST"] * 1e15),
                ("ccol_sig_ff", parameters["CCOL_SIG"] * 1e15), ("ctot_rst_ff", parameters["CTOT_RST"] * 1e15),
                ("ctot_sig_ff", parameters["CTOT_SIG"] * 1e15), ("cs_ff", parameters["CS"] * 1e15),
                ("cf_x4_ff", parameters["CF_X4"] * 1e15), ("a_sf_x4", parameters["A_SF_X4"]),
                ("a0_db", loop["a0_db"]), ("beta_x4", factors["BETA_X4"]),
                ("loop_gain_x4_db", 20 * math.log10(parameters["LOOP_GAIN_X4"])),
                ("tau_x4_ns", parameters["TAU_X4"] * 1e9), ("offset_sigma_mv", parameters["OFFSET_SIGMA"] * 1e3),
                ("jump_sig_uv_per_v", parameters["JUMP_SIG"] * 1e6),
                ("jump_sig_dark_uv_per_v", parameters["JUMP_SIG_DARK"] * 1e6),
                ("jump_rst_uv_per_v", parameters["JUMP_RST"] * 1e6),
                ("level_uv_per_v", terms["level"] * 1e6),
                ("injection_uv_per_v", parameters["INJECTION"] * 1e6),
                ("cm_move_uv_per_v", parameters["CM_MOVE"] * 1e6)]
    return figures


if __name__ == "__main__":
    run(main)
