"""Production trim of one mismatch sample on transistors, confirmed at one corner.

Run by signoff as a command bench, once for each corner and sample. The code is
chosen at the trim condition (typical models with mismatch, 27 C, 1.8 V, the same
seed) and then held at the corner of the run.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, trim
from .post import CHOP_PERIOD, CLOCK_START, GAIN

ROOT = Path(__file__).resolve().parent.parent
PROBE_CODE = 15
SETTLE = 150e-6
PERIODS = 10

# Model parameters that turn an output ripple into the residual at the pair.
# Only their product scales the currents below; the chosen code does not
# depend on them.
GM = 340e-6
F_CL = 28e3
BETA = 1 / 122
F_CH = 1 / CHOP_PERIOD


def trim_header(seed):
    kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    return "\n".join([f".lib {kit} tt_mm", f".option seed={seed}", ".temp 27", ".param vdd=1.8", ""])


def top_cell():
    """The top level alone: its leaves come from the signoff netlist."""
    text = (ROOT / "netlist/ratchop.sp").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def fixture():
    text = (ROOT / "bench/harness.sp").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def deck(header, netlist, code, wave):
    bits = trim.code_to_bits(code)
    settings = " ".join(f"code{index}={bit}" for index, bit in enumerate(bits))
    return "\n".join([
        f"* ratchop trim run, code {code}",
        f'.include "{netlist}"',
        top_cell(),
        fixture(),
        f".param {settings}",
        # The last .param wins, so the corner's vdd goes after the fixture's default.
        header,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 50n {(SETTLE + (PERIODS + 1) * CHOP_PERIOD) * 1e6:.0f}u 0 100n",
        "let vod = v(outp)-v(outn)",
        f"wrdata {wave} vod",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small", line)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {path}: {errors[:1] or done.returncode}")
    table = measure.read_table(folder / f"{name}.txt", ["vod"])
    return table["time"], table["vod"]


def window():
    start = CLOCK_START + round((SETTLE - CLOCK_START) / CHOP_PERIOD) * CHOP_PERIOD
    return start, start + PERIODS * CHOP_PERIOD


def ripple_component(time, vod):
    start, _ = window()
    return measure.fourier_component(time, vod, F_CH, start, PERIODS)


def ripple_pp(time, vod):
    start, stop = window()
    return measure.ripple_pp(time, vod, start, stop)


def to_current(component):
    """Signed residual current at the folding nodes that leaves this ripple."""
    # The fundamental of a triangle is 8/pi^2 of its peak-to-peak value.
    ripple = abs(component) * math.pi**2 / 8
    return ripple * BETA * F_CH / (math.pi * F_CL) * GM


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # OFFSET AND STEP AT THE TRIM CONDITION
    zero = ripple_component(*simulate(folder, "trim0", deck(trim_header(seed), netlist, 0, "trim0.txt")))
    probe = ripple_component(*simulate(folder, "trim15", deck(trim_header(seed), netlist, PROBE_CODE, "trim15.txt")))
    direction = (probe - zero) / PROBE_CODE
    if abs(direction) == 0:
        raise RuntimeError("the trim DAC moved nothing")
    # Only the part of the ripple along the DAC's own direction can be trimmed.
    step = to_current(direction)
    offset = (zero * direction.conjugate()).real / abs(direction) ** 2 * step

    # CODE ON THE RIPPLE MODEL
    code, model_ripple = trim.trim_on_model(offset, step, GM, F_CL, BETA, F_CH)

    # CONFIRMATION AT THE CORNER
    time, vod = simulate(folder, "confirm", deck(header, netlist, code, "confirm.txt"))
    print(f"code = {code}")
    print(f"offset_current_na = {offset * 1e9:.6g}")
    print(f"step_na = {step * 1e9:.6g}")
    print(f"model_ripple_mv = {model_ripple * 1e3:.6g}")
    print(f"ripple_mv = {ripple_pp(time, vod) * 1e3:.6g}")
    averages = measure.period_averages(time, vod, CHOP_PERIOD, window()[0], PERIODS)
    print(f"offset_uv = {abs(averages.mean()) / GAIN * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"trim: {error}")
