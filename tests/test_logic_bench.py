import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from logic_bench import BenchError, tally  # noqa: E402

CLEAN = """\
VCD info: dumpfile not opened
PASS code 0 after reset
PASS 52 Hz: code 188 after 500 periods
note: half-cycle 12, code 3 against 4 from the reference
DONE tb_model: 2 checks, 0 failed
"""

FAILED = """\
PASS restart from 188 goes up by 8
FAIL code 188 held over 12 windows after decision 40
FAIL track line rose outside an SC (at 1000)
PASS the next move keeps step 8
DONE tb_hold: 4 checks, 2 failed
"""


def test_clean_run():
    assert tally(CLEAN, "tb_model") == (2, 0)


def test_failed_checks_counted():
    assert tally(FAILED, "tb_hold") == (4, 2)


def test_fail_in_text_is_not_a_check():
    text = "PASS a FAIL inside\nnote: FAIL later in a line\nDONE tb_x: 1 checks, 0 failed\n"
    assert tally(text, "tb_x") == (1, 0)


@pytest.mark.parametrize("text", [
    "",
    "PASS code 0 after reset\n",                                   # stopped before its end line
    "DONE tb_model: 0 checks, 0 failed\n",                         # no check at all
    "PASS a\nDONE tb_model: 2 checks, 0 failed\n",                 # a check line lost
    "PASS a\nFAIL b\nDONE tb_model: 2 checks, 0 failed\n",         # failures miscounted
    "PASS a\nDONE tb_model 1 checks 0 failed\n",                   # garbled end line
    "PASS a\nDONE tb_other: 1 checks, 0 failed\n",                 # another bench's output
])
def test_incomplete_output_fails(text):
    with pytest.raises(BenchError):
        tally(text, "tb_model")
