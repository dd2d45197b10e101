import math

import pytest

from ratchop.trim import bits_to_code, choose_code, code_to_bits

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


# PRODUCTION TRIM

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
