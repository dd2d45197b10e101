import math

import numpy as np
import pytest

from ratchop import post


def with_edges(time, stepped_over=()):
    """The time points with those that the solver puts on every CLK edge, less the edges in stepped_over."""
    starts = post.clock_edge_starts(time[-1])
    starts = starts[~np.isin(np.round(starts * 1e9), np.round(np.asarray(stepped_over) * 1e9))]
    edge = post.snap(post.CLOCK_EDGE)
    points = np.concatenate((time, starts, starts + edge / 10, starts + edge))
    return np.unique(points[points <= time[-1]])


def write_wave(path, time, vod, release=12.502e-6, relapse=None, reset=None, skip=None, stepped_over=(), go=None):
    """vod with the reset, gated clock and EN-and-rdy lines of the whole-circuit decks.

    rst is released once unless relapse or a whole reset line is given, and ck
    runs from the release, less the pulse at skip. EN and rdy come high 6.5 us
    before the release unless a whole go line is given. The time points resolve
    every CLK edge but those in stepped_over.
    """
    full = with_edges(time, stepped_over)
    vod = np.interp(full, time, vod)
    if reset is not None:
        reset = np.interp(full, time, reset)
    if go is not None:
        go = np.interp(full, time, go)
    time = full
    if go is None:
        go = np.where(time >= release - 6.5e-6, 1.8, 0.0)
    if reset is None:
        reset = np.where(time < release, 1.8, 0.0)
        if relapse is not None:
            reset = np.where((time > relapse) & (time < relapse + 10e-6), 1.8, reset)
    clock = np.where((time >= release) & ((time - release) % post.CHOP_PERIOD < post.CHOP_PERIOD / 2), 1.8, 0.0)
    if skip is not None:
        clock[(time >= skip) & (time < skip + post.CHOP_PERIOD / 2)] = 0.0
    with open(path, "w") as file:
        file.write("time vod rst ck go\n")
        for t, v, r, c, g in zip(time, vod, reset, clock, go):
            file.write(f"{t:.12e} {v:.12e} {r:.6e} {c:.6e} {g:.6e}\n")


def chopped_output(time, level, ripple, enable, tau):
    """A settled level with a square ripple at the chopping rate and a first-order start."""
    phase = np.floor((time - post.CLOCK_START) / (post.CHOP_PERIOD / 2)) % 2
    square = np.where(phase == 0, ripple / 2, -ripple / 2)
    start = np.where(time > enable, 1 - np.exp(-(time - enable) / tau), 0.0)
    return level * start + square


# AMP AND FULLSCALE

def test_amp_gain_from_sine(tmp_path):
    time = np.linspace(0, 1.2e-3, 24001)
    write_wave(tmp_path / "wave.txt", time, 0.2 * np.sin(2 * math.pi * 1e3 * time))
    figures = post.amp(tmp_path)
    assert figures["out_mv"] == pytest.approx(200, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(40, abs=1e-3)


def test_fullscale_ignores_offset_and_ripple(tmp_path):
    time = np.linspace(0, 1.2e-3, 48001)
    vod = 0.39 * np.sin(2 * math.pi * 1e3 * time + 0.3) + 0.01 + chopped_output(time, 0, 0.02, 0, 1)
    write_wave(tmp_path / "wave.txt", time, vod)
    assert post.fullscale(tmp_path)["out_mv"] == pytest.approx(390, rel=1e-3)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(ValueError):
        post.fullscale(tmp_path)


@pytest.mark.parametrize("bench", ["amp", "fullscale", "offset"])
def test_second_reset_fails(tmp_path, bench):
    time = np.linspace(0, 1.2e-3, 24001)
    write_wave(tmp_path / "wave.txt", time, 0.2 * np.sin(2 * math.pi * 1e3 * time), relapse=272.5e-6)
    with pytest.raises(ValueError, match="rose again"):
        post.BENCHES[bench](tmp_path)


def test_reset_never_released_fails(tmp_path):
    time = np.linspace(0, 1.2e-3, 24001)
    write_wave(tmp_path / "wave.txt", time, 0.2 * np.sin(2 * math.pi * 1e3 * time), release=2e-3)
    with pytest.raises(ValueError, match="never released"):
        post.amp(tmp_path)


@pytest.mark.parametrize("bench", ["amp", "fullscale", "offset"])
def test_release_one_period_early_fails(tmp_path, bench):
    # EN and rdy come high at 9 us, after the falling edge at 7.5 us, so the
    # release belongs to 22.5 us and not to 12.5 us
    time = np.linspace(0, 1.2e-3, 24001)
    write_wave(tmp_path / "wave.txt", time, 0.2 * np.sin(2 * math.pi * 1e3 * time), go=np.where(time >= 9e-6, 1.8, 0))
    with pytest.raises(ValueError, match="expected at the CLK edge at 22.500"):
        post.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench", ["amp", "fullscale", "offset"])
def test_missed_clock_pulse_fails(tmp_path, bench):
    time = np.linspace(0, 1.2e-3, 24001)
    write_wave(tmp_path / "wave.txt", time, 0.2 * np.sin(2 * math.pi * 1e3 * time), skip=212.502e-6)
    with pytest.raises(ValueError, match="missed a pulse"):
        post.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench", ["amp", "offset"])
def test_clock_edge_stepped_over_fails(tmp_path, bench):
    time = np.linspace(0, 1.2e-3, 24001)
    write_wave(tmp_path / "wave.txt", time, 0.2 * np.sin(2 * math.pi * 1e3 * time), stepped_over=[post.snap(272.5e-6)])
    with pytest.raises(ValueError, match="stepped across 1 CLK edges, the first at 272.500 us"):
        post.BENCHES[bench](tmp_path)


def test_wave_without_clock_fails(tmp_path):
    time = np.linspace(0, 1.2e-3, 2401)
    (tmp_path / "wave.txt").write_text("time vod rst\n" + "".join(f"{t:.9e} 0.1 0\n" for t in time))
    with pytest.raises(ValueError, match="no column ck"):
        post.amp(tmp_path)


def test_wave_without_reset_fails(tmp_path):
    time = np.linspace(0, 1.2e-3, 2401)
    (tmp_path / "wave.txt").write_text("time vod\n" + "".join(f"{t:.9e} 0.1\n" for t in time))
    with pytest.raises(ValueError, match="no column rst"):
        post.amp(tmp_path)


# OFFSET

def test_offset_and_ripple(tmp_path):
    time = np.linspace(0, 260e-6, 26001)
    vod = chopped_output(time, -3e-3, 40e-3, 1e-6, 10e-6)
    write_wave(tmp_path / "wave.txt", time, vod)
    figures = post.offset(tmp_path)
    assert figures["offset_uv"] == pytest.approx(30, rel=1e-3)
    assert figures["offset_signed_uv"] == pytest.approx(-30, rel=1e-3)
    assert figures["ripple_pretrim_mv"] == pytest.approx(40, rel=1e-3)
    write_wave(tmp_path / "wave.txt", time, chopped_output(time, 2e-3, 40e-3, 1e-6, 10e-6))
    assert post.offset(tmp_path)["offset_signed_uv"] == pytest.approx(20, rel=1e-3)


# STARTUP

def test_settling_time_of_exponential():
    time = np.linspace(0, 320e-6, 64001)
    enable = 5e-6
    tau = 8e-6
    vod = chopped_output(time, 0.4, 0.01, enable, tau)
    settle = post.settling(time, vod, enable)
    # The period average enters the 0.1% band 6.9 time constants after enable,
    # and the figure is the end of that chopping period.
    exact = tau * math.log(1000)
    assert exact < settle < exact + 2 * post.CHOP_PERIOD


def test_settling_never_reached_fails():
    time = np.linspace(0, 320e-6, 32001)
    vod = 0.4 * (time / time[-1])
    with pytest.raises(ValueError):
        post.settling(time, vod, 1e-6)


def test_startup_reads_all_cases(tmp_path):
    time = np.linspace(0, 320e-6, 32001)
    taus = [5e-6, 6e-6, 7e-6, 9e-6]
    for index, ((level, enable), tau) in enumerate(zip(post.STARTUP_CASES, taus)):
        write_wave(tmp_path / f"case{index}.txt", time, chopped_output(time, 100 * level, 0.008, enable, tau))
    figures = post.startup(tmp_path)
    assert len(figures["settle_us"]) == 4
    assert figures["settle_us"][3] > figures["settle_us"][0]
    assert figures["ripple100_mv"] == pytest.approx([8, 8, 8, 8], rel=1e-2)


def test_startup_second_reset_fails(tmp_path):
    time = np.linspace(0, 320e-6, 32001)
    for index, (level, enable) in enumerate(post.STARTUP_CASES):
        relapse = 272.5e-6 if index == 3 else None
        write_wave(tmp_path / f"case{index}.txt", time, chopped_output(time, 100 * level, 0.008, enable, 6e-6),
                   relapse=relapse)
    with pytest.raises(ValueError, match="rose again"):
        post.startup(tmp_path)


# ENABLE PULSE

def restart_wave(path, tau=6e-6, level=0.4, reset=None, skip=None):
    """Start from 1 us, EN low from 101 to 101.2 us, released again at 112.5 us."""
    time = np.linspace(0, 320e-6, 64001)
    start, length = post.EN_PULSE
    first = chopped_output(time, level, 0.008, 1e-6, tau)
    second = chopped_output(time, level, 0.008, start + length, tau)
    vod = np.where(time < start, first, np.where(time < start + length, 0.0, second))
    if reset is None:
        reset = np.where((time < 12.502e-6) | ((time >= start) & (time < 112.502e-6)), 1.8, 0.0)
    release = 112.502e-6
    go = np.where((time < 3e-6) | ((time >= start) & (time < start + length)), 0.0, 1.8)
    write_wave(path, time, vod, release=release, reset=reset, skip=skip, go=go)
    return time


def test_enable_pulse_restart(tmp_path):
    tau = 6e-6
    restart_wave(tmp_path / "wave.txt", tau=tau)
    figures = post.enable_pulse(tmp_path)
    exact = tau * math.log(1000)
    assert exact < figures["restart_settle_us"] * 1e-6 < exact + 2 * post.CHOP_PERIOD
    assert figures["out_mv"] == pytest.approx(400, rel=1e-3)


def test_enable_pulse_second_upset_fails(tmp_path):
    time = np.linspace(0, 320e-6, 64001)
    reset = np.where((time < 12.5e-6) | ((time >= 101e-6) & (time < 112.5e-6))
                     | ((time >= 212.5e-6) & (time < 222.5e-6)), 1.8, 0.0)
    restart_wave(tmp_path / "wave.txt", reset=reset)
    with pytest.raises(ValueError, match="expected one reset"):
        post.enable_pulse(tmp_path)


def test_enable_pulse_without_reset_fails(tmp_path):
    time = np.linspace(0, 320e-6, 64001)
    restart_wave(tmp_path / "wave.txt", reset=np.where(time < 12.5e-6, 1.8, 0.0))
    with pytest.raises(ValueError, match="expected one reset"):
        post.enable_pulse(tmp_path)


def test_enable_pulse_missed_clock_fails(tmp_path):
    restart_wave(tmp_path / "wave.txt", skip=212.5e-6)
    with pytest.raises(ValueError, match="missed a pulse after 202"):
        post.enable_pulse(tmp_path)


def test_enable_pulse_edge_stepped_over_fails(tmp_path):
    time = np.linspace(0, 320e-6, 64001)
    start, length = post.EN_PULSE
    reset = np.where((time < 12.5e-6) | ((time >= start) & (time < 112.5e-6)), 1.8, 0.0)
    vod = chopped_output(time, 0.4, 0.008, start + length, 6e-6)
    write_wave(tmp_path / "wave.txt", time, vod, release=112.5e-6, reset=reset, stepped_over=[post.snap(212.5e-6)])
    with pytest.raises(ValueError, match="stepped across"):
        post.enable_pulse(tmp_path)
