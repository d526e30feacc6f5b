"""Phase order and short-circuit length from the sequence bench's records."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import RecordError, read_record, report

CLOCK = 32e-6
RESET_END = 1.1e-6
CYCLE = ["SC", "OC", "EXT", "TR"]
COLUMNS = ["s0", "s1", "in_sc", "vout", "code", "vrec", "start"]
OPEN_START = 3  # the deck's start from the settled open circuit


def states(time, columns):
    """Phase intervals (name, start, end) decoded from the Gray-coded latches."""
    half = columns["vout"] / 2
    s0 = columns["s0"] > half
    s1 = columns["s1"] > half
    codes = np.where(s1, np.where(s0, 2, 3), np.where(s0, 1, 0))
    intervals = []
    start = 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[start]:
            intervals.append((CYCLE[codes[start]], time[start], time[index - 1]))
            start = index
    return intervals


def in_order(intervals, settle=RESET_END, first="SC"):
    """True when, after the reset, the phases start in the first phase and follow the cycle."""
    kept = [interval for interval in intervals if interval[2] >= settle]
    if not kept or kept[0][0] != first:
        return False, kept
    for previous, current in zip(kept, kept[1:]):
        if CYCLE.index(current[0]) != (CYCLE.index(previous[0]) + 1) % 4:
            return False, kept
    return True, kept


def sc_errors(intervals, code, end_time):
    """Error of every complete SC against (code + 1) clocks, in clocks."""
    errors = []
    for position, (name, start, end) in enumerate(intervals):
        if name != "SC" or position + 1 >= len(intervals) or end >= end_time:
            continue
        following_start = intervals[position + 1][1]
        errors.append(abs((following_start - start) - (code + 1) * CLOCK) / CLOCK)
    return errors


def extracted_peaks(intervals, time, vrec):
    """vrec at the last point of each OC that hands over to EXT, the peak that the extraction takes."""
    peaks = []
    for previous, current in zip(intervals, intervals[1:]):
        if previous[0] == "OC" and current[0] == "EXT":
            peaks.append(float(vrec[np.searchsorted(time, previous[2])]))
    return peaks


def judge(folder):
    time, columns = read_record(folder / "sequence_record.txt", COLUMNS)
    code = int(round(float(np.median(columns["code"]))))
    start = int(round(float(np.median(columns["start"]))))
    if start == OPEN_START:
        # one whole cycle from the open circuit into the next one
        ordered, kept = in_order(states(time, columns), first="OC")
        expected = CYCLE[1:] + CYCLE[:2]
    else:
        ordered, kept = in_order(states(time, columns))
        expected = CYCLE * 2 + ["SC"]
    full_cycles = ordered and [name for name, _, _ in kept[:len(expected)]] == expected
    errors = sc_errors(kept, code, time[-1])
    if not errors:
        raise RecordError("no complete short circuit in the record")
    figures = {
        "phases_in_order": int(bool(full_cycles)),
        "sc_error_clocks": max(errors),
        "sc_count": len(errors),
        "phase_count": len(kept),
    }
    peaks = extracted_peaks(kept, time, columns["vrec"])
    if peaks:
        figures["extracted_peak_min_v"] = min(peaks)
    return figures


if __name__ == "__main__":
    sys.exit(report(judge, "sequence_check"))
