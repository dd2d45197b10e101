import math

import numpy as np
import pytest

from ratchop.measure import fourier_component, local_margin, phase_margin

GRID = np.geomspace(1.0, 1e8, 1401)  # 200 points a decade


def poles(frequency, *corners):
    response = np.ones(np.shape(frequency), dtype=complex)
    for corner in corners:
        response = response / (1 + 1j * frequency / corner)
    return response


def two_pole_crossing(gain, first, second):
    # |L| = 1 solves (1 + x/first^2)(1 + x/second^2) = gain^2 for x = f^2
    b = first**2 + second**2
    x = (-b + math.sqrt(b**2 - 4 * first**2 * second**2 * (1 - gain**2))) / 2
    return math.sqrt(x)


# PHASE_MARGIN

def test_one_pole_loop():
    loop = 1000 * poles(GRID, 100.0)
    margin, crossing = phase_margin(GRID, loop)
    expected = 100.0 * math.sqrt(1000**2 - 1)
    assert crossing == pytest.approx(expected, rel=1e-4)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 100.0)), abs=0.02)


def test_two_pole_loop():
    loop = 1e4 * poles(GRID, 10.0, 1e5)
    margin, crossing = phase_margin(GRID, loop)
    expected = two_pole_crossing(1e4, 10.0, 1e5)
    assert crossing == pytest.approx(expected, rel=1e-4)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 10) + math.atan(expected / 1e5)), abs=0.02)
    assert 50 < margin < 54


def test_three_pole_loop_goes_unstable():
    margin, _ = phase_margin(GRID, 1e4 * poles(GRID, 10.0, 2e4, 2e4))
    assert margin < 0


def test_ac_coupled_loop_reads_upper_crossing():
    # A zero at DC, as Rb gives in a held phase: |L| rises through 1 near 2 Hz first.
    high_pass = (1j * GRID / 1e3) / (1 + 1j * GRID / 1e3)
    loop = 1e4 * high_pass * poles(GRID, 10.0, 1e5)
    margin, crossing = phase_margin(GRID, loop)
    assert 5e4 < crossing < 2e5
    phase = math.degrees(np.angle(np.interp(crossing, GRID, loop.real) + 1j * np.interp(crossing, GRID, loop.imag)))
    assert margin == pytest.approx(180 + phase, abs=0.05)
    assert 50 < margin < 56


def test_highest_crossing_is_taken():
    # falls through 1 at 1 kHz (phase -60) and again at 1 MHz (phase -150), in both orders of phase
    magnitude = np.interp(np.log10(GRID), [0, 3, 4, 5, 6, 8], [2, 0, -1, 1, 0, -2])
    for low_phase, high_phase in ((-60.0, -150.0), (-150.0, -60.0)):
        phase = np.where(GRID < 3e4, low_phase, high_phase)
        loop = 10**magnitude * np.exp(1j * np.radians(phase))
        margin, crossing = phase_margin(GRID, loop)
        assert crossing == pytest.approx(1e6, rel=1e-6)
        assert margin == pytest.approx(180 + high_phase, abs=1e-6)


def test_phase_margin_bad_input():
    loop = 1000 * poles(GRID, 100.0)
    with pytest.raises(ValueError):
        phase_margin(GRID, 0.5 * poles(GRID, 100.0))
    with pytest.raises(ValueError):
        phase_margin(GRID[:-1], loop)
    with pytest.raises(ValueError):
        phase_margin(GRID[::-1], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        phase_margin(GRID, broken)


# LOCAL_MARGIN

def test_local_two_pole_loop():
    loop = 300 * poles(GRID, 1e4, 5e6)
    margin, crossing, count = local_margin(GRID, loop)
    expected = two_pole_crossing(300, 1e4, 5e6)
    assert count == 1
    assert crossing == pytest.approx(expected, rel=1e-4)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 1e4) + math.atan(expected / 5e6)), abs=0.02)
    assert 61 < margin < 64


def test_local_margin_agrees_with_phase_margin():
    loop = 1e4 * poles(GRID, 10.0, 1e5)
    assert local_margin(GRID, loop)[:2] == pytest.approx(phase_margin(GRID, loop), rel=1e-9)


def test_local_worst_of_two_falls():
    # falls through 1 at 1 kHz and at 1 MHz, the worse phase at either
    magnitude = np.interp(np.log10(GRID), [0, 3, 4, 5, 6, 8], [2, 0, -1, 1, 0, -2])
    for low_phase, high_phase in ((-60.0, -150.0), (-150.0, -60.0)):
        phase = np.where(GRID < 3e4, low_phase, high_phase)
        loop = 10**magnitude * np.exp(1j * np.radians(phase))
        margin, crossing, count = local_margin(GRID, loop)
        assert count == 2
        assert margin == pytest.approx(30.0, abs=1e-6)
        assert crossing == pytest.approx(1e3 if low_phase < high_phase else 1e6, rel=1e-6)


def test_local_loop_below_one():
    with pytest.raises(ValueError, match="never reaches 1"):
        local_margin(GRID, 0.8 * poles(GRID, 1e4, 2e6))


def test_local_loop_crossing_beyond_sweep():
    with pytest.raises(ValueError, match="end of the sweep"):
        local_margin(GRID, 1e6 * poles(GRID, 1e4, 1e9))


def test_local_margin_bad_input():
    loop = 300 * poles(GRID, 1e4, 2e6)
    with pytest.raises(ValueError):
        local_margin(GRID[:-1], loop)
    with pytest.raises(ValueError):
        local_margin(GRID[::-1], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        local_margin(GRID, broken)
    broken[10] = 0
    with pytest.raises(ValueError):
        local_margin(GRID, broken)


# FOURIER_COMPONENT

def uneven_time(stop, points, seed=2):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


@pytest.mark.parametrize("start", [0.0, 0.23e-3])
def test_fourier_component_phase(start):
    omega = 2 * math.pi * 1e3
    time = uneven_time(3e-3, 12000)
    value = 0.9 + 2e-3 * np.cos(omega * time + 0.7) + 1e-3 * np.sin(omega * time) + 4e-3 * np.cos(3 * omega * time)
    expected = 2e-3 * np.exp(0.7j) - 1j * 1e-3
    assert fourier_component(time, value, 1e3, start, 2) == pytest.approx(expected, rel=1e-5)
    assert fourier_component(time, value, 3e3, start, 6) == pytest.approx(4e-3, rel=1e-5)


def test_fourier_component_delay_turns_phase():
    omega = 2 * math.pi * 1e3
    time = uneven_time(3e-3, 12000)
    value = np.sin(omega * (time - 0.1e-3))
    component = fourier_component(time, value, 1e3, 0.5e-3, 2)
    assert abs(component) == pytest.approx(1.0, rel=1e-5)
    assert np.angle(component) == pytest.approx(-math.pi / 2 - 0.2 * math.pi, abs=1e-5)


def test_fourier_component_bad_input():
    time = uneven_time(3e-3, 600)
    value = np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(ValueError):
        fourier_component(time, value, 0.0, 0.0, 1)
    with pytest.raises(ValueError):
        fourier_component(time, value, 1e3, 0.0, 1.5)
    with pytest.raises(ValueError):
        fourier_component(time, value, 1e3, 2.5e-3, 1)
    with pytest.raises(ValueError):
        fourier_component(time[:-1], value, 1e3, 0.0, 1)
