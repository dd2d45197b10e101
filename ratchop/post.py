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
SIGNAL_FREQUENCY = 1e3


def _wave(folder, name="wave.txt"):
    table = measure.read_table(Path(folder) / name, ["vod", "rst"])
    measure.check_one_release(table["time"], table["rst"])
    return table["time"], table["vod"]


def amplitude(folder):
    time, vod = _wave(folder)
    return measure.fourier_amplitude(time, vod, SIGNAL_FREQUENCY, 0.2e-3, 1)


def amp(folder):
    out = amplitude(folder)
    return {"out_mv": out * 1e3, "gain_db": 20 * math.log10(out / 2e-3)}


def fullscale(folder):
    return {"out_mv": amplitude(folder) * 1e3}


def offset(folder, start=150e-6, periods=10):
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


BENCHES = {"amp": amp, "fullscale": fullscale, "offset": offset, "startup": startup}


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
