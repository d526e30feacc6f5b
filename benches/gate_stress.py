"""Worst gate-oxide and junction stress over every sg13_hv device, from the switching bench's raw file."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import RecordError, report

# one device line of ngspice's expanded listing: name, drain, gate, source, bulk
DEVICE_LINE = re.compile(
    r"^\s*\d+\s*:\s*n\.(?P<device>\S+)\.nsg13_hv_(?P<kind>[np])mos\s+"
    r"(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s"
)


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


def read_listing(path):
    """Terminal nets (kind, d, g, s, b) of every sg13_hv device in an expanded listing."""
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    found = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            found[match["device"]] = match.groupdict()
    if not found:
        raise RecordError(f"{path}: no sg13_hv device in the listing")
    return found


def terminals(vectors, listing):
    """Drain, gate, source and bulk voltages of every listed device, from the node voltages.

    The OSDI devices' internal node vectors (#gp, #si, #di) are not their terminals in this
    ngspice build, so the terminals are taken from the nets in the expanded listing.
    """
    zero = np.zeros_like(vectors["time"])
    found = {}
    for name, entry in listing.items():
        nodes = {"kind": entry["kind"]}
        for pin in "dgsb":
            net = entry[pin]
            if net == "0":
                nodes[pin] = zero
            elif f"v({net})" in vectors:
                nodes[pin] = vectors[f"v({net})"]
            else:
                raise RecordError(f"{name}: net {net} of pin {pin} is not in the record")
        found[name] = nodes
    return found


def worst(vectors, listing):
    """(value, device, time) of the worst |Vgs| or |Vgd|, and of the worst junction forward bias."""
    time = vectors.get("time")
    if time is None:
        raise RecordError("no time vector in the record")
    gate = (-np.inf, "", 0.0)
    junction = (-np.inf, "", 0.0)
    for name, nodes in terminals(vectors, listing).items():
        oxide = np.maximum(np.abs(nodes["g"] - nodes["s"]), np.abs(nodes["g"] - nodes["d"]))
        if nodes["kind"] == "p":
            forward = np.maximum(nodes["s"], nodes["d"]) - nodes["b"]
        else:
            forward = nodes["b"] - np.minimum(nodes["s"], nodes["d"])
        index = int(np.argmax(oxide))
        if oxide[index] > gate[0]:
            gate = (float(oxide[index]), name, float(time[index]))
        index = int(np.argmax(forward))
        if forward[index] > junction[0]:
            junction = (float(forward[index]), name, float(time[index]))
    return gate, junction


def judge(folder):
    gate, junction = worst(read_raw(folder / "switching.raw"), read_listing(folder / "switching_devices.txt"))
    print(f"worst gate: {gate[1]} at {gate[2]:.7g} s; worst junction: {junction[1]} at {junction[2]:.7g} s")
    return {"gate_stress_max_v": gate[0], "junction_forward_max_v": junction[0]}


if __name__ == "__main__":
    sys.exit(report(judge, "gate_stress"))
