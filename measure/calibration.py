import math
from numbers import Real

import numpy as np

GROUPS = 7
CODES = 256
RESOLUTION = 16                  # register steps per LSB
OFFSET_BITS = 8
STEP_BITS = 6
REGISTERS = 1 + 2 * GROUPS      # offset, then the falling steps, then the rising steps

# Midscale, then the codes whose lowest set bit selects each group in both directions, next to
# midscale and at both ends of the range. The end codes hold the fit where the sampled value bends
# away from a line, which midscale codes alone leave to extrapolation.
CHOSEN_CODES = ([128, 64, 192] + [128 + sign * 2 ** group for group in range(6) for sign in (-1, 1)]
                + [code for group in range(6) for code in (2 ** group, 256 - 2 ** group)])


class CalibrationError(ValueError):
    pass


class RangeError(CalibrationError):
    """A register needs a value outside its width."""


def down_address(group):
    return 1 + group


def up_address(group):
    return 1 + GROUPS + group


# TRANSITION MODEL
def switched_groups(code):
    """(group, rising) of every group that a tester frame of code switches.

    Group g carries bit g + 1 of the code and is switched when the code's lowest set bit is at or
    below g; the others stay at their tracking state."""
    lowest = (code & -code).bit_length() - 1
    return [(group, bool(code >> (group + 1) & 1)) for group in range(lowest, GROUPS)]


def design_row(code):
    """Coefficients of T(code) on the offset and the 14 steps, in register order."""
    row = [0.0] * REGISTERS
    row[0] = 1.0
    for group, rising in switched_groups(code):
        if rising:
            row[up_address(group)] = 1.0
        else:
            row[down_address(group)] = -1.0
    return row


def ideal_steps():
    return [0.0] + [float(2 ** group) for group in range(GROUPS)] * 2


def transition(code, steps):
    """T(code) in LSB from midscale, with steps in register order (offset, D, U) in LSB."""
    return sum(weight * value for weight, value in zip(design_row(code), steps))


# FIT
def checked(transitions):
    if not hasattr(transitions, "items"):
        raise CalibrationError("transitions must map codes to levels")
    if not transitions:
        raise CalibrationError("no transitions")
    rows = {}
    for code, level in transitions.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 < code < CODES:
            raise CalibrationError(f"code {code!r} is not a code 1..{CODES - 1}")
        if isinstance(level, bool) or not isinstance(level, Real) or not math.isfinite(level):
            raise CalibrationError(f"transition of code {code} is {level!r}, not a finite number")
        rows[code] = float(level)
    return rows


def fit_steps(transitions):
    """Offset and the 14 steps in LSB, in register order, by least squares over the given codes."""
    levels = checked(transitions)
    codes = sorted(levels)
    matrix = np.array([design_row(code) for code in codes])
    rank = np.linalg.matrix_rank(matrix)
    if rank < REGISTERS:
        raise CalibrationError(f"codes {codes} fix only {rank} of the {REGISTERS} unknowns")
    solution, *_ = np.linalg.lstsq(matrix, np.array([levels[code] for code in codes]), rcond=None)
    return [float(value) for value in solution]


def width(address):
    return OFFSET_BITS if address == 0 else STEP_BITS


def estimate_rows():
    """Coefficients of the registers in the estimate of every code, in 1/16 LSB."""
    return np.array([design_row(code | 1) for code in range(CODES)])


def estimate_offsets():
    """The estimate of every code with all registers at zero, in LSB on the 0..256 scale."""
    return np.array([code + 0.5 for code in range(CODES)])


def limits():
    """Lowest and highest value of each register, in address order."""
    low = np.array([-2 ** (width(address) - 1) for address in range(REGISTERS)])
    return low, -low - 1


def registers_from_steps(steps, saturate=False):
    """Register values in 1/16 LSB: the offset, and each step's deviation from its binary weight.

    Each value is its fitted deviation rounded down or up. Rounded one at a time, the errors of the
    eight registers that a code sums can add to a quarter of an LSB, so the 2^15 choices are tried
    and the one that puts the estimates of codes 1 to 254 nearest to the bin centres of the fit is
    kept. A value outside its register's width fails, or with saturate is held at the end of the
    range, as the choices are tried."""
    fitted = [transition(code, steps) for code in range(1, CODES)]
    centres = np.array([(low + high) / 2 + CODES // 2 for low, high in zip(fitted, fitted[1:])])
    deviations = (np.array(steps) - np.array(ideal_steps())) * RESOLUTION
    low = np.floor(deviations + 1e-9)
    lowest, highest = limits()
    choices = (np.arange(2 ** REGISTERS)[:, None] >> np.arange(REGISTERS)) & 1
    rows = estimate_rows()[1:CODES - 1]
    worst = np.zeros(len(choices))
    for start in range(0, len(choices), 4096):
        chunk = low + choices[start:start + 4096]
        if saturate:
            chunk = np.clip(chunk, lowest, highest)
        estimates = chunk @ rows.T / RESOLUTION + estimate_offsets()[1:CODES - 1]
        worst[start:start + 4096] = np.abs(estimates - centres).max(axis=1)
    values = low + choices[int(np.argmin(worst))]
    if saturate:
        values = np.clip(values, lowest, highest)
    for address, value in enumerate(values):
        if not lowest[address] <= value <= highest[address]:
            raise RangeError(f"register {address} needs {int(value)}/16 LSB, outside its "
                             f"{width(address)} signed bits")
    return [int(value) for value in values]


def solve(transitions, codes=CHOSEN_CODES, saturate=False):
    """The 15 register values, in address order, from the servoed transitions of codes in LSB."""
    levels = checked(transitions)
    missing = [code for code in codes if code not in levels]
    if missing:
        raise CalibrationError(f"no transition for codes {missing}")
    return registers_from_steps(fit_steps({code: levels[code] for code in codes}), saturate)


def register_words(registers):
    """cal_wdata of each write, two's complement in the register's own width."""
    if len(registers) != REGISTERS:
        raise CalibrationError(f"{len(registers)} register values, {REGISTERS} expected")
    return [value & (2 ** width(address) - 1) for address, value in enumerate(registers)]


# CALIBRATED ESTIMATE
def calibrated_code(code, registers):
    """cal_code of a conversion that decided code, as the control forms it, in 1/16 LSB."""
    if len(registers) != REGISTERS:
        raise CalibrationError(f"{len(registers)} register values, {REGISTERS} expected")
    total = CODES * RESOLUTION // 2 + registers[0]
    for group in range(GROUPS):
        weight = RESOLUTION * 2 ** group
        if code >> (group + 1) & 1:
            total += weight + registers[up_address(group)]
        else:
            total -= weight + registers[down_address(group)]
    total += RESOLUTION // 2 if code & 1 else -RESOLUTION // 2
    return min(CODES * RESOLUTION - 1, max(0, total))


def calibrated_codes(registers):
    return [calibrated_code(code, registers) for code in range(CODES)]


# CHECKS
def centre_errors(estimates, transitions):
    """estimate / 16 less the bin centre, in LSB, for codes 1..254.

    Codes 0 and 255 have open bins, with one transition each, so they have no centre."""
    errors = {}
    for code in range(1, CODES - 1):
        centre = (transitions[code] + transitions[code + 1]) / 2 + CODES // 2
        errors[code] = estimates[code] / RESOLUTION - centre
    return errors


def reported_inl(estimates, transitions):
    """End-point INL of the reported value against the bin centre, in LSB, for codes 1..254."""
    centres = {code: (transitions[code] + transitions[code + 1]) / 2 for code in range(1, CODES - 1)}
    first, last = 1, CODES - 2
    reported = {code: estimates[code] / RESOLUTION for code in centres}
    gain = (reported[last] - reported[first]) / (centres[last] - centres[first])
    if not gain > 0:
        raise CalibrationError("reported values fall as the bin centres rise")
    return {code: reported[code] - reported[first] - gain * (centres[code] - centres[first]) for code in centres}
