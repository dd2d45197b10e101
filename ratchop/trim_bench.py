import math
import os
import sys
from pathlib import Path

from . import measure, model_bench, post, runs, trim
from .post import CHOP_PERIOD, CLOCK_START

ENABLE = 1e-6  # ten in the harness
SETTLE = 100e-6
PERIODS = 10
TRIM_TEMPERATURE = 27.0


def window():
    periods = math.ceil((ENABLE + SETTLE - CLOCK_START) / CHOP_PERIOD - 1e-9)
    start = CLOCK_START + periods * CHOP_PERIOD
    return start, start + PERIODS * CHOP_PERIOD


def main(argv):
    if argv[1:] not in ([], ["block"]):
        raise ValueError("usage: python3 -m ratchop.trim_bench [block]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # MODEL AT THE TRIM CONDITION
    # The code is chosen at tt_27C_1v80 for every corner, with the sample's own mismatch.
    condition = runs.trim_header(seed, runs.has_mismatch(header), runs.spice_options(header))
    built = model_bench.build(folder / "model", condition, netlist, TRIM_TEMPERATURE, noise=False)
    model, block = built["model"], built["values"]
    if argv[1:] == ["block"]:
        print(f"offset_current_na = {model.offset_current * 1e9:.6g}")
        print(f"step_na = {model.step * 1e9:.6g}")
        return

    # CODE OF LEAST RIPPLE ON THE MODEL
    code, model_ripple = trim.choose_code(model.ripple)

    # CONFIRMATION AT THE CORNER
    bits = trim.code_to_bits(code)
    params = ".param " + " ".join(f"code{index}={bit}" for index, bit in enumerate(bits))
    text = runs.compose(runs.ROOT / "bench/trim_confirm.sp", header, netlist, params)
    confirm = measure.printed_values(runs.simulate(folder, "confirm", text), ["supply", "source_dvt_uv"])
    # The threshold difference of the two PMOS sources has no corner part, so
    # it must repeat exactly when both runs draw the same mismatch.
    if abs(confirm["source_dvt_uv"] - block["source_dvt_uv"]) > 1e-3:
        raise RuntimeError(f"mismatch differs: PMOS source dVt {block['source_dvt_uv']} uV at trim, "
                           f"{confirm['source_dvt_uv']} uV at the corner")
    if abs(confirm["supply"] - vdd) > 1e-3:
        raise RuntimeError(f"supply {confirm['supply']} V in the confirmation run, corner is {vdd} V")
    table = measure.read_table(folder / "confirm.txt", ["vod", "rst", "ck"])
    post.check_logic(table)
    ripple = measure.ripple_pp(table["time"], table["vod"], *window())

    print(f"code = {code}")
    print(f"offset_current_na = {model.offset_current * 1e9:.6g}")
    print(f"step_na = {model.step * 1e9:.6g}")
    print(f"model_ripple_mv = {model_ripple * 1e3:.6g}")
    print(f"ripple_mv = {ripple * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"trim: {error}")
