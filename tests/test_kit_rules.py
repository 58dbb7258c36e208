# ==============================================================================
# test_kit_rules.py  Known answers for layout/kit_rules.py on layouts built here
# ==============================================================================
# Each case is drawn with klayout.db in tmp_path: a small clean block (a
# substrate tie, an N+ area beside it and their Metal1) plus the shapes under
# test, placed well away from it. Limits are straddled on both sides, so a
# factor of 2 or a wrong sense in a threshold fails a test.

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"
_spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kit_rules)

RULES = ["LU.b"] + [rule[0] for rule in kit_rules.WIDE_METAL_RULES]
LINE = re.compile(r"^(\S+) (\S+) violations = (\d+)", re.M)

# tie at (0..1, 0..1) under pSD, N+ area 1 um beside it, both with Metal1
CLEAN_BLOCK = [
    ("Activ", (0, 0, 1, 1)), ("pSD", (-0.2, -0.2, 1.2, 1.2)),
    ("Activ", (2, 0, 4, 1)),
    ("Metal1", (0, 0, 1, 1)), ("Metal1", (2, 0, 4, 1)),
]
FAR = 200.0  # um: offset of metal cases from the clean block


def write_gds(path, shapes, tops=1):
    """shapes: (layer name or (layer, datatype), (x1, y1, x2, y2) in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for k in range(1, tops):
        layout.create_cell(f"top{k}")
    for layer, box in shapes:
        number = kit_rules.LAYERS[layer] if isinstance(layer, str) else layer
        cell.shapes(layout.layer(*number)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def judge(tmp_path, shapes, capsys, name="case.gds"):
    """Runs the script's main on one built layout: (status, {rule: count})."""
    path = write_gds(tmp_path / name, CLEAN_BLOCK + shapes)
    status = kit_rules.main([str(path)])
    out = capsys.readouterr().out
    return status, {rule: int(n) for _, rule, n in LINE.findall(out)}


def pair(layer, width, space, run, length, other_width=None, x0=FAR):
    """Two vertical lines side by side: left `width` wide and `length` long,
    right `other_width` wide, `space` apart, overlapping along y by `run`."""
    other_width = width if other_width is None else other_width
    x1 = x0 + width + space
    return [(layer, (x0, 0, x0 + width, length)),
            (layer, (x1, length - run, x1 + other_width, 2 * length - run))]


def expect_only(counts, rule, n):
    assert counts[rule] == n, counts
    assert all(c == 0 for r, c in counts.items() if r != rule), counts


# ------------------------------------------------------------------------------
# Clean layout, output form
# ------------------------------------------------------------------------------
def test_clean_layout_passes_every_rule(tmp_path, capsys):
    shapes = [("NWell", (50, 50, 60, 60)), ("Activ", (52, 52, 54, 54))]
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        shapes += pair(layer, 0.4, 0.24, 5, 5)
        shapes += pair(layer, 11, 0.6, 11, 11, x0=FAR + 20)
    shapes += pair("Metal1", 0.4, 0.22, 5, 5) + pair("Metal1", 11, 0.6, 11, 11, x0=FAR + 20)
    shapes += pair("TopMetal2", 6, 5.0, 60, 60, x0=FAR + 50)
    path = write_gds(tmp_path / "lna_core.gds", CLEAN_BLOCK + shapes)
    status = kit_rules.main([str(path)])
    out = capsys.readouterr().out
    assert status == 0, out
    assert out.splitlines() == [f"lna_core {rule} violations = 0" for rule in RULES]


def test_command_line_exit_codes(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", CLEAN_BLOCK)
    dirty = write_gds(tmp_path / "dirty.gds", CLEAN_BLOCK + pair("Metal1", 0.4, 0.21, 5, 5))
    run = lambda *args: subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                                       capture_output=True, text=True, timeout=120)
    ok = run(clean)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert "clean LU.b violations = 0" in ok.stdout
    bad = run(clean, dirty)
    assert bad.returncode == 1
    assert "dirty M1.e violations = 1" in bad.stdout
    assert re.search(r"^    at \(\S+, \S+\)-\(\S+, \S+\) um$", bad.stdout, re.M)
    assert run().returncode == 2


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("reach, n", [(19.9, 0), (20.0, 0), (20.1, 1)])
def test_lu_b_along_an_axis(tmp_path, capsys, reach, n):
    # N+ 0.5 um wide whose far edge lies `reach` from the tie's edge at x = 1
    status, counts = judge(tmp_path, [("Activ", (1 + reach - 0.5, 0, 1 + reach, 1))], capsys)
    expect_only(counts, "LU.b", n)
    assert status == (1 if n else 0)


@pytest.mark.parametrize("reach, n", [(19.9, 0), (20.1, 1)])
def test_lu_b_on_the_diagonal_is_euclidean(tmp_path, capsys, reach, n):
    # far corner of the N+ square at `reach` from the tie's corner (1, 1);
    # a square-cornered 20 um sizing would reach 28 um here
    a = round(reach / math.sqrt(2), 3)
    status, counts = judge(tmp_path, [("Activ", (1 + a - 0.5, 1 + a - 0.5, 1 + a, 1 + a))], capsys)
    expect_only(counts, "LU.b", n)


def test_lu_b_judges_every_portion_of_an_area(tmp_path, capsys):
    # one strip from 5 um to 25 um beyond the tie: its far 5 um is out of reach
    _, counts = judge(tmp_path, [("Activ", (6, 0, 26, 1))], capsys)
    expect_only(counts, "LU.b", 1)


def test_lu_b_far_n_plus_inside_nwell_is_not_judged(tmp_path, capsys):
    far_n_plus = [("Activ", (60, 0, 61, 1))]
    _, counts = judge(tmp_path, far_n_plus + [("NWell", (59, -1, 62, 2))], capsys)
    expect_only(counts, "LU.b", 0)
    _, counts = judge(tmp_path, far_n_plus, capsys)
    expect_only(counts, "LU.b", 1)


def test_lu_b_tie_inside_nwell_is_no_substrate_tie(tmp_path, capsys):
    tie_in_nwell = [("Activ", (60, 0, 61, 1)), ("pSD", (59.8, -0.2, 61.2, 1.2)),
                    ("NWell", (59, -1, 62, 2)), ("Activ", (63, 0, 64, 1))]
    _, counts = judge(tmp_path, tie_in_nwell, capsys)
    expect_only(counts, "LU.b", 1)


def test_lu_b_psd_part_of_a_butted_area_is_the_tie(tmp_path, capsys):
    butted = [("Activ", (60, 0, 64, 1)), ("pSD", (59.8, -0.2, 61, 1.2))]
    _, counts = judge(tmp_path, butted, capsys)
    expect_only(counts, "LU.b", 0)


@pytest.mark.parametrize("inner, n", [(38, 0), (42, 1)])
def test_lu_b_guard_ring_reaches_its_centre(tmp_path, capsys, inner, n):
    # a 1 um tie ring around an `inner` um hole, a 1 um N+ square at its
    # centre: the square's middle lies inner/2 from the ring (19 or 21 um)
    x0, x1 = 100, 100 + inner + 2
    c = (x0 + x1) / 2
    sides = [(x0, x0, x1, x0 + 1), (x0, x1 - 1, x1, x1), (x0, x0, x0 + 1, x1), (x1 - 1, x0, x1, x1)]
    shapes = [("Activ", side) for side in sides]
    shapes += [("pSD", (a - 0.2, b - 0.2, c2 + 0.2, d + 0.2)) for a, b, c2, d in sides]
    shapes += [("Activ", (c - 0.5, c - 0.5, c + 0.5, c + 0.5))]
    _, counts = judge(tmp_path, shapes, capsys)
    expect_only(counts, "LU.b", n)


def test_lu_b_without_any_tie_flags_every_n_plus_area(tmp_path, capsys):
    path = write_gds(tmp_path / "no_tie.gds",
                     [("Activ", (0, 0, 1, 1)), ("Activ", (50, 0, 51, 1)), ("Metal1", (0, 0, 1, 1))])
    assert kit_rules.main([str(path)]) == 1
    assert "no_tie LU.b violations = 2" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# M1.e, M1.f: 0.22 um beside > 0.3 um over > 1 um; 0.60 um beside > 10 um over > 10 um
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("space, n", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_m1e_space(tmp_path, capsys, space, n):
    _, counts = judge(tmp_path, pair("Metal1", 0.4, space, 5, 5), capsys)
    expect_only(counts, "M1.e", n)


@pytest.mark.parametrize("width, n", [(0.30, 0), (0.31, 1)])
def test_m1e_width_is_exclusive_and_one_wide_line_suffices(tmp_path, capsys, width, n):
    _, counts = judge(tmp_path, pair("Metal1", width, 0.21, 5, 5, other_width=0.2), capsys)
    expect_only(counts, "M1.e", n)


@pytest.mark.parametrize("run, n", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_m1e_parallel_run(tmp_path, capsys, run, n):
    _, counts = judge(tmp_path, pair("Metal1", 0.4, 0.21, run, 5), capsys)
    expect_only(counts, "M1.e", n)


@pytest.mark.parametrize("width, space, run, n", [
    (10.5, 0.59, 10.5, 1), (10.5, 0.60, 10.5, 0),
    (10.0, 0.59, 10.5, 0), (10.5, 0.59, 10.0, 0), (10.5, 0.59, 9.9, 0)])
def test_m1f_ten_micron_case(tmp_path, capsys, width, space, run, n):
    _, counts = judge(tmp_path, pair("Metal1", width, space, run, 12), capsys)
    expect_only(counts, "M1.f", n)


# ------------------------------------------------------------------------------
# Mn.e, Mn.f on Metal2 to Metal5: 0.24 um beside > 0.39 um over > 1 um; 0.60 um at 10/10
# ------------------------------------------------------------------------------
METALS = [("Metal2", "M2"), ("Metal3", "M3"), ("Metal4", "M4"), ("Metal5", "M5")]


@pytest.mark.parametrize("layer, prefix", METALS)
@pytest.mark.parametrize("width, space, run, n", [
    (0.40, 0.23, 1.1, 1), (0.40, 0.23, 0.9, 0), (0.40, 0.24, 1.1, 0),
    (0.39, 0.23, 1.1, 0), (0.40, 0.23, 1.0, 0)])
def test_mn_e(tmp_path, capsys, layer, prefix, width, space, run, n):
    _, counts = judge(tmp_path, pair(layer, width, space, run, 5), capsys)
    expect_only(counts, f"{prefix}.e", n)


@pytest.mark.parametrize("layer, prefix", METALS)
@pytest.mark.parametrize("width, space, run, n", [
    (10.1, 0.59, 10.1, 1), (10.1, 0.60, 10.1, 0), (10.1, 0.59, 9.9, 0),
    (10.0, 0.59, 10.1, 0), (9.9, 0.59, 10.1, 0)])
def test_mn_f(tmp_path, capsys, layer, prefix, width, space, run, n):
    _, counts = judge(tmp_path, pair(layer, width, space, run, 12), capsys)
    expect_only(counts, f"{prefix}.f", n)


def test_m1e_fingers_off_a_wide_bus_are_not_wide_lines(tmp_path, capsys):
    # 0.2 um fingers 0.2 um apart, 6 um long, off a 2 um bus: each gap ends at
    # the bus but no gap lies beside a line wider than 0.3 um
    bus = [("Metal1", (FAR, 0, FAR + 8, 2))]
    fingers = [("Metal1", (FAR + 0.4 * k, 2, FAR + 0.4 * k + 0.2, 8)) for k in range(20)]
    _, counts = judge(tmp_path, bus + fingers, capsys)
    expect_only(counts, "M1.e", 0)


def test_m1e_notch_of_one_wide_shape(tmp_path, capsys):
    # a U of 1 um arms whose slot is 0.2 um wide and 4 um deep
    u_shape = [("Metal1", (FAR, 0, FAR + 3, 1)), ("Metal1", (FAR, 0, FAR + 1, 5)),
               ("Metal1", (FAR + 1.2, 0, FAR + 3, 5))]
    _, counts = judge(tmp_path, u_shape, capsys)
    expect_only(counts, "M1.e", 1)


def test_metal1_limits_do_not_apply_on_metal2(tmp_path, capsys):
    # 0.23 um beside a 0.35 um line: M1.e would flag it, Mn.e must not
    _, counts = judge(tmp_path, pair("Metal2", 0.35, 0.23, 5, 5), capsys)
    expect_only(counts, "M2.e", 0)


# ------------------------------------------------------------------------------
# TM2.bR: 5 um beside > 5 um over > 50 um, not within IND
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("width, space, run, n", [
    (6.0, 4.9, 51, 1), (6.0, 5.0, 51, 0), (6.0, 4.9, 50, 0),
    (6.0, 4.9, 49, 0), (5.0, 4.9, 51, 0)])
def test_tm2_br(tmp_path, capsys, width, space, run, n):
    _, counts = judge(tmp_path, pair("TopMetal2", width, space, run, 60), capsys)
    expect_only(counts, "TM2.bR", n)


def test_tm2_br_not_checked_within_ind(tmp_path, capsys):
    lines = pair("TopMetal2", 6.0, 4.9, 51, 60)
    _, counts = judge(tmp_path, lines + [("IND", (FAR - 5, -5, FAR + 30, 130))], capsys)
    expect_only(counts, "TM2.bR", 0)


# ------------------------------------------------------------------------------
# Files that cannot be judged
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8 + b"\x00\x06\x00\x02\x02\x58" * 40)
    assert kit_rules.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_random_bytes_fail(tmp_path):
    import random
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert kit_rules.main([str(path)]) == 2


@pytest.mark.parametrize("shapes, tops, message", [
    ([], 1, "no shapes on Activ 1/0, Metal1 8/0"),
    ([((99, 0), (0, 0, 1, 1))], 1, "no shapes on Activ 1/0, Metal1 8/0"),
    ([("Metal1", (0, 0, 1, 1))], 1, "no shapes on Activ 1/0"),
    ([("Activ", (0, 0, 1, 1))], 1, "no shapes on Metal1 8/0"),
    (CLEAN_BLOCK, 2, "has 2 top cells"),
])
def test_empty_or_wrong_layout_fails(tmp_path, capsys, shapes, tops, message):
    path = write_gds(tmp_path / "wrong.gds", shapes, tops=tops)
    assert kit_rules.main([str(path)]) == 2
    assert message in capsys.readouterr().err


def test_layout_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    assert kit_rules.main([str(path)]) == 2
    assert "has 0 top cells" in capsys.readouterr().err


def test_a_bad_file_fails_the_run_and_the_good_one_is_still_judged(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", CLEAN_BLOCK)
    assert kit_rules.main([str(tmp_path / "absent.gds"), str(good)]) == 2
    assert "good LU.b violations = 0" in capsys.readouterr().out
