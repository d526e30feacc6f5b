"""Runs the logic's Icarus testbenches and prints the number of failed checks."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ssece_ctrl.sv"
TESTS = ROOT / "tests" / "rtl"
CASES = ROOT / "tests" / "cases"
TIMEOUT = 900
DONE = re.compile(r"^DONE (\S+): (\d+) checks, (\d+) failed$")


class BenchError(Exception):
    pass


def benches():
    return sorted(path.stem for path in TESTS.glob("tb_*.sv"))


def tally(text, bench):
    """Checks and failed checks in one testbench's output.

    Every check prints a line that starts with PASS or FAIL, and the testbench ends with
    its own count on a DONE line. Output without that line, with no check, or with a
    count that differs from the lines read is an incomplete run.
    """
    checks = 0
    failures = 0
    done = None
    for line in text.splitlines():
        if line.startswith("PASS "):
            checks += 1
        elif line.startswith("FAIL "):
            checks += 1
            failures += 1
        elif line.startswith("DONE "):
            done = DONE.match(line.strip())
            if not done:
                raise BenchError(f"{bench}: unreadable end line: {line.strip()}")
    if done is None:
        raise BenchError(f"{bench}: no DONE line, the run stopped early")
    if checks == 0:
        raise BenchError(f"{bench}: no check line")
    if done.group(1) != bench or int(done.group(2)) != checks or int(done.group(3)) != failures:
        raise BenchError(f"{bench}: end line '{done.group(0)}' against {checks} checks and {failures} failed read")
    return checks, failures


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def run_bench(bench, folder):
    image = folder / f"{bench}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(CASES), "-s", bench, "-o", str(image), str(RTL),
         str(TESTS / "ssece_env.sv"), str(TESTS / f"{bench}.sv")],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    if compiled.returncode != 0:
        raise BenchError(f"{bench}: compile failed\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{bench}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{bench}: vvp exit code {ran.returncode}\n{ran.stdout[-2000:]}{ran.stderr}")
    return tally(ran.stdout, bench), ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    folder.mkdir(parents=True, exist_ok=True)
    names = benches()
    if not names:
        print("logic_bench: no testbench in tests/rtl", file=sys.stderr)
        return 1

    total_checks = 0
    total_failures = 0
    try:
        for bench in names:
            (checks, failures), output = run_bench(bench, folder)
            for line in output.splitlines():
                if line.startswith("FAIL "):
                    print(f"{bench}: {line}")
            print(f"{bench}: {checks} checks, {failures} failed")
            total_checks += checks
            total_failures += failures
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"checks = {total_checks}")
    print(f"failures = {total_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
