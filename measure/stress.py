import re
import sys
from pathlib import Path

from .records import RecordError, read_columns, run_folder

RECORD = "stress.txt"
NETLIST = Path("build/xschem/sample_switch.spice")
SIDES = ("p", "n")

# RATINGS
# Each family's nominal operating voltage plus 10%, between any two terminals (bulk included).
RATINGS = {
    "nfet_01v8": 1.98,
    "pfet_01v8": 1.98,
    "nfet_01v8_lvt": 1.98,
    "pfet_01v8_lvt": 1.98,
    "nfet_03v3_nvt": 3.63,
    "nfet_g5v0d10v5": 5.5,
    "pfet_g5v0d10v5": 5.5,
}

# Nets of the switch that the record carries: its ports and the labelled nodes of its layout.
NETS = ("vin", "top", "trk", "trk_b", "boot", "avdd", "avss",
        "gate", "boost", "bottom", "charge", "pgate", "clamp", "boot_b")


def transistors(text):
    """(name, model, drain, gate, source, bulk) of every MOSFET in a netlist of the switch."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or len(fields) < 6:
            continue
        match = re.fullmatch(r"sky130_fd_pr__(\w+)", fields[5])
        if not match or not re.match(r"[np]fet", match.group(1)):
            continue
        model = match.group(1)
        if model not in RATINGS:
            raise RecordError(f"{fields[0]}: no rating for {model}")
        found.append((fields[0], model, *fields[1:5]))
    if not found:
        raise RecordError("no transistors in the switch netlist")
    return found


def columns_of(sides=SIDES):
    return [f"{side}_{net}" for side in sides for net in NETS]


def device_peak(columns, side, terminals):
    """Largest voltage between any two of a device's terminals over the record."""
    traces = [columns[f"{side}_{net}"] for net in dict.fromkeys(terminals) if net in NETS]
    if len(traces) < 2:
        return 0.0
    peak = 0.0
    for values in zip(*traces):
        peak = max(peak, max(values) - min(values))
    return peak


def margins(columns, devices, sides=SIDES):
    """Margin to its rating of every device on each side, as {(side, name): volts}."""
    result = {}
    for side in sides:
        for name, model, *terminals in devices:
            result[(side, name)] = RATINGS[model] - device_peak(columns, side, terminals)
    return result


def worst(result):
    if not result:
        raise ValueError("no devices")
    key = min(result, key=result.get)
    return key, result[key]


def main():
    if not NETLIST.is_file():
        raise RecordError(f"{NETLIST}: no switch netlist (make netlists)")
    devices = transistors(NETLIST.read_text())
    columns = read_columns(run_folder() / RECORD, columns_of())
    result = margins(columns, devices)
    for side in SIDES:
        _, value = worst({key: margin for key, margin in result.items() if key[0] == side})
        print(f"stress_margin_{side}_v = {value:.4f}")
    _, value = worst(result)
    print(f"stress_margin_v = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as error:
        sys.exit(f"stress: {error}")
