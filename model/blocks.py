# Block equations of the receiver channel

from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

# photodiode of the bench fixture
C_PD = 0.5e-12
R_PD = 20.0

# time unit of the transient model, so that the polynomials stay well scaled
T_UNIT = 1e-9


def poly_s(*coefficients):
    """Polynomial in s, highest power first, rescaled to s in units of 1/T_UNIT."""
    order = len(coefficients) - 1
    return np.poly1d([c / T_UNIT ** (order - k) for k, c in enumerate(coefficients)])


def at(polynomial, frequency):
    return polynomial(2j * np.pi * np.asarray(frequency) * T_UNIT)


@dataclass
class InputStage:
    """VCF input stage closed by Rf (Rf_eff in low gain), driven by the photodiode."""
    gm: float       # gm1 + gm2 + gm3
    gm_delay: float # time constant of gm, mostly Rg and Mn3's gate
    r_out: float    # output resistance at tia
    r_f: float      # feedback resistance from fb to iin
    c_f: float      # capacitance across Rf, mostly the open low-gain switch
    c_m: float      # device capacitance from iin to tia
    c_in: float     # capacitance from iin to ground, besides the photodiode
    c_out: float    # capacitance from tia and fb to ground, the converter's load included

    def transimpedance_dc(self):
        return (1 - self.gm * self.r_f) / (self.gm + 1 / self.r_out)

    def light_transimpedance_dc(self):
        # light draws current out of iin, so tia moves against the current that the expression injects
        return -self.transimpedance_dc()

    def polynomials(self):
        """Numerator and denominator of tia over the current out of the photodiode."""
        g_f = poly_s(self.c_f + self.c_m, 1 / self.r_f)
        photodiode = poly_s(C_PD * R_PD, 1.0)
        delay = poly_s(self.gm_delay, 1.0)
        y_in = poly_s(C_PD, 0.0) + poly_s(self.c_in, 0.0) * photodiode + g_f * photodiode
        y_out = poly_s(self.c_out, 1 / self.r_out) + g_f

        # forward admittance gm / delay - g_f, with both sides multiplied by delay
        forward = poly_s(float(self.gm)) - g_f * delay
        return forward, y_in * y_out * delay + g_f * forward * photodiode

    def transimpedance(self, frequency):
        numerator, denominator = self.polynomials()
        return at(numerator, frequency) / at(denominator, frequency)


@dataclass
class Converter:
    """Cc and Rb high-pass to inp, then inp less its Rs Cs low-pass copy on inn."""
    coupling: float     # Cc over Cc plus the load at inp
    tau_high: float     # Rb (Cc + load)
    tau_low: float      # Rs Cs
    feedthrough: float  # share of inp that reaches inn above the low-pass, through the pair's tail

    def polynomials(self):
        # inp - inn = inp (1 - (1 + s a tau) / (1 + s tau)) = inp (1 - a) s tau / (1 + s tau)
        numerator = poly_s(self.tau_high, 0.0) * poly_s(self.tau_low, 0.0) * float(self.coupling * (1 - self.feedthrough))
        denominator = poly_s(self.tau_high, 1.0) * poly_s(self.tau_low, 1.0)
        return numerator, denominator

    def gain(self, frequency):
        numerator, denominator = self.polynomials()
        return at(numerator, frequency) / at(denominator, frequency)

    @staticmethod
    def fit_lowpass(frequencies, ratios):
        """tau and feedthrough of inn over inp = (1 + s a tau) / (1 + s tau), least squares over the points."""
        # (ratio - 1) / s = a tau - ratio tau, linear in tau and a tau
        rows, values = [], []
        for frequency, ratio in zip(frequencies, ratios):
            s = 2j * np.pi * frequency
            left = (ratio - 1) / s
            rows += [[-ratio.real, 1.0], [-ratio.imag, 0.0]]
            values += [left.real, left.imag]
        (tau, product), *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
        if tau <= 0:
            raise ValueError(f"no low-pass fits inn over inp: {ratios}")
        return tau, product / tau


@dataclass
class SinglePole:
    """Gain with one pole, for the gain stage and the followers."""
    gain_dc: float
    pole_hz: float

    def polynomials(self):
        return np.poly1d([self.gain_dc]), poly_s(1 / (2 * np.pi * self.pole_hz), 1.0)

    def gain(self, frequency):
        return self.gain_dc / (1 + 1j * np.asarray(frequency) / self.pole_hz)

    @classmethod
    def from_points(cls, gain_low, frequency_high, gain_high):
        """Gain from its complex value near DC, pole from its complex value at frequency_high."""
        gain_dc = 1 / np.real(1 / gain_low)
        lag = np.imag(1 / gain_high) * gain_dc
        if gain_dc <= 0 or lag <= 0:
            raise ValueError(f"no single pole fits gain {gain_low} and {gain_high}")
        return cls(gain_dc, frequency_high / lag)


@dataclass
class Channel:
    """The cascade, from photocurrent to outp - outn."""
    stage: InputStage
    converter: Converter
    gain_stage: SinglePole
    followers: SinglePole

    def transimpedance(self, frequency):
        return (self.stage.transimpedance(frequency) * self.converter.gain(frequency)
                * self.gain_stage.gain(frequency) * self.followers.gain(frequency))

    def bandwidth(self, reference=20e6, top=1e10):
        frequency = np.logspace(np.log10(reference), np.log10(top), 2001)
        return upper_corner(frequency, np.abs(self.transimpedance(frequency)))


def upper_corner(frequency, magnitude):
    """First frequency above the first point where magnitude falls 3 dB below it, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.asarray(magnitude, dtype=float) / magnitude[0]) + 10 * np.log10(2)
    below = np.nonzero(level < 0)[0]
    if len(below) == 0:
        raise ValueError("the response never falls 3 dB")
    index = below[0]
    if index == 0:
        raise ValueError("the response starts below its own reference")
    fraction = level[index - 1] / (level[index - 1] - level[index])
    log_f = np.log10(frequency[index - 1]) + fraction * np.log10(frequency[index] / frequency[index - 1])
    return 10 ** log_f


def integrated_noise(frequency, density):
    """Total rms from a density in units per root hertz."""
    return np.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency))


def cascade_noise(frequency, core_density, gain_stage_density, follower_density, gain_stage, followers):
    """Output noise density: each block's own noise times the gain that follows it."""
    follower_gain = np.abs(followers.gain(frequency))
    after_core = np.abs(gain_stage.gain(frequency)) * follower_gain
    power = ((core_density * after_core) ** 2 + (gain_stage_density * follower_gain) ** 2
             + follower_density ** 2)
    return np.sqrt(power)


def cascade_offset(gain_stage_sigma, follower_sigma, followers):
    """Output offset sigma of the gain stage's own offset through the followers, and the followers' own."""
    return np.hypot(gain_stage_sigma * followers.gain_dc, follower_sigma)


@dataclass
class StaticCurve:
    """A block's measured DC transfer, read as a change from its rest point."""
    inputs: np.ndarray
    outputs: np.ndarray
    rest: float = 0.0

    def __call__(self, change):
        if np.any(change + self.rest < self.inputs[0]) or np.any(change + self.rest > self.inputs[-1]):
            raise ValueError("the signal leaves the swept range of a static curve")
        resting = np.interp(self.rest, self.inputs, self.outputs)
        return np.interp(change + self.rest, self.inputs, self.outputs) - resting


@dataclass
class LargeSignal:
    """Pulse response: each block's linear dynamics followed by its static curve."""
    channel: Channel
    core_curve: StaticCurve
    gain_stage_p: StaticCurve
    gain_stage_n: StaticCurve
    follower_p: StaticCurve
    follower_n: StaticCurve

    def pulse_peak(self, amplitude, width=4e-9, edge=0.5e-9, delay=5e-9, stop=40e-9, step=10e-12):
        time = np.arange(0.0, stop, step)
        current = amplitude * np.interp(time, [0, delay, delay + edge, delay + width, delay + width + edge, stop],
                                        [0, 0, 1, 1, 0, 0])

        def filtered(polynomials, waveform, scale=1.0):
            numerator, denominator = polynomials
            system = signal.lti(numerator.coeffs * scale, denominator.coeffs)
            return signal.lsim(system, waveform, time / T_UNIT)[1]

        # input stage, normalised to its DC transimpedance, then its static curve
        stage = self.channel.stage
        spread = filtered(stage.polynomials(), current, 1 / stage.light_transimpedance_dc())
        tia = self.core_curve(spread)

        # converter to the pair's differential input
        differential = filtered(self.channel.converter.polynomials(), tia)

        # gain stage sides, then its pole
        pole = self.channel.gain_stage.polynomials()
        unit_pole = (np.poly1d([1.0]), pole[1])
        midp = filtered(unit_pole, self.gain_stage_p(differential))
        midn = filtered(unit_pole, self.gain_stage_n(differential))

        # follower sides, then their pole
        pole = self.channel.followers.polynomials()
        unit_pole = (np.poly1d([1.0]), pole[1])
        outp = filtered(unit_pole, self.follower_p(midp))
        outn = filtered(unit_pole, self.follower_n(midn))
        return np.max(outp - outn)

    def peak_error(self, amplitude, reference=20e6):
        expected = abs(self.channel.transimpedance(reference)) * amplitude
        return self.pulse_peak(amplitude) / expected - 1


def current_at_error(large_signal, limit=0.10, lowest=1e-6, highest=1e-3, steps=40):
    """Lowest high-gain pulse current at which the size of the peak error reaches limit."""
    currents = np.geomspace(lowest, highest, steps)
    errors = []
    for current in currents:
        errors.append(large_signal.peak_error(current))
        if abs(errors[-1]) >= limit:
            break
    index = len(errors) - 1
    if abs(errors[index]) < limit:
        raise ValueError(f"the peak error never reaches {limit:.0%} up to {highest:.3g} A")
    if index == 0:
        raise ValueError(f"the peak error is {limit:.0%} or more at {lowest:.3g} A")

    # refine between the last two steps
    return optimize.brentq(lambda current: abs(large_signal.peak_error(current)) - limit,
                           currents[index - 1], currents[index], xtol=1e-9)
