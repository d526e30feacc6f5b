"""Model figures at one corner, with the parameters measured at that corner."""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
from model.figures import figures  # noqa: E402
from model.parameters import ParameterError, load  # noqa: E402

JUDGED = ["calibration_52_pct", "calibration_56_pct", "gain_52"]
PROJECT = ["quantization_error_52_pct", "dither_codes", "dither_power_pct", "optimum_52_code",
           "optimum_56_code", "calibrated_code_52", "energy_per_cycle_64_nj", "highest_peak_53_measured_v",
           "collapse_53_measured", "calibration_53_pct", "step_recovery_periods"]


# measured parameters, printed in the units of the datasheet
PARAMETERS = [("residual_v", "residual_v", 1), ("r_ext_ohm", "r_ext_ohm", 1), ("r_tr_ohm", "r_tr_ohm", 1),
              ("r_m2_ohm", "r_m2_ohm", 1), ("comparator_delay_s", "comparator_delay_ns", 1e9),
              ("comparator_offset_v", "comparator_offset_mv", 1e3), ("leakage_s", "leakage_ns", 1e9),
              ("early_level_v", "early_level_v", 1), ("peak_delay_s", "peak_delay_ms", 1e3),
              ("sense_ratio", "sense_ratio", 1), ("sense_sign", "sense_sign", 1),
              ("sense_offset_v", "sense_offset_mv", 1e3), ("sense_offset_sigma_v", "sense_offset_sigma_mv", 1e3),
              ("sense_droop_v", "sense_droop_mv", 1e3), ("sense_noise_v", "sense_noise_uv", 1e6)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, _ = model_blocks.from_environment(folder)
        parameters = load(values)
    except (model_blocks.BlockError, ParameterError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"# parameter {name}: {value}")
    result = figures(parameters, echo=lambda line: print(f"# {line}"))
    for name in JUDGED:
        value = result.get(name)
        if value is None or not math.isfinite(value):
            print(f"model: no value for {name}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")

    # A search that never comes back after the frequency step has no recovery time, which is
    # a result of the run and not a failure of the bench.
    for name in PROJECT:
        value = result.get(name)
        if value is None:
            print(f"model: no value for {name}", file=sys.stderr)
            return 1
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"# {name}: not reached within the run")
    for key, name, scale in PARAMETERS:
        print(f"{name} = {values[key] * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
