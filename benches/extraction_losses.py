"""Where the piezo energy goes in each extraction, from the extraction bench's record."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import RecordError, read_record, report

CP = 24e-9
R_INDUCTOR = 4.79
COLUMNS = ["vpa", "vpb", "vrec", "vx", "lx", "vout", "il", "pk", "s0", "s1",
           "i_m1", "i_m1n", "i_m2", "i_m3", "i_m4"]
LOSSES = ["residual", "nvc", "m1", "m1n", "m4", "inductor_ext", "inductor_tr", "m2", "m3", "other"]


def rising(time, signal, level):
    """Times where signal rises through level, interpolated."""
    above = signal > level
    edges = np.where(~above[:-1] & above[1:])[0]
    return [np.interp(level, signal[i:i + 2], time[i:i + 2]) for i in edges]


def falling(time, signal, level):
    return rising(time, -signal, -level)


def integral(time, values, start, end):
    """Integral of values over [start, end], with the ends interpolated."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def half_cycles(time, columns):
    """(peak, end of transfer, next peak) for every complete extraction."""
    half = float(np.median(columns["vout"])) / 2
    peaks = rising(time, columns["pk"], half)
    cycles = []
    for first, second in zip(peaks, peaks[1:]):
        transfer_ends = [t for t in falling(time, columns["s1"], half) if first < t < second]
        if not transfer_ends:
            raise RecordError(f"no end of transfer between the peaks at {first:.6g} s and {second:.6g} s")
        cycles.append((first, transfer_ends[0], second))
    if not cycles:
        raise RecordError("fewer than two peaks in the record")
    return cycles


def losses(time, columns, cycle):
    """Efficiency and loss shares in percent of the piezo energy at the peak."""
    start, end, next_peak = cycle
    half = float(np.median(columns["vout"])) / 2
    vpz = columns["vpa"] - columns["vpb"]
    peak = abs(float(np.interp(start, time, vpz)))
    residual = abs(float(np.interp(end, time, vpz)))
    energy_in = 0.5 * CP * peak ** 2
    if energy_in <= 0:
        raise RecordError(f"no piezo voltage at the peak at {start:.6g} s")
    vrec, vx, lx, vout, il = (columns[name] for name in ("vrec", "vx", "lx", "vout", "il"))
    extraction = columns["s0"] > half

    def part(values, mask=None):
        if mask is not None:
            values = np.where(mask, values, 0.0)
        return integral(time, values, start, end)

    energy_out = integral(time, vout * columns["i_m3"], start, next_peak)
    into_vrec = part(vrec * (np.abs(columns["i_m1"]) + np.abs(columns["i_m1n"])))
    shares = {
        "residual": 0.5 * CP * residual ** 2,
        "nvc": 0.5 * CP * (peak ** 2 - residual ** 2) - into_vrec,
        "m1": part(np.abs((vrec - vx) * columns["i_m1"])),
        "m1n": part(np.abs((vrec - vx) * columns["i_m1n"])),
        "m4": part(np.abs(lx * columns["i_m4"])),
        "inductor_ext": part(il ** 2 * R_INDUCTOR, extraction),
        "inductor_tr": part(il ** 2 * R_INDUCTOR, ~extraction),
        "m2": part(np.abs(vx * columns["i_m2"])),
        "m3": part(np.abs((lx - vout) * columns["i_m3"])),
    }
    result = {name: 100 * value / energy_in for name, value in shares.items()}
    efficiency = 100 * energy_out / energy_in
    result["other"] = 100 - efficiency - sum(result.values())
    return efficiency, result


def judge(folder):
    time, columns = read_record(folder / "extraction_record.txt", COLUMNS)
    results = [losses(time, columns, cycle) for cycle in half_cycles(time, columns)]
    efficiency, shares = min(results, key=lambda item: item[0])
    figures = {"loss_efficiency_pct": efficiency}
    figures.update({f"loss_{name}_pct": shares[name] for name in LOSSES})
    return figures


if __name__ == "__main__":
    sys.exit(report(judge, "extraction_losses"))
