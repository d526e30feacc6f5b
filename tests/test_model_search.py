import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.figures import calibration  # noqa: E402
from model.parameters import load, replace  # noqa: E402
from model.run import Profile, simulate  # noqa: E402
from model.search import HOLD_WINDOWS, PowerSense, Search  # noqa: E402
from model.ssece import Harvester, Interface  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = load(CASES / "model_params_typ.json")
SWAPPED = load(CASES / "model_params_typ_sign_minus.json")
QUIET = replace(TYPICAL, sense_noise_v=0.0, sense_droop_v=0.0)
SEARCH_DRIVE = 1.4625
DIVIDED = 1.0 / TYPICAL.sense_ratio   # peak difference that gives 1 V at the comparator


# DECISION RULE

def test_higher_newer_peak_is_better_with_the_right_sign():
    sense = PowerSense(QUIET)
    assert sense.better(2.0 + 10e-3 * DIVIDED, 2.0)
    assert not sense.better(2.0 - 10e-3 * DIVIDED, 2.0)


def test_swapped_sign_calls_a_lower_peak_better():
    sense = PowerSense(replace(QUIET, sense_sign=-1))
    assert not sense.better(2.0 + 10e-3 * DIVIDED, 2.0)
    assert sense.better(2.0 - 10e-3 * DIVIDED, 2.0)


@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3])
@pytest.mark.parametrize("difference", [0.2e-3, -0.2e-3])
def test_split_strobes_count_as_worse(offset, difference):
    sense = PowerSense(QUIET, offset=offset)
    assert not sense.better(2.0 + difference * DIVIDED, 2.0)


def test_droop_scales_with_the_window():
    # the older hold falls by 1 mV over a 16-period window, so equal peaks read as better
    drooping = replace(QUIET, sense_droop_v=-1e-3)
    assert PowerSense(drooping, window=16).better(2.0, 2.0)
    assert not PowerSense(drooping, window=4).better(2.0, 2.0)


def test_rising_older_hold_reads_as_worse():
    rising = replace(QUIET, sense_droop_v=1e-3)
    assert not PowerSense(rising, window=16).better(2.0, 2.0)


def test_noise_comes_from_two_seeded_strobes():
    noisy = replace(QUIET, sense_offset_v=0.0, sense_noise_v=1e-3)
    sense = PowerSense(noisy, seed=7)
    rate = sum(sense.better(2.0, 2.0) for _ in range(20000)) / 20000
    assert rate == pytest.approx(0.25, abs=0.015)
    first, again = PowerSense(noisy, seed=3), PowerSense(noisy, seed=3)
    assert [first.better(2.0, 2.0) for _ in range(50)] == [again.better(2.0, 2.0) for _ in range(50)]


# STEP RULE

class Scripted:
    def __init__(self, answers):
        self.answers = list(answers)

    def better(self, newer, older):
        return self.answers.pop(0) if self.answers else False


def decide(search, windows, interval=300):
    """Runs whole windows of SC entries; returns the code after each decision."""
    codes = []
    edge = 0
    for _ in range(windows * 2 * 16):
        edge += interval
        count = len(search.decisions)
        search.entry(edge)
        search.peak(2.0)
        if len(search.decisions) > count:
            codes.append(search.code)
    return codes


def test_always_better_from_code_0():
    search = Search(Scripted([True] * 20))
    assert decide(search, 11) == [64, 128, 192, 160, 128, 96, 64, 32, 0, 16]


def test_always_worse_halves_then_holds_then_searches_again():
    search = Search(Scripted([False] * 2000))
    codes = decide(search, 12)
    assert codes == [64, 32, 48, 40, 44, 42, 43, 42, 43, 42, 43]
    assert search.hold_left == HOLD_WINDOWS
    codes = decide(search, HOLD_WINDOWS + 2)
    assert set(codes[:HOLD_WINDOWS]) == {43}
    assert codes[HOLD_WINDOWS:] == [51, 47]


@pytest.mark.parametrize("code, up, step_log, better, expected", [
    (240, True, 6, True, 208),    # up by 64 would pass 255: down by 32
    (16, False, 6, True, 48),     # down by 64 would pass 0: up by 32
    (255, True, 0, True, 254),
    (0, False, 0, False, 1),      # a worse result turns up by itself
])
def test_bound_reverses_halves_and_moves_inward(code, up, step_log, better, expected):
    search = Search(Scripted([]))
    search.code, search.direction_up, search.step_log = code, up, step_log
    search.move(better)
    assert search.code == expected
    assert search.direction_up == (expected > code)


def test_skipped_peak_makes_the_window_worse():
    search = Search(Scripted([True] * 10))
    assert decide(search, 3) == [64, 128]
    edge = 3 * 32 * 300
    for index in range(33):
        edge += 400 if index == 10 else 300
        search.entry(edge)
        search.peak(2.0)
    assert [decision.code for decision in search.decisions[-2:]] == [192, 160]
    assert search.decisions[-2].better and not search.decisions[-1].better


# WHOLE RUNS

@pytest.fixture(scope="module")
def optimum():
    return Interface(Harvester.bench(), TYPICAL).steady_power(52.0, SEARCH_DRIVE, 186)[0]


def share(parameters, optimum):
    search = Search(PowerSense(parameters, seed=1))
    result = simulate(Interface(Harvester.bench(), parameters), Profile.constant(52.0, SEARCH_DRIVE, 500), search)
    return 100.0 * result.power(451, 500) / optimum, search.code


def test_swapped_sense_drives_the_search_away(optimum):
    right, right_code = share(TYPICAL, optimum)
    wrong, wrong_code = share(SWAPPED, optimum)
    assert right > 95.0 and 176 <= right_code <= 196
    assert wrong < 60.0 and wrong_code < 64


# Of the offsets 7 mV and 7 mV +- 7.5 mV, only 14.5 mV is large enough to stop the search at its first step.
@pytest.mark.parametrize("nominal, worst", [(7e-3, 1), (-7e-3, 2)])
def test_calibration_takes_the_worst_offset(optimum, nominal, worst):
    parameters = replace(TYPICAL, sense_offset_v=nominal, sense_offset_sigma_v=2.5e-3)
    interface = Interface(Harvester.bench(), parameters)
    lowest, shares, _ = calibration(interface, parameters, 52.0, SEARCH_DRIVE, optimum)
    assert lowest == shares[worst]
    assert shares[worst] < 60.0
    assert min(share for index, share in enumerate(shares) if index != worst) > 95.0
