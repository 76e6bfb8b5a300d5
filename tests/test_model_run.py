import pytest

from measure.calibration import calibrated_codes
from measure.records import RecordError
from model.extract import LSB, code_lines, ideal_step, least_squares
from model.run import SERVO_WINDOW, calibration_figures, read_cal_codes, window_edges


def test_window_edges_on_either_side():
    servo = {64: (-64 + SERVO_WINDOW) * LSB, 128: 0.01 * LSB, 192: (64 - SERVO_WINDOW) * LSB}
    assert window_edges(servo) == 2
    assert window_edges({128: 0.5 * LSB}) == 0


def test_code_state_of_an_ideal_dac_leaves_the_input_within_one_lsb():
    # after every group is decided, the residue of a code centre is half an LSB either way
    for code in (0, 5, 127, 128, 201, 255):
        centre = (code - 127.5) * LSB
        residue = centre + sum(ideal_step(line) for line in code_lines(code))
        assert residue == pytest.approx(0.5 * LSB if code % 2 else -0.5 * LSB, abs=1e-12)


def test_ideal_steps_have_the_conversion_signs():
    assert ideal_step(("p", "rp", 6)) == pytest.approx(-32 * LSB)
    assert ideal_step(("n", "rp", 6)) == pytest.approx(32 * LSB)
    assert ideal_step(("n", "rn", 0)) == pytest.approx(-0.5 * LSB)


def test_least_squares_known_line():
    rows = [[1, x] for x in (0.0, 1.0, 2.0, 3.0)]
    assert least_squares(rows, [1.0, 3.0, 5.0, 7.0]) == pytest.approx([1.0, 2.0])


def ideal_transitions(offset=0.0):
    return {code: code - 128 + offset for code in range(1, 256)}


def test_calibration_figures_of_an_ideal_converter():
    registers = [0] * 15
    read = dict(enumerate(calibrated_codes(registers)))
    figures = calibration_figures(ideal_transitions(), registers, read)
    assert figures["cal_centre_error_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert figures["raw_centre_error_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert figures["cal_inl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert figures["cal_formula_mismatches"] == 0


def test_calibration_figures_take_the_control_values():
    # an offset of 1/4 LSB, written as 4, centres every code; a control that reads 1/16 LSB high
    # on code 40 shows in the error and in the mismatch count
    registers = [4] + [0] * 14
    read = dict(enumerate(calibrated_codes(registers)))
    read[40] += 1
    figures = calibration_figures(ideal_transitions(0.25), registers, read)
    assert figures["cal_centre_error_lsb"] == pytest.approx(1 / 16)
    assert figures["raw_centre_error_lsb"] == pytest.approx(0.25)
    assert figures["cal_formula_mismatches"] == 1


def test_calibration_figures_need_every_inner_code():
    registers = [0] * 15
    read = dict(enumerate(calibrated_codes(registers)))
    del read[200]
    with pytest.raises(RecordError):
        calibration_figures(ideal_transitions(), registers, read)


def test_cal_code_record(tmp_path):
    path = tmp_path / "cal_codes.txt"
    path.write_text("0 7\n1 23\n")
    assert read_cal_codes(path) == {0: 7, 1: 23}
    for text in ("0 7 9\n", "1 x\n", "256 8\n", "3 4096\n"):
        path.write_text(text)
        with pytest.raises(RecordError):
            read_cal_codes(path)
    with pytest.raises(RecordError):
        read_cal_codes(tmp_path / "none.txt")
