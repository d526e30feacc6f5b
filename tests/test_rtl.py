import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from logic_bench import run_bench  # noqa: E402

RTL = ROOT / "rtl" / "ssece_ctrl.sv"
TESTS = ROOT / "tests" / "rtl"
BENCHES = sorted(path.stem for path in TESTS.glob("tb_*.sv"))


def run(command, cwd=None, timeout=600):
    return subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=timeout)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def verdict(result):
    output = result.stdout + result.stderr
    lines = output.splitlines()
    assert result.returncode == 0, f"exit code {result.returncode}\n{output}"
    assert not [line for line in lines if line.startswith("FAIL")], output
    assert [line for line in lines if line.startswith("PASS")], f"no PASS line\n{output}"


def test_bench_list():
    assert {"tb_reset", "tb_sc_timing", "tb_code_follow", "tb_search", "tb_bounds", "tb_skip",
            "tb_swap", "tb_converge", "tb_model", "tb_hold"} <= set(BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_icarus(bench, tmp_path):
    (checks, failures), output = run_bench(bench, tmp_path)
    assert failures == 0, output


def build_cosim(directory):
    image = Path(directory) / "ssece_ctrl.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-s", "ssece_ctrl_cosim", "-o", str(image),
                    str(RTL), str(ROOT / "rtl" / "ssece_ctrl_cosim.sv")])
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return image


def cosim_deck(directory, image):
    text = (TESTS / "logic_cosim.sp").read_text()
    text = text.replace("$ROOT/build/rtl/ssece_ctrl.vvp", str(image)).replace("$ROOT", str(ROOT))
    deck = Path(directory) / "run.sp"
    deck.write_text(text)
    return deck


def test_cosim_in_ngspice(tmp_path):
    deck = cosim_deck(tmp_path, build_cosim(tmp_path))
    verdict(run([tool("ngspice"), "-b", str(deck)], cwd=tmp_path))


def test_cosim_without_image_fails(tmp_path):
    # ngspice runs on with the logic absent when the image is missing
    # and can also wait on the absent simulator; either way it must never report PASS
    deck = cosim_deck(tmp_path, tmp_path / "missing.vvp")
    try:
        result = run([tool("ngspice"), "-b", str(deck)], cwd=tmp_path, timeout=60)
    except subprocess.TimeoutExpired as stopped:
        output = stopped.stdout or ""
        output = output.decode() if isinstance(output, bytes) else output
    else:
        output = result.stdout
    assert "PASS" not in output


@pytest.mark.parametrize("case", [1, 2])
def test_tracking_wrapper(case, tmp_path):
    image = tmp_path / f"tracking_case{case}.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-s", "tracking_wrapper_tb",
                    f"-Ptracking_wrapper_tb.CASE={case}", "-o", str(image), str(RTL),
                    str(ROOT / "benches" / "tracking_ctrl.sv"), str(TESTS / "tracking_wrapper_tb.sv")])
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    verdict(run([tool("vvp"), "-n", str(image)]))
