import math

import pytest

from ratchop.trim import bits_to_code, choose_code, code_to_bits, ripple_model, trim_on_model

STEP = 50e-9
AMPLIFIER = dict(step=STEP, gm=500e-6, f_cl=40e3, beta=1 / 122, f_ch=100e3)


# CODE AND BITS

def test_bits():
    assert code_to_bits(5) == (1, 0, 1, 0, 0)
    assert code_to_bits(-5) == (1, 0, 1, 0, 1)
    assert code_to_bits(-12) == (0, 0, 1, 1, 1)
    assert code_to_bits(0) == (0, 0, 0, 0, 0)
    assert bits_to_code((1, 1, 0, 0, 1)) == -3
    assert bits_to_code((1, 1, 0, 0, 0)) == 3
    assert bits_to_code((0, 0, 0, 0, 1)) == 0


def test_bits_round_trip():
    for code in range(-15, 16):
        assert bits_to_code(code_to_bits(code)) == code


@pytest.mark.parametrize("code", [16, -16, 2.0, None])
def test_bad_code(code):
    with pytest.raises(ValueError):
        code_to_bits(code)


@pytest.mark.parametrize("bits", [(2, 0, 0, 0, 0), (1, 0, 0, 0), (1, 0, 0, 0, 0, 0), (1.0, 0, 0, 0, 0)])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        bits_to_code(bits)


# RIPPLE MODEL

def test_ripple_by_hand():
    # 3.4 LSB offset: -3 leaves +40 uV, -4 leaves -60 uV, +3 leaves 640 uV; 153.3 V/V to the output
    assert ripple_model(-3, 3.4 * STEP, **AMPLIFIER) == pytest.approx(6.1324e-3, rel=1e-4)
    assert ripple_model(-4, 3.4 * STEP, **AMPLIFIER) == pytest.approx(9.1986e-3, rel=1e-4)
    assert ripple_model(3, 3.4 * STEP, **AMPLIFIER) == pytest.approx(98.118e-3, rel=1e-4)


def test_ripple_bad_input():
    with pytest.raises(ValueError):
        ripple_model(16, 0.0, **AMPLIFIER)
    with pytest.raises(ValueError):
        ripple_model(0, float("nan"), **AMPLIFIER)
    with pytest.raises(ValueError):
        ripple_model(0, 0.0, **{**AMPLIFIER, "gm": 0.0})


# PRODUCTION TRIM

@pytest.mark.parametrize("offset, code, sign_bit", [(3.4, -3, 1), (-3.6, 4, 0), (20.0, -15, 1), (-20.0, 15, 0)])
def test_trim_on_model(offset, code, sign_bit):
    chosen, ripple = trim_on_model(offset * STEP, **AMPLIFIER)
    assert chosen == code
    assert code_to_bits(chosen)[4] == sign_bit
    assert ripple == pytest.approx(ripple_model(code, offset * STEP, **AMPLIFIER))


def test_choose_code_tries_every_code():
    tried = []
    choose_code(lambda code: tried.append(code) or 1.0)
    assert sorted(tried) == list(range(-15, 16))


@pytest.mark.parametrize("ripples, code", [({-4: 1.0, 3: 1.0}, 3), ({4: 1.0, -3: 1.0}, -3),
                                           ({-7: 0.5, 7: 0.6}, -7), ({-7: 0.6, 7: 0.5}, 7)])
def test_choose_code_ties_and_order(ripples, code):
    assert choose_code(lambda c: ripples.get(c, 2.0)) == (code, min(ripples.values()))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1.0])
def test_choose_code_bad_ripple(bad):
    with pytest.raises(ValueError):
        choose_code(lambda code: bad if code == 9 else 1.0)
