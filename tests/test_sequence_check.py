import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sequence_check", ROOT / "benches" / "sequence_check.py")
sequence_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequence_check)

CLOCK = sequence_check.CLOCK
LEVELS = {"SC": (0, 0), "OC": (1, 0), "EXT": (1, 1), "TR": (0, 1)}


def write_record(path, phases, code=64, vout=2.5, step=1e-6, start=0):
    """phases: list of (name, duration) or (name, duration, vrec); writes a record in wrdata's layout."""
    rows = []
    time = 0.0
    for phase in phases:
        name, duration = phase[:2]
        vrec = phase[2] if len(phase) > 2 else 0.0
        s0, s1 = LEVELS[name]
        for _ in range(max(2, int(round(duration / step)))):
            rows.append((time, s0 * vout, s1 * vout, vrec))
            time += step
    table = []
    for time, s0, s1, vrec in rows:
        values = [s0, s1, 0.0, vout, float(code), vrec, float(start)]
        line = []
        for value in values:
            line += [time, value]
        table.append(line)
    np.savetxt(path, np.array(table))


def good_cycle(code, sc_length=None):
    sc = sc_length if sc_length is not None else (code + 1) * CLOCK
    half = [("SC", sc), ("OC", 7e-3), ("EXT", 3e-6), ("TR", 2e-6)]
    return half * 2 + [("SC", 100e-6)]


def make_folder(tmp_path, phases, code=64, start=0):
    write_record(tmp_path / "sequence_record.txt", phases, code, start=start)
    return tmp_path


def open_cycle(code, sc_length=None):
    sc = sc_length if sc_length is not None else (code + 1) * CLOCK
    return [("OC", 600e-6, 1.2), ("EXT", 3e-6), ("TR", 2e-6), ("SC", sc), ("OC", 100e-6)]


def test_open_start_cycle_passes(tmp_path):
    figures = sequence_check.judge(make_folder(tmp_path, open_cycle(32), code=32, start=3))
    assert figures["phases_in_order"] == 1
    assert figures["sc_error_clocks"] < 0.1
    assert figures["sc_count"] == 1
    assert figures["extracted_peak_min_v"] == pytest.approx(1.2)


def test_open_start_without_following_open_circuit_fails(tmp_path):
    # the SC never hands over, so the cycle is not through and no SC length is known
    phases = open_cycle(32)[:-1]
    with pytest.raises(sequence_check.RecordError):
        sequence_check.judge(make_folder(tmp_path, phases, code=32, start=3))


def test_open_start_that_skips_extraction_fails(tmp_path):
    phases = [("OC", 600e-6), ("TR", 2e-6), ("SC", 33 * CLOCK), ("OC", 100e-6)]
    assert sequence_check.judge(make_folder(tmp_path, phases, code=32, start=3))["phases_in_order"] == 0


def test_open_start_record_read_as_reset_start_fails(tmp_path):
    # the same cycle under start 0 does not begin in SC
    assert sequence_check.judge(make_folder(tmp_path, open_cycle(32), code=32))["phases_in_order"] == 0


def test_reset_start_read_as_open_start_fails(tmp_path):
    assert sequence_check.judge(make_folder(tmp_path, good_cycle(64), start=3))["phases_in_order"] == 0


def test_open_start_short_circuit_twice_too_long_is_seen(tmp_path):
    phases = open_cycle(32, sc_length=66 * CLOCK)
    assert sequence_check.judge(make_folder(tmp_path, phases, code=32, start=3))["sc_error_clocks"] == pytest.approx(33, abs=0.1)


def test_good_sequence_passes(tmp_path):
    figures = sequence_check.judge(make_folder(tmp_path, good_cycle(64)))
    assert figures["phases_in_order"] == 1
    assert figures["sc_error_clocks"] < 0.1
    assert figures["sc_count"] == 2


def test_swapped_phases_fail(tmp_path):
    phases = good_cycle(64)
    phases[2], phases[3] = phases[3], phases[2]
    assert sequence_check.judge(make_folder(tmp_path, phases))["phases_in_order"] == 0


def test_missing_second_half_cycle_fails(tmp_path):
    phases = good_cycle(64)[:5]
    assert sequence_check.judge(make_folder(tmp_path, phases))["phases_in_order"] == 0


def test_forbidden_start_that_resets_passes(tmp_path):
    phases = [("TR", 0.5e-6)] + good_cycle(64)
    assert sequence_check.judge(make_folder(tmp_path, phases))["phases_in_order"] == 1


def test_forbidden_start_that_stays_in_transfer_fails(tmp_path):
    phases = [("TR", 5e-6)] + good_cycle(64)
    assert sequence_check.judge(make_folder(tmp_path, phases))["phases_in_order"] == 0


def test_short_circuit_twice_too_long_is_seen(tmp_path):
    figures = sequence_check.judge(make_folder(tmp_path, good_cycle(0, sc_length=2 * CLOCK), code=0))
    assert figures["sc_error_clocks"] == pytest.approx(1.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_short_circuit_in_either_order(tmp_path, first, second):
    code = 10
    half = [("OC", 7e-3), ("EXT", 3e-6), ("TR", 2e-6)]
    phases = [("SC", (code + 1 + first) * CLOCK)] + half + [("SC", (code + 1 - second) * CLOCK)] + half + [("SC", 1e-4)]
    figures = sequence_check.judge(make_folder(tmp_path, phases, code=code))
    assert figures["sc_error_clocks"] == pytest.approx(0.7, abs=0.05)


def test_missing_record_fails(tmp_path):
    make_folder(tmp_path, good_cycle(64))
    (tmp_path / "sequence_record.txt").unlink()
    with pytest.raises(sequence_check.RecordError):
        sequence_check.judge(tmp_path)


def test_garbled_record_fails(tmp_path):
    make_folder(tmp_path, good_cycle(64))
    (tmp_path / "sequence_record.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(sequence_check.RecordError):
        sequence_check.judge(tmp_path)


@pytest.mark.parametrize("first, second", [(2.7, 0.45), (0.45, 2.7)])
def test_lowest_extracted_peak_in_either_order(tmp_path, first, second):
    sc = [("SC", 65 * CLOCK)]
    phases = (sc + [("OC", 7e-3, first), ("EXT", 3e-6, 0.2), ("TR", 2e-6)]
              + sc + [("OC", 7e-3, second), ("EXT", 3e-6, 0.2), ("TR", 2e-6)] + [("SC", 1e-4)])
    figures = sequence_check.judge(make_folder(tmp_path, phases))
    assert figures["extracted_peak_min_v"] == pytest.approx(0.45, abs=1e-6)


def test_no_extraction_gives_no_peak_figure(tmp_path):
    phases = [("SC", 65 * CLOCK), ("OC", 7e-3, 1.5), ("SC", 1e-4)]
    figures = sequence_check.judge(make_folder(tmp_path, phases))
    assert "extracted_peak_min_v" not in figures
    assert figures["phases_in_order"] == 0


def test_report_exits_non_zero_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequence_check.report(sequence_check.judge, "sequence_check") == 1
    assert "sequence_check:" in capsys.readouterr().err
