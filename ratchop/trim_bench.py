import math
import os
import sys
from pathlib import Path

from . import measure, model_bench, post, runs, trim
from .post import CHOP_PERIOD, CLOCK_START

ENABLE = 1e-6  # ten in the harness
SETTLE = 100e-6
PERIODS = 10
GAP_FLOOR = 3e-3  # V, the allowance of the row ripple_model: 3 mV plus a fifth of the model
GAP_SHARE = 0.2


def window():
    periods = math.ceil((ENABLE + SETTLE - CLOCK_START) / CHOP_PERIOD - 1e-9)
    start = CLOCK_START + periods * CHOP_PERIOD
    return start, start + PERIODS * CHOP_PERIOD


def model_fraction(ripple, model_ripple):
    """|ripple - model| as a fraction of the allowance, 3 mV plus a fifth of the model's figure."""
    if not (math.isfinite(ripple) and math.isfinite(model_ripple) and ripple >= 0 and model_ripple >= 0):
        raise ValueError(f"ripple {ripple} V and model ripple {model_ripple} V")
    return abs(ripple - model_ripple) / (GAP_FLOOR + GAP_SHARE * model_ripple)


def check_same_draw(reference, values, where):
    """The threshold difference of the two PMOS sources has no corner part, so it
    must repeat exactly when two runs draw the same mismatch."""
    if abs(values["source_dvt_uv"] - reference["source_dvt_uv"]) > 1e-3:
        raise RuntimeError(f"mismatch differs: PMOS source dVt {reference['source_dvt_uv']} uV at trim, "
                           f"{values['source_dvt_uv']} uV {where}")


def main(argv):
    if argv[1:] not in ([], ["block"]):
        raise ValueError("usage: python3 -m ratchop.trim_bench [block]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # MODEL AT THE TRIM CONDITION
    # The code is chosen at tt_27C_1v80 for every corner, with the sample's own
    # mismatch. The ripple needs only the model's ripple part.
    condition = runs.trim_header(seed, runs.has_mismatch(header), runs.spice_options(header))
    built = model_bench.build_ripple(folder / "model", condition, netlist)
    model, block = built["ripple"], built["values"]
    if argv[1:] == ["block"]:
        print(f"offset_current_na = {model.offset_current * 1e9:.6g}")
        print(f"step_na = {model.step * 1e9:.6g}")
        print(f"step_negative_na = {model.step_negative * 1e9:.6g}")
        return

    # CODE OF LEAST RIPPLE ON THE MODEL
    code, model_ripple = trim.choose_code(model.ripple)

    # MODEL AT THE CORNER
    # The same seed under the corner's own header. At the trim condition that
    # is the model above, so it is not built twice.
    if runs.statements(header) == runs.statements(condition):
        corner = model
    else:
        corner_built = model_bench.build_ripple(folder / "corner", header, netlist)
        check_same_draw(block, corner_built["values"], "in the block runs at the corner")
        corner = corner_built["ripple"]

    # CONFIRMATION AT THE CORNER
    bits = trim.code_to_bits(code)
    params = ".param " + " ".join(f"code{index}={bit}" for index, bit in enumerate(bits))
    text = runs.compose(runs.ROOT / "bench/trim_confirm.sp", header, netlist, params)
    confirm = measure.printed_values(runs.simulate(folder, "confirm", text), ["supply", "source_dvt_uv"])
    check_same_draw(block, confirm, "in the confirmation run")
    if abs(confirm["supply"] - vdd) > 1e-3:
        raise RuntimeError(f"supply {confirm['supply']} V in the confirmation run, corner is {vdd} V")
    table = measure.read_table(folder / "confirm.txt", ["vod", "rst", "ck", "go"])
    post.check_logic(table)
    ripple = measure.ripple_pp(table["time"], table["vod"], *window())
    corner_ripple = corner.ripple(code)

    print(f"code = {code}")
    print(f"offset_current_na = {model.offset_current * 1e9:.6g}")
    print(f"step_na = {model.step * 1e9:.6g}")
    print(f"step_negative_na = {model.step_negative * 1e9:.6g}")
    print(f"model_ripple_mv = {model_ripple * 1e3:.6g}")
    print(f"offset_current_corner_na = {corner.offset_current * 1e9:.6g}")
    print(f"step_corner_na = {corner.step * 1e9:.6g}")
    print(f"model_ripple_corner_mv = {corner_ripple * 1e3:.6g}")
    print(f"ripple_mv = {ripple * 1e3:.6g}")
    print(f"ripple_model_gap_mv = {abs(ripple - corner_ripple) * 1e3:.6g}")
    print(f"ripple_model_fraction = {model_fraction(ripple, corner_ripple):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"trim: {error}")
