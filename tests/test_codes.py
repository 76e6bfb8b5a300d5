import pytest

from measure.codes import CODE_COLUMNS, code_centre, read_conversions
from measure.records import RecordError, read_columns
from conftest import CASES


def conversions(case):
    return read_conversions(read_columns(CASES / case, CODE_COLUMNS), 1.8, 5e-9)


def test_codes_read_after_valid_rises():
    result = conversions("two_codes.txt")
    assert [code for _, code in result] == [0b10110010, 0b01001101]
    assert [round(time * 1e9, 3) for time, _ in result] == [9.95, 49.95]


def test_msb_is_d7():
    assert conversions("two_codes.txt")[0][1] >> 7 == 1


@pytest.mark.parametrize("case", ["garbled_number.txt", "mid_level.txt", "short_row.txt",
                                  "missing_column.txt", "no_such_record.txt"])
def test_bad_records_fail(case):
    with pytest.raises(RecordError):
        conversions(case)


def test_code_centres():
    lsb = 1.2 / 256
    assert code_centre(128, lsb) == pytest.approx(0.5 * lsb)
    assert code_centre(0, lsb) == pytest.approx(-127.5 * lsb)
    assert code_centre(255, lsb) == pytest.approx(127.5 * lsb)
    with pytest.raises(ValueError):
        code_centre(256, lsb)
