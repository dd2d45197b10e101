import math
import os
import sys
from pathlib import Path

import numpy as np

from . import held, measure, post, runs
from .ratchop_model import Model, Side, cmrr

CASES = {1: 0, 2: 3}  # phase: case of the block deck at code 0
DRIVES = ("inp", "inn", "vgp", "vgn", "outp", "outn", "cm")
PROBES = ("i(vop)", "i(von)", "i(vminp)", "i(vminn)", "i(vmvgp)", "i(vmvgn)", "v(inp)", "v(inn)",
          "v(xdut.ap)", "v(xdut.an)", "v(outp)", "v(outn)", "v(xdut.xcaps.bfp)", "v(xdut.xcaps.bfn)")
HIGH = 100e3  # capacitances, at the chopping frequency
LOW = 100.0   # conductances, where no capacitor path adds a real part
COMMON_MODE = 50.0
PROBE_CODE = 15
BLOCK_FIGURES = ["idiff1_zero_na", "idiff1_plus_na", "idiff2_plus_na", "idiff2_zero_na",
                 "icm_max_na", "tail_min_ua", "source_dvt_uv", "cmc_v", "vbn_v"]
CMFB_SPLIT = 0.05
SIGNAL = 2e-3
DUTY_ERROR = 0.01  # CLK at 50.5 % or 49.5 %, the datasheet's limits


# FILES

def read_sweep(path):
    """Complex columns of an .ac wrdata file, by vector name, and the frequencies."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    if not lines:
        raise ValueError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    names = header[1::2]
    if len(header) < 3 or len(header) % 2 == 0 or header[0] != "frequency" or names != header[2::2]:
        raise ValueError(f"{path}: not a complex sweep")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows do not match the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise ValueError(f"{path}: non-finite value or frequencies not increasing")
    return data[:, 0], {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}


def at(frequency, values, point):
    """A complex column at one frequency, interpolated on log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point} Hz is outside the sweep {frequency[0]} to {frequency[-1]} Hz")
    grid = np.log(frequency)
    return complex(np.interp(math.log(point), grid, values.real) + 1j * np.interp(math.log(point), grid, values.imag))


# BLOCK RESULTS

def block_currents(values):
    """Chopped offset current at code 0 and DAC step, in A, into OUTP.

    Held in phase 1 the p-side branch feeds OUTN, and in phase 2 OUTP, so half
    the change between the phases is the current that CHf chops.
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


def differential(sweeps, point, drive, probe):
    """Response of a probe pair (p, n) to a differential unit drive of a drive pair."""
    (frequency, positive), (_, negative) = sweeps[drive + "p"], sweeps[drive + "n"]

    def value(table, name):
        return at(frequency, table[name], point)

    probe_p, probe_n = probe
    return ((value(positive, probe_p) - value(negative, probe_p))
            - (value(positive, probe_n) - value(negative, probe_n))) / 2


def phase_terms(sweeps, rarm):
    """Terminal figures of one held phase."""
    omega = 2 * math.pi * HIGH
    outputs = ("i(vop)", "i(von)")
    grounds = ("i(vmvgp)", "i(vmvgn)")
    terms = {}

    forward = differential(sweeps, LOW, "vg", outputs)
    terms["gm"] = abs(forward.real)
    terms["ctot"] = differential(sweeps, HIGH, "vg", grounds).imag / omega
    terms["cfb"] = abs(differential(sweeps, HIGH, "out", grounds).imag) / omega

    # The output sources take current out of the node, so the admittance is the negative.
    terms["gout"] = -differential(sweeps, LOW, "out", outputs).real
    terms["cout"] = -differential(sweeps, HIGH, "out", outputs).imag / omega

    impedance = 1 / differential(sweeps, HIGH, "in", ("i(vminp)", "i(vminn)"))
    terms["ron_in"] = impedance.real
    plate = -1 / (omega * impedance.imag)
    terms["tau_in"] = (rarm + terms["ron_in"]) * plate
    charge = differential(sweeps, HIGH, "in", grounds)
    terms["cin"] = abs((charge / differential(sweeps, HIGH, "in", ("v(xdut.ap)", "v(xdut.an)"))).imag) / omega

    ratio = 1 / differential(sweeps, HIGH, "out", ("v(xdut.xcaps.bfp)", "v(xdut.xcaps.bfn)"))
    terms["tau_fb"] = ratio.imag / (omega * ratio.real)

    frequency, common = sweeps["cm"]
    terms["conversion"] = at(frequency, common["i(vop)"] - common["i(von)"], COMMON_MODE)
    terms["sides"] = [side_terms(sweeps, side) for side in "pn"]
    return terms


def side_terms(sweeps, side):
    """One side's Cin, total capacitance and Rb from its own single-ended drives."""
    omega = 2 * math.pi * HIGH
    ground = f"i(vmvg{side})"
    frequency, own = sweeps[f"vg{side}"]
    admittance_high = at(frequency, own[ground], HIGH)
    admittance_low = at(frequency, own[ground], frequency[0])
    charges = []
    for drive in ("inp", "inn"):
        frequency, table = sweeps[drive]
        charges.append(at(frequency, table[ground], HIGH) / at(frequency, table[f"v(xdut.a{side})"], HIGH)
                       if abs(at(frequency, table[f"v(xdut.a{side})"], HIGH)) > 0.5 else 0j)
    cin = max(abs(charge.imag) for charge in charges) / omega
    return Side(cin=cin, ctot=admittance_high.imag / omega, rb=1 / admittance_low.real)


def ota_noise(folder, case, netlist):
    """Differential OTA and core noise at the virtual grounds (V^2/Hz), ahead of and behind the choppers."""
    columns = held.read_columns(Path(folder) / f"noise_{case}.txt")
    frequency = columns["time"]
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise ValueError(f"noise_{case}.txt: no {name}")
    totals = held.device_totals(columns)
    squares = {name: value**2 for name, value in totals.items()}
    if not np.allclose(sum(squares.values()), columns["onoise_spectrum"]**2, rtol=1e-3, atol=0):
        raise ValueError(f"noise_{case}.txt: the devices do not add up to the output noise")
    core = held.channel_nets(held.read_subcircuits(netlist))
    groups = {"front": np.zeros_like(frequency), "back": np.zeros_like(frequency)}
    for name, square in squares.items():
        groups[device_group(name, core)] += square
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    return frequency, groups["front"] / gain**2, groups["back"] / gain**2


def device_group(name, core):
    # The logic's outputs are held by the fixture, so its devices reach nothing.
    parts = name.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        raise ValueError(f"{name} is not a device of the macro")
    if parts[2] == "xctrl":
        return "back"
    kind = held.group(".".join(parts[:1] + parts[2:]), core)
    if kind == "bench":
        raise ValueError(f"no noise group for {name}")
    return kind


def cmfb_load(folder):
    """Refresh conductance per side from the two signs of the output split."""
    currents = {sign: measure.printed_values((Path(folder) / f"cmfb_{sign}.txt").read_text(), ["idiff"])["idiff"]
                for sign in ("1", "-1")}
    conductance = abs(currents["1"] - currents["-1"]) / (2 * CMFB_SPLIT)
    if not conductance > 0:
        raise ValueError(f"CMFB refresh conductance {conductance}")
    return conductance


# MODEL

def build(folder, header, netlist, temperature, rarm=500.0, params=""):
    """Block runs, then the model and what the CMRR needs besides."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = runs.compose(runs.ROOT / "bench/model_block.sp", header, netlist, f".param rarm={rarm} " + params
                        if params else f".param rarm={rarm}")
    values = measure.printed_values(runs.simulate(folder, "block", text), BLOCK_FIGURES)
    offset, step = block_currents(values)

    text = runs.compose(runs.ROOT / "bench/model_cmfb.sp", header, netlist,
                        f".param vcmc={values['cmc_v']:.6g} vvbn={values['vbn_v']:.6g}")
    runs.simulate(folder, "cmfb", text)
    gcmfb = cmfb_load(folder)

    phases = []
    for case in CASES.values():
        sweeps = {drive: read_sweep(folder / f"ac_{case}_{drive}.txt") for drive in DRIVES}
        phases.append(phase_terms(sweeps, rarm))
    mean = {name: sum(phase[name] for phase in phases) / len(phases)
            for name in ("gm", "ctot", "cfb", "gout", "cout", "ron_in", "tau_in", "cin", "tau_fb")}
    rb = sum(side.rb for phase in phases for side in phase["sides"]) / (2 * len(phases))
    model = Model(offset_current=offset, step=step, gcmfb=gcmfb, rb=rb, temperature=temperature + 273.15, **mean)

    noise = [ota_noise(folder, case, netlist) for case in CASES.values()]
    frequency = noise[0][0]
    if any(part[0].shape != frequency.shape or not np.allclose(part[0], frequency) for part in noise):
        raise ValueError("the phases' noise runs differ in frequency")
    front = sum(part[1] for part in noise) / len(noise)
    back = sum(part[2] for part in noise) / len(noise)

    sides = [Side(*(sum(getattr(phase["sides"][index], name) for phase in phases) / len(phases)
                    for name in ("cin", "ctot", "rb"))) for index in (0, 1)]
    # The conversion that no chopper reverses is the same in both held phases.
    conversion = sum(phase["conversion"] for phase in phases) / len(phases)
    return {"model": model, "values": values, "noise": (frequency, front, back), "sides": sides,
            "conversion": conversion}


def model_figures(built):
    model = built["model"]
    frequency, front, back = built["noise"]
    return {"model_gain_db": 20 * math.log10(abs(model.gain(post.SIGNAL_FREQUENCY))),
            "model_bandwidth_khz": model.bandwidth / 1e3,
            "model_loop_gain": model.loop_gain,
            "model_ripple_mv": model.ripple(0) * 1e3,
            "model_noise_nv": model.noise(frequency, front, back) * 1e9}


def transistor_amplitude(folder, header, netlist):
    """The amp deck on transistors: 2 mV at 1 kHz from enable."""
    text = runs.compose(runs.ROOT / "bench/amp.sp", header, netlist)
    runs.simulate(folder, "amp", text)
    return post.amplitude(folder)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    mode = argv[1] if len(argv) > 1 else "model"
    if mode not in ("model", "block", "cmrr") or len(argv) > 2:
        raise ValueError("usage: python3 -m ratchop.model_bench [model|block|cmrr]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    rarm = float(os.environ.get("SIGNOFF_RARM") or 500.0)

    built = build(folder, header, netlist, temperature, rarm)
    model = built["model"]
    figures = model_figures(built)

    if mode == "cmrr":
        positive, negative = built["sides"]
        figures = {"cmrr_db": cmrr(model, positive, negative, built["conversion"], duty_error=DUTY_ERROR),
                   "cmrr_ota_db": cmrr(model, positive, negative, built["conversion"], duty_error=0.0),
                   "conversion_ns": abs(built["conversion"]) * 1e9,
                   "cin_mismatch_ppm": (positive.cin - negative.cin) / model.cin * 1e6,
                   "rb_mismatch_ppm": (positive.rb - negative.rb) / model.rb * 1e6}
    elif mode == "model":
        measured = transistor_amplitude(folder, header, netlist)
        predicted = model.output_amplitude(SIGNAL, post.SIGNAL_FREQUENCY)
        figures["error_pct"] = abs(predicted - measured) / measured * 100
        figures["out_mv"] = measured * 1e3
        figures["model_out_mv"] = predicted * 1e3
    print_figures(figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
