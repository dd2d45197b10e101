"""Figures of the held-phase benches: loop margins and the chopped noise estimate."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

PHASES = (1, 2)
CHOPPING_FREQUENCY = 100e3
BAND = (10.0, 1000.0)
HARMONICS = 9

# HELD OPERATING POINT
MAX_CM_SHIFT_MV = 10.0
MAX_FIXTURE_NA = 400.0  # 5 % of the 8 uA output branch
MIN_SAT_MARGIN_MV = 0.0
PAIR_SATURATION_MV = 150.0  # about 5 UT at 85 C, the pair being near weak inversion

# NOISE GROUPS
# Ahead of the folding-node chopper the noise is folded from the odd harmonics
# of the chopping frequency. Behind it, it stays at baseband.
FRONT_BLOCKS = {"xvgbias", "xvgref", "xvgbuf", "xvgrb", "xtrimdac", "xcaps"}  # vgbias whole in the macro, its leaves in the held fixture
BACK_BLOCKS = {"xcmfb", "xbias", "xclkgen"}

# The core may be extracted, flat and renumbered, so its devices are grouped by
# the nets that their channels touch. Those of the folding-node chopper sit on
# the cascode sources and the booster lines.
CORE = "xcore"
CORE_CELL = "core"
BACK_NETS = {"sp", "sn", "tp", "tn", "up", "un", "ga", "gb", "gp", "gn"}
FRONT_OTA = {"xtail", "xsinkp", "xsinkn", "xsrcp", "xsrcn"}
BACK_OTA = {"xcasnp", "xcasnn", "xcaspp", "xcaspn", "xboostp", "xboostn", "xloadpa", "xloadpb", "xloadna",
            "xloadnb"}
RB_DEVICES = ("r.xvgrb.xrbp", "r.xvgrb.xrbn")
FLOOR_PSD = 1e-40  # V^2/Hz, stands in for an empty group


# FILES

def read_values(path, names):
    """The "name = value" lines that ngspice's print wrote, for the names asked."""
    try:
        return measure.printed_values(Path(path).read_text(), names)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error


def read_columns(path):
    """Every column of a wrdata file, by its header name."""
    try:
        with open(path) as file:
            header = file.readline().split()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    if len(header) < 2:
        raise ValueError(f"{path}: no header")
    return measure.read_table(path, header[1:])


# HELD OPERATING POINT

def check_held_op(folder):
    """Worst fixture current and saturation margin of both phases; raises if the held point is off."""
    states = []
    fixture, margin = 0.0, math.inf
    for phase in PHASES:
        path = Path(folder) / f"op{phase}.txt"
        values = read_values(path, ["cm_shift_mv", "fixture_na", "sat_margin_mv", "pair_vsd_mv",
                                    "v(q1)", "v(q2)", "v(p1)", "v(p2)", "v(f1)", "v(f2)"])
        if values["cm_shift_mv"] > MAX_CM_SHIFT_MV:
            raise ValueError(f"{path}: output common mode {values['cm_shift_mv']:.3g} mV off its settled value")
        if values["fixture_na"] > MAX_FIXTURE_NA:
            raise ValueError(f"{path}: a fixture carries {values['fixture_na']:.3g} nA")
        values["sat_margin_mv"] = min(values["sat_margin_mv"], values["pair_vsd_mv"] - PAIR_SATURATION_MV)
        if values["sat_margin_mv"] <= MIN_SAT_MARGIN_MV:
            raise ValueError(f"{path}: an OTA device is out of saturation ({values['sat_margin_mv']:.3g} mV)")

        # one switch set of each pair on, all three sets in the same phase
        signs = {np.sign(values[f"v({name}1)"] - values[f"v({name}2)"]) for name in "qpf"}
        gaps = [abs(values[f"v({name}1)"] - values[f"v({name}2)"]) for name in "qpf"]
        if len(signs) != 1 or min(gaps) < 1.0:
            raise ValueError(f"{path}: the clock phases are not held in one state")
        states.append(signs.pop())
        fixture = max(fixture, values["fixture_na"])
        margin = min(margin, values["sat_margin_mv"])
    if states[0] == states[1]:
        raise ValueError(f"{folder}: both runs held the same phase")
    return fixture, margin


# STABILITY
# The booster loops are broken at ga and gb, the vgcm buffer at its shunt gate,
# held in each phase; buffer0 is the vgcm buffer held in reset.
LOCAL_LOOPS = ("boosta", "boostb", "buffer")
RESET_HIGH_V = 1.0
RESET_VG_MV = 10.0


def read_loop(folder, name):
    """Loop gain from a voltage and a current injection at the same break (Middlebrook's formula).

    Each injection alone is off by the impedance ratio across the break, which
    grows at high frequency with the feedback chopper's on-resistance.
    """
    tables = [measure.read_table(Path(folder) / f"{name}{kind}.txt", ["loop_re", "loop_im"]) for kind in "vi"]
    frequency = tables[0]["time"]
    if tables[1]["time"].shape != frequency.shape or not np.allclose(tables[1]["time"], frequency, rtol=1e-6, atol=0):
        raise ValueError(f"{name}: the two injections were swept on different grids")
    voltage, current = (table["loop_re"] + 1j * table["loop_im"] for table in tables)
    return frequency, (voltage * current - 1) / (voltage + current + 2)


def gain_db_at(frequency, loop_gain, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point} Hz lies outside the sweep")
    return float(np.interp(math.log(point), np.log(frequency), 20 * np.log10(np.abs(loop_gain))))


def check_held_reset(folder):
    """Raises unless the reset run held rst, every input-chopper gate, and both virtual grounds at vgcm."""
    path = Path(folder) / "opreset.txt"
    values = read_values(path, ["v(rst)", "v(vgcm)", "v(vgp)", "v(vgn)", "v(q1)", "v(q2)"])
    if min(values["v(rst)"], values["v(q1)"], values["v(q2)"]) < RESET_HIGH_V:
        raise ValueError(f"{path}: the amplifier is not held in reset")
    for side in ("v(vgp)", "v(vgn)"):
        if abs(values[side] - values["v(vgcm)"]) > RESET_VG_MV / 1e3:
            raise ValueError(f"{path}: {side} is {1e3 * (values[side] - values['v(vgcm)']):.3g} mV from vgcm")


def stability(folder):
    folder = Path(folder)
    fixture, margin = check_held_op(folder)
    check_held_reset(folder)
    figures, margins, gains = {}, [], []
    for phase in PHASES:
        for loop in ("dm", "cm"):
            frequency, loop_gain = read_loop(folder, f"{loop}{phase}")
            phase_margin, crossing = measure.phase_margin(frequency, loop_gain)
            figures[f"pm_{loop}{phase}_deg"] = phase_margin
            figures[f"ugf_{loop}{phase}_khz"] = crossing / 1e3
            margins.append(phase_margin)
            if loop == "dm":
                gains.append(gain_db_at(frequency, loop_gain, 1e3))
    figures["pm_deg"] = measure.worst(margins, "min")
    figures["loop_gain_db"] = measure.worst(gains, "min")
    figures["pm_cmfb_deg"] = measure.worst([figures[f"pm_cm{phase}_deg"] for phase in PHASES], "min")

    # Local loops are read at their own crossover, every fall through 1 counted.
    falls = 0
    for name in [f"{loop}{phase}" for phase in PHASES for loop in LOCAL_LOOPS] + ["buffer0"]:
        phase_margin, crossing, count = measure.local_margin(*read_loop(folder, name))
        figures[f"pm_{name}_deg"] = phase_margin
        figures[f"ugf_{name}_khz"] = crossing / 1e3
        falls = max(falls, count)
    figures["pm_boost_deg"] = measure.worst([figures[f"pm_boost{side}{phase}_deg"] for side in "ab" for phase in PHASES],
                                            "min")
    figures["pm_vgcm_deg"] = measure.worst([figures[f"pm_buffer{phase}_deg"] for phase in PHASES], "min")
    figures["pm_vgcm_reset_deg"] = figures["pm_buffer0_deg"]
    figures["local_falls"] = falls
    figures["fixture_na"] = fixture
    figures["sat_margin_mv"] = margin
    return figures


# NOISE

def device_totals(columns):
    """Each device's own output noise column; the per-generator columns are left out."""
    names = {name for name in columns if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [match.start() for match in re.finditer(r"[._]", name)]
        if not any(name[:cut] in names for cut in cuts):
            totals[name[len("onoise."):]] = columns[name]
    if not totals:
        raise ValueError("no device noise in the file")
    return totals


def read_subcircuits(path):
    """Ports and instance lines of every subcircuit in a SPICE file."""
    try:
        return read_subcircuits_text(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error


def read_subcircuits_text(text):
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = cells[words[1]] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append([word for word in words if "=" not in word])
    return cells


def channel_nets(cells, top=CORE_CELL):
    """Drain and source nets of every device below top, by instance path, named at top's ports."""
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    devices = {}

    def walk(cell, prefix, nets):
        ports, instances = cells[cell]
        for words in instances:
            name, *terminals, model = words
            mapped = [nets.get(net, prefix + net) for net in terminals]
            if model in cells:
                if len(cells[model][0]) != len(mapped):
                    raise ValueError(f"{prefix}{name}: {len(mapped)} nets for the {len(cells[model][0])} ports of {model}")
                walk(model, f"{prefix}{name}.", dict(zip(cells[model][0], mapped)))
            elif len(mapped) == 4:
                devices[prefix + name] = {mapped[0], mapped[2]}

    walk(top, "", {port: port for port in cells[top][0]})
    if not devices:
        raise ValueError(f"no devices in {top}")
    return devices


def group(device, core=None):
    """front, back or bench, from the instance path (m.xota.xtail.m...), or the nets for the core."""
    parts = device.split(".")
    if len(parts) < 3:
        return "bench"
    block, instance = parts[1], parts[2]
    if block == CORE:
        path = ".".join(parts[2:-1])
        if core is None or path not in core:
            raise ValueError(f"no channel nets for {device}")
        return "back" if core[path] & BACK_NETS else "front"
    if block == "xota":
        if instance in FRONT_OTA:
            return "front"
        if instance in BACK_OTA:
            return "back"
    elif block in FRONT_BLOCKS:
        return "front"
    elif block in BACK_BLOCKS:
        return "back"
    raise ValueError(f"no noise group for {device}")


def band_average(frequency, psd, band=BAND):
    low, high = band
    grid = np.geomspace(low, high, 2001)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (high - low))


def noise_groups(path, cells, classify=None):
    """A .noise wrdata file's columns, and the squared output noise of each device group.

    classify(device, core) names a device's group, by default group().
    """
    path = Path(path)
    columns = read_columns(path)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise ValueError(f"{path.name}: no {name}")
    if np.any(columns["inoise_spectrum"] <= 0):
        raise ValueError(f"{path.name}: zero input noise")

    totals = device_totals(columns)
    squares = {name: value**2 for name, value in totals.items()}
    if not np.allclose(sum(squares.values()), columns["onoise_spectrum"]**2, rtol=1e-3, atol=0):
        raise ValueError(f"{path.name}: the devices do not add up to the output noise")
    core = channel_nets(read_subcircuits(cells))
    groups = {}
    for name, square in squares.items():
        kind = (classify or group)(name, core)
        groups[kind] = groups.get(kind, 0.0) + square
    return columns, groups


def held_phase_noise(folder, phase):
    """Input-referred PSDs of one held phase in V^2/Hz, and the input transconductance."""
    columns, groups = noise_groups(Path(folder) / f"noise{phase}.txt", Path(folder) / "cells.spice")
    frequency = columns["time"]
    if frequency[0] > BAND[0] or frequency[-1] < HARMONICS * CHOPPING_FREQUENCY:
        raise ValueError(f"noise{phase}.txt: sweep {frequency[0]} to {frequency[-1]} Hz is too short")
    front, back = groups.get("front", 0.0), groups.get("back", 0.0)
    squares = {name: value**2 for name, value in device_totals(columns).items()}
    rb = sum((square for name, square in squares.items() if name.startswith(RB_DEVICES)), np.zeros_like(frequency))

    fold = measure.read_table(Path(folder) / f"fold{phase}.txt", ["gain"])
    if fold["time"].shape != frequency.shape or not np.allclose(fold["time"], frequency, rtol=1e-6, atol=0):
        raise ValueError(f"fold{phase}.txt: frequencies differ from the noise sweep")
    if np.any(fold["gain"] <= 0):
        raise ValueError(f"fold{phase}.txt: zero gain")

    # The back devices are referred as folding-node currents through the input
    # transconductance at the chopping frequency, because in chopped operation the
    # signal reaches the pair there, clear of the Rb high-pass of the held baseband.
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    transconductance = math.exp(np.interp(math.log(CHOPPING_FREQUENCY), np.log(frequency), np.log(gain / fold["gain"])))
    return {"frequency": frequency,
            "front": front / gain**2,
            "back": back / (fold["gain"] * transconductance)**2,
            "held": (front + back) / gain**2,
            "rb": rb / gain**2,
            "transconductance": transconductance}


def noise(folder):
    phases = [held_phase_noise(folder, phase) for phase in PHASES]
    frequency = phases[0]["frequency"]
    if any(part["frequency"].shape != frequency.shape
           or not np.allclose(part["frequency"], frequency, rtol=1e-6, atol=0) for part in phases):
        raise ValueError("the phases were swept on different grids")
    mean = {key: sum(part[key] for part in phases) / len(phases) for key in ("front", "back", "held", "rb")}
    if not np.all(mean["rb"] > 0):
        raise ValueError("the bias resistors make no noise")

    def chopped(front, back):
        return 1e9 * measure.chopped_noise(frequency, front, back, CHOPPING_FREQUENCY, BAND, HARMONICS)

    floor = np.full(frequency.size, FLOOR_PSD)
    fixture, margin = check_held_op(folder)
    return {"noise_nv": chopped(mean["front"], mean["back"]),
            "front_nv": chopped(mean["front"], floor),
            "back_nv": 1e9 * math.sqrt(band_average(frequency, mean["back"])),
            "rb_nv": chopped(mean["rb"], floor),
            "unchopped_nv": 1e9 * math.sqrt(band_average(frequency, mean["held"])),
            "gm_input_us": 1e6 * sum(part["transconductance"] for part in phases) / len(phases),
            "fixture_na": fixture,
            "sat_margin_mv": margin}


BENCHES = {"stability": stability, "noise": noise}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m ratchop.held {{{'|'.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except ValueError as error:
        sys.exit(f"{argv[1]}: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
