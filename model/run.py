import math
from dataclasses import dataclass, field

import numpy as np

from .ssece import NoFiring, rescale_source, sc_timing, source_state


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    """Drive frequency and amplitude from each row's start on; the last row ends the run.

    Starts are in seconds, or in vibration periods counted by the drive's own phase.
    A new row takes over at the next SC entry, or at a zero crossing of the piezo
    voltage in an OC that has not fired.
    """

    starts: tuple
    frequencies: tuple
    amplitudes: tuple
    in_periods: bool = False

    def __post_init__(self):
        count = len(self.starts)
        if count < 2:
            raise ProfileError("a profile needs at least two rows (a start and an end)")
        if len(self.frequencies) != count or len(self.amplitudes) != count:
            raise ProfileError("every profile row needs a start, a frequency and an amplitude")
        for row, (start, frequency, amplitude) in enumerate(zip(self.starts, self.frequencies, self.amplitudes)):
            for name, value in (("start", start), ("frequency", frequency), ("amplitude", amplitude)):
                if not math.isfinite(value):
                    raise ProfileError(f"profile row {row + 1}: {name} is not a finite number")
            if frequency <= 0.0:
                raise ProfileError(f"profile row {row + 1}: frequency must be above 0 Hz, got {frequency}")
            if amplitude < 0.0:
                raise ProfileError(f"profile row {row + 1}: amplitude must not be negative, got {amplitude}")
        if self.starts[0] != 0.0:
            raise ProfileError("the first profile row must start at 0")
        if any(later <= earlier for earlier, later in zip(self.starts, self.starts[1:])):
            raise ProfileError("profile starts must increase from row to row")

    @classmethod
    def constant(cls, frequency, amplitude, periods):
        return cls((0.0, float(periods)), (frequency, frequency), (amplitude, amplitude), True)

    @classmethod
    def step(cls, first, second, amplitude, at_period, periods):
        return cls((0.0, float(at_period), float(periods)), (first, second, second),
                   (amplitude, amplitude, amplitude), True)

    def row(self, time, phase):
        position = phase / (2.0 * math.pi) if self.in_periods else time
        index = 0
        while index + 1 < len(self.starts) and position >= self.starts[index + 1]:
            index += 1
        return index

    def ended(self, time, phase):
        return self.row(time, phase) == len(self.starts) - 1


@dataclass
class Record:
    entry: float
    code: int
    sc_length: float
    peak_voltage: float
    highest: float
    early: bool
    skipped: int
    energy: float
    end: float
    phase_end: float
    frequency: float
    amplitude: float


@dataclass
class Result:
    records: list
    breaks: list = field(default_factory=list)   # (time, phase, omega) where the drive changed

    def time_at_phase(self, phase):
        for time, start, omega in reversed(self.breaks):
            if phase >= start:
                return time + (phase - start) / omega
        return 0.0

    def harvested(self, times):
        """Energy into storage up to each time.

        Each extraction's energy is spread over the half-period before its TR end, so
        the power of a period does not depend on which side of its edge a pk falls.
        """
        ends = np.array([record.end for record in self.records])
        entries = np.array([max(record.entry, record.end - 0.5 / record.frequency) for record in self.records])
        energies = np.array([record.energy for record in self.records])
        before = np.concatenate([[0.0], np.cumsum(energies)])
        index = np.clip(np.searchsorted(entries, times, side="right") - 1, 0, len(entries) - 1)
        share = np.clip((times - entries[index]) / (ends[index] - entries[index]), 0.0, 1.0)
        return before[index] + share * energies[index]

    def boundaries(self, first_period, last_period):
        return np.array([self.time_at_phase(2.0 * math.pi * period)
                         for period in range(first_period - 1, last_period + 1)])

    def periods(self):
        """Per vibration period: number, start time, frequency, amplitude, code and harvested power."""
        if not self.records:
            return []
        last = int(self.records[-1].phase_end // (2.0 * math.pi))
        times = self.boundaries(1, last)
        energy = np.diff(self.harvested(times))
        entries = np.array([record.entry for record in self.records])
        rows = []
        for period in range(last):
            start, end = times[period], times[period + 1]
            record = self.records[max(0, np.searchsorted(entries, end, side="right") - 1)]
            rows.append((period + 1, start, record.frequency, record.amplitude, record.code,
                         energy[period] / (end - start)))
        return rows

    def power(self, first_period, last_period):
        """Mean harvested power over periods first_period to last_period, counted from 1."""
        start = self.time_at_phase(2.0 * math.pi * (first_period - 1))
        end = self.time_at_phase(2.0 * math.pi * last_period)
        energy = np.diff(self.harvested(np.array([start, end])))[0]
        return energy / (end - start)


def simulate(interface, profile, controller, start_state=None, start_code=0):
    """Runs the interface with the controller over the profile.

    Without a start state the harvester starts settled at start_code for the first
    row's drive, at an SC entry at t = 0.
    """
    clock = interface.parameters.clock_s
    row = 0
    frequency, amplitude = profile.frequencies[0], profile.amplitudes[0]
    if start_state is None:
        try:
            start_state, _ = interface.steady_state(frequency, amplitude, start_code)
        except NoFiring:
            start_state = source_state(amplitude, 0.0)
    state = rescale_source(start_state, amplitude)
    time, phase = 0.0, 0.0
    result = Result([], [(0.0, 0.0, 2.0 * math.pi * frequency)])

    def follow(time, phase):
        nonlocal row, frequency, amplitude, state
        current = profile.row(time, phase)
        if current != row:
            row = current
            frequency, amplitude = profile.frequencies[row], profile.amplitudes[row]
            state = rescale_source(state, amplitude)
            result.breaks.append((time, phase, 2.0 * math.pi * frequency))

    def limit(time, phase):
        remaining = profile.starts[row + 1] - (phase / (2.0 * math.pi) if profile.in_periods else time)
        return remaining / frequency if profile.in_periods else remaining

    while True:
        follow(time, phase)
        if profile.ended(time, phase):
            break
        entry = time
        code, _ = controller.entry(math.floor(time / clock) + 1)
        end, _ = sc_timing(time, code, clock)
        state = interface.short(state, frequency, end - time)
        phase += 2.0 * math.pi * frequency * (end - time)
        time = end

        skipped = 0
        while True:
            state, elapsed, firing, passed = interface.open(state, frequency, max(limit(time, phase), 1e-9))
            skipped += passed
            time += elapsed
            phase += 2.0 * math.pi * frequency * elapsed
            if firing is not None:
                break
            follow(time, phase)
            if profile.ended(time, phase):
                return result

        controller.peak(firing.voltage)
        state, duration, energy = interface.finish(state, frequency, firing.voltage)
        time += duration
        phase += 2.0 * math.pi * frequency * duration
        result.records.append(Record(entry, code, end - entry, firing.voltage, firing.peak, firing.early,
                                     skipped, energy, time, phase, frequency, amplitude))
    return result
