from pathlib import Path

import pytest

from ratchop import model_bench, runs
from ratchop.measure import printed_values as parse_figures
from ratchop.model_bench import block_currents
from ratchop.runs import compose, has_mismatch, kit_section, spice_options, statements, trim_header
from ratchop.trim_bench import check_same_draw, model_fraction, window

# The printed figures of a recorded block run (test_model_bench), and a measure line.
BLOCK_LOG = (Path(__file__).parent / "cases" / "model_block" / "block.log").read_text() + \
    "supply              =  1.800000e+00 from=  1.000000e-04 to=  2.000000e-04\n"


def block(offset_na, step_na, unchopped_na=-16.0, **extra):
    """Held-phase currents of an OTA with a known chopped offset and DAC step."""
    values = {"icm_max_na": 3.0, "tail_min_ua": 65.0, "source_dvt_uv": 0.0, "cmc_v": 0.72, "vbn_v": 0.74}
    for code, name in ((0, "zero"), (model_bench.PROBE_CODE, "plus")):
        chopped = offset_na + code * step_na
        values[f"idiff1_{name}_na"] = unchopped_na - chopped
        values[f"idiff2_{name}_na"] = unchopped_na + chopped
    values.update(extra)
    return values


# PRINTED FIGURES

def test_parse_figures():
    values = parse_figures(BLOCK_LOG, model_bench.BLOCK_FIGURES + ["supply"])
    assert values["idiff1_zero_na"] == pytest.approx(106.36396157)
    assert values["idiff2_plus_na"] == pytest.approx(1220.0193677)
    assert values["supply"] == pytest.approx(1.8)


def test_parse_figures_last_print_counts():
    assert parse_figures("code = 3\ncode = -4\n", ["code"]) == {"code": -4.0}


@pytest.mark.parametrize("text", ["", "idiff1_zero_na = \n", "idiff1_zero_na = abc\n",
                                  "idiff1_zero_na = nan\n", "idiff1_zero_na = inf\n", "idiff1_zero = 1.0\n"])
def test_parse_figures_garbled(text):
    with pytest.raises(ValueError):
        parse_figures(text, ["idiff1_zero_na"])


# OFFSET CURRENT AND STEP

def test_block_currents_from_log():
    offset, step = block_currents(parse_figures(BLOCK_LOG, model_bench.BLOCK_FIGURES))
    assert offset == pytest.approx(-106.5891e-9, rel=1e-5)
    assert step == pytest.approx(88.4556e-9, rel=1e-5)


@pytest.mark.parametrize("offset_na, code", [(180.0, -4), (-180.0, 4), (120.0, -2), (-760.0, 15)])
def test_block_currents_known_answer(offset_na, code):
    offset, step = block_currents(block(offset_na, 50.0))
    assert offset == pytest.approx(offset_na * 1e-9, rel=1e-9)
    assert step == pytest.approx(50e-9, rel=1e-9)
    assert round(-offset / step) == code


def test_block_currents_phases_swapped():
    values = block(180.0, 50.0)
    swapped = {**values}
    for name in ("zero", "plus"):
        swapped[f"idiff1_{name}_na"], swapped[f"idiff2_{name}_na"] = values[f"idiff2_{name}_na"], values[f"idiff1_{name}_na"]
    with pytest.raises(ValueError):
        block_currents(swapped)


@pytest.mark.parametrize("extra", [{"tail_min_ua": 0.01}, {"icm_max_na": 2500.0}, {"icm_max_na": -2500.0}])
def test_block_currents_bad_bias(extra):
    with pytest.raises(ValueError):
        block_currents(block(180.0, 50.0, **extra))


def test_block_currents_dead_dac():
    with pytest.raises(ValueError):
        block_currents(block(180.0, 0.0))


# DECKS

def test_window():
    start, stop = window()
    assert start == pytest.approx(102.5e-6)
    assert stop == pytest.approx(202.5e-6)


def test_kit_section():
    lines = kit_section("tt_mm")
    assert ".param MC_MM_SWITCH=1" in lines
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes and all(path.startswith("/") for path in includes)
    assert any(path.endswith("continuous/parameters_fet_tt.spice") for path in includes)
    with pytest.raises(ValueError):
        kit_section("no_such_section")


def test_has_mismatch():
    assert has_mismatch(".param MC_MM_SWITCH=1\n.option seed=3\n")
    assert not has_mismatch("* nominal\n.param MC_MM_SWITCH=0\n")


def test_compose():
    text = compose(runs.ROOT / "bench/trim_confirm.sp", "* HEADER", "/tmp/cells.spice", ".param code4=1")
    lines = text.split("\n")
    assert lines[0].startswith("* ratchop")
    assert lines[1] == '.include "/tmp/cells.spice"'
    assert not any(line.lstrip().lower().startswith((".lib", ".include")) for line in lines[2:])
    assert ".subckt ratchop VDD VSS INP INN OUTP OUTN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4" in lines
    assert any(line.startswith("xdut ") for line in lines)
    # the corner and the code come after the fixture's defaults
    assert lines.index("* HEADER") == lines.index(".control") - 1
    assert lines.index(".param code4=1") < lines.index("* HEADER")


def test_spice_options_drop_the_seed():
    header = "* tt sample 3\n.option seed=3 method=gear rshunt=1e11\n.temp 27\n"
    assert spice_options(header) == ["method=gear", "rshunt=1e11"]
    assert spice_options("* nothing\n") == []


def signoff_header(corner, seed, section, temperature, vdd):
    """A header shaped as signoff writes it: the kit section flattened, then the run's lines."""
    lines = [f"* {corner} sample {seed}"]
    lines += [line for line in kit_section(section) if line.strip() and not line.startswith("*")]
    lines += [f".option seed={seed} method=gear rshunt=1e11", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def test_statements_find_the_trim_condition():
    condition = trim_header(3, True, ["method=gear", "rshunt=1e11"])
    assert statements(signoff_header("tt_27C_1v80", 3, "tt_mm", 27, 1.8)) == statements(condition)
    assert statements(signoff_header("tt_27C_1v80", 4, "tt_mm", 27, 1.8)) != statements(condition)
    assert statements(signoff_header("ss_n40C_1v62", 3, "ss_mm", -40, 1.62)) != statements(condition)
    assert statements(signoff_header("tt_85C_1v80", 3, "tt_mm", 85, 1.8)) != statements(condition)
    assert statements(signoff_header("tt_27C_1v62", 3, "tt_mm", 27, 1.62)) != statements(condition)


def test_statements_ignore_comments_and_spacing():
    assert statements("* a\n\n.temp  27\n  .param vdd=1.8 \n") == [".temp 27", ".param vdd=1.8"]
    assert statements("") == []


# RIPPLE AGAINST THE MODEL AT THE CORNER

@pytest.mark.parametrize("ripple, model, expected", [
    (13e-3, 10e-3, 3e-3 / 5e-3),     # 3 mV apart, allowance 3 mV + 2 mV
    (7e-3, 10e-3, 3e-3 / 5e-3),      # the same gap below the model
    (29.6e-3, 10.4e-3, 19.2e-3 / 5.08e-3),
    (4e-3, 0.0, 4e-3 / 3e-3),        # the floor alone
    (20e-3, 20e-3, 0.0),
])
def test_model_fraction_known_answer(ripple, model, expected):
    assert model_fraction(ripple, model) == pytest.approx(expected, rel=1e-9)


def test_model_fraction_is_not_symmetric_in_its_arguments():
    # the allowance follows the model's figure, not the transistors'
    assert model_fraction(20e-3, 5e-3) == pytest.approx(15e-3 / 4e-3)
    assert model_fraction(5e-3, 20e-3) == pytest.approx(15e-3 / 7e-3)


@pytest.mark.parametrize("ripple, model", [(float("nan"), 1e-3), (1e-3, float("inf")), (-1e-3, 1e-3), (1e-3, -1e-3)])
def test_model_fraction_refuses_bad_values(ripple, model):
    with pytest.raises(ValueError):
        model_fraction(ripple, model)


def test_check_same_draw():
    check_same_draw({"source_dvt_uv": 834.9218}, {"source_dvt_uv": 834.9219}, "here")
    with pytest.raises(RuntimeError):
        check_same_draw({"source_dvt_uv": 834.92}, {"source_dvt_uv": -834.92}, "here")
    with pytest.raises(KeyError):
        check_same_draw({"source_dvt_uv": 834.92}, {}, "here")
