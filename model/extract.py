import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LSB = 1.2 / 256
BOLTZMANN = 1.380649e-23

# Benches whose figures the model takes, run again here at the model's own corner and sample.
BLOCK_BENCHES = {
    "offset": ["offset_mv"],
    "noise": ["noise_mv", "tau_ns"],
    "settling": ["settling_error", "settling_lsb"],
    "kickback": ["kickback_diff_mv"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ExtractionError(Exception):
    pass


# DECKS
def signoff_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise ExtractionError(f"{name} is not set to a file; run under signoff")
    return Path(value)


def cell_names(netlist):
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))


def prepare(text, header, netlist, folder):
    """The deck with signoff's header and cells, its own copies of those cells dropped.

    An included file that names $ROOT (the co-simulation's compiled control) is copied into the
    run folder with the project's root written in."""
    cells = cell_names(netlist)
    lines = text.replace("$ROOT", str(ROOT)).split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match:
            path = (ROOT / match[1]).resolve()
            if not path.is_file():
                raise ExtractionError(f"missing include {match[1]}")
            if cell_names(path) & cells:
                continue
            included = path.read_text()
            if "$ROOT" in included:
                path = Path(folder) / path.name
                path.write_text(included.replace("$ROOT", str(ROOT)))
            line = f".include {path}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body)


def run_deck(name, text, folder):
    """Run one deck in its own folder and return the figures that it prints."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "run.sp").write_text(text)
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "ROOT": str(ROOT)})
    output = (work / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise ExtractionError(f"{name}: ngspice exited with {result.returncode} (see {work / 'run.log'})")
    figures = {}
    for line in output.split("\n"):
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def expect(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ExtractionError(f"{deck}: no {', '.join(missing)} in its output")
    for name in names:
        if not math.isfinite(figures[name]):
            raise ExtractionError(f"{deck}: {name} is {figures[name]}")


# SAMPLING AND DAC DECK
# Frames of 35 ns: tracking for 20 ns, then DAC lines leave their tracking state 5 ns into the
# hold and the plates are read 14 ns into it. Every frame brings the plates back near balance,
# where the preamplifier's gate charge is that of a decision: a frame for one line samples the
# input that its ideal step cancels, and a frame for a level sets the state of the nearest code.
# Two small levels give the small-signal gain of the plates. The last frame puts a known charge
# on the p plate to read its total capacitance.
SMALL = 0.02
LEVELS = [-0.55, -0.4, -0.2, 0.0, 0.2, 0.4, 0.55]
SLOPE = 2 * math.pi * 2.5e6 * 0.6 * 1e-9  # V/ns, full-scale sine at 2.5 MHz
RAMPS = [(0.4, SLOPE), (0.0, SLOPE), (0.0, -SLOPE), (-0.4, -SLOPE)]
FRAME = 35.0
TRACK = 20.0
SETTING = 25.0
READ = 34.0
CHARGE = 10e-15  # C, 1 uA for 10 ns
EDGE = 0.1

LINES = [(side, half, group) for group in range(6, -1, -1) for side, half in
         (("p", "rp"), ("p", "rn"), ("n", "rp"), ("n", "rn"))]
SPICE_LINE = {("p", "rp"): "pr", ("p", "rn"): "pn", ("n", "rp"): "nr", ("n", "rn"): "nn"}


def tracking_level(half):
    """Logic level of a DAC line while tracking: rp lines low, rn lines high."""
    return 0 if half == "rp" else 1


def ideal_step(line):
    """Input-referred step of a line leaving its tracking state, ideal DAC."""
    side, half, group = line
    sign = -1 if (side, half) in (("p", "rp"), ("n", "rn")) else 1
    return sign * 2 ** group / 2 * LSB


def nearest_code(level):
    return min(255, max(0, round(level / LSB + 127.5)))


def code_lines(code):
    """Lines that have left their tracking state once a conversion has decided every group for code."""
    moved = set()
    for group in range(7):
        if code >> (group + 1) & 1:
            moved |= {("p", "rp", group), ("n", "rn", group)}
        else:
            moved |= {("p", "rn", group), ("n", "rp", group)}
    return moved


def sampling_frames():
    """(kind, level, slope, lines moved in the hold) of every frame."""
    frames = [("small", SMALL, 0.0, set()), ("small", -SMALL, 0.0, set())]
    frames += [("line", -ideal_step(line), 0.0, {line}) for line in LINES]
    frames += [("level", level, 0.0, code_lines(nearest_code(level))) for level in LEVELS]
    frames += [("ramp", level, slope, code_lines(nearest_code(level))) for level, slope in RAMPS]
    return frames


def sampling_deck(boot=False):
    frames = sampling_frames()
    charge_start = len(frames) * FRAME + 5.0
    stop = charge_start + 20.0

    # input, one differential level per frame
    points = []
    for index, (_, level, slope, _) in enumerate(frames):
        start = index * FRAME
        sample = start + TRACK
        end = (index + 1) * FRAME if index < len(frames) - 1 else stop
        points.append((start + (EDGE if index else 0.0), level + slope * (start - sample)))
        points.append((end, level + slope * (end - sample)))
    vinp = " ".join(f"{t:.3f}n {{0.9 + {v / 2:.7f}}}" for t, v in points)
    vinn = " ".join(f"{t:.3f}n {{0.9 - {v / 2:.7f}}}" for t, v in points)

    # track signal
    trk = ["0 {vdd}"]
    for index in range(len(frames)):
        start = index * FRAME
        if index:
            trk += [f"{start:.3f}n 0", f"{start + EDGE:.3f}n {{vdd}}"]
        trk += [f"{start + TRACK:.3f}n {{vdd}}", f"{start + TRACK + EDGE:.3f}n 0"]

    lines = ["Hokan-Monitor model: sampled value, DAC steps and plate capacitance",
             ".include netlist/wires.spice",
             ".include netlist/comparator.spice",
             ".include netlist/hokan_analog.spice",
             ".include netlist/hokan_adc.spice",
             ".include benches/bench_sources.spice",
             f".include benches/boot_{'high' if boot else 'low'}.spice",
             "",
             "* INPUT",
             f"vinp vinp_s 0 pwl({vinp})",
             "rinp vinp_s vinp 50",
             f"vinn vinn_s 0 pwl({vinn})",
             "rinn vinn_s vinn 50",
             "",
             "* TRACK SIGNAL",
             f"vtrk trk_s 0 pwl({' '.join(trk)})",
             "rtrk trk_s trk_in 50",
             "",
             "* DAC LINES"]
    nodes = {}
    for line in LINES:
        side, half, group = line
        node = f"{SPICE_LINE[side, half]}{group}"
        nodes[line] = node
        rest = "{vdd}" if tracking_level(half) else "0"
        moved = "0" if tracking_level(half) else "{vdd}"
        wave = [f"0 {rest}"]
        for index, (_, _, _, lines_moved) in enumerate(frames):
            if line in lines_moved:
                start = index * FRAME
                wave += [f"{start + SETTING:.3f}n {rest}", f"{start + SETTING + EDGE:.3f}n {moved}",
                         f"{start + FRAME:.3f}n {moved}", f"{start + FRAME + EDGE:.3f}n {rest}"]
        lines.append(f"v{node} {node}_s 0 pwl({' '.join(wave)})")
        lines.append(f"r{node} {node}_s {node} 50")
    p_lines = " ".join(nodes["p", half, group] for half in ("rp", "rn") for group in range(6, -1, -1))
    n_lines = " ".join(nodes["n", half, group] for half in ("rp", "rn") for group in range(6, -1, -1))
    lines += ["",
              "* CHARGE ON THE P PLATE",
              f"icharge 0 xanalog.topp pwl(0 0 {charge_start:.3f}n 0 {charge_start + EDGE:.3f}n 1u "
              f"{charge_start + 10:.3f}n 1u {charge_start + 10 + EDGE:.3f}n 0)",
              "",
              "* ANALOG CORE OF THE CONVERTER",
              "* Latch clock held low, so that no kick lands on the plates while they are read.",
              "vlatch latch_s 0 0",
              "rlatch latch_s latch_clk 50",
              f"xanalog vinp vinn vrefp vrefn ibias latch_clk trk_in boot cmp {p_lines}",
              f"+ {n_lines} avdd 0 hokan_analog",
              "",
              ".options reltol=1e-4",
              ".save v(xanalog.topp) v(xanalog.topn)",
              f".tran 0.1n {stop:.3f}n",
              ".control",
              "run",
              "let plates = v(xanalog.topp) - v(xanalog.topn)"]

    # readings
    reads = [(f"held{index}", "plates", index * FRAME + READ) for index in range(len(frames))]
    reads.append(("plate_before", "v(xanalog.topp)", charge_start - 0.2))
    reads.append(("plate_after", "v(xanalog.topp)", charge_start + 18.0))
    for name, vector, time in reads:
        lines.append(f"meas tran {name} find {vector} at={time:.3f}n")
    names = [name for name, _, _ in reads]
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# FITS
def least_squares(rows, values):
    """Solution of rows x = values in the least-squares sense, by the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        if matrix[column][column] == 0:
            raise ExtractionError("singular fit")
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def sampling_parameters(figures, temperature):
    """Sampled value, aperture, DAC steps and sampled noise from the sampling deck's readings.

    The sampled value is s(v) = g0 + v + g2 v^2 + g3 v^3 in input terms, so that the plates read
    plate_gain (s + DAC) near balance. A line frame gives its step as residue - s(level), and the
    level frames then fix g0, g2 and g3."""
    frames = sampling_frames()
    residue = [figures[f"held{index}"] for index in range(len(frames))]
    plate_gain = (residue[0] - residue[1]) / (2 * SMALL)
    if not 0.5 < plate_gain <= 1.0:
        raise ExtractionError(f"plate gain {plate_gain:.4f} is out of range")
    residue = [value / plate_gain for value in residue]

    line_frames = {next(iter(moved)): (level, value)
                   for (kind, level, _, moved), value in zip(frames, residue) if kind == "line"}
    rows, values = [], []
    for (kind, level, _, moved), value in zip(frames, residue):
        if kind != "level":
            continue
        levels = [line_frames[line][0] for line in moved]
        rows.append([1 - len(moved), level ** 2 - sum(x ** 2 for x in levels),
                     level ** 3 - sum(x ** 3 for x in levels)])
        values.append(value - sum(line_frames[line][1] for line in moved) - (level - sum(levels)))
    g0, g2, g3 = least_squares(rows, values)

    def sampled(level):
        return g0 + level + g2 * level ** 2 + g3 * level ** 3

    steps = {line: value - sampled(level) for line, (level, value) in line_frames.items()}

    delays = {}
    for (kind, level, slope, moved), value in zip(frames, residue):
        if kind == "ramp":
            ramp = value - sum(steps[line] for line in moved)
            delays.setdefault(level, []).append((sampled(level) - ramp) / slope)
    levels = sorted(delays)
    aperture = least_squares([[1, level, level ** 2] for level in levels],
                             [sum(delays[level]) / len(delays[level]) for level in levels])

    capacitance = CHARGE / (figures["plate_after"] - figures["plate_before"])
    if not 1e-12 < capacitance < 10e-12:
        raise ExtractionError(f"plate capacitance {capacitance * 1e12:.3f} pF is out of range")
    ktc = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / (capacitance * plate_gain))
    return {"plate_gain": plate_gain, "sampling": [g0, 1.0, g2, g3], "aperture": aperture,
            "steps": steps, "plate_pf": capacitance * 1e12, "ktc": ktc}


# ALL BLOCKS
def extract(folder, boot=False):
    """Simulate every block at this corner and sample and return the model's parameters.

    With boot the sampling deck runs the switches bootstrapped; the other blocks do not see the mode."""
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = Path(folder)

    sampling_text, sampling_names = sampling_deck(boot)
    decks = {"sampling": prepare(sampling_text, header, netlist, folder)}
    for bench in BLOCK_BENCHES:
        decks[bench] = prepare((ROOT / "benches" / f"{bench}.sp").read_text(), header, netlist, folder)

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(run_deck, name, text, folder) for name, text in decks.items()}
        results = {name: future.result() for name, future in futures.items()}

    expect(results["sampling"], sampling_names, "sampling")
    for bench, names in BLOCK_BENCHES.items():
        expect(results[bench], names, bench)

    parameters = sampling_parameters(results["sampling"], temperature)
    gain = parameters["plate_gain"]
    parameters["threshold"] = results["offset"]["offset_mv"] / 1000
    parameters["noise"] = results["noise"]["noise_mv"] / 1000 / gain
    parameters["settle_fraction"] = abs(results["settling"]["settling_error"]) / 64
    parameters["settling_lsb"] = results["settling"]["settling_lsb"]
    parameters["kick"] = results["kickback"]["kickback_diff_mv"] / 1000 / gain
    return parameters


def write_parameters(parameters, path):
    lines = []
    for (side, half, group), value in parameters["steps"].items():
        lines.append(f"step_{side}_{half} {group} {value:.9e}")
    for index, value in enumerate(parameters["aperture"]):
        lines.append(f"aperture {index} {value:.9e}")
    for index, value in enumerate(parameters["sampling"][1:], start=1):
        lines.append(f"sampling {index} {value:.9e}")
    for name in ("threshold", "noise", "ktc", "settle_fraction", "kick"):
        lines.append(f"{name} {parameters[name]:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def full_scale_pct(parameters):
    """Full scale against its ideal: the DAC's whole span over the sampled gain."""
    span = sum(abs(value) for value in parameters["steps"].values()) / (254 * LSB)
    return (span / parameters["sampling"][1] - 1) * 100
