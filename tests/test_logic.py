# ==============================================================================
# test_logic.py  Parsing of the logic bench's testbench log
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

GOOD = """\
mismatch: code is 1001, expected 1000, cycle 5, crossing 11.40, level 1.60
failures = 3
unknown_outputs = 0
benches/cal_sar_tb.sv:249: $finish called at 30060000 (1ps)
"""


def test_good_log():
    assert logic.parse(GOOD) == {"failures": 3, "unknown_outputs": 0}


def test_clean_log():
    assert logic.parse("failures = 0\nunknown_outputs = 0\n") == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "",
    "failures=0\nunknown_outputs = 0\n",
])
def test_missing_line(text):
    with pytest.raises(logic.CannotJudge):
        logic.parse(text)


@pytest.mark.parametrize("line", [
    "failures = x",
    "failures = -1",
    "failures = 2.5",
    "failures = 3 of 4",
    "failures =",
    "failures = 0x1",
])
def test_garbled_number(line):
    with pytest.raises(logic.CannotJudge):
        logic.parse(f"{line}\nunknown_outputs = 0\n")


def test_printed_twice():
    with pytest.raises(logic.CannotJudge):
        logic.parse("failures = 0\nunknown_outputs = 0\nfailures = 0\n")


def test_missing_tool(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    assert logic.main() != 0
    printed = capsys.readouterr()
    assert "failures" not in printed.out and "unknown_outputs" not in printed.out


def test_failed_compile(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(logic, "SOURCES", [str(tmp_path / "absent.sv")])
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out
