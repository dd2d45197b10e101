import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ratchop import model_bench
from ratchop.model_bench import at, cmfb_load, phase_terms, read_sweep
from test_trim_bench import BLOCK_LOG

FREQUENCY = np.array([10.0, 50.0, 100.0, 1e3, 1e4, 1e5])
CIRCUIT = dict(gm=450e-6, ctot=12.4e-12, cfb=102e-15, gout=2e-9, cout=23e-12, ron=1.2e3, plate=10.3e-12,
               cin=10.2e-12, tau_fb=60e-9, rb=12.5e6, conversion=3e-9)


def sweeps(circuit=CIRCUIT, cross=False):
    """Terminal responses of a symmetric linear half-circuit, as the block deck writes them.

    A differential drive moves each terminal of its pair by half a volt. With
    cross set, the feedback and input choppers connect each side to the other
    one, as in the other phase.
    """
    c = circuit
    s = 2j * math.pi * FREQUENCY
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    sign = -1 if cross else 1

    def table(**probes):
        return FREQUENCY, {name: probes.get(name, zero) for name in model_bench.PROBES}

    ground = 1 / c["rb"] + s * c["ctot"]
    divider = 1 / (1 + s * c["tau_fb"])
    plate = 1 / (c["ron"] + 1 / (s * c["plate"]))
    node = plate / (s * c["plate"])
    return {
        "vgd": table(**{"i(vop)": c["gm"] / 2 + zero, "i(von)": -c["gm"] / 2 + zero,
                        "i(vmvgp)": ground / 2, "i(vmvgn)": -ground / 2}),
        "vgc": table(**{"i(vop)": c["conversion"] / 2 + zero, "i(von)": -c["conversion"] / 2 + zero,
                        "i(vmvgp)": ground, "i(vmvgn)": ground}),
        "outd": table(**{"i(vop)": -(c["gout"] + s * c["cout"]) / 2, "i(von)": (c["gout"] + s * c["cout"]) / 2,
                         "i(vmvgp)": -sign * s * c["cfb"] / 2, "i(vmvgn)": sign * s * c["cfb"] / 2,
                         "v(outp)": 0.5 + zero, "v(outn)": -0.5 + zero,
                         "v(xdut.xcaps.bfp)": sign * divider / 2, "v(xdut.xcaps.bfn)": -sign * divider / 2}),
        "ind": table(**{"i(vminp)": plate / 2, "i(vminn)": -plate / 2,
                        "v(inp)": 0.5 + zero, "v(inn)": -0.5 + zero,
                        "v(xdut.ap)": sign * node / 2, "v(xdut.an)": -sign * node / 2,
                        "i(vmvgp)": -sign * s * c["cin"] * node / 2, "i(vmvgn)": sign * s * c["cin"] * node / 2}),
        "inc": table(**{"i(vminp)": plate, "i(vminn)": plate, "v(inp)": 1 + zero, "v(inn)": 1 + zero,
                        "v(xdut.ap)": node, "v(xdut.an)": node,
                        "i(vmvgp)": -s * c["cin"] * node, "i(vmvgn)": -s * c["cin"] * node}),
    }


@pytest.mark.parametrize("cross", [False, True])
def test_phase_terms_known_answer(cross):
    terms = phase_terms(sweeps(cross=cross), rarm=500.0)
    assert terms["gm"] == pytest.approx(450e-6, rel=1e-9)
    assert terms["ctot"] == pytest.approx(12.4e-12, rel=1e-9)
    assert terms["cfb"] == pytest.approx(102e-15, rel=1e-9)
    assert terms["gout"] == pytest.approx(2e-9, rel=1e-6)
    assert terms["cout"] == pytest.approx(23e-12, rel=1e-9)
    assert terms["ron_in"] == pytest.approx(1.2e3, rel=1e-6)
    assert terms["tau_in"] == pytest.approx((500 + 1.2e3) * 10.3e-12, rel=1e-6)
    assert terms["cin"] == pytest.approx(10.2e-12, rel=1e-6)
    assert terms["tau_fb"] == pytest.approx(60e-9, rel=1e-6)
    assert terms["conversion"] == pytest.approx(3e-9)
    assert terms["rb"] == pytest.approx(12.5e6, rel=1e-6)
    for side in terms["sides"]:
        assert side.cin == pytest.approx(10.2e-12, rel=1e-6)
        assert side.ctot == pytest.approx(12.4e-12, rel=1e-9)
        assert side.rb == pytest.approx(12.5e6, rel=1e-6)


def test_phase_terms_missing_drive():
    result = sweeps()
    del result["outd"]
    with pytest.raises(KeyError):
        phase_terms(result, rarm=500.0)


def test_at_interpolates_and_refuses_outside():
    values = np.array([1 + 1j, 3 + 3j])
    frequency = np.array([10.0, 1000.0])
    assert at(frequency, values, 100.0) == pytest.approx(2 + 2j)
    with pytest.raises(ValueError):
        at(frequency, values, 2000.0)


# FILES

SWEEP = """\
 frequency       i(vop)          i(vop)          v(outp)         v(outp)
 1.00000000e+01  2.0e-04        -1.0e-10         1.0e+00         0.0e+00
 1.00000000e+05  2.0e-04        -1.0e-06         1.0e+00         0.0e+00
"""


def test_read_sweep(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(SWEEP)
    frequency, columns = read_sweep(path)
    assert list(frequency) == [10.0, 1e5]
    assert columns["i(vop)"][1] == pytest.approx(2e-4 - 1e-6j)
    assert columns["v(outp)"][0] == 1


@pytest.mark.parametrize("text", ["", SWEEP.replace("v(outp)         v(outp)", "v(outp)         v(outn)"),
                                  SWEEP.replace("0.0e+00\n", "abc\n", 1), SWEEP.split("\n", 2)[0] + "\n",
                                  SWEEP.replace("1.00000000e+05", "1.00000000e+00"),
                                  SWEEP.replace("1.0e+00         0.0e+00\n", "1.0e+00\n", 1)])
def test_read_sweep_garbled(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep(path)


def test_read_sweep_missing(tmp_path):
    with pytest.raises(ValueError):
        read_sweep(tmp_path / "none.txt")


def test_cmfb_load(tmp_path):
    (tmp_path / "cmfb_1.txt").write_text("idiff = 1.0e-09\n")
    (tmp_path / "cmfb_-1.txt").write_text("idiff = -1.0e-09\n")
    assert cmfb_load(tmp_path) == pytest.approx(2e-9 / 0.1)


def test_cmfb_load_missing_or_garbled(tmp_path):
    (tmp_path / "cmfb_1.txt").write_text("idiff = 1.0e-09\n")
    with pytest.raises(OSError):
        cmfb_load(tmp_path)
    (tmp_path / "cmfb_-1.txt").write_text("idiff = nan\n")
    with pytest.raises(ValueError):
        cmfb_load(tmp_path)
    (tmp_path / "cmfb_-1.txt").write_text("idiff = 1.0e-09\n")
    with pytest.raises(ValueError):
        cmfb_load(tmp_path)


def test_device_group():
    core = {"x3": {"tp", "jp"}, "x4": {"jp", "tail"}}
    assert model_bench.device_group("m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8", core) == "front"
    assert model_bench.device_group("m.xdut.xota.xcasnp.msky130_fd_pr__nfet_01v8", core) == "back"
    assert model_bench.device_group("m.xdut.xcore.x3.msky130_fd_pr__pfet_01v8_lvt", core) == "back"
    assert model_bench.device_group("m.xdut.xcore.x4.msky130_fd_pr__pfet_01v8_lvt", core) == "front"
    assert model_bench.device_group("m.xdut.xctrl.x1.msky130_fd_pr__nfet_01v8", core) == "back"
    assert model_bench.device_group("m.xdut.xvgbias.xbuf.xnfol0.msky130_fd_pr__nfet_01v8", core) == "front"
    assert model_bench.device_group("r.xdut.xvgbias.xrb.xrbp1", core) == "front"
    with pytest.raises(ValueError):
        model_bench.device_group("m.xota.xtail.msky130_fd_pr__pfet_01v8", core)


# TRIM SIGN BIT

def test_negative_step_known_answer():
    # chopped currents of -100 nA at code 0 and -1600 nA at code -15 give 100 nA a code
    values = {"idiff1_zero_na": 90.0, "idiff2_zero_na": -110.0, "idiff1_minus_na": 1590.0, "idiff2_minus_na": -1610.0}
    assert model_bench.negative_step(values) == pytest.approx(100e-9, rel=1e-9)
    swapped = {**values, "idiff1_minus_na": -1610.0, "idiff2_minus_na": 1590.0}
    with pytest.raises(ValueError):
        model_bench.negative_step(swapped)


# SWITCHED PLATE

def write_plate(path, total, feedback):
    s = 2j * math.pi * FREQUENCY
    bp = 0.5 / (s * total)
    reached = s * feedback * bp
    columns = {"v(xdut.bp)": bp, "v(xdut.bn)": -bp, "i(vmvgp)": -reached, "i(vmvgn)": reached}
    rows = [" ".join([f"{FREQUENCY[index]: .10e}"] + [f"{part: .10e}" for value in columns.values()
                                                     for part in (value[index].real, value[index].imag)])
            for index in range(FREQUENCY.size)]
    header = " frequency " + " ".join(f"{name} {name}" for name in columns)
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_plate_capacitance_known_answer(tmp_path):
    write_plate(tmp_path / "plate.txt", 125e-15, 100e-15)
    assert model_bench.plate_capacitance(tmp_path / "plate.txt") == pytest.approx(25e-15, rel=1e-6)
    write_plate(tmp_path / "plate.txt", 151e-15, 101e-15)
    assert model_bench.plate_capacitance(tmp_path / "plate.txt") == pytest.approx(50e-15, rel=1e-6)


def test_plate_capacitance_refuses_less_than_cfb(tmp_path):
    write_plate(tmp_path / "plate.txt", 90e-15, 100e-15)
    with pytest.raises(ValueError):
        model_bench.plate_capacitance(tmp_path / "plate.txt")


def test_plate_capacitance_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        model_bench.plate_capacitance(tmp_path / "plate.txt")
    write_plate(tmp_path / "plate.txt", 125e-15, 100e-15)
    text = (tmp_path / "plate.txt").read_text()
    (tmp_path / "plate.txt").write_text(text.replace("v(xdut.bn) v(xdut.bn)", "v(xdut.bx) v(xdut.bx)"))
    with pytest.raises(KeyError):
        model_bench.plate_capacitance(tmp_path / "plate.txt")


# BIAS RESISTOR NOISE

def write_noise(path, devices):
    grid = np.geomspace(10, 1e6, 51)
    columns = {"frequency": grid}
    for name, value in devices.items():
        columns[f"onoise_{name}"] = np.full(grid.size, value)
        columns[f"onoise_{name}_thermal"] = np.full(grid.size, value)
    columns["onoise_spectrum"] = np.full(grid.size, math.sqrt(sum(value**2 for value in devices.values())))
    names = list(columns)
    rows = [" ".join(f"{columns[name][index]: .10e}" for name in names) for index in range(grid.size)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return grid


def test_bias_noise_takes_both_strings_alone(tmp_path):
    strings = [name + "1" for name in model_bench.BIAS_RESISTORS]
    grid = write_noise(tmp_path / "noise_vg.txt", {strings[0]: 3e-14, strings[1]: 4e-14, "r.xdut.xcmfb.xrtop": 1e-12})
    frequency, current = model_bench.bias_noise(tmp_path)
    assert frequency == pytest.approx(grid)
    assert current == pytest.approx(np.full(grid.size, 25e-28), rel=1e-6)


def test_bias_noise_needs_both_strings(tmp_path):
    strings = [name + "1" for name in model_bench.BIAS_RESISTORS]
    write_noise(tmp_path / "noise_vg.txt", {strings[0]: 3e-14, "r.xdut.xcmfb.xrtop": 1e-12})
    with pytest.raises(ValueError):
        model_bench.bias_noise(tmp_path)
    with pytest.raises(ValueError):
        model_bench.bias_noise(tmp_path / "none")


# INPUT CHOPPER INJECTION

def test_injection(tmp_path):
    (tmp_path / "inject.txt").write_text("injection_na_per_v = -2.5e-01\nip_low = 1e-10\n")
    assert model_bench.injection(tmp_path) == pytest.approx(-2.5e-10)
    (tmp_path / "inject.txt").write_text("injection_na_per_v = nan\n")
    with pytest.raises(ValueError):
        model_bench.injection(tmp_path)
    (tmp_path / "inject.txt").write_text("ip_low = 1e-10\n")
    with pytest.raises(ValueError):
        model_bench.injection(tmp_path)
    with pytest.raises(OSError):
        model_bench.injection(tmp_path / "none")


# BUILD FROM A RECORDED BLOCK RUN
# tests/cases/model_block holds the files of one block run of the model
# (tt_27C_1v80, mismatch sample 1, core extracted), cut to the rows that the
# build reads and the figures that the block deck prints.

RECORDED = Path(__file__).parent / "cases" / "model_block"


def recorded_run(folder, name, text):
    for path in RECORDED.glob("*.txt"):
        shutil.copy(path, Path(folder) / path.name)
    return (RECORDED / "block.log").read_text() if name == "block" else ""


def test_build_from_recorded_block_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench.runs, "simulate", recorded_run)
    built = model_bench.build(tmp_path, "* header", "/tmp/cells.spice", 27.0, noise=False)
    model = built["model"]

    # The conversion that the folding chopper reverses changes sign with the
    # phase, and only what is left in both phases reaches the output.
    phases = [model_bench.phase_terms({drive: read_sweep(RECORDED / f"ac_{case}_{drive}.txt")
                                       for drive in model_bench.DRIVES}, 500.0)["conversion"]
              for case in model_bench.CASES.values()]
    assert phases[0].real * phases[1].real < 0
    assert built["conversion"] == pytest.approx((phases[0] + phases[1]) / 2, rel=1e-9)
    assert abs(built["conversion"]) < 0.01 * min(abs(value) for value in phases)

    # printed currents: chopped -106.589 nA at code 0, 1220.244 nA at +15, -1437.231 nA at -15
    assert model.offset_current == pytest.approx(-106.5892778e-9, rel=1e-6)
    assert model.step == pytest.approx((1220.2443494 + 106.5892778) / 15 * 1e-9, rel=1e-6)
    assert model.step_negative == pytest.approx((1437.2307609 - 106.5892778) / 15 * 1e-9, rel=1e-6)
    assert model.step_negative != pytest.approx(model.step, rel=1e-3)
    assert 10e-15 < model.cplate < 50e-15
    assert model.cfb == pytest.approx(102.5e-15, rel=1e-3)


# RIPPLE PART ALONE

def write_sweep(path, drive_table, names):
    frequency, table = drive_table
    columns = [frequency]
    for name in names:
        columns += [table[name].real, table[name].imag]
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)) + "\n")


def test_capacitance_terms_known_answer():
    drives = {drive: table for drive, table in sweeps().items() if drive in model_bench.RIPPLE_DRIVES}
    terms = model_bench.capacitance_terms(drives)
    assert terms == pytest.approx({"ctot": 12.4e-12, "cout": 23e-12, "cfb": 102e-15}, rel=1e-9)
    del drives["outd"]
    with pytest.raises(KeyError):
        model_bench.capacitance_terms(drives)


def fake_ripple_runs(monkeypatch, log, circuits):
    """runs.simulate stand-in: the block log, and each phase's sweeps from its circuit."""
    def simulate(folder, name, text):
        assert name == "ripple" and text.startswith("* ratchop ripple parameters")
        for case, circuit in zip(model_bench.CASES.values(), circuits):
            for drive in model_bench.RIPPLE_DRIVES:
                write_sweep(folder / f"ac_{case}_{drive}.txt", sweeps(circuit)[drive],
                            ["i(vop)", "i(von)", "i(vmvgp)", "i(vmvgn)"])
        return log
    monkeypatch.setattr(model_bench.runs, "simulate", simulate)


def test_build_ripple_known_answer(monkeypatch, tmp_path):
    other = {**CIRCUIT, "cout": 25e-12, "cfb": 98e-15}
    fake_ripple_runs(monkeypatch, BLOCK_LOG, [CIRCUIT, other])
    ripple = model_bench.build_ripple(tmp_path, "* header", "/tmp/cells.spice")["ripple"]
    cout, cfb, ctot = 24e-12, 100e-15, 12.4e-12
    # the recorded log: chopped -106.589 nA at code 0, steps of 88.456 nA above zero and 88.709 nA below it
    assert ripple.offset_current == pytest.approx(-106.5893e-9, rel=1e-5)
    assert ripple.step == pytest.approx(88.4556e-9, rel=1e-5)
    assert ripple.step_negative == pytest.approx(88.7094e-9, rel=1e-5)
    assert ripple.load_capacitance == pytest.approx(cout - cfb * cfb / ctot, rel=1e-9)
    assert ripple.ripple(1) == pytest.approx(abs(-106.5893e-9 + 88.4556e-9) / (2e5 * (cout - cfb * cfb / ctot)),
                                             rel=1e-4)


def test_build_ripple_missing_or_garbled(monkeypatch, tmp_path):
    fake_ripple_runs(monkeypatch, BLOCK_LOG.replace("idiff2_zero_na", "idiff2_zero"), [CIRCUIT, CIRCUIT])
    with pytest.raises(ValueError):
        model_bench.build_ripple(tmp_path / "a", "* header", "/tmp/cells.spice")
    fake_ripple_runs(monkeypatch, BLOCK_LOG, [CIRCUIT, {**CIRCUIT, "cfb": -102e-15, "cout": -23e-12}])
    with pytest.raises(ValueError):
        model_bench.build_ripple(tmp_path / "b", "* header", "/tmp/cells.spice")
    monkeypatch.setattr(model_bench.runs, "simulate", lambda folder, name, text: BLOCK_LOG)
    with pytest.raises(ValueError):
        model_bench.build_ripple(tmp_path / "c", "* header", "/tmp/cells.spice")
