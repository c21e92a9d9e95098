import numpy as np
import pytest

from auccfd_measure import figures
from auccfd_measure.wave import MeasureError


# SPREAD

@pytest.mark.parametrize("times", [[3.1, 3.4, 3.0, 3.9], [3.9, 3.0, 3.4, 3.1]])
def test_spread_in_both_orders(times):
    assert figures.spread(times) == pytest.approx(0.9)


def test_spread_of_one_value_fails():
    with pytest.raises(MeasureError):
        figures.spread([3.0])


def test_spread_with_a_missing_value_fails():
    with pytest.raises(MeasureError):
        figures.spread([3.0, float("nan")])


# NOISE

def test_white_noise_integrates_to_density_times_root_bandwidth():
    freq = np.linspace(1e3, 1e9, 1001)
    density = np.full(freq.size, 10e-9)          # 10 nV/sqrt(Hz)
    expected = 10e-9 * np.sqrt(1e9 - 1e3)
    assert figures.rms_from_density(freq, density) == pytest.approx(expected, rel=1e-9)


def test_noise_on_a_log_grid():
    freq = np.logspace(4, 10, 2001)
    density = 1e-6 / np.sqrt(freq)               # 1/f: integral is ln(f2/f1)
    expected = 1e-6 * np.sqrt(np.log(1e10 / 1e4))
    assert figures.rms_from_density(freq, density) == pytest.approx(expected, rel=1e-3)


def test_noise_with_falling_frequency_fails():
    with pytest.raises(MeasureError):
        figures.rms_from_density([2, 1], [1, 1])


def test_jitter_is_noise_over_slope():
    # 0.4 mV over 4 mV/ns is 100 ps, whatever the sign of the slope
    assert figures.jitter(0.4e-3, -4e6) == pytest.approx(100e-12)
    assert figures.jitter(0.4e-3, 4e6) == pytest.approx(100e-12)


def test_jitter_with_flat_slope_fails():
    with pytest.raises(MeasureError):
        figures.jitter(0.4e-3, 0.0)


def test_enc_of_a_known_preamplifier():
    # 12.5 mV/fC is 2.0 uV per electron; 0.36 mV rms is then 180 electrons
    charge = 2.4e-15
    peak = 12.5e-3 / 1e-15 * charge
    assert figures.enc(0.36e-3, peak, charge) == pytest.approx(180, rel=2e-3)


# LOOP GAIN

def two_pole(freq, gain, pole1, pole2):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(3, 11, 4001)
    loop = two_pole(freq, 1000, 1e5, 1e8)
    margin, crossing = figures.phase_margin(freq, loop)
    # exact unity-gain frequency and phase of the same function
    f = np.logspace(3, 11, 2000001)
    exact = two_pole(f, 1000, 1e5, 1e8)
    index = np.nonzero(np.abs(exact) <= 1)[0][0]
    assert crossing == pytest.approx(f[index], rel=1e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[index])), abs=0.1)
    assert 40 < margin < 60


def test_integrator_loop_starts_at_minus_ninety():
    freq = np.logspace(1, 8, 2001)
    s = 2j * np.pi * freq
    loop = 2 * np.pi * 1e5 / s / (1 + s / (2 * np.pi * 1e7))
    margin, crossing = figures.phase_margin(freq, loop)
    assert crossing == pytest.approx(1e5, rel=2e-2)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(1e5 / 1e7)), abs=0.2)


def test_loop_below_one_everywhere_fails():
    freq = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, two_pole(freq, 0.5, 1e5, 1e8))


def test_loop_that_never_falls_to_one_fails():
    freq = np.logspace(3, 5, 100)
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, two_pole(freq, 1e6, 1e8, 1e9))


# POWER

def test_mean_power_of_a_square_current():
    t = np.linspace(0, 2e-6, 2001)
    current = np.where(t < 1e-6, 400e-6, 500e-6)
    assert figures.mean_power(t, current, 1.2, 1e-6, 2e-6) == pytest.approx(600e-6, rel=1e-3)


def test_shot_noise_of_700_na():
    # 2 q I = 2.24e-25 A^2/Hz
    assert figures.shot_density(700e-9) ** 2 == pytest.approx(2 * 1.602176634e-19 * 700e-9)


def test_negative_shot_current_fails():
    with pytest.raises(MeasureError):
        figures.shot_density(-1e-9)
