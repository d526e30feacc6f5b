import cmath
import math
from dataclasses import dataclass

import numpy as np

from . import harvester as bench

SILENT_PERIODS = 8  # OC without a pk for this long counts as a harvester too weak to arm


# HARVESTER

@dataclass(frozen=True)
class Harvester:
    cp: float
    cm: float
    lm: float
    rm: float

    @classmethod
    def bench(cls):
        return cls(bench.CP, bench.CM, bench.LM, bench.RM)

    @classmethod
    def from_figures(cls, k2, quality, cp, resonance_hz):
        for name, value in (("k2", k2), ("Q", quality), ("Cp", cp), ("resonance", resonance_hz)):
            if not math.isfinite(value):
                raise ValueError(f"harvester {name} must be a finite number, got {value}")
        if not 0.0 < k2 < 1.0:
            raise ValueError(f"harvester k2 must lie between 0 and 1, got {k2}")
        if quality <= 0.0:
            raise ValueError(f"harvester Q must be positive, got {quality}")
        if cp <= 0.0:
            raise ValueError(f"harvester Cp must be positive, got {cp}")
        if resonance_hz <= 0.0:
            raise ValueError(f"harvester short-circuit resonance must be positive, got {resonance_hz}")
        cm = k2 * cp
        lm = 1.0 / ((2.0 * math.pi * resonance_hz) ** 2 * cm)
        rm = math.sqrt(lm / cm) / quality
        return cls(cp, cm, lm, rm)


class Flow:
    """Exact solution of x' = A x through the eigenvectors of A."""

    def __init__(self, matrix):
        self.rates, self.vectors = np.linalg.eig(matrix)
        self.inverse = np.linalg.inv(self.vectors)

    def advance(self, state, duration):
        modes = self.inverse @ state
        return (self.vectors @ (np.exp(self.rates * duration) * modes)).real

    def component(self, state, index):
        """Coefficients a and rates r with x[index](t) = Re(sum a exp(r t))."""
        return self.vectors[index] * (self.inverse @ state)


def harvester_matrix(harvester, frequency, open_circuit, leakage):
    """State i_m, v_cm, v_p, s, c, with the source Vs = s and (s, c) rotating at the drive."""
    omega = 2.0 * math.pi * frequency
    matrix = np.zeros((5, 5))
    matrix[0] = [-harvester.rm / harvester.lm, -1.0 / harvester.lm, -1.0 / harvester.lm, 1.0 / harvester.lm, 0.0]
    matrix[1, 0] = 1.0 / harvester.cm
    if open_circuit:
        matrix[2, 0] = 1.0 / harvester.cp
        matrix[2, 2] = -leakage / harvester.cp
    matrix[3, 4] = omega
    matrix[4, 3] = -omega
    return matrix


def source_state(amplitude, phase):
    return np.array([0.0, 0.0, 0.0, amplitude * math.sin(phase), amplitude * math.cos(phase)])


def rescale_source(state, amplitude):
    state = state.copy()
    norm = math.hypot(state[3], state[4])
    if norm > 0.0:
        state[3:] *= amplitude / norm
    else:
        state[4] = amplitude
    return state


# SHORT CIRCUIT

def sc_end_edge(code):
    """Rising clock edge, counted from SC entry, on which the SC ends."""
    return max(code, 1) + 1


def sc_timing(start, code, clock):
    """End of an SC entered at start, and the index of its first rising edge."""
    first_edge = math.floor(start / clock) + 1
    return (first_edge + sc_end_edge(code) - 1) * clock, first_edge


def mean_sc_length(code, clock):
    # the entry falls anywhere inside a clock, so the SC lasts half a clock less on average
    return (sc_end_edge(code) - 0.5) * clock


# EXTRACTION

@dataclass(frozen=True)
class Extraction:
    duration: float
    current: float
    voltage: float


def peak_time(resistance, inductance, capacitance):
    alpha = resistance / (2.0 * inductance)
    if alpha == 0.0:
        return 0.5 * math.pi * math.sqrt(inductance * capacitance)
    omega_d = cmath.sqrt(1.0 / (inductance * capacitance) - alpha * alpha)
    return (cmath.atan(omega_d / alpha) / omega_d).real


def _rlc(v0, resistance, inductance, capacitance):
    alpha = resistance / (2.0 * inductance)
    omega_d = cmath.sqrt(1.0 / (inductance * capacitance) - alpha * alpha)
    if abs(omega_d) < 1e-9 * alpha:
        omega_d = complex(1e-9 * alpha)

    def state(time):
        decay = math.exp(-alpha * time)
        sine = cmath.sin(omega_d * time) / omega_d
        voltage = v0 * decay * (cmath.cos(omega_d * time) + alpha * sine)
        current = v0 / inductance * decay * sine
        return voltage.real, current.real

    return state


def extraction(v0, parameters, cp):
    """Series R-L-C from the piezo voltage at pk until vx reaches 0 V.

    Cp discharges through r_ext + the inductor's resistance. The nvc and M1 stop
    conducting when Cp is down to residual_v, and ZVC cannot come after the current
    peak, so EXT ends at whichever comes first.
    """
    resistance = parameters.r_ext_ohm + parameters.inductor_r_ohm
    inductance = parameters.inductor_h
    if v0 <= parameters.residual_v:
        return Extraction(0.0, 0.0, v0)
    state = _rlc(v0, resistance, inductance, cp)

    # current peak where v = R i
    end = peak_time(resistance, inductance, cp)
    voltage, current = state(end)
    if voltage >= parameters.residual_v:
        return Extraction(end, current, voltage)

    # residual reached first
    time = end
    for _ in range(30):
        voltage, current = state(time)
        step = (voltage - parameters.residual_v) / (-current / cp)
        time = min(max(time - step, 0.0), end)
        if abs(step) < 1e-15:
            break
    voltage, current = state(time)
    return Extraction(time, current, voltage)


# TRANSFER

@dataclass(frozen=True)
class Transfer:
    duration: float
    energy: float
    switch_off_current: float


def switch_off_current(parameters):
    return (parameters.comparator_offset_v / parameters.r_m2_ohm
            + parameters.comparator_delay_s * parameters.vout_v / parameters.inductor_h)


def transfer(i0, parameters):
    """Inductor into vout through r_tr + the inductor's resistance until M3 turns off."""
    vout = parameters.vout_v
    inductance = parameters.inductor_h
    resistance = parameters.r_tr_ohm + parameters.inductor_r_ohm
    i_off = switch_off_current(parameters)
    if i0 <= i_off:
        return Transfer(0.0, 0.0, i_off)
    if resistance < 1e-9:
        duration = (i0 - i_off) * inductance / vout
        charge = 0.5 * (i0 + i_off) * duration
        return Transfer(duration, vout * charge, i_off)
    final = -vout / resistance
    tau = inductance / resistance
    duration = tau * math.log((i0 - final) / (i_off - final))
    charge = (i0 - final) * tau * (1.0 - math.exp(-duration / tau)) + final * duration
    return Transfer(duration, vout * charge, i_off)


# OPEN CIRCUIT

@dataclass(frozen=True)
class Detector:
    arm: float
    early: float
    delay: float

    @classmethod
    def of(cls, parameters):
        return cls(parameters.arm_level_v, parameters.early_level_v, parameters.peak_delay_s)

    @classmethod
    def ideal(cls):
        return cls(0.0, math.inf, 0.0)


@dataclass(frozen=True)
class Firing:
    time: float          # from OC start
    voltage: float       # |v| at pk
    early: bool
    skipped: int         # lobes passed over before this one
    peak: float          # highest |v| of the extracted lobe


class Series:
    """x(t) = Re(sum a exp(r t)) for one state component, with its time derivatives."""

    def __init__(self, coefficients, rates):
        self.coefficients = coefficients
        self.rates = rates
        self.terms = list(zip(coefficients.tolist(), rates.tolist()))

    def grid(self, times):
        exponentials = np.exp(np.multiply.outer(times, self.rates))
        return ((exponentials @ self.coefficients).real,
                (exponentials @ (self.coefficients * self.rates)).real)

    def at(self, time, order=0):
        total = 0j
        for coefficient, rate in self.terms:
            total += coefficient * rate ** order * cmath.exp(rate * time)
        return total.real

    def root(self, low, high, level=0.0, order=0):
        """Crossing of the order-th derivative through level in [low, high], Newton kept in the bracket."""
        f_low = self.at(low, order) - level
        time = 0.5 * (low + high)
        for _ in range(40):
            value = self.at(time, order) - level
            if (value > 0.0) == (f_low > 0.0):
                low, f_low = time, value
            else:
                high = time
            slope = self.at(time, order + 1)
            trial = time - value / slope if slope != 0.0 else 0.5 * (low + high)
            if not low < trial < high:
                trial = 0.5 * (low + high)
            if abs(trial - time) < 1e-13 or high - low < 1e-13:
                return trial
            time = trial
        return time


class OpenCircuit:
    """Detector events on one stretch of OC from v = 0."""

    def __init__(self, flow, detector, half_period):
        self.flow = flow
        self.detector = detector
        self.step = half_period / 200.0
        self.horizon = 1.5 * half_period
        self.times = self.step * np.arange(int(self.horizon / self.step) + 1)

    def fire(self, state):
        """First pk from OC start, or (None, restart time, lobes passed) when none comes in the stretch.

        A restart time is a zero crossing of v, so the caller can start a fresh stretch there.
        """
        detector = self.detector
        series = Series(self.flow.component(state, 2), self.flow.rates)
        times = self.times
        voltage, slope = series.grid(times)
        count = len(times) - 1

        signs = np.sign(voltage)
        signs[0] = signs[1]
        crossings = list(np.nonzero(signs[1:-1] != signs[2:])[0] + 1)
        bounds = [0] + crossings + [count]

        lobe_start = 0.0
        skipped = 0
        for lobe in range(len(bounds) - 1):
            first, last = bounds[lobe], bounds[lobe + 1]
            closed = lobe < len(crossings)
            sign = signs[min(first + 1, count)]
            magnitude = sign * voltage[first:last + 1]

            def lobe_end():
                return series.root(times[last], times[last + 1]) if closed else math.inf

            if magnitude.max() < detector.arm:
                if not closed:
                    return None, lobe_start, skipped
                skipped += 1
                lobe_start = lobe_end()
                continue

            armed = np.nonzero(magnitude >= detector.arm)[0][0] + first
            candidates = []
            peak_time = None
            falling = np.nonzero(sign * slope[armed:last + 1] <= 0.0)[0]
            if len(falling):
                index = falling[0] + armed
                peak_time = series.root(max(times[max(index - 1, first)], lobe_start), times[index], order=1)
                candidates.append((peak_time + detector.delay, False))
            over = np.nonzero(magnitude >= detector.early)[0]
            if len(over):
                index = over[0] + first
                low = max(times[max(index - 1, first)], lobe_start)
                candidates.append((series.root(low, times[index], sign * detector.early), True))
            time, early = min(candidates) if candidates else (math.inf, False)

            if time > times[last]:
                if not closed:
                    return None, lobe_start, skipped
                end = lobe_end()
                if time >= end:
                    skipped += 1
                    lobe_start = end
                    continue
            value = abs(series.at(time))
            highest = abs(series.at(peak_time)) if peak_time is not None and peak_time < time else value
            return Firing(time, value, early, skipped, max(highest, value)), None, skipped
        return None, lobe_start, skipped


# INTERFACE

class NoFiring(RuntimeError):
    pass


class Interface:
    """Harvester under SSECE switching with the measured block parameters.

    With ideal=True the piezo is emptied at the true peak with no loss and no time,
    and the SC lasts exactly (code + 1) clocks, as in model/harvester.py.
    """

    def __init__(self, harvester, parameters, ideal=False):
        self.harvester = harvester
        self.parameters = parameters
        self.ideal = ideal
        self.detector = Detector.ideal() if ideal else Detector.of(parameters)
        self.leakage = 0.0 if ideal else parameters.leakage_s
        self._flows = {}

    def flows(self, frequency):
        if frequency not in self._flows:
            short = Flow(harvester_matrix(self.harvester, frequency, False, 0.0))
            opened = Flow(harvester_matrix(self.harvester, frequency, True, self.leakage))
            circuit = OpenCircuit(opened, self.detector, 0.5 / frequency)
            self._flows[frequency] = (short, opened, circuit)
        return self._flows[frequency]

    def sc_length(self, code):
        if self.ideal:
            return (code + 1) * self.parameters.clock_s
        return mean_sc_length(code, self.parameters.clock_s)

    def extract(self, voltage):
        """Energy into storage and the time EXT and TR take."""
        if self.ideal:
            return 0.5 * self.harvester.cp * voltage ** 2, 0.0
        ext = extraction(voltage, self.parameters, self.harvester.cp)
        tr = transfer(ext.current, self.parameters)
        return tr.energy, ext.duration + tr.duration

    def short(self, state, frequency, length):
        state = state.copy()
        state[2] = 0.0
        return self.flows(frequency)[0].advance(state, length)

    def open(self, state, frequency, limit=math.inf):
        """OC from v = 0 up to pk.

        Returns (state, elapsed, firing, lobes passed over). When no pk comes before
        limit, firing is None and the state is left at a zero crossing of v, where a
        new drive can take over and the OC can go on.
        """
        _, opened, circuit = self.flows(frequency)
        elapsed = 0.0
        skipped = 0
        while True:
            firing, restart, passed = circuit.fire(state)
            if firing is not None:
                firing = Firing(firing.time, firing.voltage, firing.early, firing.skipped + skipped, firing.peak)
                return opened.advance(state, firing.time), elapsed + firing.time, firing, firing.skipped
            skipped += passed
            if restart <= 0.0:
                restart = circuit.horizon
            state = opened.advance(state, restart)
            elapsed += restart
            if elapsed >= limit:
                return state, elapsed, None, skipped

    def finish(self, state, frequency, voltage):
        """EXT and TR, returning the state at the next SC entry, their duration and the energy into storage."""
        energy, duration = self.extract(voltage)

        # EXT and TR last a few us, so the mechanics see a shorted piezo through them
        return self.short(state, frequency, duration), duration, energy

    def half_cycle(self, state, frequency, sc_length):
        """One SC of the given length, OC to pk, EXT and TR.

        Returns (state at the next SC entry, elapsed time, firing, energy).
        """
        state = self.short(state, frequency, sc_length)
        state, open_time, firing, _ = self.open(state, frequency, SILENT_PERIODS / frequency)
        if firing is None:
            raise NoFiring(f"no pk within {SILENT_PERIODS} periods at {frequency:g} Hz")
        state, duration, energy = self.finish(state, frequency, firing.voltage)
        return state, sc_length + open_time + duration, firing, energy

    # STEADY STATE

    def steady_state(self, frequency, amplitude, code, guess=None):
        """Fixed point of the half-cycle map at the mean SC length.

        Returns (SC entry state, half-cycle record of the settled orbit). The orbit
        may span more than half a period when peaks are skipped.
        """
        omega = 2.0 * math.pi * frequency
        length = self.sc_length(code)
        scale = math.sqrt(self.harvester.lm / self.harvester.cm)

        if guess is None:
            state = source_state(amplitude, 0.0)
            for _ in range(80):
                state = self.half_cycle(state, frequency, length)[0]
        else:
            state = rescale_source(guess, amplitude)

        def unknowns(state):
            return np.array([state[0] * scale, state[1], math.atan2(state[3], state[4])])

        def compose(values):
            result = source_state(amplitude, values[2])
            result[0] = values[0] / scale
            result[1] = values[1]
            return result

        def residual(values):
            state = compose(values)
            following, elapsed, firing, energy = self.half_cycle(state, frequency, length)
            turns = max(1, round(omega * elapsed / math.pi))
            sign = -1.0 if turns % 2 else 1.0
            error = np.array([following[0] * scale - sign * values[0],
                              following[1] - sign * values[1],
                              omega * elapsed - turns * math.pi])
            return error, (following, elapsed, firing, energy, turns)

        values = unknowns(state)
        size = amplitude + 1e-30
        for _ in range(20):
            error, result = residual(values)
            if np.max(np.abs(error[:2])) < 1e-10 * size and abs(error[2]) < 1e-10:
                return compose(values), result
            jacobian = np.empty((3, 3))
            for column in range(3):
                delta = 1e-6 * (size if column < 2 else 1.0)
                shifted = values.copy()
                shifted[column] += delta
                jacobian[:, column] = (residual(shifted)[0] - error) / delta
            try:
                values = values - np.linalg.solve(jacobian, error)
            except np.linalg.LinAlgError:
                break

        # no convergence: settle by plain iteration instead
        state = compose(values)
        for _ in range(400):
            previous = state
            state, elapsed, firing, energy = self.half_cycle(state, frequency, length)
            if abs(abs(state[0]) - abs(previous[0])) < 1e-9 * abs(state[0]) + 1e-18:
                break
        following, elapsed, firing, energy = self.half_cycle(state, frequency, length)
        turns = max(1, round(omega * elapsed / math.pi))
        return state, (following, elapsed, firing, energy, turns)

    def steady_power(self, frequency, amplitude, code, guess=None):
        """Settled harvested power (W), settled pk voltage and the entry state.

        A drive too weak to arm the detector harvests nothing and reports a pk of 0 V.
        """
        try:
            state, (_, elapsed, firing, energy, _) = self.steady_state(frequency, amplitude, code, guess)
        except NoFiring:
            return 0.0, 0.0, None
        return energy / elapsed, firing.voltage, state

    def sweep(self, frequency, amplitude, codes=range(256)):
        """Settled power and pk voltage for each code, warm-started from its neighbour."""
        powers, peaks = np.zeros(len(codes)), np.zeros(len(codes))
        guess = None
        for index, code in enumerate(codes):
            powers[index], peaks[index], guess = self.steady_power(frequency, amplitude, code, guess)
        return powers, peaks


def energy_per_cycle(parameters, frequency, amplitude, code, harvester=None):
    """Settled energy into storage per vibration period, J, at the mean SC length."""
    interface = Interface(harvester or Harvester.bench(), parameters)
    power, _, _ = interface.steady_power(frequency, amplitude, code)
    return power / frequency
