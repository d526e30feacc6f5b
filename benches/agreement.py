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


def error_pct(model_nj, transistor_nj):
    if transistor_nj <= 0 or model_nj <= 0:
        raise ValueError(f"energies must be positive: model {model_nj}, transistors {transistor_nj}")
    return 100.0 * (model_nj - transistor_nj) / transistor_nj


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, _ = model_blocks.from_environment(folder, whole_run=True)
        parameters = load(values)
        transistor = model_blocks.printed((folder / "extraction.log").read_text(), "energy_cycle_nj")
        if len(transistor) != 1:
            raise model_blocks.BlockError("energy_cycle_nj: expected one value")
        harvester = Harvester.bench()
        model = 1e9 * energy_per_cycle(parameters, 52.0, rated_drive(harvester, parameters), RATED_CODE,
                                       harvester)
        error = error_pct(model, transistor[0])
    except (model_blocks.BlockError, ParameterError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"energy_transistor_nj = {transistor[0]:.6g}")
    print(f"energy_model_nj = {model:.6g}")
    print(f"energy_error_pct = {abs(error):.4g}")
    print(f"energy_error_signed_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
