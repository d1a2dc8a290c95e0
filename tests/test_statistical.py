import numpy as np
import pytest
from scipy.special import erfc

from hipvue import statistical

UI = statistical.UI_S


def test_single_cursor_with_noise_is_the_closed_form():
    for main, sigma in ((0.05, 0.01), (0.1, 0.013)):
        expected = 0.5 * erfc(main / (sigma * np.sqrt(2)))
        assert statistical.bit_error_rate(main, [], sigma, 0.0) == pytest.approx(expected, rel=1e-9)


def test_threshold_off_centre_splits_the_two_symbols():
    main, sigma, theta = 0.05, 0.008, 0.01
    expected = 0.25 * (erfc((main - theta) / (sigma * np.sqrt(2))) + erfc((main + theta) / (sigma * np.sqrt(2))))
    assert statistical.bit_error_rate(main, [], sigma, theta) == pytest.approx(expected, rel=1e-9)


def test_pure_isi_by_hand():
    # a one sits at 1.5, 1.1, 0.9 or 0.5, each a quarter of the time; only 0.5 falls below 0.6
    assert statistical.bit_error_rate(1.0, [0.3, 0.2], 0.0, 0.6) == pytest.approx(0.125)
    # negative cursors give the same levels
    assert statistical.bit_error_rate(1.0, [-0.3, 0.2], 0.0, 0.6) == pytest.approx(0.125)
    # an open eye makes no error
    assert statistical.bit_error_rate(1.0, [0.3, 0.2], 0.0, 0.0) == 0.0


def test_isi_distribution_keeps_mass_and_mean():
    levels, pmf = statistical.isi_pmf([0.01234, -0.0031, 0.02])
    assert pmf.sum() == pytest.approx(1.0)
    assert np.sum(levels * pmf) == pytest.approx(0.0, abs=1e-12)
    assert np.sum(levels ** 2 * pmf) == pytest.approx(0.01234 ** 2 + 0.0031 ** 2 + 0.02 ** 2, rel=1e-3)


def test_worst_phase_in_either_order():
    one = statistical.bit_error_rate(0.05, [0.01], 0.008, 0.012)
    other = statistical.bit_error_rate(0.05, [0.01], 0.008, 0.0)
    assert one > other
    assert statistical.worst_rate(0.05, [0.01], 0.008, [0.012, 0.0]) == pytest.approx(one)
    assert statistical.worst_rate(0.05, [0.01], 0.008, [0.0, 0.012]) == pytest.approx(one)
    # a negative offset is as bad as a positive one of the same size
    assert statistical.worst_rate(0.05, [0.01], 0.008, [0.0, -0.012]) == pytest.approx(one)


def test_dual_dirac_narrows_a_sharp_eye_by_its_peak_to_peak():
    tau = np.arange(-600, 601) * 1e-12
    rate = np.where(np.abs(tau) < 200e-12, 1e-30, 0.5)
    plain = statistical.opening(tau, rate)
    jittered = statistical.opening(tau, statistical.with_jitter(tau, rate, statistical.Jitter(0.0, 40e-12)))
    assert plain == pytest.approx(400e-12, abs=2e-12)
    assert jittered == pytest.approx(360e-12, abs=2e-12)


def test_random_jitter_closes_a_sharp_eye_by_q_sigma_each_side():
    tau = np.arange(-600, 601) * 0.5e-12
    rate = np.where(np.abs(tau) < 200e-12, 0.0, 0.5)
    rj = 3e-12
    jittered = statistical.with_jitter(tau, rate, statistical.Jitter(rj, 0.0))
    # a wall of 0.5 seen through a Gaussian reaches 1e-12 at 7.03 sigma
    q = 7.034
    assert statistical.opening(tau, jittered) == pytest.approx(400e-12 - 2 * q * rj, abs=1.5e-12)


def test_closed_eye_has_no_opening():
    tau = np.arange(-100, 101) * 1e-12
    assert statistical.opening(tau, np.full(tau.size, 1e-3)) == 0.0


def test_eye_of_a_known_pulse():
    # a triangle two UI wide: cursors 1 at the peak and 0 a UI away, so the eye is open
    # wherever the main cursor beats the two neighbours it overlaps
    dt = UI / 64
    t = np.arange(-50 * UI, 60 * UI, dt)
    h = 0.1 * np.clip(1 - np.abs(t) / UI, 0, None)
    eye = statistical.StatisticalEye(t, h, 0.0, 0.0, 0.0, (0.0, 0.0), 0.0, statistical.Jitter(0.0, 0.0))
    # at offset x the main is 0.1(1-x) and one neighbour 0.1x, so the eye closes at x = 0.5
    assert eye.hmargin_ui() == pytest.approx(1.0, abs=0.01)
    noisy = statistical.StatisticalEye(t, h, 0.0, 0.0, 0.0, (0.0, 0.0), 0.005, statistical.Jitter(0.0, 0.0))
    # with 5 mV of noise, 1e-12 needs 0.1(1-2x) >= 7.03 * 5 mV, so x <= 0.324
    assert noisy.hmargin_ui() == pytest.approx(2 * 0.3242, abs=0.01)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        statistical.bit_error_rate(0.05, [np.nan], 0.01, 0.0)
    with pytest.raises(ValueError):
        statistical.bit_error_rate(0.05, [0.01], -0.01, 0.0)
    with pytest.raises(ValueError):
        statistical.bit_error_rate(-0.05, [0.01], 0.01, 0.0)
    with pytest.raises(ValueError):
        statistical.worst_rate(0.05, [0.01], 0.01, [])
    with pytest.raises(ValueError):
        statistical.Jitter(-1e-12, 0.0)
    with pytest.raises(ValueError):
        statistical.with_jitter(np.array([0.0, 1.0, 3.0]), np.zeros(3), statistical.Jitter(0, 0))
    tau = np.arange(-100, 101) * 1e-12
    with pytest.raises(ValueError, match="open to the end"):
        statistical.opening(tau, np.zeros(tau.size))
