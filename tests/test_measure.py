import math
from pathlib import Path

import numpy as np
import pytest

from ratchop.measure import (check_clock_runs, check_release_edge, chopped_noise, crossings, fourier_amplitude, period_averages,
                             printed_values, read_table, ripple_pp, settling_time, unresolved_edges, worst)

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


# READ_TABLE

def test_read_ngspice_file():
    table = read_table(CASES / "sine_1k.txt", ["v(a)", "V(C)"])
    assert set(table) == {"time", "v(a)", "V(C)"}
    assert len(table["time"]) == 139
    assert table["time"][-1] == pytest.approx(1.2e-3)
    assert table["v(a)"][0] == pytest.approx(0.9)
    assert table["V(C)"][-1] == pytest.approx(1 - math.exp(-10), abs=1e-4)
    amplitude = fourier_amplitude(table["time"], table["v(a)"], 1e3, 0.2e-3, 1)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1e-6 x\n",
    "time v(a)\n0 1\n1e-6 2 3\n",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-6 2\n1e-6 3\n",
    "time v(a)\n0 1\n2e-6 2\n1e-6 3\n",
    "time v(b)\n0 1\n1e-6 2\n",
    "0 1\n1e-6 2\n2e-6 3\n",
    "",
])
def test_read_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path, ["v(a)"])


def test_read_repeated_time_stamp(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1.0425020000e-03 4.5080476861e-02\n"
                    "1.0425020000e-03 4.5080476888e-02\n2e-3 2\n")
    table = read_table(path, ["v(a)"])
    assert list(table["time"]) == [0, 1.042502e-3, 2e-3]
    assert table["v(a)"][1] == pytest.approx(4.5080476861e-02, rel=1e-12)


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "none.txt", ["v(a)"])


def test_printed_values_names_with_parentheses():
    text = "v(q1) = 1.800000e+00\nv(q2) = 0.000000e+00\nfixture_na = 3.5e-01\n"
    assert printed_values(text, ["v(q1)", "V(Q2)", "fixture_na"]) == {"v(q1)": 1.8, "V(Q2)": 0.0, "fixture_na": 0.35}


# FOURIER_AMPLITUDE

def test_fourier_uneven_steps():
    time = uneven_time(3e-3, 12000)
    value = 0.9 + 2e-3 * np.sin(2 * math.pi * 1e3 * time + 0.7) + 5e-3 * np.sin(2 * math.pi * 3e3 * time)
    assert fourier_amplitude(time, value, 1e3, 0.23e-3, 2) == pytest.approx(2e-3, rel=1e-5)
    assert fourier_amplitude(time, value, 3e3, 0.23e-3, 3) == pytest.approx(5e-3, rel=1e-5)
    assert fourier_amplitude(time, value, 2e3, 0.23e-3, 2) == pytest.approx(0, abs=1e-8)


def test_fourier_drift():
    # a ramp of 2k/omega = 1 mV against a 2 mV sine leaves 1 mV
    omega = 2 * math.pi * 1e3
    time = uneven_time(1e-3, 4000)
    value = omega * 0.5e-3 * time + 2e-3 * np.sin(omega * time)
    assert fourier_amplitude(time, value, 1e3, 0.0, 1) == pytest.approx(1e-3, rel=1e-5)


def test_fourier_window_outside():
    time = uneven_time(3e-3, 600)
    value = np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(ValueError):
        fourier_amplitude(time, value, 1e3, 2.5e-3, 1)
    with pytest.raises(ValueError):
        fourier_amplitude(time, value, 1e3, -0.1e-3, 1)


# PERIOD_AVERAGES

def test_period_averages_ramp():
    period = 10e-6
    time = uneven_time(0.2e-3, 5000)
    value = 1e3 * time + np.sin(2 * math.pi * time / period)
    averages = period_averages(time, value, period, 0.1e-3, 3)
    assert averages == pytest.approx([0.105, 0.115, 0.125], abs=1e-5)


def test_period_averages_outside():
    time = uneven_time(0.2e-3, 500)
    with pytest.raises(ValueError):
        period_averages(time, time, 10e-6, 0.18e-3, 3)


# RIPPLE_PP

@pytest.mark.parametrize("start, stop, expected", [(0.5, 2.5, 6.0), (0.5, 0.9, 4.0), (1.5, 2.5, 3.0)])
def test_ripple_pp(start, stop, expected):
    assert ripple_pp([0, 1, 2, 3], [0, 10, 4, 6], start, stop) == pytest.approx(expected)


@pytest.mark.parametrize("start, stop", [(-0.5, 2.0), (1.0, 3.5), (2.0, 1.0)])
def test_ripple_pp_bad_window(start, stop):
    with pytest.raises(ValueError):
        ripple_pp([0, 1, 2, 3], [0, 10, 4, 6], start, stop)


# SETTLING_TIME

TIMES = [10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6, 70e-6, 80e-6]


@pytest.mark.parametrize("final", [1.0, -1.0])
def test_settling_after_last_excursion(final):
    averages = final * np.array([0.5, 0.9, 0.9995, 1.02, 0.9992, 1.0005, 0.9995, 1.0])
    assert settling_time(TIMES, averages, final, 1e-3) == pytest.approx(50e-6)
    assert settling_time(TIMES, averages, final, 0.1) == pytest.approx(20e-6)
    assert settling_time(TIMES, averages, final, 0.6) == pytest.approx(10e-6)


def test_settling_never_or_empty():
    with pytest.raises(ValueError):
        settling_time(TIMES, [0.5, 0.9, 1.0, 1.0, 1.0, 1.0, 1.0, 1.01], 1.0, 1e-3)
    with pytest.raises(ValueError):
        settling_time([], [], 1.0, 1e-3)
    with pytest.raises(ValueError):
        settling_time(TIMES[:2], [1.0, float("nan")], 1.0, 1e-3)


# CLOCK AND RESET EDGES

def test_crossings_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.9])
    rises, falls = crossings(time, value, 0.9)
    assert rises == pytest.approx([0.5])
    assert falls == pytest.approx([2.5])


def gated_clock(stop, start, period=10e-6, skip=None, extra=None, points_per_period=400):
    """A 50% clock from start, with the pulse at skip left out or an extra one at extra."""
    time = np.linspace(0, stop, int(stop / period * points_per_period) + 1)
    phase = (time - start) % period
    clock = np.where((time >= start) & (phase < period / 2), 1.8, 0.0)
    if skip is not None:
        clock[(time >= skip) & (time < skip + period / 2)] = 0.0
    if extra is not None:
        clock[(time >= extra) & (time < extra + period / 10)] = 1.8
    return time, clock


def test_clock_runs_counts_pulses():
    time, clock = gated_clock(300e-6, 12.5e-6)
    assert check_clock_runs(time, clock, 12.5e-6, 10e-6, 0.9) == 29


@pytest.mark.parametrize("skip, extra, message", [
    (112.5e-6, None, r"missed a pulse after 102\.5\d us"),
    (None, 118.5e-6, r"extra pulse after 112\.5\d us"),
    (292.5e-6, None, r"stopped after 282\.5\d us"),
])
def test_clock_runs_fails(skip, extra, message):
    time, clock = gated_clock(300e-6, 12.5e-6, skip=skip, extra=extra)
    with pytest.raises(ValueError, match=message):
        check_clock_runs(time, clock, 12.5e-6, 10e-6, 0.9)


@pytest.mark.parametrize("start", [17.5e-6, 4e-6])
def test_clock_runs_off_the_release(start):
    time, clock = gated_clock(300e-6, 12.5e-6)
    with pytest.raises(ValueError, match="does not start"):
        check_clock_runs(time, clock, start, 10e-6, 0.9)


def test_clock_never_runs():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(ValueError, match="does not start"):
        check_clock_runs(time, np.zeros_like(time), 12.5e-6, 10e-6, 0.9)


# EDGES RESOLVED BY THE TIME POINTS

EDGE_STARTS = [2.5e-6, 7.5e-6, 12.5e-6]


def test_edges_resolved():
    starts = np.array(EDGE_STARTS)
    time = np.sort(np.concatenate((np.linspace(0, 20e-6, 101), starts, starts + 0.2e-9, starts + 2e-9)))
    assert unresolved_edges(time, EDGE_STARTS, 2e-9) == []


@pytest.mark.parametrize("extra, missed", [
    ([2.5e-6, 2.502e-6, 7.5e-6, 7.5002e-6, 7.502e-6, 12.5e-6, 12.502e-6], [2.5e-6, 12.5e-6]),  # first step the whole edge
    ([2.5e-6, 2.5002e-6, 7.5e-6, 7.5002e-6, 12.5e-6, 12.5002e-6, 12.502e-6], [2.5e-6, 7.5e-6]),  # no point at the end
    ([2.5002e-6, 2.502e-6, 7.5e-6, 7.5002e-6, 7.502e-6, 12.5e-6, 12.5002e-6, 12.502e-6], [2.5e-6]),  # none at the start
])
def test_edges_unresolved(extra, missed):
    time = np.sort(np.concatenate((np.linspace(0, 20e-6, 101)[1:], extra)))
    assert unresolved_edges(time, EDGE_STARTS, 2e-9) == pytest.approx(missed)


def test_edges_bad_time():
    with pytest.raises(ValueError):
        unresolved_edges([0.0, 1e-6, 1e-6], EDGE_STARTS, 2e-9)
    with pytest.raises(ValueError):
        unresolved_edges([0.0, 1e-6], EDGE_STARTS, 0.0)


# CHOPPED_NOISE

GRID = np.geomspace(1.0, 1e7, 71)


def test_chopped_noise_power_laws():
    front = 1e-16 * (GRID / 1e5) ** 2
    back = 1e-13 / GRID
    weights = 8 / math.pi**2 * (1 + 1 / 9 + 1 / 25 + 1 / 49 + 1 / 81)
    folded = 5 * 8 * 1e-16 / math.pi**2 + (1 - weights) * 81e-16
    baseband = 1e-13 * math.log(100) / 990
    expected = math.sqrt(folded + baseband)
    assert chopped_noise(GRID, front, back, 1e5) == pytest.approx(expected, rel=1e-5)


def test_chopped_noise_white_front():
    density = (30e-9) ** 2
    weights = 8 / math.pi**2 * (1 + 1 / 9 + 1 / 25 + 1 / 49 + 1 / 81)
    assert weights == pytest.approx(0.95961, abs=1e-5)
    noise = chopped_noise(GRID, np.full(GRID.size, density), np.full(GRID.size, 1e-40), 1e5)
    assert noise == pytest.approx(30e-9, rel=1e-6)
    three = chopped_noise(GRID, np.full(GRID.size, density), np.full(GRID.size, 1e-40), 1e5, harmonics=3)
    assert three == pytest.approx(30e-9, rel=1e-6)


def test_chopped_noise_bad_input():
    white = np.full(GRID.size, 1e-15)
    short = GRID[GRID <= 5e5]
    late = GRID[GRID >= 20]
    with pytest.raises(ValueError):
        chopped_noise(short, white[:short.size], white[:short.size], 1e5)
    with pytest.raises(ValueError):
        chopped_noise(late, white[:late.size], white[:late.size], 1e5)
    with pytest.raises(ValueError):
        chopped_noise(GRID, -white, white, 1e5)
    with pytest.raises(ValueError):
        chopped_noise(GRID, white[:-1], white, 1e5)


# WORST

@pytest.mark.parametrize("values, direction, expected", [
    ([1.0, 5.0], "max", 5.0), ([5.0, 1.0], "max", 5.0),
    ([1.0, 5.0], "min", 1.0), ([5.0, 1.0], "min", 1.0),
    ([-4.0, 3.0], "abs", -4.0), ([3.0, -4.0], "abs", -4.0),
    ([4.0, -3.0], "abs", 4.0), ([-3.0, 4.0], "abs", 4.0),
])
def test_worst(values, direction, expected):
    assert worst(values, direction) == expected


@pytest.mark.parametrize("values, direction", [([], "max"), ([1.0, float("nan")], "max"), ([1.0], "mean")])
def test_worst_bad_input(values, direction):
    with pytest.raises(ValueError):
        worst(values, direction)


# RELEASE EDGE

RISES = 2.5e-6 + 10e-6 * np.arange(10)
FALLS = RISES + 5e-6


def go_line(rise):
    time = np.linspace(0, 100e-6, 100001)
    return time, np.where(time >= rise, 1.8, 0.0)


def test_release_edge_after_capture():
    # EN and rdy at 6 us are captured at 7.5 us and release rst at 12.5 us
    time, go = go_line(6e-6)
    check_release_edge(time, go, 12.503e-6, RISES, FALLS, 2e-9)
    # at 9 us, after the falling edge, the capture waits for 17.5 us
    time, go = go_line(9e-6)
    check_release_edge(time, go, 22.501e-6, RISES, FALLS, 2e-9)
    with pytest.raises(ValueError, match="expected at the CLK edge at 22.500"):
        check_release_edge(time, go, 12.501e-6, RISES, FALLS, 2e-9)


def test_release_edge_one_period_late_fails():
    time, go = go_line(6e-6)
    with pytest.raises(ValueError, match="expected at the CLK edge at 12.500"):
        check_release_edge(time, go, 22.503e-6, RISES, FALLS, 2e-9)


def test_release_edge_go_at_a_falling_edge_takes_either():
    time, go = go_line(7.5e-6 + 1e-9)
    check_release_edge(time, go, 12.501e-6, RISES, FALLS, 2e-9)
    check_release_edge(time, go, 22.501e-6, RISES, FALLS, 2e-9)
    with pytest.raises(ValueError):
        check_release_edge(time, go, 32.501e-6, RISES, FALLS, 2e-9)


def test_release_edge_needs_go_and_edges():
    time, go = go_line(30e-6)
    with pytest.raises(ValueError, match="not both high"):
        check_release_edge(time, go, 12.501e-6, RISES, FALLS, 2e-9)
    time, go = go_line(6e-6)
    with pytest.raises(ValueError, match="no CLK edges"):
        check_release_edge(time, go, 12.501e-6, [], FALLS, 2e-9)
