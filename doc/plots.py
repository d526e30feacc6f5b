import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.figures import SCORED_PERIODS, search_drive, search_run  # noqa: E402
from model.parameters import load  # noqa: E402
from model.ssece import Harvester, Interface  # noqa: E402

CORNERS = ("typ", "slow_hot")
COLOURS = {"typ": "tab:blue", "slow_hot": "tab:red", 52.0: "tab:blue", 56.0: "tab:green"}
RATED_PEAK = "2.8"
LOSS_LABELS = [
    ("loss_residual_pct", "charge left on Cp"),
    ("loss_nvc_pct", "nvc"),
    ("loss_m1_pct", "M1"),
    ("loss_m1n_pct", "M1N"),
    ("loss_m4_pct", "M4"),
    ("loss_inductor_ext_pct", "inductor in EXT"),
    ("loss_inductor_tr_pct", "inductor in TR"),
    ("loss_m2_pct", "M2"),
    ("loss_m3_pct", "M3"),
    ("loss_other_pct", "balance"),
]


def read_sweep(path):
    """Header line and rows of doc/efficiency_sweep.csv."""
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise SystemExit(f"{path}: the first line must say how the file was generated")
    rows = list(csv.DictReader(line for line in lines[1:] if line.strip()))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return lines[0].lstrip("# "), rows


def revision(header):
    words = header.split()
    return words[words.index("revision") + 1].rstrip(",") if "revision" in words else "unknown"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


# TRANSISTOR PLOTS

def efficiency_plot(header, rows, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    stopped = []
    for corner in CORNERS:
        done = [row for row in rows if row["corner"] == corner and row["result"] == "ok"]
        stopped += [f"{corner} at {row['peak_setting_v']} V" for row in rows
                    if row["corner"] == corner and row["result"] != "ok"]
        peaks = [abs(float(row["peak_v"])) for row in done]
        efficiencies = [float(row["efficiency_pct"]) for row in done]
        axes.plot(peaks, efficiencies, "o-", color=COLOURS[corner], label=corner)
    axes.axhline(75, color="grey", linestyle=":", linewidth=0.8, label="75 % at typ, 2.8 V")
    axes.axhline(70, color="grey", linestyle="--", linewidth=0.8, label="70 % at every corner, 2.8 V")
    axes.set_xlabel("piezo voltage at the first peak (V)")
    axes.set_ylabel("efficiency, lower half-cycle (%)")
    axes.set_title("Efficiency against peak, extraction bench, code 64 at 52 Hz\n"
                   f"schematic blocks, extracted comparator, make efficiency-sweep at {revision(header)}",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    if stopped:
        axes.text(0.02, 0.04, "no figure: " + ", ".join(stopped), transform=axes.transAxes, fontsize=7)
    save(figure, path)


def loss_plot(header, rows, path):
    rated = {row["corner"]: row for row in rows
             if row["peak_setting_v"] == RATED_PEAK and row["result"] == "ok" and row["corner"] in CORNERS}
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    positions = np.arange(len(LOSS_LABELS))
    height = 0.8 / max(1, len(rated))
    notes = []
    for index, corner in enumerate(CORNERS):
        if corner not in rated:
            notes.append(f"{corner}: no figure at {RATED_PEAK} V")
            continue
        row = rated[corner]
        shares = [float(row[name]) for name, _ in LOSS_LABELS]
        axes.barh(positions + (index - 0.5) * height, shares, height, color=COLOURS[corner],
                  label=f"{corner}, efficiency {float(row['loss_efficiency_pct']):.1f} %")
    axes.set_yticks(positions, [label for _, label in LOSS_LABELS], fontsize=8)
    axes.invert_yaxis()
    axes.axvline(0, color="black", linewidth=0.6)
    axes.set_xlabel("share of the piezo energy at the peak (%)")
    axes.set_title(f"Where the energy goes at a {RATED_PEAK} V peak, extraction bench, lower half-cycle\n"
                   f"schematic blocks, extracted comparator, make efficiency-sweep at {revision(header)}",
                   fontsize=9)
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize=8, loc="best")
    if notes:
        axes.text(0.98, 0.5, "\n".join(notes), transform=axes.transAxes, fontsize=7, ha="right")
    save(figure, path)


# MODEL PLOTS

def power_plot(interface, drive, source, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    codes = np.arange(256)
    for frequency in (52.0, 56.0):
        powers, _ = interface.sweep(frequency, drive)
        best = int(np.argmax(powers))
        axes.plot(codes, 1e6 * powers, color=COLOURS[frequency], label=f"{frequency:.0f} Hz, optimum at code {best}")
        axes.plot(best, 1e6 * powers[best], "o", color=COLOURS[frequency])
    axes.set_xlim(0, 255)
    axes.set_xlabel("short-circuit code")
    axes.set_ylabel("settled harvested power (uW)")
    axes.set_title(f"Harvested power against code, model, {source}\n"
                   f"search drive {drive:.4g} V, fixed code, settled harvester", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def calibration_plot(interface, parameters, drive, source, path):
    optimum = interface.sweep(52.0, drive)[0].max()
    result, search = search_run(interface, parameters, 52.0, drive)
    rows = result.periods()
    periods = [row[0] for row in rows]
    codes = [row[4] for row in rows]
    powers = [1e6 * row[5] for row in rows]
    share = 100.0 * result.power(*SCORED_PERIODS) / optimum

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    upper.step(periods, codes, where="post", color="tab:blue")
    upper.set_ylabel("code")
    upper.set_ylim(0, 255)
    upper.grid(alpha=0.3)
    lower.plot(periods, powers, color="tab:green", linewidth=0.8)
    lower.axhline(1e6 * optimum, color="grey", linestyle="--", linewidth=0.8, label="optimum of the code sweep")
    lower.axhline(0.9e6 * optimum, color="grey", linestyle=":", linewidth=0.8, label="90 % of the optimum")
    lower.set_xlabel("vibration period")
    lower.set_ylabel("power per period (uW)")
    lower.set_xlim(0, len(rows))
    lower.grid(alpha=0.3)
    lower.legend(fontsize=7, loc="lower right")
    upper.set_title(f"Calibration from code 0 at 52 Hz, model\n{source}, nominal sense offset, seed 1\n"
                    f"drive {drive:.4g} V, periods 451 to 500 at {share:.1f} % of the optimum, "
                    f"code {search.code} at the end", fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots under doc/.")
    parser.add_argument("--parameters", type=Path, default=ROOT / "tests/cases/model_params_typ.json",
                        help="block parameters of the model (JSON)")
    parser.add_argument("--sweep", type=Path, default=ROOT / "doc/efficiency_sweep.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)

    header, rows = read_sweep(options.sweep)
    efficiency_plot(header, rows, options.out / "efficiency_sweep.png")
    loss_plot(header, rows, options.out / "loss_shares.png")

    parameters = load(str(options.parameters))
    try:
        source = options.parameters.resolve().relative_to(ROOT)
    except ValueError:
        source = options.parameters.name
    source = f"{source} (corner {parameters.corner})"
    harvester = Harvester.bench()
    interface = Interface(harvester, parameters)
    drive, _ = search_drive(harvester, parameters)
    power_plot(interface, drive, source, options.out / "model_power_code.png")
    calibration_plot(interface, parameters, drive, source, options.out / "model_calibration.png")

    layout = options.out / "zc_comparator_layout.png"
    if not layout.is_file():
        raise SystemExit(f"{layout}: missing, make layout-png draws it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
