import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.cli import main  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMETERS = str(CASES / "model_params_typ.json")
PROFILE = str(CASES / "model_profile_step.csv")


def run(tmp_path, *extra, profile=PROFILE):
    out = tmp_path / "out.csv"
    code = main(["--parameters", PARAMETERS, "--profile", str(profile), "--out", str(out), *extra])
    return code, out


def test_example_profile(tmp_path):
    code, out = run(tmp_path)
    assert code == 0
    rows = list(csv.DictReader(out.open()))
    assert len(rows) == 80
    assert rows[0]["code"] == "0" and rows[0]["frequency_hz"] == "52"
    assert rows[45]["frequency_hz"] == "56"
    assert float(rows[1]["start_s"]) == pytest.approx(1 / 52, abs=1e-8)
    assert float(rows[43]["start_s"]) - float(rows[42]["start_s"]) == pytest.approx(1 / 56, abs=2e-8)

    # settled code 0 at the search drive harvests about 2.9 uW
    assert float(rows[5]["power_w"]) == pytest.approx(2.92e-6, rel=0.02)
    assert int(rows[-1]["code"]) > 0


def test_fixed_code_in_time(tmp_path):
    profile = tmp_path / "profile.csv"
    profile.write_text("time_s,frequency_hz,amplitude\n0,52,2.19613\n0.1,52,2.19613\n")
    code, out = run(tmp_path, "--code", "64", profile=profile)
    rows = list(csv.DictReader(out.open()))
    assert code == 0
    assert len(rows) == 5
    assert {row["code"] for row in rows} == {"64"}


@pytest.mark.parametrize("text", [
    "",
    "periods,frequency_hz,amplitude\n",
    "periods,frequency_hz,amplitude\n0,52,1.4\n",
    "periods,frequency_hz,amplitude\n0,0,1.4\n4,52,1.4\n",
    "periods,frequency_hz,amplitude\n0,-52,1.4\n4,52,1.4\n",
    "periods,frequency_hz,amplitude\n0,52,-1\n4,52,1.4\n",
    "periods,frequency_hz,amplitude\n0,52,1.4\n4,5x2,1.4\n",
    "periods,frequency_hz,amplitude\n0,52,1.4\n4,52\n",
    "periods,frequency_hz,amplitude\n1,52,1.4\n4,52,1.4\n",
    "periods,frequency_hz,amplitude\n0,52,1.4\n4,52,1.4\n3,52,1.4\n",
    "seconds,frequency_hz,amplitude\n0,52,1.4\n4,52,1.4\n",
])
def test_bad_profile_fails(tmp_path, capsys, text):
    profile = tmp_path / "profile.csv"
    profile.write_text(text)
    code, out = run(tmp_path, profile=profile)
    assert code != 0
    assert not out.exists()
    assert "error:" in capsys.readouterr().err


@pytest.mark.parametrize("extra", [
    ["--cp=-24e-9"],
    ["--k2", "1.5"],
    ["--k2", "0"],
    ["--q", "0"],
    ["--resonance", "0"],
    ["--vout", "5"],
    ["--code", "256"],
])
def test_bad_harvester_or_option_fails(tmp_path, extra):
    code, out = run(tmp_path, *extra)
    assert code != 0
    assert not out.exists()


def test_missing_inputs_fail(tmp_path):
    code, _ = run(tmp_path, profile=tmp_path / "absent.csv")
    assert code != 0
    garbled = tmp_path / "parameters.json"
    garbled.write_text('{"corner": "typ", "vout_v": 2.5')
    assert main(["--parameters", str(garbled), "--profile", PROFILE, "--out", str(tmp_path / "o.csv")]) != 0
    with pytest.raises(SystemExit) as stop:
        main(["--profile", PROFILE, "--out", str(tmp_path / "o.csv")])
    assert stop.value.code != 0


def test_missing_output_folder_fails_before_the_run(tmp_path, capsys):
    out = tmp_path / "absent" / "out.csv"
    code = main(["--parameters", PARAMETERS, "--profile", PROFILE, "--out", str(out)])
    assert code != 0
    assert "folder does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_module_entry_exits_non_zero(tmp_path):
    profile = tmp_path / "profile.csv"
    profile.write_text("periods,frequency_hz,amplitude\n0,0,1.4\n4,52,1.4\n")
    finished = subprocess.run([sys.executable, "-m", "model.cli", "--parameters", PARAMETERS, "--profile",
                               str(profile), "--out", str(tmp_path / "out.csv")],
                              cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode != 0
    assert "frequency" in finished.stderr
