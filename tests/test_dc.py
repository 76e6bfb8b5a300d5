import pytest

from measure.codes import code_centre
from measure.dc import LSB, ideal_code, worst_error


@pytest.mark.parametrize("code", [0, 5, 37, 128, 250, 255])
def test_centre_of_each_code_reads_that_code(code):
    assert ideal_code(code_centre(code, LSB)) == code


def test_transitions_sit_at_k_minus_128():
    assert ideal_code(-1e-9) == 127
    assert ideal_code(1e-9) == 128
    assert ideal_code(-127 * LSB + 1e-9) == 1
    assert ideal_code(-127 * LSB - 1e-9) == 0
    assert ideal_code(10.0) == 255
    assert ideal_code(-10.0) == 0


@pytest.mark.parametrize("results", [
    [(0.0, 130, 128), (0.1, 49, 50)],
    [(0.1, 49, 50), (0.0, 130, 128)],
])
def test_worst_error_in_either_order(results):
    assert worst_error(results) == 2


def test_error_below_ideal_counts():
    assert worst_error([(0.0, 125, 128)]) == 3


def test_no_conversion_fails():
    with pytest.raises(ValueError):
        worst_error([])
