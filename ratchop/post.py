"""Figures of the whole-circuit benches, from the waveforms that their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy

from . import measure

GAIN = 100.0  # Cin / Cfb
CHOP_PERIOD = 10e-6
CLOCK_START = 2.5e-6  # first rising edge in the bench fixture
CLOCK_EDGE = 2e-9
TIME_GRID = 2.0**-40  # the fixture's edge times are whole multiples of it
SIGNAL_FREQUENCY = 1e3


def snap(value):
    return math.floor(value / TIME_GRID + 0.5) * TIME_GRID


def clock_edges(stop):
    """Start times of the fixture's rising and falling CLK edges up to stop."""
    duty = float(os.environ.get("SIGNOFF_DUTY") or 0.5)
    period = snap(CHOP_PERIOD)
    rises = snap(CLOCK_START) + period * numpy.arange(int(stop / period) + 1)
    return rises, rises + snap(duty * CHOP_PERIOD)


def clock_edge_starts(stop):
    """Start times of the fixture's CLK edges up to stop, rising and falling."""
    return numpy.sort(numpy.concatenate(clock_edges(stop)))


def _table(folder, name):
    return measure.read_table(Path(folder) / name, ["vod", "rst", "ck", "go"])


def check_release(table, release):
    """Raises unless the reset was released on the edge that the synchroniser allows."""
    measure.check_release_edge(table["time"], table["go"], release, *clock_edges(table["time"][-1]), snap(CLOCK_EDGE))


def check_edges(time):
    """Raises where the solver crossed a CLK edge without time points on it."""
    missed = measure.unresolved_edges(time, clock_edge_starts(time[-1]), snap(CLOCK_EDGE))
    if missed:
        raise ValueError(f"the solver stepped across {len(missed)} CLK edges, the first at {missed[0] * 1e6:.3f} us")


def check_logic(table):
    """Every CLK edge resolved, rst released once on the right edge and ck running from then on; the time of the release."""
    check_edges(table["time"])
    release = measure.check_one_release(table["time"], table["rst"])
    check_release(table, release)
    measure.check_clock_runs(table["time"], table["ck"], release, CHOP_PERIOD, table["rst"][0] / 2)
    return release


def _wave(folder, name="wave.txt"):
    table = _table(folder, name)
    check_logic(table)
    return table["time"], table["vod"]


def amplitude(folder):
    time, vod = _wave(folder)
    return measure.fourier_amplitude(time, vod, SIGNAL_FREQUENCY, 0.2e-3, 1)


def amp(folder):
    out = amplitude(folder)
    return {"out_mv": out * 1e3, "gain_db": 20 * math.log10(out / 2e-3)}


def fullscale(folder):
    return {"out_mv": amplitude(folder) * 1e3}


# Ten chopping periods from the first edge after 100 us, when the start-up (at
# most 72 us at the corners) is over, as in the trim's ripple window.
def offset(folder, start=100e-6, periods=10):
    time, vod = _wave(folder)
    start = CLOCK_START + round((start - CLOCK_START) / CHOP_PERIOD) * CHOP_PERIOD
    stop = start + periods * CHOP_PERIOD
    averages = measure.period_averages(time, vod, CHOP_PERIOD, start, periods)
    return {"offset_uv": abs(averages.mean()) / GAIN * 1e6,
            "offset_signed_uv": averages.mean() / GAIN * 1e6,
            "ripple_pretrim_mv": measure.ripple_pp(time, vod, start, stop) * 1e3}


def settling(time, vod, enable, tolerance=1e-3, final_periods=5):
    """Enable to the end of the first period average after which all stay in the band."""
    count = int((time[-1] - CLOCK_START) // CHOP_PERIOD)
    averages = measure.period_averages(time, vod, CHOP_PERIOD, CLOCK_START, count)
    ends = CLOCK_START + CHOP_PERIOD * numpy.arange(1, count + 1)
    final = averages[-final_periods:].mean()
    return measure.settling_time(ends, averages, final, tolerance) - enable


STARTUP_CASES = [(4e-3, 1e-6), (4e-3, 5e-6), (-4e-3, 1e-6), (-4e-3, 5e-6)]


def startup(folder):
    settle, ripple = [], []
    for index, (_, enable) in enumerate(STARTUP_CASES):
        time, vod = _wave(folder, f"case{index}.txt")
        settle.append(settling(time, vod, enable) * 1e6)
        ripple.append(measure.ripple_pp(time, vod, enable + 100e-6, enable + 100e-6 + CHOP_PERIOD) * 1e3)
    return {"settle_us": settle, "ripple100_mv": ripple}


# EN low for 200 ns while running, as in the enable_pulse deck; a run may
# move the pulse (toff, loff in seconds).
EN_PULSE = (101e-6, 200e-9)


def enable_pulse(folder):
    """Restart after a short EN pulse: one reset for the pulse, then a clean run."""
    table = _table(folder, "wave.txt")
    time, reset = table["time"], table["rst"]
    check_edges(time)
    start = float(os.environ.get("SIGNOFF_TOFF") or EN_PULSE[0])
    length = float(os.environ.get("SIGNOFF_LOFF") or EN_PULSE[1])
    rises, falls = measure.crossings(time, reset, reset[0] / 2)
    # The rise is allowed a sample's width ahead of the pulse.
    if not (reset[0] > reset.max() / 2 and len(falls) == 2 and len(rises) == 1
            and falls[0] < start - 100e-9 < rises[0] < start + length < falls[1]):
        listed = ", ".join(f"{kind} at {edge * 1e6:.2f} us" for kind, edges in (("rose", rises), ("fell", falls))
                           for edge in edges)
        raise ValueError(f"rst {listed or 'never moved'}, expected one reset for the EN pulse at {start * 1e6:.2f} us")
    check_release(table, falls[1])
    measure.check_clock_runs(time, table["ck"], falls[1], CHOP_PERIOD, reset[0] / 2)
    count = int((time[-1] - CLOCK_START) // CHOP_PERIOD)
    final = measure.period_averages(time, table["vod"], CHOP_PERIOD, CLOCK_START, count)[-5:].mean()
    return {"restart_settle_us": settling(time, table["vod"], start + length) * 1e6,
            "out_mv": final * 1e3}


BENCHES = {"amp": amp, "fullscale": fullscale, "offset": offset, "startup": startup,
           "enable_pulse": enable_pulse}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m ratchop.post {{{'|'.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, values in BENCHES[argv[1]](folder).items():
        for value in values if isinstance(values, list) else [values]:
            if not math.isfinite(value):
                sys.exit(f"{name} is not a number")
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
