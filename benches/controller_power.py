"""Average controller power: analog part from one period of the whole circuit, logic from its netlist."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import BlockError, printed  # noqa: E402


class FigureError(Exception):
    pass


def figure(text, name):
    """The single value printed as 'name = number'."""
    try:
        values = printed(text, name)
    except BlockError as error:
        raise FigureError(str(error)) from None
    if len(values) != 1:
        raise FigureError(f"{name}: expected one value, found {len(values)}")
    return values[0]


def write_deck(folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = (ROOT / "benches" / "controller_power.cir").read_text()
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    body = body.replace(".include ip/", f".include {ROOT}/ip/")
    image = ROOT / "build" / "rtl" / "reset_ctrl.vvp"
    if not image.is_file():
        raise FigureError(f"no logic image {image}; run make rtl")
    model = f'.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["{image}"])\n'
    deck = folder / "controller_power.sp"
    deck.write_text(f"controller power: one period at code 64, 52 Hz\n.include {header}\n"
                    f".include {netlist}\n{model}{body}")
    return deck


def analog_watts(folder):
    deck = write_deck(folder)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (folder / "controller_power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "too small" in result.stdout + result.stderr:
        raise FigureError("the whole-circuit transient failed; see controller_power.log")
    return figure(result.stdout, "analog_w")


def logic_watts():
    result = subprocess.run(["bash", str(ROOT / "rtl" / "logic_power.sh")], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FigureError("logic power run failed: " + result.stderr.strip()[-300:])
    return figure(result.stdout, "logic_nw") * 1e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        analog = analog_watts(folder)
        logic = logic_watts()
    except (FigureError, KeyError, OSError) as error:
        print(f"controller_power: {error}", file=sys.stderr)
        return 1
    if analog <= 0 or logic <= 0:
        print("controller_power: a power that is not positive", file=sys.stderr)
        return 1
    print(f"analog_uw = {analog * 1e6:.4f}")
    print(f"logic_uw = {logic * 1e6:.4f}")
    print(f"total_uw = {(analog + logic) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
