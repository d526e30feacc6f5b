from dataclasses import dataclass

import numpy as np

FIRST_STEP_LOG = 6          # step 64
RESTART_STEP_LOG = 3        # step 8 after a hold
SKIP_CLOCKS = 340
HOLD_WINDOWS = 1024
REVERSALS_TO_HOLD = 4
WINDOW_PERIODS = 16


class PowerSense:
    """Two strobes of the sense comparator, inputs swapped between them."""

    def __init__(self, parameters, offset=None, seed=1, window=WINDOW_PERIODS):
        self.ratio = parameters.sense_ratio
        self.sign = parameters.sense_sign
        self.offset = parameters.sense_offset_v if offset is None else offset
        self.noise = parameters.sense_noise_v

        # the older hold drifts for the whole window it is held
        self.droop = parameters.sense_droop_v * window / WINDOW_PERIODS
        self.random = np.random.default_rng(seed)

    def difference(self, newer, older):
        # the older hold has drifted by droop since it was sampled
        return self.ratio * (newer - older) - self.droop

    def better(self, newer, older):
        seen = self.sign * self.difference(newer, older)
        first_up = seen + self.offset + self.noise * self.random.standard_normal() > 0.0
        second_up = -seen + self.offset + self.noise * self.random.standard_normal() > 0.0
        return first_up and not second_up


@dataclass
class Decision:
    entry: int           # SC entry count at the decision
    code: int            # code after the decision
    step: int
    better: bool
    holding: bool


class Search:
    """Perturb-and-observe search of rtl/ssece_ctrl.sv, one call per SC entry.

    The last OC of a window is tracked, and the decision is taken in the first SC of
    the next window, which still runs at the old code. After four reversals at step 1
    the code is held for 1024 windows. The search then moves up by 8 without a
    comparison, as after reset, and goes on from there.
    """

    def __init__(self, sense, window=WINDOW_PERIODS):
        self.sense = sense
        self.last_entry = 2 * window - 1
        self.code = 0
        self.direction_up = True
        self.step_log = FIRST_STEP_LOG
        self.entry_index = 0
        self.entries = 0
        self.last_edge = None
        self.tracking = False
        self.newer = None
        self.older = None
        self.skipped = False
        self.reversals = 0
        self.hold_left = 0
        self.decisions = []

    def entry(self, first_edge):
        """SC entry whose first clock edge is first_edge: the SC's code and whether its OC is tracked."""
        code = self.code
        tracked = self.entry_index == self.last_entry
        self.tracking = tracked

        if self.last_edge is not None and first_edge - self.last_edge > SKIP_CLOCKS:
            self.skipped = True
        self.last_edge = first_edge

        if self.entry_index == 0:
            self.decide()
        self.entry_index = 0 if self.entry_index >= self.last_entry else self.entry_index + 1
        self.entries += 1
        return code, tracked

    def peak(self, voltage):
        """Sample taken at pk by the tracking hold."""
        if self.tracking:
            self.newer = voltage
            self.tracking = False

    def decide(self):
        if self.newer is None:
            self.skipped = False
            return
        if self.hold_left:
            self.hold_left -= 1
            if not self.hold_left:
                self.step_log = RESTART_STEP_LOG
                self.direction_up = True
                self.newer = None
            better = True
        else:
            if self.older is None:
                better = True
            else:
                better = self.sense.better(self.newer, self.older) and not self.skipped
            self.move(better)
        self.older = self.newer
        self.newer = None
        self.skipped = False
        self.decisions.append(Decision(self.entries, self.code, 1 << self.step_log, better, bool(self.hold_left)))

    def move(self, better):
        step_before = self.step_log
        direction_before = self.direction_up

        # step rule
        direction = self.direction_up if better else not self.direction_up
        step_log = self.step_log if better or self.step_log == 0 else self.step_log - 1
        target = self.code + (1 << step_log) if direction else self.code - (1 << step_log)

        # bound rule: reverse, halve and move inward in the same decision
        if not 0 <= target <= 255:
            direction = not direction
            if step_log:
                step_log -= 1
            target = self.code + (1 << step_log) if direction else self.code - (1 << step_log)

        self.code = target & 0xFF
        self.direction_up = direction
        self.step_log = step_log

        if step_before == 0 and direction != direction_before:
            self.reversals += 1
            if self.reversals == REVERSALS_TO_HOLD:
                self.reversals = 0
                self.hold_left = HOLD_WINDOWS


class FixedCode:
    """search_en low: every SC takes code_in."""

    def __init__(self, code):
        self.code = code

    def entry(self, first_edge):
        return self.code, False

    def peak(self, voltage):
        pass
