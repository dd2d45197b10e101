#!/usr/bin/env python3
"""Runs the shortest bench of each block and the whole-circuit start-up at every crossing of
records/crossings.toml, and prints the results as a Markdown table for the README."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/crossings.toml"
OUT = ROOT / "build/crossings"

# bench: (figure, worst direction, unit, limit)
FIGURES = {
    "bias": [("start_us", max, "us", "at most 10")],
    "clkgen": [("dead_q_ns", None, "ns", "10 to 30"), ("dead_p_ns", None, "ns", "10 to 30"),
               ("overlap_f_min_ns", min, "ns", "at least 1"), ("overlap_f_max_ns", max, "ns", "at most 3"),
               ("reset_droop_v", max, "V", "at most 0.18")],
    "stability": [("pm_deg", min, "deg", "at least 55"), ("loop_gain_db", min, "dB", ""),
                  ("pm_cmfb_deg", min, "deg", "at least 55"), ("pm_boost_deg", min, "deg", "at least 55"),
                  ("pm_vgcm_deg", min, "deg", "at least 55"), ("pm_vgcm_reset_deg", min, "deg", "at least 55")],
    "startup": [("settle_us", max, "us", "at most 100"), ("ripple100_mv", max, "mV", "at most 50")],
}


def corners():
    text = (ROOT / CONFIG).read_text()
    return re.findall(r'^\[\[corner\]\]\s*\nname = "([^"]+)"', text, re.MULTILINE)


def run(bench, corner):
    folder = OUT / f"{bench}_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    logs = [path.read_text() for path in sorted(folder.glob(f"spec/{bench}/*/*.log")) if path.suffix == ".log"]
    text = "\n".join(logs)
    cells = []
    for name, direction, unit, _ in FIGURES[bench]:
        values = [float(value) for value in re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)]
        if done.returncode != 0 or not values or not all(map(math.isfinite, values)):
            cells.append("failed")
        elif direction is None and min(values) != max(values):
            cells.append(f"{min(values):.3g} to {max(values):.3g}")
        elif direction is None:
            cells.append(f"{values[0]:.3g}")
        else:
            cells.append(f"{direction(values):.3g}")
    return bench, corner, cells


def main():
    workers = int(os.environ.get("WORKERS", "4"))
    benches = sys.argv[1:] or list(FIGURES)
    jobs = [(bench, corner) for corner in corners() for bench in benches]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    for bench in benches:
        heads = [f"{name} ({unit})" for name, _, unit, _ in FIGURES[bench]]
        print(f"\n{bench}\n")
        print("| Corner | " + " | ".join(heads) + " |")
        print("|---" * (len(heads) + 1) + "|")
        print("| limit | " + " | ".join(limit for *_, limit in FIGURES[bench]) + " |")
        for name, corner, cells in results:
            if name == bench:
                print(f"| {corner} | " + " | ".join(cells) + " |")
    return 1 if any("failed" in cells for *_, cells in results) else 0


if __name__ == "__main__":
    sys.exit(main())
