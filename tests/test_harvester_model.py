import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from harvester import CLOCK, Harvester  # noqa: E402

SHARE = 0.45


@pytest.fixture(scope="module")
def unit():
    return Harvester(52.0)


@pytest.fixture(scope="module")
def approaches(unit):
    return {code: unit.approach(code, SHARE) for code in (0, 64)}


@pytest.mark.parametrize("code", [0, 64])
def test_first_peak_is_the_asked_share(unit, approaches, code):
    _, settled_peak, _ = unit.steady_state(code)
    state, first_peak, first_time = approaches[code]
    assert first_peak == pytest.approx(SHARE * settled_peak, rel=1e-4)
    assert state[2] == 0.0
    assert state[0] != 0.0

    end, short_time, open_time = unit.half_cycle(state.copy(), code)
    assert abs(end[2]) == pytest.approx(first_peak, rel=1e-6)
    assert short_time + open_time == pytest.approx(first_time, rel=1e-6)
    assert short_time == pytest.approx((code + 1) * CLOCK)


@pytest.mark.parametrize("code", [0, 64])
def test_second_peak_is_the_settled_one(unit, approaches, code):
    _, settled_peak, half_period = unit.steady_state(code)
    state, _, first_time = approaches[code]
    first, _, _ = unit.half_cycle(state.copy(), code)
    first[2] = 0.0
    second, _, _ = unit.half_cycle(first, code)
    assert abs(second[2]) == pytest.approx(settled_peak, rel=1e-4)
    assert first_time < 0.75 * half_period


def test_smaller_share_needs_a_shorter_open_circuit(unit, approaches):
    _, _, shorter = unit.approach(0, 0.25)
    assert shorter < 0.8 * approaches[0][2]


def test_unreachable_share_fails(unit):
    with pytest.raises(RuntimeError):
        unit.approach(0, 1.5)
