import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model_bench, post, trim

LEVELS = (-0.4, -0.2, 0.2, 0.4)  # differential output held apart in the block deck, V
FULL_SCALE = 0.4  # V, differential output at 4 mV
INPUT_RANGE = 4e-3
INPUT_POINTS = 161
GAIN_SWEEP = (10.0, 100e3)
NOISE_SWEEP = (10.0, 1000.0)
POINTS_PER_DECADE = 20
GRID_POINTS = 4001
OVERREACH = 0.02


# LINEARITY

def transfer(inputs, levels, gains):
    """Output for each input, given the model's midband gain at a few output levels.

    The gain at a level comes from the small-signal terms at that operating
    point, so it is the slope there. The input is therefore the integral of
    1/gain over the output, and not the output over the gain, which would
    double the bow.
    """
    inputs = np.asarray(inputs, dtype=float)
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 3:
        raise ValueError("levels and gains must be equal lists of 3 or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains)) and np.all(gains > 0)):
        raise ValueError("levels and gains must be finite and the gains positive")
    if np.any(np.diff(levels) <= 0) or not levels[0] < 0 < levels[-1]:
        raise ValueError("levels must increase and span zero")
    if inputs.size < 3 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be 3 or more finite values")

    # gain through every level, then the input along the output
    # The grid goes a little past the outer levels, since a gain just above
    # 100 takes the full-scale input past 400 mV.
    fit = np.polynomial.Polynomial.fit(levels, gains, levels.size - 1)
    reach = OVERREACH * (levels[-1] - levels[0])
    output = np.linspace(levels[0] - reach, levels[-1] + reach, GRID_POINTS)
    slope = fit(output)
    if not np.all(slope > 0):
        raise ValueError("the gain through the levels is not positive everywhere")
    inverse = 1 / slope
    driven = np.concatenate(([0.0], np.cumsum(np.diff(output) * (inverse[1:] + inverse[:-1]) / 2)))
    driven -= np.interp(0.0, output, driven)

    if inputs.min() < driven[0] or inputs.max() > driven[-1]:
        raise ValueError(f"inputs {inputs.min():.4g} to {inputs.max():.4g} V drive the output past the levels")
    return np.interp(inputs, driven, output)


def deviation(inputs, outputs):
    """Outputs less their least-squares straight line."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3 or not np.all(np.isfinite(outputs)):
        raise ValueError("inputs and outputs must be equal finite arrays of 3 or more")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return outputs - (slope * inputs + intercept)


# FILES

def write_csv(path, columns):
    names = list(columns)
    rows = zip(*(np.asarray(columns[name]) for name in names))
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(names)
        for row in rows:
            writer.writerow([f"{value:.8g}" for value in row])


def read_csv(path, names):
    """Named columns of a file of write_csv, as arrays."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.reader(file))
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    header, data = rows[0], rows[1:]
    missing = [name for name in names if name not in header]
    if missing or any(len(row) != len(header) for row in data):
        raise ValueError(f"{path}: missing columns {missing} or ragged rows")
    try:
        table = np.array(data, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, header.index(name)] for name in names}


def sweep(low, high):
    decades = math.log10(high / low)
    return np.geomspace(low, high, round(decades * POINTS_PER_DECADE) + 1)


# CURVES

def curves(folder, header, netlist, temperature, levels=LEVELS):
    folder = Path(folder)
    built = model_bench.build(folder / "level_0", header, netlist, temperature)
    model = built["model"]
    figures = {}

    # gain against frequency
    # Above a few tens of kHz the chopped circuit folds the signal about the
    # clock, so this is the model's baseband response, not a measurement.
    frequency = sweep(*GAIN_SWEEP)
    gain = model.gain(frequency)
    write_csv(folder / "gain.csv", {"frequency_hz": frequency, "gain_db": 20 * np.log10(np.abs(gain)),
                                    "phase_deg": np.degrees(np.angle(gain))})
    figures["model_gain_db"] = 20 * math.log10(abs(model.gain(post.SIGNAL_FREQUENCY)))
    figures["model_bandwidth_khz"] = model.bandwidth / 1e3

    # loop terms at each output level
    models = {0.0: model}
    for level in levels:
        models[level] = model_bench.build(folder / f"level_{level:+g}", header, netlist, temperature,
                                          params=f"vodc={level:g}", noise=False)["model"]
    order = sorted(models)
    write_csv(folder / "levels.csv", {
        "level_v": order,
        "gm_us": [models[level].gm * 1e6 for level in order],
        "gout_ns": [models[level].gout * 1e9 for level in order],
        "cout_pf": [models[level].cout * 1e12 for level in order],
        "tau_fb_ns": [models[level].tau_fb * 1e9 for level in order],
        "loop_gain": [models[level].loop_gain for level in order],
        "gain": [models[level].midband_gain for level in order]})

    # linearity over the input range
    inputs = np.linspace(-INPUT_RANGE, INPUT_RANGE, INPUT_POINTS)
    outputs = transfer(inputs, order, [models[level].midband_gain for level in order])
    error = deviation(inputs, outputs) / FULL_SCALE * 1e6
    write_csv(folder / "linearity.csv", {"input_mv": inputs * 1e3, "output_mv": outputs * 1e3, "error_ppm": error})
    figures["linearity_error_ppm"] = float(np.max(np.abs(error)))
    figures["model_loop_gain_min"] = min(models[level].loop_gain for level in order)

    # noise density
    noise_frequency, front, back, bias = built["noise"]
    points = sweep(*NOISE_SWEEP)
    density = model.noise_density(points, noise_frequency, front, back, bias)
    write_csv(folder / "noise.csv", {"frequency_hz": points, "density_nv": density * 1e9})
    figures["model_noise_nv"] = model.noise(noise_frequency, front, back, bias) * 1e9

    # ripple against trim code
    codes = np.array(trim.CODES)
    write_csv(folder / "ripple.csv", {"code": codes, "ripple_mv": [model.ripple(code) * 1e3 for code in codes]})
    code, ripple = trim.choose_code(model.ripple)
    figures["ripple_code"] = code
    figures["ripple_min_mv"] = ripple * 1e3
    return figures


def main(argv):
    if len(argv) != 1:
        raise ValueError("usage: python3 -m ratchop.model_records")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    for name, value in curves(folder, header, netlist, temperature).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model_records: {error}")
