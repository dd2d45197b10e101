import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, trim
from .post import CHOP_PERIOD, CLOCK_START

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
ENABLE = 1e-6  # ten in the harness
SETTLE = 100e-6
PERIODS = 10
PROBE_CODE = 15

# RIPPLE MODEL AT TYPICAL
# Only the product of these scales the model ripple. The code follows from the
# measured currents alone.
GM = 500e-6
F_CL = 28e3
BETA = 1 / 122
F_CH = 1 / CHOP_PERIOD

BLOCK_FIGURES = ["idiff1_zero_na", "idiff1_plus_na", "idiff2_plus_na", "idiff2_zero_na",
                 "icm_max_na", "tail_min_ua", "source_dvt_uv"]


# DECKS

def kit_section(name):
    """The kit's .lib section as plain includes, without the cost of a .lib call."""
    library = Path(os.environ["PDK_ROOT"], KIT_LIBRARY)
    lines, inside = [], False
    for line in library.read_text().split("\n"):
        words = line.split()
        if words[:2] == [".lib", name]:
            inside = True
        elif words[:2] == [".endl", name]:
            return lines
        elif inside and words[:1] == [".include"]:
            lines.append(f".include {library.parent / words[1].strip(chr(34))}")
        elif inside:
            lines.append(line)
    raise ValueError(f"{library} has no section {name}")


def trim_header(seed, mismatch=True):
    section = kit_section("tt_mm" if mismatch else "tt")
    return "\n".join(section + [f".option seed={seed}", ".temp 27", ".param vdd=1.8"])


def has_mismatch(header):
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\b", header, re.MULTILINE | re.IGNORECASE) is None


def expand(path):
    """A file's lines with the bench fixtures and the top cell read in.

    Kit calls and the leaf netlists are dropped, since the run brings its own.
    """
    lines = []
    for line in path.read_text().split("\n"):
        include = re.match(r"\s*\.include\s+\"?([^\"\s]+)", line, re.IGNORECASE)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if target.parent == ROOT / "bench" or target == ROOT / "netlist/ratchop.sp":
                lines += expand(target)
        elif not re.match(r"\s*\.lib\b", line, re.IGNORECASE):
            lines.append(line)
    return lines


def compose(deck, header, netlist, params=""):
    """One run deck: the signoff netlist, the deck, then the corner ahead of .control."""
    title, *lines = expand(deck)
    text = [title, f'.include "{netlist}"']
    for line in lines:
        if re.match(r"\s*\.control\b", line, re.IGNORECASE):
            # The decks set vdd=1.8, so the corner's values come last.
            text += [params, header]
        text.append(line)
    return "\n".join(text) + "\n"


# RUNS

def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    # A failed operating point goes on silently as a transient one, so it is
    # caught here with the errors.
    errors = [line for line in output.split("\n")
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "Timestep too small" in line or "Transient op started" in line]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {path}: {errors[0] if errors else done.returncode}")
    return output


# TRIM CONDITION

def block_currents(values):
    """Offset current and DAC step in A from the held-phase figures of the block run.

    Held in phase 1, the p-side branch (jp and tp) feeds OUTN, and in phase 2
    OUTP, so half the change between the phases is the current that CHf chops.
    """
    if not values["tail_min_ua"] > 10:
        raise ValueError(f"tail current {values['tail_min_ua']} uA: the bias did not start")
    if not abs(values["icm_max_na"]) < 100:
        raise ValueError(f"common-mode current {values['icm_max_na']} nA: cmc did not settle")
    chopped = {code: (values[f"idiff2_{code}_na"] - values[f"idiff1_{code}_na"]) / 2e9 for code in ("zero", "plus")}
    step = (chopped["plus"] - chopped["zero"]) / PROBE_CODE
    if not step > 0:
        raise ValueError(f"DAC step {step * 1e9:.4g} nA: positive codes must inject into jp")
    return chopped["zero"], step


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

    # OFFSET AND STEP AT THE TRIM CONDITION
    text = compose(ROOT / "bench/trim_block.sp", trim_header(seed, has_mismatch(header)), netlist)
    block = measure.printed_values(simulate(folder, "block", text), BLOCK_FIGURES)
    offset, step = block_currents(block)
    if argv[1:] == ["block"]:
        print(f"offset_current_na = {offset * 1e9:.6g}")
        print(f"step_na = {step * 1e9:.6g}")
        return

    # CODE ON THE RIPPLE MODEL
    code, model_ripple = trim.trim_on_model(offset, step, GM, F_CL, BETA, F_CH)

    # CONFIRMATION AT THE CORNER
    bits = trim.code_to_bits(code)
    params = ".param " + " ".join(f"code{index}={bit}" for index, bit in enumerate(bits))
    text = compose(ROOT / "bench/trim_confirm.sp", header, netlist, params)
    confirm = measure.printed_values(simulate(folder, "confirm", text), ["supply", "source_dvt_uv"])
    # The threshold difference of the two PMOS sources has no corner part, so
    # it must repeat exactly when both runs draw the same mismatch.
    if abs(confirm["source_dvt_uv"] - block["source_dvt_uv"]) > 1e-3:
        raise RuntimeError(f"mismatch differs: PMOS source dVt {block['source_dvt_uv']} uV at trim, "
                           f"{confirm['source_dvt_uv']} uV at the corner")
    if abs(confirm["supply"] - vdd) > 1e-3:
        raise RuntimeError(f"supply {confirm['supply']} V in the confirmation run, corner is {vdd} V")
    table = measure.read_table(folder / "confirm.txt", ["vod", "rst"])
    measure.check_one_release(table["time"], table["rst"])
    ripple = measure.ripple_pp(table["time"], table["vod"], *window())

    print(f"code = {code}")
    print(f"offset_current_na = {offset * 1e9:.6g}")
    print(f"step_na = {step * 1e9:.6g}")
    print(f"model_ripple_mv = {model_ripple * 1e3:.6g}")
    print(f"ripple_mv = {ripple * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"trim: {error}")
