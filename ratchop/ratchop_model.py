import math
from dataclasses import dataclass, fields

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
CHOPPING_FREQUENCY = 100e3
BAND = (10.0, 1000.0)
HARMONICS = 9


@dataclass(frozen=True)
class Side:
    """One side's capacitances (F) and bias resistance (Ohm), for the CMRR."""
    cin: float
    ctot: float
    rb: float


def closed_loop_load(cout, cfb, ctot):
    """The output node in closed loop, where the virtual ground follows by beta."""
    return cout - cfb / ctot * cfb


@dataclass(frozen=True)
class Ripple:
    """The part of the model that sets the ripple after trim.

    The offset current is the chopped output current at code 0, positive into
    OUTP, and the steps are the current of one code above and below zero.
    """
    offset_current: float
    step: float
    step_negative: float
    load_capacitance: float
    chopping_frequency: float = CHOPPING_FREQUENCY

    def __post_init__(self):
        for field in fields(self):
            if not math.isfinite(getattr(self, field.name)):
                raise ValueError(f"{field.name} = {getattr(self, field.name)}")
        if not (self.step > 0 and self.step_negative > 0 and self.load_capacitance > 0 and self.chopping_frequency > 0):
            raise ValueError(f"steps {self.step} and {self.step_negative}, load {self.load_capacitance} and "
                             f"chopping frequency {self.chopping_frequency} must be positive")

    def ripple(self, code):
        """Peak-to-peak differential triangle left by the residual chopped current."""
        step = self.step if code >= 0 else self.step_negative
        residual = abs(self.offset_current + code * step)
        return residual / (2 * self.chopping_frequency * self.load_capacitance)


@dataclass(frozen=True)
class Model:
    """Differential half-circuit of the chopped amplifier.

    Capacitances and conductances are per side in differential mode. Currents
    are differential output currents, positive into OUTP.
    """
    cin: float            # input capacitor, with the coupling that is chopped with it
    cfb: float            # feedback capacitor, with the coupling across it
    cplate: float         # switched feedback plates to ground: chopper junctions, resistor, wiring
    ctot: float           # everything at the virtual ground: cin, cfb, pair, wiring
    cout: float           # output node with the virtual grounds held, loads included
    gm: float             # input pair, chopped through to the output
    gout: float           # OTA output conductance, choppers held
    gcmfb: float          # CMFB refresh load, clock running
    tau_in: float         # input plate time constant, bridge arm and input switch
    tau_fb: float         # feedback plate time constant, chopper and series resistor
    offset_current: float  # chopped output current at code 0, inputs shorted
    step: float           # output current per positive trim code
    step_negative: float  # output current per negative trim code, TRIM4 set
    ron_in: float         # input switch, for its noise
    rb: float             # bias resistor at each virtual ground
    temperature: float    # K
    chopping_frequency: float = CHOPPING_FREQUENCY

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not math.isfinite(value):
                raise ValueError(f"{field.name} = {value}")
            if field.name not in ("offset_current", "tau_in", "tau_fb") and not value > 0:
                raise ValueError(f"{field.name} = {value} must be positive")
        if not self.ctot > self.cin + self.cfb:
            raise ValueError(f"ctot {self.ctot} must exceed cin + cfb {self.cin + self.cfb}")

    # LOOP

    @property
    def beta(self):
        return self.cfb / self.ctot

    @property
    def switching_load(self):
        """Cfb and its switched plate are reversed twice a period, and each side recharges them to the output difference."""
        return 4 * self.chopping_frequency * (self.cfb + self.cplate)

    @property
    def load_conductance(self):
        return self.gout + self.switching_load + self.gcmfb

    @property
    def loop_gain(self):
        return self.gm * self.beta / self.load_conductance

    @property
    def load_capacitance(self):
        return closed_loop_load(self.cout, self.cfb, self.ctot)

    # GAIN

    @property
    def delay_error(self):
        """Input charge that lags the feedback charge at each chopper edge, as a share of the signal."""
        return 4 * self.chopping_frequency * (self.tau_in - self.tau_fb)

    @property
    def midband_gain(self):
        return self.cin / self.cfb * (1 - self.delay_error) / (1 + 1 / self.loop_gain)

    @property
    def bandwidth(self):
        return (self.gm * self.beta + self.load_conductance) / (2 * math.pi * self.load_capacitance)

    def gain(self, frequency):
        return self.midband_gain / (1 + 1j * np.asarray(frequency) / self.bandwidth)

    def output_amplitude(self, amplitude, frequency):
        return amplitude * abs(self.gain(frequency))

    # RIPPLE

    @property
    def ripple_part(self):
        return Ripple(self.offset_current, self.step, self.step_negative, self.load_capacitance,
                      self.chopping_frequency)

    def ripple(self, code):
        return self.ripple_part.ripple(code)

    # NOISE

    def noise_psd(self, frequency, ota_front, ota_back, bias_current=None):
        """Input-referred one-phase PSDs (V^2/Hz), ahead of and behind the choppers.

        ota_front and ota_back are the OTA's and core's differential densities at
        the virtual grounds. The bias resistors and the input switches are added
        here, because the held virtual grounds short them in the block run.
        bias_current is the differential noise current (A^2/Hz) that both Rb
        strings drive into the held virtual grounds. Without it each string is
        taken as 4kT/Rb, which its distributed capacitance raises near the
        chopping harmonics.
        """
        frequency = np.asarray(frequency, dtype=float)
        referral = (self.ctot / self.cin) ** 2
        kt4 = 4 * BOLTZMANN * self.temperature
        if bias_current is None:
            bias_current = np.full(frequency.shape, 2 * kt4 / self.rb)
        bias = np.asarray(bias_current) / (2 * math.pi * frequency * self.cin) ** 2
        switch = 2 * kt4 * self.ron_in
        return referral * np.asarray(ota_front) + bias + switch, referral * np.asarray(ota_back)

    def noise(self, frequency, ota_front, ota_back, bias_current=None):
        """Chopped input-referred density in V/rtHz, averaged over the band."""
        front, back = self.noise_psd(frequency, ota_front, ota_back, bias_current)
        return measure.chopped_noise(frequency, front, back, self.chopping_frequency, BAND, HARMONICS)

    def noise_density(self, points, frequency, ota_front, ota_back, bias_current=None):
        """Chopped input-referred density in V/rtHz at each of the points."""
        front, back = self.noise_psd(frequency, ota_front, ota_back, bias_current)
        return measure.chopped_density(frequency, front, back, self.chopping_frequency, points, HARMONICS)


# COMMON MODE

def virtual_ground_response(side, frequency):
    """Virtual-ground voltage per volt of input common mode, through Cin against Rb."""
    s = 2j * math.pi * frequency
    return s * side.rb * side.cin / (1 + s * side.rb * side.ctot)


def cmrr(model, positive, negative, conversion, frequency=50.0, duty_error=0.0, injection=0.0, rarm=500.0):
    """Common-mode rejection in dB at the input.

    conversion is the OTA's differential output current per volt of common
    mode at the virtual grounds that no chopper reverses. A differential
    virtual-ground voltage from the sides' mismatch is reversed by the folding
    chopper, and only its duty error (2D - 1) brings it to baseband.
    injection is the change with the input common mode of the difference of
    the DC currents that the input chopper's switches draw from INP and INN.
    It flows through the bridge arms and the input switches ahead of every
    chopper, so it is an input offset as it stands.
    """
    if not all(math.isfinite(value) for value in (abs(conversion), duty_error, injection, rarm)):
        raise ValueError("conversion, duty error, injection and arm must be finite")
    response_p = virtual_ground_response(positive, frequency)
    response_n = virtual_ground_response(negative, frequency)
    common = (response_p + response_n) / 2
    differential = response_p - response_n
    error = model.ctot / model.cin * (conversion * common / model.gm + duty_error * differential)
    error -= (rarm + model.ron_in) * injection
    if abs(error) == 0:
        raise ValueError("no common-mode error at all: the sides cannot be identical")
    return -20 * math.log10(abs(error))
