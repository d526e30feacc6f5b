import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import harvester as bench  # noqa: E402
from model.figures import ideal_optimum, search_drive  # noqa: E402
from model.parameters import load, replace  # noqa: E402
from model.run import Profile, simulate  # noqa: E402
from model.search import FixedCode  # noqa: E402
from model.ssece import (Harvester, Interface, energy_per_cycle, extraction, sc_timing,  # noqa: E402
                         switch_off_current, transfer)

TYPICAL = load(ROOT / "tests" / "cases" / "model_params_typ.json")
CLOCK = 32e-6
SEARCH_DRIVE = 1.4625     # benches/harvester_conditions.inc, drive_search
RATED_DRIVE = 2.19613     # drive_rated


@pytest.fixture(scope="module")
def interface():
    return Interface(Harvester.bench(), TYPICAL)


# SHORT CIRCUIT

@pytest.mark.parametrize("start_clocks, code, end_clocks, first_edge", [
    (10.3, 3, 14, 11),      # edges 11, 12, 13, 14
    (10.3, 0, 12, 11),      # code 0 still waits for edge 2
    (10.3, 1, 12, 11),
    (10.0, 1, 12, 11),      # entry on an edge: that edge is not counted
    (10.999, 64, 75, 11),
])
def test_sc_ends_on_the_counted_edge(start_clocks, code, end_clocks, first_edge):
    end, edge = sc_timing(start_clocks * CLOCK, code, CLOCK)
    assert end == pytest.approx(end_clocks * CLOCK, rel=1e-12)
    assert edge == first_edge


def test_first_sc_of_a_run_follows_the_clock(interface):
    result = simulate(interface, Profile.constant(52.0, SEARCH_DRIVE, 2), FixedCode(186))
    lengths = np.array([record.sc_length for record in result.records]) / CLOCK
    assert lengths[0] == pytest.approx(187.0)
    entries = np.array([record.entry for record in result.records])
    for entry, length in zip(entries, lengths):
        assert entry / CLOCK + length == pytest.approx(math.floor(entry / CLOCK) + 187.0)


# EXTRACTION AND TRANSFER

def test_lossless_extraction_ends_at_the_lc_quarter():
    lossless = replace(TYPICAL, r_ext_ohm=0.0, inductor_r_ohm=0.0, residual_v=0.0)
    result = extraction(2.8, lossless, 24e-9)
    assert result.duration == pytest.approx(0.5 * math.pi * math.sqrt(220e-6 * 24e-9), rel=1e-9)
    assert result.current == pytest.approx(2.8 / math.sqrt(220e-6 / 24e-9), rel=1e-9)


def test_extraction_matches_the_2x2_system():
    result = extraction(2.8, TYPICAL, 24e-9)
    resistance = TYPICAL.r_ext_ohm + TYPICAL.inductor_r_ohm
    matrix = np.array([[0.0, -1.0 / 24e-9], [1.0 / 220e-6, -resistance / 220e-6]])
    voltage, current = bench.expm(matrix * result.duration) @ np.array([2.8, 0.0])
    assert result.voltage == pytest.approx(TYPICAL.residual_v, abs=1e-9)
    assert voltage == pytest.approx(result.voltage, rel=1e-6)
    assert current == pytest.approx(result.current, rel=1e-6)
    assert 25e-3 < result.current < 27.5e-3


def test_extraction_stops_at_the_current_peak_when_residual_is_low():
    result = extraction(2.8, replace(TYPICAL, residual_v=0.05), 24e-9)
    resistance = TYPICAL.r_ext_ohm + TYPICAL.inductor_r_ohm
    assert result.voltage == pytest.approx(resistance * result.current, rel=1e-9)
    assert result.voltage > 0.05


def test_peak_below_the_residual_gives_nothing():
    result = extraction(0.45, TYPICAL, 24e-9)
    assert result.current == 0.0
    assert transfer(result.current, TYPICAL).energy == 0.0


def test_switch_off_current():
    assert switch_off_current(TYPICAL) == pytest.approx(0.4e-3 / 1.4 + 12e-9 * 2.5 / 220e-6, rel=1e-12)
    assert switch_off_current(TYPICAL) == pytest.approx(0.42208e-3, rel=1e-4)


def test_lossless_transfer_delivers_the_inductor_energy():
    ideal = replace(TYPICAL, r_tr_ohm=0.0, inductor_r_ohm=0.0, comparator_offset_v=0.0, comparator_delay_s=0.0)
    result = transfer(26e-3, ideal)
    assert result.energy == pytest.approx(0.5 * 220e-6 * 26e-3 ** 2, rel=1e-9)
    assert result.duration == pytest.approx(220e-6 * 26e-3 / 2.5, rel=1e-9)


def test_transfer_energy_balance():
    result = transfer(26e-3, TYPICAL)
    resistance = TYPICAL.r_tr_ohm + TYPICAL.inductor_r_ohm
    times = np.linspace(0.0, result.duration, 20001)
    final = -2.5 / resistance
    current = (26e-3 - final) * np.exp(-times * resistance / 220e-6) + final
    assert current[-1] == pytest.approx(result.switch_off_current, rel=1e-9)
    loss = resistance * np.trapezoid(current ** 2, times)
    stored = 0.5 * 220e-6 * (26e-3 ** 2 - current[-1] ** 2)
    assert result.energy + loss == pytest.approx(stored, rel=1e-6)


# HARVESTER

def test_ideal_switching_reproduces_the_bench_model():
    ideal = Interface(Harvester.bench(), TYPICAL, ideal=True)
    reference = bench.Harvester(52.0)
    for code in (0, 64):
        power, peak, _ = ideal.steady_power(52.0, 1.0, code)
        assert power == pytest.approx(reference.power(code), rel=2e-6)


def test_search_drive_matches_the_bench_conditions():
    drive, best = search_drive(Harvester.bench(), TYPICAL)
    assert best == 188
    assert drive == pytest.approx(SEARCH_DRIVE, rel=1e-4)
    ideal = Interface(Harvester.bench(), TYPICAL, ideal=True)
    assert 2.8 / ideal.steady_power(52.0, 1.0, 64)[1] == pytest.approx(RATED_DRIVE, rel=1e-5)


def test_harvester_from_its_figures():
    harvester = Harvester.from_figures(0.21, 25.0, 24e-9, 51.0)
    assert harvester.lm == pytest.approx(1932.0, rel=1e-3)
    assert harvester.rm == pytest.approx(24.8e3, rel=2e-3)
    for arguments in ((1.2, 25.0, 24e-9, 51.0), (0.21, 0.0, 24e-9, 51.0), (0.21, 25.0, -24e-9, 51.0),
                      (0.21, 25.0, 24e-9, 0.0)):
        with pytest.raises(ValueError):
            Harvester.from_figures(*arguments)


def test_energy_per_cycle_at_rated_drive():
    energy = energy_per_cycle(TYPICAL, 52.0, RATED_DRIVE, 64)
    ideal = 2.0 * 0.5 * 24e-9 * 2.8 ** 2
    assert 0.7 * ideal < energy < 0.85 * ideal


def test_leakage_lowers_the_peak(interface):
    dry = Interface(Harvester.bench(), replace(TYPICAL, leakage_s=0.0))
    leaky = Interface(Harvester.bench(), replace(TYPICAL, leakage_s=4e-7))
    assert leaky.steady_power(52.0, SEARCH_DRIVE, 128)[1] < dry.steady_power(52.0, SEARCH_DRIVE, 128)[1] - 0.02


# OPEN CIRCUIT

def test_pk_comes_the_delay_after_the_peak(interface):
    state, _ = interface.steady_state(52.0, SEARCH_DRIVE, 128)
    prompt = Interface(Harvester.bench(), replace(TYPICAL, peak_delay_s=0.0))
    entry = interface.short(state, 52.0, interface.sc_length(128))
    _, late, firing_late, _ = interface.open(entry, 52.0)
    _, early, firing_prompt, _ = prompt.open(entry, 52.0)
    assert late - early == pytest.approx(1.5e-4, rel=1e-6)
    assert firing_prompt.voltage == pytest.approx(firing_prompt.peak, rel=1e-9)
    assert firing_late.voltage < firing_prompt.voltage


def test_early_extraction_at_the_measured_level(interface):
    state, _ = interface.steady_state(52.0, SEARCH_DRIVE, 186)
    _, _, firing, _ = interface.open(interface.short(state * 1.3, 52.0, interface.sc_length(186)), 52.0)
    assert firing.early
    assert firing.voltage == pytest.approx(TYPICAL.early_level_v, abs=1e-6)


def test_long_code_at_56_hz_skips_a_peak(interface):
    _, (_, elapsed, firing, _, turns) = interface.steady_state(56.0, SEARCH_DRIVE, 240)
    assert turns == 2
    assert firing.skipped == 1
    assert elapsed / CLOCK > 340
    result = simulate(interface, Profile.constant(56.0, SEARCH_DRIVE, 4), FixedCode(240))
    entries = np.array([math.floor(record.entry / CLOCK) for record in result.records])
    assert np.all(np.diff(entries) > 340)


def test_drive_too_weak_to_arm_harvests_nothing(interface):
    power, peak, _ = interface.steady_power(52.0, 0.05, 128)
    assert power == 0.0 and peak == 0.0
    result = simulate(interface, Profile((0.0, 10.0, 20.0), (52.0, 52.0, 52.0), (0.05, SEARCH_DRIVE, SEARCH_DRIVE),
                                         True), FixedCode(128))
    assert result.power(1, 8) == 0.0
    assert result.power(15, 20) > 1e-6
