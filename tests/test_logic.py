# ==============================================================================
# test_logic.py  Parsing of the logic bench's log, and the bench against planted bugs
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


# ------------------------------------------------------------------------------
# The bench itself, on the logic and on deliberately broken copies of it
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]

# Each planted bug is a patch, applied by content (its hunks carry no line
# numbers) to a copy of rtl/cal_sar.sv in a temporary folder; the logic itself
# is never changed.
PLANTED_BUGS = {
    # note 3.2 of doc/failures.rst comes back: tone_hi moves on the edge that opens track_lo
    "tone_on_hold_edge": """\
# DELIBERATE TEST BUG, planted by tests/test_logic.py in a copy of the logic.
# tone_hi rises on the rising edge of cycle 2, with track_lo falling.
--- rtl/cal_sar.sv
+++ rtl/cal_sar.sv
@@
-            tone_keep  <= in_bits && (step_next != 3'd0);
+            tone_keep  <= in_bits && (step_next >= 3'd2);
@@
-            tone_rise <= (phase == BITS) && (step >= 3'd2);
+            tone_rise <= (phase == BITS) && (step >= 3'd1);
""",
    # item R2 of doc/design_review.rst undone: the bit kept while comp_out is high
    "polarity": """\
# DELIBERATE TEST BUG, planted by tests/test_logic.py in a copy of the logic.
# The bit is cleared when comp_out is low instead of high.
--- rtl/cal_sar.sv
+++ rtl/cal_sar.sv
@@
-                    code_next  = (comp_out ? code & ~trial : code) | (trial >> 1);
+                    code_next  = (!comp_out ? code & ~trial : code) | (trial >> 1);
""",
    # half_step rises one cycle after done
    "half_step_late": """\
# DELIBERATE TEST BUG, planted by tests/test_logic.py in a copy of the logic.
# half_step follows cal_en a cycle late.
--- rtl/cal_sar.sv
+++ rtl/cal_sar.sv
@@
-            half_step  <= !cal_en_next;
+            half_step  <= !cal_en;
""",
}


def apply_patch(text, patch):
    """text with each hunk of a one-file unified diff applied; each hunk's old lines must occur once."""
    hunks, hunk = [], None
    for line in patch.splitlines():
        if line.startswith("@@"):
            hunk = ([], [])
            hunks.append(hunk)
        elif hunk is not None and line[:1] in (" ", "-", "+"):
            if line[0] in " -":
                hunk[0].append(line[1:])
            if line[0] in " +":
                hunk[1].append(line[1:])
    assert hunks, "no hunk in the patch"
    for old, new in hunks:
        old_text, new_text = "\n".join(old) + "\n", "\n".join(new) + "\n"
        assert text.count(old_text) == 1, f"patch does not fit the logic: {old_text!r}"
        text = text.replace(old_text, new_text)
    return text


def test_bench_passes_on_the_logic():
    assert logic.run() == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("name", sorted(PLANTED_BUGS))
def test_bench_catches_a_planted_bug(name, monkeypatch, tmp_path):
    patch = PLANTED_BUGS[name]
    assert patch.startswith("# DELIBERATE TEST BUG")
    broken = tmp_path / "cal_sar.sv"
    broken.write_text(apply_patch((ROOT / "rtl/cal_sar.sv").read_text(), patch))
    monkeypatch.setattr(logic, "SOURCES", [str(broken), "benches/cal_sar_tb.sv"])
    assert logic.run()["failures"] > 0
