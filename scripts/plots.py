#!/usr/bin/env python3
"""Datasheet plots from the waveform files of signoff sim runs.

usage: plots.py FULLSCALE_DIR STARTUP_DIR OUT_DIR
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ratchop import measure, post  # noqa: E402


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


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__.strip())
    out = Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    fullscale(argv[1], out / "fullscale.png", "tt_27C_1v80, core extracted")
    startup(argv[2], out / "startup.png", "tt_27C_1v80, core extracted")


if __name__ == "__main__":
    main(sys.argv)
