import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.extract import ROOT, ExtractionError, prepare, run_deck, signoff_file  # noqa: E402

BITS = 7
HALVES = [f"{side}{group}" for group in reversed(range(BITS)) for side in ("rp", "rn")]
UNITS = 2 * (2 ** BITS - 1)  # units that the 14 halves move, 254
WINDOW = 40.0  # ns from one edge to the next
EDGE = 0.1  # ns
READ = 1.0  # ns before the next edge
SUBSTRATE = {"vsubs", "vsub", "sub", "substrate", "0", "gnd"}
SCALE = {"f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


# DECK
def tracking_level(half):
    """rp lines are low while tracking, rn lines high."""
    return "0" if half.startswith("rp") else "{vdd}"


def moved_level(half):
    return "{vdd}" if half.startswith("rp") else "0"


def edge_time(index):
    return (index + 1) * WINDOW


def read_time(index):
    """Top plate read just before edge index, so read index + 1 is the level after it."""
    return edge_time(index) - READ


def deck():
    lines = ["Hokan-Monitor dac_step: the top plate's step for each half-group of one DAC side",
             ".include benches/bench_sources.spice",
             "",
             "* DAC SIDE",
             "* The top plate is held at mid-supply through 1 Tohm only, so it floats over the steps "
             "(tau about 3 s).",
             "vmid mid_s 0 {vdd / 2}",
             "rmid mid_s top 1T",
             "xdac top vrefp vrefn avdd 0 " + " ".join(f"rp{group}" for group in reversed(range(BITS))),
             "+ " + " ".join(f"rn{group}" for group in reversed(range(BITS))) + " cdac",
             "",
             "* DRIVER INPUTS",
             "* Halves leave their tracking level one at a time, rp then rn of each group from the top, "
             "so the top plate stays within 64 units of mid-supply."]
    for index, half in enumerate(HALVES):
        start, end = tracking_level(half), moved_level(half)
        time = edge_time(index)
        lines.append(f"v{half} {half} 0 pwl(0 {start} {time:.1f}n {start} {time + EDGE:.1f}n {end})")
    stop = edge_time(len(HALVES))

    # meas keeps only seven digits, so the plate is read as its offset from mid-supply, which
    # resolves the 2.4 mV unit step to about 10 nV.
    lines += ["",
              ".save v(top) v(mid_s)",
              f".tran 0.1n {stop:.1f}n",
              ".control",
              "set numdgt=12",
              "run",
              "let offset = v(top) - v(mid_s)"]
    reads = []
    for index in range(len(HALVES) + 1):
        name = f"top{index:02d}"
        reads.append(name)
        lines.append(f"meas tran {name} find offset at={read_time(index):.1f}n")
    for index, half in enumerate(HALVES):
        lines.append(f"let {half}_step = {reads[index + 1]} - {reads[index]}")
    names = [f"{half}_step" for half in HALVES]
    for start in range(0, len(names), 7):
        lines.append("print " + " ".join(names[start:start + 7]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def steps(folder):
    text, names = deck()
    deck_text = prepare(text, signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST"), folder)
    figures = run_deck("dac_step", deck_text, folder)

    # A failed meas keeps its old value, so any error in the log voids the run.
    log = (folder / "dac_step" / "run.log").read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(error|failed!|aborted|timestep too small).*$", log)
    if trouble:
        raise ExtractionError(f"the dac_step deck reports: {trouble[0].strip()[:200]}")
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise ExtractionError(f"no {', '.join(missing)} in the log of the dac_step deck")

    # Signs so that every half's step is positive: an rp input rising takes its half to vrefn.
    return {half: -figures[f"{half}_step"] if half.startswith("rp") else figures[f"{half}_step"]
            for half in HALVES}


def step_errors(measured):
    unit = sum(measured.values()) / UNITS
    if not unit > 0:
        raise ExtractionError(f"the halves' steps add up to {unit * UNITS:.6g} V")
    weights = {half: 2 ** int(half[2:]) for half in HALVES}
    return unit, {half: (measured[half] / unit - weights[half]) / 2 for half in HALVES}


# EXTRACTED CAPACITANCE
def value_ff(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fapnum])?f?", word.lower())
    if not match:
        raise ExtractionError(f"capacitance {word} is not a number")
    number = float(match[1])
    if match[2] == "meg":
        return number * 1e21
    return number * SCALE[match[2]] if match[2] else number * 1e15


def subcircuit(text, name):
    lines = []
    inside = False
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif head == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise ExtractionError(f"no subcircuit {name} in the netlist")


def top_couplings(netlist):
    """Capacitance in fF from top to every other net, from the C elements of the cdac netlist.

    None when the netlist holds no C element at all, as the schematic's does not."""
    couplings = {}
    found = False
    for words in subcircuit(netlist.read_text(), "cdac"):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        found = True
        first, second = words[1].lower(), words[2].lower()
        value = next((word.split("=", 1)[1] for word in words[3:] if word.lower().startswith("c=")), words[3])
        if "top" not in (first, second) or first == second:
            continue
        other = second if first == "top" else first
        couplings[other] = couplings.get(other, 0.0) + value_ff(value)
    return couplings if found else None


def wire_load_ff():
    """The longer top-plate run of the two sides in netlist/wires.spice."""
    runs = {"topp": 0.0, "topn": 0.0}
    for words in subcircuit((ROOT / "netlist" / "wires.spice").read_text(), "adc_wires"):
        if words[0].lower().startswith("c"):
            for net in runs:
                if net in (words[1].lower(), words[2].lower()):
                    runs[net] += value_ff(words[3])
    return max(runs.values())


def logic(net):
    return re.fullmatch(r"r[pn]\d", net) is not None


def capacitance_figures(netlist):
    couplings = top_couplings(netlist)
    if couplings is None:
        print("# no parasitic capacitors in the netlist (schematic): top-plate capacitances not printed")
        return
    to_avss = sum(value for net, value in couplings.items() if net == "avss" or net in SUBSTRATE)
    if not to_avss > 0:
        raise ExtractionError("the extracted netlist has no capacitance from top to avss")
    wires = wire_load_ff()

    # Magic lumps each unit's own fringe from capm to its bottom plate into these, which is part of
    # the unit. What a half carries beyond its units' share at the mean per unit is stray coupling.
    units = {f"bot_{half}": 2 ** int(half[2:]) for half in HALVES} | {"vrefp": 1, "vrefn": 1}
    plates = {net: couplings.get(net, 0.0) for net in units}
    per_unit = sum(plates.values()) / sum(units.values())
    stray = {net: plates[net] - units[net] * per_unit for net in units}
    largest = max(stray, key=lambda net: abs(stray[net]))
    still = sum(value for net, value in couplings.items() if net not in units)
    for net in sorted(couplings):
        share = f", {couplings[net] / units[net]:.4f} fF a unit, stray {stray[net]:+.4f} fF" if net in units else ""
        print(f"# top to {net}: {couplings[net]:.4f} fF{share}")
    print(f"# largest stray coupling to a switching net: {largest}")
    print(f"# longer top-plate run in netlist/wires.spice: {wires:.4f} fF")
    print(f"top_avss_ff = {to_avss:.4f}")
    print(f"top_coupling_switching_ff = {abs(stray[largest]):.4f}")
    print(f"top_coupling_logic_ff = {sum(value for net, value in couplings.items() if logic(net)):.4f}")
    print(f"top_load_ff = {still + wires:.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        sys.exit("dac_step: SIGNOFF_DIR is not a folder; run under signoff")
    folder = Path(folder)
    try:
        unit, errors = step_errors(steps(folder))
        print(f"# step per unit {unit * 1e3:.6f} mV")
        for half in HALVES:
            print(f"{half}_error_lsb = {round(errors[half], 6) + 0.0:.6f}")
        print(f"dac_step_error_lsb = {max(abs(error) for error in errors.values()):.6f}")
        capacitance_figures(signoff_file("SIGNOFF_NETLIST"))
    except ExtractionError as error:
        sys.exit(f"dac_step: {error}")


if __name__ == "__main__":
    main()
