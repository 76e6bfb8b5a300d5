import pytest

from measure import residue
from measure.records import RecordError, read_columns
from conftest import CASES

# tests/cases/residue_known.txt: +2 mV at midscale, a group 3 step of -40 mV (5 mV a LSB),
# then +5 mV at the transition of code 6 and +2.5 mV at that of code 250.
KNOWN = {128: 0.4, 6: 1.0, 250: 0.5}
KNOWN_GAIN = 1 + (0.5 - 1.0) / 244


def columns(case):
    return read_columns(CASES / case, residue.COLUMNS)


def test_residues_of_known_record():
    assert residue.plate_lsb(columns("residue_known.txt")) == pytest.approx(5e-3, rel=1e-6)
    result = residue.residues(columns("residue_known.txt"))
    assert result == pytest.approx(KNOWN, abs=1e-6)


def test_transition_errors_of_known_record():
    errors = residue.transition_errors(KNOWN)
    assert errors[6] == pytest.approx(-1.0 / KNOWN_GAIN, abs=1e-6)
    assert errors[128] == pytest.approx(-0.4 / KNOWN_GAIN, abs=1e-6)
    assert errors[250] == pytest.approx(-0.5 / KNOWN_GAIN, abs=1e-6)


def test_plates_above_threshold_put_the_transition_below_ideal():
    assert residue.transition_errors({6: 0.5, 128: 0.0, 250: -0.5})[6] < 0
    assert residue.transition_errors({6: -0.5, 128: 0.0, 250: 0.5})[6] > 0


def test_gain_in_either_order():
    assert residue.gain({6: 1.0, 128: 0.4, 250: 0.5}) == pytest.approx(KNOWN_GAIN)
    assert residue.gain({250: 0.5, 128: 0.4, 6: 1.0}) == pytest.approx(KNOWN_GAIN)


def test_full_scale_against_reference():
    # plates 1 LSB past each end threshold: slope 242/244, so full scale 244/242 of ideal
    assert residue.full_scale_pct({6: 1.0, 128: 0.0, 250: -1.0}, reference=1.0) == pytest.approx(200 / 242, abs=1e-9)
    assert residue.full_scale_pct({6: 0.0, 128: 0.0, 250: 0.0}, reference=1.01) == pytest.approx(1.0)


def test_post_prints_known_figures(run_folder, capsys):
    run_folder("residue_known.txt", residue.RECORD)
    residue.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["plate_lsb_mv"]) == pytest.approx(5.0)
    assert float(printed["transition_6_lsb"]) == pytest.approx(-1.0021, abs=1e-4)
    assert float(printed["transition_250_lsb"]) == pytest.approx(-0.5010, abs=1e-4)
    assert float(printed["full_scale_pct"]) == pytest.approx((residue.GAIN_TT / KNOWN_GAIN - 1) * 100, abs=1e-4)


@pytest.mark.parametrize("case", ["residue_swapped_plates.txt", "residue_garbled.txt", "no_such_record.txt"])
def test_bad_records_fail(run_folder, case):
    if (CASES / case).exists():
        run_folder(case, residue.RECORD)
    with pytest.raises(RecordError):
        residue.residues(columns(case))
