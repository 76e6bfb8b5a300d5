import re
import sys
from pathlib import Path

from .codes import rising_edges
from .power import source_power
from .records import RecordError, read_columns, run_folder, supply

RECORD = "power.txt"
CONVERSIONS = 3


def sources(path):
    """Bench sources recorded as v(NAME_s) and i(vNAME)."""
    header = Path(path).read_text().split("\n", 1)[0].lower().split()
    names = [match[1] for match in map(re.compile(r"i\(v(\w+)\)$").match, header) if match]
    if not names:
        raise RecordError(f"{path}: no source currents")
    return names


def main():
    path = run_folder() / RECORD
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    names = sources(path)
    columns = read_columns(path, [f"v({name}_s)" for name in names] + [f"i(v{name})" for name in names]
                           + ["v(valid)", "v(rst_s)"])
    # The record starts at power-up, where valid can rise before reset is released.
    threshold = supply() / 2
    released = next((t for t, v in zip(columns["time"], columns["v(rst_s)"]) if v >= threshold), None)
    if released is None:
        raise RecordError(f"{path}: reset is never released")
    edges = [edge for edge in rising_edges(columns["time"], columns["v(valid)"], threshold) if edge > released]
    if len(edges) < CONVERSIONS + 2:
        raise RecordError(f"{len(edges)} conversions, {CONVERSIONS + 2} needed")

    # three whole frames, after the first result
    start, stop = edges[1], edges[1 + CONVERSIONS]
    total = 0.0
    for name in names:
        delivered = [-current for current in columns[f"i(v{name})"]]
        power = source_power(columns["time"], columns[f"v({name}_s)"], delivered, start, stop)
        print(f"power_{name}_uw = {power * 1e6:.3f}")
        total += power
    print(f"power_uw = {total * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as error:
        sys.exit(f"power: {error}")
