import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("controller_power", ROOT / "benches" / "controller_power.py")
controller_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(controller_power)


def test_reads_the_named_value():
    text = "noise\nanalog_w = 1.25e-06\nperiod_s = 0.0192\n"
    assert controller_power.figure(text, "analog_w") == pytest.approx(1.25e-6)
    assert controller_power.figure(text, "period_s") == pytest.approx(0.0192)


def test_does_not_take_a_longer_name():
    with pytest.raises(controller_power.FigureError):
        controller_power.figure("analog_w_max = 3\n", "analog_w")


def test_missing_value_fails():
    with pytest.raises(controller_power.FigureError):
        controller_power.figure("nothing here\n", "logic_nw")


def test_garbled_value_fails():
    with pytest.raises(controller_power.FigureError):
        controller_power.figure("logic_nw = 1.2.3\n", "logic_nw")


def test_two_values_fail():
    with pytest.raises(controller_power.FigureError):
        controller_power.figure("logic_nw = 1\nlogic_nw = 2\n", "logic_nw")
