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


def cycle_energy_nj(record):
    """Energy per cycle from the first half-cycle of a run that starts on the settled orbit.

    The two half-cycles of the settled orbit carry equal energy, so the first is taken twice.
    """
    return 2e9 * model_blocks.half_cycle_energy(record)


def transistor_energy_nj(folder, header, netlist):
    rated = Path(folder) / "rated"
    rated.mkdir(exist_ok=True)
    deck = model_blocks.whole_circuit_deck(rated, "extraction_rated", header, netlist, "benches/extraction.sp",
                                           stop=model_blocks.extraction_stop(2))
    model_blocks.run(deck)
    record = model_blocks.read_record(rated / "extraction_record.txt", model_blocks.EXTRACTION_VECTORS)
    return cycle_energy_nj(record)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, extraction = model_blocks.from_environment(folder, peak=FIT_PEAK)
        parameters = load(values)
        _, header, netlist = model_blocks.environment()
        transistor = transistor_energy_nj(folder, header, netlist)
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
    print(f"energy_error_pct = {abs(error):.4g}")
    print(f"energy_error_signed_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
