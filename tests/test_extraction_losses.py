import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("extraction_losses", ROOT / "benches" / "extraction_losses.py")
extraction_losses = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extraction_losses)

VOUT = 2.5
PEAKS = (1e-3, 2e-3, 3e-3)


def write_record(path, m3_currents, peak=2.0, residual=0.5):
    """Peaks at 1, 2 and 3 ms; each followed by 4 us of EXT and 2 us of TR at 10 mA."""
    fine = [np.arange(start - 1e-6, start + 8e-6, 10e-9) for start in PEAKS]
    time = np.unique(np.concatenate([np.arange(0, 3.5e-3, 10e-6)] + fine))
    columns = {name: np.zeros_like(time) for name in extraction_losses.COLUMNS}
    columns["vout"][:] = VOUT
    for index, start in enumerate(PEAKS):
        before = (time >= start - 0.5e-3) & (time < start)
        extraction = (time >= start) & (time < start + 4e-6)
        transfer = (time >= start + 4e-6) & (time < start + 6e-6)
        after = (time >= start + 6e-6) & (time < start + 0.5e-3)
        columns["vpa"][before | extraction] = peak
        columns["vpa"][transfer | after] = residual
        columns["pk"][(time >= start) & (time < start + 0.2e-3)] = VOUT
        columns["s0"][extraction] = VOUT
        columns["s1"][extraction | transfer] = VOUT
        columns["il"][extraction | transfer] = 10e-3
        columns["vrec"][extraction] = 1.0
        columns["vx"][extraction] = 0.9
        columns["i_m1"][extraction] = 10e-3
        if index < len(m3_currents):
            columns["i_m3"][transfer] = m3_currents[index]
    table = []
    for row in range(len(time)):
        line = []
        for name in extraction_losses.COLUMNS:
            line += [time[row], columns[name][row]]
        table.append(line)
    np.savetxt(path / "extraction_record.txt", np.array(table))


def test_known_losses(tmp_path):
    write_record(tmp_path, [4e-3, 4e-3])
    figures = extraction_losses.judge(tmp_path)
    energy_in = 0.5 * 24e-9 * 2.0 ** 2
    assert figures["loss_efficiency_pct"] == pytest.approx(100 * 2.5 * 4e-3 * 2e-6 / energy_in, rel=0.03)
    assert figures["loss_residual_pct"] == pytest.approx(6.25, rel=1e-6)
    assert figures["loss_inductor_ext_pct"] == pytest.approx(100 * 1e-4 * 4.79 * 4e-6 / energy_in, rel=0.03)
    assert figures["loss_inductor_tr_pct"] == pytest.approx(100 * 1e-4 * 4.79 * 2e-6 / energy_in, rel=0.06)
    assert figures["loss_m1_pct"] == pytest.approx(100 * 0.1 * 10e-3 * 4e-6 / energy_in, rel=0.03)
    assert figures["loss_nvc_pct"] == pytest.approx(100 * (45e-9 - 40e-9) / energy_in, rel=0.1)
    assert figures["loss_m2_pct"] == 0
    total = sum(value for name, value in figures.items() if name != "loss_efficiency_pct")
    assert total + figures["loss_efficiency_pct"] == pytest.approx(100)


@pytest.mark.parametrize("currents, expected", [([4e-3, 3e-3], 3e-3), ([3e-3, 4e-3], 3e-3)])
def test_lower_half_cycle_is_reported(tmp_path, currents, expected):
    write_record(tmp_path, currents)
    figures = extraction_losses.judge(tmp_path)
    energy_in = 0.5 * 24e-9 * 2.0 ** 2
    assert figures["loss_efficiency_pct"] == pytest.approx(100 * 2.5 * expected * 2e-6 / energy_in, rel=0.03)


def test_missing_record_fails(tmp_path):
    with pytest.raises(extraction_losses.RecordError):
        extraction_losses.judge(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "extraction_record.txt").write_text("0 1 2\n1 x 3\n")
    with pytest.raises(extraction_losses.RecordError):
        extraction_losses.judge(tmp_path)


def test_single_peak_fails(tmp_path):
    write_record(tmp_path, [4e-3, 4e-3])
    record = np.loadtxt(tmp_path / "extraction_record.txt")
    np.savetxt(tmp_path / "extraction_record.txt", record[record[:, 0] < 1.5e-3])
    with pytest.raises(extraction_losses.RecordError):
        extraction_losses.judge(tmp_path)
