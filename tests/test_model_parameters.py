import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.parameters import NAMES, ParameterError, load  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_params_typ.json"


def typical():
    return json.loads(TYPICAL.read_text())


def test_fixture_loads_in_si_units():
    parameters = load(TYPICAL)
    assert parameters.corner == "typ"
    assert parameters.clock_s == 32e-6
    assert parameters.inductor_h == 220e-6
    assert parameters.sense_sign == 1.0
    assert parameters.sense_droop_v == -0.2e-3
    assert load(ROOT / "tests" / "cases" / "model_params_typ_sign_minus.json").sense_sign == -1.0


def test_every_key_is_required():
    for name in NAMES:
        raw = typical()
        del raw[name]
        with pytest.raises(ParameterError, match=name):
            load(raw)


def test_extra_key_fails():
    raw = typical()
    raw["r_m3_ohm"] = 1.0
    with pytest.raises(ParameterError, match="r_m3_ohm"):
        load(raw)


@pytest.mark.parametrize("name, value", [
    ("vout_v", "2.5"),
    ("r_ext_ohm", None),
    ("sense_sign", True),
    ("leakage_s", [2e-8]),
    ("corner", 3),
    ("corner", ""),
])
def test_non_numeric_fails(name, value):
    raw = typical()
    raw[name] = value
    with pytest.raises(ParameterError, match=name):
        load(raw)


@pytest.mark.parametrize("name, value", [
    ("clock_s", 32.0),              # us written for s
    ("sense_offset_v", 0.3),        # mV written for V
    ("vout_v", 1.2),
    ("r_m2_ohm", 0.0),
    ("sense_sign", 0.5),
    ("early_level_v", 0.3),
    ("peak_delay_s", -1e-4),
    ("residual_v", float("nan")),
])
def test_out_of_range_fails(name, value):
    raw = typical()
    raw[name] = value
    with pytest.raises(ParameterError, match=name):
        load(raw)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TYPICAL.read_text()[:-40])
    with pytest.raises(ParameterError, match="not valid JSON"):
        load(path)
    path.write_text("[1, 2]")
    with pytest.raises(ParameterError, match="object"):
        load(path)
    with pytest.raises(ParameterError, match="cannot read"):
        load(tmp_path / "absent.json")
