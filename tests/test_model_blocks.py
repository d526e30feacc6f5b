import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agreement  # noqa: E402
import model_blocks as blocks  # noqa: E402

HENRY = 220e-6
SERIES = 4.79


def ladder(rows):
    return "\n".join(f"decision {delta} {first} {second}" for delta, first, second in rows) + "\n"


# DECISION LADDER

def test_decision_sign_and_offset():
    # strobe 1 flips between -2 and -1 mV, strobe 2 between 3 and 4 mV, so
    # offset = sign * (edge_1 - edge_2) / 2 = (-1.5 - 3.5) / 2 = -2.5 mV
    rows = [(-8, 1, 0), (-2, 1, 0), (-1, 0, 0), (3, 0, 0), (4, 0, 1), (8, 0, 1)]
    figures = blocks.decision_figures(ladder(rows))
    assert figures["sense_sign"] == 1
    assert figures["sense_offset_v"] == pytest.approx(-2.5e-3)


def test_decision_reversed_sign():
    rows = [(-8, 0, 1), (-4, 0, 1), (-1, 0, 1), (1, 1, 0), (8, 1, 0)]
    figures = blocks.decision_figures(ladder(rows))
    assert figures["sense_sign"] == -1
    assert figures["sense_offset_v"] == pytest.approx(0.0, abs=1e-12)


def test_decision_positive_offset_both_up():
    rows = [(-32, 1, 0), (-16, 1, 0), (-8, 1, 1), (8, 1, 1), (16, 0, 1), (32, 0, 1)]
    figures = blocks.decision_figures(ladder(rows))
    assert figures["sense_offset_v"] == pytest.approx(12e-3)


@pytest.mark.parametrize("rows", [
    [(-8, 1, 1), (-1, 1, 1), (0, 1, 1), (1, 1, 1), (8, 1, 1)],
    [(-8, 1, 0), (-1, 0, 0), (0, 1, 0), (1, 0, 1), (8, 0, 1)],
    [(-8, 1, 0), (-1, 1, 0)],
])
def test_decision_garbled_fails(rows):
    with pytest.raises(blocks.BlockError):
        blocks.decision_figures(ladder(rows))


def test_decision_empty_fails():
    with pytest.raises(blocks.BlockError):
        blocks.decision_figures("no decisions here\n")


# PRINTED FIGURES

def test_leakage_sign():
    figures = blocks.leakage_figures("leakage_a = -2.8e-7\nleakage_level_v = 2.8\n")
    assert figures["leakage_s"] == pytest.approx(1e-7)
    with pytest.raises(blocks.BlockError):
        blocks.leakage_figures("leakage_a = 2.8e-7\nleakage_level_v = 2.8\n")


def test_detector_takes_the_longer_delay_in_both_orders():
    for first, second in ((0.14, 0.16), (0.16, 0.14)):
        text = f"pk_delay_ms = {first}\nthreshold_v = 3.17\npk_delay_ms = {second}\n"
        assert blocks.detector_figures(text)["peak_delay_s"] == pytest.approx(0.16e-3)


def test_noise_divides_by_gain():
    assert blocks.noise_figures("gain_dc = 86\nonoise_total_v = 8.6e-3\n")["sense_noise_v"] == pytest.approx(1e-4)
    with pytest.raises(blocks.BlockError):
        blocks.noise_figures("gain_dc = 86\nonoise_total_v = nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.noise_figures("onoise_total_v = 1e-3\n")


# EXTRACTION RECORD

def synthetic_record(r_ext=6.0, r_tr=3.0, vout=2.5, peak=2.8, residual=0.6, delay=20e-9, r_m2=1.5):
    """One EXT and TR with known resistances, integrated by small steps."""
    step = 1e-9
    time, piezo, current = [0.0], [peak], [0.0]
    # OC before pk
    for _ in range(1000):
        time.append(time[-1] + step)
        piezo.append(peak)
        current.append(0.0)
    t_pk = time[-1]
    v, i = peak, 0.0
    while v > residual:
        di = (v - (r_ext + SERIES) * i) / HENRY * step
        v -= i / 24e-9 * step
        i += di
        time.append(time[-1] + step)
        piezo.append(v)
        current.append(i)
    t_end_ext = time[-1]
    vx_zero = t_end_ext - delay
    while i > 0:
        i -= (vout + (r_tr + SERIES) * i) / HENRY * step
        time.append(time[-1] + step)
        piezo.append(residual)
        current.append(i)
    t_off = time[-1]
    for _ in range(200):
        time.append(time[-1] + step)
        piezo.append(0.0)
        current.append(0.0)
    time = np.array(time)
    current = np.array(current)
    record = {"time": time, "pa": np.array(piezo), "pb": np.zeros_like(time), "il": current,
              "vout": np.full_like(time, vout)}
    record["pk"] = np.where(time >= t_pk, vout, 0.0)
    record["s0"] = np.where(time < t_end_ext, vout, 0.0)
    record["s1"] = np.where((time >= t_pk) & (time < t_off), vout, 0.0)
    vx = np.where(time < t_end_ext, np.array(piezo) - r_ext * current, -r_m2 * current)
    vx = np.where((time >= vx_zero) & (time < t_end_ext), -1e-3, vx)
    vx = np.where(time < t_pk, 0.0, vx)
    record["vx"] = vx
    return record


def test_extraction_recovers_known_resistances():
    figures = blocks.extraction_figures(synthetic_record(), HENRY, SERIES)
    assert figures["r_ext_ohm"] == pytest.approx(6.0, rel=0.05)
    assert figures["r_tr_ohm"] == pytest.approx(3.0, rel=0.1)
    assert figures["r_m2_ohm"] == pytest.approx(1.5, rel=0.01)
    assert figures["residual_v"] == pytest.approx(0.6, abs=0.01)
    assert figures["comparator_delay_s"] == pytest.approx(20e-9, abs=3e-9)


def test_extraction_tells_the_paths_apart():
    low = blocks.extraction_figures(synthetic_record(r_ext=3.0, r_tr=6.0), HENRY, SERIES)
    high = blocks.extraction_figures(synthetic_record(r_ext=6.0, r_tr=3.0), HENRY, SERIES)
    assert low["r_ext_ohm"] < high["r_ext_ohm"] and low["r_tr_ohm"] > high["r_tr_ohm"]


def test_extraction_without_pk_fails():
    record = synthetic_record()
    record["pk"] = np.zeros_like(record["time"])
    with pytest.raises(blocks.BlockError):
        blocks.extraction_figures(record, HENRY, SERIES)


def test_record_missing_or_short_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_record(tmp_path / "none.txt", ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_record(short, ["a", "b"])


# WHOLE-CIRCUIT DECK

DECK = """extraction: a short stand-in
.param code=64
.param peak=2.8 scale={peak/2.8}
.param tstop=20m
.control
tran 2n $&tstop 0 4u
.endc
.end
"""


def test_deck_takes_peak_and_stop(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text(DECK)
    deck = blocks.whole_circuit_deck(tmp_path, "cut", "header.spice", "netlist.spice", source, stop=0.95e-3, peak=2.2)
    lines = deck.read_text().splitlines()
    assert lines[0] == "cut: extraction: a short stand-in"
    assert ".param peak=2.2 scale={peak/2.8}" in lines
    assert "tran 2n 0.00095 0 4u" in lines
    assert blocks.whole_circuit_deck(tmp_path, "same", "h", "n", source).read_text().count("peak=2.8 ") == 1


@pytest.mark.parametrize("text, options", [
    (DECK.replace(".param peak=2.8 ", ".param amp=2.8 "), {"peak": 2.2}),
    (DECK.replace(".param peak=2.8 ", ".param peak=high "), {"peak": 2.2}),
    (DECK.replace("tran 2n", "tran 2n $&tstop 0 4u\ntran 2n"), {"stop": 1e-3}),
    (DECK, {"stop": -1e-3}),
    (DECK, {"peak": 28.0}),
])
def test_deck_garbled_fails(tmp_path, text, options):
    source = tmp_path / "source.sp"
    source.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.whole_circuit_deck(tmp_path, "cut", "h", "n", source, **options)


def test_stop_after_each_peak(tmp_path):
    conditions = tmp_path / "conditions.inc"
    conditions.write_text(".param open_c64_vp=2.76 open_c64_lead=6.0e-04 open_c64_half=9.6e-03\n"
                          ".param low_c64_lead=1e-03 low_c64_half=9.6e-03\n")
    # lead, the pk delay limit and the transfer window, then one half-period for each later pk
    assert blocks.extraction_stop(1, conditions) == pytest.approx(0.95e-3)
    assert blocks.extraction_stop(2, conditions) == pytest.approx(10.55e-3)
    with pytest.raises(blocks.BlockError):
        blocks.extraction_stop(0, conditions)


@pytest.mark.parametrize("text", [".param open_c64_lead=6.0e-04\n",
                                  ".param open_c64_lead=6.0e-04 open_c64_half=9.6ms\n",
                                  ".param open_c64_lead=6e-4 open_c64_half=9.6e-3 open_c64_half=9.7e-3\n"])
def test_stop_without_conditions_fails(tmp_path, text):
    conditions = tmp_path / "conditions.inc"
    conditions.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.extraction_stop(1, conditions)


def test_project_conditions_give_a_stop_past_the_first_transfer():
    assert 0.8e-3 < blocks.extraction_stop(1) < 1.2e-3


# HALF-CYCLE ENERGY

def pulse_record(vout=2.5, current=0.01, width=2e-6):
    """pk at 1, 11 and 21 ms, each followed by an M3 pulse, and one stray pulse before the first."""
    time = np.arange(0.0, 22e-3, 0.1e-6)
    pk = np.zeros_like(time)
    for start in (1e-3, 11e-3, 21e-3):
        pk[(time >= start) & (time < start + 0.2e-3)] = vout
    i_m3 = np.zeros_like(time)
    for start, scale in ((0.5e-3, 1.0), (1.05e-3, 1.0), (11.05e-3, 0.5), (21.05e-3, 1.0)):
        i_m3[(time >= start) & (time < start + width)] = scale * current
    return {"time": time, "pk": pk, "vout": np.full_like(time, vout), "i_m3": i_m3}


def test_half_cycle_energies_between_pks():
    # 2.5 V * 10 mA * 2 us = 50 nJ from pk to pk, half of it in the second half-cycle
    first, second = blocks.half_cycle_energies(pulse_record(), 2)
    assert first == pytest.approx(50e-9, rel=0.01)
    assert second == pytest.approx(25e-9, rel=0.01)


def test_half_cycle_energies_need_the_closing_pk():
    with pytest.raises(blocks.BlockError):
        blocks.half_cycle_energies(pulse_record(), 3)
    record = pulse_record()
    record["pk"] = np.zeros_like(record["time"])
    with pytest.raises(blocks.BlockError):
        blocks.half_cycle_energies(record, 1)


def test_half_cycle_energy_from_storage_fails():
    with pytest.raises(blocks.BlockError):
        blocks.half_cycle_energies(pulse_record(current=-0.01), 1)


# AGREEMENT

def test_error_sign_and_size():
    assert agreement.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert agreement.error_pct(90.0, 100.0) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        agreement.error_pct(100.0, 0.0)
