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


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


@dataclass
class Rail:
    """Mp1's local rail: its resistance from vdd and its capacitance to ground."""
    r: float  # the filter resistors, with the held-off bypass in parallel
    c: float  # mostly the MOS capacitor's gate

    def impedance(self, frequency):
        return self.r / (1 + laplace(frequency) * self.r * self.c)


@dataclass
class Tee:
    """A node that a driver holds, coupled to both ends of the switch, as the switch's gate or body."""
    c_mid: float          # to lgmid
    c_src: float          # to lgsrc
    c_ground: float
    g_ground: float       # its driver
    g_src: float = 0.0    # a body switch to lgsrc
    g_mid: float = 0.0

    def admittances(self, frequency):
        """Bridge from lgmid to lgsrc and the shunts at lgmid and lgsrc that the node leaves (Y-delta)."""
        s = laplace(frequency)
        y_mid = self.g_mid + s * self.c_mid
        y_src = self.g_src + s * self.c_src
        y_ground = self.g_ground + s * self.c_ground
        total = y_mid + y_src + y_ground
        return y_mid * y_src / total, y_mid * y_ground / total, y_src * y_ground / total


@dataclass
class LowGainBranch:
    """Rf_lg in two parts either side of the switch: fb to lgmid, and lgsrc to iin."""
    r_mid: float      # fb to lgmid
    r_src: float      # lgsrc to iin
    g_switch: float   # the switch's channel, 1 / Ron when it is closed
    c_switch: float   # lgmid to lgsrc
    c_mid: float      # lgmid to ground
    c_src: float      # lgsrc to ground
    tees: tuple = ()  # the switch's gate and body

    def admittances(self, frequency):
        """Bridge from tia to iin and the shunts at tia and iin that the branch adds."""
        s = laplace(frequency)
        bridge = self.g_switch + s * self.c_switch
        mid, src = s * self.c_mid, s * self.c_src
        for tee in self.tees:
            tee_bridge, tee_mid, tee_src = tee.admittances(frequency)
            bridge, mid, src = bridge + tee_bridge, mid + tee_mid, src + tee_src

        # the pi from lgmid to lgsrc, seen through the series parts of Rf_lg
        determinant = mid * src + bridge * (mid + src)
        series = 1 + self.r_mid * (mid + bridge) + self.r_src * (src + bridge) + self.r_mid * self.r_src * determinant
        return bridge / series, (mid + self.r_src * determinant) / series, (src + self.r_mid * determinant) / series

    def conductance_dc(self):
        return np.real(self.admittances(0.0)[0])


@dataclass
class InputStage:
    """VCF input stage closed by Rf and the low-gain branch, driven by the photodiode."""
    gm1: float      # Mp1
    gm2: float      # Mn2
    gm3: float      # Mn3, behind Rg
    gds1: float     # Mp1's output conductance
    g_out: float    # output conductance of Mn2, Mn3 and Mp4
    r_f: float      # Rf, from fb to iin
    r_g: float      # Rg, from iin to Mn3's gate
    c_g3: float     # Mn3's gate to ground
    c_t: float      # transcapacitance from iin to the current out of tia, besides c_m
    c_m: float      # capacitance from iin to tia
    c_in: float     # capacitance from iin to ground, besides the photodiode
    c_out: float    # capacitance from tia to ground, the converter's load included
    rail: Rail      # Mp1's source; zero resistance for a source on vdd
    branch: LowGainBranch

    def degeneration(self, frequency):
        """Mp1's share that the rail leaves, 1 / (1 + (gm1 + gds1) Z_rail)."""
        return 1 / (1 + (self.gm1 + self.gds1) * self.rail.impedance(frequency))

    def gm1_dc(self):
        return self.gm1 * np.real(self.degeneration(0.0))

    def gm_dc(self):
        return self.gm1_dc() + self.gm2 + self.gm3

    def r_out_dc(self):
        return 1 / (self.gds1 * np.real(self.degeneration(0.0)) + self.g_out)

    def r_f_eff_dc(self):
        return 1 / (1 / self.r_f + self.branch.conductance_dc())

    def transimpedance_dc(self):
        gm, r_out, r_f = self.gm_dc(), self.r_out_dc(), self.r_f_eff_dc()
        return (1 - gm * r_f) / (gm + 1 / r_out)

    def light_transimpedance_dc(self):
        # light draws current out of iin, so tia moves against the current that the expression injects
        return -self.transimpedance_dc()

    def admittances(self, frequency):
        """Forward transadmittance, feedback from tia to iin, and iin's and tia's own admittances."""
        s = laplace(frequency)
        degeneration = self.degeneration(frequency)
        forward = self.gm1 * degeneration + self.gm2 + self.gm3 / (1 + s * self.r_g * self.c_g3) - s * self.c_t
        bridge, tia_shunt, iin_shunt = self.branch.admittances(frequency)
        feedback = 1 / self.r_f + s * self.c_m + bridge
        inputs = s * self.c_in + iin_shunt
        output = self.gds1 * degeneration + self.g_out + s * self.c_out + tia_shunt
        return forward, feedback, inputs, output

    def transimpedance(self, frequency):
        """tia over the current out of the photodiode."""
        s = laplace(frequency)
        forward, feedback, inputs, output = self.admittances(frequency)

        # node equations at iin, behind the photodiode's own R and C, and at tia
        photodiode = 1 + s * C_PD * R_PD
        y_in = s * C_PD + photodiode * (inputs + feedback)
        y_out = output + feedback
        return (forward - feedback) / (y_in * y_out + photodiode * feedback * (forward - feedback))

    def filter(self, waveform, step):
        """The stage's response to a current waveform, normalised to its DC transimpedance.

        The waveform is padded to ten times its length, so the response wraps into nothing.
        """
        length = 10 * len(waveform)
        frequency = np.fft.rfftfreq(length, step)
        response = self.transimpedance(frequency) / self.light_transimpedance_dc()
        return np.fft.irfft(np.fft.rfft(waveform, length) * response, length)[:len(waveform)]

    def bandwidth(self):
        return bandwidth(self.transimpedance)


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
    def from_points(cls, frequency_low, gain_low, frequency_high, gain_high):
        """The single pole whose magnitude passes through both points.

        The phase is left out because the stages lag more than one pole does at their magnitude,
        and a pole taken from the phase at 300 MHz read the gain stage 0.4 dB low at 500 MHz.
        """
        low, high = abs(gain_low) ** 2, abs(gain_high) ** 2
        spread = high * frequency_high ** 2 - low * frequency_low ** 2
        if not 0 < high < low or spread <= 0:
            raise ValueError(f"no single pole fits gain {gain_low} at {frequency_low:.3g} Hz "
                             f"and {gain_high} at {frequency_high:.3g} Hz")
        pole = np.sqrt(spread / (low - high))
        return cls(np.sqrt(low * (1 + (frequency_low / pole) ** 2)), pole)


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

    def bandwidth(self):
        return bandwidth(self.transimpedance)


def bandwidth(transfer, reference=20e6, top=1e10):
    """Upper -3 dB frequency of a transfer function, against its level at reference."""
    frequency = np.logspace(np.log10(reference), np.log10(top), 2001)
    return upper_corner(frequency, np.abs(transfer(frequency)))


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
        spread = self.channel.stage.filter(current, step)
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
