"""Small-signal, noise and distortion model of the filter, built from block parameters.

Every quantity is differential: an admittance or a transconductance is the current
into (or out of) a block's p pin per volt between its p and n pins, with the opposite
current at the n pin. Node 1 is outp/outn and holds C1, node 2 is v2p/v2n and holds C2.

    (Y1 + gm2) V1 + gm4 V2 = gm1 Vin
    -gm3 V1 + Y2 V2 = 0
"""

import math

import numpy as np
from scipy import constants, integrate, interpolate, optimize

NOMINAL = (6, 6)
UNITS = range(4, 9)
NOISE_BAND_HZ = (100e3, 10e6)


class ModelError(RuntimeError):
    pass


class Admittance:
    """A conductance and a capacitance, taken from one complex admittance at f_ref."""

    def __init__(self, conductance, capacitance):
        self.conductance = conductance
        self.capacitance = capacitance

    @classmethod
    def measured(cls, value, frequency_hz):
        return cls(value.real, value.imag / (2 * math.pi * frequency_hz))

    def __call__(self, omega):
        return self.conductance + 1j * omega * self.capacitance

    def __add__(self, other):
        return Admittance(self.conductance + other.conductance, self.capacitance + other.capacitance)

    def __mul__(self, factor):
        return Admittance(self.conductance * factor, self.capacitance * factor)

    __rmul__ = __mul__

    def lossless(self):
        return Admittance(0.0, self.capacitance)


class Transconductance:
    """A transconductance with its excess phase as a delay, from one complex value at f_ref."""

    def __init__(self, magnitude, delay_s=0.0):
        self.magnitude = magnitude
        self.delay_s = delay_s

    @classmethod
    def measured(cls, value, frequency_hz):
        return cls(abs(value), -np.angle(value) / (2 * math.pi * frequency_hz))

    def __call__(self, omega):
        return self.magnitude * np.exp(-1j * omega * self.delay_s)

    def __mul__(self, factor):
        return Transconductance(self.magnitude * factor, self.delay_s)

    __rmul__ = __mul__


def harmonic(curve, amplitude, order):
    """Amplitude of one harmonic of curve(amplitude cos t), an odd static curve."""
    if amplitude <= 0:
        return 0.0
    value, _ = integrate.quad(lambda t: curve(amplitude * math.cos(t)) * math.cos(order * t),
                              0.0, math.pi, limit=200)
    return 2.0 * value / math.pi


class Compression:
    """A unit's measured large-signal curve: describing function and third harmonic."""

    def __init__(self, voltage, current):
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.size != current.size or voltage.size < 8 or np.any(np.diff(voltage) <= 0):
            raise ModelError("the large-signal curve must rise in voltage and match in length")
        reach = min(-voltage[0], voltage[-1])
        if reach <= 0:
            raise ModelError("the large-signal curve must span zero")

        # odd part only, so the bench's offset and even order drop out
        grid = np.linspace(0.0, reach, 161)
        forward = interpolate.CubicSpline(voltage, current)
        odd = 0.5 * (forward(grid) - forward(-grid))
        self.reach = reach
        self.curve = interpolate.CubicSpline(np.concatenate([-grid[:0:-1], grid]),
                                             np.concatenate([-odd[:0:-1], odd]))
        self.slope = float(self.curve(0.0, 1))
        if self.slope <= 0:
            raise ModelError("the large-signal curve has no positive slope at zero")

        amplitudes = np.linspace(0.0, 0.95 * reach, 96)
        gains = [1.0] + [harmonic(self.curve, a, 1) / (a * self.slope) for a in amplitudes[1:]]
        self._gain = interpolate.CubicSpline(amplitudes, gains)
        self._top = amplitudes[-1]

    def gain(self, amplitude):
        """Describing function over the small-signal slope."""
        if amplitude > self._top:
            raise ModelError(f"amplitude {amplitude:.3g} V is beyond the measured curve")
        return float(self._gain(abs(amplitude)))

    def third(self, amplitude):
        """Third harmonic over the small-signal slope, in volts of equivalent input."""
        if amplitude > self._top:
            raise ModelError(f"amplitude {amplitude:.3g} V is beyond the measured curve")
        return harmonic(self.curve, amplitude, 3) / self.slope


class TanhConductance:
    """The ngm's cross pair as (I_T/2) tanh(v / V_L), from its slope and tail current."""

    def __init__(self, conductance, tail_a):
        if conductance <= 0 or tail_a <= 0:
            raise ModelError("the ngm needs a positive negative-conductance and tail current")
        self.conductance = conductance
        self.tail_a = tail_a
        self.limit_v = tail_a / (2 * conductance)

    def current(self, voltage):
        return 0.5 * self.tail_a * math.tanh(voltage / self.limit_v)

    def gain(self, amplitude):
        if amplitude <= 0:
            return 1.0
        return harmonic(self.current, amplitude, 1) / (amplitude * self.conductance)


def interpolate_units(value_4, value_8, units):
    """An integrator figure with `units` units on and 8 - units off.

    Four units change from off to on between the two measurements, so one unit on
    in place of off adds a quarter of the difference."""
    return value_4 + (units - 4) * (value_8 - value_4) / 4


def error_pct(value, reference):
    return abs(value - reference) / abs(reference) * 100.0


class Filter:
    """The filter at unit counts n3, n4, in normal or test mode.

    loaded=False drops the real part of the sense networks' admittance and of every
    unit's output admittance, on and off, which is the reference for the Q shift."""

    def __init__(self, parameters, n3=6, n4=6, test_mode=False, loaded=True):
        if n3 not in UNITS or n4 not in UNITS:
            raise ModelError(f"unit counts {n3}, {n4} are outside 4 to 8")
        p = parameters
        f_ref = p["conditions"]["frequency_hz"]
        self.parameters = p
        self.n3, self.n4 = n3, n4
        self.temperature_k = constants.zero_Celsius + p["conditions"]["temperature_c"]

        def y(value):
            return Admittance.measured(value, f_ref)

        def gm(value):
            return Transconductance.measured(value, f_ref)

        unit, integrator = p["unit"], p["integrator"]

        # transconductors
        self.gm1 = 2 * gm(unit["gm"])
        self.gm2 = 2 * gm(unit["gm"])
        self.gm3 = gm(interpolate_units(integrator["gm_4"], integrator["gm_8"], n3))
        self.gm4 = gm(interpolate_units(integrator["gm_4"], integrator["gm_8"], n4))

        # loads of node 1
        unit_out = y(unit["y_out"])
        gm4_out = y(interpolate_units(integrator["y_out_4"], integrator["y_out_8"], n4))
        sense = y(p["sense"]["y"])
        if not loaded:
            unit_out, gm4_out, sense = unit_out.lossless(), gm4_out.lossless(), sense.lossless()
        comparator = p["comparator"]
        self.node1 = {
            "gm1 outputs": 2 * unit_out,
            "gm2 outputs": 2 * unit_out,
            "gm2 inputs": 2 * y(unit["y_in"]),
            "gm4 outputs and C1": gm4_out,
            "gm3 inputs": y(interpolate_units(integrator["y_in_4"], integrator["y_in_8"], n3)),
            "sense network": sense,
            "ngm": y(p["ngm"]["y_node1_on" if test_mode else "y_node1_idle"]),
            "comparator": (0.5 * (y(comparator["y_on_high"]) + y(comparator["y_on_low"]))
                           if test_mode else y(comparator["y_off"])),
            "wiring and load": Admittance(0.0, p["wiring"]["node1_f"] + p["wiring"]["load_node1_f"]),
        }

        # loads of node 2
        gm3_out = y(interpolate_units(integrator["y_out_4"], integrator["y_out_8"], n3))
        if not loaded:
            gm3_out = gm3_out.lossless()
        self.node2 = {
            "gm3 outputs and C2": gm3_out,
            "gm4 inputs": y(interpolate_units(integrator["y_in_4"], integrator["y_in_8"], n4)),
            "sense network": sense,
            "ngm": y(p["ngm"]["y_node2_on" if test_mode else "y_node2_idle"]),
            "wiring": Admittance(0.0, p["wiring"]["node2_f"]),
        }

        self.y1 = sum(self.node1.values(), Admittance(0.0, 0.0))
        self.y2 = sum(self.node2.values(), Admittance(0.0, 0.0))
        self.sense_conductance = y(p["sense"]["y"]).conductance

    # linear response

    def matrix(self, omega):
        return np.array([
            [self.y1(omega) + self.gm2(omega), self.gm4(omega)],
            [-self.gm3(omega), self.y2(omega)],
        ])

    def response(self, frequency_hz):
        """V1 over the differential input."""
        omega = 2 * math.pi * frequency_hz
        v1, _ = np.linalg.solve(self.matrix(omega), [self.gm1(omega), 0.0])
        return v1

    def natural_frequency(self):
        return math.sqrt(self.gm3.magnitude * self.gm4.magnitude
                         / (self.y1.capacitance * self.y2.capacitance)) / (2 * math.pi)

    def f0(self):
        """Frequency of the largest |V1/Vin|, as the AC bench finds it."""
        guess = self.natural_frequency()
        best = optimize.minimize_scalar(lambda f: -abs(self.response(f)),
                                        bounds=(0.7 * guess, 1.3 * guess), method="bounded",
                                        options={"xatol": guess * 1e-7})
        if not best.success:
            raise ModelError("no peak in the response")
        return float(best.x)

    def peak_gain(self):
        return abs(self.response(self.f0()))

    def q(self):
        """f0 over the bandwidth between the -3 dB points."""
        f0 = self.f0()
        level = self.peak_gain() / math.sqrt(2)

        def excess(f):
            return abs(self.response(f)) - level

        low = optimize.brentq(excess, f0 / 4, f0, xtol=f0 * 1e-9)
        high = optimize.brentq(excess, f0, 4 * f0, xtol=f0 * 1e-9)
        return f0 / (high - low)

    # noise

    def node_noise(self, frequency_hz):
        """Current noise densities into nodes 1 and 2, in A^2/Hz."""
        noise = self.parameters["unit_noise"]
        unit = np.exp(np.interp(np.log(frequency_hz), np.log(noise["frequency_hz"]),
                                np.log(noise["current_a2_per_hz"])))
        thermal = 4 * constants.k * self.temperature_k * self.sense_conductance
        node1 = (2 + 2 + self.n4) * unit + thermal
        node2 = self.n3 * unit + thermal
        return node1, node2

    def output_noise_density(self, frequency_hz):
        node1, node2 = self.node_noise(frequency_hz)
        impedance = np.linalg.inv(self.matrix(2 * math.pi * frequency_hz))
        return abs(impedance[0, 0]) ** 2 * node1 + abs(impedance[0, 1]) ** 2 * node2

    def output_noise(self, band_hz=NOISE_BAND_HZ):
        """Differential output noise in V rms over the band."""
        frequency = np.geomspace(band_hz[0], band_hz[1], 4001)
        density = np.array([self.output_noise_density(f) for f in frequency])
        return math.sqrt(integrate.simpson(density, x=frequency))

    # distortion

    def hd3_dbc(self, input_amplitude):
        """Third harmonic at node 1 for a tone at f0 of input_amplitude (V peak differential).

        Each transconductor puts its third-harmonic current, from one unit's curve at the
        amplitude and phase of its own input, into its output node at 3 f0."""
        compression = Compression(self.parameters["unit_curve"]["v"], self.parameters["unit_curve"]["i"])
        omega = 2 * math.pi * self.f0()
        v1, v2 = np.linalg.solve(self.matrix(omega), [self.gm1(omega) * input_amplitude, 0.0])

        def third(block, phasor):
            # odd curve: the third harmonic of the input phasor a is h3(|a|) e^(3j arg a)
            return block(3 * omega) * compression.third(abs(phasor)) * np.exp(3j * np.angle(phasor))

        into_node1 = third(self.gm1, input_amplitude) + third(self.gm2, -v1) + third(self.gm4, -v2)
        into_node2 = third(self.gm3, v1)
        v1_third, _ = np.linalg.solve(self.matrix(3 * omega), [into_node1, into_node2])
        return 20 * math.log10(max(abs(v1_third), 1e-30) / abs(v1))


class Oscillator:
    """The test-mode loop: the ngm's tanh against the losses, with Gm2, Gm3 and Gm4
    compressed by their describing functions at their own input amplitudes."""

    def __init__(self, parameters, n3=6, n4=6):
        self.filter = Filter(parameters, n3, n4, test_mode=True)
        self.reference = Filter(parameters, n3, n4, test_mode=False)
        self.compression = Compression(parameters["unit_curve"]["v"], parameters["unit_curve"]["i"])
        on = Admittance.measured(parameters["ngm"]["y_node1_on"], parameters["conditions"]["frequency_hz"])
        self.ngm = TanhConductance(-on.conductance, parameters["ngm"]["tail_a"])

    def residual(self, amplitude, frequency_hz):
        """Node 1's current balance per volt of V1 = amplitude, with V2 from node 2."""
        f = self.filter
        omega = 2 * math.pi * frequency_hz
        gm3 = f.gm3(omega) * self.compression.gain(amplitude)
        v2 = gm3 * amplitude / f.y2(omega)
        # the measured node-1 admittance holds the ngm's small-signal slope, so only the
        # tanh's loss of slope with amplitude is added
        ngm = self.ngm.conductance * (1.0 - self.ngm.gain(amplitude))
        balance = (f.y1(omega) + ngm + f.gm2(omega) * self.compression.gain(amplitude)
                   + f.gm4(omega) * self.compression.gain(abs(v2)) * v2 / amplitude)
        return balance

    def solve(self):
        """Oscillation amplitude (V peak differential at node 1) and frequency."""
        scale = self.filter.gm2.magnitude
        start_f = self.reference.natural_frequency()

        def equations(x):
            balance = self.residual(x[0], x[1] * start_f)
            return [balance.real / scale, balance.imag / scale]

        # start from the amplitude where the tanh alone meets Gm2
        if self.ngm.conductance <= self.filter.gm2.magnitude:
            raise ModelError("the ngm does not outweigh Gm2: no oscillation")
        start_a = optimize.brentq(lambda a: self.ngm.conductance * self.ngm.gain(a)
                                  - self.filter.gm2.magnitude, 1e-4, 20 * self.ngm.limit_v)
        start_a = min(start_a, 0.5 * self.compression.reach)
        solution = optimize.root(equations, [start_a, 1.0], method="hybr")
        if not solution.success:
            raise ModelError(f"no oscillation found: {solution.message}")
        amplitude, frequency = solution.x[0], solution.x[1] * start_f
        if amplitude <= 0:
            raise ModelError("the oscillation amplitude came out negative")
        return float(amplitude), float(frequency)

    def ratio(self):
        """Test-mode frequency over the normal-mode f0 at the same unit counts."""
        _, frequency = self.solve()
        return frequency / self.reference.f0()


def summary(parameters, n3=6, n4=6, hd3_input_v=0.05):
    """Every model figure of one corner at the given unit counts."""
    loaded = Filter(parameters, n3, n4)
    unloaded = Filter(parameters, n3, n4, loaded=False)
    oscillator = Oscillator(parameters, n3, n4)
    amplitude, f_osc = oscillator.solve()
    f0 = loaded.f0()
    q = loaded.q()
    q_unloaded = unloaded.q()
    return {
        "f0_model_hz": f0,
        "q_model": q,
        "q_unloaded": q_unloaded,
        "q_shift_pct": error_pct(q, q_unloaded),
        "gain_model_db": 20 * math.log10(loaded.peak_gain()),
        "noise_uvrms": loaded.output_noise() * 1e6,
        "hd3_dbc": loaded.hd3_dbc(hd3_input_v),
        "amp_mvpk": amplitude * 1e3,
        "f_osc_hz": f_osc,
        "osc_ratio": f_osc / f0,
    }


def ratio_table(parameters):
    """f_osc / f0 at every unit count pair."""
    return {(n3, n4): Oscillator(parameters, n3, n4).ratio() for n3 in UNITS for n4 in UNITS}
