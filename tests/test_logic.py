from pathlib import Path

import pytest

from lo6g import logic
from lo6g.logic import LogicError

CASES = Path(__file__).parent / "cases"

OUTPUT = """corner: code 27 at 5.9943 GHz, -5.724 MHz, nearest code 27 at -5.724 MHz, error 0, 3493 cycles
failures = 2
unknown_outputs = 0
"""


def test_summary_read():
    assert logic.read_summary(OUTPUT, "failures") == 2
    assert logic.read_summary(OUTPUT, "unknown_outputs") == 0


def test_summary_missing():
    with pytest.raises(LogicError, match="no 'failures = N' line"):
        logic.read_summary("corner: code 27\nunknown_outputs = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -1", "failures = ", "failures = 2 3"])
def test_summary_garbled(line):
    with pytest.raises(LogicError, match="is not a count"):
        logic.read_summary(f"corner: code 27\n{line}\n", "failures")


def test_summary_repeated():
    with pytest.raises(LogicError, match="2 'failures = N' lines"):
        logic.read_summary("failures = 0\nfailures = 0\n", "failures")


def test_timeout_fails(tmp_path, capsys):
    assert logic.main(["--dir", str(tmp_path), "--bench", str(CASES / "logic_timeout_tb.sv")]) == 1
    assert "time-out" in capsys.readouterr().err


def test_bench(tmp_path):
    assert logic.measure(tmp_path) == {"failures": 0, "unknown_outputs": 0}
