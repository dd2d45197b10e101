#!/usr/bin/env python3
"""Datasheet plots from the files of signoff sim runs.

usage: plots.py [--fullscale DIR] [--startup DIR] [--model DIR [--samples DIR]] OUT_DIR

DIR of --model holds the folders of make records-model, one a corner, and
DIR of --samples the folder of its mismatch samples at tt_27C_1v80.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ratchop import measure, post  # noqa: E402
from ratchop.model_records import read_csv  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_n40C_1v62", "ff_85C_1v98")
MODEL_LABEL = "model, core extracted"


def fullscale(folder, out, label):
    table = measure.read_table(Path(folder) / "wave.txt", ["vod"])
    time, vod = table["time"], table["vod"]
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(7, 5.5))
    whole.plot(time * 1e3, vod * 1e3, linewidth=0.8)
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("OUTP - OUTN (mV)")
    whole.set_title(f"4 mV, 1 kHz input from enable, {label}")
    whole.grid(True, alpha=0.3)
    inside = (time > 0.45e-3) & (time < 0.50e-3)
    detail.plot(time[inside] * 1e6, vod[inside] * 1e3, linewidth=0.8)
    detail.set_xlabel("time (us)")
    detail.set_ylabel("OUTP - OUTN (mV)")
    detail.set_title("Detail: chopping steps at 100 kHz")
    detail.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def startup(folder, out, label):
    figure, axis = plt.subplots(figsize=(7, 4))
    for index, (level, enable) in enumerate(post.STARTUP_CASES):
        table = measure.read_table(Path(folder) / f"case{index}.txt", ["vod"])
        time, vod = table["time"], table["vod"]
        axis.plot(time * 1e6, vod * 1e3, linewidth=0.8,
                  label=f"{level * 1e3:+.0f} mV DC, EN at {enable * 1e6:.0f} us")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title(f"Start-up from enable, {label}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


# MODEL CURVES

def model_tables(folder, name, columns):
    """One CSV of the model_curves bench at each corner; a missing corner fails."""
    tables = {}
    for corner in CORNERS:
        path = Path(folder) / f"model_{corner}" / "spec" / "model_curves" / corner / name
        tables[corner] = read_csv(path, columns)
    return tables


def gain_frequency(folder, out):
    tables = model_tables(folder, "gain.csv", ["frequency_hz", "gain_db", "phase_deg"])
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, table in tables.items():
        magnitude.semilogx(table["frequency_hz"], table["gain_db"], linewidth=1, label=corner)
        phase.semilogx(table["frequency_hz"], table["phase_deg"], linewidth=1, label=corner)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title(f"Gain against frequency, {MODEL_LABEL}")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def noise_density(folder, out):
    tables = model_tables(folder, "noise.csv", ["frequency_hz", "density_nv"])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, table in tables.items():
        axis.semilogx(table["frequency_hz"], table["density_nv"], linewidth=1, label=corner)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title(f"Input noise density, {MODEL_LABEL}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def ripple_code(folder, samples, out):
    tables = model_tables(folder, "ripple.csv", ["code", "ripple_mv"])
    runs = sorted((Path(samples) / "spec" / "model_curves").glob(f"{CORNERS[0]}_sample_*")) if samples else []
    if samples and not runs:
        raise ValueError(f"{samples}: no sample runs")
    for run in runs:
        tables[run.name.replace("_sample_", ", sample ")] = read_csv(run / "ripple.csv", ["code", "ripple_mv"])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for name, table in tables.items():
        style = "--" if "sample" in name else "-"
        axis.plot(table["code"], table["ripple_mv"], style, marker=".", linewidth=1, label=name)
    axis.set_xlabel("trim code")
    axis.set_ylabel("ripple, peak-to-peak (mV)")
    axis.set_title(f"Ripple against trim code, {MODEL_LABEL}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv):
    parser = argparse.ArgumentParser(usage=__doc__.strip().split("\n")[2].removeprefix("usage: "))
    parser.add_argument("--fullscale")
    parser.add_argument("--startup")
    parser.add_argument("--model")
    parser.add_argument("--samples")
    parser.add_argument("out")
    options = parser.parse_args(argv[1:])
    if not (options.fullscale or options.startup or options.model):
        parser.error("nothing to draw")
    if options.samples and not options.model:
        parser.error("--samples goes with --model")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    if options.fullscale:
        fullscale(options.fullscale, out / "fullscale.png", "tt_27C_1v80, core extracted")
    if options.startup:
        startup(options.startup, out / "startup.png", "tt_27C_1v80, core extracted")
    if options.model:
        gain_frequency(options.model, out / "gain_frequency.png")
        noise_density(options.model, out / "noise_density.png")
        ripple_code(options.model, options.samples, out / "ripple_code.png")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"plots: {error}")
