import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ratchop import held

ROOT = Path(__file__).parent.parent
LOOP_GRID = np.geomspace(1.0, 1e8, 161)
NOISE_GRID = np.geomspace(10.0, 1e6, 51)
WEIGHTS = [8 / (math.pi**2 * k**2) for k in (1, 3, 5, 7, 9)]

PAIR = "m.xcore.xinpair.xm1.msky130_fd_pr__pfet_01v8_lvt"
CASCODE = "m.xota.xcasnp.msky130_fd_pr__nfet_01v8"
SWITCH = "m.xcore.xchop_fold.xb1n.msky130_fd_pr__nfet_01v8"
RB = "r.xvgrb.xrbp1.rbody"

# The core as the run's cells.spice gives it: by hierarchy from the schematic,
# flat and renumbered once extracted.
CORE_PORTS = ("inp inn ap an vgp vgn tail jp jn sp sn tp tn up un ga gb gp gn outp outn bp bn "
              "q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd vss")
SCHEMATIC_CORE = f"""\
.subckt inpair vgp vgn tail jp jn vdd
xm1 jp vgp tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=1.5 nf=24
xm2 jn vgn tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=1.5 nf=24
.ends
.subckt chop_fold jp jn sp sn tp tn up un ga gb gp gn f1 f1b f2 f2b vdd vss
xb1n jp f1 sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ bottom quad
+ ad=1.16
.ends
.subckt core {CORE_PORTS}
xinpair vgp vgn tail jp jn vdd inpair
xchop_fold jp jn sp sn tp tn up un ga gb gp gn f1 f1b f2 f2b vdd vss chop_fold
.ends
"""
EXTRACTED_CORE = f"""\
.subckt core {CORE_PORTS}
X0 jp vgp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=20 l=1.5
X1 sp f1 jp vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=4 l=0.15
C0 vgp bp 0.2f
.ends
"""


def write_table(path, columns):
    names = list(columns)
    rows = [" ".join(f"{columns[name][index]: .10e}" for name in names) for index in range(len(columns[names[0]]))]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_op(folder, phase, cm_shift=0.01, fixture=0.3, margin=140.0, pair_vsd=600.0):
    high, low = (1.8, 0.0) if phase == 1 else (0.0, 1.8)
    lines = [f"cm_shift_mv = {cm_shift}", f"fixture_na = {fixture}", f"sat_margin_mv = {margin}",
             f"pair_vsd_mv = {pair_vsd}"]
    lines += [f"v({name}1) = {high}" for name in "qpf"] + [f"v({name}2) = {low}" for name in "qpf"]
    (folder / f"op{phase}.txt").write_text("\n".join(lines) + "\n")


def two_pole(gain, first, second):
    return gain / ((1 + 1j * LOOP_GRID / first) * (1 + 1j * LOOP_GRID / second))


def write_loop(folder, name, loop, frequency=LOOP_GRID):
    # the break sees a source-to-load impedance ratio that grows with frequency
    ratio = 0.004 + 1j * frequency / 3e7
    for kind, measured in (("v", loop * (1 + ratio) + ratio), ("i", loop * (1 + 1 / ratio) + 1 / ratio)):
        write_table(folder / f"{name}{kind}.txt", {"frequency": frequency, "loop_re": measured.real,
                                                   "loop_im": measured.imag})


def write_reset_op(folder, rst=1.8, q2=1.8, vgp=0.3):
    lines = [f"v(rst) = {rst}", "v(vgcm) = 0.3", f"v(vgp) = {vgp}", "v(vgn) = 0.3", "v(fx) = 0.66", "v(q1) = 1.8",
             f"v(q2) = {q2}"]
    (folder / "opreset.txt").write_text("\n".join(lines) + "\n")


LOCAL_GRID = np.geomspace(10.0, 1e9, 161)
LOCAL_NAMES = [f"{loop}{phase}" for phase in held.PHASES for loop in held.LOCAL_LOOPS] + ["buffer0"]


def local_loop(second):
    """A local loop of DC gain 300 and poles at 10 kHz and second."""
    return 300 / ((1 + 1j * LOCAL_GRID / 1e4) * (1 + 1j * LOCAL_GRID / second))


def local_margin_of(second):
    return held.measure.local_margin(LOCAL_GRID, local_loop(second))[0]


def stability_folder(folder, second_poles, local_poles=None):
    for phase in held.PHASES:
        write_op(folder, phase)
        for loop in ("dm", "cm"):
            write_loop(folder, f"{loop}{phase}", two_pole(1e4, 10.0, second_poles[f"{loop}{phase}"]))
    write_reset_op(folder)
    for name in LOCAL_NAMES:
        write_loop(folder, name, local_loop((local_poles or {}).get(name, 5e7)), frequency=LOCAL_GRID)
    return folder


ALL_FAST = {"dm1": 1e7, "cm1": 1e7, "dm2": 1e7, "cm2": 1e7}


def margin_of(second):
    crossing = held.measure.phase_margin(LOOP_GRID, two_pole(1e4, 10.0, second))[1]
    return 180 - math.degrees(math.atan(crossing / 10.0) + math.atan(crossing / second))


# STABILITY

def test_read_loop_removes_injection_error(tmp_path):
    loop = two_pole(1e4, 10.0, 1e5)
    write_loop(tmp_path, "dm1", loop)
    frequency, measured = held.read_loop(tmp_path, "dm1")
    assert frequency == pytest.approx(LOOP_GRID, rel=1e-9)
    assert np.allclose(measured, loop, rtol=1e-6, atol=1e-9)
    voltage = held.measure.read_table(tmp_path / "dm1v.txt", ["loop_re", "loop_im"])
    assert abs(voltage["loop_re"][-1] + 1j * voltage["loop_im"][-1]) > 1


def test_read_loop_grids_differ(tmp_path):
    write_loop(tmp_path, "dm1", two_pole(1e4, 10.0, 1e5))
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    write_loop(shifted, "dm1", two_pole(1e4, 10.0, 1e5), frequency=1.001 * LOOP_GRID)
    (tmp_path / "dm1i.txt").write_text((shifted / "dm1i.txt").read_text())
    with pytest.raises(ValueError):
        held.read_loop(tmp_path, "dm1")


@pytest.mark.parametrize("weak", ["dm1", "cm1", "dm2", "cm2"])
def test_stability_worst_margin(tmp_path, weak):
    poles = {name: 1e7 for name in ("dm1", "cm1", "dm2", "cm2")}
    poles[weak] = 1e5
    figures = held.stability(stability_folder(tmp_path, poles))
    assert figures["pm_deg"] == pytest.approx(margin_of(1e5), abs=0.05)
    assert figures[f"pm_{weak}_deg"] == pytest.approx(figures["pm_deg"])
    assert all(figures[f"pm_{name}_deg"] > 85 for name in poles if name != weak)
    assert figures["ugf_dm1_khz"] == pytest.approx(1e2 if weak != "dm1" else 78.6, rel=0.01)


@pytest.mark.parametrize("weak", ["cm1", "cm2"])
def test_stability_cmfb_margin(tmp_path, weak):
    figures = held.stability(stability_folder(tmp_path, {**ALL_FAST, weak: 1e5}))
    assert figures["pm_cmfb_deg"] == pytest.approx(margin_of(1e5), abs=0.05)
    assert figures["pm_cmfb_deg"] == figures["pm_deg"]


def test_stability_local_known_margin(tmp_path):
    figures = held.stability(stability_folder(tmp_path, ALL_FAST, {name: 5e6 for name in LOCAL_NAMES}))
    expected = 180 - math.degrees(math.atan(2.6506e6 / 1e4) + math.atan(2.6506e6 / 5e6))
    assert 61 < expected < 64
    for name in ("pm_boost_deg", "pm_vgcm_deg", "pm_vgcm_reset_deg"):
        assert figures[name] == pytest.approx(expected, abs=0.05)
    assert figures["ugf_boosta1_khz"] == pytest.approx(2650.6, rel=1e-3)
    assert figures["local_falls"] == 1


@pytest.mark.parametrize("weak", LOCAL_NAMES)
def test_stability_local_worst(tmp_path, weak):
    figures = held.stability(stability_folder(tmp_path, ALL_FAST, {weak: 2e6}))
    weak_margin, strong_margin = local_margin_of(2e6), local_margin_of(5e7)
    assert weak_margin < 50 < 80 < strong_margin
    assert figures[f"pm_{weak}_deg"] == pytest.approx(weak_margin, abs=1e-9)
    row = "pm_boost_deg" if weak.startswith("boost") else "pm_vgcm_reset_deg" if weak == "buffer0" else "pm_vgcm_deg"
    for name in ("pm_boost_deg", "pm_vgcm_deg", "pm_vgcm_reset_deg"):
        assert figures[name] == pytest.approx(weak_margin if name == row else strong_margin, abs=1e-9)
    # the local loops leave the figures of the amplifier's own loops alone
    assert figures["pm_deg"] == pytest.approx(margin_of(1e7), abs=0.05)


@pytest.mark.parametrize("name", ["boostb2", "buffer0"])
def test_stability_local_never_crosses(tmp_path, name):
    folder = stability_folder(tmp_path, ALL_FAST)
    write_loop(folder, name, 0.002 * local_loop(5e7), frequency=LOCAL_GRID)
    with pytest.raises(ValueError, match="never reaches 1"):
        held.stability(folder)


def test_stability_local_crosses_beyond_sweep(tmp_path):
    folder = stability_folder(tmp_path, ALL_FAST)
    write_loop(folder, "buffer1", 1e5 * local_loop(5e9), frequency=LOCAL_GRID)
    with pytest.raises(ValueError, match="end of the sweep"):
        held.stability(folder)


@pytest.mark.parametrize("change", [{"rst": 0.0}, {"q2": 0.0}, {"vgp": 0.35}])
def test_stability_not_in_reset(tmp_path, change):
    folder = stability_folder(tmp_path, ALL_FAST)
    write_reset_op(folder, **change)
    with pytest.raises(ValueError):
        held.stability(folder)


def test_stability_loop_gain(tmp_path):
    figures = held.stability(stability_folder(tmp_path, {"dm1": 1e7, "cm1": 1e7, "dm2": 1e7, "cm2": 1e7}))
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(1e4 / math.hypot(1, 100)), abs=0.01)
    assert figures["sat_margin_mv"] == 140.0


def test_stability_pair_margin(tmp_path):
    folder = stability_folder(tmp_path, {"dm1": 1e7, "cm1": 1e7, "dm2": 1e7, "cm2": 1e7})
    write_op(folder, 1, pair_vsd=200.0)
    assert held.stability(folder)["sat_margin_mv"] == pytest.approx(50.0)


@pytest.mark.parametrize("change", [
    {"cm_shift": 12.0}, {"fixture": 500.0}, {"margin": -3.0}, {"pair_vsd": 120.0},
])
def test_stability_bad_operating_point(tmp_path, change):
    folder = stability_folder(tmp_path, {"dm1": 1e7, "cm1": 1e7, "dm2": 1e7, "cm2": 1e7})
    write_op(folder, 2, **change)
    with pytest.raises(ValueError):
        held.stability(folder)


def test_stability_same_phase_twice(tmp_path):
    folder = stability_folder(tmp_path, {"dm1": 1e7, "cm1": 1e7, "dm2": 1e7, "cm2": 1e7})
    write_op(folder, 2)
    (folder / "op2.txt").write_text((folder / "op1.txt").read_text())
    with pytest.raises(ValueError):
        held.stability(folder)


@pytest.mark.parametrize("garble", ["missing", "text", "short", "no_value", "missing_local", "local_text",
                                    "local_grid", "missing_reset", "reset_text"])
def test_stability_garbled(tmp_path, garble):
    folder = stability_folder(tmp_path, {"dm1": 1e7, "cm1": 1e7, "dm2": 1e7, "cm2": 1e7})
    if garble == "missing":
        (folder / "cm2i.txt").unlink()
    elif garble == "missing_local":
        (folder / "boostb2i.txt").unlink()
    elif garble == "local_text":
        text = (folder / "buffer1v.txt").read_text()
        (folder / "buffer1v.txt").write_text(text.replace("e+", "e*", 3))
    elif garble == "local_grid":
        write_loop(folder, "shifted", local_loop(5e7), frequency=1.001 * LOCAL_GRID)
        (folder / "boosta1i.txt").write_text((folder / "shiftedi.txt").read_text())
    elif garble == "missing_reset":
        (folder / "opreset.txt").unlink()
    elif garble == "reset_text":
        text = (folder / "opreset.txt").read_text()
        (folder / "opreset.txt").write_text(text.replace("v(vgn) = 0.3", "v(vgn) = nan"))
    elif garble == "text":
        (folder / "dm1v.txt").write_text(" frequency loop_re loop_im\n1 2 x\n2 3 4\n")
    elif garble == "short":
        (folder / "dm1v.txt").write_text(" frequency loop_re loop_im\n1 2 0\n2 3 0\n")
    else:
        text = (folder / "op1.txt").read_text()
        (folder / "op1.txt").write_text(text.replace("sat_margin_mv = 140.0", "sat_margin_mv = nan"))
    with pytest.raises(ValueError):
        held.stability(folder)


# NOISE

def noise_folder(folder, front_nv=20.0, back_nv=10.0, rb_nv=5.0, transconductance=300e-6, core=SCHEMATIC_CORE,
                 pair=PAIR, switch=SWITCH):
    """Held spectra whose chopped figure is known.

    The input gain carries the Rb high-pass of a held phase, the folding-node
    gain does not, so a back device referred through the input gain reads high.
    """
    folder.mkdir(exist_ok=True)
    omega_tau = NOISE_GRID / 1.3e3
    input_gain = 100 * omega_tau / np.sqrt(1 + omega_tau**2)
    fold_gain = np.full(NOISE_GRID.size, 100 / transconductance)
    (folder / "cells.spice").write_text(core)
    devices = {
        pair: front_nv * 1e-9 * input_gain,
        CASCODE: back_nv * 1e-9 * transconductance * fold_gain * math.sqrt(0.5),
        switch: back_nv * 1e-9 * transconductance * fold_gain * math.sqrt(0.5),
        RB: rb_nv * 1e-9 * (1e5 / NOISE_GRID) * input_gain,
        "rck": np.full(NOISE_GRID.size, 3e-7),
    }
    output = np.sqrt(sum(value**2 for value in devices.values()))
    for phase in held.PHASES:
        write_op(folder, phase)
        columns = {"frequency": NOISE_GRID, "inoise_spectrum": output / input_gain}
        for name, value in devices.items():
            total, separator = (f"onoise.{name}", ".") if name.startswith("m.") else (f"onoise_{name}", "_")
            columns[total] = value
            columns[total + separator + "thermal"] = value
            columns[total + separator + "1overf"] = 0 * value
        columns["onoise_spectrum"] = output
        write_table(folder / f"noise{phase}.txt", columns)
        write_table(folder / f"fold{phase}.txt", {"frequency": NOISE_GRID, "gain": fold_gain})
    return folder


def test_noise_known_answer(tmp_path):
    figures = held.noise(noise_folder(tmp_path))
    # the odd-harmonic weights add up to 1, the tail taken at the 9th harmonic
    rb = sum(w * (5.0 / k)**2 for w, k in zip(WEIGHTS, (1, 3, 5, 7, 9))) + (1 - sum(WEIGHTS)) * (5.0 / 9)**2
    front = 20.0**2 + rb
    assert figures["front_nv"] == pytest.approx(math.sqrt(front), rel=1e-3)
    assert figures["back_nv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["noise_nv"] == pytest.approx(math.sqrt(front + 100.0), rel=1e-3)
    assert figures["rb_nv"] == pytest.approx(math.sqrt(rb), rel=1e-3)
    assert figures["gm_input_us"] == pytest.approx(300.0, rel=1e-3)
    assert figures["unchopped_nv"] > 100 * figures["noise_nv"]


def test_noise_extracted_core(tmp_path):
    schematic = held.noise(noise_folder(tmp_path / "schematic"))
    extracted = held.noise(noise_folder(tmp_path / "extracted", core=EXTRACTED_CORE,
                                        pair="m.xcore.x0.msky130_fd_pr__pfet_01v8_lvt",
                                        switch="m.xcore.x1.msky130_fd_pr__nfet_01v8"))
    for name in ("noise_nv", "front_nv", "back_nv"):
        assert extracted[name] == pytest.approx(schematic[name], rel=1e-9)


def test_channel_nets():
    core = held.channel_nets(held.read_subcircuits_text(SCHEMATIC_CORE))
    assert core == {"xinpair.xm1": {"jp", "tail"}, "xinpair.xm2": {"jn", "tail"}, "xchop_fold.xb1n": {"jp", "sp"}}
    assert held.group(SWITCH, core) == "back"
    assert held.group(PAIR, core) == "front"
    with pytest.raises(ValueError):
        held.group("m.xcore.xinpair.xm3.msky130_fd_pr__pfet_01v8_lvt", core)


def test_noise_scales_with_back(tmp_path):
    low = held.noise(noise_folder(tmp_path / "low", back_nv=10.0))
    high = held.noise(noise_folder(tmp_path / "high", back_nv=30.0))
    assert high["back_nv"] == pytest.approx(3 * low["back_nv"], rel=1e-3)
    assert high["front_nv"] == pytest.approx(low["front_nv"], rel=1e-6)


@pytest.mark.parametrize("garble", ["missing_fold", "sum", "unknown_block", "grid", "no_rb", "text", "no_cells",
                                    "no_core", "ports"])
def test_noise_garbled(tmp_path, garble):
    folder = noise_folder(tmp_path)
    path = folder / "noise2.txt"
    text = path.read_text()
    if garble == "missing_fold":
        (folder / "fold1.txt").unlink()
    elif garble == "sum":
        columns = held.read_columns(path)
        columns["onoise_spectrum"] = 1.1 * columns["onoise_spectrum"]
        write_table(path, {"frequency": columns.pop("time"), **columns})
    elif garble == "unknown_block":
        path.write_text(text.replace("onoise.m.xota.xcasnp.", "onoise.m.xspare.xcasnp."))
    elif garble == "grid":
        write_table(folder / "fold2.txt", {"frequency": 1.01 * NOISE_GRID, "gain": np.full(NOISE_GRID.size, 1e5)})
    elif garble == "no_rb":
        noise_folder(folder, rb_nv=0.0)
    elif garble == "no_cells":
        (folder / "cells.spice").unlink()
    elif garble == "no_core":
        (folder / "cells.spice").write_text(SCHEMATIC_CORE.replace(".subckt core", ".subckt spare"))
    elif garble == "ports":
        (folder / "cells.spice").write_text(SCHEMATIC_CORE.replace("tail jp jn vdd inpair", "tail jp jn inpair"))
    else:
        path.write_text(text.replace("e-", "e_", 1))
    with pytest.raises(ValueError):
        held.noise(folder)


# COMMAND

def run_post(folder, bench):
    return subprocess.run([sys.executable, "-m", "ratchop.held", bench], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_post_prints_figures(tmp_path):
    stability_folder(tmp_path, {"dm1": 1e7, "cm1": 1e7, "dm2": 1e7, "cm2": 1e5})
    result = run_post(tmp_path, "stability")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["pm_deg"]) == pytest.approx(margin_of(1e5), abs=0.05)


@pytest.mark.parametrize("bench", ["stability", "noise", "nonsense"])
def test_post_fails_on_empty_folder(tmp_path, bench):
    result = run_post(tmp_path, bench)
    assert result.returncode != 0
    assert "=" not in result.stdout
