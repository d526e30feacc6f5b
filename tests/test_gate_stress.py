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


def write_listing(path, devices):
    """An expanded listing with one line for each (name, kind, drain, gate, source, bulk)."""
    lines = [" 10 : * a comment line", " 11 : vout vout 0 3.3"]
    for number, (name, kind, drain, gate, source, bulk) in enumerate(devices, 20):
        lines.append(f" {number} : n.{name}.nsg13_hv_{kind}mos {drain} {gate} {source} {bulk}"
                     f" {name}:sg13g2_hv_{kind}mos_psp w=1e-06 l=5e-07")
    path.write_text("\n".join(lines) + "\n")


def ramp(peak, at):
    values = np.zeros_like(TIME)
    values[at] = peak
    return values


DEVICES = [("x1.xma", "n", "d1", "g1", "0", "0"), ("x1.xmb", "p", "d2", "g2", "s2", "s2")]


def nets(first_gate, second_drain):
    """x1.xma: NMOS with its gate pulsed and its drain pulled 0.3 V below ground.
    x1.xmb: PMOS on a 1 V well with its gate at ground and its drain pulsed."""
    zero = np.zeros_like(TIME)
    return {"v(g1)": ramp(first_gate, 3), "v(d1)": zero - ramp(0.3, 5),
            "v(g2)": zero, "v(s2)": zero + 1.0, "v(d2)": 1.0 + ramp(second_drain - 1.0, 7)}


def measure(tmp_path, vectors, devices=DEVICES):
    write_raw(tmp_path / "switching.raw", vectors)
    write_listing(tmp_path / "switching_devices.txt", devices)
    return gate_stress.worst(gate_stress.read_raw(tmp_path / "switching.raw"),
                             gate_stress.read_listing(tmp_path / "switching_devices.txt"))


def test_worst_gate_and_junction(tmp_path):
    gate, junction = measure(tmp_path, nets(3.5, 2.0))
    assert gate[0] == pytest.approx(3.5)
    assert gate[1] == "x1.xma"
    assert gate[2] == pytest.approx(TIME[3])
    assert junction[0] == pytest.approx(1.0)
    assert junction[1] == "x1.xmb"
    assert junction[2] == pytest.approx(TIME[7])


@pytest.mark.parametrize("first, second, name", [(3.1, 4.2, "x1.xmb"), (4.2, 3.1, "x1.xma")])
def test_worst_in_both_orders(tmp_path, first, second, name):
    gate, _ = measure(tmp_path, nets(first, second))
    assert gate[1] == name
    assert gate[0] == pytest.approx(max(first, second))


def test_gate_to_source_counts(tmp_path):
    # the PMOS gate at ground against its 1 V source, nothing else moving
    gate, _ = measure(tmp_path, nets(0.0, 1.0))
    assert gate[1] == "x1.xmb"
    assert gate[0] == pytest.approx(1.0)


def test_nmos_forward_bias(tmp_path):
    _, junction = measure(tmp_path, nets(1.0, 1.0))
    assert junction[1] == "x1.xma"
    assert junction[0] == pytest.approx(0.3)


def test_pins_read_in_listing_order(tmp_path):
    # drain at 3 V and gate at 1 V: 2 V across the oxide, 3 V if drain and gate were swapped
    vectors = {"v(dc)": np.zeros_like(TIME) + 3.0, "v(gc)": np.zeros_like(TIME) + 1.0}
    gate, _ = measure(tmp_path, vectors, [("x1.xmc", "n", "dc", "gc", "0", "0")])
    assert gate[0] == pytest.approx(2.0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(gate_stress.RecordError):
        gate_stress.read_raw(tmp_path / "switching.raw")


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "switching.raw", nets(3.5, 2.0))
    data = (tmp_path / "switching.raw").read_bytes()
    (tmp_path / "switching.raw").write_bytes(data[:-16])
    with pytest.raises(gate_stress.RecordError):
        gate_stress.read_raw(tmp_path / "switching.raw")


def test_missing_listing_fails(tmp_path):
    with pytest.raises(gate_stress.RecordError):
        gate_stress.read_listing(tmp_path / "switching_devices.txt")


def test_listing_without_devices_fails(tmp_path):
    write_listing(tmp_path / "switching_devices.txt", [])
    with pytest.raises(gate_stress.RecordError):
        gate_stress.read_listing(tmp_path / "switching_devices.txt")


def test_net_missing_from_the_record_fails(tmp_path):
    vectors = nets(3.5, 2.0)
    del vectors["v(d1)"]
    with pytest.raises(gate_stress.RecordError):
        measure(tmp_path, vectors)
