import math
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "zc_comparator.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "zc_comparator.gds")
PORTS = ["vx", "vout", "gnd", "ib", "en", "zc"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("zc_comparator")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}


def fail(message):
    # KLayout returns 0 after sys.exit in a script, so leave through os._exit to fail make
    print(message, file=sys.stderr)
    os._exit(1)


def layer(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y):
    # One PCell at a time: the kit's PCells misbehave when several are evaluated together.
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        fail(f"PCell {pcell} not found in SG13_dev")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def microns(text):
    return float(text.rstrip("u"))


def size(value):
    return f"{value:.2f}".rstrip("0").rstrip(".") + "u"


# NETLIST
devices = {}
inside = False
for line in open(NETLIST):
    words = line.split(";")[0].split()
    if not words or words[0].startswith("*"):
        continue
    if words[0] == ".subckt" and words[1] == "zc_comparator":
        inside = True
        continue
    if words[0] == ".ends":
        inside = False
    if not inside or not words[0].upper().startswith("X"):
        continue
    params = dict(word.split("=") for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    devices[words[0]] = {"model": nodes[-1], "nodes": nodes[:-1],
                         "w": microns(params["w"]), "l": microns(params["l"])}

# TERMINALS AND VERTICALS
terminals = []  # (net, x, y) where an M2 vertical starts on a Via1


def via1(x, y):
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def mos(kind, width, length, drain, gate, source, x):
    place(kind, {"w": size(width), "l": size(length), "ng": "1"}, x, 0)
    left = x + 0.15
    right = x + 0.15 + length + 0.38
    via_y = max(width - 0.2, 0.15)
    via1(left, via_y)
    via1(right, via_y)
    terminals.extend([(drain, left, via_y), (source, right, via_y)])

    # Gate contact on a poly jog to the left, clear of both source and drain verticals
    pad_x = x - 0.6
    pad_y = width + 0.5
    box("GatPoly", x + 0.34, width, x + 0.34 + length, pad_y + 0.18)
    box("GatPoly", pad_x - 0.18, pad_y - 0.18, x + 0.34 + length, pad_y + 0.18)
    box("Cont", pad_x - 0.08, pad_y - 0.08, pad_x + 0.08, pad_y + 0.08)
    box("Metal1", pad_x - 0.18, pad_y - 0.18, pad_x + 0.18, pad_y + 0.18)
    box("Via1", pad_x - 0.095, pad_y - 0.095, pad_x + 0.095, pad_y + 0.095)
    terminals.append((gate, pad_x, pad_y))
    return right + 0.3


def resistor(width, length, bottom, top_net, x):
    place("rhigh", {"w": size(width), "l": size(length)}, x, 0)
    box("Metal1", x - 0.6, -0.55, x + 0.1, -0.15)
    box("Via1", x - 0.495, -0.445, x - 0.305, -0.255)
    box("Metal1", x + width - 0.1, length + 0.15, x + width + 0.6, length + 0.55)
    box("Via1", x + width + 0.305, length + 0.255, x + width + 0.495, length + 0.445)
    terminals.extend([(bottom, x - 0.4, -0.35), (top_net, x + width + 0.4, length + 0.35)])
    return x + width + 0.6


# PIECES
# Wide devices are drawn as parallel pieces of at most 25 um, long resistors as series segments.
def pieces(name, count=None):
    device = devices[name]
    kind = "P" if device["model"] == "sg13_hv_pmos" else "N"
    count = count or max(1, math.ceil(device["w"] / 25.0 - 1e-9))
    if device["w"] / count < 0.3:
        count = 1
    return [(kind, name, device["w"] / count)] * count


def chain(name, segments=None):
    device = devices[name]
    segments = segments or max(1, math.ceil(device["l"] / 25.0 - 1e-9))
    nets = [device["nodes"][0]] + [f"{name.lower()}_{index}" for index in range(1, segments)] + [device["nodes"][1]]
    return [("R", device["w"], device["l"] / segments, nets[index], nets[index + 1]) for index in range(segments)]


def centroid(first, second):
    a, b = pieces(first, 2), pieces(second, 2)
    return a[:1] + b[:1] + b[1:] + a[1:]


# Input pair and stage-2 pair in common centroid, load resistors interleaved, dummies at the ends
pair = centroid("XMINP", "XMINN")
pair_dummy = ("P", "DUMMY_PAIR", pair[0][2])
left, right = chain("XRLEFT", 2), chain("XRRIGHT", 2)
load_dummy = ("R", left[0][1], left[0][2], "gnd", "gnd")
special = {
    "PAIR1": [pair_dummy] + pair + [pair_dummy],
    "PAIR2": centroid("XMP2A", "XMP2B"),
    "LOADS": [load_dummy, left[0], right[0], left[1], right[1], load_dummy],
}

# ROW
# Clusters follow the signal path, so the fast nets stay short.
ORDER = [
    "XMENP", "XMENN", "XMIBD", "XMIBS", "XMIBU", "XMIBG", "XMBP", "XMBND", "XMBNL", "XMBN", "XMBCD", "XMBCU", "XMBMP", "XMBMD", "XMBML", "XRDELAY",
    "LOADS", "XROFFSET", "XMSW", "XMSWD", "XMDET", "XMDCAS", "XMDEN", "XMDIN", "XMDPU", "XMDIP",
    "XMTAILB", "XMTAILS", "XMTAIL", "PAIR1", "XMLD", "XMLM", "XRCLAMP", "PAIR2", "XMT2", "XMT2S", "XMT2B",
    "XMM2D", "XMM2", "XMS2U", "XMS3", "XRCLAMP2", "XMS3N", "XMS3S", "XMS3B", "XMS3L", "XMB1N", "XMB2N", "XMB1P", "XMB2P",
]
covered = {"XMINP", "XMINN", "XMP2A", "XMP2B", "XRLEFT", "XRRIGHT", "XCDELAY"} | set(ORDER) - set(special)
if covered != set(devices):
    fail(f"placement and netlist differ: {sorted(covered ^ set(devices))}")
row = []
for entry in ORDER:
    if entry in special:
        row += special[entry]
    elif devices[entry]["model"] == "rhigh":
        row += chain(entry)
    else:
        row += pieces(entry)

# PLACEMENT
SWINGING = {"stage1", "mirror2", "stage2", "stage3", "drive", "zc"}
x = 0.0
run_start = 0.0
tap_x = 0.0
for index, item in enumerate(row):
    kind = item[0]
    previous = row[index - 1][0] if index else None
    if kind == "P" and previous != "P":
        x += 2.5
        run_start = x
    if kind == "P" and (previous != "P" or x - tap_x > 30.0):
        # n-well tap columns on vout, never more than 20 um from a PMOS
        tap_x = x
        place("ntap1", {"w": "1u", "l": "24u"}, x + 0.7, 0)
        via1(x + 1.2, 2.5)
        terminals.append(("vout", x + 1.2, 2.5))
        x += 2.3
    elif kind == "N" and previous != "N":
        run_start = x

    if kind == "R":
        _, width, length, bottom, top_net = item
        x = resistor(width, length, bottom, top_net, x + 0.6) + 0.6
    else:
        _, name, width = item
        if name == "DUMMY_PAIR":
            drain = gate = source = "vout"
            length = devices["XMINP"]["l"]
        else:
            drain, gate, source, _ = devices[name]["nodes"]
            length = devices[name]["l"]
            if drain in SWINGING:
                # The gate's Metal2 vertical runs beside the left terminal. A swinging drain is drawn on the right to keep Miller coupling off the gate.
                drain, source = source, drain
        x = mos("pmosHV" if kind == "P" else "nmosHV", width, length, drain, gate, source, x + 0.9) + 0.6

    following = row[index + 1][0] if index + 1 < len(row) else None
    if kind == "P" and following != "P":
        place("ntap1", {"w": "1u", "l": "24u"}, x + 0.1, 0)
        via1(x + 0.6, 2.5)
        terminals.append(("vout", x + 0.6, 2.5))
        x += 1.5
        box("NWell", run_start, -1.0, x + 0.3, 26.8)
        box("ThickGateOx", run_start, -1.0, x + 0.3, 26.5)
        x += 2.5
    elif kind == "N" and following != "N":
        box("ThickGateOx", run_start, -0.8, x - 0.2, 26.5)
row_end = x

# SUBSTRATE TAPS
# A tie below and a tie above the row: pieces may be 25 um wide, and the kit allows 20 um from any
# part of N+ Activ to a substrate tie (LU.b), so each part lies within 15 um of one of the two.
# The upper tie sits 0.65 um above the n-wells (NW.f1 asks 0.62 um) and under the first track.
place("ptap1", {"w": size(row_end + 2.0), "l": "1u"}, -2.0, -3.5)
via1(-1.5, -3.0)
terminals.append(("gnd", -1.5, -3.0))
place("ptap1", {"w": size(row_end + 2.0), "l": "0.3u"}, -2.0, 27.45)
via1(-1.5, 27.6)
terminals.append(("gnd", -1.5, 27.6))

# DELAY CAPACITOR
# The MIM's top plate is the first node, reached through a TopMetal1 tab and a via stack.
cap = devices["XCDELAY"]
cap_x = x + 6.0
place("cmim", {"w": size(cap["w"]), "l": size(cap["l"])}, cap_x, 0)
box("TopMetal1", cap_x + cap["w"] - 1.0, 3.0, cap_x + cap["w"] + 4.5, 7.0)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 1, "vt1_rows": 1}, cap_x + cap["w"] + 3.5, 5.0)
terminals.append((cap["nodes"][0], cap_x + cap["w"] + 3.5, 5.0))
box("Metal5", cap_x - 0.6, 4.0, cap_x - 3.5, 6.0)
place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, cap_x - 2.8, 5.0)
terminals.append((cap["nodes"][1], cap_x - 2.8, 5.0))

# TRACKS
# Every net has one Metal3 track above the devices, and every terminal rises to it on Metal2.
# The signal path takes the lowest tracks, so its verticals are the shortest.
FAST = ["stage1", "load_gate", "stage2", "mirror2", "stage3", "drive", "zc", "det", "det_b", "tail", "tail2", "vx"]
nets = sorted({net for net, _, _ in terminals}, key=lambda net: (net not in FAST, FAST.index(net) if net in FAST else 0, net))
track_base = 28.0
# Tracks sit 1.5 um apart to keep their coupling to a few fF over the full row.
track_y = {net: track_base + 1.5 * index for index, net in enumerate(nets)}
for net, vx, vy in terminals:
    ty = track_y[net]
    box("Metal2", vx - 0.1, vy - 0.15, vx + 0.1, ty + 0.15)
    box("Via2", vx - 0.095, ty - 0.095, vx + 0.095, ty + 0.095)
for net in nets:
    xs = [vx for name, vx, _ in terminals if name == net]
    ty = track_y[net]
    box("Metal3", min(xs) - 0.3, ty - 0.15, max(xs) + 0.3, ty + 0.15)

# PORT LABELS
for net in PORTS:
    xs = [vx for name, vx, _ in terminals if name == net]
    lx, ty = min(xs) - 0.15, track_y[net]
    box("Metal3.pin", lx - 0.14, ty - 0.14, lx + 0.14, ty + 0.14)
    top.shapes(layer("Metal3.text")).insert(pya.DText(net, pya.DTrans(lx, ty)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
top.flatten(-1, True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {len(devices)} devices, {len(nets)} nets")
