import math
import os
from pathlib import Path


class RecordError(Exception):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    wanted = ["time", *[name.lower() for name in names]]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise RecordError(f"{path}: missing columns {missing}")
    index = [header.index(name) for name in wanted]
    columns = {name: [] for name in wanted}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite")
        for name, value in zip(wanted, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: time runs backwards")
    return columns


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise RecordError("SIGNOFF_VDD is not set")
    return float(value)
