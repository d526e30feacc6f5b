import argparse
import csv
import math
import sys
from pathlib import Path

from .parameters import ParameterError, load, replace
from .run import Profile, ProfileError, simulate
from .search import FixedCode, PowerSense, Search
from .ssece import Harvester, Interface

START_COLUMNS = ("time_s", "periods")
COLUMNS = ("frequency_hz", "amplitude")


def read_profile(path):
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row and any(cell.strip() for cell in row)]
    except OSError as error:
        raise ProfileError(f"{path}: cannot read ({error.strerror})") from error
    if not rows:
        raise ProfileError(f"{path}: empty profile")
    header = [cell.strip() for cell in rows[0]]
    if len(header) != 3 or header[0] not in START_COLUMNS or tuple(header[1:]) != COLUMNS:
        raise ProfileError(f"{path}: header must be time_s or periods, then frequency_hz, amplitude; "
                           f"got {','.join(header)}")
    columns = ([], [], [])
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise ProfileError(f"{path}, line {number}: expected 3 values, got {len(row)}")
        for column, cell in zip(columns, row):
            try:
                column.append(float(cell))
            except ValueError:
                raise ProfileError(f"{path}, line {number}: {cell.strip()!r} is not a number") from None
    if not columns[0]:
        raise ProfileError(f"{path}: the profile has a header and no rows")
    try:
        return Profile(tuple(columns[0]), tuple(columns[1]), tuple(columns[2]), header[0] == "periods")
    except ProfileError as error:
        raise ProfileError(f"{path}: {error}") from None


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.cli",
        description="Code and harvested power per vibration period of the SSECE interface model.")
    parser.add_argument("--parameters", required=True, help="block parameters of one corner (JSON)")
    parser.add_argument("--profile", required=True,
                        help="CSV with time_s or periods, frequency_hz, amplitude; the last row ends the run")
    parser.add_argument("--out", required=True, help="CSV written per vibration period")
    parser.add_argument("--k2", type=float, default=0.21, help="coupling factor k^2 (0.21)")
    parser.add_argument("--q", type=float, default=25.0, help="mechanical quality factor (25)")
    parser.add_argument("--cp", type=float, default=24e-9, help="piezo capacitance, F (24e-9)")
    parser.add_argument("--resonance", type=float, default=51.0, help="short-circuit resonance, Hz (51.0)")
    parser.add_argument("--vout", type=float, help="storage voltage, V (default: the parameter file's)")
    parser.add_argument("--code", type=int, help="fixed code instead of the search")
    parser.add_argument("--sigma", type=float, default=0.0, help="sense offset in sigmas from nominal (0)")
    parser.add_argument("--window", type=int, choices=(1, 4, 8, 16), default=16, help="search window, periods")
    parser.add_argument("--seed", type=int, default=1, help="seed of the sense noise (1)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        parameters = load(options.parameters)
        if options.vout is not None:
            parameters = replace(parameters, vout_v=options.vout)
        harvester = Harvester.from_figures(options.k2, options.q, options.cp, options.resonance)
        profile = read_profile(options.profile)
        if options.code is not None and not 0 <= options.code <= 255:
            raise ValueError(f"code must lie in 0 to 255, got {options.code}")
        if not math.isfinite(options.sigma):
            raise ValueError("sigma must be a finite number")
        # refuse an unwritable output before the run rather than after it
        if not Path(options.out).parent.is_dir():
            raise ValueError(f"{options.out}: the folder does not exist")
    except (ParameterError, ProfileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    interface = Interface(harvester, parameters)
    if options.code is None:
        offset = parameters.sense_offset_v + options.sigma * parameters.sense_offset_sigma_v
        controller = Search(PowerSense(parameters, offset, options.seed, options.window), options.window)
    else:
        controller = FixedCode(options.code)
    result = simulate(interface, profile, controller, start_code=options.code or 0)

    with open(options.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["period", "start_s", "frequency_hz", "amplitude", "code", "power_w"])
        for period, start, frequency, amplitude, code, power in result.periods():
            writer.writerow([period, f"{start:.9f}", f"{frequency:g}", f"{amplitude:g}", code, f"{power:.6e}"])
    print(f"{len(result.periods())} periods written to {options.out} (model, corner {parameters.corner}; "
          f"the sense noise is an estimate from .noise)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
