import math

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
    with pytest.raises(ValueError):
        model_bench.device_group("m.xota.xtail.msky130_fd_pr__pfet_01v8", core)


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
    assert ripple.offset_current == pytest.approx(417.1379e-9, rel=1e-5)
    assert ripple.step == pytest.approx(54.8074e-9, rel=1e-5)
    assert ripple.load_capacitance == pytest.approx(cout - cfb * cfb / ctot, rel=1e-9)
    assert ripple.ripple(-8) == pytest.approx(abs(417.1379e-9 - 8 * 54.8074e-9) / (2e5 * (cout - cfb * cfb / ctot)),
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
