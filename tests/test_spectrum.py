import math

import numpy as np
import pytest

from measure.spectrum import sine_figures

POINTS = 64
BIN = 31


def tone(amplitude, bin_, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * bin_ * n / POINTS + phase)


def test_one_spur_sets_sndr_and_sfdr():
    figures = sine_figures(128 + tone(100, BIN) + tone(1, 5), BIN)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["sfdr_dbc"] == pytest.approx(40.0, abs=1e-6)
    assert figures["enob"] == pytest.approx((40.0 - 1.76) / 6.02, abs=1e-6)


def test_double_spur_amplitude_costs_six_db():
    small = sine_figures(tone(100, BIN) + tone(1, 5), BIN)["sndr_db"]
    large = sine_figures(tone(100, BIN) + tone(2, 5), BIN)["sndr_db"]
    assert small - large == pytest.approx(20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_largest_spur_wins_in_either_order(first, second):
    figures = sine_figures(tone(100, BIN) + tone(first, 3) + tone(second, 9), BIN)
    assert figures["sfdr_dbc"] == pytest.approx(20 * math.log10(100 / 2), abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(100**2 / (1 + 4)), abs=1e-6)


def test_nyquist_spur_counts_its_true_power():
    nyquist = 0.5 * (-1.0) ** np.arange(POINTS)
    figures = sine_figures(tone(100, BIN) + nyquist, BIN)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10((100**2 / 2) / 0.25), abs=1e-6)


def test_ideal_eight_bit_quantiser():
    codes = np.clip(np.floor(128 + tone(127.9, BIN, 0.1)), 0, 255)
    assert 7.5 < sine_figures(codes, BIN)["enob"] < 8.5


def test_signal_elsewhere_is_not_signal():
    assert sine_figures(tone(100, 29) + tone(1, BIN), BIN)["sndr_db"] < -30


@pytest.mark.parametrize("codes, bin_", [
    (np.ones(48), 7),
    (tone(100, BIN), 32),
    (tone(100, 8), 8),
    (np.full(POINTS, 128.0), BIN),
])
def test_unusable_records_fail(codes, bin_):
    with pytest.raises(ValueError):
        sine_figures(codes, bin_)
