import sys

from .codes import value_at
from .records import RecordError, read_columns, run_folder

RECORD = "residue.txt"
COLUMNS = ["v(topp)", "v(topn)", "v(vinp_s)", "v(vinn_s)"]
LSB = 1.2 / 256
READ_AHEAD = 0.2e-9  # before the rising edge on which the latch would decide

# (transition code, end of tracking, residue read at this time after it)
FRAMES = [(128, 50e-9, 10e-9), (6, 250e-9, 130e-9), (250, 450e-9, 130e-9)]

# SCALE STEP
# Group 3 moves after the midscale residue is read, so its top-plate step is 8 LSB.
SCALE_GROUP_LSB = 8
SCALE_AFTER = 30e-9
PLATE_LSB_RANGE = (2e-3, 6e-3)  # V a LSB at the plates, a bound for a sane record

# Gain at tt with Vr set from it (vrefp 1.20551 V, vrefn 0.59449 V), the four drawn leaves extracted:
# `signoff sim signoff/hokan.toml residue --corner tt`
GAIN_TT = 1.000128

# Gain at tt in boot mode with the same Vr, which both modes share:
# `signoff sim signoff/hokan.toml residue_boot --corner tt`
GAIN_BOOT_TT = 0.99176


def plate_difference(columns, t):
    times = columns["time"]
    return value_at(times, columns["v(topp)"], t) - value_at(times, columns["v(topn)"], t)


def input_difference(columns, t):
    times = columns["time"]
    return value_at(times, columns["v(vinp_s)"], t) - value_at(times, columns["v(vinn_s)"], t)


def plate_lsb(columns):
    """Top-plate step of one LSB, from the scale step of the midscale frame."""
    code, sample, read = FRAMES[0]
    before = plate_difference(columns, sample + read - READ_AHEAD)
    after = plate_difference(columns, sample + SCALE_AFTER - READ_AHEAD)
    step = (before - after) / SCALE_GROUP_LSB
    low, high = PLATE_LSB_RANGE
    if not low <= step <= high:
        raise RecordError(f"scale step of {step * 1e3:.4f} mV a LSB, expected {low * 1e3:g} to {high * 1e3:g}")
    return step


def residues(columns):
    """Residue in LSB at each transition, positive where the plates already read the higher code."""
    scale = plate_lsb(columns)
    result = {}
    for code, sample, read in FRAMES:
        t = sample + read - READ_AHEAD
        held = input_difference(columns, t)
        if abs(held - (code - 128) * LSB) > LSB / 1000:
            raise RecordError(f"input {held * 1e3:.4f} mV at {t:g} s, not the transition of code {code}")
        result[code] = plate_difference(columns, t) / scale
    return result


def gain(residue):
    """Slope of the plates against the input, from the two end transitions (1 is exact)."""
    low, high = min(residue), max(residue)
    return 1 + (residue[high] - residue[low]) / (high - low)


def transition_errors(residue):
    """Each transition's distance from ideal in LSB, positive when it lies above ideal."""
    slope = gain(residue)
    return {code: -value / slope for code, value in residue.items()}


def full_scale_pct(residue, reference=GAIN_TT):
    return (reference / gain(residue) - 1) * 100


def figure(value, digits):
    return f"{round(value, digits) + 0.0:.{digits}f}"


def main(reference=GAIN_TT):
    columns = read_columns(run_folder() / RECORD, COLUMNS)
    residue = residues(columns)
    print(f"plate_lsb_mv = {figure(plate_lsb(columns) * 1e3, 5)}")
    for code, value in transition_errors(residue).items():
        print(f"residue_{code}_lsb = {figure(residue[code], 4)}")
        print(f"transition_{code}_lsb = {figure(value, 4)}")
    print(f"gain = {figure(gain(residue), 6)}")
    print(f"full_scale_pct = {figure(full_scale_pct(residue, reference), 4)}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--boot"]):
        sys.exit(f"residue: unknown arguments {sys.argv[1:]}")
    try:
        main(GAIN_BOOT_TT if sys.argv[1:] == ["--boot"] else GAIN_TT)
    except (RecordError, ValueError) as error:
        sys.exit(f"residue: {error}")
