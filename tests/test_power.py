import pytest

from measure import power_bench
from measure.power import average, source_power
from measure.records import RecordError


def test_average_of_a_ramp():
    assert average([0, 1, 2], [0, 1, 2], 0.5, 2) == pytest.approx(1.25)


def test_delivering_source_counts_voltage_times_current():
    assert source_power([0, 1], [1.2, 1.2], [1e-3, 3e-3], 0, 1) == pytest.approx(2.4e-3)


def test_sinking_source_counts_as_supply():
    assert source_power([0, 1], [0.6, 0.6], [-1e-3, -1e-3], 0, 1) == pytest.approx(1.8e-3)


def test_window_outside_record_fails():
    with pytest.raises(ValueError):
        average([0, 1], [1, 1], 0.5, 2)


def test_power_bench_case(run_folder, capsys):
    run_folder("power_sources.txt", "power.txt")
    power_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["power_avdd_uw"]) == pytest.approx(187.5, abs=1e-3)
    assert float(printed["power_refn_uw"]) == pytest.approx(36.0, abs=1e-3)
    assert float(printed["power_uw"]) == pytest.approx(223.5, abs=1e-3)


def test_valid_before_reset_release_is_no_result(run_folder):
    run_folder("power_reset_glitch.txt", "power.txt")
    with pytest.raises(RecordError):
        power_bench.main()


def test_power_bench_without_record_fails(run_folder, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RecordError):
        power_bench.main()
