import sys

from .codes import BITS, CODE_COLUMNS, read_conversions, value_at
from .records import RecordError, read_columns, run_folder, supply

RECORD = "dc.txt"
INPUTS = 8
LSB = 1.2 / (1 << BITS)
SETTLED = 5e-9
TRACK = 40e-9
SAMPLE_TO_VALID = 160e-9  # end of tracking to the rise of valid
GUARD = 2e-9


def ideal_code(differential):
    return min(max(int(differential // LSB) + 128, 0), (1 << BITS) - 1)


def steady_conversions(columns, vdd):
    """(input, code, ideal code) of each conversion whose source held still while it tracked."""
    times = columns["time"]
    source = [p - n for p, n in zip(columns["v(vinp_s)"], columns["v(vinn_s)"])]
    results = []
    for edge, code in read_conversions(columns, vdd, SETTLED):
        sample = edge - SAMPLE_TO_VALID
        start = sample - TRACK + GUARD
        if start < times[0]:
            continue
        held = value_at(times, source, sample - GUARD)
        if abs(value_at(times, source, start) - held) > LSB / 100:
            continue
        results.append((held, code, ideal_code(held)))
    return results


def worst_error(results):
    if not results:
        raise ValueError("no conversions")
    return max(abs(code - expected) for _, code, expected in results)


def main():
    columns = read_columns(run_folder() / RECORD, CODE_COLUMNS + ["v(vinp_s)", "v(vinn_s)"])
    results = steady_conversions(columns, supply())
    if len(results) != INPUTS:
        raise RecordError(f"{len(results)} conversions with a steady input, {INPUTS} expected")
    for number, (differential, code, expected) in enumerate(results):
        print(f"input{number}_mv = {differential * 1e3:.3f}")
        print(f"code{number} = {code}")
        print(f"ideal{number} = {expected}")
    print(f"error_lsb = {worst_error(results)}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as error:
        sys.exit(f"dc: {error}")
