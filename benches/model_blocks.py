"""Block runs at one corner and the model parameters measured from them."""
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model_blocks"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CP = 24e-9
CLOCK = 32e-6
ARM_LEVEL = 0.4
VPEAK = 2.8
SEEDS = 5
PK_DELAY_LIMIT = 0.2e-3
TRANSFER_WINDOW = 0.15e-3  # TR ended 5.4 us after pk at typ


class BlockError(Exception):
    pass


# DECKS

def inductor():
    """The bench inductor's value and series resistance, from board.inc."""
    text = (ROOT / "benches" / "board.inc").read_text()
    henry = re.search(r"^LX\s+vx\s+nmid\s+(\S+)u\s*$", text, re.MULTILINE)
    ohm = re.search(r"^RX\s+nmid\s+lx\s+(\S+)\s*$", text, re.MULTILINE)
    if not henry or not ohm:
        raise BlockError("benches/board.inc: no LX or RX line")
    return float(henry.group(1)) * 1e-6, float(ohm.group(1))


def write_deck(folder, name, header, netlist, parts):
    body = "".join((BLOCKS / part).read_text() if not part.startswith("/") else Path(part).read_text()
                   for part in parts)
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"{name}: model block run\n.include {header}\n.include {netlist}\n"
                    f".include {ROOT}/benches/board.inc\n{body}\n.end\n")
    return deck


def condition(name, path=ROOT / "benches" / "harvester_conditions.inc"):
    """One .param value of the settled harvester states."""
    found = re.findall(rf"(?:^|\s){re.escape(name)}=(\S+)", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise BlockError(f"{path}: expected one numeric {name}, found {found}")
    return float(found[0])


def extraction_stop(peaks, path=ROOT / "benches" / "harvester_conditions.inc"):
    """End of the extraction deck just after its given pk and the transfer that follows.

    The deck starts open_c64_lead before the first peak and the peaks are open_c64_half apart.
    The pk may come up to the detector's delay limit after its peak.
    """
    if peaks < 1:
        raise BlockError(f"extraction stop: {peaks} peaks")
    lead = condition("open_c64_lead", path)
    half = condition("open_c64_half", path)
    return lead + (peaks - 1) * half + PK_DELAY_LIMIT + TRANSFER_WINDOW


def whole_circuit_deck(folder, name, header, netlist, source, stop=None, peak=None):
    """A whole-circuit bench deck with the corner's models and cells and the logic image.

    With stop (s), the deck's one transient ends there instead. With peak (V), the deck's
    own peak parameter is set to it.
    """
    lines = (ROOT / source).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = body.replace(".include benches/", f".include {ROOT}/benches/").replace(".include ip/", f".include {ROOT}/ip/")
    for image in re.findall(r"\$ROOT/(build/rtl/\S+?\.vvp)", body):
        if not (ROOT / image).is_file():
            raise BlockError(f"no logic image {ROOT / image}; run make rtl")
    body = body.replace("$ROOT/build/rtl/", f"{ROOT}/build/rtl/")
    if stop is not None:
        if not stop > 0:
            raise BlockError(f"{source}: stop {stop} is not a time")
        body, count = re.subn(r"^tran (\S+) (\S+) ", rf"tran \g<1> {stop:.6g} ", body, flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"{source}: expected one tran line, found {count}")
    if peak is not None:
        if not 0.5 <= peak <= 3.3:
            raise BlockError(f"{source}: peak {peak} V is out of range")
        body, count = re.subn(rf"^\.param peak=({NUMBER})(?=\s)", f".param peak={peak:.6g}", body,
                              flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"{source}: expected one .param peak line, found {count}")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"{name}: {lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    return deck


def run(deck):
    folder = deck.parent
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    if result.returncode != 0 or "too small" in text or "aborted" in text:
        raise BlockError(f"{deck.name} failed; see {deck.stem}.log")
    return text


def printed(text, name):
    """Every value printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise BlockError(f"{name}: not printed")
    for value in found:
        if not re.fullmatch(NUMBER, value):
            raise BlockError(f"{name}: '{value}' is not a number")
    return [float(value) for value in found]


def mismatch_header(header, seed, folder):
    """The corner's header with the mismatch sections of the MOS models and a fixed seed."""
    text = Path(header).read_text()
    text, count = re.subn(r"^(\.lib \S+cornerMOS[lh]v\.lib mos_\w\w)\s*$", r"\1_mismatch", text,
                          flags=re.MULTILINE)
    if count != 2:
        raise BlockError("header: expected two MOS model sections")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BlockError("header: no seed option")
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# MEASUREMENTS

def read_record(path, names):
    """wrdata columns (time and value per vector) as a dict of arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}")
    if data.shape[1] != 2 * len(names) or len(data) < 10:
        raise BlockError(f"{path}: {data.shape} does not hold {len(names)} vectors")
    record = {"time": data[:, 0]}
    for index, name in enumerate(names):
        record[name] = data[:, 2 * index + 1]
    return record


def crossing(time, value, level, after, rising):
    """First time after 'after' at which value crosses level in the given direction."""
    above = value > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if len(edges) == 0:
        raise BlockError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")
    k = edges[0]
    share = (level - value[k]) / (value[k + 1] - value[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def at(time, value, moment):
    return float(np.interp(moment, time, value))


def integral(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


# columns of extraction_record.txt, written by benches/extraction.sp
EXTRACTION_VECTORS = ["pa", "pb", "vrec", "vx", "lx", "vout", "il", "pk", "s0", "s1",
                      "i_m1", "i_m1n", "i_m2", "i_m3", "i_m4"]


def extraction_figures(record, henry, series_ohm):
    """Residual, path resistances, current sense, comparator delay and offset, first half-cycle.

    The ZVC and ZCC are read from the phase latches (s0 falls as EXT ends, s1 as TR ends), so
    the delay counts the comparator and the latch.
    """
    time = record["time"]
    piezo = record["pa"] - record["pb"]
    current = record["il"]
    vout = float(np.median(record["vout"]))
    half = vout / 2

    t_pk = crossing(time, record["pk"], half, 0.0, rising=True)

    # EXT from pk to the ZVC, TR from the ZVC to the ZCC
    vx_zero = crossing(time, record["vx"], 0.0, t_pk + 100e-9, rising=False)
    zc_rise = crossing(time, record["s0"], half, t_pk, rising=False)
    m3_off = crossing(time, record["s1"], half, zc_rise, rising=False)
    if not t_pk < vx_zero < zc_rise < m3_off:
        raise BlockError("extraction record: events out of order")
    peak_v = at(time, piezo, t_pk)
    residual = at(time, piezo, zc_rise)
    i_zvc = at(time, current, zc_rise)
    i_off = at(time, current, m3_off)
    if peak_v < 1.0 or i_zvc <= 0:
        raise BlockError(f"extraction record: peak {peak_v:.3f} V, current {i_zvc:.4f} A at the ZVC")

    square_ext = integral(time, current ** 2, t_pk, zc_rise)
    loss_ext = 0.5 * CP * (peak_v ** 2 - residual ** 2) - 0.5 * henry * i_zvc ** 2
    square_tr = integral(time, current ** 2, zc_rise, m3_off)
    stored = integral(time, record["vout"] * current, zc_rise, m3_off)
    loss_tr = 0.5 * henry * (i_zvc ** 2 - i_off ** 2) - stored

    # M2 as the current sense, where the current is well clear of zero
    strong = (time > zc_rise) & (time < m3_off) & (current > 0.3 * i_zvc)
    if strong.sum() < 3:
        raise BlockError("extraction record: too few TR points for R(M2)")
    r_m2 = float(np.median(-record["vx"][strong] / current[strong]))

    delay = zc_rise - vx_zero
    return {
        "peak_v": peak_v,
        "residual_v": residual,
        "r_ext_ohm": loss_ext / square_ext - series_ohm,
        "r_tr_ohm": loss_tr / square_tr - series_ohm,
        "r_m2_ohm": r_m2,
        "comparator_delay_s": delay,
        "comparator_offset_v": r_m2 * (i_off - delay * vout / henry),
        "inductor_peak_a": float(current.max()),
        "inductor_off_a": i_off,
    }


def half_cycle_energies(record, count):
    """Energy through M3 into the storage from each pk to the next, for the first count (J)."""
    time = record["time"]
    half = float(np.median(record["vout"])) / 2
    power = record["vout"] * record["i_m3"]
    start = crossing(time, record["pk"], half, 0.0, rising=True)
    energies = []
    for _ in range(count):
        cleared = crossing(time, record["pk"], half, start, rising=False)
        stop = crossing(time, record["pk"], half, cleared, rising=True)
        energy = integral(time, power, start, stop)
        if energy <= 0:
            raise BlockError(f"extraction record: {energy:g} J through M3 from pk at {start:g} s")
        energies.append(energy)
        start = stop
    return energies


def decision_figures(text):
    """Sign and offset of the sense decision from the ladder of hold differences.

    hold_b = hold_a + delta and hold_a is the newer. Strobe 1 says up when
    sign * (-delta) + offset > 0, strobe 2 (inputs swapped) when sign * delta + offset > 0.
    """
    rows = re.findall(rf"^decision ({NUMBER}) ([01]) ([01])\s*$", text, re.MULTILINE)
    if len(rows) < 5:
        raise BlockError(f"decision ladder: {len(rows)} rows")
    deltas = np.array([float(row[0]) for row in rows]) * 1e-3
    if np.any(np.diff(deltas) <= 0):
        raise BlockError("decision ladder: differences not rising")
    edges = []
    for column in (1, 2):
        answers = [int(row[column]) for row in rows]
        flips = [k for k in range(len(answers) - 1) if answers[k] != answers[k + 1]]
        if len(flips) != 1:
            raise BlockError(f"decision ladder: strobe {column} flips {len(flips)} times")
        k = flips[0]
        edges.append((0.5 * (deltas[k] + deltas[k + 1]), answers[0]))
    (edge_1, first_low), (edge_2, second_low) = edges
    if first_low == 1 and second_low == 0:
        sign = 1
    elif first_low == 0 and second_low == 1:
        sign = -1
    else:
        raise BlockError("decision ladder: both strobes answer alike at the largest difference")
    return {"sense_sign": sign, "sense_offset_v": sign * (edge_1 - edge_2) / 2}


def hold_figures(text):
    held = printed(text, "held_v")[0]
    droop = printed(text, "droop_b_mv")[0] * 1e-3
    return {"sense_ratio": held / VPEAK, "sense_droop_v": droop}


def leakage_figures(text):
    drawn = -printed(text, "leakage_a")[0]  # the source's branch current is negative while it feeds
    level = printed(text, "leakage_level_v")[0]
    if drawn < 0 or level < 1.0:
        raise BlockError(f"leakage: {drawn} A at {level} V")
    return {"leakage_s": drawn / level}


def noise_figures(text):
    """Input-referred rms noise: output noise over the preamp's low-frequency gain."""
    gain = printed(text, "gain_dc")[0]
    output = printed(text, "onoise_total_v")[0]
    if gain <= 1 or output <= 0:
        raise BlockError(f"noise: gain {gain}, output {output}")
    return {"sense_noise_v": output / gain}


def detector_figures(text):
    level = printed(text, "threshold_v")
    delays = printed(text, "pk_delay_ms")
    if len(level) != 1 or len(delays) != 2 or min(delays) <= 0:
        raise BlockError("peak detector: expected one level and two delays")
    return {"early_level_v": level[0], "peak_delay_s": max(delays) * 1e-3}


# THE SET OF RUNS

def corner_supply(header):
    found = re.findall(rf"^\.param vdd\s*=\s*({NUMBER})\s*$", Path(header).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{header}: expected one .param vdd line")
    return float(found[0])


def parameters(folder, corner, header, netlist, seeds=SEEDS, peak=None):
    """Every model parameter at the corner.

    The extraction deck runs just past its first transfer. With peak (V), its start state
    is scaled to that peak instead of the rated one.
    """
    folder = Path(folder)
    henry, series_ohm = inductor()

    run(whole_circuit_deck(folder, "extraction", header, netlist, "benches/extraction.sp",
                           stop=extraction_stop(1), peak=peak))
    extraction = extraction_figures(read_record(folder / "extraction_record.txt", EXTRACTION_VECTORS),
                                    henry, series_ohm)

    leakage_text = run(write_deck(folder, "leakage", header, netlist, ["switch_network.cir", "leakage.cir"]))

    detector = write_deck(folder, "peak_detector", header, netlist,
                          [str(ROOT / "benches" / "peak_detector.sp")])
    detector.write_text(detector.read_text().replace("\npeak_detector timing", "\n* peak_detector timing"))
    detector_text = run(detector)

    hold_text = run(write_deck(folder, "sense_hold", header, netlist,
                               ["sense_circuit.cir", "sense_hold.control"]))
    ladder_text = run(write_deck(folder, "sense_ladder", header, netlist,
                                 ["sense_circuit.cir", "sense_ladder.control"]))
    noise_text = run(write_deck(folder, "sense_noise", header, netlist, ["sense_noise.cir"]))

    offsets = []
    for seed in range(1, seeds + 1):
        seeded = mismatch_header(header, seed, folder)
        text = run(write_deck(folder, f"sense_ladder_seed{seed}", seeded, netlist,
                              ["sense_circuit.cir", "sense_ladder.control"]))
        offsets.append(decision_figures(text)["sense_offset_v"])

    decision = decision_figures(ladder_text)
    values = {
        "corner": corner,
        "vout_v": corner_supply(header),
        "clock_s": CLOCK,
        "residual_v": extraction["residual_v"],
        "r_ext_ohm": extraction["r_ext_ohm"],
        "r_tr_ohm": extraction["r_tr_ohm"],
        "r_m2_ohm": extraction["r_m2_ohm"],
        "inductor_h": henry,
        "inductor_r_ohm": series_ohm,
        "comparator_offset_v": extraction["comparator_offset_v"],
        "comparator_delay_s": extraction["comparator_delay_s"],
        **leakage_figures(leakage_text),
        "arm_level_v": ARM_LEVEL,
        **detector_figures(detector_text),
        **hold_figures(hold_text),
        "sense_sign": decision["sense_sign"],
        "sense_offset_v": decision["sense_offset_v"],
        "sense_offset_sigma_v": float(np.std(offsets, ddof=1)) if len(offsets) > 1 else 0.0,
        **noise_figures(noise_text),
    }
    (folder / "model_parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    return values, extraction


def environment():
    try:
        return os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BlockError(f"{missing} is not set")


def from_environment(folder, peak=None):
    corner, header, netlist = environment()
    return parameters(folder, corner, header, netlist, peak=peak)
