import math
import os
import sys
from pathlib import Path

import numpy as np

from . import held, measure, post, runs
from .ratchop_model import Model, Ripple, Side, closed_loop_load, cmrr

CASES = {1: 0, 2: 3}  # phase: case of the block deck at code 0
DRIVES = ("ind", "inc", "vgd", "vgc", "outd")  # terminal pairs driven apart (d) or together (c)
RIPPLE_DRIVES = ("vgd", "outd")
PROBES = ("i(vop)", "i(von)", "i(vminp)", "i(vminn)", "i(vmvgp)", "i(vmvgn)", "v(inp)", "v(inn)",
          "v(xdut.ap)", "v(xdut.an)", "v(outp)", "v(outn)", "v(xdut.xcaps.bfp)", "v(xdut.xcaps.bfn)")
HIGH = 100e3  # capacitances, at the chopping frequency
LOW = 100.0   # conductances, where no capacitor path adds a real part
COMMON_MODE = 50.0
PROBE_CODE = 15
BLOCK_FIGURES = ["idiff1_zero_na", "idiff1_plus_na", "idiff2_plus_na", "idiff2_zero_na",
                 "idiff2_minus_na", "idiff1_minus_na", "icm_max_na", "tail_min_ua", "source_dvt_uv", "cmc_v", "vbn_v"]
INJECTION_FIGURES = ["injection_na_per_v"]
BIAS_RESISTORS = ("r.xdut.xvgbias.xrb.xrbp", "r.xdut.xvgbias.xrb.xrbn")  # the Rb strings inside the macro
CMFB_SPLIT = 0.05
SIGNAL = 2e-3
DUTY_ERROR = 0.01  # CLK at 50.5 % or 49.5 %, the datasheet's limits
ARMS = {"cmrr_db": 5e3, "cmrr_500_db": 500.0}  # the datasheet's largest bridge arm, and the harness's


# FILES

def read_sweep(path):
    """Complex columns of an .ac wrdata file, by vector name, and the frequencies."""
    header, data = measure.read_rows(path)
    names = header[1::2]
    if len(header) < 3 or len(header) % 2 == 0 or header[0] != "frequency" or names != header[2::2]:
        raise ValueError(f"{path}: not a complex sweep")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise ValueError(f"{path}: frequencies not increasing")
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


def negative_step(values):
    """Chopped output current per code below zero, in A, from the runs with TRIM4 set."""
    chopped = {code: (values[f"idiff2_{code}_na"] - values[f"idiff1_{code}_na"]) / 2e9 for code in ("zero", "minus")}
    step = (chopped["zero"] - chopped["minus"]) / PROBE_CODE
    if not step > 0:
        raise ValueError(f"DAC step {step * 1e9:.4g} nA: negative codes must inject into jn")
    return step


def response(sweeps, drive, point, positive, negative=None):
    """A probe, or the difference of two, at one frequency of one drive's sweep."""
    frequency, table = sweeps[drive]
    value = at(frequency, table[positive], point)
    return value - at(frequency, table[negative], point) if negative else value


def capacitance_terms(sweeps):
    """Ctot, Cout and Cfb of one held phase, per side in differential mode.

    A differential drive moves each terminal of its pair by half a volt, so a
    difference of the two sides' currents is a per-side admittance. The output
    sources take current out of the node, so its admittance is the negative.
    """
    omega = 2 * math.pi * HIGH
    return {"ctot": response(sweeps, "vgd", HIGH, "i(vmvgp)", "i(vmvgn)").imag / omega,
            "cout": -response(sweeps, "outd", HIGH, "i(vop)", "i(von)").imag / omega,
            "cfb": abs(response(sweeps, "outd", HIGH, "i(vmvgp)", "i(vmvgn)").imag) / omega}


def phase_terms(sweeps, rarm):
    """Terminal figures of one held phase, per side in differential mode."""
    omega = 2 * math.pi * HIGH
    terms = capacitance_terms(sweeps)

    # virtual grounds apart
    terms["gm"] = abs(response(sweeps, "vgd", LOW, "i(vop)", "i(von)").real)
    terms["rb"] = 1 / response(sweeps, "vgd", sweeps["vgd"][0][0], "i(vmvgp)", "i(vmvgn)").real

    # outputs apart
    terms["gout"] = -response(sweeps, "outd", LOW, "i(vop)", "i(von)").real
    ratio = 1 / response(sweeps, "outd", HIGH, "v(xdut.xcaps.bfp)", "v(xdut.xcaps.bfn)")
    terms["tau_fb"] = ratio.imag / (omega * ratio.real)

    # inputs apart
    impedance = 1 / response(sweeps, "ind", HIGH, "i(vminp)", "i(vminn)")
    terms["ron_in"] = impedance.real
    plate = -1 / (omega * impedance.imag)
    terms["tau_in"] = (rarm + terms["ron_in"]) * plate
    charge = response(sweeps, "ind", HIGH, "i(vmvgp)", "i(vmvgn)")
    terms["cin"] = abs((charge / response(sweeps, "ind", HIGH, "v(xdut.ap)", "v(xdut.an)")).imag) / omega

    # common mode
    frequency, common = sweeps["vgc"]
    terms["conversion"] = at(frequency, common["i(vop)"] - common["i(von)"], COMMON_MODE)
    terms["sides"] = [side_terms(sweeps, side) for side in "pn"]
    return terms


def side_terms(sweeps, side):
    """One side's Cin, total capacitance and Rb, with both sides driven together."""
    omega = 2 * math.pi * HIGH
    ground = f"i(vmvg{side})"
    frequency = sweeps["vgc"][0]
    charge = response(sweeps, "inc", HIGH, ground) / response(sweeps, "inc", HIGH, f"v(xdut.a{side})")
    return Side(cin=abs(charge.imag) / omega,
                ctot=response(sweeps, "vgc", HIGH, ground).imag / omega,
                rb=1 / response(sweeps, "vgc", frequency[0], ground).real)


def ota_noise(folder, case, netlist):
    """Differential OTA and core noise at the virtual grounds (V^2/Hz), ahead of and behind the choppers."""
    columns, groups = held.noise_groups(Path(folder) / f"noise_{case}.txt", netlist, device_group)
    frequency = columns["time"]
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    zero = np.zeros_like(frequency)
    return frequency, groups.get("front", zero) / gain**2, groups.get("back", zero) / gain**2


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


def plate_capacitance(path):
    """Switched feedback plate to ground per side, in F, with the feedback chopper open.

    A differential current drives the chopper side of the plates; what reaches
    the held virtual grounds through Cfb is left out.
    """
    frequency, table = read_sweep(path)
    omega = 2 * math.pi * HIGH
    # Each side takes half the drive's unit current for half of the differential voltage.
    plate = at(frequency, table["v(xdut.bp)"] - table["v(xdut.bn)"], HIGH)
    reached = at(frequency, table["i(vmvgp)"] - table["i(vmvgn)"], HIGH)
    total = (1 / plate).imag / omega
    capacitance = total - abs((reached / plate).imag) / omega
    if not capacitance > 0:
        raise ValueError(f"{path}: switched plate {capacitance:.4g} F")
    return capacitance


def bias_noise(folder):
    """Differential noise current of both Rb strings into the held virtual grounds (A^2/Hz), and its frequencies."""
    path = Path(folder) / "noise_vg.txt"
    columns = held.read_columns(path)
    totals = held.device_totals(columns)
    squares = [value**2 for name, value in totals.items() if name.startswith(BIAS_RESISTORS)]
    if len(squares) < 2:
        raise ValueError(f"{path.name}: {len(squares)} bias resistor strings found")
    current = sum(squares)
    if not np.all(current > 0):
        raise ValueError(f"{path.name}: the bias resistors make no noise")
    return columns["time"], current


def injection(folder):
    """d(I(INP) - I(INN))/dVcm of the input chopper, in A/V."""
    values = measure.printed_values((Path(folder) / "inject.txt").read_text(), INJECTION_FIGURES)
    return values["injection_na_per_v"] * 1e-9


def cmfb_load(folder):
    """Refresh conductance per side from the two signs of the output split."""
    currents = {sign: measure.printed_values((Path(folder) / f"cmfb_{sign}.txt").read_text(), ["idiff"])["idiff"]
                for sign in ("1", "-1")}
    conductance = abs(currents["1"] - currents["-1"]) / (2 * CMFB_SPLIT)
    if not conductance > 0:
        raise ValueError(f"CMFB refresh conductance {conductance}")
    return conductance


# MODEL

def build(folder, header, netlist, temperature, rarm=500.0, params="", noise=True):
    """Block runs, then the model and what the CMRR needs besides.

    params are extra parameter words for the block decks (vodc=0.2). Without
    noise the model carries no noise densities, which the trim does not need.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    extra = f".param {params}" if params else ""
    text = runs.compose(runs.ROOT / "bench/model_block.sp", header, netlist, extra)
    values = measure.printed_values(runs.simulate(folder, "block", text), BLOCK_FIGURES)
    offset, step = block_currents(values)
    step_negative = negative_step(values)
    cplate = plate_capacitance(folder / "plate.txt")

    text = runs.compose(runs.ROOT / "bench/model_cmfb.sp", header, netlist,
                        f".param vcmc={values['cmc_v']:.6g} vvbn={values['vbn_v']:.6g}")
    runs.simulate(folder, "cmfb", text)
    gcmfb = cmfb_load(folder)

    phases = []
    for case in CASES.values():
        sweeps = {drive: read_sweep(folder / f"ac_{case}_{drive}.txt") for drive in DRIVES}
        phases.append(phase_terms(sweeps, rarm))
    mean = {name: sum(phase[name] for phase in phases) / len(phases)
            for name in ("gm", "ctot", "cfb", "gout", "cout", "ron_in", "tau_in", "cin", "tau_fb", "rb")}
    model = Model(offset_current=offset, step=step, step_negative=step_negative, cplate=cplate, gcmfb=gcmfb,
                  temperature=temperature + 273.15, **mean)

    sides = [Side(*(sum(getattr(phase["sides"][index], name) for phase in phases) / len(phases)
                    for name in ("cin", "ctot", "rb"))) for index in (0, 1)]
    # The folding chopper reverses the pair's part of the conversion with the
    # phase, so what reaches the output is the mean of the two held phases.
    conversion = sum(phase["conversion"] for phase in phases) / len(phases)
    built = {"model": model, "values": values, "sides": sides, "conversion": conversion}

    if noise:
        text = runs.compose(runs.ROOT / "bench/model_noise.sp", header, netlist, extra)
        runs.simulate(folder, "noise", text)
        spectra = [ota_noise(folder, case, netlist) for case in CASES.values()]
        frequency = spectra[0][0]
        bias_frequency, bias = bias_noise(folder)
        if any(part.shape != frequency.shape or not np.allclose(part, frequency)
               for part in [spectra[1][0], bias_frequency]):
            raise ValueError("the noise runs differ in frequency")
        built["noise"] = (frequency, sum(part[1] for part in spectra) / len(spectra),
                          sum(part[2] for part in spectra) / len(spectra), bias)
    return built


def build_ripple(folder, header, netlist):
    """The ripple's part of the model alone: the DC cases and two drives in each phase.

    The CMFB's refresh load, the noise and the other drives do not reach the
    ripple, so they are left out.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = runs.compose(runs.ROOT / "bench/model_ripple.sp", header, netlist)
    values = measure.printed_values(runs.simulate(folder, "ripple", text), BLOCK_FIGURES)
    offset, step = block_currents(values)
    step_negative = negative_step(values)
    phases = [capacitance_terms({drive: read_sweep(folder / f"ac_{case}_{drive}.txt") for drive in RIPPLE_DRIVES})
              for case in CASES.values()]
    mean = {name: sum(phase[name] for phase in phases) / len(phases) for name in ("cout", "cfb", "ctot")}
    if not (mean["cfb"] > 0 and mean["ctot"] > mean["cfb"]):
        raise ValueError(f"Cfb {mean['cfb']} and Ctot {mean['ctot']} do not make a feedback factor")
    return {"ripple": Ripple(offset, step, step_negative, closed_loop_load(**mean)), "values": values}


def model_figures(built):
    model = built["model"]
    figures = {"model_gain_db": 20 * math.log10(abs(model.gain(post.SIGNAL_FREQUENCY))),
               "model_bandwidth_khz": model.bandwidth / 1e3,
               "model_loop_gain": model.loop_gain,
               "model_ripple_mv": model.ripple(0) * 1e3}
    if "noise" in built:
        figures["model_noise_nv"] = model.noise(*built["noise"]) * 1e9
    return figures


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

    # The model's gain alone and the CMRR need no noise runs.
    built = build(folder, header, netlist, temperature, rarm, noise=(mode == "model"))
    model = built["model"]

    if mode == "cmrr":
        positive, negative = built["sides"]
        runs.simulate(folder, "inject", runs.compose(runs.ROOT / "bench/model_inject.sp", header, netlist,
                                                     f".param vcmc={built['values']['cmc_v']:.6g}"))
        current = injection(folder)
        figures = {name: cmrr(model, positive, negative, built["conversion"], duty_error=DUTY_ERROR,
                              injection=current, rarm=arm) for name, arm in ARMS.items()}
        figures["cmrr_ota_db"] = cmrr(model, positive, negative, built["conversion"], duty_error=0.0)
        figures["injection_pa_per_v"] = current * 1e12
        figures["conversion_ns"] = abs(built["conversion"]) * 1e9
        figures["cin_mismatch_ppm"] = (positive.cin - negative.cin) / model.cin * 1e6
        figures["rb_mismatch_ppm"] = (positive.rb - negative.rb) / model.rb * 1e6
    else:
        figures = model_figures(built)
    if mode == "model":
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
