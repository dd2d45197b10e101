import math

import numpy as np
import pytest

from ratchop import trim
from ratchop.ratchop_model import BOLTZMANN, Model, Ripple, Side, cmrr, virtual_ground_response

AMPLIFIER = dict(cin=10e-12, cfb=100e-15, ctot=12.2e-12, cout=23e-12, gm=400e-6, gout=5e-9, gcmfb=20e-9,
                 tau_in=20e-9, tau_fb=20e-9, offset_current=0.0, step=100e-9, step_negative=100e-9, cplate=25e-15, ron_in=1e3, rb=12.5e6,
                 temperature=300.0)


def amplifier(**changes):
    return Model(**{**AMPLIFIER, **changes})


# GAIN

def test_ideal_ota_gives_the_capacitor_ratio():
    model = amplifier(gm=1e3, gout=1e-15, gcmfb=1e-15, cfb=1e-15, ctot=10.2e-12)
    assert model.midband_gain == pytest.approx(10e-12 / 1e-15, rel=1e-5)


def test_loop_gain_by_hand():
    model = amplifier()
    beta = 100e-15 / 12.2e-12
    load = 5e-9 + 4 * 100e3 * (100e-15 + 25e-15) + 20e-9
    assert model.beta == pytest.approx(beta)
    assert model.loop_gain == pytest.approx(400e-6 * beta / load)
    assert model.midband_gain == pytest.approx(100 / (1 + load / (400e-6 * beta)))


def test_gain_error_halves_with_twice_the_gm():
    error = [1 - amplifier(gm=gm).midband_gain / 100 for gm in (400e-6, 800e-6)]
    assert error[0] / error[1] == pytest.approx(2, rel=0.02)


def test_delay_error_sign():
    # An input plate slower than the feedback plate loses gain, a faster one adds it.
    slow = amplifier(tau_in=60e-9, tau_fb=20e-9)
    fast = amplifier(tau_in=20e-9, tau_fb=60e-9)
    assert slow.delay_error == pytest.approx(4 * 100e3 * 40e-9)
    assert slow.midband_gain < amplifier().midband_gain < fast.midband_gain


def test_bandwidth_by_hand():
    model = amplifier()
    load = 23e-12 - model.beta * 100e-15
    assert model.load_capacitance == pytest.approx(load)
    expected = (400e-6 * model.beta + model.load_conductance) / (2 * math.pi * load)
    assert model.bandwidth == pytest.approx(expected)
    assert abs(model.gain(model.bandwidth)) == pytest.approx(model.midband_gain / math.sqrt(2))
    assert model.output_amplitude(2e-3, 0.0) == pytest.approx(2e-3 * model.midband_gain)


@pytest.mark.parametrize("name", ["gm", "cfb", "cin", "gout", "rb", "temperature", "cplate", "step_negative"])
def test_parameters_must_be_positive(name):
    with pytest.raises(ValueError):
        amplifier(**{name: 0.0})
    with pytest.raises(ValueError):
        amplifier(**{name: float("nan")})


def test_virtual_ground_must_hold_both_capacitors():
    with pytest.raises(ValueError):
        amplifier(ctot=10e-12)


# RIPPLE AND TRIM

def test_ripple_by_hand():
    # 3.4 LSB of offset: -3 leaves 40 nA, -4 leaves -60 nA, +3 leaves 640 nA
    model = amplifier(offset_current=340e-9)
    load = model.load_capacitance
    assert model.ripple(-3) == pytest.approx(40e-9 / (2 * 100e3 * load))
    assert model.ripple(-4) == pytest.approx(60e-9 / (2 * 100e3 * load))
    assert model.ripple(3) == pytest.approx(640e-9 / (2 * 100e3 * load))


def test_ripple_takes_the_step_of_the_sign():
    # 3.4 LSB of the positive step: with 80 nA below zero, -4 leaves 20 nA and -3 leaves 100 nA
    model = amplifier(offset_current=340e-9, step_negative=80e-9)
    load = model.load_capacitance
    assert model.ripple(-4) == pytest.approx(20e-9 / (2 * 100e3 * load))
    assert model.ripple(-3) == pytest.approx(100e-9 / (2 * 100e3 * load))
    assert model.ripple(3) == pytest.approx(640e-9 / (2 * 100e3 * load))
    assert trim.choose_code(model.ripple)[0] == -4
    # a negative offset is trimmed by the positive step alone
    other = amplifier(offset_current=-340e-9, step=80e-9, step_negative=100e-9)
    assert trim.choose_code(other.ripple)[0] == 4


def test_switched_plate_adds_to_the_load():
    bare = amplifier(cplate=1e-21)
    model = amplifier(cplate=50e-15)
    assert model.load_conductance - bare.load_conductance == pytest.approx(4 * 100e3 * 50e-15, rel=1e-5)
    assert model.loop_gain < bare.loop_gain


def test_ripple_part_matches_the_model():
    model = amplifier(offset_current=-230e-9, step_negative=90e-9)
    part = model.ripple_part
    assert part.load_capacitance == pytest.approx(model.cout - model.cfb**2 / model.ctot)
    for code in (-15, 0, 2, 15):
        assert part.ripple(code) == model.ripple(code)


def test_ripple_alone_by_hand():
    # 12 pF in closed loop: 100 nA left over is 100e-9 / (2 * 100e3 * 12e-12) = 41.7 mV
    part = Ripple(offset_current=250e-9, step=50e-9, step_negative=50e-9, load_capacitance=12e-12)
    assert part.ripple(-3) == pytest.approx(100e-9 / 2.4e-6)
    assert part.ripple(-7) == pytest.approx(100e-9 / 2.4e-6)
    assert part.ripple(3) == pytest.approx(400e-9 / 2.4e-6)
    assert part.ripple(-5) == pytest.approx(0, abs=1e-9)
    # 40 nA below zero: -5 leaves 50 nA, -6 leaves 10 nA
    part = Ripple(offset_current=250e-9, step=50e-9, step_negative=40e-9, load_capacitance=12e-12)
    assert part.ripple(-5) == pytest.approx(50e-9 / 2.4e-6)
    assert part.ripple(-6) == pytest.approx(10e-9 / 2.4e-6)
    assert part.ripple(2) == pytest.approx(350e-9 / 2.4e-6)


@pytest.mark.parametrize("fields", [{"step": 0.0}, {"step": -50e-9}, {"step_negative": 0.0}, {"load_capacitance": -12e-12},
                                    {"offset_current": float("nan")}, {"load_capacitance": float("inf")}])
def test_ripple_alone_refuses_bad_values(fields):
    values = {"offset_current": 250e-9, "step": 50e-9, "step_negative": 50e-9, "load_capacitance": 12e-12, **fields}
    with pytest.raises(ValueError):
        Ripple(**values)


@pytest.mark.parametrize("offset, code, sign_bit", [(3.4, -3, 1), (-3.6, 4, 0), (20.0, -15, 1), (-20.0, 15, 0)])
def test_trim_on_model(offset, code, sign_bit):
    model = amplifier(offset_current=offset * 100e-9)
    chosen, ripple = trim.choose_code(model.ripple)
    assert chosen == code
    assert trim.code_to_bits(chosen)[4] == sign_bit
    assert ripple == pytest.approx(model.ripple(code))


# NOISE

def test_noise_of_a_white_ota():
    frequency = np.geomspace(1, 2e6, 400)
    front = np.full(frequency.size, (10e-9) ** 2)
    back = np.full(frequency.size, 1e-40)
    model = amplifier(rb=1e15, ron_in=1e-6)
    # white noise folds back whole; only the referral through Ctot/Cin remains
    assert model.noise(frequency, front, back) == pytest.approx(10e-9 * 12.2 / 10, rel=1e-3)


def test_noise_adds_the_bias_resistors_and_switches():
    frequency = np.geomspace(1, 2e6, 400)
    floor = np.full(frequency.size, 1e-40)
    model = amplifier(rb=12.5e6)
    front, back = model.noise_psd(frequency, floor, floor)
    kt4 = 4 * BOLTZMANN * 300.0
    at_chopping = np.interp(100e3, frequency, front)
    assert at_chopping == pytest.approx(2 * kt4 / (12.5e6 * (2 * math.pi * 100e3 * 10e-12) ** 2) + 2 * kt4 * 1e3, rel=1e-3)


def test_noise_takes_the_measured_bias_current():
    # Rb's noise current at its measured level, twice that of 4kT/Rb above 10 kHz
    frequency = np.geomspace(1, 2e6, 400)
    floor = np.full(frequency.size, 1e-40)
    model = amplifier(rb=12.5e6, ron_in=1e-6)
    kt4 = 4 * BOLTZMANN * 300.0
    current = np.where(frequency > 1e4, 4, 2) * kt4 / 12.5e6
    front, _ = model.noise_psd(frequency, floor, floor, current)
    plain, _ = model.noise_psd(frequency, floor, floor)
    assert np.interp(100e3, frequency, front) == pytest.approx(2 * np.interp(100e3, frequency, plain), rel=1e-3)
    assert np.interp(100.0, frequency, front) == pytest.approx(np.interp(100.0, frequency, plain), rel=1e-3)
    assert model.noise(frequency, floor, floor, current) > model.noise(frequency, floor, floor)


# COMMON MODE

def test_virtual_ground_follows_the_input_above_the_rb_corner():
    side = Side(cin=10e-12, ctot=12.2e-12, rb=12.5e6)
    assert abs(virtual_ground_response(side, 1e6)) == pytest.approx(10 / 12.2, rel=1e-4)
    assert abs(virtual_ground_response(side, 1e-3)) < 1e-3


def test_cmrr_of_the_ota_alone():
    model = amplifier()
    side = Side(cin=10e-12, ctot=12.2e-12, rb=12.5e6)
    conversion = 4e-9
    common = abs(virtual_ground_response(side, 50.0))
    expected = -20 * math.log10(12.2 / 10 * conversion * common / 400e-6)
    assert cmrr(model, side, side, conversion) == pytest.approx(expected)
    # twice the conversion costs 6 dB
    assert cmrr(model, side, side, 2 * conversion) == pytest.approx(expected - 20 * math.log10(2))


def test_cmrr_of_mismatched_sides_needs_a_duty_error():
    model = amplifier()
    positive = Side(cin=10.01e-12, ctot=12.21e-12, rb=12.5e6)
    negative = Side(cin=10e-12, ctot=12.2e-12, rb=12.6e6)
    with pytest.raises(ValueError):
        cmrr(model, positive, negative, 0.0, duty_error=0.0)
    worse = cmrr(model, positive, negative, 0.0, duty_error=0.02)
    assert cmrr(model, positive, negative, 0.0, duty_error=0.01) == pytest.approx(worse + 20 * math.log10(2))


def test_cmrr_of_the_input_injection():
    model = amplifier(ron_in=1e3)
    side = Side(cin=10e-12, ctot=12.2e-12, rb=12.5e6)
    conversion = 1e-15  # leaves the injection alone
    injection = 2e-10  # A per volt of common mode
    assert cmrr(model, side, side, conversion, injection=injection, rarm=5e3) == pytest.approx(
        -20 * math.log10(6e3 * 2e-10), abs=1e-3)
    # the arm counts with the switch: 6 kOhm against 1.5 kOhm is 12 dB
    low = cmrr(model, side, side, conversion, injection=injection, rarm=500.0)
    high = cmrr(model, side, side, conversion, injection=injection, rarm=5e3)
    assert low - high == pytest.approx(20 * math.log10(4), abs=1e-3)
    with pytest.raises(ValueError):
        cmrr(model, side, side, conversion, injection=float("nan"))
