import math
import time

import numpy as np

from .parameters import load, replace
from .ssece import Harvester, Interface
from .search import HOLD_WINDOWS, WINDOW_PERIODS, FixedCode, PowerSense, Search
from .run import Profile, simulate

TARGET_PEAK = 2.8         # settled peak of the search drive at the 52 Hz optimum
HIGHEST_STEADY_PEAK = 3.0
SEARCH_PERIODS = 500
SCORED_PERIODS = (451, 500)
STATIC_BUDGET_PCT = 0.5
SIGMAS = (0.0, 3.0, -3.0)
SEED = 1
RATED_CODE = 64
EARLY_WINDOW = (3.05, 3.25)
COLLAPSE_PERIODS = 200


def ideal_optimum(harvester, parameters, frequency=52.0):
    """Optimum code with ideal switching, coarse then fine as model/make_conditions.py does it."""
    ideal = Interface(harvester, parameters, ideal=True)
    cache = {}

    def power(code):
        if code not in cache:
            cache[code] = ideal.steady_power(frequency, 1.0, code)[:2]
        return cache[code][0]

    coarse = max(range(0, 256, 4), key=power)
    best = max(range(max(0, coarse - 3), min(255, coarse + 3) + 1), key=power)
    return best, cache[best][1]


def search_drive(harvester, parameters):
    """Source amplitude that settles at 2.8 V at the 52 Hz optimum with ideal switching."""
    best, unit_peak = ideal_optimum(harvester, parameters)
    return TARGET_PEAK / unit_peak, best


def rated_drive(harvester, parameters):
    """Source amplitude that settles at 2.8 V at code 64, 52 Hz, with ideal switching."""
    ideal = Interface(harvester, parameters, ideal=True)
    return TARGET_PEAK / ideal.steady_power(52.0, 1.0, RATED_CODE)[1]


def search_run(interface, parameters, frequency, amplitude, sigma=0.0, periods=SEARCH_PERIODS, profile=None):
    offset = parameters.sense_offset_v + sigma * parameters.sense_offset_sigma_v
    search = Search(PowerSense(parameters, offset, seed=SEED))
    profile = profile or Profile.constant(frequency, amplitude, periods)
    return simulate(interface, profile, search), search


def calibration(interface, parameters, frequency, drive, optimum):
    """Share of the optimum over periods 451 to 500 from code 0, worst of the three sense offsets."""
    shares, runs = [], []
    for sigma in SIGMAS:
        result, search = search_run(interface, parameters, frequency, drive, sigma)
        runs.append((result, search))
        shares.append(100.0 * result.power(*SCORED_PERIODS) / optimum)
    return min(shares), shares, runs


def quantization_error(interface, frequency, amplitude, code, windows=30):
    """Largest difference between consecutive compared peaks at a fixed code, % of the peak."""
    result = simulate(interface, Profile.constant(frequency, amplitude, windows * WINDOW_PERIODS), FixedCode(code))
    tracked = [record.peak_voltage for index, record in enumerate(result.records)
               if index % (2 * WINDOW_PERIODS) == 2 * WINDOW_PERIODS - 1]
    peaks = np.array(tracked[2:])
    differences = 100.0 * np.diff(peaks) / peaks[:-1]
    return float(np.max(np.abs(differences))), differences


def dither(search, powers):
    """Codes visited once the step first reaches 1, up to the hold, and the power they lose."""
    codes = []
    for decision in search.decisions:
        if decision.holding:
            codes.append(decision.code)
            break
        if decision.step == 1 or codes:
            codes.append(decision.code)
    if not codes:
        return math.nan, math.nan, False
    loss = 100.0 * (1.0 - min(powers[code] for code in codes) / powers.max())
    held = any(decision.holding for decision in search.decisions)
    return float(max(codes) - min(codes)), loss, held


def recovery(result, first_period, optimum, share=0.9):
    """Periods from first_period until the power holds above share of optimum for one window."""
    rows = result.periods()
    powers = np.array([row[5] for row in rows])
    numbers = np.array([row[0] for row in rows])
    good = powers >= share * optimum
    for index in np.nonzero(numbers >= first_period)[0]:
        if index + WINDOW_PERIODS <= len(good) and good[index:index + WINDOW_PERIODS].all():
            return int(numbers[index] - first_period)
    return math.nan


def figures(parameters, harvester=None, echo=print):
    started = time.process_time()
    harvester = harvester or Harvester.bench()
    interface = Interface(harvester, parameters)
    values = {}
    say = echo

    # DRIVE AND SWEEPS
    drive, ideal_best = search_drive(harvester, parameters)
    values["drive_search"] = drive
    sweeps = {frequency: interface.sweep(frequency, drive) for frequency in (52.0, 56.0)}
    for frequency, (powers, peaks) in sweeps.items():
        best = int(np.argmax(powers))
        values[f"optimum_{frequency:.0f}_code"] = best
        values[f"optimum_{frequency:.0f}_uw"] = 1e6 * powers[best]
        values[f"highest_steady_peak_{frequency:.0f}_v"] = float(peaks.max())
    say(f"corner {parameters.corner}: search drive {drive:.5g} V (2.8 V at the ideal 52 Hz optimum, "
        f"code {ideal_best}); model optimum code {values['optimum_52_code']} at 52 Hz "
        f"({values['optimum_52_uw']:.3f} uW), {values['optimum_56_code']} at 56 Hz ({values['optimum_56_uw']:.3f} uW)")

    # ENERGY PER CYCLE
    rated = rated_drive(harvester, parameters)
    values["energy_per_cycle_64_nj"] = 1e9 * interface.steady_power(52.0, rated, RATED_CODE)[0] / 52.0
    say(f"energy_per_cycle_64_nj {values['energy_per_cycle_64_nj']:.2f} (code {RATED_CODE}, 52 Hz, "
        f"rated drive {rated:.5g} V)")

    # CALIBRATION
    runs = {}
    for frequency in (52.0, 56.0):
        name = f"calibration_{frequency:.0f}_pct"
        values[name], shares, runs[frequency] = calibration(interface, parameters, frequency, drive,
                                                           sweeps[frequency][0].max())
        say(f"{name} {values[name]:.2f} (worst of sense offset nominal, +3 sigma, -3 sigma: "
            + ", ".join(f"{share:.2f}" for share in shares) + ")")

    result, search = runs[52.0][0]
    values["calibrated_code_52"] = search.code
    values["gain_52"] = result.power(*SCORED_PERIODS) / sweeps[52.0][0][0]
    say(f"gain_52 {values['gain_52']:.3f} (periods 451 to 500 from code 0, ending at code {search.code}, "
        f"over the settled power at code 0)")

    # QUANTIZATION
    best = values["optimum_52_code"]
    error, differences = quantization_error(interface, 52.0, drive, best)
    values["quantization_error_52_pct"] = error
    say(f"quantization_error_52_pct {error:.3f} (consecutive compared peaks at code {best}, fixed code, "
        f"from {differences.min():+.3f} to {differences.max():+.3f} %, static budget {STATIC_BUDGET_PCT} %)")

    # DITHER
    codes, loss, held = dither(search, sweeps[52.0][0])
    values["dither_codes"] = codes
    values["dither_power_pct"] = loss
    say(f"dither_codes {codes:g}, dither_power_pct {loss:.3f} (52 Hz, nominal offset, from step 1 "
        f"{'to the hold' if held else 'to period 500'})")

    # EARLY EXTRACTION NEAR 53 HZ
    powers_53, peaks_53 = interface.sweep(53.0, drive)
    best_53 = int(np.argmax(powers_53))
    drive_53 = drive * HIGHEST_STEADY_PEAK / peaks_53[best_53]
    values.update({"drive_53": drive_53, "optimum_53_code": best_53})
    for name, level in (("measured", parameters.early_level_v), ("lower_edge", EARLY_WINDOW[0])):
        edge = Interface(harvester, replace(parameters, early_level_v=level))
        fixed = simulate(edge, Profile.constant(53.0, drive_53, COLLAPSE_PERIODS), FixedCode(best_53))
        peaks = np.array([record.peak_voltage for record in fixed.records])
        early = sum(record.early for record in fixed.records)
        tail = float(np.mean(peaks[-100:]))
        collapsed = tail < 0.9 * HIGHEST_STEADY_PEAK
        values.update({f"highest_peak_53_{name}_v": float(peaks.max()), f"early_53_{name}": early,
                       f"peak_tail_53_{name}_v": tail, f"collapse_53_{name}": float(collapsed)})
        say(f"53 Hz, code {best_53} held, drive {drive_53:.5g} V for a {HIGHEST_STEADY_PEAK} V steady peak, "
            f"early level {level} V ({name.replace('_', ' ')}): highest pk {peaks.max():.3f} V, {early} early of "
            f"{len(peaks)}, mean of the last 100 pk {tail:.3f} V, {'collapses' if collapsed else 'no collapse'}")

    searched, _ = search_run(interface, parameters, 53.0, drive_53)
    powers_53, _ = interface.sweep(53.0, drive_53)
    values["calibration_53_pct"] = 100.0 * searched.power(*SCORED_PERIODS) / powers_53.max()
    values["early_53_search"] = sum(record.early for record in searched.records)
    values["highest_peak_53_search_v"] = max(record.peak_voltage for record in searched.records)
    say(f"53 Hz search from code 0 at the same drive: {values['calibration_53_pct']:.2f} % over periods 451 to "
        f"500, {values['early_53_search']} early extractions, highest pk {values['highest_peak_53_search_v']:.3f} V")

    # FREQUENCY STEP
    step_at = SEARCH_PERIODS
    length = step_at + (HOLD_WINDOWS + 40) * WINDOW_PERIODS
    stepped, stepped_search = search_run(interface, parameters, 52.0, drive,
                                         profile=Profile.step(52.0, 56.0, drive, step_at, length))
    optimum_56 = sweeps[56.0][0].max()
    after = stepped.power(step_at + 1, step_at + WINDOW_PERIODS) / optimum_56
    step_entry = next(index for index, record in enumerate(stepped.records) if record.frequency == 56.0)
    held = 0
    for decision in (decision for decision in stepped_search.decisions if decision.entry > step_entry):
        if not decision.holding:
            break
        held += 1
    values["step_recovery_periods"] = recovery(stepped, step_at + 1, optimum_56)
    values["step_share_after_pct"] = 100.0 * after
    values["step_hold_windows"] = held
    say(f"step_recovery_periods {values['step_recovery_periods']:g} (52 to 56 Hz at period {step_at}, "
        f"{held} windows of the hold still to run; the first window after the step gives {100.0 * after:.1f} % "
        f"of the 56 Hz optimum; code {stepped_search.code} at the end)")

    values["cpu_s"] = time.process_time() - started
    say(f"sense noise {1e3 * parameters.sense_noise_v:.3g} mV rms per strobe is an estimate from .noise; "
        f"every figure above comes from the model at corner {parameters.corner} "
        f"({values['cpu_s']:.1f} CPU s)")
    return values


if __name__ == "__main__":
    import sys

    figures(load(sys.argv[1]))
