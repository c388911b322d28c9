# ============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# ============================================================================

import numpy as np
import pytest

from vanbiq import measure
from vanbiq.measure import MeasureError


def butterworth(frequency, cutoff, gain=1.0, q=1 / np.sqrt(2)):
    s = 1j * frequency / cutoff
    return gain / (s * s + s / q + 1)


SWEEP = np.logspace(0, 5, 801)


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

def test_crossings_rising_and_falling():
    t = np.linspace(0, 1, 10001)
    v = np.cos(2 * np.pi * 5 * t)
    rising = measure.crossings(t, v, 0.0)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert np.allclose(rising, [0.15, 0.35, 0.55, 0.75, 0.95], atol=1e-6)
    assert np.allclose(falling, [0.05, 0.25, 0.45, 0.65, 0.85], atol=1e-6)


def test_event_points_keep_the_last_row_at_each_time():
    table = {"time": np.array([0.0, 1.0, 1.0, 2.0, 3.0, 3.0]), "v": np.array([0, 1, 5, 2, 3, 7])}
    found = measure.event_points(table)
    assert list(found["time"]) == [0, 1, 2, 3]
    assert list(found["v"]) == [0, 5, 2, 7]


def test_event_points_fail_on_falling_time():
    with pytest.raises(MeasureError):
        measure.event_points({"time": np.array([0.0, 2.0, 1.0]), "v": np.zeros(3)})
    with pytest.raises(MeasureError):
        measure.event_points({"time": np.array([1.0, 1.0]), "v": np.zeros(2)})


def test_frequency_of_a_square_wave():
    t = np.linspace(0, 0.1, 200001)
    v = 1.2 * (np.sin(2 * np.pi * 487.0 * t) > 0)
    assert measure.frequency(t, v, 0.6) == pytest.approx(487.0, rel=1e-4)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.5)


def test_growth_time_of_a_rising_envelope():
    t = np.linspace(0, 0.05, 50001)
    amplitude = 0.05 * (1 - np.exp(-t / 0.004))
    v = amplitude * np.sin(2 * np.pi * 500 * t)
    grown, final = measure.growth_time(t, v, 0.0, 0.0)
    assert final == pytest.approx(0.05, rel=0.01)
    assert grown == pytest.approx(0.004 * np.log(10), abs=1.1e-3)


def test_growth_time_from_a_later_start():
    t = np.linspace(0, 0.06, 60001)
    amplitude = np.where(t > 0.01, 0.05 * (1 - np.exp(-(t - 0.01) / 0.004)), 0.0)
    v = 0.25 + amplitude * np.sin(2 * np.pi * 500 * (t - 0.01)) + 1e-6 * np.sin(2 * np.pi * 500 * t)
    grown, final = measure.growth_time(t, v, 0.01, 0.25)
    assert grown == pytest.approx(0.004 * np.log(10), abs=1.1e-3)


def test_growth_time_needs_an_oscillation():
    t = np.linspace(0, 0.01, 1001)
    with pytest.raises(MeasureError):
        measure.growth_time(t, 0.25 + 0 * t, 0.0, 0.25)


def test_settle_time():
    t = np.linspace(0, 0.1, 10001)
    v = 0.25 - 0.25 * np.exp(-t / 0.01)
    expected = 0.01 * np.log(0.25 / 0.005)
    assert measure.settle_time(t, v, 0.0, 0.005, final=0.25) == pytest.approx(expected, abs=2e-5)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 0.1, 1001)
    with pytest.raises(MeasureError):
        measure.settle_time(t, t, 0.0, 0.001, final=1.0)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def test_thd_of_known_harmonics():
    t = np.linspace(0, 0.05, 20001)
    v = 0.06 * np.sin(2 * np.pi * 100 * t) + 0.0006 * np.sin(2 * np.pi * 300 * t) + 0.0003 * np.cos(2 * np.pi * 200 * t)
    assert measure.thd(t, v, 100, periods=4) == pytest.approx(100 * np.hypot(0.0006, 0.0003) / 0.06, rel=1e-3)


def test_thd_of_a_clean_sine_is_small():
    t = np.linspace(0, 0.04, 20001)
    assert measure.thd(t, np.sin(2 * np.pi * 100 * t), 100, periods=2) < 1e-3


def test_thd_rejects_a_window_longer_than_the_record():
    t = np.linspace(0, 0.01, 1001)
    with pytest.raises(MeasureError):
        measure.thd(t, np.sin(2 * np.pi * 100 * t), 100, periods=4)


def test_tones_separates_two_tones_with_phase():
    t = np.linspace(0, 0.032, 32001)
    v = 0.25 + 0.02 * np.cos(2 * np.pi * 125 * t - 0.3) + 0.01 * np.cos(2 * np.pi * 500 * t + 1.0)
    low, high = measure.tones(t, v, [125, 500], 0.0, 0.032)
    assert abs(low) == pytest.approx(0.02, rel=1e-6)
    assert abs(high) == pytest.approx(0.01, rel=1e-6)
    assert np.angle(low) == pytest.approx(-0.3, abs=1e-6)
    assert np.angle(high) == pytest.approx(1.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Small-signal responses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cutoff", [470.0, 530.0])
def test_corner_of_butterworth(cutoff):
    assert measure.corner(SWEEP, butterworth(SWEEP, cutoff)) == pytest.approx(cutoff, rel=2e-3)


def test_corner_ignores_dc_gain():
    assert measure.corner(SWEEP, butterworth(SWEEP, 500, gain=0.5)) == pytest.approx(500, rel=2e-3)


def test_corner_fails_without_a_drop():
    with pytest.raises(MeasureError):
        measure.corner(SWEEP, np.ones_like(SWEEP))


def test_natural_frequency_and_q():
    f0, q = measure.natural(SWEEP, butterworth(SWEEP, 480, gain=0.98, q=0.66))
    assert f0 == pytest.approx(480, rel=2e-3)
    assert q == pytest.approx(0.66, rel=2e-3)


def test_corner_and_natural_frequency_fail_on_garbled_input():
    with pytest.raises(MeasureError):
        measure.corner(SWEEP[::-1], butterworth(SWEEP, 500))
    with pytest.raises(MeasureError):
        measure.natural(SWEEP, np.full_like(SWEEP, np.nan))


def loop_with_margin(frequency, crossing, margin):
    """Two-pole loop gain with its unity crossing near crossing and the given margin."""
    second = crossing * np.tan(np.radians(margin))
    s = 1j * frequency
    shape = 1 / (s * (1 + s / second))
    return shape / abs(1 / (1j * crossing * (1 + 1j * crossing / second)))


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(1, 7, 2001)
    assert measure.phase_margin(f, loop_with_margin(f, 3e4, 55)) == pytest.approx(55, abs=0.3)


def two_crossing_loop(frequency, first, second):
    """Loop gain rising through unity at 300 Hz and falling through it at 30 kHz."""
    x = np.log10(frequency)
    gain_db = np.interp(x, np.log10([1, 300, 3e3, 3e4, 1e6]), [-34, 0, 20, 0, -60])
    phase = np.interp(x, np.log10([1, 300, 3e3, 3e4, 1e6]), [180 - first, 180 - first, 0, second - 180, second - 180])
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(66, 20), (20, 66)])
def test_phase_margin_takes_the_smallest_of_several_crossings(first, second):
    f = np.logspace(0, 6, 3001)
    found = measure.phase_margins(f, two_crossing_loop(f, first, second))
    assert [f0 for f0, _ in found] == pytest.approx([300, 30000], rel=0.01)
    assert [m for _, m in found] == pytest.approx([first, second], abs=0.5)
    assert measure.phase_margin(f, two_crossing_loop(f, first, second)) == pytest.approx(20, abs=0.5)


def test_phase_margin_fails_when_the_sweep_ends_above_unity():
    f = np.logspace(1, 3, 201)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, loop_with_margin(f, 3e4, 60))


def test_tian_recovers_a_known_loop():
    f = np.logspace(1, 6, 51)
    s = 2j * np.pi * f
    g = 1e-6 / (1 + s / 2e5)                       # driver transconductance
    y_out = 1e-9 + s * 1e-12                       # driver output admittance
    y_load = s * 0.3e-12                           # capacitive load side
    total = g + y_out + y_load
    v_driver = -(g + y_load) / total               # probe voltage run
    v_load = v_driver + 1
    current = y_load / total                       # probe current run
    loop = measure.tian(v_driver, v_load, current)
    assert np.allclose(loop, g / (y_out + y_load), rtol=1e-9)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_integrated_white_noise():
    f = np.logspace(0, 4, 401)
    assert measure.integrated_noise(f, np.full_like(f, 1e-6), 1, 1000) == pytest.approx(1e-6 * np.sqrt(999), rel=1e-3)


def test_integrated_flicker_noise():
    f = np.logspace(0, 4, 401)
    density = 1e-6 / np.sqrt(f)
    assert measure.integrated_noise(f, density, 1, 1000) == pytest.approx(1e-6 * np.sqrt(np.log(1000)), rel=1e-3)


def test_integrated_noise_needs_the_band_inside_the_sweep():
    f = np.logspace(1, 4, 301)
    with pytest.raises(MeasureError):
        measure.integrated_noise(f, np.ones_like(f), 1, 1000)
