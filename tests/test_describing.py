import math

import numpy as np
import pytest

from liaison import describing
from liaison.describing import DescribingError, TransferCurve

THERMAL = 0.026
BIAS = 1.3e-3

# 2 I1(x) / I0(x) at x = 2, from tables of the modified Bessel functions
BESSEL_RATIO_AT_2 = 2 * 1.590637 / 2.279585


def exponential_curve(span=(-1.0, 1.5), points=20001):
    """Subthreshold-like device: the current falls by e for every thermal voltage of source."""
    source = np.linspace(*span, points)
    return TransferCurve.from_table(source, 1e-3 * np.exp(-source / THERMAL))


def square_law_curve():
    """Saturated device that turns off at a source of 0.8 V."""
    source = np.linspace(-0.5, 1.2, 3401)
    return TransferCurve.from_table(source, np.where(source < 0.8, 5e-3 * (0.8 - source) ** 2,
                                                     1e-12 * (1.3 - source)))


# Known answers

def test_small_drive_gives_gm_times_drive():
    curve = exponential_curve()
    drive = 0.1e-3
    result = describing.fundamental(curve, drive, BIAS)
    assert result.current == pytest.approx(BIAS / THERMAL * drive, rel=1e-3)


def test_exponential_device_follows_the_bessel_ratio():
    curve = exponential_curve()
    result = describing.fundamental(curve, 2 * THERMAL, BIAS)
    assert result.current / BIAS == pytest.approx(BESSEL_RATIO_AT_2, rel=2e-3)


def test_narrow_pulses_give_twice_the_bias():
    curve = exponential_curve(span=(-1.0, 4.0), points=50001)
    result = describing.fundamental(curve, 40 * THERMAL, BIAS, phases=16384)
    assert result.current / BIAS == pytest.approx(2.0, rel=0.03)
    assert result.current / BIAS < 2.0


def test_square_law_matches_a_direct_fourier_sum():
    curve = square_law_curve()
    drive = 0.25
    result = describing.fundamental(curve, drive, BIAS)

    # the same offset, by an FFT of the current over one period
    samples = 1000
    theta = 2 * np.pi * np.arange(samples) / samples
    source = result.offset - drive * np.cos(theta)
    current = np.where(source < 0.8, 5e-3 * (0.8 - source) ** 2, 0.0)
    spectrum = np.fft.rfft(current) / samples
    assert spectrum[0].real == pytest.approx(BIAS, rel=1e-3)
    assert result.current == pytest.approx(2 * spectrum[1].real, rel=1e-3)
    assert abs(spectrum[1].imag) < 1e-9


def test_fundamental_rises_with_drive_and_holds_the_mean():
    curve = square_law_curve()
    currents = describing.describing_curve(curve, [0.05, 0.1, 0.2, 0.3], BIAS)
    assert np.all(np.diff(currents) > 0)
    assert currents[-1] < 2 * BIAS


def test_closed_form_limits():
    gm = 0.03
    assert describing.closed_form(1e-6, gm, BIAS, 2.0) == pytest.approx(gm * 1e-6, rel=1e-6)
    assert describing.closed_form(100.0, gm, BIAS, 2.0) == pytest.approx(2 * BIAS, rel=1e-4)


def test_fit_recovers_the_shape():
    gm = 0.027
    drives = np.linspace(0.01, 0.3, 30)
    currents = describing.closed_form(drives, gm, BIAS, 1.7)
    shape, worst = describing.fit_shape(drives, currents, gm, BIAS)
    assert shape == pytest.approx(1.7, rel=1e-4)
    assert worst < 1e-4


def test_transconductance_of_a_square_law_device():
    curve = square_law_curve()
    # I = k Vov^2 so gm = 2 sqrt(k I)
    assert curve.transconductance(BIAS) == pytest.approx(2 * math.sqrt(5e-3 * BIAS), rel=1e-3)


# Garbled inputs

@pytest.mark.parametrize("source, current", [
    ([0.0, 0.1], [2e-3, 1e-3]),
    ([0.0, 0.1, 0.2], [2e-3, float("nan"), 1e-3]),
    ([0.0, 0.1, 0.2], [1e-3, 2e-3, 3e-3]),
    ([0.0, 0.1, 0.1], [3e-3, 2e-3, 1e-3]),
    ([0.0, 0.1, 0.2], [3e-3, 2e-3, -1e-3]),
    ([0.0, 0.1, 0.2], [3e-3, 2e-3]),
])
def test_garbled_curve_fails(source, current):
    with pytest.raises(DescribingError):
        TransferCurve.from_table(source, current)


def test_rows_in_either_order_give_the_same_curve():
    source = np.linspace(0, 1, 11)
    current = 1e-3 * (1.2 - source) ** 2
    forward = TransferCurve.from_table(source, current)
    backward = TransferCurve.from_table(source[::-1], current[::-1])
    assert np.array_equal(forward.source, backward.source)
    assert np.array_equal(forward.current, backward.current)


@pytest.mark.parametrize("drive, mean", [(-0.1, BIAS), (float("nan"), BIAS), (0.1, 0.0),
                                         (5.0, BIAS), (0.1, 1.0)])
def test_drive_outside_the_curve_fails(drive, mean):
    with pytest.raises(DescribingError):
        describing.fundamental(square_law_curve(), drive, mean)


def test_fit_needs_three_positive_points():
    with pytest.raises(DescribingError):
        describing.fit_shape([0.1, 0.2], [1e-3, 2e-3], 0.03, BIAS)
    with pytest.raises(DescribingError):
        describing.fit_shape([0.1, 0.2, 0.0], [1e-3, 2e-3, 0.0], 0.03, BIAS)
