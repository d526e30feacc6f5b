"""Energy per vibration cycle at code 64 and 52 Hz, transistors against the model."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
from model.figures import RATED_CODE, rated_drive  # noqa: E402
from model.parameters import ParameterError, load  # noqa: E402
from model.ssece import Harvester, energy_per_cycle  # noqa: E402

# The path parameters are fitted at a lower peak than the one compared, so the model
# meets a transistor run that it was not fitted on.
FIT_PEAK = 2.2


def error_pct(model_nj, transistor_nj):
    if transistor_nj <= 0 or model_nj <= 0:
        raise ValueError(f"energies must be positive: model {model_nj}, transistors {transistor_nj}")
    return 100.0 * (model_nj - transistor_nj) / transistor_nj


def transistor_energy(folder, header, netlist):
    """Energy per cycle (nJ) and the change from the first half-cycle to the second (%).

    The whole deck runs to its third pk and both half-cycles are added. Taking the first one
    twice would save half the run, but the two are not equal: at typ the second carried 2.7 %
    less than the first (peaks of 2.79 and -2.75 V).
    """
    rated = Path(folder) / "rated"
    rated.mkdir(exist_ok=True)
    model_blocks.run(model_blocks.whole_circuit_deck(rated, "extraction_rated", header, netlist,
                                                     "benches/extraction.sp"))
    record = model_blocks.read_record(rated / "extraction_record.txt", model_blocks.EXTRACTION_VECTORS)
    first, second = model_blocks.half_cycle_energies(record, 2)
    return 1e9 * (first + second), 100.0 * (second - first) / first


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, extraction = model_blocks.from_environment(folder, peak=FIT_PEAK)
        parameters = load(values)
        _, header, netlist = model_blocks.environment()
        transistor, change = transistor_energy(folder, header, netlist)
        harvester = Harvester.bench()
        model = 1e9 * energy_per_cycle(parameters, 52.0, rated_drive(harvester, parameters), RATED_CODE,
                                       harvester)
        error = error_pct(model, transistor)
    except (model_blocks.BlockError, ParameterError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"fit_peak_v = {extraction['peak_v']:.4g}")
    print(f"energy_transistor_nj = {transistor:.6g}")
    print(f"energy_model_nj = {model:.6g}")
    print(f"half_cycle_change_pct = {change:.4g}")
    print(f"energy_error_pct = {abs(error):.4g}")
    print(f"energy_error_signed_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
