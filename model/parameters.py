import json
import math
from dataclasses import dataclass, fields
from pathlib import Path


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    vout_v: float
    clock_s: float
    residual_v: float
    r_ext_ohm: float
    r_tr_ohm: float
    r_m2_ohm: float
    inductor_h: float
    inductor_r_ohm: float
    comparator_offset_v: float
    comparator_delay_s: float
    leakage_s: float
    early_level_v: float
    arm_level_v: float
    peak_delay_s: float
    sense_ratio: float
    sense_sign: float
    sense_offset_v: float
    sense_offset_sigma_v: float
    sense_droop_v: float
    sense_noise_v: float


# RANGES
# Each bound is inclusive. They are wide enough for every corner and tight enough to
# catch a value written in the wrong unit (mV for V, us for s).
RANGES = {
    "vout_v": (1.6, 3.3),
    "clock_s": (1e-6, 1e-3),
    "residual_v": (0.0, 1.5),
    "r_ext_ohm": (0.0, 100.0),
    "r_tr_ohm": (0.0, 100.0),
    "r_m2_ohm": (0.05, 20.0),
    "inductor_h": (1e-6, 1e-2),
    "inductor_r_ohm": (0.0, 100.0),
    "comparator_offset_v": (-0.05, 0.05),
    "comparator_delay_s": (0.0, 1e-6),
    "leakage_s": (0.0, 1e-5),
    "early_level_v": (1.0, 5.0),
    "arm_level_v": (0.01, 1.0),
    "peak_delay_s": (0.0, 2e-3),
    "sense_ratio": (1e-3, 1.0),
    "sense_sign": (-1.0, 1.0),
    "sense_offset_v": (-0.05, 0.05),
    "sense_offset_sigma_v": (0.0, 0.05),
    "sense_droop_v": (-0.05, 0.05),
    "sense_noise_v": (0.0, 0.05),
}

NAMES = [field.name for field in fields(Parameters)]


def load(source):
    """Parameters from a JSON file path or a dict, checked key by key."""
    if isinstance(source, dict):
        origin = "parameter set"
        raw = source
    else:
        origin = str(source)
        try:
            raw = json.loads(Path(source).read_text())
        except OSError as error:
            raise ParameterError(f"{origin}: cannot read ({error.strerror})") from error
        except json.JSONDecodeError as error:
            raise ParameterError(f"{origin}: not valid JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(raw, dict):
        raise ParameterError(f"{origin}: expected a JSON object of named values")

    missing = [name for name in NAMES if name not in raw]
    extra = sorted(set(raw) - set(NAMES))
    if missing:
        raise ParameterError(f"{origin}: missing {', '.join(missing)}")
    if extra:
        raise ParameterError(f"{origin}: unknown {', '.join(extra)}")

    values = {}
    corner = raw["corner"]
    if not isinstance(corner, str) or not corner.strip():
        raise ParameterError(f"{origin}: corner must be a non-empty string, got {corner!r}")
    values["corner"] = corner

    for name, (low, high) in RANGES.items():
        value = raw[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{origin}: {name} must be a number, got {value!r}")
        value = float(value)
        if not math.isfinite(value) or not low <= value <= high:
            raise ParameterError(f"{origin}: {name} = {value!r} is outside {low:g} to {high:g}")
        values[name] = value

    if values["sense_sign"] not in (1.0, -1.0):
        raise ParameterError(f"{origin}: sense_sign must be +1 or -1, got {values['sense_sign']:g}")
    if values["early_level_v"] <= values["arm_level_v"]:
        raise ParameterError(f"{origin}: early_level_v must lie above arm_level_v")
    return Parameters(**values)


def replace(parameters, **changes):
    values = {name: getattr(parameters, name) for name in NAMES}
    values.update(changes)
    return load(values)
