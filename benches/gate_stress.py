"""Worst gate-oxide and junction stress over every sg13_hv device, from the switching bench's raw file."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import RecordError, report

DEVICE_NODE = re.compile(r"v\(n\.(?P<device>.+)\.nsg13_hv_(?P<kind>[np])mos#(?P<node>gp|si|di|bp)\)$")


def read_raw(path):
    """Vectors of an ngspice binary raw file (real data) by name."""
    try:
        with open(path, "rb") as handle:
            count = points = None
            names = []
            while True:
                line = handle.readline()
                if not line:
                    raise RecordError(f"{path}: no binary section")
                text = line.decode("latin-1").strip()
                if text.startswith("No. Variables:"):
                    count = int(text.split(":")[1])
                elif text.startswith("No. Points:"):
                    points = int(text.split(":")[1])
                elif text.startswith("Variables:"):
                    if count is None:
                        raise RecordError(f"{path}: variables before their count")
                    for _ in range(count):
                        fields = handle.readline().decode("latin-1").split()
                        if len(fields) < 3:
                            raise RecordError(f"{path}: garbled variable list")
                        names.append(fields[1])
                elif text.startswith("Binary:"):
                    break
            data = np.frombuffer(handle.read(), dtype="<f8")
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    except ValueError as error:
        raise RecordError(f"{path}: garbled header ({error})") from error
    if not names or count != len(names) or points is None:
        raise RecordError(f"{path}: garbled header")
    if data.size != count * points or points < 2:
        raise RecordError(f"{path}: {data.size} values where {count} x {points} were announced")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: values that are not numbers")
    return {name: table[:, index] for index, name in enumerate(names)}


def devices(vectors):
    """Internal gate, source, drain and bulk voltages of every sg13_hv device."""
    found = {}
    for name, values in vectors.items():
        match = DEVICE_NODE.match(name)
        if match:
            entry = found.setdefault(match["device"], {"kind": match["kind"]})
            entry[match["node"]] = values
    incomplete = [name for name, nodes in found.items() if not {"gp", "si", "di", "bp"} <= nodes.keys()]
    if incomplete:
        raise RecordError(f"devices without all four internal nodes: {', '.join(sorted(incomplete)[:5])}")
    if not found:
        raise RecordError("no sg13_hv device in the record")
    return found


def worst(vectors):
    """(value, device, time) of the worst |Vgs| or |Vgd|, and of the worst junction forward bias."""
    time = vectors.get("time")
    if time is None:
        raise RecordError("no time vector in the record")
    gate = (-np.inf, "", 0.0)
    junction = (-np.inf, "", 0.0)
    for name, nodes in devices(vectors).items():
        oxide = np.maximum(np.abs(nodes["gp"] - nodes["si"]), np.abs(nodes["gp"] - nodes["di"]))
        if nodes["kind"] == "p":
            forward = np.maximum(nodes["si"], nodes["di"]) - nodes["bp"]
        else:
            forward = nodes["bp"] - np.minimum(nodes["si"], nodes["di"])
        index = int(np.argmax(oxide))
        if oxide[index] > gate[0]:
            gate = (float(oxide[index]), name, float(time[index]))
        index = int(np.argmax(forward))
        if forward[index] > junction[0]:
            junction = (float(forward[index]), name, float(time[index]))
    return gate, junction


def judge(folder):
    gate, junction = worst(read_raw(folder / "switching.raw"))
    print(f"worst gate: {gate[1]} at {gate[2]:.7g} s; worst junction: {junction[1]} at {junction[2]:.7g} s")
    return {"gate_stress_max_v": gate[0], "junction_forward_max_v": junction[0]}


if __name__ == "__main__":
    sys.exit(report(judge, "gate_stress"))
