import math

import pytest

from measure import calibration
from measure.calibration import CHOSEN_CODES, CalibrationError, down_address, up_address


def servoed(offset=0.0, down=None, up=None, codes=CHOSEN_CODES):
    """Transitions of codes with the given offset and step errors, in LSB."""
    steps = calibration.ideal_steps()
    steps[0] = offset
    for group, error in (down or {}).items():
        steps[down_address(group)] += error
    for group, error in (up or {}).items():
        steps[up_address(group)] += error
    return {code: calibration.transition(code, steps) for code in codes}


def test_ideal_transitions_sit_at_k_minus_128():
    steps = calibration.ideal_steps()
    assert all(calibration.transition(code, steps) == code - 128 for code in range(1, 256))


def test_ideal_weights_give_zeros():
    assert calibration.solve(servoed()) == [0] * 15


def test_known_errors_come_back_exactly():
    transitions = servoed(offset=-0.75, down={6: 1.25, 2: -0.5, 0: 0.0625}, up={6: -1.9375, 4: 0.3125, 1: -2.0})
    expected = calibration.ideal_steps()
    expected[0] = -0.75
    expected[down_address(6)] += 1.25
    expected[down_address(2)] -= 0.5
    expected[down_address(0)] += 0.0625
    expected[up_address(6)] -= 1.9375
    expected[up_address(4)] += 0.3125
    expected[up_address(1)] -= 2.0
    assert calibration.fit_steps(transitions) == pytest.approx(expected, abs=1e-9)
    assert calibration.solve(servoed(offset=-0.75)) == [-12] + [0] * 14


def test_factor_of_two():
    # an eighth of an LSB on the falling step of group 3 is 2, not 1 or 4, and moves no other register
    registers = calibration.solve(servoed(down={3: 0.125}))
    assert registers[down_address(3)] == 2
    assert sum(abs(value) for value in registers) == 2
    assert calibration.fit_steps(servoed(down={3: 1.0}))[down_address(3)] == pytest.approx(9.0)


def test_swapped_sign():
    # a rising step of group 5 that is 1/8 LSB long reads +2 in its own register, not in the falling one
    registers = calibration.solve(servoed(up={5: 0.125}))
    assert registers[up_address(5)] == 2
    assert registers[down_address(5)] == 0
    registers = calibration.solve(servoed(down={5: -0.125}))
    assert registers[down_address(5)] == -2
    assert registers[up_address(5)] == 0


def test_any_full_rank_set_solves():
    transitions = servoed(offset=0.5, up={0: 0.125}, codes=range(1, 256))
    registers = calibration.solve(transitions, codes=range(1, 256))
    assert registers[0] == 8 and registers[up_address(0)] == 2


def test_value_out_of_its_width_fails():
    with pytest.raises(CalibrationError):
        calibration.solve(servoed(down={4: 2.0}))
    with pytest.raises(CalibrationError):
        calibration.solve(servoed(offset=8.0))


def test_saturated_value_sits_at_the_end_of_its_width():
    registers = calibration.solve(servoed(down={4: 2.0}), saturate=True)
    assert registers[down_address(4)] == 31
    registers = calibration.solve(servoed(offset=-9.0, up={1: 0.25}), saturate=True)
    assert registers[0] == -128 and registers[up_address(1)] == 4


def test_rank_deficient_set_fails():
    # the upper half alone never switches group 6 down, so 128 codes still leave a step unsolved
    with pytest.raises(CalibrationError):
        calibration.solve(servoed(codes=range(128, 256)), codes=range(128, 256))
    midscale = [128, 192] + [128 + sign * 2 ** group for group in range(6) for sign in (-1, 1)]
    with pytest.raises(CalibrationError):
        calibration.solve(servoed(codes=midscale), codes=midscale)


def test_missing_transition_fails():
    transitions = servoed()
    del transitions[136]
    with pytest.raises(CalibrationError):
        calibration.solve(transitions)


@pytest.mark.parametrize("level", [math.nan, math.inf, "0.5", None, True])
def test_garbled_transition_fails(level):
    transitions = servoed()
    transitions[160] = level
    with pytest.raises(CalibrationError):
        calibration.solve(transitions)


@pytest.mark.parametrize("code", [0, 256, "128", 12.0])
def test_garbled_code_fails(code):
    transitions = servoed()
    transitions[code] = 0.0
    with pytest.raises(CalibrationError):
        calibration.solve(transitions)


def test_reset_values_give_sixteen_times_the_code_plus_eight():
    assert calibration.calibrated_codes([0] * 15) == [16 * code + 8 for code in range(256)]


def test_estimate_sits_at_bin_centre():
    steps = calibration.ideal_steps()
    steps[0] = 0.5
    transitions = {code: calibration.transition(code, steps) for code in range(1, 256)}
    registers = calibration.solve({code: transitions[code] for code in CHOSEN_CODES})
    errors = calibration.centre_errors(calibration.calibrated_codes(registers), transitions)
    assert max(abs(error) for error in errors.values()) == pytest.approx(0.0, abs=1e-9)


def test_wide_bin_error_is_shared():
    # a long rising step of group 6 widens code 128 to 1.5 LSB; with its registers set to the steps
    # the estimate stays at T(129) - 1/2, a quarter LSB off, and the rounding halves that
    steps = calibration.ideal_steps()
    steps[up_address(6)] += 0.5
    transitions = {code: calibration.transition(code, steps) for code in range(1, 256)}
    registers = calibration.solve({code: transitions[code] for code in CHOSEN_CODES})
    errors = calibration.centre_errors(calibration.calibrated_codes(registers), transitions)
    assert max(abs(error) for error in errors.values()) <= 0.125 + 1e-9


def test_raw_estimate_shows_the_offset():
    transitions = servoed(offset=0.375, codes=range(1, 256))
    errors = calibration.centre_errors(calibration.calibrated_codes([0] * 15), transitions)
    assert all(error == pytest.approx(-0.375) for error in errors.values())
    inl = calibration.reported_inl(calibration.calibrated_codes([0] * 15), transitions)
    assert max(abs(value) for value in inl.values()) == pytest.approx(0.0, abs=1e-9)


def test_estimate_saturates():
    registers = [0] * 15
    registers[0] = 127
    for group in range(7):
        registers[up_address(group)] = 31
    assert calibration.calibrated_code(255, registers) == 4095
    registers = [0] * 15
    registers[0] = -128
    for group in range(7):
        registers[down_address(group)] = 31
    assert calibration.calibrated_code(0, registers) == 0


def test_register_words_are_twos_complement():
    registers = [-1] + [-32] + [0] * 12 + [31]
    words = calibration.register_words(registers)
    assert words[0] == 0xFF and words[1] == 0x20 and words[14] == 0x1F


def test_rounding_keeps_every_estimate_near_its_centre():
    # every step 0.47/16 LSB long: rounded one at a time, the estimates of the top codes sit 0.22 LSB low
    steps = [value + 0.47 / 16 for value in calibration.ideal_steps()]
    transitions = {code: calibration.transition(code, steps) for code in range(1, 256)}
    errors = calibration.centre_errors(calibration.calibrated_codes(calibration.registers_from_steps(steps)),
                                       transitions)
    assert max(abs(error) for error in errors.values()) <= 1 / 16
