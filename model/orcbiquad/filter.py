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


def interpolate_units(value_4, value_8, units):
    """An integrator figure with `units` units on and 8 - units off.

    Four units change from off to on between the two measurements, so one unit on
    in place of off adds a quarter of the difference."""
    return value_4 + (units - 4) * (value_8 - value_4) / 4


def error_pct(value, reference):
    return abs(value - reference) / abs(reference) * 100.0


def at_frequency(parameters, frequency_hz):
    """The parameter set with every complex figure read from the sweep at frequency_hz,
    by linear interpolation, which is exact for a constant conductance and capacitance."""
    sweep = parameters["sweep"]
    grid = sweep["frequency_hz"]
    if not grid[0] <= frequency_hz <= grid[-1]:
        raise ModelError(f"{frequency_hz:.4g} Hz is outside the blocks' sweep, {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    view = dict(parameters)
    view["conditions"] = dict(parameters["conditions"], frequency_hz=frequency_hz)
    for group, figures in sweep.items():
        if group == "frequency_hz":
            continue
        view[group] = dict(parameters[group])
        for key, values in figures.items():
            view[group][key] = complex(np.interp(frequency_hz, grid, [v.real for v in values]),
                                       np.interp(frequency_hz, grid, [v.imag for v in values]))
    return view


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

    @classmethod
    def at_own_f0(cls, parameters, n3=6, n4=6, loaded=True):
        """The normal-mode filter with its blocks read at its own f0, where the AC bench
        finds the peak."""
        frequency = cls(parameters, n3, n4, loaded=loaded).f0()
        for _ in range(6):
            tuned = cls(at_frequency(parameters, frequency), n3, n4, loaded=loaded)
            found = tuned.f0()
            if abs(found / frequency - 1) < 1e-6:
                return tuned
            frequency = found
        raise ModelError("f0 did not settle with the blocks read at f0")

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


class Lookup:
    """An odd curve over its slope at zero, tabulated on a uniform grid for time steps."""

    def __init__(self, compression, points=4001):
        self.reach = compression.reach
        self.step = 2 * self.reach / (points - 1)
        grid = np.linspace(-self.reach, self.reach, points)
        self.values = (compression.curve(grid) / compression.slope).tolist()
        self.last = points - 2

    def __call__(self, voltage):
        """Value and slope at voltage."""
        position = (voltage + self.reach) / self.step
        index = int(position)
        if not 0 <= index <= self.last:
            raise ModelError(f"swing {voltage:.3g} V is beyond the measured curve")
        low, high = self.values[index], self.values[index + 1]
        return low + (position - index) * (high - low), (high - low) / self.step


def linear(voltage):
    return voltage, 1.0


class Oscillator:
    """The test-mode loop as the two node equations in time: the ngm's measured curve
    against the node losses, Gm2, Gm3 and Gm4 on the unit's measured curve at their own
    inputs, and each transconductor's excess phase as a delay.

    linear_integrators=True keeps Gm3 and Gm4 at their small-signal transconductance,
    which leaves the part of the frequency shift that does not come from compression."""

    STEPS_PER_PERIOD = 256
    WINDOW_PERIODS = 8
    MAX_PERIODS = 400
    PERIOD_TOLERANCE = 1e-6
    AMPLITUDE_TOLERANCE = 1e-5

    def __init__(self, parameters, n3=6, n4=6, linear_integrators=False):
        self.n3, self.n4 = n3, n4
        self.reference = Filter.at_own_f0(parameters, n3, n4)
        self.compression = Compression(parameters["unit_curve"]["v"], parameters["unit_curve"]["i"])
        # the ngm draws current against its voltage, so its curve is taken negated
        self.ngm_curve = Compression(parameters["ngm_curve"]["v"], [-i for i in parameters["ngm_curve"]["i"]])
        self.linear_integrators = linear_integrators

        # blocks read at the oscillation frequency, found by the describing function
        self._read_at(parameters, parameters["conditions"]["frequency_hz"])
        frequency = self.describing_function()[1]
        for _ in range(6):
            self._read_at(at_frequency(parameters, frequency), frequency)
            found = self.describing_function()[1]
            if abs(found / frequency - 1) < 1e-6:
                break
            frequency = found
        else:
            raise ModelError("the oscillation frequency did not settle with the blocks read there")

    def _read_at(self, parameters, frequency_hz):
        self.filter = Filter(parameters, self.n3, self.n4, test_mode=True)
        on = Admittance.measured(parameters["ngm"]["y_node1_on"], frequency_hz)
        self.ngm_conductance = -on.conductance
        self.f_ref = frequency_hz

    def take_out(self, node, name, admittance):
        """Put `admittance` in place of one load of node 1 or 2 (normal mode's value, say)."""
        loads = self.filter.node1 if node == 1 else self.filter.node2
        if name not in loads:
            raise ModelError(f"node {node} has no load {name}")
        loads[name] = admittance
        self.filter.y1 = sum(self.filter.node1.values(), Admittance(0.0, 0.0))
        self.filter.y2 = sum(self.filter.node2.values(), Admittance(0.0, 0.0))

    def describing_function(self):
        """Amplitude and frequency from the fundamental alone, the first guess of solve()."""
        f = self.filter
        integrator_gain = (lambda a: 1.0) if self.linear_integrators else self.compression.gain

        def residual(amplitude, frequency_hz):
            omega = 2 * math.pi * frequency_hz
            v2 = f.gm3(omega) * integrator_gain(amplitude) * amplitude / f.y2(omega)
            # the measured node-1 admittance holds the ngm's small-signal slope, so only
            # its loss of slope with amplitude is added
            ngm = self.ngm_conductance * (1.0 - self.ngm_curve.gain(amplitude))
            return (f.y1(omega) + ngm + f.gm2(omega) * self.compression.gain(amplitude)
                    + f.gm4(omega) * integrator_gain(abs(v2)) * v2 / amplitude)

        scale = f.gm2.magnitude
        start_f = self.reference.natural_frequency()
        if self.ngm_conductance <= scale:
            raise ModelError("the ngm does not outweigh Gm2: no oscillation")
        reach = 0.9 * min(self.ngm_curve.reach, self.compression.reach)
        start_a = optimize.brentq(lambda a: self.ngm_conductance * self.ngm_curve.gain(a) - scale,
                                  1e-4, reach)

        def equations(x):
            balance = residual(x[0], x[1] * start_f)
            return [balance.real / scale, balance.imag / scale]

        solution = optimize.root(equations, [start_a, 1.0], method="hybr")
        if not solution.success or solution.x[0] <= 0 or np.hypot(*equations(solution.x)) > 1e-6:
            raise ModelError(f"no oscillation found: {solution.message}")
        return float(solution.x[0]), float(solution.x[1] * start_f)

    def _lags(self):
        """Each transconductor's small-signal gain with the lag's magnitude taken out, and its delay."""
        omega = 2 * math.pi * self.f_ref
        return [(block.magnitude / math.hypot(1.0, omega * block.delay_s), block.delay_s)
                for block in (self.filter.gm2, self.filter.gm3, self.filter.gm4)]

    def solve(self):
        """Half the peak-to-peak swing of node 1 (V differential) and the frequency of the
        settled oscillation."""
        f = self.filter
        c1, g1 = f.y1.capacitance, f.y1.conductance
        c2, g2 = f.y2.capacitance, f.y2.conductance
        (k2, t2), (k3, t3), (k4, t4) = self._lags()
        unit = Lookup(self.compression)
        integrator = linear if self.linear_integrators else unit
        ngm = Lookup(self.ngm_curve)
        g_ngm = self.ngm_conductance

        # Each block's delay of a nanosecond or less enters as i = gm (f(v) - delay f'(v) dv/dt),
        # its first-order expansion, because as a state of its own it would be stiff against
        # the step. The node slopes then come from a 2 by 2 solve.
        def rates(v1, v2):
            u1, du1 = unit(v1)
            w1, dw1 = integrator(v1)
            w2, dw2 = integrator(v2)
            n1, _ = ngm(v1)
            drive1 = -g1 * v1 - g_ngm * (v1 - n1) - k2 * u1 - k4 * w2
            drive2 = k3 * w1 - g2 * v2
            a11, a12 = c1 - k2 * t2 * du1, -k4 * t4 * dw2
            a21, a22 = k3 * t3 * dw1, c2
            determinant = a11 * a22 - a12 * a21
            return ((drive1 * a22 - a12 * drive2) / determinant,
                    (a11 * drive2 - a21 * drive1) / determinant)

        amplitude, frequency = self.describing_function()
        h = 1.0 / (frequency * self.STEPS_PER_PERIOD)
        state = [amplitude, 0.0]
        slope = rates(*state)
        time, crossings, peaks, troughs = 0.0, [], [], []
        recent = [state[0]] * 3
        high, low = -math.inf, math.inf
        for _ in range(self.MAX_PERIODS * self.STEPS_PER_PERIOD):
            a = slope
            b = rates(state[0] + 0.5 * h * a[0], state[1] + 0.5 * h * a[1])
            c = rates(state[0] + 0.5 * h * b[0], state[1] + 0.5 * h * b[1])
            e = rates(state[0] + h * c[0], state[1] + h * c[1])
            new = [x + h / 6 * (p + 2 * q + 2 * r + s) for x, p, q, r, s in zip(state, a, b, c, e)]
            slope = rates(*new)

            # extremes by a parabola through the last three samples
            recent = recent[1:] + [new[0]]
            bend = recent[0] - 2 * recent[1] + recent[2]
            if bend != 0 and (recent[1] - recent[0]) * (recent[2] - recent[1]) <= 0:
                offset = 0.5 * (recent[0] - recent[2]) / bend
                top = recent[1] - 0.25 * (recent[0] - recent[2]) * offset
                high, low = max(high, top), min(low, top)

            if state[0] < 0 <= new[0]:
                crossings.append(time + h * self._crossing(state[0], a[0] * h, new[0], slope[0] * h))
                peaks.append(high)
                troughs.append(low)
                high, low = -math.inf, math.inf
                settled = self._settled(crossings, peaks, troughs)
                if settled:
                    return settled
            state = new
            time += h
        raise ModelError("the oscillation did not settle")

    @staticmethod
    def _crossing(start, start_slope, stop, stop_slope):
        """Zero of the cubic Hermite segment over one step, as a fraction of the step."""
        def value(x):
            return ((2 * x ** 3 - 3 * x ** 2 + 1) * start + (x ** 3 - 2 * x ** 2 + x) * start_slope
                    + (-2 * x ** 3 + 3 * x ** 2) * stop + (x ** 3 - x ** 2) * stop_slope)
        return optimize.brentq(value, 0.0, 1.0, xtol=1e-12)

    def _settled(self, crossings, peaks, troughs):
        """Swing and frequency once the last periods stop moving, else None."""
        window = self.WINDOW_PERIODS
        if len(crossings) < 2 * window + 2:
            return None
        periods = np.diff(crossings)
        swing = 0.5 * (np.array(peaks[1:]) - np.array(troughs[1:]))
        if swing[-1] < 1e-6:
            raise ModelError("the oscillation died out")
        period, period_before = np.mean(periods[-window:]), np.mean(periods[-2 * window:-window])
        amplitude, amplitude_before = np.mean(swing[-window:]), np.mean(swing[-2 * window:-window])
        if (abs(period / period_before - 1) > self.PERIOD_TOLERANCE
                or abs(amplitude / amplitude_before - 1) > self.AMPLITUDE_TOLERANCE):
            return None
        return float(amplitude), float(1.0 / period)

    def ratio(self):
        """Test-mode frequency over the normal-mode f0 at the same unit counts."""
        _, frequency = self.solve()
        return frequency / self.reference.f0()


def frequency_shift(parameters, n3=6, n4=6):
    """d = 1 - f_osc/f0 in percent, split into the compression of Gm3 and Gm4 and a
    constant part, and the constant part by the test-mode load taken out of the model.

    Each source is the change of the constant part when that load takes its normal-mode
    value (the ngm keeps its negative conductance) or, for the harmonics, when the
    time-domain solution gives way to the describing function."""
    full = Oscillator(parameters, n3, n4)
    f0 = full.reference.f0()
    _, f_osc = full.solve()
    linear = Oscillator(parameters, n3, n4, linear_integrators=True)
    _, f_linear = linear.solve()
    _, f_fundamental = linear.describing_function()
    d = 100 * (1 - f_osc / f0)
    constant = 100 * (1 - f_linear / f0)

    # the normal-mode values at the frequency where the linear loop's blocks are read
    view = linear.filter.parameters
    f_ref = view["conditions"]["frequency_hz"]
    ngm, comparator = view["ngm"], view["comparator"]
    on = Admittance.measured(ngm["y_node1_on"], f_ref)
    idle = Admittance.measured(ngm["y_node1_idle"], f_ref)
    changes = {
        "ngm_load": [(1, "ngm", Admittance(on.conductance, idle.capacitance)),
                     (2, "ngm", Admittance.measured(ngm["y_node2_idle"], f_ref))],
        "comparator": [(1, "comparator", Admittance.measured(comparator["y_off"], f_ref))],
    }
    sources = {}
    for name, loads in changes.items():
        oscillator = Oscillator(parameters, n3, n4, linear_integrators=True)
        for node, load, admittance in loads:
            oscillator.take_out(node, load, admittance)
        sources[name] = constant - 100 * (1 - oscillator.solve()[1] / f0)
    sources["harmonics"] = constant - 100 * (1 - f_fundamental / f0)
    sources["rest"] = constant - sum(sources.values())
    return {
        "d_pct": d,
        "d_constant_pct": constant,
        "d_compression_pct": d - constant,
        **{f"d_{name}_pct": value for name, value in sources.items()},
    }


def summary(parameters, n3=6, n4=6, hd3_input_v=0.05):
    """Every model figure of one corner at the given unit counts."""
    loaded = Filter.at_own_f0(parameters, n3, n4)
    unloaded = Filter.at_own_f0(parameters, n3, n4, loaded=False)
    oscillator = Oscillator(parameters, n3, n4)
    amplitude, f_osc = oscillator.solve()
    amplitude_df, f_osc_df = oscillator.describing_function()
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
        "amp_df_mvpk": amplitude_df * 1e3,
        "osc_ratio_df": f_osc_df / f0,
        **frequency_shift(parameters, n3, n4),
    }


def ratio_table(parameters):
    """f_osc / f0 at every unit count pair."""
    return {(n3, n4): Oscillator(parameters, n3, n4).ratio() for n3 in UNITS for n4 in UNITS}


def centre_table(tables):
    """Midpoint of the least and greatest ratio at every code, over several corners' tables."""
    if len(tables) < 2:
        raise ModelError("a centre needs the tables of at least two corners")
    codes = set(tables[0])
    if any(set(table) != codes for table in tables):
        raise ModelError("the corners' tables cover different codes")
    return {code: 0.5 * (min(t[code] for t in tables) + max(t[code] for t in tables))
            for code in sorted(codes)}
