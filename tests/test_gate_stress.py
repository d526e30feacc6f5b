import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gate_stress", ROOT / "benches" / "gate_stress.py")
gate_stress = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_stress)

TIME = np.linspace(0, 1e-6, 11)


def write_raw(path, vectors):
    names = ["time"] + list(vectors)
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([TIME] + [vectors[name] for name in vectors]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def device(name, kind, gate, source, drain, bulk):
    prefix = f"v(n.{name}.nsg13_hv_{kind}mos#"
    return {prefix + "gp)": gate, prefix + "si)": source, prefix + "di)": drain, prefix + "bp)": bulk}


def ramp(peak, at):
    values = np.zeros_like(TIME)
    values[at] = peak
    return values


def two_devices(first_gate, second_gate):
    zero = np.zeros_like(TIME)
    vectors = device("x1.xma", "n", ramp(first_gate, 3), zero, zero - ramp(0.3, 5), zero)
    vectors.update(device("x1.xmb", "p", zero, zero + 1.0, ramp(second_gate, 7), zero + 1.0))
    return vectors


def test_worst_gate_and_junction(tmp_path):
    write_raw(tmp_path / "switching.raw", two_devices(3.5, 2.0))
    gate, junction = gate_stress.worst(gate_stress.read_raw(tmp_path / "switching.raw"))
    assert gate[0] == pytest.approx(3.5)
    assert gate[1] == "x1.xma"
    assert gate[2] == pytest.approx(TIME[3])
    assert junction[0] == pytest.approx(1.0)
    assert junction[1] == "x1.xmb"


@pytest.mark.parametrize("first, second, name", [(3.1, 4.2, "x1.xmb"), (4.2, 3.1, "x1.xma")])
def test_worst_in_both_orders(tmp_path, first, second, name):
    vectors = two_devices(first, 0.0)
    vectors[[key for key in vectors if "xmb" in key and "di" in key][0]] = 1.0 + ramp(second - 1.0, 7)
    vectors[[key for key in vectors if "xmb" in key and "bp" in key][0]] = 1.0 + ramp(second - 1.0, 7)
    write_raw(tmp_path / "switching.raw", vectors)
    gate, _ = gate_stress.worst(gate_stress.read_raw(tmp_path / "switching.raw"))
    assert gate[1] == name
    assert gate[0] == pytest.approx(max(first, second))


def test_nmos_forward_bias(tmp_path):
    vectors = two_devices(1.0, 0.0)
    vectors.update(device("x1.xmb", "p", np.zeros_like(TIME), np.zeros_like(TIME),
                          np.zeros_like(TIME), np.zeros_like(TIME) + 1.0))
    write_raw(tmp_path / "switching.raw", vectors)
    _, junction = gate_stress.worst(gate_stress.read_raw(tmp_path / "switching.raw"))
    assert junction[1] == "x1.xma"
    assert junction[0] == pytest.approx(0.3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(gate_stress.RecordError):
        gate_stress.read_raw(tmp_path / "switching.raw")


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "switching.raw", two_devices(3.5, 2.0))
    data = (tmp_path / "switching.raw").read_bytes()
    (tmp_path / "switching.raw").write_bytes(data[:-16])
    with pytest.raises(gate_stress.RecordError):
        gate_stress.read_raw(tmp_path / "switching.raw")


def test_no_devices_fails(tmp_path):
    write_raw(tmp_path / "switching.raw", {"v(vout)": np.ones_like(TIME)})
    with pytest.raises(gate_stress.RecordError):
        gate_stress.worst(gate_stress.read_raw(tmp_path / "switching.raw"))


def test_device_missing_a_node_fails(tmp_path):
    vectors = two_devices(3.5, 2.0)
    del vectors["v(n.x1.xma.nsg13_hv_nmos#di)"]
    write_raw(tmp_path / "switching.raw", vectors)
    with pytest.raises(gate_stress.RecordError):
        gate_stress.worst(gate_stress.read_raw(tmp_path / "switching.raw"))
