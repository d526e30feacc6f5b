"""Linear harvester under ideal SSECE switching.

The harvester is the bench's equivalent circuit: a sine source Vs in series
with Lm, Rm and Cm, feeding the piezo capacitance Cp. The state is
x = [i_m, v_cm, v_p, s, c], where the source is Vs = amplitude * s and
(s, c) rotate at the drive frequency, so every phase is x' = A x and one
step of length dt is expm(A dt) x.
"""
import numpy as np

CP = 24e-9
K2 = 0.21
CM = K2 * CP
LM = 1932.0
RM = 24.8e3
CLOCK = 32e-6


def expm(matrix):
    # scaling and squaring with a 16-term Taylor series; the matrices are 5 x 5
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 17):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def phase_matrix(frequency, amplitude, open_circuit):
    omega = 2 * np.pi * frequency
    matrix = np.zeros((5, 5))
    matrix[0] = [-RM / LM, -1 / LM, -1 / LM, amplitude / LM, 0]
    matrix[1, 0] = 1 / CM
    if open_circuit:
        matrix[2, 0] = 1 / CP
    matrix[3, 4] = omega
    matrix[4, 3] = -omega
    return matrix


class Harvester:
    """Half-cycle stepping of SC then OC up to the peak, then an ideal extraction."""

    def __init__(self, frequency, amplitude=1.0, step=20e-6):
        self.frequency = frequency
        self.amplitude = amplitude
        self.step = step
        self.short = phase_matrix(frequency, amplitude, False)
        self.open = phase_matrix(frequency, amplitude, True)
        self.open_step = expm(self.open * step)

    def half_cycle(self, state, code):
        """From the start of SC to the peak. Returns (state at the peak, SC time, OC time)."""
        short_time = (code + 1) * CLOCK
        state = expm(self.short * short_time) @ state
        direction = np.sign(state[0]) or 1.0
        open_time = 0.0
        limit = int(2.0 / (self.frequency * self.step))
        for _ in range(limit):
            following = self.open_step @ state
            if np.sign(following[0]) != direction:
                break
            state = following
            open_time += self.step
        else:
            raise RuntimeError("no peak within two vibration periods")

        # bisection on the zero crossing of the mechanical current
        low, high = 0.0, self.step
        for _ in range(30):
            middle = 0.5 * (low + high)
            trial = expm(self.open * middle) @ state
            if np.sign(trial[0]) == direction:
                low = middle
            else:
                high = middle
        state = expm(self.open * low) @ state
        return state, short_time, open_time + low

    def steady_state(self, code, periods=400, tolerance=1e-7):
        """Run half-cycles until the peak settles; returns the start-of-SC state and the peak."""
        state = np.array([0.0, 0.0, 0.0, 0.0, 1.0])
        previous = None
        for _ in range(2 * periods):
            start = state.copy()
            state, short_time, open_time = self.half_cycle(state, code)
            peak = abs(state[2])
            state[2] = 0.0
            if previous is not None and abs(peak - previous) < tolerance * max(peak, 1e-12):
                return start, peak, short_time + open_time
            previous = peak
        raise RuntimeError(f"code {code} at {self.frequency} Hz did not settle")

    def approach(self, code, share):
        """Start for a run whose circuit shorts the piezo from t = 0.

        The mechanical state comes from the settled trajectory partway through an open
        circuit, with Cp empty. The offset sets the first peak to share times the settled
        one, and the mechanical amplitude is scaled so that the second peak is the settled
        one again. Returns the start state, the first peak and the time from start to it.
        """
        start, peak, _ = self.steady_state(code)
        _, short_time, open_time = self.half_cycle(start.copy(), code)
        opened = expm(self.short * short_time) @ start

        def run(offset, scale):
            state = expm(self.open * offset) @ opened
            state[:2] *= scale
            state[2] = 0.0
            first, sc_time, oc_time = self.half_cycle(state.copy(), code)
            following = first.copy()
            following[2] = 0.0
            second, _, _ = self.half_cycle(following, code)
            return state, abs(first[2]), sc_time + oc_time, abs(second[2])

        def settled_scale(offset):
            # the second peak grows with the mechanical amplitude
            low, high = 0.5, 1.5
            for _ in range(25):
                middle = 0.5 * (low + high)
                if run(offset, middle)[3] < peak:
                    low = middle
                else:
                    high = middle
            return 0.5 * (low + high)

        # the first peak falls as the offset grows
        target = share * peak
        low, high = 0.0, 0.8 * open_time
        if run(low, 1.0)[1] < target or run(high, settled_scale(high))[1] > target:
            raise RuntimeError(f"code {code}: no start gives a first peak of {target:.4g}")
        for _ in range(25):
            middle = 0.5 * (low + high)
            if run(middle, settled_scale(middle))[1] < target:
                high = middle
            else:
                low = middle
        state, first_peak, first_time, _ = run(low, settled_scale(low))
        return state, first_peak, first_time

    def before_peak(self, code, lead):
        """Settled state in the open circuit, lead seconds before the peak.

        Returns the state, with the piezo charged, the settled peak and the half-period.
        """
        start, peak, half_period = self.steady_state(code)
        _, short_time, open_time = self.half_cycle(start.copy(), code)
        if not 0 < lead < open_time:
            raise ValueError(f"lead {lead:g} s is outside the {open_time:g} s open circuit")
        state = expm(self.open * (open_time - lead)) @ (expm(self.short * short_time) @ start)
        return state, peak, half_period

    def power(self, code):
        """Harvested power with ideal extraction, W, from two settled half-cycles."""
        start, _, _ = self.steady_state(code)
        state = start
        energy, duration = 0.0, 0.0
        for _ in range(2):
            state, short_time, open_time = self.half_cycle(state, code)
            energy += 0.5 * CP * state[2] ** 2
            duration += short_time + open_time
            state[2] = 0.0
        return energy / duration


def source_phase_deg(state):
    """Phase of the sine source at the state, in degrees, for a SPICE SIN source."""
    return float(np.degrees(np.arctan2(state[3], state[4])) % 360.0)
